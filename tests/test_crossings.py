import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_corners_cross_every_extreme():
    corners = crossings.crossing_corners()
    assert len(corners) == 16
    assert len({corner["name"] for corner in corners}) == 16
    slow_fast_passives = {(corner["process"], corner["res"]) for corner in corners}
    assert slow_fast_passives == {("ss", "wcs"), ("ss", "bcs"), ("ff", "wcs"), ("ff", "bcs")}
    hot_low = [corner for corner in corners if corner["process"] == "ff" and corner["temp"] == 85 and corner["vdd"] == 3.8]
    assert len(hot_low) == 2
    assert all(corner["params"]["vlogic"] == 3.6 for corner in hot_low)


def test_config_names_each_corner():
    text = crossings.config_text(crossings.crossing_corners()[:2])
    assert text.count("[[corner]]") == 2
    assert 'include = "signoff/wadstack.toml"' in text
    assert 'name = "ss_wcs_0c_3v8"' in text and "vdd = 3.8" in text


def test_read_figures_from_a_log():
    figures = crossings.read_figures(CASES / "run_log_figures.log")
    assert figures["s21_10g_db"] == pytest.approx(12.02064)
    assert figures["mu_min"] == pytest.approx(1.059404)
    assert figures["icc_ua"] == pytest.approx(-3.5e-6)
    assert "v" not in figures and "xdut" not in " ".join(figures)


def test_read_figures_missing_log():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(CASES / "no_such_run.log")


def test_judge_both_bounds_both_ways():
    at_least = {"min": 10, "max": None}
    at_most = {"min": None, "max": 1.6}
    assert crossings.judge(9.9, at_least) == "missed"
    assert crossings.judge(10.1, at_least) == "met"
    assert crossings.judge(1.61, at_most) == "missed"
    assert crossings.judge(1.59, at_most) == "met"


def test_table_marks_a_miss_and_a_missing_figure(tmp_path):
    runs = tmp_path / "spec" / "sparam"
    for name, text in [("a_hs_1", "s21_10g_db = 9.5\n"), ("b_hs_1", "s21_10g_db = 10.5\n"), ("c_hs_1", "other = 1\n")]:
        (runs / name).mkdir(parents=True)
        (runs / name / "run.log").write_text(text)
    rows = [{"name": "s21_10g", "bench": "sparam", "figure": "s21_10g_db", "min": 10, "max": None, "hs": 1, "stretch": False}]
    failures = []
    lines, misses = crossings.bench_table("sparam", tmp_path, rows, failures)
    assert misses == ["sparam a_hs_1: s21_10g_db = 9.5"]
    assert failures == ["sparam c_hs_1: s21_10g_db not printed"]
    assert any("10.5 |" in line for line in lines)


def test_table_without_runs_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.bench_table("sparam", tmp_path, [], [])
