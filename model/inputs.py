"""Readers of the block runs' files, each failing with the file's name."""

import os
from pathlib import Path

import numpy as np
import skrf


class ModelError(Exception):
    pass


class ModelInputError(ModelError):
    pass


def touchstone(path, ports):
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ModelInputError(f"{path}: unreadable Touchstone ({error})") from None
    if network.nports != ports:
        raise ModelInputError(f"{path}: {network.nports} ports, expected {ports}")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise ModelInputError(f"{path}: too few points or values that are not finite")
    return network


def on_grid(network, frequency, path):
    """The network interpolated onto the model's grid, which it must cover."""
    if frequency.f[0] < network.f[0] * (1 - 1e-9) or frequency.f[-1] > network.f[-1] * (1 + 1e-9):
        raise ModelInputError(
            f"{path}: covers {network.f[0]:.4g} to {network.f[-1]:.4g} Hz, "
            f"not {frequency.f[0]:.4g} to {frequency.f[-1]:.4g} Hz")
    # Touchstone rounds the end points, so a grid's ends may lie a hair outside
    inside = np.clip(frequency.f, network.f[0], network.f[-1])
    return network.interpolate(skrf.Frequency.from_f(inside, unit="hz"))


def columns(path, names, least_rows=3):
    """Whitespace columns under a header line; the first column must increase."""
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least_rows + 1:
        raise ModelInputError(f"{path}: {max(len(lines) - 1, 0)} rows, at least {least_rows} needed")
    header = lines[0]
    absent = [name for name in names if name not in header]
    if absent:
        raise ModelInputError(f"{path}: no column {', '.join(absent)} in the header {header}")
    if any(len(line) != len(header) for line in lines[1:]):
        raise ModelInputError(f"{path}: {len(header)} names but rows of another width")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelInputError(f"{path}: unparsed row ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise ModelInputError(f"{path}: values that are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ModelInputError(f"{path}: {header[0]} does not increase")
    return {name: rows[:, header.index(name)] for name in names}


def temperature_kelvin():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise ModelInputError("SIGNOFF_TEMP is not set, so the noise figure has no temperature")
    try:
        return float(celsius) + 273.15
    except ValueError:
        raise ModelInputError(f"SIGNOFF_TEMP is not a number: {celsius!r}") from None
