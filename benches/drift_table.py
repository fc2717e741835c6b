"""Drift of the threshold after calibration, from the runs of make drift.

Reads the calibrate runs (the frozen code at each temperature) and the drift runs (the
threshold at every held code at each temperature) of the same mismatch samples, and
prints a Markdown summary.
"""
import re
import sys
from pathlib import Path

import numpy as np

FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_sample_(?P<sample>\d+)$")
THR = (0, 16, -16)


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def runs(bench_folder, log_name):
    table = {}
    folders = sorted(path for path in bench_folder.iterdir() if path.is_dir())
    if not folders:
        raise SystemExit(f"no runs in {bench_folder}")
    for folder in folders:
        match = FOLDER.match(folder.name)
        if not match:
            raise SystemExit(f"unexpected run folder {folder}")
        log = folder / log_name
        if not log.is_file():
            raise SystemExit(f"missing {log}")
        table[(int(match["sample"]), float(match["temp"]))] = figures(log)
    return table


def main(root):
    root = Path(root)
    calibrated = runs(root / "calibrate" / "spec" / "calibrate", "post.log")
    held = runs(root / "held" / "spec" / "drift", "run.log")
    temps = sorted({temp for _, temp in held})
    samples = sorted({sample for sample, _ in held})
    if set(calibrated) != set(held):
        raise SystemExit("the calibrate and drift runs cover different samples or temperatures")

    def threshold(sample, temp, code):
        name = f"threshold_mv_{code}"
        if name not in held[(sample, temp)]:
            raise SystemExit(f"no {name} in sample {sample} at {temp} C")
        return held[(sample, temp)][name]

    # one point a sample, calibration temperature, thr and other temperature
    points = []
    for sample in samples:
        for cal_temp in temps:
            values = calibrated[(sample, cal_temp)]
            if "code" not in values:
                raise SystemExit(f"no code in the calibrate run of sample {sample} at {cal_temp} C")
            code = int(values["code"])
            raw = threshold(sample, cal_temp, 32)
            for thr in THR:
                applied = min(63, max(0, code + thr))
                at_cal = threshold(sample, cal_temp, applied)
                for temp in temps:
                    if temp == cal_temp:
                        continue
                    points.append(dict(sample=sample, cal_temp=cal_temp, temp=temp, thr=thr, code=code,
                                       applied=applied, trim=at_cal - raw,
                                       drift=threshold(sample, temp, applied) - at_cal))

    print("| Sample | Calibrated at, C | Code | Residual, mV | Raw threshold, mV |")
    print("|---|---|---|---|---|")
    for sample in samples:
        for cal_temp in temps:
            values = calibrated[(sample, cal_temp)]
            print(f"| {sample} | {cal_temp:g} | {int(values['code'])} | "
                  f"{values['residual_threshold_mv']:.3f} | {values['raw_threshold_mv']:.2f} |")
    print()

    # drift against the trim applied at the calibration temperature, a line for each
    # pair of temperatures
    print("| Calibrated at, C | Run at, C | Drift per mV of applied trim | Drift of the raw "
          "threshold, mV | Largest drift, mV | Largest applied trim, mV |")
    print("|---|---|---|---|---|---|")
    slopes = {}
    for cal_temp in temps:
        for temp in temps:
            if temp == cal_temp:
                continue
            chosen = [p for p in points if p["cal_temp"] == cal_temp and p["temp"] == temp]
            trim = np.array([p["trim"] for p in chosen])
            drift = np.array([p["drift"] for p in chosen])
            slope, intercept = np.polyfit(trim, drift, 1)
            slopes[(cal_temp, temp)] = slope
            worst = chosen[int(np.argmax(np.abs(drift)))]
            print(f"| {cal_temp:g} | {temp:g} | {slope:.4f} | {intercept:.3f} | {worst['drift']:.3f} "
                  f"(sample {worst['sample']}, thr {worst['thr']:+d}) | {np.max(np.abs(trim)):.2f} |")
    print()

    # per degree, over the whole range
    span = max(temps) - min(temps)
    per_degree = max(abs(slopes[(min(temps), max(temps))]), abs(slopes[(max(temps), min(temps))])) / span
    print(f"drift_per_mv_per_degree = {per_degree:.3e}")
    for trim in (5, 10, 20, 30):
        print(f"degrees_for_1mv_at_{trim}mv_trim = {1.0 / (per_degree * trim):.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: drift_table.py BUILD_DRIFT_FOLDER")
    main(sys.argv[1])
