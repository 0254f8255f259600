# ----------------------------------------------------------------------------
# size.py   lynkor size: targets to sizes.json in simulated rounds
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import sys
import time
from pathlib import Path

from lynkor import devices, matching, targets as targets_module, verify
from lynkor import relations as rel
from lynkor.design import (DesignError, Sizing, Table, corner_of, load_fixed, load_limits, load_project_corners,
                           named_twice)
from lynkor.search import Problem, least_room, match_frequencies, size_search

ROOT            = verify.ROOT
LIMITS          = "signoff/readout_amp.limits.toml"
CONFIGURATION   = "signoff/readout_amp.toml"
FIXED           = "design/readout_amp/fixed.toml"
WIRING          = "design/readout_amp/wiring.json"
CACHE           = "build/lynkor"
WORK            = "build/lynkor/rounds"
ROUNDS          = 3
RUN_LIMIT       = 15
GAIN_STOP_DB    = 0.2
EDGE_STOP       = 0.10
VERIFY_CORNERS  = ("typical", "slow_hot_low", "fast_cold_high")
REFERENCE_HZ    = 10e6


class SizeError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_wiring(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: wiring file not found; write it with make wiring") from None
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: not valid JSON ({error})") from None
    nodes = document.get("nodes") if isinstance(document, dict) else None
    needed = ("collector", "base", "input", "output")
    if not isinstance(nodes, dict) or any(not isinstance(nodes.get(n), (int, float)) for n in needed):
        raise SizeError(f"{path}: needs a nodes table with {', '.join(needed)} in fF")
    return {name: float(nodes[name]) for name in needed}


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def problem_for(targets_path, root=ROOT, log=print):
    """The sizing problem from the committed inputs, with an empty set of corrections."""
    root = Path(root)
    try:
        targets = targets_module.load(targets_path)
    except targets_module.TargetsError as error:
        raise SizeError(str(error)) from None
    corners, rows = load_limits(root / LIMITS)
    corners += load_project_corners(root / CONFIGURATION, corners)
    crossings = [corner_of(entry, targets_path) for entry in targets["crossing"]]
    twice = named_twice(corners + crossings)
    if twice:
        raise SizeError(f"{targets_path}: crossing {', '.join(twice)} is already a corner")
    fixed = load_fixed(root / FIXED)
    wiring = load_wiring(root / WIRING)
    table_data, _ = devices.load_or_build(root / CACHE, log=log)
    return Problem(Table(table_data), fixed, targets, wiring, corners, rows, crossings=crossings), table_data


def committed(sizes_path, targets_path, root=ROOT, corrected=True):
    """The problem and sizing of a sizes.json, with the corrections its last round used."""
    document = json.loads(Path(sizes_path).read_text())
    problem, _ = problem_for(targets_path, root, log=lambda line: None)
    last = document["rounds"][-1]
    if corrected:
        problem.corrections = json.loads(json.dumps(last["corrections"]))
    return problem, Sizing(**last["sizing"])


# ----------------------------------------------------------------------------
# Predictions and corrections
# ----------------------------------------------------------------------------

def predict(block, corner, frequencies):
    small = block.small_signal(corner)
    currents = block.currents(corner)
    return {
        "gain_db": small["sdd21_db"],
        "upper_edge_hz": block.upper_edge(corner),
        "edge_relation_hz": small["edge_relation_hz"],
        "s11_db": block.s11_db(corner, frequencies),
        "zin_ohm": small["zin"],
        "lower_edge_hz": small["lower_edge_hz"],
        "power_mw": block.power(corner) * 1e3,
        "supply_a": currents["supply"],
        "reference_a": currents["reference"],
        "tail_a": currents["tail"],
        "pair_a": currents["pair"],
        "follower_a": currents["follower"],
        "collector_f": small["collector_f"],
        "device_f": small["device_f"],
        "input_ohm": block.input_impedance(corner, REFERENCE_HZ),
    }


def update_corrections(problem, sizing, corner, simulated, predicted, frequencies):
    """Carry this corner's simulation errors into the relations of its process."""
    entry = problem.corrections.setdefault(corner.model("hbt"), {})

    # Each current is held against a prediction that already carries the
    # corrections before it, so that no error is counted twice.
    for name in ("reference", "tail", "follower"):
        again = problem.block(sizing).currents(corner)[name]
        entry[name] = entry.get(name, 1.0) * simulated[f"{name}_a"] / again
    again = problem.block(sizing).currents(corner)["supply"]
    entry["supply_a"] = entry.get("supply_a", 0.0) + simulated["supply_a"] - again
    entry["lower_edge"] = entry.get("lower_edge", 1.0) * simulated["lower_edge_hz"] / predicted["lower_edge_hz"]

    # input conductance at the reference frequency
    zin = verify.impedance(simulated["zin"][f"{REFERENCE_HZ:g}"])
    entry["input_g"] = entry.get("input_g", 0.0) + 1.0 / zin.real - 1.0 / predicted["input_ohm"].real

    # collector node devices as the operating point gives them
    small = problem.block(sizing).small_signal(corner)
    operating = sum(simulated[name] for name in ("pair_cbc", "pair_cbep", "pair_cbcp"))
    operating += (simulated["follower_cbc"] + simulated["follower_cbep"]) * (1.0 + small["follower_miller"])
    operating += small["overlap_f"] + (simulated["follower_cbe"] + small["follower_cbeo"]) * (1.0 - small["follower_gain"])
    entry["collector_f"] = operating - small["device_f"]

    # the gain, edge and match errors that remain once the corrections above are in
    block = problem.block(sizing)
    entry["s11_db"] = entry.get("s11_db", 0.0) + simulated["s11_worst_db"] - block.s11_db(corner, frequencies)
    entry["gain"] = entry.get("gain", 1.0) * 10 ** ((simulated["gain_db"] - block.small_signal(corner)["sdd21_db"]) / 20)
    entry["edge"] = entry.get("edge", 1.0) * simulated["upper_edge_hz"] / block.upper_edge(corner)


def shortfalls(simulated, targets, rows):
    """Targets that a simulated corner misses, as words."""
    missed = []
    low = rows["gain"]["min"] + targets["gain"]["margin_db"]
    high = rows["gain"]["max"] - targets["gain"]["margin_db"]
    if not low <= simulated["gain_db"] <= high:
        missed.append(f"gain {simulated['gain_db']:.2f} dB")
    if simulated["upper_edge_hz"] < targets["upper_edge"]["target_hz"]:
        missed.append(f"upper edge {simulated['upper_edge_hz'] / 1e9:.3f} GHz")
    if simulated["s11_worst_db"] > targets["input_match"]["target_db"]:
        missed.append(f"input match {simulated['s11_worst_db']:.2f} dB")
    return missed


def compare(simulated, predicted):
    return {
        "gain_error_db": simulated["gain_db"] - predicted["gain_db"],
        "edge_error": simulated["upper_edge_hz"] / predicted["upper_edge_hz"] - 1.0,
    }


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def size(targets_path, output, include, root=ROOT, log=print):
    started = time.monotonic()
    root = Path(root)
    problem, table_data = problem_for(targets_path, root, log)
    targets, corners, rows, fixed, wiring = (problem.targets, problem.corners, problem.rows, problem.fixed,
                                             problem.wiring)
    short = targets_module.against_limits(targets, rows)
    for line in short:
        log(f"lynkor: note: {line}")
    checked = [c for c in corners if c.name in VERIFY_CORNERS]
    if len(checked) != len(VERIFY_CORNERS):
        raise SizeError(f"the limits file lacks a verification corner of {', '.join(VERIFY_CORNERS)}")
    frequencies = match_frequencies(targets)

    runs, history, sizing = 0, [], None
    for round_number in range(1, ROUNDS + 1):
        sizing, shortfall = size_search(problem, prefer=sizing)
        sizing = verify.realise(sizing, fixed)
        block = problem.block(sizing)
        predicted = {c.name: predict(block, c, frequencies) for c in checked}
        cell_sizes = verify.cells(sizing, fixed)
        folder = root / WORK / f"round{round_number}"
        netlist = verify.netlist(cell_sizes, folder)
        if runs + len(checked) > RUN_LIMIT:
            raise SizeError(f"round {round_number} would take the ngspice runs past {RUN_LIMIT}")
        simulated = verify.simulate_corners(netlist, checked, folder, wiring)
        runs += len(checked)

        errors = {name: compare(simulated[name], predicted[name]) for name in simulated}
        missed = {name: shortfalls(simulated[name], targets, rows) for name in simulated}
        history.append(round_record(round_number, sizing, predicted, simulated, errors, problem.corrections))
        log(f"lynkor: round {round_number}: " + ", ".join(
            f"{name} gain {e['gain_error_db']:+.2f} dB edge {e['edge_error'] * 100:+.1f}%" for name, e in errors.items()))
        agreed = all(abs(e["gain_error_db"]) <= GAIN_STOP_DB and abs(e["edge_error"]) <= EDGE_STOP
                     for e in errors.values())

        # A closest point misses its targets by design, so it stops on agreement alone
        if agreed and (shortfall is not None or not any(missed.values())):
            break
        if round_number == ROUNDS:
            words = [f"{name} gain {e['gain_error_db']:+.2f} dB, edge {e['edge_error'] * 100:+.1f}%"
                     for name, e in errors.items()]
            words += [f"{name} misses its targets ({', '.join(m)})" for name, m in missed.items() if m]
            raise SizeError(f"no sizing held against its runs after {ROUNDS} rounds: " + "; ".join(words))
        for corner in checked:
            update_corrections(problem, sizing, corner, simulated[corner.name], predicted[corner.name], frequencies)

    if shortfall is not None:
        line = (f"no sizing meets every target; the closest point misses {shortfall.constraint} most, "
                f"at {shortfall.corner}: {shortfall.detail}; the last round simulated " +
                "; ".join(f"{name} {', '.join(m) or 'every target met'}" for name, m in missed.items()))
        log(f"lynkor: note: {line}")
        short = [*short, line]
    block = problem.block(sizing)
    shares = matching.contributors(block, problem.typical, table_data.get("mismatch"))
    over = matching.check_budget(shares, targets["matching"]["gain_sigma_db"])
    if over:
        log(f"lynkor: note: {over}")
        short = [*short, over]
    room = least_room(problem, block)
    wanted = targets["window"]["node_sigmas"]
    if room[0] < wanted:
        line = (f"the DC window keeps {room[1]} {room[0]:.2f} sigma of its node's spread above saturation at "
                f"{room[2]}, not {wanted:g}")
        log(f"lynkor: note: {line}")
        short = [*short, line]
    document = sizes_document(targets_path, problem, block, sizing, history, runs, table_data, short, frequencies, root,
                              shares, room)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(document, indent=2) + "\n")
    Path(include).write_text(bias_include(problem, block))
    log(f"lynkor: {runs} ngspice runs beyond the device table ({table_data['runs']} for the table), "
        f"{time.monotonic() - started:.0f} s; wrote {relative(output)} and {relative(include)}")
    return document


def round_record(number, sizing, predicted, simulated, errors, corrections):
    def clean(values):
        return {k: rounded(v) for k, v in values.items() if k not in ("input_ohm", "zin")}
    return {
        "round": number,
        "sizing": {k: rounded(v) for k, v in dataclasses.asdict(sizing).items()},
        "predicted": {name: clean(values) for name, values in predicted.items()},
        "simulated": {name: clean({k: v for k, v in values.items() if k in
                                   ("gain_db", "upper_edge_hz", "s11_worst_db", "power_mw", "supply_a",
                                    "lower_edge_hz", "peaking_db")}) for name, values in simulated.items()},
        "errors": {name: {k: rounded(v) for k, v in e.items()} for name, e in errors.items()},
        "corrections": {process: {k: rounded(v) for k, v in values.items()} for process, values in corrections.items()},
    }


def rounded(value, digits=4):
    if isinstance(value, float):
        if value == 0.0 or not math.isfinite(value):
            return value
        return float(f"{value:.{digits}g}")
    if isinstance(value, complex):
        return [rounded(value.real), rounded(value.imag)]
    return value


def sizes_document(targets_path, problem, block, sizing, history, runs, table_data, short, frequencies, root,
                   shares=(), room=None):
    typical = problem.typical
    currents = block.currents(typical)
    small = block.small_signal(typical)
    corners = {}
    for corner in problem.corners:
        p = predict(block, corner, frequencies)
        corners[corner.name] = {key: rounded(p[key]) for key in ("gain_db", "upper_edge_hz", "s11_db",
                                                                   "lower_edge_hz", "power_mw")}
    return {
        "generator": "lynkor size (python -m lynkor size design/readout_amp/targets.toml); generated, do not edit",
        "inputs": [relative(targets_path), LIMITS, CONFIGURATION, FIXED, WIRING, "the kit's npn13G2, rppd, rhigh, cap_cmim, "
                   f"sg13_hv_pmos and sg13_hv_nmos models and their mismatch models (checksum {table_data['models']})"],
        "ngspice_runs": {"verification": runs, "device_table": devices.TABLE_RUNS, "rounds": len(history)},
        "short_of_limits": short,
        "operating_point": {
            "ic1_ma": rounded(currents["pair"] * 1e3),
            "ief_ma": rounded(currents["follower"] * 1e3),
            "bleed": rounded(currents["bleeder"] / currents["pair"]),
            "iref_ua": rounded(currents["reference"] * 1e6),
            "delta_vbe_ratio": rounded(block.delta_vbe_ratio()),
            "tail_v": rounded(block.nodes(typical)["tail"]),
            "ra_ohm": rounded(small["collector_ohm"]),
            "rf_ohm": rounded(small["feedback_ohm"]),
            "cf_ff": rounded(small["feedback_f"] * 1e15),
            "ca_ff": rounded(small["collector_f"] * 1e15),
            "open_loop_pole_hz": rounded(rel.open_loop_pole(small["collector_eff"], small["collector_f"])),
            "coupling_pf": rounded(block.coupling_f(typical) * 1e12),
            "supply_ma": rounded(currents["supply"] * 1e3),
        },
        "window_room": dict(zip(("sigmas", "device", "corner"), (rounded(room[0]), *room[1:]))) if room else None,
        "predicted": corners,
        "gain_spread": gain_spread(shares, problem.targets),
        "rounds": history,
        "cells": {cell: verify.ordered(entries) for cell, entries in verify.cells(sizing, problem.fixed).items()},
    }


def gain_spread(shares, targets):
    """Predicted 1-sigma of the gain at typical and each device's share, largest first."""
    if not shares:
        return {}
    total, largest = matching.spread(shares)
    return {
        "sigma_db": rounded(total),
        "budget_db": targets["matching"]["gain_sigma_db"],
        "largest": largest.name,
        "shares_db": {item.name: rounded(item.sigma_db) for item in sorted(shares, key=lambda i: -i.sigma_db)},
    }


def bias_include(problem, block):
    """Predicted bias currents at every corner, for the start-up bench.

    The bench reads the reference in QA, the follower currents as the
    emitter currents of Q3 and Q4, and the tail as the supply current less
    the followers' collector currents less every other branch, whose sum is
    given here as the rest.
    """
    lines = ["* ----------------------------------------------------------------------------",
             "* bias_prediction.inc   predicted bias currents of readout_amp per corner",
             "* ----------------------------------------------------------------------------",
             "* Generated by lynkor size from design/readout_amp/targets.toml; do not edit.",
             ""]
    for corner in problem.corners:
        i = block.currents(corner)
        beta = block.table.npn(corner, block.sizing.nx_follower, i["follower"])["beta"]
        collector = i["follower"] * beta / (beta + 1.0)
        rest = i["supply"] - i["tail"] - 2 * collector
        lines.append(f".param tail_{corner.name} = {i['tail']:.4e}  ie_q3_{corner.name} = {i['follower']:.4e}  "
                     f"ic_qa_{corner.name} = {i['reference']:.4e}  rest_{corner.name} = {rest:.4e}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="lynkor size", description="Size readout_amp from its design targets.")
    parser.add_argument("targets", help="design/readout_amp/targets.toml")
    parser.add_argument("--output", default=str(ROOT / "design/readout_amp/sizes.json"))
    parser.add_argument("--include", default=str(ROOT / "design/readout_amp/bias_prediction.inc"))
    arguments = parser.parse_args(argv)
    try:
        size(arguments.targets, arguments.output, arguments.include)
    except (SizeError, DesignError, devices.DeviceError) as error:
        print(f"lynkor size: error: {error}", file=sys.stderr)
        return 1
    return 0
