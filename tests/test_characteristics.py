import pytest

from model import characteristics

ROWS = [{"name": "gain", "figure": "sparam.gain_db", "min": 10, "unit": "dB"},
        {"name": "error", "figure": "model.error_db", "max": 0.5, "unit": "dB"}]


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def line_of(text, start):
    return next(line for line in text.splitlines() if line.startswith(start)).split(" | ")


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_and_greatest_in_either_order(tmp_path, order):
    lines = ["gain,tt hs=1,11.6,dB,x", "gain,slow_hot hs=1,10.3,dB,x", "gain,fast_hot hs=1,12.5,dB,x",
             "error,tt,0.14,dB,x", "error,slow_cold,0.17,dB,x"]
    text = characteristics.table(ROWS, characteristics.read_values(write(tmp_path, lines[::order])))
    cells = line_of(text, "| `gain`")
    assert cells[1:7] == ["hs=1", "at least 10", "10.3", "11.6", "12.5", "11.6"]
    assert cells[8] == "10.3" and cells[9] == "12.5"
    assert line_of(text, "| `error`")[-1] == "model |"
    assert line_of(text, "| `gain`")[-1] == "extracted |"


def test_mismatch_samples_apart_from_the_corners(tmp_path):
    lines = ["gain,tt hs=1,11.6,dB,x", "gain,tt hs=1 sample 1,11.5,dB,x", "gain,tt hs=1 sample 2,11.7,dB,x"]
    text = characteristics.table(ROWS[:1], characteristics.read_values(write(tmp_path, lines)))
    sampled = next(line for line in text.splitlines() if "mismatch" in line).split(" | ")
    assert sampled[1] == "hs=1 2 mismatch samples"
    assert sampled[3:6] == ["11.5", "", "11.7"]


def test_unmeasured_row_is_listed(tmp_path):
    text = characteristics.table(ROWS, characteristics.read_values(write(tmp_path, ["gain,tt hs=1,11.6,dB,x"])))
    assert line_of(text, "| `error`")[-1] == "not measured |"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(characteristics.TableError, match="missing"):
        characteristics.read_values(tmp_path / "none.csv")
    with pytest.raises(characteristics.TableError, match="gain"):
        characteristics.read_values(write(tmp_path, ["gain,tt hs=1,eleven,dB,x"]))


def test_bench_condition_before_the_corner_condition(tmp_path):
    rows = [{"name": "startup", "figure": "startup.current_ratio", "min": 0.95}]
    text = characteristics.table(rows, characteristics.read_values(write(tmp_path, ["startup,tt hs=1,1.0,,x"])))
    assert line_of(text, "| `startup`")[1] == "vcc from 0 V in 200 us, en high hs=1"
    text = characteristics.table(ROWS[:1], characteristics.read_values(write(tmp_path, ["gain,tt hs=1,11.6,dB,x"])))
    assert line_of(text, "| `gain`")[1] == "hs=1"
