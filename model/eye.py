"""PRBS7 at 50 Gb/s through the model, with its compression and the .noise estimate."""

import numpy as np

from measure import decide_bits, prbs7
from model.noise import shaped_noise
from prbs7 import pwl_points

BIT_TIME = 20e-12
EDGE_TIME = 8e-12
PATTERN = 127
SAMPLES_PER_BIT = 32
GUARD = 0.5
SEED = 7


def source(amplitude):
    """One period of the PRBS7 source EMF, with the burst bench's edges.

    The middle of three periods is taken, so that the edges at both ends are whole.
    """
    levels = pwl_points(prbs7(3 * PATTERN), BIT_TIME, EDGE_TIME)
    times, bits = np.array(levels).T
    grid = PATTERN * BIT_TIME * (1 + np.arange(PATTERN * SAMPLES_PER_BIT) / (PATTERN * SAMPLES_PER_BIT))
    return amplitude * (2 * np.interp(grid, times, bits) - 1)


def record(hammerstein, amplitude, periods, noise_frequency, onoise):
    """Output over whole periods of the pattern, with the .noise estimate added from a fixed seed."""
    period = PATTERN * BIT_TIME
    output = np.tile(hammerstein.response(source(amplitude), period), periods)
    points = len(output)
    output += shaped_noise(noise_frequency, onoise, periods * period, points, SEED)
    return periods * period * np.arange(points) / points, output


def inverting(hammerstein):
    """Whether the driver inverts, from the sign of its gain at the pattern's first line."""
    probe = hammerstein.driver.probe(np.array([1 / (PATTERN * BIT_TIME)]))
    return bool(np.real(probe.output()[0]) < 0)


def eye(hammerstein, amplitude, noise_frequency, onoise, periods=8):
    time, output = record(hammerstein, amplitude, periods, noise_frequency, onoise)
    return decide_bits(time, output, BIT_TIME, 0.0, time[-1], GUARD, inverting=inverting(hammerstein))


def eye_height_pct(result):
    return 100 * result["eye_height_v"] / result["swing_v"]
