"""Quasi-static compression: each cell's DC transfer on its tap voltage, then the linear driver per harmonic."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from measure import harmonic_amplitudes, thd_percent
from model.amplifier import CELLS
from model.inputs import ModelError, ModelInputError, columns

POINTS_PER_CYCLE = 200


class StaticCell:
    """Collector current into tap_out against the tap's offset from its operating point."""

    def __init__(self, offset, current, source):
        if not offset[0] < 0 < offset[-1]:
            raise ModelInputError(f"{source}: the offsets do not span the operating point")
        if np.any(np.diff(current) <= 0):
            raise ModelInputError(f"{source}: the cell current does not rise with the tap voltage")
        self.offset = offset
        self.current = current
        self.curve = CubicSpline(offset, current)
        self.slope = self.curve.derivative()
        self.operating_current = float(self.curve(0.0))
        self.transconductance = float(self.slope(0.0))
        self.reach = min(-offset[0], offset[-1])

    def signal_current(self, tap_voltage):
        if np.max(np.abs(tap_voltage)) > self.reach:
            raise ModelError(f"tap swing of {np.max(np.abs(tap_voltage)):.3g} V passes the sweep's {self.reach:.3g} V")
        return self.curve(tap_voltage) - self.operating_current

    def transconductance_at(self, current):
        """Slope of the transfer where it carries the given bias current."""
        if np.max(current) > self.current[-1]:
            raise ModelError(f"cell current of {np.max(current):.4g} A passes the sweep's {self.current[-1]:.4g} A")
        # currents below the sweep, as in power-down, take its lowest point
        return self.slope(np.interp(current, self.current, self.offset))


def static_cells(path):
    names = ["offset_v"] + [f"i_cell{k}_a" for k in range(1, CELLS + 1)]
    table = columns(path, names, least_rows=5)
    return [StaticCell(table["offset_v"], table[name], path) for name in names[1:]]


class Hammerstein:
    """Periodic response of the driver, with the cells' transfer static and the rest linear."""

    def __init__(self, driver, cells):
        self.driver = driver
        self.cells = cells
        self.lowest = driver.frequency.f[0]
        self.highest = driver.frequency.f[-1]
        self.transfers = {}

    def lines(self, period, points):
        """Transfers on the harmonics of the period. Those above the model's band are left out."""
        key = (period, points)
        if key not in self.transfers:
            frequency = np.fft.rfftfreq(points, period / points)
            if np.any((frequency > 0) & (frequency < self.lowest * (1 - 1e-9))):
                raise ModelError(f"period {period:g} s has lines below the model's lowest {self.lowest:g} Hz")
            band = (frequency > 0) & (frequency <= self.highest * (1 + 1e-9))
            self.transfers[key] = band, self.driver.probe(frequency[band])
        return self.transfers[key]

    def response(self, source, period):
        """Output over one period for the source EMF samples of one period."""
        points = len(source)
        band, probe = self.lines(period, points)
        spectrum = np.fft.rfft(source)[band]

        taps = np.zeros((points // 2 + 1, CELLS), dtype=complex)
        taps[band] = probe.tap * spectrum[:, None]
        tap_voltage = np.fft.irfft(taps, n=points, axis=0)

        output = np.zeros(points // 2 + 1, dtype=complex)
        output[band] = probe.through * spectrum
        for k, cell in enumerate(self.cells):
            current = np.fft.rfft(cell.signal_current(tap_voltage[:, k]))[band]
            dynamics = probe.transconductance[:, k] / cell.transconductance
            output[band] -= probe.transimpedance[:, k] * dynamics * current
        return np.fft.irfft(output, n=points)

    def largest_amplitude(self, frequency):
        """Largest source amplitude of a tone whose tap swing stays in the sweep."""
        tap = np.max(np.abs(self.driver.probe(np.array([frequency])).tap))
        return 0.999 * min(cell.reach for cell in self.cells) / tap

    def tone(self, frequency, amplitude, cycles=1):
        period = 1 / frequency
        time = period * np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE
        cycle = self.response(amplitude * np.cos(2 * np.pi * frequency * time), period)
        return period * np.arange(cycles * POINTS_PER_CYCLE) / POINTS_PER_CYCLE, np.tile(cycle, cycles)


def swing(hammerstein, frequency, amplitude):
    _, output = hammerstein.tone(frequency, amplitude)
    return float(output.max() - output.min())


def thd(hammerstein, frequency, amplitude, cycles=4):
    """THD as the benches measure it, over whole cycles of the periodic output."""
    time, output = hammerstein.tone(frequency, amplitude, cycles + 1)
    # one more sample closes the last cycle, so the measurement's grid falls on the samples
    time = np.append(time, (cycles + 1) / frequency)
    output = np.append(output, output[0])
    return thd_percent(harmonic_amplitudes(time, output, frequency, cycles=cycles))


def level_for_swing(hammerstein, frequency, target_vpp):
    largest = hammerstein.largest_amplitude(frequency)
    reached = swing(hammerstein, frequency, largest)
    if reached < target_vpp:
        raise ModelError(f"the model reaches {reached:.3g} Vpp at {frequency:g} Hz within the sweep, "
                         f"not {target_vpp:g} Vpp")
    return brentq(lambda amplitude: swing(hammerstein, frequency, amplitude) - target_vpp,
                  1e-3 * largest, largest, xtol=1e-6)
