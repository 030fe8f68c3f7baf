from pathlib import Path

import numpy as np
import pytest
import skrf

from model import amplifier, bench
from model.inputs import ModelInputError
from model.netlist import Instance

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = [1e9, 1e10]


def raw(vectors):
    """An ASCII raw file of complex vectors over FREQUENCY."""
    lines = ["Title: case", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(vectors) + 1}",
             f"No. Points: {len(FREQUENCY)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point, frequency in enumerate(FREQUENCY):
        lines.append(f" {point}\t{frequency:.15e},0.0")
        for values in vectors.values():
            lines.append(f"\t{values[point].real:.15e},{values[point].imag:.15e}")
    return "\n".join(lines) + "\n"


def test_passives_deck_drives_both_ends_of_the_block():
    text, names = bench.passives_deck(ROOT)
    assert ("xcin", True) in names
    assert ("xrterm_out", False) in names
    assert ("xpad_in1", False) in names
    lines = text.splitlines()
    assert any(line.startswith("xcin p_xcin q_xcin 0 cap_rfcmim ") for line in lines)
    assert "alter @isource_xcin[acmag] = 0" in lines
    assert "alter @isecond_xcin[acmag] = 1" in lines
    assert lines.index("write passives.raw " + text.split("write passives.raw ")[1].splitlines()[0]) < \
        lines.index("alter @isecond_xcin[acmag] = 1")


@pytest.fixture
def block_runs(tmp_path):
    """A 10 pF series capacitor with 1 kohm from its second node to gnd."""
    omega = 2 * np.pi * np.array(FREQUENCY)
    series, shunt = 1 / (1j * omega * 10e-12), np.full(2, 1000 + 0j)
    (tmp_path / "passives.raw").write_text(raw({"v(p_xcin)": series + shunt, "v(q_xcin)": shunt,
                                                "v(p_xrterm_out)": np.full(2, 50 + 0j)}))
    (tmp_path / "passives_second.raw").write_text(raw({"v(p_xcin)": shunt, "v(q_xcin)": shunt,
                                                       "v(p_xrterm_out)": np.full(2, 50 + 0j)}))
    return tmp_path, series, shunt


def test_two_port_from_both_runs(block_runs):
    folder, series, shunt = block_runs
    bench.convert_passives(folder, [("xcin", True), ("xrterm_out", False)])
    block = skrf.Network(str(folder / "passives" / "xcin.s2p"))
    assert np.allclose(block.z[:, 0, 0] - block.z[:, 0, 1], series, rtol=1e-6)
    assert np.allclose(block.z[:, 1, 1], shunt, rtol=1e-6)
    termination = skrf.Network(str(folder / "passives" / "xrterm_out.s1p"))
    assert np.allclose(termination.z[:, 0, 0], 50, rtol=1e-6)


def test_two_port_turned_round_is_seen(block_runs):
    folder, series, shunt = block_runs
    # with the runs exchanged the series impedance lands on the second port's side
    (folder / "passives.raw").rename(folder / "first.raw")
    (folder / "passives_second.raw").rename(folder / "passives.raw")
    (folder / "first.raw").rename(folder / "passives_second.raw")
    bench.convert_passives(folder, [("xcin", True)])
    block = skrf.Network(str(folder / "passives" / "xcin.s2p"))
    assert not np.allclose(block.z[:, 0, 0] - block.z[:, 0, 1], series, rtol=1e-3)


def test_two_port_without_its_second_run_fails(block_runs):
    folder, _, _ = block_runs
    (folder / "passives_second.raw").unlink()
    with pytest.raises(bench.BenchError, match="passives_second.raw"):
        bench.convert_passives(folder, [("xcin", True)])
    (folder / "passives.raw").write_text(raw({"v(p_xcin)": np.ones(2, dtype=complex)}))
    (folder / "passives_second.raw").write_text(raw({"v(p_xcin)": np.ones(2, dtype=complex)}))
    with pytest.raises(bench.BenchError, match="v\\(q_xcin\\)"):
        bench.convert_passives(folder, [("xcin", True)])


def test_wire_loads_put_each_capacitor_on_its_node():
    instance = Instance("xwires", ["vbias", "out", "gnd"], "wire_loads")
    elements = amplifier.wire_capacitors(instance, ROOT / "spice" / "wire_loads.spice")
    frequency = skrf.Frequency.from_f([1e9], unit="hz")
    found = {element.node_a: 1 / (2 * np.pi * 1e9 * abs(element.impedance(frequency)[0])) for element in elements}
    assert set(found) == {"vbias", "out"}
    assert found["vbias"] == pytest.approx(20e-15, rel=1e-9)
    assert found["out"] == pytest.approx(40e-15, rel=1e-9)
    assert all(element.node_b == "gnd" for element in elements)


def test_wire_loads_refuse_what_they_cannot_model(tmp_path):
    instance = Instance("xwires", ["vbias", "out", "gnd"], "wire_loads")
    path = tmp_path / "wire_loads.spice"
    path.write_text("* case\n.subckt wire_loads vbias out gnd\nrwire vbias out 5\n.ends wire_loads\n")
    with pytest.raises(ModelInputError, match="only capacitors"):
        amplifier.wire_capacitors(instance, path)
    path.write_text("* case\n.subckt wire_loads vbias out gnd\ncwire vbias gnd 2x0f\n.ends wire_loads\n")
    with pytest.raises(Exception, match="not a number"):
        amplifier.wire_capacitors(instance, path)
    with pytest.raises(ModelInputError, match="missing"):
        amplifier.wire_capacitors(instance, tmp_path / "none.spice")
