import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from model import amplifier, predict
from model.amplifier import CELLS
from model.inputs import ModelInputError, on_grid
from model.netlist import instances

SPICE = Path(__file__).resolve().parents[1] / "spice" / "wadstack.spice"


def lossless(items):
    for item in items:
        if item.model == "inductor_q":
            item.params["q"] = 1e12
    return items


# ideal kit devices: DC block and decoupling large, terminations exact, pads for 50 ohm input taps;
# the output taps have only the last one's plate and the one on line, as the netlist has
PASSIVES = {
    "xrterm_in": ("resistor", 50.0), "xrterm_out": ("resistor", 50.0),
    **{f"xpad_in{k}": ("capacitor", 91e-15) for k in range(1, CELLS + 1)},
    "xpad_out4": ("capacitor", 15e-15), "xpad_line": ("capacitor", 24e-15),
    "xrfeed": ("resistor", 4.5), "xrdamp": ("resistor", 3.0), "xcdec": ("capacitor", 1e-9),
    "xrdamp_supply": ("resistor", 3.0), "xcdec_supply": ("capacitor", 1e-9),
}
# vbias and supply held by low impedances, line and vcc lightly loaded
BIAS_LOADS = (1e3, 1e-9, 1e3, 1e-9)


def synthetic_folder(folder, transconductance=(0.04,) * CELLS, coupling=0.0):
    frequency = skrf.Frequency.from_f(np.logspace(np.log10(50e6), np.log10(110e9), 134), unit="hz")
    omega = 2 * np.pi * frequency.f
    (folder / "passives").mkdir(parents=True)
    for name, (kind, value) in PASSIVES.items():
        impedance = value + 0j * omega if kind == "resistor" else 1 / (1j * omega * value)
        skrf.Network(frequency=frequency, z=impedance[:, None, None]).write_touchstone(
            str(folder / "passives" / name))
    # the input DC block as a two-port: 1 nF in series, 1 Mohm from its second node to gnd
    series, shunt = 1 / (1j * omega * 1e-9), 1e6 + 0j * omega
    block = np.stack([np.stack([series + shunt, shunt], axis=-1), np.stack([shunt, shunt], axis=-1)], axis=1)
    skrf.Network(frequency=frequency, z=block).write_touchstone(str(folder / "passives" / "xcin"))

    admittance = np.zeros((len(omega), 12, 12), dtype=complex)
    for k, gm in enumerate(transconductance):
        admittance[:, CELLS + k, k] = gm
        admittance[:, k, CELLS + k] = -1e-6
        # shared bias coupling from one cell's input to the next cell's output
        admittance[:, CELLS + (k + 1) % CELLS, k] = coupling
    for index, load in enumerate(BIAS_LOADS):
        admittance[:, 2 * CELLS + index, 2 * CELLS + index] = load
    skrf.Network(frequency=frequency, y=admittance).write_touchstone(str(folder / "core"))

    offset = np.linspace(-0.5, 0.5, 201)
    table = [offset] + [0.014 + gm * 0.4 * np.tanh(offset / 0.4) for gm in transconductance]
    np.savetxt(folder / "sweep.txt", np.array(table).T, comments="",
               header="offset_v i_cell1_a i_cell2_a i_cell3_a i_cell4_a")

    time = np.linspace(0, 70e-9, 3501)
    enable = 3.3 * np.clip((time - 5e-9) / 0.2e-9, 0, 1)
    current = 0.014 * np.where(time > 5e-9, 1 - np.exp(-(time - 5e-9) / 2e-9), 0)
    np.savetxt(folder / "wakeup.txt", np.array([time, enable] + [current] * CELLS + [1.1 + 0 * time]).T,
               comments="", header="time_s en_v i_cell1_a i_cell2_a i_cell3_a i_cell4_a vbias_v")

    noise_frequency = np.logspace(np.log10(50e6), 11, 60)
    np.savetxt(folder / "noise.txt", np.array([noise_frequency, 2e-9 + 0 * noise_frequency,
                                                4e-9 + 0 * noise_frequency]).T,
               comments="", header="frequency_hz inoise_v_per_rthz onoise_v_per_rthz")

    reference = np.zeros((len(omega), 2, 2), dtype=complex)
    reference[:, 1, 0] = -4 * np.exp(-1j * omega * 30e-12)
    reference[:, 0, 1] = 1e-3
    reference[:, 0, 0] = reference[:, 1, 1] = 0.1
    skrf.Network(frequency=frequency, s=reference).write_touchstone(str(folder / "reference"))
    return folder


@pytest.fixture
def folder(tmp_path):
    return synthetic_folder(tmp_path / "tt")


@pytest.fixture
def netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_textbook_gain_of_an_ideal_driver(folder):
    driver = amplifier.load_driver(folder, SPICE, lossless(instances(SPICE)))
    network = driver.network()
    textbook_db = 20 * np.log10(CELLS * 0.04 * 50 / 2)
    assert amplifier.s21_db(network, 1e9) == pytest.approx(textbook_db, abs=0.2)


def test_probe_agrees_with_the_two_port(folder):
    driver = amplifier.load_driver(folder, SPICE, instances(SPICE))
    frequency = np.array([1e9, 10e9, 40e9])
    two_port = driver.network(skrf.Frequency.from_f(frequency, unit="hz")).s[:, 1, 0]
    # S21 is twice the output per source EMF with 50 ohm at both ports
    assert np.allclose(2 * driver.probe(frequency).output(), two_port, rtol=1e-6)


def test_probe_at_the_grid_ends(folder):
    # the block's two-port ends a hair below the request, as a rounded Touchstone grid does
    path = folder / "passives" / "xcin.s2p"
    block = skrf.Network(str(path))
    grid = block.f.copy()
    grid[-1] *= 1 - 1e-11
    skrf.Network(frequency=skrf.Frequency.from_f(grid, unit="hz"), s=block.s).write_touchstone(str(path))
    driver = amplifier.load_driver(folder, SPICE, instances(SPICE))
    frequency = np.array([50e6, 1e9, 110e9])
    assert np.all(np.isfinite(driver.probe(frequency).output()))


def test_cells_and_whole_core_agree_without_coupling(tmp_path):
    driver = amplifier.load_driver(synthetic_folder(tmp_path / "plain"), SPICE, instances(SPICE))
    assert np.allclose(driver.network(form="cells").s, driver.network(form="core").s, atol=1e-9)
    coupled = amplifier.load_driver(synthetic_folder(tmp_path / "coupled", coupling=0.01), SPICE, instances(SPICE))
    difference = np.abs(coupled.network(form="cells").s_db[:, 1, 0] - coupled.network(form="core").s_db[:, 1, 0])
    assert np.max(difference) > 0.5


def test_predict_writes_the_touchstone_and_every_figure(folder, netlist):
    figures = predict.predict(folder, "tt")
    written = skrf.Network(str(folder / "wadstack_tt.s2p"))
    assert written.nports == 2
    assert figures["s21_10g_db"] == pytest.approx(float(written.interpolate(
        skrf.Frequency.from_f([10e9], unit="hz")).s_db[0, 1, 0]), abs=1e-3)
    assert set(figures) == {
        "s21_10g_db", "s21_1g_db", "bw_3db_ghz", "s11_30g_db", "s22_30g_db", "k_min", "s21_error_db",
        "gm_cell_ms", "gm_spread_pct", "input_2vpp_v", "thd_2vpp_pct", "settle_ns", "nf_10g_db",
        "noise_rms_mv", "eye_height_pct"}
    assert all(isinstance(value, float) and np.isfinite(value) for value in figures.values())
    assert figures["gm_cell_ms"] == pytest.approx(40.0, rel=1e-6)
    assert figures["noise_rms_mv"] == pytest.approx(4e-6 * np.sqrt(49.95e9), rel=1e-6)


def test_unequal_cells_give_their_mean_and_spread(tmp_path, netlist):
    folder = synthetic_folder(tmp_path / "tt", transconductance=(0.040, 0.041, 0.039, 0.044))
    figures = predict.predict(folder, "tt")
    assert figures["gm_cell_ms"] == pytest.approx(41.0, rel=1e-6)
    assert figures["gm_spread_pct"] == pytest.approx(100 * 3 / 41, rel=1e-6)


def test_grid_ends_rounded_in_touchstone():
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 109999999999.9987], unit="hz"),
                           s=np.full((2, 1, 1), 0.5 + 0j))
    assert on_grid(network, skrf.Frequency.from_f([110e9], unit="hz"), "end.s1p").s[0, 0, 0] == pytest.approx(0.5)
    with pytest.raises(ModelInputError, match="end.s1p"):
        on_grid(network, skrf.Frequency.from_f([111e9], unit="hz"), "end.s1p")


def test_missing_temperature_fails(folder, netlist, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ModelInputError, match="SIGNOFF_TEMP"):
        predict.predict(folder, "tt")


INPUTS = ["core.s12p", "passives/xrterm_out.s1p", "passives/xcin.s2p", "sweep.txt", "wakeup.txt", "noise.txt", "reference.s2p"]


@pytest.mark.parametrize("name", INPUTS)
def test_missing_input_fails_with_its_name(folder, netlist, name):
    (folder / name).unlink()
    with pytest.raises(ModelInputError, match=re.escape(name)):
        predict.predict(folder, "tt")


def garble(lines):
    middle = len(lines) // 2
    return lines[:middle] + [lines[middle].replace("e", "x", 1).replace("0", "o")] + lines[middle + 1:]


def shorten(lines):
    return lines[:len(lines) // 3]


@pytest.mark.parametrize("spoil", [garble, shorten])
@pytest.mark.parametrize("name", INPUTS)
def test_spoilt_input_fails_with_its_name(folder, netlist, name, spoil):
    path = folder / name
    path.write_text("\n".join(spoil(path.read_text().splitlines())) + "\n")
    with pytest.raises(ModelInputError, match=re.escape(name)):
        predict.predict(folder, "tt")
