"""Device GDS from the kit's KLayout PCells, one file per device, for Magic to read."""

import os
import sys

def number(value):
    """0.45 -> 0p45, for names"""
    return f"{value:g}".replace(".", "p")


def mos(kind, w, l, fingers=1):
    """nmos or pmos, the 3.3 V devices; w in um over all fingers"""
    name = f"{kind}_w{number(w)}_l{number(l)}_ng{fingers}"
    pcell = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
    return name, (pcell, {"w": f"{w}u", "l": f"{l}u", "ng": fingers})


def resistor(kind, w, l, segments=1, spacing=2.0):
    """rsil, rppd or rhigh; l in um over all segments, drawn in series up and down, an odd number"""
    name = f"{kind}_w{number(w)}_l{number(l)}_s{segments}"
    # segment length on the kit's 5 nm grid
    length = round(l / segments / 0.005) * 0.005
    parameters = {"w": f"{w}u", "l": f"{length:.3f}u", "NumberOfSegments": segments,
                  "SegmentConnection": "Serial", "SegmentSpacing": f"{spacing}u"}
    if kind != "rsil":
        parameters["b"] = 0
    return name, (kind, parameters)


def mim(side):
    return f"cmim_w{number(side)}", ("cmim", {"w": f"{side}u", "l": f"{side}u"})


DEVICES = dict([
    # gain cell
    ("npn13g2_nx10", ("npn13G2", {"Nx": 10})),
    ("rppd_w40_l2p255", ("rppd", {"w": "40u", "l": "2.255u", "b": 0})),
    ("rppd_w1_l2p05", ("rppd", {"w": "1u", "l": "2.05u", "b": 0})),
    mim(7.53),
    mim(5.775),
    mim(5.83),
    mim(2.065),
    mim(6.83),
    ("ptap_w1_l8", ("ptap1", {"w": "1u", "l": "8u"})),
    ("ptap_w8_l1", ("ptap1", {"w": "8u", "l": "1u"})),
    # bias blocks; long resistors in segments of a length on the 5 nm grid
    ("npn13g2_nx1", ("npn13G2", {"Nx": 1})),
    ("npn13g2_nx2", ("npn13G2", {"Nx": 2})),
    ("npn13g2_nx8", ("npn13G2", {"Nx": 8})),
    ("npn13g2_nx3", ("npn13G2", {"Nx": 3})),
    ("npn13g2_nx4", ("npn13G2", {"Nx": 4})),
    ("ptap_w1_l4", ("ptap1", {"w": "1u", "l": "4u"})),
    ("ntap_w1_l4", ("ntap1", {"w": "1u", "l": "4u"})),
    mos("nmos", 4, 0.45),
    mos("nmos", 1, 0.45),
    mos("nmos", 8, 1),
    mos("nmos", 10, 1),
    mos("nmos", 50, 0.45, 5),
    mos("nmos", 200, 0.45, 20),
    mos("pmos", 100, 0.45, 10),
    mos("pmos", 40, 0.45, 4),
    mos("pmos", 8, 0.5),
    mos("pmos", 0.45, 1),
    mos("pmos", 60, 0.45, 6),
    mos("pmos", 3.01, 0.75),
    mos("pmos", 2.84, 0.75),
    mos("pmos", 15, 0.75),
    mos("pmos", 3, 0.75),
    mos("pmos", 4, 1),
    # n-well tie under each row of the supply switch
    ("ntap_w105p6_l1", ("ntap1", {"w": "105.6u", "l": "1u"})),
    resistor("rhigh", 0.5, 338, 13),
    resistor("rhigh", 0.5, 676, 13),
    resistor("rhigh", 0.5, 743, 15),
    resistor("rhigh", 0.5, 270, 5),
    resistor("rhigh", 0.5, 67.6, 3),
    resistor("rhigh", 0.5, 10.1),
    resistor("rhigh", 0.5, 147, 3),
    resistor("rhigh", 0.5, 73.5, 3),
    resistor("rhigh", 0.5, 8.35),
    resistor("rhigh", 4, 1.93),
    resistor("rhigh", 12, 1.93),
    resistor("rppd", 1, 60, 3),
    resistor("rppd", 2, 2.8),
    resistor("rsil", 2, 48, 3, spacing=3.0),
    resistor("rppd", 2, 2.199),
    resistor("rppd", 2, 1.227),
    resistor("rsil", 0.5, 255.1, 15),
    resistor("rppd", 1, 47.79, 3),
    resistor("rsil", 0.5, 339.1, 15),
    resistor("rppd", 1, 30.68, 3),
    resistor("rppd", 2, 3.2),
    resistor("rppd", 10, 0.5773),
    resistor("rppd", 1, 19),
    resistor("rppd", 0.5, 9.6),
    resistor("rppd", 0.5, 38.5),
    resistor("rppd", 0.5, 12.8),
    resistor("rppd", 1, 13.3),
    resistor("rppd", 2, 50.4),
    resistor("rppd", 1, 15.1),
    mim(57.7),
    mim(44.7),
    mim(52),
    mim(70),
])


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
