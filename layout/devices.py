"""Device GDS from the kit's KLayout PCells, one file per device, for Magic to read."""

import os
import sys

DEVICES = {
    # name: (PCell, parameters)
    "npn13g2_nx8": ("npn13G2", {"Nx": 8}),
    "rsil_w10_l25": ("rsil", {"w": "10u", "l": "25u"}),
    "rppd_w2_l0p5": ("rppd", {"w": "2u", "l": "0.5u", "b": 0}),
    "cmim_w9_l9": ("cmim", {"w": "9u", "l": "9u"}),
    "cmim_w3p5_l3p5": ("cmim", {"w": "3.5u", "l": "3.5u"}),
    "ptap_w1_l8": ("ptap1", {"w": "1u", "l": "8u"}),
    "ptap_w8_l1": ("ptap1", {"w": "8u", "l": "1u"}),
}


def kit_path():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    return [root, os.path.join(root, "pycell4klayout-api", "source", "python")]


def write_device(name, output_folder):
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    pcell, parameters = DEVICES[name]
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    # Keep the texts on TEXT (63/0): the kit's deck finds npn13G2 and substrate ties by them,
    # and Magic reads them as comments. Texts on other layers would name nets in Magic.
    text_layer = layout.find_layer(63, 0)
    for layer in layout.layer_indexes():
        if layer == text_layer:
            continue
        shapes = top.shapes(layer)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            shapes.erase(shape)
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"{name}: empty device")
    path = os.path.join(output_folder, name + ".gds")
    layout.write(path, pya.SaveLayoutOptions())
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um, origin at {box.left:.3f} {box.bottom:.3f}")


def main():
    output_folder = sys.argv[1]
    names = sys.argv[2:] or list(DEVICES)
    os.makedirs(output_folder, exist_ok=True)
    sys.path[:0] = kit_path()
    # The kit's PCells draw broken devices when several run in one layout.
    for name in names:
        write_device(name, output_folder)


if __name__ == "__main__":
    main()
