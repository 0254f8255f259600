#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py   figures of the ac and stress benches
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

REFERENCE_HZ = 10e6
EDGE_DB      = 3.0
S11_WINDOW   = (1e6, 1e9)
PEAK_WINDOW  = (1e6, 10e9)

AC_FILE      = "ac.txt"
AC_FIGURES   = ("gain_db", "upper_edge_hz", "s11_worst_db", "peaking_db", "lower_edge_hz")
STRESS_RUNS  = {"op1": "operating point", "tran1": "step", "tran2": "power-up"}
VCE_PREFIX   = "vce_"

# Sweep points may sit a rounding error away from a window edge
EDGE_SLACK   = 1e-6


class Undecided(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path):
    """Header names and rows of numbers, as wrdata writes them with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise Undecided(f"{path} holds no data")
    names, rows = [name.lower() for name in lines[0]], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise Undecided(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise Undecided(f"{path} line {number} is not a row of numbers") from None
        if not all(map(math.isfinite, row)):
            raise Undecided(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    return names, rows


def column(table, name, path):
    names, rows = table
    if name not in names:
        raise Undecided(f"{path} has no column {name}")
    index = names.index(name)
    return [row[index] for row in rows]


# ----------------------------------------------------------------------------
# Sweep arithmetic
# ----------------------------------------------------------------------------

def at(frequencies, values, frequency):
    """Value at a frequency, linear in log f between sweep points."""
    if not frequencies[0] * (1 - EDGE_SLACK) <= frequency <= frequencies[-1] * (1 + EDGE_SLACK):
        raise Undecided(f"{frequency:g} Hz is outside the sweep, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    index = 1
    while index < len(frequencies) - 1 and frequencies[index] < frequency:
        index += 1
    return between(frequencies, values, index - 1, index, frequency)


def between(frequencies, values, low, high, frequency):
    span = math.log10(frequencies[high] / frequencies[low])
    share = math.log10(frequency / frequencies[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(frequencies, values, low, high, level):
    """Frequency between two sweep points where the value reaches level, in log f."""
    share = (level - values[low]) / (values[high] - values[low])
    return frequencies[low] * (frequencies[high] / frequencies[low]) ** share


def window(frequencies, values, start, stop):
    """The points inside a window, with interpolated points at both edges."""
    inside = [value for frequency, value in zip(frequencies, values) if start < frequency < stop]
    return [at(frequencies, values, start), *inside, at(frequencies, values, stop)]


def walk(frequencies, values, upward):
    """Points from the reference frequency outward, the reference first."""
    reference = at(frequencies, values, REFERENCE_HZ)
    if upward:
        points = [(f, v) for f, v in zip(frequencies, values) if f > REFERENCE_HZ * (1 + EDGE_SLACK)]
    else:
        points = [(f, v) for f, v in zip(frequencies, values) if f < REFERENCE_HZ * (1 - EDGE_SLACK)][::-1]
    return [(REFERENCE_HZ, reference), *points]


def edge(frequencies, values, upward):
    points = walk(frequencies, values, upward)
    level = points[0][1] - EDGE_DB
    for (near_f, near_v), (far_f, far_v) in zip(points, points[1:]):
        if far_v <= level:
            return crossing([near_f, far_f], [near_v, far_v], 0, 1, level)
    side = "above" if upward else "below"
    raise Undecided(f"|Sdd21| never falls {EDGE_DB:g} dB under its 10 MHz value {side} 10 MHz in the sweep")


def check_sweep(frequencies, path):
    if len(frequencies) < 2:
        raise Undecided(f"{path} holds fewer than two frequencies")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise Undecided(f"{path} has frequencies that do not rise")
    if frequencies[0] <= 0:
        raise Undecided(f"{path} has a frequency of {frequencies[0]:g} Hz")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def measure_ac(folder):
    path = Path(folder) / AC_FILE
    figures = {}
    try:
        table = read_table(path)
        frequencies = column(table, "frequency", path)
        check_sweep(frequencies, path)
    except Undecided as error:
        return {name: error for name in AC_FIGURES}

    def gain():
        return at(frequencies, column(table, "sdd21_db", path), REFERENCE_HZ)

    def upper_edge():
        return edge(frequencies, column(table, "sdd21_db", path), upward=True)

    def s11_worst():
        return max(window(frequencies, column(table, "sdd11_db", path), *S11_WINDOW))

    def peaking():
        sdd21 = column(table, "sdd21_db", path)
        return max(0.0, max(window(frequencies, sdd21, *PEAK_WINDOW)) - gain())

    def lower_edge():
        return edge(frequencies, column(table, "sdd21_db", path), upward=False)

    for name, rule in zip(AC_FIGURES, (gain, upper_edge, s11_worst, peaking, lower_edge)):
        try:
            figures[name] = rule()
        except Undecided as error:
            figures[name] = error
    return figures


def measure_stress(folder):
    """Largest VCE over every device and run, or the reason it can't be had."""
    devices, worst = None, None
    try:
        for run, label in STRESS_RUNS.items():
            path = Path(folder) / f"stress_{run}.txt"
            names, rows = read_table(path)
            found = sorted({name for name in names if name.startswith(VCE_PREFIX)})
            if not found:
                raise Undecided(f"{path} has no {VCE_PREFIX} column")
            if devices is not None and found != devices:
                missing = sorted(set(devices) ^ set(found))
                raise Undecided(f"{path} and the other runs differ in the columns {', '.join(missing)}")
            devices = found
            for name in found:
                peak = max(column((names, rows), name, path))
                if worst is None or peak > worst[0]:
                    worst = (peak, name[len(VCE_PREFIX):], label)
    except Undecided as error:
        return {"vce_max_v": error}, ""
    value, device, label = worst
    return {"vce_max_v": value}, f"largest VCE is on {device} in the {label} run"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("ac", "stress"):
        print("usage: measure.py ac|stress [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    if argv[1] == "ac":
        figures, note = measure_ac(folder), ""
    else:
        figures, note = measure_stress(folder)

    undecided = 0
    for name, value in figures.items():
        if isinstance(value, Undecided):
            print(f"measure.py: {name} cannot be decided: {value}", file=sys.stderr)
            undecided += 1
        else:
            print(f"{name} = {value:.7g}")
    if note:
        print(note)
    return 1 if undecided else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
