import pytest

from model import records


def write(tmp_path, rows):
    path = tmp_path / "compression_tt.csv"
    path.write_text("frequency_ghz,source_v,swing_vpp,thd_pct\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_thd_at_two_volts_interpolates_between_levels(tmp_path, order):
    rows = ["1,0.4,1.6,1.0", "1,0.5,2.0,2.0", "1,0.6,2.4,4.0", "10,0.4,1.0,1.0", "10,0.6,2.2,3.0"]
    result = records.thd_at_swing(write(tmp_path, rows[::order]))
    assert result[1.0] == pytest.approx(2.0)
    assert result[10.0] == pytest.approx(1.0 + 2.0 * (2.0 - 1.0) / 1.2)


def test_tone_that_never_reaches_two_volts(tmp_path):
    result = records.thd_at_swing(write(tmp_path, ["0.1,0.4,1.0,1.0", "0.1,0.8,1.9,9.0"]))
    assert result[0.1] is None


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.thd_at_swing(tmp_path / "compression_tt.csv")
