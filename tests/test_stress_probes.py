import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stress_probes  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path):
    control = tmp_path / "stress.ctl"
    save = tmp_path / "stress.save"
    stress_probes.main([str(CASES / "stress_cell.spice"), "--control", str(control), "--save", str(save)])
    return control.read_text(), save.read_text()


def test_every_device_is_listed_with_its_nets(tmp_path):
    control, save = write(tmp_path)
    assert "vecmax((v(vcc) - v(xdut.x1.mid))*stress_window - 1e3*outside)" in control
    assert "vecmax((v(out) - v(xdut.x2.mid))*stress_window - 1e3*outside)" in control
    assert 'set mos_worst = "xdut.x2.xm1"' in control
    assert "vecmax(abs(v(hs) - v(xdut.x2.mid))*stress_window)" in control
    assert ".save v(xdut.x1.mid)" in save


def test_ground_terminals_drop_out(tmp_path):
    control, _ = write(tmp_path)
    assert "v(0)" not in control
    assert "vecmax(abs(v(out))*stress_window)" in control


def test_port_count_mismatch_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "stress_cell.spice").read_text().replace("x1 vcc out en gnd leaf", "x1 vcc out en leaf"))
    with pytest.raises(ValueError):
        stress_probes.main([str(broken), "--control", str(tmp_path / "c"), "--save", str(tmp_path / "s")])


def test_no_top_level_fails(tmp_path):
    with pytest.raises(SystemExit):
        stress_probes.main([str(CASES / "wrdata_two_columns.dat"), "--control", str(tmp_path / "c"), "--save", str(tmp_path / "s")])


def test_least_vce_only_for_stack_cells(tmp_path):
    control = tmp_path / "stress.ctl"
    stress_probes.main([str(CASES / "stress_cell.spice"), "--control", str(control),
                        "--save", str(tmp_path / "stress.save")])
    assert "vecmin" not in control.read_text()

    stacked = tmp_path / "stacked.spice"
    stacked.write_text((CASES / "stress_cell.spice").read_text().replace("leaf", "gain_cell"))
    stress_probes.main([str(stacked), "--control", str(control), "--save", str(tmp_path / "stress.save")])
    assert "let margin = vecmin((v(vcc) - v(xdut.x1.mid))*stress_window + 1e3*outside)" in control.read_text()


def rise_decks(tmp_path, first, second):
    keep = tmp_path / "keep.ctl"
    apply = tmp_path / "apply.ctl"
    stress_probes.main([str(CASES / "stress_cell.spice"), "--control", str(tmp_path / "c"),
                        "--save", str(tmp_path / "s"), "--rise", str(keep), str(apply)])
    deck = tmp_path / "rise.sp"
    deck.write_text(
        "rise of two devices\n"
        f"v1 xdut.x1.xq1.t 0 pwl(0 0 1n {first})\n"
        f"v2 xdut.x2.xq1.t 0 pwl(0 0 1n {second})\n"
        ".control\ntran 0.1n 2n\n.endc\n"
        f".include {keep}\n"
        '.control\necho "first = $rise_0"\necho "second = $rise_1"\n.endc\n.end\n')
    return keep.read_text(), apply.read_text(), deck


def ngspice_figures(deck):
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("rise_peak_k", "first", "second"):
            figures[name] = float(value)
    return figures


def test_rise_blocks_name_every_npn(tmp_path):
    keep, apply, _ = rise_decks(tmp_path, 1, 2)
    assert "let rise = v(xdut.x1.xq1.t)[length(time) - 1]" in keep
    assert "alter @q.xdut.x2.xq1.qnpn13g2[dtemp] = $rise_1" in apply
    assert "xm1" not in keep + apply


@pytest.mark.parametrize("first, second", [(12, 31), (31, 12)])
def test_rise_keeps_final_values_and_peak(tmp_path, first, second):
    _, _, deck = rise_decks(tmp_path, first, second)
    figures = ngspice_figures(deck)
    assert figures["first"] == pytest.approx(first, rel=1e-3)
    assert figures["second"] == pytest.approx(second, rel=1e-3)
    assert figures["rise_peak_k"] == pytest.approx(31, rel=1e-3)


def test_rise_without_temperature_node_fails(tmp_path):
    _, _, deck = rise_decks(tmp_path, 12, 31)
    deck.write_text(deck.read_text().replace("v2 xdut.x2.xq1.t", "v2 other"))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "rise_peak_k" not in run.stdout


def test_least_vce_for_flat_stack_devices(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(
        ".subckt core top bottom control gnd\n"
        "Xcell1_XQ3 top control cell1_mid gnd npn13g2 nx=8\n"
        "Xstack_XDshift top top bottom gnd npn13g2 nx=1\n"
        ".ends\n"
        ".subckt wadstack in out vcc gnd en hs\n"
        "xcore vcc out en gnd core\n"
        ".ends\n")
    control = tmp_path / "stress.ctl"
    stress_probes.main([str(flat), "--control", str(control), "--save", str(tmp_path / "stress.save")])
    text = control.read_text()
    assert "let margin = vecmin((v(vcc) - v(xdut.xcore.cell1_mid))*stress_window + 1e3*outside)" in text
    assert text.count("let margin") == 1


def test_off_block_names_every_npn(tmp_path):
    off = tmp_path / "off.ctl"
    stress_probes.main([str(CASES / "stress_cell.spice"), "--control", str(tmp_path / "c"),
                        "--save", str(tmp_path / "s"), "--off", str(off)])
    text = off.read_text()
    assert "alter @q.xdut.x1.xq1.qnpn13g2[off] = 1" in text
    assert "alter @q.xdut.x2.xq1.qnpn13g2[off] = 1" in text
    assert "xm1" not in text
    assert text.splitlines()[1] == ".control" and text.splitlines()[-1] == ".endc"


def stack_files(tmp_path, netlist):
    files = [tmp_path / name for name in ("stack_vce.ctl", "stack_current.ctl", "stack_current.save")]
    stress_probes.main([str(netlist), "--control", str(tmp_path / "c"), "--save", str(tmp_path / "s"),
                        "--stack", *map(str, files)])
    return [path.read_text() for path in files]


def test_stack_blocks_name_each_device_by_cell_and_position(tmp_path):
    voltages, currents, save = stack_files(tmp_path, CASES / "stack_cells.spice")
    assert "let cell1_q3 = v(out) - v(xdut.xcell1.n2)" in voltages
    assert "let cell2_q1 = v(xdut.xcell2.n1) - v(xdut.xcell2.e1)" in voltages
    assert "set stack_vectors = ( cell1_q1 cell1_q2 cell1_q3 cell2_q1 cell2_q2 cell2_q3 )" in voltages
    assert "let cell2_emitter_ma = cell2_current_ma/8" in currents
    assert ".save @q.xdut.xcell1.xq1.qnpn13g2[ie]" in save
    assert "xq2" not in currents + save


def test_stack_without_a_whole_stack_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text((CASES / "stack_cells.spice").read_text().replace("XQ2 n2 va n1 gnd npn13G2 Nx=8\n", ""))
    with pytest.raises(ValueError):
        stack_files(tmp_path, broken)
    with pytest.raises(ValueError):
        stack_files(tmp_path, CASES / "stress_cell.spice")


def test_cell_current_is_positive_and_shared_by_the_emitters(tmp_path):
    _, currents, save = stack_files(tmp_path, CASES / "stack_cells.spice")
    (tmp_path / "current.ctl").write_text(currents)
    (tmp_path / "current.save").write_text(save)
    deck = tmp_path / "cells.sp"
    deck.write_text(
        "stack currents of two cells\n"
        ".model plain npn\n"
        ".subckt npn13g2 c b e bn nx=1\nqnpn13g2 c b e plain\n.ends\n"
        f".include {CASES / 'stack_cells.spice'}\n"
        f".include {tmp_path / 'current.save'}\n"
        "vin in 0 0.9\nvout out 0 3.4\nvhs hs 0 1.9\nvcc vcc 0 2.8\nven en 0 0\n"
        "xdut in out vcc 0 en hs wadstack\n"
        ".control\ntran 0.1n 1n\n.endc\n"
        f".include {tmp_path / 'current.ctl'}\n"
        ".control\n"
        "let first = cell1_current_ma[5]\nlet second = cell2_current_ma[5]\nlet per_emitter = cell1_emitter_ma[5]\n"
        'echo "first = $&first"\necho "second = $&second"\necho "per_emitter = $&per_emitter"\n.endc\n.end\n')
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ", 1) for line in run.stdout.splitlines()
                   if line.split(" = ")[0] in ("first", "second", "per_emitter"))
    assert float(figures["first"]) == pytest.approx(8.0, rel=1e-3)
    assert float(figures["second"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["per_emitter"]) == pytest.approx(1.0, rel=1e-3)
