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
