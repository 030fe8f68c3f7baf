import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import nodeset  # noqa: E402

DUMP = """* Intermediate Transient Solution
* Circuit: * run at tt, 3.9 v, 27 c
* Recorded at simulation time: 0
.ic v(supply) = 3.9
.ic v(xdut.line) = 3.46252
.ic v(xdut.xcore.xstack_cascode_gate) = 1.03603
.ic v(xdut.xcore.xbias_rail) = 3.2
.ic v(xdut.xcore.net_977_42_26) = 0.4
.ic v(xdut.xcore.x614.nsg13_hv_pmos#SI) = 3.1
.ic v(n.xdut.xcore.x1377.nr1#i1) = 1.1
.ic v(xdut.xcore.xcell1_xq3.t) = 27.4
.ic v(xdut.xrterm_in.dt) = 0
.ic v(xdut.xlin0.mid) = 1.15
.ic v(xdut.xcin.1) = 0
.ic v(xdut.xcore.x67) = 2.0
"""


def test_keeps_the_named_nets_of_the_driver():
    lines = nodeset.nodeset_lines(DUMP)
    assert lines == [
        ".nodeset v(xdut.line) = 3.46252",
        ".nodeset v(xdut.xcore.xstack_cascode_gate) = 1.03603",
        ".nodeset v(xdut.xcore.xbias_rail) = 3.2",
    ]


def test_leaves_out_temperatures_and_device_nodes():
    text = "\n".join(nodeset.nodeset_lines(DUMP))
    for left_out in (".t)", "#", "net_", ".dt)", ".mid)", ".1)", "v(supply)", "x67"):
        assert left_out not in text


def test_a_dump_without_named_nets_fails():
    with pytest.raises(ValueError):
        nodeset.nodeset_lines("* nothing\n.ic v(xdut.xcore.xcell1_xq3.t) = 27.4\n")


def test_operating_point_deck_replaces_the_control_blocks():
    deck = ("title\n.include cells.spice\nvsupply supply 0 3.9\n.save v(out)\n"
            ".control\ntran 1p 1n\n.endc\n.param hs=1\n.control\necho done\n.endc\n.end\n")
    thermal = "* generated\n.control\naltermod @xdut.xq1:npn13g2_nx_vbic[rth] = 0\n.endc\n"
    text = nodeset.operating_point_deck(deck, thermal)
    assert "tran" not in text and "echo done" not in text and ".save" not in text
    assert ".param hs=1" in text
    assert text.index("altermod @xdut.xq1:npn13g2_nx_vbic[rth] = 0") < text.index("\nop\n")
    assert text.rstrip().endswith(".end")
    assert text.count(".end\n") == 1
