import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_read_wrdata_columns():
    data = measure.read_wrdata(CASES / "wrdata_two_columns.dat")
    assert list(data) == ["time", "v(out)"]
    assert data["v(out)"][1] == pytest.approx(1.5)


def test_read_wrdata_missing_and_garbled():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "no_such_file.dat")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.dat")


def tone(frequency, amplitudes, cycles=8, points=4000):
    time = np.linspace(0, cycles / frequency, points)
    value = sum(amplitude * np.sin(2 * np.pi * (order + 1) * frequency * time + 0.3 * order)
                for order, amplitude in enumerate(amplitudes))
    return time, value + 0.7


def test_thd_known_harmonics():
    time, value = tone(1e9, [1.0, 0.03, 0.04])
    amplitudes = measure.harmonic_amplitudes(time, value, 1e9)
    assert amplitudes[0] == pytest.approx(1.0, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.04, rel=1e-2)
    assert measure.thd_percent(amplitudes) == pytest.approx(5.0, rel=1e-2)


def test_thd_needs_a_fundamental():
    with pytest.raises(measure.MeasureError):
        measure.thd_percent(np.zeros(10))


def ramped_tone(enable_time, time_constant, stop=70e-9, frequency=5e9, swing=2.0):
    time = np.arange(0, stop, 2e-12)
    growth = np.where(time > enable_time, 1 - np.exp(-(time - enable_time) / time_constant), 0)
    return time, swing / 2 * growth * np.sin(2 * np.pi * frequency * time)


def test_settle_time_of_exponential_envelope():
    time, value = ramped_tone(5e-9, 4e-9)
    settle, settled = measure.settle_time(time, value, 5e-9, 5e9)
    # 1 dB below the final level at t = tau * ln(1 / (1 - 10**(-1/20)))
    expected = 4e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle == pytest.approx(expected, abs=0.3e-9)
    assert settled == pytest.approx(2.0, rel=1e-2)


def test_settle_time_grows_with_the_time_constant():
    fast, _ = measure.settle_time(*ramped_tone(5e-9, 2e-9), 5e-9, 5e9)
    slow, _ = measure.settle_time(*ramped_tone(5e-9, 4e-9), 5e-9, 5e9)
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_enable_crossing_edges():
    time = np.linspace(0, 10e-9, 1001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 3.3, 0.0)
    assert measure.first_crossing(time, pulse, 1.65) == pytest.approx(2e-9, abs=2e-11)
    assert measure.first_crossing(time, pulse, 1.65, rising=False) == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros_like(time), 1.65)


def prbs_waveform(bits, bit_time=20e-12, delay=37e-12, swing=2.0, inverting=True, flip=None):
    levels = 2.0 * bits - 1.0
    if inverting:
        levels = -levels
    if flip is not None:
        levels[flip] = -levels[flip]
    time = np.arange(0, len(bits) * bit_time + 100e-12, 1e-12)
    index = np.clip(((time - delay) // bit_time).astype(int), 0, len(bits) - 1)
    value = swing / 2 * levels[index]
    # 8 ps edges
    kernel = np.ones(8) / 8
    return time, np.convolve(value, kernel, mode="same") + 1.2


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_clean_eye_has_no_errors():
    bits = measure.prbs7(127 * 4)
    time, value = prbs_waveform(bits)
    result = measure.decide_bits(time, value, 20e-12, 1e-9, 9e-9, guard=0.5)
    assert result["bit_errors"] == 0
    assert result["swing_v"] == pytest.approx(2.0, rel=0.02)
    assert result["eye_height_v"] == pytest.approx(2.0, rel=0.05)


def test_one_flipped_bit_is_one_error():
    bits = measure.prbs7(127 * 4)
    time, value = prbs_waveform(bits, flip=250)
    result = measure.decide_bits(time, value, 20e-12, 1e-9, 9e-9, guard=0.5)
    assert result["bit_errors"] == 1


def test_small_swing_fails_the_guard_band():
    bits = measure.prbs7(127 * 4)
    time, value = prbs_waveform(bits, swing=0.9)
    result = measure.decide_bits(time, value, 20e-12, 1e-9, 9e-9, guard=0.5)
    assert result["bit_errors"] == result["bits"]


def test_wrong_polarity_gives_errors():
    bits = measure.prbs7(127 * 4)
    time, value = prbs_waveform(bits, inverting=False)
    result = measure.decide_bits(time, value, 20e-12, 1e-9, 9e-9, guard=0.5)
    assert result["bit_errors"] > 50


def test_window_outside_the_data_fails():
    bits = measure.prbs7(127 * 2)
    time, value = prbs_waveform(bits)
    with pytest.raises(measure.MeasureError):
        measure.decide_bits(time, value, 20e-12, 1e-9, 9e-9, guard=0.5)


# long runs of identical bits

# bits 1404 and 1405 are zeros, so the run starts at 28.1 ns
RUN_START = 1405


def long_run_bits(count=1600):
    return measure.insert_run(measure.prbs7(count), RUN_START)


def waveform_of_levels(levels, delay_ps=37, offset=1.2):
    """Each bit's level held for 20 ps, on a 1 ps grid, with 8 ps edges, delayed and offset."""
    samples = np.arange(len(levels) * 20 + 100)
    # integer samples, so that each PRBS7 period is exactly 2540 of them
    index = np.clip((samples - delay_ps) // 20, 0, len(levels) - 1)
    kernel = np.ones(8) / 8
    return samples * 1e-12, np.convolve(np.asarray(levels)[index], kernel, mode="same") + offset


def high_pass(value, time_constant, step=1e-12):
    """First-order high-pass of a signal sampled every step, exact for steps between samples."""
    decay = np.exp(-step / time_constant)
    output = np.zeros_like(value)
    # started from the signal's mean, as if it had run before
    output[0] = value[0] - value.mean()
    for index in range(1, value.size):
        output[index] = decay * (output[index - 1] + value[index] - value[index - 1])
    return output


# settled data from 20 ns, ten time constants of the slower high-pass below after the start
def judge(time, value, bits, inverting=True):
    return measure.judge_long_run(time, value, 20e-12, 20e-9, bits, RUN_START, 72, 100, 0.5, inverting)


def test_inserted_run_is_exactly_72_ones():
    bits = long_run_bits()
    assert len(bits) == 1672
    assert np.all(bits[RUN_START:RUN_START + 72] == 1)
    assert bits[RUN_START - 1] == 0 and bits[RUN_START + 72] == 0
    assert np.array_equal(bits[RUN_START + 72:], measure.prbs7(1600)[RUN_START:])


def test_run_that_joins_its_neighbours_fails():
    bits = measure.prbs7(1000)
    joined = next(index for index in range(1, 1000) if bits[index - 1] == 1)
    with pytest.raises(measure.MeasureError):
        measure.insert_run(bits, joined)
    with pytest.raises(measure.MeasureError):
        measure.insert_run(bits, 1000)


def test_clean_long_run_has_no_errors_or_droop():
    bits = long_run_bits()
    time, value = waveform_of_levels(1.0 - 2.0 * bits)
    result = judge(time, value, bits)
    assert result["errors"] == 0
    assert result["bits"] == 172
    assert result["droop_pct"] == pytest.approx(0, abs=0.1)
    assert result["middle_v"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("time_constant", [1e-9, 2e-9])
def test_droop_through_a_first_order_high_pass(time_constant):
    bits = long_run_bits()
    time, value = waveform_of_levels(1.0 - 2.0 * bits, offset=0)
    result = judge(time, high_pass(value, time_constant) + 0.7, bits)
    # The run's first and last samples lie 71 bits apart on one exponential toward zero; the eye's
    # midline sits off zero by the pattern's own wander, which moves the figure by up to a point.
    expected = 100 * (1 - np.exp(-71 * 20e-12 / time_constant))
    assert result["droop_pct"] == pytest.approx(expected, abs=1.5)


def test_errors_in_the_run_and_after_it():
    bits = long_run_bits()
    levels = 1.0 - 2.0 * bits
    # the run rises 10.5 mV a bit, so bits 48 to 71 of it lie inside the guard band
    levels[RUN_START:RUN_START + 72] = -1 + 0.0105 * np.arange(72)
    # flipped bits 10 and 99 after the run are judged, bit 100 is not
    after = RUN_START + 72
    for index in (after + 10, after + 99, after + 100):
        levels[index] = -levels[index]
    time, value = waveform_of_levels(levels)
    result = judge(time, value, bits)
    assert result["errors"] == 24 + 2
    assert result["droop_pct"] == pytest.approx(100 * 71 * 0.0105, abs=0.5)


@pytest.mark.parametrize("dip_bit", [20, 71])
def test_droop_takes_the_least_distance_wherever_it_lies(dip_bit):
    bits = long_run_bits()
    levels = 1.0 - 2.0 * bits
    levels[RUN_START:RUN_START + 72] = -1.0
    levels[RUN_START + dip_bit] = -0.6
    time, value = waveform_of_levels(levels)
    assert judge(time, value, bits)["droop_pct"] == pytest.approx(40, abs=0.5)


def test_run_moving_away_from_the_midline_has_no_droop():
    bits = long_run_bits()
    levels = 1.0 - 2.0 * bits
    levels[RUN_START:RUN_START + 72] = -1 - 0.004 * np.arange(72)
    time, value = waveform_of_levels(levels)
    assert judge(time, value, bits)["droop_pct"] == pytest.approx(0, abs=0.1)


def test_polarity_of_the_long_run():
    bits = long_run_bits()
    time, value = waveform_of_levels(2.0 * bits - 1.0)
    assert judge(time, value, bits, inverting=False)["errors"] == 0
    with pytest.raises(measure.MeasureError):
        judge(time, value, bits, inverting=True)


def test_long_run_without_its_run_or_its_data_fails():
    bits = long_run_bits()
    time, value = waveform_of_levels(1.0 - 2.0 * bits)
    with pytest.raises(measure.MeasureError):
        judge(time, value, measure.prbs7(1672))
    short = time < (RUN_START + 150) * 20e-12
    with pytest.raises(measure.MeasureError):
        judge(time[short], value[short], bits)


# baseline after an enable edge

ENABLE = 5e-9


def tone_on_baseline(baseline, stop=70e-9, frequency=5e9):
    time = np.arange(0, stop, 1e-12)
    return time, np.sin(2 * np.pi * frequency * time) + baseline(time)


def decaying_step(height, time_constant=3e-9):
    return lambda time: np.where(time > ENABLE, height * np.exp(-(time - ENABLE) / time_constant), 0)


@pytest.mark.parametrize("height", [0.3, -0.3])
def test_edge_of_a_decaying_step(height):
    time, value = tone_on_baseline(decaying_step(height))
    edge = measure.edge_figures(time, value, ENABLE, 200e-12, (55e-9, 65e-9))
    # the step's average over one period centred 0.1 ns after enable
    assert edge["excursion_v"] == pytest.approx(height * 0.967, rel=0.01)
    assert edge["settle_s"] == pytest.approx(3e-9 * np.log(0.3 / 0.05), abs=0.03e-9)
    assert edge["final_v"] == pytest.approx(0, abs=1e-3)


def pulse(height, start, stop):
    return lambda time: np.where((time > ENABLE + start) & (time < ENABLE + stop), height, 0)


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2)])
def test_edge_takes_the_largest_excursion_and_the_last_exit(first, second):
    one, two = pulse(first, 2e-9, 3e-9), pulse(second, 8e-9, 9e-9)
    time, value = tone_on_baseline(lambda time: one(time) + two(time) + 0.4)
    edge = measure.edge_figures(time, value, ENABLE, 200e-12, (55e-9, 65e-9))
    assert edge["excursion_v"] == pytest.approx(-0.35, abs=1e-3)
    assert edge["final_v"] == pytest.approx(0.4, abs=1e-3)
    # inside 50 mV once the 200 ps average holds less than the share 0.05 / |second| of the pulse
    expected = 9e-9 + 0.1e-9 - 0.2e-9 * 0.05 / abs(second)
    assert edge["settle_s"] == pytest.approx(expected, abs=3e-12)


def test_edge_of_prbs7_data_averaged_over_its_period():
    bits = measure.prbs7(127 * 30)
    time, data = waveform_of_levels(1.0 - 2.0 * bits, offset=0)
    value = data + decaying_step(-0.4)(time)
    edge = measure.edge_figures(time, value, ENABLE, 127 * 20e-12, (25e-9, 35e-9))
    # the centred average of the exponential over one period lifts it by sinh(x)/x
    half = 127 * 20e-12 / 2 / 3e-9
    assert edge["settle_s"] == pytest.approx(3e-9 * np.log(8 * np.sinh(half) / half), abs=0.03e-9)
    assert edge["excursion_v"] == pytest.approx(-0.4 * (1 - np.exp(-2 * half)) / (2 * half), rel=0.02)


def test_edge_that_has_not_settled_or_lacks_data_fails():
    time, value = tone_on_baseline(lambda time: (time > ENABLE) * time / 70e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_figures(time, value, ENABLE, 200e-12, (55e-9, 65e-9))
    time, value = tone_on_baseline(decaying_step(0.3), stop=60e-9)
    with pytest.raises(measure.MeasureError):
        measure.edge_figures(time, value, ENABLE, 200e-12, (55e-9, 65e-9))


# post scripts

def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")


def test_burst_post_prints_the_edge(tmp_path, monkeypatch, capsys):
    bits = measure.prbs7(127 * 15)
    time, data = waveform_of_levels(1.0 - 2.0 * bits, offset=0)
    enable = np.where(time > ENABLE, 3.0, 0.0)
    # the rail steps up 3.9 V at en and out follows it, so only the decaying step is the EAM's
    rail = np.where(time > ENABLE, 3.9, 0.0)
    output = data + decaying_step(-0.4)(time) + rail
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "3.0")
    write_wrdata(tmp_path / "burst.dat", {"time": time, "v(out)": output, "v(en)": enable, "v(xeam.rail)": rail})
    write_wrdata(tmp_path / "stack.dat", stack_waveforms(time))
    assert measure.main(["burst", "25e-9", "35e-9"]) == 0
    printed = capsys.readouterr().out
    assert "bit_errors = 0\n" in printed
    # as in the PRBS7 edge test above
    assert float(printed.split("edge_settle_ns = ")[1].split()[0]) == pytest.approx(6.33, abs=0.05)
    assert float(printed.split("edge_excursion_v = ")[1].split()[0]) == pytest.approx(-0.27, abs=0.005)
    # the stack over the judged window only: the pulse at 30 ns counts, the one at 40 ns does not
    assert "data_vce_peak_v = 1.45\n" in printed
    assert "data_vce_worst: cell2_q3\n" in printed
    # without en the edge can't be timed, and without the rail the EAM's voltage is unknown
    write_wrdata(tmp_path / "burst.dat", {"time": time, "v(out)": output, "v(xeam.rail)": rail})
    assert measure.main(["burst", "25e-9", "35e-9"]) == 1
    write_wrdata(tmp_path / "burst.dat", {"time": time, "v(out)": output, "v(en)": enable})
    assert measure.main(["burst", "25e-9", "35e-9"]) == 1


def test_thd_post_takes_the_swing_across_the_load(tmp_path, monkeypatch, capsys):
    # 4 % of second harmonic across the load; the rail adds a tone of its own with a
    # third harmonic, which out carries too, so out alone reads another figure
    time, across = tone(1e9, [1.0, 0.04], cycles=12, points=12000)
    _, rail = tone(1e9, [0.02, 0.0, 0.03], cycles=12, points=12000)
    rail = rail + 3.2
    for name in ("tone_hs.dat", "tone_lp.dat", "tone_clip.dat"):
        write_wrdata(tmp_path / name, {"time": time, "v(out)": across + rail, "v(xeam.rail)": rail})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd"]) == 0
    printed = capsys.readouterr().out
    for label in ("hs", "lp", "clip"):
        assert float(printed.split(f"thd_{label}_pct = ")[1].split()[0]) == pytest.approx(4.0, rel=1e-2)

    # without the rail the load's voltage is unknown
    write_wrdata(tmp_path / "tone_lp.dat", {"time": time, "v(out)": across + rail})
    assert measure.main(["thd"]) == 1


def test_long_run_post_prints_its_figures(tmp_path, monkeypatch, capsys):
    run_start = 1715
    bits = measure.insert_run(measure.prbs7(2000), run_start)
    time, value = waveform_of_levels(1.0 - 2.0 * bits, offset=0)
    keep = time < 40e-9
    enable = np.where(time > ENABLE, 3.3, 0.0)
    write_wrdata(tmp_path / "long_run.dat", {"time": time[keep], "v(out)": value[keep], "v(en)": enable[keep]})
    write_wrdata(tmp_path / "stack.dat", {name: values[keep] for name, values in stack_waveforms(time).items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "3.3")
    assert measure.main(["long_run", str(run_start)]) == 0
    printed = capsys.readouterr().out
    assert "long_run_errors = 0\n" in printed
    assert "long_run_bits = 172\n" in printed
    # the data before the run (25 to 34.3 ns) holds the pulse at 30 ns
    assert "data_vce_peak_v = 1.45\n" in printed
    assert "data_emitter_greatest_ma = 2.5\n" in printed
    # without the stack's file the post fails
    (tmp_path / "stack.dat").unlink()
    assert measure.main(["long_run", str(run_start)]) == 1
    # a run that would join its neighbours is refused
    assert measure.main(["long_run", "1707"]) == 1


def stack_waveforms(time):
    """Two cells of three devices at 1.1 V, cell 2's Q3 pulsed to 1.45 V at 30 ns and 1.7 V at
    40 ns; cell 1's current per emitter rises from 1.75 to 2.5 mA at 30 ns."""
    columns = {"time": time}
    for cell in (1, 2):
        for position in (1, 2, 3):
            columns[f"cell{cell}_q{position}"] = np.full(time.shape, 1.1)
        columns[f"cell{cell}_current_ma"] = np.full(time.shape, 14.0)
        columns[f"cell{cell}_emitter_ma"] = np.full(time.shape, 1.75)
    near = lambda instant: np.abs(time - instant) < 0.1e-9
    columns["cell2_q3"] = np.where(near(30e-9), 1.45, np.where(near(40e-9), 1.7, 1.1))
    columns["cell1_emitter_ma"] = np.where(near(30e-9), 2.5, 1.75)
    columns["cell1_current_ma"] = 8 * columns["cell1_emitter_ma"]
    return columns


def test_read_wrdata_joins_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(out) v(out) cell1_q1\n 1e8 0.5 -0.25 0.3\n 1e9 1.0 2.0 0.4\n 1e10 0 1 0.5\n")
    data = measure.read_wrdata(path)
    assert data["v(out)"][1] == pytest.approx(1.0 + 2.0j)
    assert data["cell1_q1"][2] == pytest.approx(0.5)
    # one name in two places is not a complex vector
    path.write_text(" frequency v(out) cell1_q1 v(out)\n 1e8 0.5 0.3 1\n 1e9 1.0 0.4 1\n 1e10 0 0.5 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def band_data(swings, dc, frequency=np.logspace(8, 10.6, 27)):
    """An AC sweep in which each device's swing per volt of output is its function of frequency,
    with the output itself falling as 1 / (1 + f / 20 GHz)."""
    output = 2.0 / (1 + 1j * frequency / 20e9)
    ac = {"frequency": frequency, "v(out)": output}
    for name, swing in swings.items():
        ac[name] = swing(frequency) * output * np.exp(0.7j)
    return dict(dc), ac


def test_band_peak_of_a_known_swing():
    dc, ac = band_data({"cell1_q3": lambda f: 0.3 + 0.2 * (f > 9e9), "cell1_q1": lambda f: np.full(f.shape, 0.45)},
                       {"cell1_q3": 1.1, "cell1_q1": 0.97})
    peaks = measure.band_peaks(dc, ac, 1.0, 0.1e9, 35e9)
    assert peaks["cell1_q3"][0] == pytest.approx(1.6)
    assert peaks["cell1_q3"][1] >= 9e9
    assert peaks["cell1_q1"][0] == pytest.approx(1.42)
    # half the output swing halves the swing's share of the peak
    assert measure.band_peaks(dc, ac, 0.5, 0.1e9, 35e9)["cell1_q3"][0] == pytest.approx(1.35)
    # a band that stops below the rise leaves it out
    assert measure.band_peaks(dc, ac, 1.0, 0.1e9, 8e9)["cell1_q3"][0] == pytest.approx(1.4)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_band_peak_at_a_tone_takes_the_worst_device(first, second):
    dc, ac = band_data({"cell1_q2": lambda f: np.full(f.shape, first), "cell2_q2": lambda f: np.full(f.shape, second)},
                       {"cell1_q2": 1.0, "cell2_q2": 1.0})
    assert measure.band_peak_at(dc, ac, 1.0, 5e9) == pytest.approx(1.5)


def test_band_without_a_level_or_outside_its_sweep_fails():
    dc, ac = band_data({"cell1_q3": lambda f: np.full(f.shape, 0.3)}, {"cell2_q3": 1.1})
    with pytest.raises(measure.MeasureError):
        measure.band_peaks(dc, ac, 1.0, 0.1e9, 35e9)
    dc, ac = band_data({"cell1_q3": lambda f: np.full(f.shape, 0.3)}, {"cell1_q3": 1.1})
    with pytest.raises(measure.MeasureError):
        measure.band_peaks(dc, ac, 1.0, 0.1e9, 110e9)
    with pytest.raises(measure.MeasureError):
        measure.band_peak_at(dc, ac, 1.0, 50e9)
    with pytest.raises(measure.MeasureError):
        measure.band_peaks({}, {"frequency": ac["frequency"], "v(out)": ac["v(out)"]}, 1.0, 0.1e9, 35e9)


@pytest.mark.parametrize("first, second", [(0.45, 0.25), (0.25, 0.45)])
def test_share_deviation_takes_the_worst_cell(first, second):
    # cell 1 shares 0.3, 0.3 and 0.4 (mean 1/3, Q3 20 % over); cell 2's Q3 is first or second
    swings = {"cell1_q1": 0.3, "cell1_q2": 0.3, "cell1_q3": 0.4, "cell2_q1": 0.35, "cell2_q2": 0.35, "cell2_q3": 0.35}
    swings["cell2_q1"], swings["cell2_q3"] = first, second
    _, ac = band_data({name: (lambda f, value=value: np.full(f.shape, value)) for name, value in swings.items()}, {})
    deviation, cell = measure.share_deviation(ac, 5e9)
    # cell 2: 0.45 against a mean of 0.35 is 28.6 % over
    assert deviation == pytest.approx(100 * 0.1 / 0.35)
    assert cell == "cell2"
    swings["cell2_q1"] = swings["cell2_q3"] = 0.35
    _, ac = band_data({name: (lambda f, value=value: np.full(f.shape, value)) for name, value in swings.items()}, {})
    assert measure.share_deviation(ac, 5e9) == (pytest.approx(20.0), "cell1")


def test_share_deviation_of_a_short_cell_or_outside_its_sweep_fails():
    _, ac = band_data({"cell1_q1": lambda f: np.full(f.shape, 0.3), "cell1_q3": lambda f: np.full(f.shape, 0.4)}, {})
    with pytest.raises(measure.MeasureError):
        measure.share_deviation(ac, 5e9)
    _, ac = band_data({f"cell1_q{q}": lambda f: np.full(f.shape, 0.3) for q in (1, 2, 3)}, {})
    with pytest.raises(measure.MeasureError):
        measure.share_deviation(ac, 50e9)


def write_band(folder, hs_level, eam=True):
    time = np.linspace(0, 40e-9, 401)
    warm_up = {"time": time, "v(hs)": np.full(time.shape, hs_level)}
    for name, level in (("cell1_q1", 0.97), ("cell1_q2", 1.12), ("cell1_q3", 1.14)):
        warm_up[name] = np.where(time > 38.5e-9, level, 0.5)
    write_wrdata(folder / "band_dc.dat", warm_up)
    for name, swing in (("band_ac.dat", 0.4), ("band_ac_eam.dat", 0.6))[:2 if eam else 1]:
        frequency = np.logspace(8, np.log10(35e9), 30)
        columns = {"frequency": frequency}
        output = np.full(frequency.shape, 2.0)
        columns["v(out)_re"], columns["v(out)_im"] = output, 0 * output
        for device in ("cell1_q1", "cell1_q2", "cell1_q3"):
            columns[device] = swing * output * (device == "cell1_q3") + 0.3 * output * (device != "cell1_q3")
        names = ["frequency", "v(out)", "v(out)", "cell1_q1", "cell1_q2", "cell1_q3"]
        rows = np.column_stack([columns[key] for key in
                                ("frequency", "v(out)_re", "v(out)_im", "cell1_q1", "cell1_q2", "cell1_q3")])
        (folder / name).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")


@pytest.mark.parametrize("hs_level, peak, eam_peak", [(3.3, 1.54, 1.74), (0.0, 1.34, 1.44)])
def test_band_post_takes_the_range_and_each_load(tmp_path, monkeypatch, capsys, hs_level, peak, eam_peak):
    write_band(tmp_path, hs_level)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "3.3")
    assert measure.main(["band"]) == 0
    printed = capsys.readouterr().out
    # Q3 at 1.14 V swings 0.4 V per volt into 50 ohm and 0.6 V into the EAM
    assert f"vce_band_v = {peak:.4g}\n" in printed
    assert f"vce_band_eam_v = {eam_peak:.4g}\n" in printed
    assert "vce_dc_peak_v = 1.14\n" in printed
    assert "band_eam_worst: cell1_q3" in printed
    # 0.3, 0.3 and 0.4 V per volt into 50 ohm: Q3 20 % over the mean
    assert "share_dev_5g_pct = 20\n" in printed


def test_band_post_without_its_second_load_fails(tmp_path, monkeypatch):
    write_band(tmp_path, 3.3, eam=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "3.3")
    assert measure.main(["band"]) == 1


@pytest.mark.parametrize("late", [False, True])
def test_stack_extremes_in_a_window(late):
    time = np.linspace(0, 50e-9, 5001)
    columns = stack_waveforms(time)
    peaks, currents = measure.stack_extremes(columns, 35e-9 if late else 25e-9, 45e-9 if late else 35e-9)
    assert peaks["cell2_q3"] == pytest.approx(1.7 if late else 1.45)
    assert peaks["cell1_q1"] == pytest.approx(1.1)
    assert currents["cell1_emitter_ma"] == pytest.approx((1.75, 1.75 if late else 2.5))
    assert currents["cell1_current_ma"][1] == pytest.approx(14 if late else 20)


def test_stack_without_currents_or_devices_fails():
    time = np.linspace(0, 50e-9, 501)
    columns = stack_waveforms(time)
    with pytest.raises(measure.MeasureError):
        measure.stack_extremes({name: value for name, value in columns.items() if "_ma" not in name}, 25e-9, 35e-9)
    with pytest.raises(measure.MeasureError):
        measure.stack_extremes({name: value for name, value in columns.items() if "_q" not in name}, 25e-9, 35e-9)
    with pytest.raises(measure.MeasureError):
        measure.stack_extremes(columns, 45e-9, 55e-9)


def test_long_run_post_with_a_missing_file_or_garbled_argument_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VLOGIC", "3.3")
    assert measure.main(["long_run", "1715"]) == 1
    (tmp_path / "long_run.dat").write_text((CASES / "wrdata_garbled.dat").read_text())
    assert measure.main(["long_run", "1715"]) == 1
    assert measure.main(["long_run", "bit"]) == 1
    monkeypatch.delenv("SIGNOFF_VLOGIC")
    assert measure.main(["long_run", "1715"]) == 1
