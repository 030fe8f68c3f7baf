"""Noise figure and output noise from the driver's .noise run."""

import numpy as np

from model.inputs import ModelError, ModelInputError, columns

BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 50.0


BAND = (0.05e9, 50e9)


def noise_table(path):
    table = columns(path, ["frequency_hz", "inoise_v_per_rthz", "onoise_v_per_rthz"], least_rows=3)
    try:
        covered(table["frequency_hz"], *BAND)
    except ModelError as error:
        raise ModelInputError(f"{path}: {error}") from None
    return table


def covered(frequency, start, stop):
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9):
        raise ModelError(f"the noise run covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {start:g} to {stop:g} Hz")


def noise_figure_db(frequency, inoise, temperature, at=10e9):
    covered(frequency, at, at)
    density = np.interp(at, frequency, inoise)
    return float(10 * np.log10(density ** 2 / (4 * BOLTZMANN * temperature * SOURCE_RESISTANCE)))


def output_rms(frequency, onoise, start=BAND[0], stop=BAND[1]):
    covered(frequency, start, stop)
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate([[start], frequency[inside], [stop]])
    power = np.interp(grid, frequency, onoise ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def shaped_noise(frequency, onoise, duration, points, seed):
    """Gaussian noise with the output's noise density on the record's lines, zero outside the run's band.

    This is an estimate: ngspice's devices are silent in a transient, so the density
    comes from .noise at the operating point.
    """
    lines = np.fft.rfftfreq(points, duration / points)
    density = np.interp(lines, frequency, onoise, left=0.0, right=0.0)
    generator = np.random.default_rng(seed)
    phasors = (generator.standard_normal(len(lines)) + 1j * generator.standard_normal(len(lines)))
    phasors *= density * np.sqrt(1 / duration)
    return np.fft.irfft(phasors * points / 2, n=points)
