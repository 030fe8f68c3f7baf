"""Picture of a layout in the kit's layer colours, rendered by KLayout.

Usage: plot.py LAYOUT.gds PICTURE.png [WIDTH_PIXELS]
"""

import os
import struct
import sys
import zlib

import klayout.db  # noqa: F401  loads the database before the view
import klayout.lay as lay


def add_comment(path, text):
    """Put a tEXt chunk after the PNG header, so the picture says where it came from."""
    with open(path, "rb") as stream:
        data = stream.read()
    header_end = 8 + 4 + 4 + 13 + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    with open(path, "wb") as stream:
        stream.write(data[:header_end] + chunk + data[header_end:])


def main():
    layout_path, picture_path = sys.argv[1:3]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(layout_path)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    # Texts and pin marks of the devices crowd the picture; hide every text layer.
    for layer in view.each_layer():
        if layer.source_layer == 63 or layer.source_datatype in (2, 25):
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(5, 5)
    height = max(100, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(picture_path, width, height)
    add_comment(picture_path, "made by layout/plot.py from " + os.path.basename(layout_path) + "; do not edit")
    print(f"{picture_path}: {width} x {height}, {os.path.getsize(picture_path)} bytes")


if __name__ == "__main__":
    main()
