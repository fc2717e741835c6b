"""Drift of the threshold after calibration, from the runs of make drift."""
import re
import sys
from pathlib import Path

import numpy as np

FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_sample_(?P<sample>\d+)$")
THR = (0, 16, -16)
RESIDUAL_LIMIT_MV = 1.5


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


def row(cells):
    return "| " + " | ".join(cells) + " |"


def main(root):
    root = Path(root)
    calibrated = runs(root / "calibrate" / "spec" / "calibrate", "post.log")
    held = runs(root / "held" / "spec" / "drift", "run.log")
    temps = sorted({temp for _, temp in held})
    samples = sorted({sample for sample, _ in held})
    if set(calibrated) != set(held):
        raise SystemExit("the calibrate and drift runs cover different samples or temperatures")
    for key, values in calibrated.items():
        for name in ("code", "raw_threshold_mv", "residual_threshold_mv"):
            if name not in values:
                raise SystemExit(f"no {name} in the calibrate run of sample {key[0]} at {key[1]:g} C")

    def threshold(sample, temp, code):
        name = f"threshold_mv_{code}"
        if name not in held[(sample, temp)]:
            raise SystemExit(f"no {name} in sample {sample} at {temp:g} C")
        return held[(sample, temp)][name]

    # one point a sample, calibration temperature, thr and other temperature
    points = []
    for sample in samples:
        for cal_temp in temps:
            code = int(calibrated[(sample, cal_temp)]["code"])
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

    # frozen codes and residuals
    heads = [f"{temp:g} C" for temp in temps]
    print("Frozen code and residual threshold (mV) of each calibration:")
    print()
    print(row(["Sample", *(f"Code, {head}" for head in heads), *(f"Residual, {head}" for head in heads)]))
    print(row(["---"] * (1 + 2 * len(temps))))
    for sample in samples:
        print(row([str(sample), *(str(int(calibrated[(sample, temp)]["code"])) for temp in temps),
                   *(f"{calibrated[(sample, temp)]['residual_threshold_mv']:.2f}" for temp in temps)]))
    print()

    # raw thresholds of both benches
    print("Raw threshold (mV), from decisions at code 32 in the calibrate run and from the "
          "preamp's balance point at code 32 in the drift run:")
    print()
    print(row(["Sample", *(f"Decisions, {head}" for head in heads), *(f"Balance, {head}" for head in heads)]))
    print(row(["---"] * (1 + 2 * len(temps))))
    for sample in samples:
        print(row([str(sample), *(f"{calibrated[(sample, temp)]['raw_threshold_mv']:.2f}" for temp in temps),
                   *(f"{threshold(sample, temp, 32):.2f}" for temp in temps)]))
    print()

    # The residual is a decision threshold at the frozen code. What it holds beyond the
    # balance point at that code (the StrongARM's offset over the gain, and the effects of
    # deciding at speed) does not follow the code, so its change is taken per sample.
    beyond = {(sample, temp): threshold(sample, temp, int(calibrated[(sample, temp)]["code"]))
              - calibrated[(sample, temp)]["residual_threshold_mv"] for sample in samples for temp in temps}
    print("Balance point at the frozen code less the residual threshold (mV), the part of the "
          "threshold that lies beyond the preamp:")
    print()
    print(row(["Sample", *heads]))
    print(row(["---"] * (1 + len(temps))))
    for sample in samples:
        print(row([str(sample), *(f"{beyond[(sample, temp)]:.2f}" for temp in temps)]))
    print()

    # drift against the trim applied at the calibration temperature, a line for each
    # pair of temperatures
    print("Drift of the held threshold against the trim applied at the calibration temperature, "
          f"a least-squares line through {len(samples) * len(THR)} points a pair:")
    print()
    print(row(["Calibrated at, C", "Run at, C", "Drift per mV of applied trim", "Per mV and degree",
               "Intercept, mV", "Scatter about the line, mV rms", "Largest drift, mV",
               "Largest applied trim, mV", "Largest change beyond the preamp, mV"]))
    print(row(["---"] * 9))
    lines = {}
    for cal_temp in temps:
        for temp in temps:
            if temp == cal_temp:
                continue
            chosen = [p for p in points if p["cal_temp"] == cal_temp and p["temp"] == temp]
            trim = np.array([p["trim"] for p in chosen])
            drift = np.array([p["drift"] for p in chosen])
            slope, intercept = np.polyfit(trim, drift, 1)
            scatter = float(np.sqrt(np.mean((drift - (slope * trim + intercept)) ** 2)))
            change = max(abs(beyond[(sample, temp)] - beyond[(sample, cal_temp)]) for sample in samples)
            lines[(cal_temp, temp)] = (slope, intercept, change)
            worst = chosen[int(np.argmax(np.abs(drift)))]
            print(row([f"{cal_temp:g}", f"{temp:g}", f"{slope:.4f}", f"{slope / (temp - cal_temp):.2e}",
                       f"{intercept:.3f}", f"{scatter:.3f}",
                       f"{worst['drift']:.2f} (sample {worst['sample']}, thr {worst['thr']:+d})",
                       f"{np.max(np.abs(trim)):.2f}", f"{change:.2f}"]))
    print()

    # Threshold at the other temperature with thr at 0, from the residual, the drift of the
    # balance point and the change beyond the preamp. The two benches are combined here,
    # so this is an estimate, not a decision run with the code held.
    print("Estimated threshold at the other temperature with thr at 0 (mV), worst sample:")
    print()
    print(row(["Calibrated at, C", *heads]))
    print(row(["---"] * (1 + len(temps))))
    for cal_temp in temps:
        cells = []
        for temp in temps:
            if temp == cal_temp:
                cells.append("")
                continue
            moved = [(calibrated[(p["sample"], cal_temp)]["residual_threshold_mv"] + p["drift"]
                      - (beyond[(p["sample"], temp)] - beyond[(p["sample"], cal_temp)]), p["sample"])
                     for p in points if p["cal_temp"] == cal_temp and p["temp"] == temp and p["thr"] == 0]
            value, sample = max(moved, key=lambda pair: abs(pair[0]))
            cells.append(f"{value:.2f} (sample {sample})")
        print(row([f"{cal_temp:g}", *cells]))
    print()

    # Per degree, the steepest pair. The interval takes the intercept with the sign that
    # adds to the trim's drift, and the second one the change beyond the preamp as well.
    per_degree = max(abs(slope) / abs(temp - cal_temp) for (cal_temp, temp), (slope, _, _) in lines.items())
    low, high = min(temps), max(temps)
    whole = max(abs(lines[(low, high)][0]), abs(lines[(high, low)][0])) / (high - low)
    worst_residual = max(abs(values["residual_threshold_mv"]) for values in calibrated.values())
    budget = RESIDUAL_LIMIT_MV - worst_residual
    worst_raw = max(abs(values["raw_threshold_mv"]) for values in calibrated.values())
    steps = {temp: float(np.mean([(threshold(sample, temp, 63) - threshold(sample, temp, 0)) / 63 for sample in samples]))
             for temp in temps}
    middle = min(temps, key=lambda temp: abs(temp - 27))

    def rate(trim, with_beyond):
        return max((abs(slope) * trim + abs(intercept) + change * with_beyond) / abs(temp - cal_temp)
                   for (cal_temp, temp), (slope, intercept, change) in lines.items())

    print(f"drift_per_mv_per_degree_steepest = {per_degree:.3e}")
    print(f"drift_per_mv_per_degree_whole_range = {whole:.3e}")
    print(f"worst_residual_mv = {worst_residual:.3f}")
    print(f"residual_budget_mv = {budget:.3f}")
    print(f"worst_raw_offset_mv = {worst_raw:.2f}")
    for temp in temps:
        place = f"{temp:g}".replace("-", "minus_")
        print(f"mean_step_mv_at_{place}c = {steps[temp]:.3f}")
    print()
    print(row(["Applied trim, mV", "Drift, mV per C", "Temperature change for the budget, C",
               "Drift with the change beyond the preamp, mV per C", "Temperature change, C"]))
    print(row(["---"] * 5))
    for label, trim in (("worst raw offset", worst_raw), ("worst raw offset and 16 steps", worst_raw + 16 * steps[middle]),
                        ("", 10.0), ("", 30.0)):
        name = f"{trim:.1f} ({label})" if label else f"{trim:.1f}"
        print(row([name, f"{rate(trim, False):.4f}", f"{budget / rate(trim, False):.0f}",
                   f"{rate(trim, True):.4f}", f"{budget / rate(trim, True):.0f}"]))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: drift_table.py BUILD_DRIFT_FOLDER")
    main(sys.argv[1])
