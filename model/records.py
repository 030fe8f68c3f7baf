"""Long records of the model at every corner of a model bench run: linearity, PRBS7 spectrum and eye."""

import argparse
import csv
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.predict import long_records  # noqa: E402

TEMPERATURE = re.compile(r"^\.temp\s+([-+0-9.e]+)\s*$", re.MULTILINE)


def corner_temperature(folder):
    """The run temperature from the header that the sign-off tool wrote into the corner's folder."""
    header = folder / "header.spice"
    if not header.is_file():
        raise SystemExit(f"{header}: missing")
    match = TEMPERATURE.search(header.read_text())
    if not match:
        raise SystemExit(f"{header}: no .temp line")
    return match[1]


def thd_at_swing(path, swing_vpp=2.0):
    """THD at one output swing for each tone of a compression record, interpolated between its levels."""
    rows = defaultdict(list)
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            rows[float(line["frequency_ghz"])].append((float(line["swing_vpp"]), float(line["thd_pct"])))
    result = {}
    for frequency, points in sorted(rows.items()):
        swing, thd = (np.array(values) for values in zip(*sorted(points)))
        result[frequency] = float(np.interp(swing_vpp, swing, thd)) if swing[-1] >= swing_vpp else None
    return result


def summary(output, corners):
    """THD at 2.0 Vpp against the tone's frequency, a corner a column, as a Markdown table."""
    columns = {corner: thd_at_swing(output / f"compression_{corner}.csv") for corner in corners}
    frequencies = sorted(next(iter(columns.values())))
    lines = ["| Tone (GHz) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for frequency in frequencies:
        cells = [f"{columns[corner][frequency]:.2f}" if columns[corner].get(frequency) is not None else "below 2.0 Vpp"
                 for corner in corners]
        lines.append(f"| {frequency:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the model bench's folder of corners")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "slow_hot", "fast_hot"])
    arguments = parser.parse_args(argv)
    for corner in arguments.corners:
        folder = arguments.runs / corner
        os.environ["SIGNOFF_TEMP"] = corner_temperature(folder)
        long_records(folder, corner, arguments.output)
        print(f"{corner}: records in {arguments.output}")
    (arguments.output / "thd_2vpp.md").write_text(summary(arguments.output, arguments.corners))
    print((arguments.output / "thd_2vpp.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
