"""Shared start of the whole-slicer post scripts: the run's waveforms and parameters."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from meas.deck import read_params  # noqa: E402
from meas.threshold import sampling_edges  # noqa: E402
from meas.waveform import read_raw, vector  # noqa: E402


class Run:
    def __init__(self, raw_name):
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            sys.exit("SIGNOFF_DIR is not set; this script runs after a signoff bench")
        self.folder = Path(folder)
        self.params = read_params(self.folder / "run.sp")
        self.vdd = self.params["vdd"]
        self.waves = read_raw(self.folder / raw_name)
        self.time = self.waves["time"]

    def __getitem__(self, name):
        return vector(self.waves, name)


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def decisions_around(run, held, start, stop, swing, skip=0):
    """Sampling edges from start to stop (less the first skip), the input at each less
    held, and whether q, read just before the next edge, called it positive."""
    t = run.time
    edges, period = sampling_edges(t, run["v(clk_data)"], run.vdd, start, stop)
    edges = edges[skip:]
    edges = edges[edges + 0.95 * period <= t[-1]]
    if edges.size == 0:
        raise SystemExit("no sampling edge to read a decision from")
    differential = np.interp(edges, t, run["v(inp)"] - run["v(inn)"]) - held
    if np.min(np.abs(differential)) < 0.8 * swing:
        raise SystemExit(f"input only {np.min(np.abs(differential)) * 1e3:.3g} mV from the held threshold")
    decided = np.interp(edges + 0.95 * period, t, run["v(q)"]) > run.vdd / 2
    return edges, differential, decided
