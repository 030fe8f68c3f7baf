from pathlib import Path

import numpy as np
import pytest
import skrf

from model import bench

ROOT = Path(__file__).resolve().parents[1]
RAW = """Title: two vectors
Date: none
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency grid=3
	1	v(a)	voltage
	2	i(vport1)	current
Values:
 0	1.000000000000000e+09,0.000000000000000e+00
	2.000000000000000e+00,-1.000000000000000e+00
	-3.000000000000000e-02,0.000000000000000e+00
 1	1.000000000000000e+10,0.000000000000000e+00
	5.000000000000000e-01,2.500000000000000e-01
	-1.000000000000000e-02,1.000000000000000e-03
"""


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "two_vectors.raw"
    path.write_text(RAW)
    return path


def test_raw_file_values_and_signs(case):
    vectors = bench.read_raw(case)
    assert list(vectors) == ["frequency", "v(a)", "i(vport1)"]
    assert vectors["frequency"].real.tolist() == [1e9, 1e10]
    assert vectors["v(a)"][0] == 2 - 1j
    assert vectors["v(a)"][1] == 0.5 + 0.25j
    assert vectors["i(vport1)"][1] == -0.01 + 0.001j


@pytest.mark.parametrize("spoil", ["garble", "shorten", "missing"])
def test_spoilt_raw_file_fails(tmp_path, spoil):
    text = RAW
    path = tmp_path / "spoilt.raw"
    if spoil == "garble":
        path.write_text(text.replace("5.000000000000000e-01", "5.0x0e-01"))
    elif spoil == "shorten":
        path.write_text("\n".join(text.splitlines()[:-2]) + "\n")
    with pytest.raises(bench.BenchError, match="spoilt.raw"):
        bench.read_raw(path)


def write_columns(folder, admittance):
    """One raw file a driven port, with the currents that a known Y matrix draws from 1 V."""
    count = admittance.shape[0]
    for column in range(count):
        lines = ["Title: case", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {count + 1}",
                 "No. Points: 2", "Variables:", "\t0\tfrequency\tfrequency"]
        lines += [f"\t{row + 1}\ti(vport{row + 1})\tcurrent" for row in range(count)]
        lines.append("Values:")
        for index, frequency in enumerate([1e9, 2e9]):
            lines.append(f" {index}\t{frequency:e},0")
            for row in range(count):
                # the source's branch current is the negative of what flows into the port
                current = -admittance[row, column]
                lines.append(f"\t{current.real:e},{current.imag:e}")
        (folder / f"ports_{column + 1}.raw").write_text("\n".join(lines) + "\n")


def test_core_ports_from_ac_columns(tmp_path, monkeypatch):
    count = len(bench.CORE_PORTS)
    admittance = np.diag(np.full(count, 1 / 50)).astype(complex)
    admittance[4, 0] = 0.04
    write_columns(tmp_path, admittance)
    monkeypatch.setattr(bench, "read_raw", _only_ports(bench.read_raw))
    with pytest.raises(bench.BenchError, match="passives.raw"):
        bench.convert(tmp_path, [])
    core = skrf.Network(str(tmp_path / "core.s12p"))
    # matched ports reflect nothing; a forward gm of 40 mS sits below the diagonal, not above it
    assert np.abs(core.s[:, 0, 0]).max() < 1e-6
    assert core.y[0, 4, 0].real == pytest.approx(0.04, rel=1e-6)
    assert abs(core.y[0, 0, 4]) < 1e-9


def _only_ports(reader):
    def read(path):
        if Path(path).name.startswith("ports_"):
            return reader(path)
        raise bench.BenchError(f"{Path(path).name}: missing")
    return read


def test_fixture_keeps_dc_paths_and_frees_the_ports():
    text = bench.fixture(ROOT)
    lines = text.splitlines()
    assert not any("cap_cmim" in line or "cap_rfcmim" in line for line in lines)
    for port in bench.CORE_PORTS:
        assert any(line.split()[:2] == [f"lchoke_{port}", port] for line in lines)
    assert any(line.startswith("xrterm_in in_end vbias_dc ") for line in lines)
    assert any(line.startswith("xchoke line_dc feed ") for line in lines)


def test_top_level_drops_the_core_schematic():
    text = bench.top_level(ROOT)
    assert ".include core.spice" not in text
    assert ".include spice/inductor_q.spice" in text
    assert "xcore " in text


@pytest.mark.parametrize("netlist, line", [("", "print v(nowhere)"), ("", "let twice = 2*nowhere"),
                                           (".include nowhere.spice", "print v(a)")])
def test_failed_deck_voids_the_bench(tmp_path, netlist, line):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"broken\nr1 a 0 1k\n{netlist}\n.control\nop\n{line}\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="broken.log"):
        bench.run_deck(deck, tmp_path)


def test_good_deck_passes(tmp_path):
    deck = tmp_path / "good.sp"
    deck.write_text("good\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n")
    bench.run_deck(deck, tmp_path)
    assert "v(a) = 1" in (tmp_path / "good.log").read_text()


def test_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i_cell1_a\n -0.1 0.010\n 0.0 0.014\n 0.1 0.018\n")
    offset, current = bench.read_columns(path, ["v-sweep", "i_cell1_a"])
    assert offset.tolist() == [-0.1, 0.0, 0.1]
    assert current.tolist() == [0.010, 0.014, 0.018]
    with pytest.raises(bench.BenchError, match="expected the columns"):
        bench.read_columns(path, ["i_cell1_a", "v-sweep"])
    path.write_text(" v-sweep i_cell1_a\n -0.1 0.010\n 0.0 O.014\n 0.1 0.018\n")
    with pytest.raises(bench.BenchError, match="sweep.dat"):
        bench.read_columns(path, ["v-sweep", "i_cell1_a"])
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_columns(tmp_path / "none.dat", ["v-sweep", "i_cell1_a"])
