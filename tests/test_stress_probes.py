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
