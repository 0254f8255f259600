#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py   figures of the readout_amp benches
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

REFERENCE_HZ = 10e6
EDGE_DB      = 3.0
S11_WINDOW   = (1e6, 1e9)
PEAK_WINDOW  = (1e6, 10e9)

AC_FILE      = "ac.txt"
AC_FIGURES   = ("gain_db", "upper_edge_hz", "s11_worst_db", "peaking_db", "lower_edge_hz")
STRESS_RUNS  = {"op1": "operating point", "tran1": "step", "tran2": "1 nF power-up",
                "tran3": "100 nF power-up", "tran4": "1 uF power-up"}

# Device voltage columns are vce_DEVICE, vgs_KIND_DEVICE and vds_KIND_DEVICE.
# VCE is judged signed and the MOS voltages by their magnitude.
VCE_PREFIX   = "vce_"
VCE_FIGURE   = "vce_max_v"
MOS_PREFIXES = ("vgs_", "vds_")
MOS_KINDS    = ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")

STEP_FILE    = "step.txt"
STEP_PEAK    = (1e-9, 4e-9)
STEP_FINAL   = (4e-9, 6e-9)

# Start-up runs and the two times each is judged at, 20 us and 40 us after
# the supply ramp starts to rise for the fast run and after it ends for the
# slow one
STARTUP_RUNS = {"fast": (20e-6, 40e-6), "slow": (10.02e-3, 10.04e-3)}
STARTUP_SHARE = 0.5
STARTUP_DRIFT = 0.01

# Currents judged by the start-up bench and their entry in the prediction.
# The tail is the supply current less the followers' collector currents less
# the prediction's rest, which holds every other branch.
STARTUP_CURRENTS = {"ie_q3": "ie_q3", "ie_q4": "ie_q3", "ic_qa": "ic_qa", "tail": "tail"}
STARTUP_COLUMNS  = ("ie_q3", "ie_q4", "ic_q3", "ic_q4", "ic_qa", "supply")
PREDICTION   = "design/readout_amp/bias_prediction.inc"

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


def value_at(times, values, time):
    """Value at a time, linear between sample points."""
    if not times[0] <= time <= times[-1]:
        raise Undecided(f"{time:g} s is outside the run, {times[0]:g} to {times[-1]:g} s")
    index = 1
    while index < len(times) - 1 and times[index] < time:
        index += 1
    low, high = index - 1, index
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def mean_over(times, values, start, stop):
    """Trapezoidal mean of a waveform from start to stop."""
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points += [(stop, value_at(times, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def check_times(times, path):
    if len(times) < 2:
        raise Undecided(f"{path} holds fewer than two time points")
    if any(high <= low for low, high in zip(times, times[1:])):
        raise Undecided(f"{path} has times that do not rise")


# ----------------------------------------------------------------------------
# Prediction include
# ----------------------------------------------------------------------------

PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def read_prediction(path):
    """{name: value} of the .param lines of the sizing's bias prediction."""
    path = Path(path)
    if not path.is_file():
        raise Undecided(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.strip()
        if not words or words.startswith("*"):
            continue
        if not words.lower().startswith(".param"):
            raise Undecided(f"{path} line {number} is not a .param line")
        body = words[len(".param"):]
        pairs = PARAMETER.findall(body)
        if not pairs or PARAMETER.sub("", body).strip():
            raise Undecided(f"{path} line {number} cannot be read")
        for name, text in pairs:
            try:
                value = float(text)
            except ValueError:
                raise Undecided(f"{path} line {number} gives {name} the value {text}") from None
            if not math.isfinite(value) or value <= 0:
                raise Undecided(f"{path} line {number} gives {name} the value {text}")
            found[name.lower()] = value
    return found


# ----------------------------------------------------------------------------
# Device voltages
# ----------------------------------------------------------------------------

def mos_figure(quantity, kind):
    return f"{quantity}{kind}_max_v"


def mos_kind(name, path):
    """MOS kind of a vgs_ or vds_ column."""
    rest = name[name.index("_") + 1:]
    for kind in MOS_KINDS:
        if rest.startswith(f"{kind}_") and len(rest) > len(kind) + 1:
            return kind
    raise Undecided(f"{path} has the column {name}, which names no MOS kind and device")


def voltage_columns(names, path):
    """{figure: [columns]} of the device voltage columns of one data file."""
    found = {}
    for name in names:
        if name.startswith(VCE_PREFIX):
            found.setdefault(VCE_FIGURE, []).append(name)
        elif name.startswith(MOS_PREFIXES):
            quantity = name[:name.index("_") + 1]
            found.setdefault(mos_figure(quantity, mos_kind(name, path)), []).append(name)
    return {figure: sorted(names) for figure, names in found.items()}


def expected_figures(found):
    """VCE and both figures of every MOS kind among the columns."""
    kinds = [kind for kind in MOS_KINDS if any(mos_figure(quantity, kind) in found for quantity in MOS_PREFIXES)]
    return [VCE_FIGURE, *(mos_figure(quantity, kind) for kind in kinds for quantity in MOS_PREFIXES)]


def device_figures(paths, labels):
    """Largest VCE and largest |VGS| and |VDS| of each MOS kind over the runs, with where the VCE peaks."""
    columns, peaks, expected = None, {}, [VCE_FIGURE]
    try:
        for path, label in zip(paths, labels):
            table = read_table(path)
            found = voltage_columns(table[0], path)
            expected = expected_figures(set(expected) | set(found))
            for figure in expected_figures(found):
                if figure not in found:
                    raise Undecided(f"{path} has no {figure[:-len('max_v')]} column")
            if columns is not None and found != columns:
                differing = sorted(set(sum(columns.values(), [])) ^ set(sum(found.values(), [])))
                raise Undecided(f"{path} and the other runs differ in the columns {', '.join(differing)}")
            columns = found
            for figure, names in found.items():
                for name in names:
                    values = column(table, name, path)
                    peak = max(values) if figure == VCE_FIGURE else max(map(abs, values))
                    if figure not in peaks or peak > peaks[figure][0]:
                        peaks[figure] = (peak, name, label)
    except Undecided as error:
        return {figure: error for figure in expected}, ""
    _, name, label = peaks[VCE_FIGURE]
    note = f"largest VCE is on {name[len(VCE_PREFIX):]} in the {label} run"
    return {figure: peaks[figure][0] for figure in expected}, note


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
    """Largest device voltages over every run, or the reason they can't be had."""
    paths = [Path(folder) / f"stress_{run}.txt" for run in STRESS_RUNS]
    return device_figures(paths, STRESS_RUNS.values())


def measure_step(folder):
    """Overshoot of the differential load voltage, or the reason it can't be had."""
    path = Path(folder) / STEP_FILE
    try:
        table = read_table(path)
        times = column(table, "time", path)
        check_times(times, path)
        output = column(table, "vout", path)
        final = mean_over(times, output, *STEP_FINAL)
        if final == 0:
            raise Undecided(f"{path} settles at exactly 0 V, so the swing has no sign")
        sign = 1.0 if final > 0 else -1.0
        window = [sign * value for t, value in zip(times, output) if STEP_PEAK[0] <= t <= STEP_PEAK[1]]
        window += [sign * value_at(times, output, t) for t in STEP_PEAK]
        overshoot = 100 * (max(window) - sign * final) / (sign * final)
    except Undecided as error:
        return {"overshoot_pct": error}, ""
    return {"overshoot_pct": max(0.0, overshoot)}, f"settled swing {final * 1e3:.4g} mV, peak {overshoot:+.2f}% from it"


def startup_currents(table, path, rest):
    """The judged currents of one start-up run, each as a list over time."""
    columns = {name: column(table, name, path) for name in STARTUP_COLUMNS}
    tail = [supply - first - second - rest
            for supply, first, second in zip(columns["supply"], columns["ic_q3"], columns["ic_q4"])]
    return {"ie_q3": columns["ie_q3"], "ie_q4": columns["ie_q4"], "ic_qa": columns["ic_qa"], "tail": tail}


def startup_bias(folder, corner, prediction_path):
    """1 when every judged current reaches and holds its prediction in both runs."""
    try:
        if not corner:
            raise Undecided("SIGNOFF_CORNER is not set, so the prediction can't be picked")
        prediction = read_prediction(prediction_path)
        for entry in sorted(set(STARTUP_CURRENTS.values()) | {"rest"}):
            key = f"{entry}_{corner}".lower()
            if key not in prediction:
                raise Undecided(f"{prediction_path} has no {key}")
        failures = []
        for run, (early, late) in STARTUP_RUNS.items():
            path = Path(folder) / f"startup_{run}.txt"
            table = read_table(path)
            times = column(table, "time", path)
            check_times(times, path)
            currents = startup_currents(table, path, prediction[f"rest_{corner}".lower()])
            for name, entry in STARTUP_CURRENTS.items():
                expected = prediction[f"{entry}_{corner}".lower()]
                first, second = value_at(times, currents[name], early), value_at(times, currents[name], late)
                if first <= STARTUP_SHARE * expected:
                    failures.append(f"{name} in the {run} run is {first / expected:.1%} of its prediction")
                elif abs(second - first) >= STARTUP_DRIFT * abs(first):
                    failures.append(f"{name} in the {run} run moves {(second - first) / first:+.2%}")
    except Undecided as error:
        return {"bias_ok": error}, ""
    if failures:
        return {"bias_ok": 0}, "; ".join(failures)
    return {"bias_ok": 1}, "every judged current holds its prediction in both runs"


def measure_startup(folder, corner, prediction_path):
    """bias_ok and the largest device voltages over both runs."""
    figures, note = startup_bias(folder, corner, prediction_path)
    voltages, where = device_figures([Path(folder) / f"startup_{run}.txt" for run in STARTUP_RUNS], STARTUP_RUNS)
    return figures | voltages, "\n".join(line for line in (note, where) if line)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("ac", "stress", "step", "startup"):
        print("usage: measure.py ac|stress|step|startup [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    if argv[1] == "ac":
        figures, note = measure_ac(folder), ""
    elif argv[1] == "stress":
        figures, note = measure_stress(folder)
    elif argv[1] == "step":
        figures, note = measure_step(folder)
    else:
        prediction = os.environ.get("LYNKOR_PREDICTION", PREDICTION)
        figures, note = measure_startup(folder, os.environ.get("SIGNOFF_CORNER"), prediction)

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
