"""Wake-up: the gain envelope as the cells' bias current comes up."""

import numpy as np

from measure import MeasureError, first_crossing, settle_time
from model.amplifier import CELLS
from model.inputs import ModelInputError, columns

TONE = 5e9
# settled level from 50 to 60 ns after en, as in the wakeup bench
SETTLED_WINDOW = (50e-9, 60e-9)


class WakeupRecord:
    def __init__(self, path):
        names = ["time_s", "en_v"] + [f"i_cell{k}_a" for k in range(1, CELLS + 1)]
        table = columns(path, names, least_rows=10)
        self.time = table["time_s"]
        self.currents = np.stack([table[name] for name in names[2:]], axis=1)
        enable = table["en_v"]
        try:
            self.enable_time = first_crossing(self.time, enable, enable[-1] / 2)
        except MeasureError as error:
            raise ModelInputError(f"{path}: en ({error})") from None
        if self.time[-1] - self.enable_time - 1 / TONE < SETTLED_WINDOW[1]:
            raise ModelInputError(f"{path}: ends {(self.time[-1] - self.enable_time) * 1e9:.3g} ns after en, "
                                  "before the settled window closes")


def gain_envelope(probe, cells, currents):
    """Output per source EMF at the probe's one frequency, with each cell's gm at its momentary current."""
    contribution = -probe.transimpedance[0] * probe.transconductance[0] * probe.tap[0]
    scale = np.stack([cell.transconductance_at(currents[:, k]) / cell.transconductance
                      for k, cell in enumerate(cells)], axis=1)
    return np.abs(probe.through[0] + scale @ contribution)


def settle_ns(record, cells, probe):
    """Time after en's half-way crossing from which the envelope stays within 1 dB of its settled level."""
    envelope = gain_envelope(probe, cells, record.currents)
    grid = np.arange(record.time[0], record.time[-1], 1 / (40 * TONE))
    tone = np.interp(grid, record.time, envelope) * np.sin(2 * np.pi * TONE * grid)
    settle, _ = settle_time(grid, tone, record.enable_time, TONE, settled_window=SETTLED_WINDOW)
    return settle * 1e9
