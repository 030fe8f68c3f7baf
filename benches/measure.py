"""Waveform measurements that a deck can't make alone: THD, wake-up settling, bit decisions."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    wrdata writes a complex vector as two columns under one name, the real part first; those
    come back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    data = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in data:
            raise MeasureError(f"{path}: {name} written twice")
        if index + 1 < len(names) and names[index + 1] == name:
            data[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            data[name] = rows[:, index]
            index += 1
    missing = [name for name in required if name not in data]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return data


def uniform(time, value, start, stop, points):
    """Resample onto an even grid that ends before stop."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


# harmonic distortion

def harmonic_amplitudes(time, value, frequency, cycles=4, harmonics=10, points_per_cycle=200):
    """Amplitudes of the fundamental and its harmonics over the last whole cycles."""
    period = 1 / frequency
    stop = time[-1]
    start = stop - cycles * period
    grid, samples = uniform(time, value, start, stop, cycles * points_per_cycle)
    samples = samples - samples.mean()
    amplitudes = []
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * frequency * grid
        cosine = 2 * np.mean(samples * np.cos(phase))
        sine = 2 * np.mean(samples * np.sin(phase))
        amplitudes.append(math.hypot(cosine, sine))
    return np.array(amplitudes)


def thd_percent(amplitudes):
    """Amplitude ratio of harmonics 2 to 10 over the fundamental, in percent."""
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


# wake-up

def first_crossing(time, value, level, rising=True):
    above = value > level if rising else value < level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    if index.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    step = index[0]
    fraction = (level - value[step]) / (value[step + 1] - value[step])
    return time[step] + fraction * (time[step + 1] - time[step])


def envelope(time, value, frequency, start, stop):
    """Peak-to-peak of each whole cycle from start to stop, with the cycle's end time."""
    period = 1 / frequency
    count = int(round((stop - start) / period))
    grid, samples = uniform(time, value, start, start + count * period, count * 40)
    cycles = samples.reshape(count, 40)
    ends = start + period * (1 + np.arange(count))
    return ends, cycles.max(axis=1) - cycles.min(axis=1)


def settle_time(time, value, enable_time, frequency, settled_window=(50e-9, 60e-9), tolerance_db=1.0):
    """Time after enable from which the tone's envelope stays within tolerance of its settled level."""
    first, last = settled_window
    ends, heights = envelope(time, value, frequency, enable_time - 2 / frequency, enable_time + last)
    settled_cycles = (ends > enable_time + first) & (ends <= enable_time + last)
    settled = heights[settled_cycles].mean()
    if settled <= 0:
        raise MeasureError("no settled tone")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(np.maximum(heights, 1e-12) / settled))
    outside = np.flatnonzero(error_db > tolerance_db)
    if outside.size == 0:
        return 0.0, settled
    return max(0.0, ends[outside[-1]] - enable_time), settled


# PRBS7 bit decisions

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, starting from the given register."""
    register = seed & 0x7F
    if register == 0:
        raise MeasureError("PRBS7 register must not start at zero")
    bits = []
    for _ in range(count):
        new = ((register >> 6) ^ (register >> 5)) & 1
        bits.append(register >> 6 & 1)
        register = ((register << 1) | new) & 0x7F
    return np.array(bits)


def decide_bits(time, value, bit_time, start, stop, guard, inverting=True, phases=20):
    """Align the received waveform to PRBS7 and count bits outside the guard band.

    Returns a dict with bit_errors, eye_height_v, swing_v, middle_v, phase (share of a bit)
    and the alignment in bits. The bit count is whole periods of the window.
    """
    pattern = prbs7(127)
    symbols = 2.0 * pattern - 1.0
    if inverting:
        symbols = -symbols
    count = int((stop - start) / bit_time) - 1
    if count < 127:
        raise MeasureError("window shorter than one PRBS7 period")

    best = None
    for phase_index in range(phases):
        offset = start + bit_time * phase_index / phases
        instants = offset + bit_time * np.arange(count)
        if instants[-1] > time[-1]:
            raise MeasureError("window runs past the data")
        samples = np.interp(instants, time, value)
        centred = samples - samples.mean()
        for shift in range(127):
            expected = np.roll(symbols, -shift)[np.arange(count) % 127]
            score = float(np.dot(centred, expected))
            if best is None or score > best[0]:
                best = (score, phase_index, shift)
    _, _, shift = best

    expected_high = (np.roll(symbols, -shift)[np.arange(count) % 127]) > 0
    widest = None
    for phase_index in range(phases):
        offset = start + bit_time * phase_index / phases
        samples = np.interp(offset + bit_time * np.arange(count), time, value)
        highs, lows = samples[expected_high], samples[~expected_high]
        height = highs.min() - lows.max()
        if widest is None or height > widest[0]:
            widest = (height, phase_index, samples)
    height, phase_index, samples = widest
    highs, lows = samples[expected_high], samples[~expected_high]
    middle = (highs.mean() + lows.mean()) / 2
    errors = int(np.sum(highs < middle + guard) + np.sum(lows > middle - guard))
    return {
        "bit_errors": errors,
        "bits": count,
        "eye_height_v": float(height),
        "swing_v": float(highs.mean() - lows.mean()),
        "middle_v": float(middle),
        "phase": phase_index / phases,
        "shift_bits": shift,
    }


# long runs of identical bits

LONG_RUN_BITS = 72


def insert_run(bits, start, length=LONG_RUN_BITS):
    """The bits with a run of ones inserted before index start."""
    bits = np.asarray(bits)
    if not 0 < start < len(bits):
        raise MeasureError(f"run start {start} outside the {len(bits)} bits")
    # The run's neighbours must be zeros, so that the run is exactly its length.
    if bits[start - 1] == 1 or bits[start] == 1:
        raise MeasureError(f"a run inserted before bit {start} would join its neighbours")
    return np.concatenate([bits[:start], np.ones(length, dtype=bits.dtype), bits[start:]])


def judge_long_run(time, value, bit_time, start, sequence, run_start, run_length, after, guard,
                   inverting=True):
    """Judge a run of identical bits and the bits after it.

    The midline and the bit phase come from the PRBS7 data from start to the run. A bit is an
    error unless its sample lies at least guard beyond the midline on its own side. The droop is
    the run's least distance from the midline below that of its first bit, in percent of the latter.
    """
    sequence = np.asarray(sequence)
    run = sequence[run_start:run_start + run_length]
    if run.size != run_length or np.any(run != run[0]):
        raise MeasureError(f"the sequence holds no run of {run_length} bits at bit {run_start}")
    indices = run_start + np.arange(run_length + after)
    if indices[-1] >= sequence.size:
        raise MeasureError("the sequence ends before the bits after the run")
    eye = decide_bits(time, value, bit_time, start, run_start * bit_time, guard, inverting)

    # PRBS7 fixes the samples' delay behind the source only modulo 127 bits, far longer than the driver's.
    delay_bits = (start / bit_time + eye["phase"] - eye["shift_bits"]) % 127
    instants = (indices + delay_bits) * bit_time
    if instants[-1] > time[-1]:
        raise MeasureError("the bits after the run run past the data")
    samples = np.interp(instants, time, value)
    low = (sequence[indices] == 1) == inverting
    middle = eye["middle_v"]
    errors = int(np.sum(np.where(low, samples > middle - guard, samples < middle + guard)))

    # distance beyond the midline, on the run's own side
    distance = (samples[:run_length] - middle) * (-1 if low[0] else 1)
    if distance[0] <= 0:
        raise MeasureError("the run's first bit lies on the wrong side of the midline")
    return {
        "errors": errors,
        "bits": int(indices.size),
        "droop_pct": float(100 * (distance[0] - distance.min()) / distance[0]),
        "middle_v": middle,
    }


# baseline after an enable edge

def baseline(time, value, period, start, stop, step=1e-12):
    """Mean of the value over one period centred on each instant of an even grid from start to stop."""
    if start - period / 2 < time[0] or stop + period / 2 > time[-1]:
        raise MeasureError(f"baseline from {start:g} to {stop:g} s needs data outside the waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    grid = start + step * np.arange(int((stop - start) / step) + 1)
    upper = np.interp(grid + period / 2, time, integral)
    lower = np.interp(grid - period / 2, time, integral)
    return grid, (upper - lower) / period


def edge_figures(time, value, enable_time, period, settled_window, tolerance=0.05, step=1e-12):
    """Largest excursion of the baseline after enable from its final level, and the settling time.

    The final level is the baseline's mean over settled_window (absolute times), taken from
    averages that lie wholly inside it. The excursion is signed, so its direction shows; the
    settling time runs from enable until the baseline stays within tolerance of the final level.
    """
    first, last = settled_window
    if not enable_time < first < last:
        raise MeasureError("the settled window must follow enable")
    grid, level = baseline(time, value, period, enable_time, last - period / 2, step)
    final_level = level[grid >= first + period / 2]
    if final_level.size == 0:
        raise MeasureError("settled window shorter than one period")
    deviation = level - final_level.mean()
    worst = int(np.argmax(np.abs(deviation)))
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == grid.size - 1:
        raise MeasureError("baseline still moving at the end of the settled window")
    else:
        settle = grid[outside[-1] + 1] - enable_time
    return {"excursion_v": float(deviation[worst]), "settle_s": float(settle),
            "final_v": float(final_level.mean())}


def print_edge(time, output, enable_time, period, settled_window):
    edge = edge_figures(time, output, enable_time, period, settled_window)
    print(f"edge_excursion_v = {edge['excursion_v']:.4g}")
    print(f"edge_settle_ns = {edge['settle_s'] * 1e9:.4g}")


# the stack's devices and the cells' currents

STACK_DEVICE = re.compile(r"cell(\d+)_q([123])$")


def stack_names(data):
    """Names of the stack devices' Vce vectors in a waveform, cell by cell."""
    names = sorted((name for name in data if STACK_DEVICE.match(name)),
                   key=lambda name: tuple(int(part) for part in STACK_DEVICE.match(name).groups()))
    if not names:
        raise MeasureError("no stack device's Vce in the data")
    return names


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or not inside.any():
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")
    return inside


def band_peaks(dc, ac, output_peak, low, high):
    """Each stack device's peak Vce at an output of output_peak volts, from its DC Vce and its
    swing per volt of output over the band from low to high: (peak, frequency) by device."""
    frequency = ac["frequency"]
    inside = window(frequency, low, high)
    output = np.abs(ac["v(out)"][inside])
    if np.any(output <= 0):
        raise MeasureError("no output swing in the band")
    peaks = {}
    for name in stack_names(ac):
        if name not in dc:
            raise MeasureError(f"no DC level of {name}")
        ratio = np.abs(ac[name][inside]) / output
        worst = int(np.argmax(ratio))
        peaks[name] = (float(dc[name] + output_peak * ratio[worst]), float(frequency[inside][worst]))
    return peaks


def magnitude_at(ac, name, frequency):
    """The magnitude of one AC vector at one frequency, interpolated."""
    grid = ac["frequency"]
    if not grid[0] <= frequency <= grid[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    return float(np.interp(frequency, grid, np.abs(ac[name])))


def band_peak_at(dc, ac, output_peak, frequency):
    """The largest peak Vce estimate of any stack device at one frequency, interpolated."""
    output = magnitude_at(ac, "v(out)", frequency)
    return max(dc[name] + output_peak * magnitude_at(ac, name, frequency) / output
               for name in stack_names(ac))


def share_deviation(ac, frequency):
    """Largest deviation of a stack device's swing from its cell's mean at one frequency, in
    percent, interpolated, with the cell that has it."""
    cells = {}
    for name in stack_names(ac):
        cell = f"cell{STACK_DEVICE.match(name).group(1)}"
        cells.setdefault(cell, []).append(magnitude_at(ac, name, frequency))
    deviations = {}
    for cell, swings in cells.items():
        if len(swings) != 3:
            raise MeasureError(f"{cell} has {len(swings)} stack devices in the data")
        mean = sum(swings) / 3
        if mean <= 0:
            raise MeasureError(f"{cell} does not swing")
        deviations[cell] = 100 * max(abs(swing / mean - 1) for swing in swings)
    worst = max(deviations, key=deviations.get)
    return deviations[worst], worst


def dc_levels(data, start, stop):
    """Mean of every stack device's Vce from start to stop."""
    inside = window(data["time"], start, stop)
    return {name: float(np.mean(data[name][inside])) for name in stack_names(data)}


def stack_extremes(data, start, stop):
    """Peak Vce of each stack device, and the least and greatest of each current vector, from start to stop."""
    inside = window(data["time"], start, stop)
    peaks = {name: float(np.max(data[name][inside])) for name in stack_names(data)}
    currents = {name: (float(np.min(data[name][inside])), float(np.max(data[name][inside])))
                for name in data if name.endswith("_current_ma") or name.endswith("_emitter_ma")}
    if not any(name.endswith("_emitter_ma") for name in currents):
        raise MeasureError("no cell current in the data")
    return peaks, currents


def print_stack(data, start, stop, prefix):
    """Print the stack's peaks and the cells' currents over a window, with their worst."""
    peaks, currents = stack_extremes(data, start, stop)
    for name, peak in peaks.items():
        print(f"{prefix}vce_{name}_v = {peak:.4g}")
    worst = max(peaks, key=peaks.get)
    print(f"{prefix}vce_peak_v = {peaks[worst]:.4g}")
    print(f"{prefix}vce_worst: {worst}")
    for name, (least, greatest) in currents.items():
        stem = name[:-len("_ma")]
        print(f"{prefix}{stem}_least_ma = {least:.4g}")
        print(f"{prefix}{stem}_greatest_ma = {greatest:.4g}")
    emitters = [name for name in currents if name.endswith("_emitter_ma")]
    print(f"{prefix}emitter_greatest_ma = {max(currents[name][1] for name in emitters):.4g}")
    print(f"{prefix}emitter_least_ma = {min(currents[name][0] for name in emitters):.4g}")


# post scripts, run by signoff in the run folder

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


# the EAM sees out less its termination's rail
RAIL = "v(xeam.rail)"


def post_thd(folder):
    for name, label in (("tone_hs.dat", "hs"), ("tone_lp.dat", "lp"), ("tone_clip.dat", "clip")):
        data = read_wrdata(folder / name, ("v(out)", RAIL))
        amplitudes = harmonic_amplitudes(data["time"], data["v(out)"] - data[RAIL], 1e9)
        print(f"thd_{label}_pct = {thd_percent(amplitudes):.4g}")


def post_wakeup(folder, vlogic):
    data = read_wrdata(folder / "wakeup.dat", ("v(out)", "v(en)", RAIL))
    enable_time = first_crossing(data["time"], data["v(en)"], vlogic / 2)
    settle, settled = settle_time(data["time"], data["v(out)"], enable_time, 5e9)
    print(f"settle_ns = {settle * 1e9:.4g}")
    print(f"settled_vpp = {settled:.4g}")

    # baseline over one tone period; final level from 50 to 60 ns after en, as for the tone
    print_edge(data["time"], data["v(out)"] - data[RAIL], enable_time, 200e-12,
               (enable_time + 50e-9, enable_time + 60e-9))


def post_burst(folder, vlogic, start, stop):
    data = read_wrdata(folder / "burst.dat", ("v(out)", "v(en)", RAIL))
    result = decide_bits(data["time"], data["v(out)"], 20e-12, start, stop, guard=0.5)
    print(f"bit_errors = {result['bit_errors']}")
    print(f"bits_judged = {result['bits']}")
    print(f"eye_height_v = {result['eye_height_v']:.4g}")
    print(f"eye_swing_v = {result['swing_v']:.4g}")
    print(f"eye_height_pct = {100 * result['eye_height_v'] / result['swing_v']:.4g}")

    # baseline over one PRBS7 period; final level over the judged window
    enable_time = first_crossing(data["time"], data["v(en)"], vlogic / 2)
    print_edge(data["time"], data["v(out)"] - data[RAIL], enable_time, 127 * 20e-12, (start, stop))

    # the stack and the cells' currents over the judged window
    print_stack(read_wrdata(folder / "stack.dat"), start, stop, "data_")


def post_long_run(folder, vlogic, run_start):
    data = read_wrdata(folder / "long_run.dat", ("v(out)", "v(en)"))
    bit_time = 20e-12
    sequence = insert_run(prbs7(run_start + 200), run_start)
    # settled data from 25 ns after en to the run
    enable_time = first_crossing(data["time"], data["v(en)"], vlogic / 2)
    result = judge_long_run(data["time"], data["v(out)"], bit_time, enable_time + 25e-9, sequence,
                            run_start, LONG_RUN_BITS, 100, guard=0.5)
    print(f"long_run_errors = {result['errors']}")
    print(f"long_run_bits = {result['bits']}")
    print(f"long_run_droop_pct = {result['droop_pct']:.4g}")
    print(f"long_run_midline_v = {result['middle_v']:.4g}")

    # The data from the judged window's start to the run is PRBS7 at the EMF that gives 2.0 Vpp,
    # so it gives the stack's and the cells' figures under data at the specification's swing.
    print_stack(read_wrdata(folder / "stack.dat"), enable_time + 20e-9, run_start * bit_time, "data_")


# The band's DC levels are the last nanosecond of the enabled warm-up, and its estimate covers
# the band that 50 Gb/s NRZ fills; the tones are those of the transient check. The first load is
# the specification's 50 ohm, whose worst is vce_band_v; the EAM's 100 fF beside it is printed too.
BAND = (0.1e9, 35e9)
BAND_TONES = {"5g": 5e9, "12g5": 12.5e9, "25g": 25e9}
BAND_LOADS = {"50ohm": "band_ac.dat", "eam": "band_ac_eam.dat"}


SHARE_TONE = 5e9


# the specification's swing in each range: 2.0 Vpp high-swing, 1.0 Vpp low-power
OUTPUT_PEAK = {1: 1.0, 0: 0.5}


def post_band(folder, vlogic):
    warm_up = read_wrdata(folder / "band_dc.dat", ("v(hs)",))
    end = warm_up["time"][-1]
    dc = dc_levels(warm_up, end - 1e-9, end)
    output_peak = OUTPUT_PEAK[int(warm_up["v(hs)"][-1] > vlogic / 2)]
    worst_of_loads = {}
    for load, name in BAND_LOADS.items():
        ac = read_wrdata(folder / name, ("frequency", "v(out)"))
        peaks = band_peaks(dc, ac, output_peak, *BAND)
        worst = max(peaks, key=lambda device: peaks[device][0])
        peak, frequency = peaks[worst]
        print(f"vce_band_{load}_v = {peak:.4g}")
        print(f"band_{load}_worst: {worst} at {frequency / 1e9:.3g} GHz")
        for tag, tone in BAND_TONES.items():
            print(f"vce_band_{load}_{tag}_v = {band_peak_at(dc, ac, output_peak, tone):.4g}")
        worst_of_loads[load] = peak
    print(f"vce_band_v = {worst_of_loads['50ohm']:.4g}")

    # shares in the driver where C2top over C2 and C3top over C3 set them, into 50 ohm
    deviation, cell = share_deviation(read_wrdata(folder / BAND_LOADS["50ohm"]), SHARE_TONE)
    print(f"share_dev_5g_pct = {deviation:.4g}")
    print(f"share_dev_5g_worst: {cell}")
    print(f"vce_dc_peak_v = {max(dc.values()):.4g}")



def logic_level():
    vlogic = os.environ.get("SIGNOFF_VLOGIC")
    if vlogic is None:
        raise MeasureError("SIGNOFF_VLOGIC is not set")
    return float(vlogic)


def main(argv):
    try:
        folder = run_folder()
        if argv[:1] == ["thd"]:
            post_thd(folder)
        elif argv[:1] == ["wakeup"]:
            post_wakeup(folder, logic_level())
        elif argv[:1] == ["burst"] and len(argv) == 3:
            post_burst(folder, logic_level(), float(argv[1]), float(argv[2]))
        elif argv[:1] == ["long_run"] and len(argv) == 2:
            post_long_run(folder, logic_level(), int(argv[1]))
        elif argv[:1] == ["band"]:
            post_band(folder, logic_level())
        else:
            raise MeasureError("usage: measure.py thd | wakeup | burst START STOP | long_run RUN_BIT | "
                               f"band (given {argv})")
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
