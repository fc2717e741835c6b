"""Datasheet plots from the out folder of a sign-off run of the slicer."""
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from meas.deck import DeckError, read_params  # noqa: E402
from meas.threshold import crossings  # noqa: E402
from meas.waveform import WaveformError, read_raw, vector  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
AC_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
TRIM_CODES = (0, 15, 16, *range(24, 41), 47, 48, 63)
OVERDRIVE_MV = (20, 10, 5, 2, 1)

# limits of the specification
GAIN_MIN_DB = 14
BANDWIDTH_MIN_MHZ = 400
TRIM_REACH_MV = 25
CALIBRATION_MAX_CLOCKS = 64
DELAY_MAX_NS = 1.0
DELAY_OVERDRIVE_MV = 5
RESIDUAL_MAX_MV = 1.5
RAW_MAX_MV = 25

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_WHERE = re.compile(r"^(\w+?)[ _]sample[ _](\d+)$")


class PlotError(Exception):
    pass


def printed_figures(path):
    """The "name = number" lines of a log, later lines winning."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def pick(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise PlotError(f"{path}: {', '.join(bad)} is not a finite number")
    return [values[name] for name in names]


def waves(path, names):
    try:
        data = read_raw(path)
        result = [vector(data, name) for name in names]
    except WaveformError as error:
        message = str(error)
        raise PlotError(message if message.startswith(str(path)) else f"{path}: {message}") from None
    for name, values in zip(names, result):
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: {name} holds NaN or infinite samples")
    return result


def each_corner(load, out, corners=CORNERS):
    """One load for each corner, with the errors of all of them."""
    results, errors = {}, []
    for corner in corners:
        try:
            results[corner] = load(out, corner)
        except PlotError as error:
            errors.append(str(error))
    if errors:
        raise PlotError("\n  ".join(errors))
    return results


# preamp response

def load_preamp(out, corner):
    path = out / "spec" / "preamp_ac" / corner / "preamp_ac.raw"
    frequency, outp, outn = waves(path, ["frequency", "v(outp)", "v(outn)"])
    frequency = frequency.real
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not a rising positive sweep")
    magnitude = np.abs(outp - outn)
    if np.any(magnitude <= 0):
        raise PlotError(f"{path}: the differential output is zero somewhere")
    gain = 20 * np.log10(magnitude)

    # -3 dB from the first point, interpolated in log frequency
    target = gain[0] - 3
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise PlotError(f"{path}: the gain never falls 3 dB below its low-frequency value")
    index = below[0]
    if index == 0:
        raise PlotError(f"{path}: no flat gain at the start of the sweep")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    log_bandwidth = np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1])
    return frequency, gain, 10 ** log_bandwidth, target


def plot_preamp(curves, ax):
    bottom = min(gain[0] for _, gain, _, _ in curves.values()) - 30
    for corner, (frequency, gain, bandwidth, level) in curves.items():
        line, = ax.semilogx(frequency, gain, lw=1, label=f"{corner}, -3 dB at {bandwidth / 1e6:.0f} MHz")
        ax.plot(bandwidth, level, marker="o", ms=4, color=line.get_color())
    ax.axhline(GAIN_MIN_DB, color="k", ls="--", lw=0.8, label=f"gain limit {GAIN_MIN_DB} dB")
    ax.axvline(BANDWIDTH_MIN_MHZ * 1e6, color="k", ls=":", lw=0.8, label=f"-3 dB limit {BANDWIDTH_MIN_MHZ} MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_ylim(bottom=bottom)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left")
    return [f"{corner} {gain[0]:.2f} dB, -3 dB at {bandwidth / 1e6:.1f} MHz"
            for corner, (_, gain, bandwidth, _) in curves.items()]


# trim threshold

def load_trim(out, corner):
    path = out / "spec" / "trim" / corner / "run.log"
    return pick(printed_figures(path), [f"threshold_mv_{code}" for code in TRIM_CODES], path)


def plot_trim(thresholds, ax):
    for corner, values in thresholds.items():
        ax.plot(TRIM_CODES, values, marker="o", ms=3, lw=1, label=corner)
    ax.axhline(TRIM_REACH_MV, color="k", ls="--", lw=0.8, label=f"reach limit ±{TRIM_REACH_MV} mV")
    ax.axhline(-TRIM_REACH_MV, color="k", ls="--", lw=0.8)
    ax.set_xticks([0, 16, 32, 48, 63])
    ax.set_xlabel("trim code")
    ax.set_ylabel("input threshold (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    return [f"{corner} {values[0]:.2f} to {values[-1]:.2f} mV" for corner, values in thresholds.items()]


# calibration code

def deck_vdd(folder, corner):
    deck = folder / "run.sp"
    if deck.is_file() and re.search(r"^\.param\b.*\bvdd\s*=", deck.read_text(errors="replace"),
                                    re.IGNORECASE | re.MULTILINE):
        try:
            vdd = read_params(deck)["vdd"]
        except DeckError as error:
            raise PlotError(str(error)) from None
        return vdd, f"vdd {vdd:g} V from {deck}"
    return CORNER_VDD[corner], f"{deck} gives no vdd, so the {corner} corner's {CORNER_VDD[corner]:g} V is used"


def load_calibration(out):
    folder = out / "spec" / "calibrate" / "tt_sample_1"
    path = folder / "calibrate.raw"
    bits = [f"v(code{bit})" for bit in range(6)]
    time, clock, reset, done, *code = waves(path, ["time", "v(clk_cal)", "v(rst_n)", "v(done)", *bits])
    time = time.real
    vdd, note = deck_vdd(folder, "tt")

    release = crossings(time, reset, vdd / 2, 1)
    if release.size != 1:
        raise PlotError(f"{path}: rst_n rises {release.size} times, not once")
    finish = crossings(time, done, vdd / 2, 1)
    finish = finish[finish > release[0]]
    if finish.size != 1:
        raise PlotError(f"{path}: done rises {finish.size} times after the reset release, not once")
    edges = crossings(time, clock, vdd / 2, 1)
    edges = edges[edges > release[0]]
    if edges.size == 0 or edges[-1] < finish[0]:
        raise PlotError(f"{path}: clk_cal does not run past done")

    # code from the last sample ahead of each edge
    before = np.searchsorted(time, edges) - 1
    codes = sum((code[bit][before] > vdd / 2).astype(int) << bit for bit in range(6))
    count = np.arange(1, edges.size + 1)
    done_clock = np.interp(finish[0], edges, count, left=0)
    return count, codes, done_clock, note


def plot_calibration(calibration, ax):
    count, codes, done_clock, note = calibration
    ax.step(count, codes, where="pre", lw=1, label="tt, sample 1")
    ax.plot(count, codes, ls="none", marker="o", ms=2, color="C0")
    ax.axvline(done_clock, color="C3", lw=0.8, label=f"done rises, clock {done_clock:.1f}")
    ax.axvline(CALIBRATION_MAX_CLOCKS, color="k", ls="--", lw=0.8,
               label=f"calibration limit {CALIBRATION_MAX_CLOCKS} clocks")
    ax.set_yticks([0, 16, 32, 48, 63])
    ax.set_ylim(-2, 65)
    ax.set_xlim(0, count[-1] + 1)
    ax.set_xlabel("calibration clock after reset release")
    ax.set_ylabel("trim code before the edge")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower right")
    frozen = codes[count > done_clock]
    return [note, f"{count.size} clocks after release, done at clock {done_clock:.2f}, "
                  f"code {frozen[0]} after done"]


# delay against overdrive

def load_delay(out, corner):
    path = out / "spec" / "model" / f"{corner}_sample_1" / "command.log"
    return pick(printed_figures(path), [f"delay_ns_{level}mv" for level in OVERDRIVE_MV], path)


def plot_delay(delays, ax):
    for corner, values in delays.items():
        ax.semilogx(OVERDRIVE_MV, values, marker="o", ms=3, lw=1, label=corner)
    ax.plot([DELAY_OVERDRIVE_MV / 1.4, DELAY_OVERDRIVE_MV * 1.4], [DELAY_MAX_NS, DELAY_MAX_NS], color="k", lw=2,
            label=f"limit {DELAY_MAX_NS:.1f} ns at {DELAY_OVERDRIVE_MV} mV")
    ax.axvline(DELAY_OVERDRIVE_MV, color="k", ls=":", lw=0.6)
    ax.set_xticks(OVERDRIVE_MV)
    ax.set_xticklabels([str(level) for level in OVERDRIVE_MV])
    ax.xaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("input overdrive (mV)")
    ax.set_ylabel("clock to q (ns)")
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="upper right")
    return [f"{corner} {values[OVERDRIVE_MV.index(DELAY_OVERDRIVE_MV)]:.3f} ns at {DELAY_OVERDRIVE_MV} mV"
            for corner, values in delays.items()]


# offsets before and after calibration

def load_offsets(out):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    offsets = {"raw_offset": {}, "residual_offset": {}}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or []):
            raise PlotError(f"{path}: header is {reader.fieldnames}, not row,where,value,unit,netlist")
        for line in reader:
            if line["row"] not in offsets:
                continue
            match = SAMPLE_WHERE.match(line["where"].strip())
            if not match or match.group(1) not in CORNERS:
                raise PlotError(f"{path}: {line['row']} at {line['where']!r} is not a sample of a known corner")
            if line["unit"] != "mV":
                raise PlotError(f"{path}: {line['row']} at {line['where']} is in {line['unit']!r}, not mV")
            try:
                value = float(line["value"])
            except ValueError:
                raise PlotError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: {line['row']} at {line['where']} is {value}")
            offsets[line["row"]].setdefault(match.group(1), {})[int(match.group(2))] = value

    for corner in CORNERS:
        samples = [set(offsets[row].get(corner, {})) for row in offsets]
        if not samples[0] or not samples[1]:
            raise PlotError(f"{path}: no raw_offset or residual_offset rows at {corner}")
        if samples[0] != samples[1]:
            raise PlotError(f"{path}: raw_offset and residual_offset rows at {corner} cover other samples")
    return offsets


def plot_offsets(offsets, axes):
    panels = (("raw_offset", "raw offset (mV)", RAW_MAX_MV, "trim reach"),
              ("residual_offset", "residual offset (mV)", RESIDUAL_MAX_MV, "limit"))
    for ax, (row, label, limit, name) in zip(axes, panels):
        for position, corner in enumerate(CORNERS):
            samples = sorted(offsets[row][corner])
            spread = np.linspace(-0.2, 0.2, len(samples)) if len(samples) > 1 else [0.0]
            ax.plot(position + np.asarray(spread), [offsets[row][corner][sample] for sample in samples],
                    ls="none", marker="o", ms=3, color=f"C{position}", clip_on=False)
        ax.axhline(limit, color="k", ls="--", lw=0.8, label=f"{name} {limit:g} mV")
        ax.set_xticks(range(len(CORNERS)))
        ax.set_xticklabels(CORNERS)
        ax.set_xlim(-0.5, len(CORNERS) - 0.5)
        ax.set_ylim(0, limit * 1.15)
        ax.set_ylabel(label)
        ax.grid(alpha=0.3, axis="y")
        ax.legend(fontsize=7, loc="upper right")
    count = sum(len(samples) for samples in offsets["residual_offset"].values())
    worst = max(max(samples.values()) for samples in offsets["residual_offset"].values())
    return [f"{count} samples, worst residual {worst:.3f} mV"]


PLOTS = (
    ("preamp_response", lambda out: each_corner(load_preamp, out, AC_CORNERS), plot_preamp, 1),
    ("trim_threshold", lambda out: each_corner(load_trim, out, AC_CORNERS), plot_trim, 1),
    ("calibration_code", load_calibration, plot_calibration, 1),
    ("delay_overdrive", lambda out: each_corner(load_delay, out), plot_delay, 1),
    ("residual_offsets", load_offsets, plot_offsets, 2),
)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/slicer")
    if len(sys.argv) > 2:
        sys.exit("usage: datasheet_plots.py [OUT_FOLDER]")
    if not (out / "spec").is_dir():
        sys.exit(f"{out}/spec: no such folder; give the out folder of a sign-off run")
    target = Path("doc/plots")
    if not target.is_dir():
        sys.exit(f"{target}: no such folder; run from the project's root")

    # Every input is read before any plot is written, so a broken run leaves the old set whole.
    loaded, errors = [], []
    for name, load, plot, panels in PLOTS:
        try:
            loaded.append((name, load(out), plot, panels))
        except (PlotError, OSError, ValueError, csv.Error) as error:
            errors.append(f"{name}: {error}")
    if errors:
        sys.exit("no plots written:\n  " + "\n  ".join(errors))

    for name, data, plot, panels in loaded:
        if panels == 1:
            fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
        else:
            fig, ax = plt.subplots(1, panels, figsize=(5.5, 3.2), dpi=100)
        summary = plot(data, ax)
        fig.tight_layout()
        fig.savefig(target / f"{name}.png")
        plt.close(fig)
        print(f"wrote {target / name}.png: " + "; ".join(summary))


if __name__ == "__main__":
    main()
