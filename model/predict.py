"""Figures of the behavioural model at one corner, from the block runs in a folder."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import amplifier, compression, eye, noise, wakeup
from model.inputs import temperature_kelvin, touchstone

SPICE = Path(__file__).resolve().parents[1] / "spice" / "wadstack.spice"
NOISE_NOTE = "noise in the model's waveforms, and so in its eye, is an estimate from .noise"
TONE = 1e9
TARGET_VPP = 2.0


class Model:
    """Every input read and checked before any figure is made."""

    def __init__(self, folder, instances, netlist_path=SPICE):
        folder = Path(folder)
        self.temperature = temperature_kelvin()
        self.driver = amplifier.load_driver(folder, netlist_path, instances)
        self.cells = compression.static_cells(folder / "sweep.txt")
        self.wakeup = wakeup.WakeupRecord(folder / "wakeup.txt")
        self.noise = noise.noise_table(folder / "noise.txt")
        self.reference = touchstone(folder / "reference.s2p", 2)
        amplifier.covers(self.reference, TONE, 10e9, folder / "reference.s2p")
        self.hammerstein = compression.Hammerstein(self.driver, self.cells)
        self.network = self.driver.network()

    def onoise(self):
        return self.noise["frequency_hz"], self.noise["onoise_v_per_rthz"]


def figures(model):
    network = model.network
    frequency = network.f
    gain_db = network.s_db[:, 1, 0]
    transconductance = np.abs(model.driver.transconductance(np.array([TONE]))[0])

    level = compression.level_for_swing(model.hammerstein, TONE, TARGET_VPP)
    tone_probe = model.driver.probe(np.array([wakeup.TONE]))
    result = eye.eye(model.hammerstein, level, *model.onoise())

    return {
        "s21_10g_db": amplifier.s21_db(network, 10e9),
        "s21_1g_db": amplifier.s21_db(network, 1e9),
        "bw_3db_ghz": amplifier.bandwidth_hz(frequency, gain_db) / 1e9,
        "s11_30g_db": amplifier.worst_db(frequency, network.s_db[:, 0, 0], 50e6, 30e9),
        "s22_30g_db": amplifier.worst_db(frequency, network.s_db[:, 1, 1], 50e6, 30e9),
        "k_min": float(np.min(network.stability)),
        "s21_error_db": amplifier.s21_error_db(network, model.reference),
        "gm_cell_ms": float(1e3 * np.mean(transconductance)),
        "gm_spread_pct": amplifier.spread_pct(transconductance),
        "input_2vpp_v": float(level),
        "thd_2vpp_pct": compression.thd(model.hammerstein, TONE, level),
        "settle_ns": wakeup.settle_ns(model.wakeup, model.cells, tone_probe),
        "nf_10g_db": noise.noise_figure_db(model.noise["frequency_hz"], model.noise["inoise_v_per_rthz"],
                                           model.temperature),
        "noise_rms_mv": 1e3 * noise.output_rms(*model.onoise()),
        # the eye carries the .noise estimate as Gaussian noise from a fixed seed
        "eye_height_pct": eye.eye_height_pct(result),
    }


def predict(folder, corner):
    from model.netlist import instances

    folder = Path(folder)
    model = Model(folder, instances(SPICE))
    model.network.write_touchstone(str(folder / f"wadstack_{corner}.s2p"))
    return figures(model)


def long_records(folder, corner, output):
    """Swing and THD against level and frequency, the PRBS7 spectrum and the eye, as CSV in output."""
    from model.netlist import instances

    model = Model(folder, instances(SPICE))
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)

    rows = []
    for frequency in (0.1e9, 0.2e9, 0.5e9, 1e9, 2e9, 5e9, 10e9):
        largest = model.hammerstein.largest_amplitude(frequency)
        for amplitude in np.linspace(largest / 20, largest, 20):
            rows.append((frequency / 1e9, amplitude, compression.swing(model.hammerstein, frequency, amplitude),
                         compression.thd(model.hammerstein, frequency, amplitude)))
    np.savetxt(output / f"compression_{corner}.csv", rows, fmt="%.5g", delimiter=",", comments="",
               header="frequency_ghz,source_v,swing_vpp,thd_pct")

    level = compression.level_for_swing(model.hammerstein, TONE, TARGET_VPP)
    time, waveform = eye.record(model.hammerstein, level, 32, *model.onoise())
    lines = np.fft.rfftfreq(len(waveform), time[1] - time[0])
    amplitude = 2 * np.abs(np.fft.rfft(waveform)) / len(waveform)
    band = (lines >= model.driver.frequency.f[0]) & (lines <= model.driver.frequency.f[-1])
    np.savetxt(output / f"prbs7_spectrum_{corner}.csv",
               np.column_stack([lines[band] / 1e9, 20 * np.log10(np.maximum(amplitude[band], 1e-12))]),
               fmt="%.5g", delimiter=",", comments="", header="frequency_ghz,output_dbv")

    # four periods at half the model's time step, folded onto two bits
    shown = slice(0, 4 * eye.PATTERN * eye.SAMPLES_PER_BIT, 2)
    np.savetxt(output / f"eye_{corner}.csv",
               np.column_stack([1e12 * (time[shown] % (2 * eye.BIT_TIME)), waveform[shown]]),
               fmt="%.5g", delimiter=",", comments="", header="time_ps,output_v")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("corner")
    parser.add_argument("--records", type=Path, help="folder for the long records")
    arguments = parser.parse_args(argv)
    for name, value in predict(arguments.folder, arguments.corner).items():
        print(f"{name} = {value:.5g}")
    print(f"note: {NOISE_NOTE}")
    if arguments.records:
        long_records(arguments.folder, arguments.corner, arguments.records)
    return 0


if __name__ == "__main__":
    sys.exit(main())
