"""Real-number model against the transistors: its parameters, code and yield."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from meas.deck import DeckError, read_params  # noqa: E402
from meas.delay import DelayError, clock_to_output  # noqa: E402
from meas.threshold import ThresholdError, find_threshold  # noqa: E402
from meas.waveform import read_raw, vector  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r'sim_args=\["([^"]+)"\]')

YIELD_DRAWS = 500
OFFSET_SPAN = 25e-3
RESIDUAL_LIMIT = 1.5e-3
UNITS = 64
SAME_BIAS_V = 10e-6
BIAS_NODES = ("vbn", "vbn_trim", "vcas")
CODES = (32, 33, 34, 36, 40, 48, 31, 0, 63)
LEVELS_MV = (20, 10, 5, 2, 1)


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def expand(path):
    """A project deck's text with its project includes inlined and $ROOT filled in."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: included file {target} is missing")
            lines.extend(expand(target).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def write_deck(folder, source, params=None, extra=""):
    """Title line, the run's models and cells, parameters, then the deck itself."""
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = expand(source).partition("\n")
    head = [title, f".include {setting('SIGNOFF_HEADER')}", f".include {setting('SIGNOFF_NETLIST')}",
            f".param vdd={float(setting('SIGNOFF_VDD'))!r}"]
    head += [f".param {name}={value!r}" for name, value in (params or {}).items()]
    deck = folder / "run.sp"
    deck.write_text("\n".join(head) + "\n" + extra + link_cosim(folder, body))
    return deck


def link_cosim(folder, text):
    """The deck with each co-simulation binary linked into its run folder.

    ngspice lowercases the deck, quoted strings too, so a project path with a capital
    in it would name no file and d_cosim would run a logic without ports. The links
    have lowercase names, relative to the folder where ngspice runs.
    """
    links = []

    def link(match):
        target = Path(match.group(1))
        if not target.is_file():
            raise BenchError(f"co-simulation binary {target} is missing; run make cosim")
        name = f"cosim_{len(links)}.vvp"
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(target.resolve())
        links.append(name)
        return f'sim_args=["./{name}"]'

    return SIM_ARGS.sub(link, text)


def figures(text, where):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise BenchError(f"{where} printed no figures")
    return values


def ngspice(deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (deck.parent / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {deck.parent} ({result.returncode}): {errors[:3]}")
    return log


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{where} did not give {', '.join(missing)}")


def bias_point(waves):
    """Bias node voltages at the transient's operating point, which only the mismatch draw moves."""
    return {name: float(vector(waves, f"v(xdut.{name})")[0]) for name in BIAS_NODES}


def whole_slicer(folder):
    """The calibrate bench on the whole slicer with the logic: raw threshold and code."""
    deck = write_deck(folder, ROOT / "benches" / "calibrate.sp")
    ngspice(deck)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "calibrate.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"calibrate post script failed: {result.stdout + result.stderr}")
    values = figures(result.stdout, "calibrate")
    need(values, ["raw_threshold_mv", "code", "residual_threshold_mv", "cal_clocks"], "calibrate")
    values["bias"] = bias_point(read_raw(folder / "calibrate.raw"))
    return values


def blocks(folder, raw_center, vdd):
    """Trim weights, gain, half shift, noise and delay, from the same cells in the same order."""
    deck = write_deck(folder, ROOT / "model" / "blocks.sp", {"raw_center": raw_center})
    values = figures(ngspice(deck), "blocks")
    need(values, [f"threshold_mv_{code}" for code in CODES] + ["dc_gain", "half_shift_mv", "noise_uv",
                                                              "trim_source_v"], "blocks")
    try:
        params = read_params(deck)
    except DeckError as error:
        raise BenchError(f"blocks: {error}") from None
    coarse_decisions = (params["t_raw1"] - params["t_raw0"]) * params["fclk"]
    values["coarse_step_mv"] = 1e3 * 2 * params["raw_span"] / coarse_decisions

    waves = read_raw(folder / "blocks.raw")
    time = waves["time"]
    clock, q = vector(waves, "v(clk_data)"), vector(waves, "v(q)")
    inp, inn = vector(waves, "v(inp)"), vector(waves, "v(inn)")
    try:
        values["raw_coarse_mv"] = 1e3 * find_threshold(time, clock, q, inp, inn, vdd=vdd,
                                                        t_start=params["t_raw0"], t_stop=params["t_raw1"])
        fine = find_threshold(time, clock, q, inp, inn, vdd=vdd, t_start=params["t_fine0"],
                              t_stop=params["t_fine1"], band=0.4e-3)
    except ThresholdError as error:
        raise BenchError(f"blocks: {error}") from None
    values["offset_mv"] = 1e3 * fine

    values["bias"] = bias_point(waves)

    # clock to q at each overdrive step, against the fine threshold
    try:
        steps_end = params["t_steps"] + 4 * len(LEVELS_MV) / params["fclk"]
        edges, delays = clock_to_output(time, clock, q, vdd, params["t_steps"], steps_end)
    except DelayError as error:
        raise BenchError(f"blocks: {error}") from None
    steps = np.floor((edges - params["t_steps"]) * params["fclk"] / 4).astype(int)
    values.update(overdrive_delays(steps, np.interp(edges, time, inp - inn) - fine, delays))
    values["delay_ns"] = values["delay_ns_5mv"]
    return values


def overdrive_delays(steps, overdrive, delays):
    """Clock to q at each level of overdrive, the worse of q rising and q falling.

    steps holds each decision's place in the deck's sequence of levels (four decisions
    a level). The levels sit around the coarse threshold, up to one coarse step off the
    fine one, so each side's delay is interpolated against the logarithm of its
    overdrive, and extended from its two end points by at most a factor of 1.6.
    """
    steps = np.asarray(steps)
    overdrive = np.asarray(overdrive, dtype=float)
    delays = np.asarray(delays, dtype=float)
    sides = []
    for side in (overdrive > 0, overdrive < 0):
        points = sorted((float(np.mean(np.abs(overdrive[side & (steps == step)]))),
                         float(np.max(delays[side & (steps == step)])))
                        for step in range(len(LEVELS_MV)) if np.any(side & (steps == step)))
        if len(points) < 2:
            raise BenchError("blocks: fewer than two overdrive levels switched q on one side")
        sides.append((np.log([point[0] * 1e3 for point in points]), np.array([point[1] for point in points])))

    found = {}
    for level in LEVELS_MV:
        worst = []
        target = np.log(level)
        for size, taken in sides:
            if not size[0] - np.log(1.6) <= target <= size[-1] + np.log(1.6):
                raise BenchError(f"blocks: no decisions near {level} mV of overdrive on both sides")
            if size[0] <= target <= size[-1]:
                worst.append(np.interp(target, size, taken))
                continue
            ends = slice(0, 2) if target < size[0] else slice(-2, None)
            slope = (taken[ends][1] - taken[ends][0]) / (size[ends][1] - size[ends][0])
            worst.append(taken[ends][0] + slope * (target - size[ends][0]))
        found[f"delay_ns_{level}mv"] = 1e9 * max(worst)
    return found


def bit_weights(threshold):
    """One weight a bit: bits 0 to 4 set alone on code 32, and bit 5 from its 31/32 carry."""
    weights = [threshold[32 + (1 << bit)] - threshold[32] for bit in range(5)]
    weights.append(threshold[32] - threshold[31] + sum(weights))
    if not all(weight > 0 for weight in weights):
        raise BenchError(f"a trim bit does not raise the threshold: {weights}")
    return weights


def unit_spread(folder, source_v):
    """Current spread of the trim unit device, one draw a unit."""
    array = ["* trim units, one source each for its current"]
    for index in range(1, UNITS + 1):
        array.append(f"vu{index} src drain{index} 0")
        array.append(f"xu{index} drain{index} vbn_trim 0 0 sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1")
    array += [".control", "set num_threads=1", "op"]
    array += [f"echo \"unit_current_{index} = $&i(vu{index})\"" for index in range(1, UNITS + 1)]
    array += [".endc"]
    deck = write_deck(folder, ROOT / "model" / "unit.sp", {"source_v": source_v},
                      extra="\n".join(array) + "\n")
    values = figures(ngspice(deck), "unit")
    currents = np.array([values.get(f"unit_current_{index}", math.nan) for index in range(1, UNITS + 1)])
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError("unit: a unit current is missing or not positive")
    return float(np.std(currents, ddof=1) / np.mean(currents)), float(np.mean(currents))


def icarus(folder, plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_tb.vvp"
    if not program.exists():
        sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "slicer_model.sv",
                   ROOT / "rtl" / "slicer_cal.sv", ROOT / "rtl" / "slicer_cal_clock_gate.sv"]
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(program),
                                 *map(str, sources)], capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stdout + result.stderr}")
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper():
        raise BenchError(f"vvp failed: {log}")
    return figures(log, "model_tb")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    seed = int(setting("SIGNOFF_SEED")) if os.environ.get("SIGNOFF_SEED") else 0

    # transistors: one whole-slicer calibration at this corner and seed
    whole = whole_slicer(folder / "calibrate")
    raw_coarse = whole["raw_threshold_mv"]

    # block runs on a deck that draws the same mismatch
    block = blocks(folder / "blocks", raw_coarse * 1e-3, vdd)
    unit_sigma, unit_current = unit_spread(folder / "unit", block["trim_source_v"])

    threshold = {code: block[f"threshold_mv_{code}"] * 1e-3 for code in CODES}
    weights = bit_weights(threshold)
    gain = block["dc_gain"]
    half_shift = block["half_shift_mv"] * 1e-3
    parameters = {"gain": gain, "offset": block["offset_mv"] * 1e-3, "half_shift": half_shift,
                  "delay_ns": block["delay_ns"], "seed": 1000 + seed}
    parameters.update({f"w{bit}": weight for bit, weight in enumerate(weights)})

    # the model calibrates without noise, as the noiseless transient did
    compare = icarus(folder / "model", dict(parameters, noise_rms=0.0, draws=0))
    need(compare, ["model_code", "model_cal_clocks"], "model_tb")

    # yield over draws of offset, trim weights and noise
    spread = icarus(folder / "model", dict(parameters, noise_rms=block["noise_uv"] * 1e-6, draws=YIELD_DRAWS,
                                           unit_sigma=unit_sigma, offset_span=OFFSET_SPAN,
                                           limit=RESIDUAL_LIMIT))
    need(spread, ["yield_pct", "worst_residual_mv", "draws"], "model_tb")
    if int(spread["draws"]) != YIELD_DRAWS:
        raise BenchError(f"model_tb ran {spread['draws']:g} draws, not {YIELD_DRAWS}")

    bias_difference = max(abs(block["bias"][name] - whole["bias"][name]) for name in BIAS_NODES)
    coarse_difference = abs(block["raw_coarse_mv"] - raw_coarse)
    report = [
        ("raw_coarse_whole_mv", raw_coarse),
        ("raw_coarse_blocks_mv", block["raw_coarse_mv"]),
        ("raw_coarse_difference_mv", coarse_difference),
        ("bias_whole_vbn_v", whole["bias"]["vbn"]),
        ("bias_difference_uv", bias_difference * 1e6),
        ("offset_mv", block["offset_mv"]),
        ("gain", gain),
        *[(f"weight_mv_{bit}", weight * 1e3) for bit, weight in enumerate(weights)],
        ("half_shift_mv", block["half_shift_mv"]),
        ("trim_range_mv", min(threshold[63] - threshold[32], threshold[32] - threshold[0]) * 1e3),
        *[(f"delay_ns_{level}mv", block[f"delay_ns_{level}mv"]) for level in LEVELS_MV],
        ("noise_uv", block["noise_uv"]),
        ("unit_sigma_pct", unit_sigma * 100),
        ("unit_current_ua", unit_current * 1e6),
        ("code_transistors", whole["code"]),
        ("code_model", compare["model_code"]),
        ("model_cal_clocks", compare["model_cal_clocks"]),
        ("code_error", abs(compare["model_code"] - whole["code"])),
        ("yield_pct", spread["yield_pct"]),
        ("worst_residual_mv", spread["worst_residual_mv"]),
    ]
    for name, value in report:
        print(f"{name} = {value:.6g}")

    # A block deck with another draw than the whole slicer would void every parameter.
    # The bias diodes carry fixed currents, so their voltages at the operating point
    # repeat to microvolts on the same draw and move by millivolts on another. The
    # coarse ramps agree to within one of their steps, since a decision close to the
    # threshold can fall either way with the decks' different time steps.
    if bias_difference > SAME_BIAS_V or coarse_difference > 1.02 * block["coarse_step_mv"]:
        raise BenchError("the block deck's bias point or coarse raw threshold differs from the whole "
                         "slicer's, so its mismatch draw is not the same")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"model bench: {error}")
