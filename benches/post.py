"""Shared start of the whole-slicer post scripts: the run's waveforms and parameters."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.deck import read_params  # noqa: E402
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
