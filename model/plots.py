"""The datasheet's curves, from a model bench run, its long records and a wake-up bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np
import skrf

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import read_wrdata  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:green"}
SIZE = (6.4, 4.0)


def finish(figure, axes, path, xlabel, legend_title=None):
    for axis in axes:
        axis.set_xlabel(xlabel)
        axis.grid(True, alpha=0.3)
        if legend_title:
            axis.legend(fontsize=8, title=legend_title, title_fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)


def table(path):
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or np.isnan(data.view((float, len(data.dtype.names)))).any():
        raise SystemExit(f"{path}: empty or garbled")
    return data


def sparameters(runs, output):
    figure, axes = plt.subplots(1, 3, figsize=(12.8, 3.8))
    for corner in CORNERS:
        transistors = skrf.Network(str(runs / corner / "reference.s2p"))
        model = skrf.Network(str(runs / corner / f"wadstack_{corner}.s2p"))
        for axis, (row, column) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.plot(transistors.f / 1e9, transistors.s_db[:, row, column], color=COLOURS[corner], label=corner)
            axis.plot(model.f / 1e9, model.s_db[:, row, column], color=COLOURS[corner], linestyle="--")
    for axis, name in zip(axes, ["S21", "S11", "S22"]):
        axis.set_xscale("log")
        axis.set_xlim(0.05, 110)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"{name} (dB)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylim(0, 16)
    axes[0].legend(fontsize=8, title="solid: extracted, dashed: model", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "sparameters.png", dpi=72)


def compression(records, output):
    figure, (swing_axis, thd_axis) = plt.subplots(1, 2, figsize=(11.0, 3.8))
    for corner in CORNERS:
        data = table(records / f"compression_{corner}.csv")
        tone = np.isclose(data["frequency_ghz"], 1.0)
        swing_axis.plot(data["source_v"][tone], data["swing_vpp"][tone], color=COLOURS[corner], label=corner)
        thd_axis.plot(data["source_v"][tone], data["thd_pct"][tone], color=COLOURS[corner], label=corner)
    swing_axis.axhline(2.0, color="grey", linewidth=0.8)
    thd_axis.axhline(5.0, color="grey", linewidth=0.8)
    swing_axis.set_ylabel("output swing (Vpp)")
    thd_axis.set_ylabel("THD (%)")
    finish(figure, (swing_axis, thd_axis), output / "compression.png", "source EMF amplitude at 1 GHz (V)",
           "model, 1 GHz")


def linearity(records, output):
    figure, axis = plt.subplots(figsize=SIZE)
    data = table(records / "compression_tt.csv")
    for frequency in np.unique(data["frequency_ghz"]):
        rows = np.isclose(data["frequency_ghz"], frequency)
        axis.plot(data["swing_vpp"][rows], data["thd_pct"][rows], label=f"{frequency:g} GHz")
    axis.axvline(2.0, color="grey", linewidth=0.8)
    axis.set_ylabel("THD (%)")
    finish(figure, [axis], output / "linearity.png", "output swing (Vpp)", "model, tt")


def eye(records, output):
    figure, axis = plt.subplots(figsize=SIZE)
    data = table(records / "eye_tt.csv")
    # one trace per two-bit window, split where the folded time wraps
    starts = np.flatnonzero(np.diff(data["time_ps"]) < 0) + 1
    for trace_time, trace in zip(np.split(data["time_ps"], starts), np.split(data["output_v"], starts)):
        axis.plot(trace_time, trace, color="tab:blue", linewidth=0.5, alpha=0.4)
    axis.set_ylabel("output (V)")
    axis.set_title("model, tt, 50 Gb/s PRBS7, noise estimated from .noise", fontsize=9)
    finish(figure, [axis], output / "eye.png", "time (ps)")


def wakeup(path, output):
    data = read_wrdata(path)
    figure, axis = plt.subplots(figsize=SIZE)
    time = 1e9 * data["time"]
    axis.plot(time, data["v(out)"], color="tab:blue", linewidth=0.5, label="out")
    axis.plot(time, data["v(en)"] / 3.3, color="grey", label="en / 3.3 V")
    axis.set_xlim(0, 65)
    axis.set_ylabel("V")
    axis.set_title("extracted core, tt, hs = 1, 5 GHz tone", fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, [axis], output / "wakeup.png", "time (ns)")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the model bench's folder of corners")
    parser.add_argument("records", type=Path, help="the model's long records")
    parser.add_argument("wakeup", type=Path, help="wakeup.dat of the wakeup bench at tt, hs = 1")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    arguments.output.mkdir(parents=True, exist_ok=True)
    sparameters(arguments.runs, arguments.output)
    compression(arguments.records, arguments.output)
    linearity(arguments.records, arguments.output)
    eye(arguments.records, arguments.output)
    wakeup(arguments.wakeup, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
