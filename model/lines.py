"""Lumped line elements: inductor_q and the kit devices' measured impedances and two-ports."""

from dataclasses import dataclass
from typing import Callable

import numpy as np
import skrf

from model.inputs import ModelInputError, on_grid

# inductor_q's default, for instances that do not set q
QUALITY = 15.0


@dataclass
class Element:
    name: str
    node_a: str
    node_b: str
    impedance: Callable[[skrf.Frequency], np.ndarray] = None
    two_port: Callable[[skrf.Frequency], skrf.Network] = None


def inductor_impedance(frequency_hz, inductance, f1, f2, quality=QUALITY):
    reactance1 = 2 * np.pi * f1 * inductance
    reactance2 = 2 * np.pi * f2 * inductance
    series = reactance1 * reactance2 / (quality * (reactance1 + reactance2))
    parallel = quality * (reactance1 + reactance2)
    reactance = 2 * np.pi * np.asarray(frequency_hz) * inductance
    return series + 1 / (1 / parallel + 1 / (1j * reactance))


def inductor(instance):
    try:
        inductance, f1, f2 = (instance.params[key] for key in ("inductance", "f1", "f2"))
    except KeyError as error:
        raise ModelInputError(f"{instance.name}: inductor_q without {error}") from None
    quality = instance.params.get("q", QUALITY)
    return Element(instance.name, instance.nodes[0], instance.nodes[1],
                   lambda frequency: inductor_impedance(frequency.f, inductance, f1, f2, quality))


def measured(instance, one_port, path):
    """A kit device as its measured one-port, placed between its first two nodes."""
    return Element(instance.name, instance.nodes[0], instance.nodes[1],
                   lambda frequency: on_grid(one_port, frequency, path).z[:, 0, 0])


def measured_two_port(instance, two_port, path):
    """A kit device with a third terminal on gnd, as its measured two-port between its first two nodes."""
    def network(frequency):
        # on_grid clips the grid's ends to the file's, and a circuit needs the very same frequencies
        return skrf.Network(frequency=frequency, s=on_grid(two_port, frequency, path).s, z0=two_port.z0[0, 0])
    return Element(instance.name, instance.nodes[0], instance.nodes[1], two_port=network)


def capacitor(name, node, capacitance, ground):
    return Element(name, node, ground, lambda frequency: 1 / (2j * np.pi * frequency.f * capacitance))


def series_rl(name, node, resistance, inductance, ground):
    return Element(name, node, ground,
                   lambda frequency: resistance + 2j * np.pi * frequency.f * inductance)
