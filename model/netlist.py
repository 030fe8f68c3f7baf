"""Instances of the hand-written SPICE subcircuits, with their parameters in SI units."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from stress_probes import read_cards

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)
    subckt: str = ""
    line: str = ""


def value(text):
    """SPICE number with its scale suffix, e.g. 113.5p or 10g."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def instances(path, subckt=None):
    """Every x instance inside a subckt of the file, or of the one named."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    found, current = [], None
    try:
        cards = read_cards([path])
    except ValueError as error:
        raise NetlistError(str(error)) from None
    for line in cards:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current is not None and (subckt is None or current == subckt):
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, text = word.split("=", 1)
                    params[key.lower()] = value(text)
            if len(positional) < 2:
                raise NetlistError(f"{path}: instance without nodes: {line}")
            found.append(Instance(words[0].lower(), positional[:-1], positional[-1], params, current, line))
    if subckt is not None and not found:
        raise NetlistError(f"{path}: no instances in subckt {subckt}")
    return found
