import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from model import amplifier, compression, eye, noise, wakeup
from model.amplifier import CELLS, Probe
from model.inputs import ModelError

SWEEP = np.linspace(-0.5, 0.5, 201)


class FlatDriver:
    """Taps at half the EMF, every cell into the same transimpedance, one gm for all."""

    frequency = skrf.Frequency.from_f([50e6, 400e9], unit="hz")

    def __init__(self, transimpedance=lambda frequency: 25.0 + 0 * frequency, transconductance=0.04):
        self.transimpedance = transimpedance
        self.gm = transconductance

    def probe(self, frequency):
        ones = np.ones((len(frequency), CELLS))
        return Probe(frequency, np.zeros(len(frequency), dtype=complex), 0.5 * ones,
                     self.transimpedance(frequency)[:, None] * ones, self.gm * ones)


def cubic_cells(curvature, transconductance=0.04):
    current = 0.014 + transconductance * (SWEEP - curvature * SWEEP ** 3)
    return [compression.StaticCell(SWEEP, current, "cubic") for _ in range(CELLS)]


# two-port figures

def test_bandwidth_of_one_pole():
    frequency = np.logspace(8, 11, 600)
    gain_db = 12 - 10 * np.log10(1 + (frequency / 40e9) ** 2)
    # 3 dB under the 1 GHz value, not under the low-frequency gain
    expected = 40e9 * np.sqrt(10 ** 0.3 * (1 + (1 / 40) ** 2) - 1)
    assert amplifier.bandwidth_hz(frequency, gain_db) == pytest.approx(expected, rel=2e-4)


def test_bandwidth_takes_the_first_crossing():
    frequency = np.linspace(0.5e9, 100e9, 2000)

    def gain_db(frequency):
        return 12 - 5 * np.exp(-((frequency - 20e9) / 2e9) ** 2) - 10 * np.log10(1 + (frequency / 60e9) ** 2)

    edge = brentq(lambda frequency: gain_db(frequency) - gain_db(1e9) + 3, 10e9, 20e9)
    assert amplifier.bandwidth_hz(frequency, gain_db(frequency)) == pytest.approx(edge, rel=2e-3)
    with pytest.raises(ModelError):
        amplifier.bandwidth_hz(frequency, np.full_like(frequency, 12.0))


@pytest.mark.parametrize("first, second", [(-6.0, -9.0), (-9.0, -6.0)])
def test_worst_match_in_band(first, second):
    frequency = np.linspace(0.05e9, 60e9, 1200)
    value = (-20 + (first + 20) * np.exp(-((frequency - 5e9) / 1e9) ** 2)
             + (second + 20) * np.exp(-((frequency - 25e9) / 1e9) ** 2)
             + 18 * np.exp(-((frequency - 45e9) / 1e9) ** 2))
    assert amplifier.worst_db(frequency, value, 50e6, 30e9) == pytest.approx(-6.0, abs=0.01)


@pytest.mark.parametrize("values", [[40, 41, 39, 44], [44, 39, 41, 40], [40, 40, 40, 36], [36, 40, 40, 40]])
def test_spread_of_cells(values):
    mean = np.mean(values)
    assert amplifier.spread_pct(np.array(values, float)) == pytest.approx(100 * 3 / mean)


@pytest.mark.parametrize("model_db, reference_db", [(12.0, 11.6), (11.6, 12.0)])
def test_s21_error_either_side(model_db, reference_db):
    frequency = skrf.Frequency.from_f([1e9, 10e9, 20e9], unit="hz")

    def network(gain_db):
        s = np.full((3, 2, 2), 0.1, dtype=complex)
        s[:, 1, 0] = -10 ** (gain_db / 20)
        return skrf.Network(frequency=frequency, s=s)

    assert amplifier.s21_error_db(network(model_db), network(reference_db)) == pytest.approx(0.4, abs=1e-6)


# compression

def test_linear_cells_need_half_a_volt_for_two_volts():
    hammerstein = compression.Hammerstein(FlatDriver(), cubic_cells(0.0))
    # 4 cells x 40 mS x 25 ohm on half the EMF
    assert compression.level_for_swing(hammerstein, 1e9, 2.0) == pytest.approx(0.5, rel=1e-4)
    assert compression.thd(hammerstein, 1e9, 0.5) < 1e-3


def test_thd_of_a_cubic_transfer():
    hammerstein = compression.Hammerstein(FlatDriver(), cubic_cells(1.0))
    tap = 0.3
    expected = 100 * (tap ** 3 / 4) / (tap - 3 * tap ** 3 / 4)
    assert compression.thd(hammerstein, 1e9, 2 * tap) == pytest.approx(expected, rel=1e-3)
    level = compression.level_for_swing(hammerstein, 1e9, 2.0)
    assert compression.swing(hammerstein, 1e9, level) == pytest.approx(2.0, abs=1e-5)
    assert level > 0.5


def test_tap_swing_past_the_sweep_fails():
    hammerstein = compression.Hammerstein(FlatDriver(), cubic_cells(0.0))
    with pytest.raises(ModelError):
        compression.swing(hammerstein, 1e9, 1.2)
    with pytest.raises(ModelError):
        compression.level_for_swing(hammerstein, 1e9, 20.0)


def test_falling_cell_current_fails():
    with pytest.raises(ModelError):
        compression.StaticCell(SWEEP, 0.014 - 0.04 * SWEEP, "reversed")


# wake-up

class Record:
    def __init__(self, time_constant, enable_time=5e-9):
        self.time = np.linspace(0, 70e-9, 7001)
        ramp = np.where(self.time > enable_time, 1 - np.exp(-(self.time - enable_time) / time_constant), 0)
        self.currents = 0.014 * np.repeat(ramp[:, None], CELLS, axis=1)
        self.enable_time = enable_time


def exponential_cells():
    """gm in proportion to the current, so the gain follows the current."""
    return [compression.StaticCell(SWEEP, 0.014 * np.exp(SWEEP / 0.1), "exponential") for _ in range(CELLS)]


def test_settle_of_an_exponential_ramp():
    probe = FlatDriver().probe(np.array([wakeup.TONE]))
    expected = 3.0 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert wakeup.settle_ns(Record(3e-9), exponential_cells(), probe) == pytest.approx(expected, abs=0.3)
    assert wakeup.settle_ns(Record(6e-9), exponential_cells(), probe) == pytest.approx(2 * expected, abs=0.4)


# noise

def test_noise_figure_and_rms():
    frequency = np.logspace(np.log10(20e6), 11, 400)
    temperature = 300.0
    inoise = np.sqrt(10 * 4 * noise.BOLTZMANN * temperature * 50) * np.ones_like(frequency)
    assert noise.noise_figure_db(frequency, inoise, temperature) == pytest.approx(10.0, abs=1e-9)
    assert noise.output_rms(frequency, np.full_like(frequency, 1e-9)) == pytest.approx(1e-9 * np.sqrt(49.95e9))
    with pytest.raises(ModelError):
        noise.output_rms(frequency[frequency < 40e9], np.full(np.sum(frequency < 40e9), 1e-9))


def test_shaped_noise_has_the_integrated_density():
    frequency = np.array([50e6, 100e9])
    density = np.array([4e-9, 4e-9])
    samples = noise.shaped_noise(frequency, density, 100e-9, 2 ** 18, seed=1)
    assert np.std(samples) == pytest.approx(4e-9 * np.sqrt(99.95e9), rel=0.03)


# eye

def one_bit_echo(frequency, echo=0.25):
    return 25.0 * (1 + echo * np.exp(-2j * np.pi * frequency * eye.BIT_TIME))


def test_eye_of_a_one_bit_echo():
    hammerstein = compression.Hammerstein(FlatDriver(one_bit_echo), cubic_cells(0.0))
    silent = (np.array([50e6, 100e9]), np.zeros(2))
    result = eye.eye(hammerstein, 0.4, *silent, periods=2)
    # inner levels 1 - a; the mean swing barely moves, as PRBS7 runs are balanced
    assert eye.eye_height_pct(result) == pytest.approx(100 * 0.75 / (1 - 0.25 / 126), abs=1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_eye_of_either_polarity(sign):
    hammerstein = compression.Hammerstein(FlatDriver(lambda frequency: sign * 25.0 + 0 * frequency),
                                          cubic_cells(0.0))
    assert eye.inverting(hammerstein) == (sign > 0)
    silent = (np.array([50e6, 100e9]), np.zeros(2))
    result = eye.eye(hammerstein, 0.4, *silent, periods=2)
    assert eye.eye_height_pct(result) > 97
    assert result["swing_v"] == pytest.approx(1.6, rel=0.005)


def test_noise_closes_the_eye():
    hammerstein = compression.Hammerstein(FlatDriver(), cubic_cells(0.0))
    frequency = np.array([50e6, 100e9])
    quiet = eye.eye(hammerstein, 0.4, frequency, np.zeros(2), periods=2)
    density = 5e-8
    noisy = eye.eye(hammerstein, 0.4, frequency, np.full(2, density), periods=2)
    # a few sigma off each rail over 254 bits
    sigma_pct = 100 * density * np.sqrt(100e9) / quiet["swing_v"]
    closing = eye.eye_height_pct(quiet) - eye.eye_height_pct(noisy)
    assert 2 * sigma_pct < closing < 8 * sigma_pct
