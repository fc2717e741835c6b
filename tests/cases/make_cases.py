#!/usr/bin/env python3
"""Waveform cases of the measurement tests, written at test time."""

import os
import sys

import numpy as np

VDD = 1.8
PERIOD = 2.5e-9
EDGE = 50e-12
START = 1e-9
Q_VALID = 0.8e-9

# ramp case: the input moves 0.2 mV from one sampling edge to the next and the slicer
# switches at 3.1 mV, halfway between two sampled inputs
RAMP_START = -5e-3
RAMP_STEP = 0.2e-3
THRESHOLD = 3.1e-3
EDGES = 60


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    values = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    lines = ["Title: measurement test case written by tests/cases/make_cases.py",
             "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {values.shape[0]}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines + ["Binary:"]) + "\n").encode("ascii"))
            handle.write(values.astype("<f8").tobytes())
        else:
            body = []
            for point, row in enumerate(values):
                body.append(f" {point}\t{row[0]:.15e}")
                body.extend(f"\t{value:.15e}" for value in row[1:])
            handle.write(("\n".join(lines + ["Values:"] + body) + "\n").encode("ascii"))


def falling_edges(count):
    return START + PERIOD / 2 + PERIOD * np.arange(count)


def clock_points(count):
    # high from START, falls through vdd/2 at each sampling edge, rises half a period earlier
    times, levels = [0.0], [0.0]
    for edge in falling_edges(count):
        rise = edge - PERIOD / 2
        times += [rise - EDGE / 2, rise + EDGE / 2, edge - EDGE / 2, edge + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    times.append(falling_edges(count)[-1] + PERIOD)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def latched_points(edges, decisions, delays):
    # q switches delay after the edge, crossing vdd/2 exactly then, and holds to the next decision
    times, levels = [0.0], [VDD if decisions[0] else 0.0]
    level = levels[0]
    for edge, decision, delay in zip(edges, decisions, delays):
        target = VDD if decision else 0.0
        if target != level:
            middle = edge + delay
            times += [middle - EDGE / 2, middle + EDGE / 2]
            levels += [level, target]
            level = target
    return np.array(times), np.array(levels)


def on_grid(grid, points):
    return np.interp(grid, points[0], points[1])


def ramp_case(edge_inputs, decisions, delays=None, count=EDGES):
    edges = falling_edges(count)
    delays = np.full(count, Q_VALID) if delays is None else np.asarray(delays)
    clock = clock_points(count)
    q = latched_points(edges, decisions, delays)
    grid = np.unique(np.concatenate([clock[0], q[0]]))
    # the input is a straight ramp through the given values at the sampling edges
    slope = (edge_inputs[-1] - edge_inputs[0]) / (edges[-1] - edges[0])
    differential = edge_inputs[0] + slope * (grid - edges[0])
    return {
        "time": grid,
        "v(clk)": on_grid(grid, clock),
        "v(q)": on_grid(grid, q),
        "v(qb)": VDD - on_grid(grid, q),
        "v(inp)": 1.0 + differential / 2,
        "v(inn)": 1.0 - differential / 2,
    }


def write_cases(folder):
    edges = falling_edges(EDGES)
    inputs = RAMP_START + RAMP_STEP * np.arange(EDGES)
    decisions = inputs > THRESHOLD

    # known threshold, binary and ASCII
    rising = ramp_case(inputs, decisions)
    write_raw(os.path.join(folder, "ramp_up.raw"), rising)
    write_raw(os.path.join(folder, "ramp_up_ascii.raw"), rising, binary=False)

    # falling ramp through the same threshold
    falling_inputs = inputs[::-1]
    write_raw(os.path.join(folder, "ramp_down.raw"), ramp_case(falling_inputs, falling_inputs > THRESHOLD))

    # one wrong decision 4 mV away from the threshold
    noisy = decisions.copy()
    noisy[np.argmin(np.abs(inputs - (THRESHOLD - 4e-3)))] = True
    write_raw(os.path.join(folder, "ramp_far_flip.raw"), ramp_case(inputs, noisy))

    # two decisions flipped next to the threshold, inside the default band
    near = decisions.copy()
    crossing = int(np.argmax(decisions))
    near[crossing - 1] = True
    near[crossing] = False
    write_raw(os.path.join(folder, "ramp_near_flip.raw"), ramp_case(inputs, near))

    # truncated binary file: header and half the data
    with open(os.path.join(folder, "ramp_up.raw"), "rb") as handle:
        data = handle.read()
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    with open(os.path.join(folder, "truncated.raw"), "wb") as handle:
        handle.write(data[:header_end + (len(data) - header_end) // 2])

    # header that is not an ngspice header
    with open(os.path.join(folder, "garbled.raw"), "wb") as handle:
        handle.write(b"Title: garbled\nNo. Variables: two\nVariables:\n\t0\ttime\ttime\nBinary:\n")
        handle.write(bytes(range(256)))

    # four sampling phases, each with its own threshold: the worst first, then the worst last.
    # Each phase sees a 0.1 mV input step, and phase p is sampled p x 0.025 mV higher, so
    # these shifts put every phase threshold halfway between two of its sampled inputs.
    for name, shifts in (("phases_worst_first", [1.0e-3, 0.325e-3, -0.15e-3, 0.175e-3]),
                         ("phases_worst_last", [0.1e-3, -0.175e-3, 0.35e-3, -0.925e-3])):
        count = 4 * 45
        phase_inputs = 1.05e-3 + RAMP_STEP / 8 * np.arange(count)
        offsets = np.array(shifts)[np.arange(count) % 4]
        write_raw(os.path.join(folder, f"{name}.raw"),
                  ramp_case(phase_inputs, phase_inputs > THRESHOLD + offsets, count=count))

    # delay: q toggles at every edge, one edge slower than the rest, early and late in the run
    toggles = np.arange(EDGES) % 2 == 0
    for name, slow in (("delay_slow_early", 5), ("delay_slow_late", EDGES - 6)):
        delays = np.full(EDGES, 0.6e-9)
        delays[slow] = 0.9e-9
        delays[slow + 2] = 0.75e-9
        write_raw(os.path.join(folder, f"{name}.raw"), ramp_case(inputs, toggles, delays=delays))



if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    write_cases(folder)
    print(f"wrote test cases to {folder}")
