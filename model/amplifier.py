"""The driver's linear two-port: both lumped lines loaded by the cells' two-ports."""

from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.circuit import Circuit

from model import lines
from model.inputs import ModelError, ModelInputError, on_grid, touchstone
from model.netlist import value
from stress_probes import read_cards

Z0 = 50.0
GROUND = "gnd"
CELLS = 4
CORE_PORTS = ([f"tap_in{k}" for k in range(1, CELLS + 1)] + [f"tap_out{k}" for k in range(1, CELLS + 1)]
              + ["vbias", "line", "supply", "vcc"])
PROBES = ["in", "out"] + CORE_PORTS[:2 * CELLS]

# bench supply feed from an ideal source
FEED_NODE = "vcc"
FEED_RESISTANCE = 0.2
FEED_INDUCTANCE = 0.5e-9

# kit devices with a substrate terminal, measured as two-ports where neither end is on gnd
TWO_PORT_MODELS = {"cap_rfcmim"}

# S11 from 50 MHz, and a 1 GHz tone's harmonics to the tenth
BAND = (50e6, 100e9)


@dataclass
class Probe:
    """Transfers at the line frequencies, per volt of source EMF unless named otherwise."""
    frequency: np.ndarray
    through: np.ndarray          # out, with the cells' Y21 left out
    tap: np.ndarray              # tap_in_k, whole linear driver
    transimpedance: np.ndarray   # out per ampere fed into the tap_out_k node
    transconductance: np.ndarray  # cell k's Y21

    def output(self):
        return self.through - np.sum(self.transimpedance * self.transconductance * self.tap, axis=1)


class Driver:
    def __init__(self, elements, core, core_nodes, core_path):
        self.elements = elements
        self.core = core
        self.core_nodes = core_nodes
        self.core_path = core_path
        self.frequency = core.frequency

    def core_admittance(self, frequency):
        return on_grid(self.core, frequency, self.core_path).y

    def transconductance(self, frequency_hz):
        """Each cell's Y21, from its tap_in to its tap_out."""
        admittance = self.core_admittance(skrf.Frequency.from_f(frequency_hz, unit="hz"))
        return np.stack([admittance[:, CELLS + k, k] for k in range(CELLS)], axis=1)

    def circuit(self, frequency, ports, form="cells", transconductance=True):
        nodes = defaultdict(list)

        def attach(network, *names):
            for index, name in enumerate(names):
                nodes[name].append((network, index))

        for element in self.elements:
            if element.two_port is not None:
                network = element.two_port(frequency)
                network.name = element.name
                attach(network, element.node_a, element.node_b)
                continue
            impedance = element.impedance(frequency)
            node_a, node_b = element.node_a, element.node_b
            if node_a == GROUND:
                node_a, node_b = node_b, node_a
            if node_b == GROUND:
                attach(skrf.Network.from_z(impedance[:, None, None], frequency=frequency, name=element.name), node_a)
            else:
                attach(Circuit.SeriesImpedance(frequency, impedance, element.name, z0=Z0), node_a, node_b)

        admittance = self.core_admittance(frequency)
        if form == "cells":
            for k in range(CELLS):
                pair = [k, CELLS + k]
                cell = admittance[:, pair][:, :, pair]
                if not transconductance:
                    cell[:, 1, 0] = 0
                attach(skrf.Network(frequency=frequency, y=cell, name=f"cell{k + 1}"),
                       self.core_nodes[k], self.core_nodes[CELLS + k])
            for index in range(2 * CELLS, len(CORE_PORTS)):
                load = admittance[:, index, index][:, None, None]
                attach(skrf.Network(frequency=frequency, y=load, name=f"load_{CORE_PORTS[index]}"),
                       self.core_nodes[index])
        elif form == "core" and transconductance:
            attach(skrf.Network(frequency=frequency, y=admittance, name="core"), *self.core_nodes)
        else:
            raise ValueError(f"no circuit of form {form!r} with transconductance={transconductance}")

        for name in ports:
            attach(Circuit.Port(frequency, f"port_{name}", z0=Z0), name)
        return Circuit(list(nodes.values()))

    def network(self, frequency=None, form="cells"):
        """The two-port from in to out."""
        frequency = self.frequency if frequency is None else frequency
        circuit = self.circuit(frequency, ["in", "out"], form)
        network = circuit.network
        order = [circuit.port_names.index(f"port_{name}") for name in ("in", "out")]
        return skrf.Network(frequency=frequency, s=network.s[:, order][:, :, order], z0=Z0, name="wadstack")

    def probe(self, frequency_hz):
        """Source, taps and collector taps, with both ports terminated in Z0."""
        frequency = skrf.Frequency.from_f(frequency_hz, unit="hz")
        circuit = self.circuit(frequency, PROBES, transconductance=False)
        order = [circuit.port_names.index(f"port_{name}") for name in PROBES]
        admittance = circuit.network.y[:, order][:, :, order]
        admittance[:, 0, 0] += 1 / Z0
        admittance[:, 1, 1] += 1 / Z0
        passive = np.linalg.inv(admittance)

        transconductance = self.transconductance(frequency_hz)
        whole = admittance.copy()
        for k in range(CELLS):
            whole[:, 2 + CELLS + k, 2 + k] += transconductance[:, k]
        # Norton source of EMF / Z0 into in
        tap = np.linalg.inv(whole)[:, 2:2 + CELLS, 0] / Z0

        return Probe(np.asarray(frequency_hz, dtype=float), passive[:, 1, 0] / Z0, tap,
                     passive[:, 1, 2 + CELLS:], transconductance)


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ModelInputError(f"{path}: no .subckt {name}")


def load_driver(folder, netlist_path, instances):
    """The driver as wired in the netlist, with the block runs' networks from folder."""
    folder = Path(folder)
    core_path = folder / "core.s12p"
    core = touchstone(core_path, len(CORE_PORTS))
    covers(core, *BAND, core_path)
    core_ports = subckt_ports(Path(netlist_path).with_name("core.spice"), "core")

    elements = [lines.series_rl("bench_feed", FEED_NODE, FEED_RESISTANCE, FEED_INDUCTANCE, GROUND)]
    core_nodes = None
    for instance in instances:
        if instance.model == "inductor_q":
            elements.append(lines.inductor(instance))
        elif instance.model == "core":
            if core_nodes is not None:
                raise ModelInputError(f"{netlist_path}: more than one core instance")
            core_nodes = [instance.nodes[core_ports.index(name)] for name in CORE_PORTS]
        elif instance.model == "wire_loads":
            elements += wire_capacitors(instance, Path(netlist_path).with_name("wire_loads.spice"))
        elif is_two_port(instance):
            path = folder / "passives" / f"{instance.name}.s2p"
            elements.append(lines.measured_two_port(instance, touchstone(path, 2), path))
        else:
            path = folder / "passives" / f"{instance.name}.s1p"
            elements.append(lines.measured(instance, touchstone(path, 1), path))
    if core_nodes is None:
        raise ModelInputError(f"{netlist_path}: no core instance")
    return Driver(elements, core, core_nodes, core_path)


def is_two_port(instance):
    """A kit device with a substrate terminal and neither end on gnd is measured as a two-port."""
    return instance.model in TWO_PORT_MODELS and GROUND not in instance.nodes[:2]


def wire_capacitors(instance, path):
    """The estimated capacitors of wire_loads, each on the instance's node for its port."""
    if not Path(path).is_file():
        raise ModelInputError(f"{path}: missing")
    ports = subckt_ports(path, "wire_loads")
    if len(ports) != len(instance.nodes):
        raise ModelInputError(f"{path}: wire_loads has {len(ports)} ports, {instance.name} {len(instance.nodes)} nodes")
    mapping = dict(zip(ports, instance.nodes))
    elements, inside = [], False
    for card in read_cards([path]):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "wire_loads"
        elif keyword == ".ends":
            inside = False
        elif inside:
            if not keyword.startswith("c") or len(words) != 4 or words[2] != "gnd":
                raise ModelInputError(f"{path}: only capacitors to gnd are modelled in wire_loads: {card}")
            if words[1] not in mapping:
                raise ModelInputError(f"{path}: {words[0]} is not on a port of wire_loads")
            elements.append(lines.capacitor(f"{instance.name}_{words[0]}", mapping[words[1]], value(words[3]), GROUND))
    if not elements:
        raise ModelInputError(f"{path}: no capacitors in wire_loads")
    return elements


def covers(network, start, stop, path):
    if network.f[0] > start * (1 + 1e-9) or network.f[-1] < stop * (1 - 1e-9):
        raise ModelInputError(f"{path}: covers {network.f[0]:.4g} to {network.f[-1]:.4g} Hz, "
                              f"not {start:.4g} to {stop:.4g} Hz")


# figures of a two-port

def at(network, frequency_hz):
    return network.interpolate(skrf.Frequency.from_f(np.atleast_1d(frequency_hz), unit="hz"))


def s21_db(network, frequency_hz):
    return float(at(network, frequency_hz).s_db[0, 1, 0])


def s21_error_db(network, reference, frequency_hz=10e9):
    return abs(s21_db(network, frequency_hz) - s21_db(reference, frequency_hz))


def bandwidth_hz(frequency, gain_db, reference_hz=1e9, drop_db=3.0):
    """Lowest frequency above the reference where the gain falls drop_db below its value there."""
    level = np.interp(reference_hz, frequency, gain_db) - drop_db
    below = np.flatnonzero((frequency > reference_hz) & (gain_db < level))
    if below.size == 0:
        raise ModelError(f"S21 stays within {drop_db} dB of its {reference_hz:g} Hz value up to {frequency[-1]:g} Hz")
    index = below[0]
    fraction = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
    return max(reference_hz, frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]))


def worst_db(frequency, value_db, start, stop):
    band = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if not np.any(band):
        raise ModelError(f"no point from {start:g} to {stop:g} Hz")
    return float(np.max(value_db[band]))


def spread_pct(values):
    """Largest deviation from the mean, as a share of the mean."""
    mean = np.mean(values)
    return float(100 * np.max(np.abs(values - mean)) / mean)
