# ----------------------------------------------------------------------------
# test_size_units.py   lynkor parts on small inputs
# ----------------------------------------------------------------------------

import copy
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from bench_support import CASES, ROOT
from lynkor import design, devices, matching, relations, search, size, targets, wiring

TARGETS = ROOT / "design" / "readout_amp" / "targets.toml"
SIZES   = ROOT / "design" / "readout_amp" / "sizes.json"
WIRING  = CASES / "wiring_extracted.spice"
WIRING_RC = CASES / "wiring_extracted_rc.spice"
CROSSING  = {"name": "cross", "process": "ss", "res": "bcs", "cap": "bcs", "hbt": "wcs", "vdd": 2.2, "temp": -40}

VCE_MAX         = 1.6
SINK_MIN        = 0.30
BLEEDER_MARGIN  = 0.05
SINK_MARGIN     = 0.05
STEP_V          = 0.01

LOW_CURRENT  = (1, 3, 32, 24)
HIGH_CURRENT = (1, 2, 32, 20)
SHORT_LIST   = [(1, 3, 32, 24), (1, 2, 32, 24)]


def quiet(line):
    pass


def run_lynkor(arguments, home, module="lynkor"):
    done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, HOME=str(home)))
    return done.returncode, done.stdout, done.stderr


# ----------------------------------------------------------------------------
# Sizing problem
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def problem():
    devices.load_or_build(ROOT / size.CACHE, log=quiet)
    return size.problem_for(TARGETS, ROOT, log=quiet)[0]


@pytest.fixture(scope="session")
def committed(problem):
    return size.committed(SIZES, TARGETS, ROOT)


def reachable(problem):
    """The problem with edge and match targets that both test combinations meet."""
    t = copy.deepcopy(problem.targets)
    t["upper_edge"]["target_hz"], t["input_match"]["target_db"] = 0.5e9, -5.0
    return dataclasses.replace(problem, targets=t)


@pytest.fixture(scope="session")
def alone(problem):
    """Sizing and supply current that each combination finds on its own, or the reason it finds none."""
    result = {}
    for combination in (LOW_CURRENT, HIGH_CURRENT):
        try:
            found = search.search(dataclasses.replace(reachable(problem), combinations=[combination]))
        except design.Infeasible as error:
            result[combination] = (None, None, str(error))
            continue
        result[combination] = (found, problem.block(found).currents(problem.typical)["supply"], None)
    return result


# ----------------------------------------------------------------------------
# Targets file
# ----------------------------------------------------------------------------

def edited(pattern, replacement):
    def edit(text):
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
        assert count == 1, pattern
        return text
    return edit


FAULTS = {
    "empty":           (lambda text: "", "targets file is empty"),
    "garbled":         (edited(r"^\[supply\]$", "[supply"), "not valid TOML"),
    "unknown section": (lambda text: text + "\n[noise]\nfigure_db = 3.0\n", "unknown section noise"),
    "unknown key":     (edited(r"^\[fixture\]$", "[fixture]\npad_count = 4"), "[fixture] has unknown key pad_count"),
    "missing key":     (edited(r"^sink_vce_min_v\s*=.*\n", ""), "[window] lacks sink_vce_min_v"),
    "string number":   (edited(r"^target_mw\s*=.*$", 'target_mw = "3.6"'), "[power] target_mw must be a number"),
}


def test_missing_targets_file_is_named(tmp_path):
    path = tmp_path / "targets.toml"
    with pytest.raises(targets.TargetsError) as caught:
        targets.load(path)
    assert str(path) in str(caught.value)
    assert "targets file not found" in str(caught.value)


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_targets_file_is_refused(fault, tmp_path):
    edit, words = FAULTS[fault]
    path = tmp_path / "targets.toml"
    path.write_text(edit(TARGETS.read_text()))
    with pytest.raises(targets.TargetsError) as caught:
        targets.load(path)
    assert str(path) in str(caught.value)
    assert words in str(caught.value)


# Limits chosen so that the committed targets keep every margin
ROWS = {"gain": {"min": 18.5, "max": 21.5}, "upper_edge": {"min": 0.5e9}, "input_match": {"max": -4.0},
        "power": {"max": 4.0}, "lower_edge": {"max": 120.0e3}}


def test_committed_targets_keep_their_margins():
    assert targets.against_limits(targets.load(TARGETS), ROWS) == []


@pytest.mark.parametrize("gain_db, reported", [(21.21, True), (21.19, False), (18.79, True), (18.81, False)])
def test_gain_target_past_its_margin_is_reported(gain_db, reported):
    t = targets.load(TARGETS)
    t["gain"]["target_db"], t["gain"]["margin_db"] = gain_db, 0.3
    problems = targets.against_limits(t, ROWS)
    assert bool(problems) == reported
    assert all(line.startswith("gain target") for line in problems)


@pytest.mark.parametrize("step, reported", [(0.001, True), (-0.001, False)])
def test_power_target_past_its_margin_is_reported(step, reported):
    t = targets.load(TARGETS)
    t["power"]["margin"] = 0.1
    t["power"]["target_mw"] = ROWS["power"]["max"] * (1 - 0.1) + step
    problems = targets.against_limits(t, ROWS)
    assert bool(problems) == reported
    assert all(line.startswith("power target") for line in problems)


# ----------------------------------------------------------------------------
# DC window
# ----------------------------------------------------------------------------

@pytest.fixture
def window(committed, monkeypatch):
    """Window of the committed sizing at typical on node voltages that a test sets."""
    problem, sizing = committed
    block = problem.block(sizing)
    corner = problem.typical
    nodes = copy.deepcopy(block.nodes(corner))
    monkeypatch.setattr(block, "nodes", lambda at: nodes)

    def check():
        return block.window(corner, VCE_MAX, SINK_MIN, BLEEDER_MARGIN, SINK_MARGIN)
    return check, nodes, block, corner


def test_committed_nodes_keep_the_window(window):
    check, _, _, _ = window
    assert check() is None


@pytest.mark.parametrize("vce, rule", [(VCE_MAX + STEP_V, "breakdown"), (VCE_MAX - STEP_V, None)])
def test_breakdown_edge(window, vce, rule):
    check, nodes, _, _ = window
    nodes["vce"]["Q1"] = nodes["sinks"]["Q1"] = vce
    broken = check()
    assert (broken and broken[0]) == rule
    if rule:
        assert "Q1" in broken[1]


@pytest.mark.parametrize("device", ["Q1", "Q3"])
@pytest.mark.parametrize("vce, rule", [(SINK_MIN - STEP_V, "saturation"), (SINK_MIN + STEP_V, None)])
def test_sink_saturation_edge(window, device, vce, rule):
    check, nodes, _, _ = window
    nodes["vce"][device] = nodes["sinks"][device] = vce
    broken = check()
    assert (broken and broken[0]) == rule
    if rule:
        assert device in broken[1]


@pytest.mark.parametrize("device", ["MN7", "MN5"])
@pytest.mark.parametrize("step, rule", [(-0.005, "saturation"), (0.005, None)])
def test_mos_sink_saturation_edge(window, device, step, rule):
    check, nodes, block, corner = window

    # vdss moves with the drain voltage, so the edge is found where both agree
    edge = nodes["mos_sinks"][device]
    for _ in range(40):
        edge = block.sink(corner, edge)["vdss"] + SINK_MARGIN
    nodes["mos_sinks"][device] = edge + step
    broken = check()
    assert (broken and broken[0]) == rule
    if rule:
        assert device in broken[1]


@pytest.mark.parametrize("step, rule", [(-0.005, "bleeder"), (0.005, None)])
def test_bleeder_edge(window, step, rule):
    check, nodes, block, corner = window

    # vdss moves with the drain voltage, so the edge is found where both agree
    edge = nodes["bleeder_vsd"]
    for _ in range(40):
        edge = block.bleeder(corner, edge)["vdss"] + BLEEDER_MARGIN
    nodes["bleeder_vsd"] = edge + step
    nodes["collector"] = corner.vdd - nodes["bleeder_vsd"]
    broken = check()
    assert (broken and broken[0]) == rule


@pytest.mark.parametrize("vce, rule", [(VCE_MAX + STEP_V, "breakdown"), (VCE_MAX - STEP_V, None)])
def test_power_up_breakdown_edge(window, vce, rule):
    check, nodes, _, _ = window
    nodes["vce"]["Q1 at power-up"] = vce
    broken = check()
    assert (broken and broken[0]) == rule
    if rule:
        assert "power-up" in broken[1]


# ----------------------------------------------------------------------------
# Followers at power-up
# ----------------------------------------------------------------------------

@pytest.fixture
def power_up(committed, monkeypatch):
    """The committed sizing held at slow_hot_high alone, with Q3's operating VCE set by a test."""
    problem, sizing = committed
    corner = next(c for c in problem.corners if c.name == "slow_hot_high")
    single = dataclasses.replace(problem, corners=[corner], crossings=[])
    block = single.block(sizing)
    nodes = copy.deepcopy(block.nodes(corner))
    monkeypatch.setattr(block, "nodes", lambda at: nodes)
    data = problem.table.data["mismatch"]
    excess = search.follower_power_up(block, corner, data, 3.0) - nodes["vce"]["Q3"]
    return single, block, corner, nodes, excess


def test_follower_power_up_adds_the_split_to_the_operating_vce(power_up):
    _, block, corner, nodes, excess = power_up
    assert excess > 0
    data = block.table.data["mismatch"]
    assert search.follower_power_up(block, corner, data, 0.0) == pytest.approx(nodes["vce"]["Q3"])


@pytest.mark.parametrize("step, rule", [(STEP_V, "breakdown"), (-STEP_V, None)])
def test_follower_power_up_edge(power_up, step, rule):
    single, block, _, nodes, excess = power_up
    nodes["vce"]["Q3"] = nodes["sinks"]["Q3"] = VCE_MAX - excess + step
    broken = search.broken_window(single, block)
    assert (broken and broken[1]) == rule
    if rule:
        assert "Q3 at power-up" in broken[2]


def test_follower_power_up_without_mismatch_data_fails(power_up):
    single, block, _, _, _ = power_up
    table = copy.copy(single.table)
    table.data = {key: value for key, value in single.table.data.items() if key != "mismatch"}
    with pytest.raises(design.DesignError, match="mismatch data"):
        search.broken_window(dataclasses.replace(single, table=table), block)


def test_side_ballast_divides_the_split(power_up, monkeypatch):
    _, block, corner, _, _ = power_up
    data = block.table.data["mismatch"]
    bare = matching.npn_sigma(data, 1) / math.sqrt(2)
    resistance = block.resistance
    for gm_rs in (0.0, 1.0, 3.0):
        ohm = gm_rs * relations.thermal_voltage(corner.temp) / (block.currents(corner)["tail"] / 2)
        monkeypatch.setattr(block, "resistance",
                            lambda at, name, length=None: ohm if name == "RS" else resistance(at, name, length))
        assert matching.side_split_sigma(block, corner, data) == pytest.approx(bare / (1.0 + gm_rs))


def test_side_split_of_garbled_data_fails(power_up):
    _, block, corner, _, _ = power_up
    data = copy.deepcopy(block.table.data["mismatch"])
    data["npn"]["1"]["sigma"] = float("nan")
    with pytest.raises(matching.MatchingError):
        matching.side_split_sigma(block, corner, data)


# (device, model, length) of one device of each kind, and its kind's rating
RATED = [("MP1", "sg13_hv_pmos", 0.5, 3.3), ("MN7", "sg13_hv_nmos", 2.0, 3.3),
         ("MNB", "sg13_lv_nmos", 0.13, 1.65), ("MPC", "sg13_lv_pmos", 0.13, 1.65)]


@pytest.mark.parametrize("device, model, length, rating", RATED)
@pytest.mark.parametrize("terminal", ["VGS", "VDS"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("step, rule", [(STEP_V, "rating"), (-STEP_V, None)])
def test_mos_rating_edge(window, device, model, length, rating, terminal, sign, step, rule):
    check, nodes, _, _ = window
    voltage = sign * (rating + step)
    nodes["mos"][device] = (model, length, voltage, 0.1) if terminal == "VGS" else (model, length, 0.1, voltage)
    broken = check()
    assert (broken and broken[0]) == rule
    if rule:
        assert device in broken[1] and terminal in broken[1]


@pytest.mark.parametrize("device, model, rated", [("MP1", "sg13_hv_pmos", 0.5), ("MN7", "sg13_hv_nmos", 0.6)])
@pytest.mark.parametrize("step, rule", [(-0.01, "rating"), (0.0, None)])
def test_mos_length_rating_edge(window, device, model, rated, step, rule):
    check, nodes, _, _ = window
    _, _, vgs, vds = nodes["mos"][device]
    nodes["mos"][device] = (model, rated + step, vgs, vds)
    broken = check()
    assert (broken and broken[0]) == rule
    if rule:
        assert device in broken[1] and "long" in broken[1]


def test_committed_mos_voltages_are_read_per_device(window):
    _, nodes, _, corner = window
    mos = nodes["mos"]
    assert mos["MPSU"][2] == pytest.approx(-corner.vdd)
    assert mos["MP1"][3] == pytest.approx(nodes["collector"] - corner.vdd)
    assert mos["MN7"][3] == pytest.approx(nodes["tail"])
    assert mos["MNB"][3] == pytest.approx(nodes["vbb"]) and mos["MNW"][3] == pytest.approx(nodes["vbw"])


# Devices that the window reads through their twin in the other half
TWINS = {"MP2": "MP1", "MN6": "MN5"}


def test_window_reads_every_mos_device_of_the_block(window):
    _, nodes, _, _ = window
    table = (CASES / "readout_amp_connectivity.txt").read_text().splitlines()
    devices_of_block = {words[1][1:] for words in map(str.split, table)
                        if len(words) > 2 and words[2].startswith("sg13_")}
    assert devices_of_block
    read = {TWINS.get(name, name) for name in devices_of_block}
    assert read == set(nodes["mos"])


def test_unknown_mos_model_fails(window):
    check, nodes, _, _ = window
    _, length, vgs, vds = nodes["mos"]["MN7"]
    nodes["mos"]["MN7"] = ("nokit_nmos", length, vgs, vds)
    with pytest.raises(design.DesignError, match="nokit_nmos"):
        check()


# ----------------------------------------------------------------------------
# Bias strings
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def strings(committed):
    problem, sizing = committed
    chosen = search.choose_strings(problem, dataclasses.replace(sizing))
    return problem, chosen, problem.block(chosen)


def tail_room(problem, block, corner):
    window = problem.targets["window"]
    nodes = block.nodes(corner)
    spread = window["node_sigmas"] * matching.tail_sigma(block, corner, problem.table.data["mismatch"])
    return nodes["tail"] - block.sink(corner, nodes["tail"])["vdss"] - window["sink_vds_margin_v"] - spread


def side_gap(problem, block, corner):
    nodes = block.nodes(corner)
    return (nodes["base"] - nodes["vbw"]) / relations.thermal_voltage(corner.temp) - problem.targets["window"]["side_gap_vt"]


def test_base_string_leaves_the_tail_its_room_at_the_tightest_corner(strings):
    problem, _, block = strings
    rooms = [tail_room(problem, block, corner) for corner in problem.corners]
    assert min(rooms) == pytest.approx(0.0, abs=1e-3)
    assert all(room > -1e-3 for room in rooms)


def test_side_string_keeps_the_gap_at_the_tightest_corner(strings):
    problem, _, block = strings
    gaps = [side_gap(problem, block, corner) for corner in problem.corners]
    assert min(gaps) == pytest.approx(0.0, abs=0.02)
    assert all(gap > -0.02 for gap in gaps)


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_base_string_length_moves_the_tail_room(strings, factor):
    problem, chosen, block = strings
    other = problem.block(dataclasses.replace(chosen, base_bias_um=chosen.base_bias_um * factor))
    worst = min(problem.corners, key=lambda corner: tail_room(problem, block, corner))
    moved = tail_room(problem, other, worst)
    assert (moved > 0) == (factor < 1)


def test_committed_strings_are_the_chosen_ones(committed, strings):
    _, sizing = committed
    _, chosen, _ = strings
    assert chosen.base_bias_um == pytest.approx(sizing.base_bias_um, abs=0.02)
    assert chosen.side_bias_um == pytest.approx(sizing.side_bias_um, abs=0.02)


def test_strings_need_the_mismatch_data(committed):
    problem, sizing = committed
    table = design.Table({key: value for key, value in problem.table.data.items() if key != "mismatch"})
    with pytest.raises(design.DesignError, match="mismatch"):
        search.choose_strings(dataclasses.replace(problem, table=table), dataclasses.replace(sizing))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_chosen_combinations_are_feasible_alone(alone):
    for combination, (_, _, reason) in alone.items():
        assert reason is None, f"{combination}: {reason}"
    assert alone[LOW_CURRENT][1] < alone[HIGH_CURRENT][1]


@pytest.mark.parametrize("combinations", [[LOW_CURRENT, HIGH_CURRENT], [HIGH_CURRENT, LOW_CURRENT]])
def test_least_current_is_chosen_in_either_order(problem, alone, combinations):
    found = search.search(dataclasses.replace(reachable(problem), combinations=combinations))
    assert alone[LOW_CURRENT][0] is not None
    assert found == alone[LOW_CURRENT][0]


@pytest.mark.parametrize("scores", [(-3.0, -1.0), (-1.0, -3.0)])
def test_rejection_keeps_the_better_score(scores):
    rejection = search.Rejection()
    for number, score in enumerate(scores):
        rejection.note("gain", f"corner{number}", f"score {score:g}", 1e-3, score)
    error = rejection.error()
    assert error.constraint == "gain"
    assert error.detail == "score -1"


@pytest.mark.parametrize("currents", [(1.2e-3, 1.1e-3), (1.1e-3, 1.2e-3)])
def test_rejection_keeps_the_lower_current_on_equal_scores(currents):
    rejection = search.Rejection()
    for current in currents:
        rejection.note("power", "typical", f"{current * 1e3:g} mA", current, -4.1)
    assert rejection.error().detail == "1.1 mA"


def test_rejection_keeps_the_further_stage():
    rejection = search.Rejection()
    rejection.note("input_match", "typical", "match", 1e-3, -20.0)
    rejection.note("power", "typical", "power", 1e-3, 0.0)
    assert rejection.error().constraint == "input_match"


@pytest.mark.parametrize("order", [
    pytest.param(("fast_cold_high", "slow_hot_low"), id="worst first"),
    pytest.param(("slow_hot_low", "fast_cold_high"), id="worst last"),
])
def test_unmet_match_names_the_worst_corner(committed, monkeypatch, order):
    problem, sizing = committed
    figures = {"slow_hot_low": -3.0, "fast_cold_high": -1.0}
    corners = [next(c for c in problem.corners if c.name == name) for name in order]
    monkeypatch.setattr(design.Block, "s11_db", lambda self, corner, frequencies, elements=None: figures[corner.name])
    narrowed = dataclasses.replace(problem, corners=corners)
    _, worst = search.choose_feedback_capacitor(narrowed, dataclasses.replace(sizing))
    assert worst == (-1.0, "fast_cold_high")


# ----------------------------------------------------------------------------
# Bleeder length
# ----------------------------------------------------------------------------

def with_lengths(problem, lengths):
    fixed = copy.deepcopy(problem.fixed)
    fixed["readout_amp"]["MP"]["lengths_um"] = lengths
    return dataclasses.replace(problem, fixed=fixed)


@pytest.mark.parametrize("lengths", [[0.5, 1.0], [1.0, 0.5]])
def test_bleeder_lengths_come_sorted(problem, lengths):
    assert search.bleeder_lengths(with_lengths(problem, lengths)) == [0.5, 1.0]


@pytest.mark.parametrize("lengths, words", [
    ([0.49, 1.0], "shorter than sg13_hv_pmos is rated"),
    ([0.6], "holds no sg13_hv_pmos copy of 0.6 um"),
    ([], "no list of lengths_um"),
    ("0.5", "no list of lengths_um"),
    ([True], "no list of lengths_um"),
])
def test_bad_bleeder_lengths_are_refused(problem, lengths, words):
    with pytest.raises(design.DesignError, match=words):
        search.bleeder_lengths(with_lengths(problem, lengths))


def test_rated_bleeder_length_is_accepted(problem):
    assert search.bleeder_lengths(with_lengths(problem, [0.5])) == [0.5]


def test_shorter_bleeder_carries_more_and_has_lower_output_resistance(problem):
    corner = problem.typical
    short = problem.table.pmos_point(corner, 0.45, 0.5)
    long = problem.table.pmos_point(corner, 0.45, 1.0)
    assert short["accuracy"] > 1.5 * long["accuracy"]
    assert short["gds_per_um"] > long["gds_per_um"] > 0
    assert 0.85 < long["accuracy"] < 1.1


def test_missing_bleeder_length_in_the_table_is_refused(problem):
    with pytest.raises(design.DesignError, match="no sg13_hv_pmos copy of 0.6 um"):
        problem.table.pmos_point(problem.typical, 0.45, 0.6)


def test_bleeder_output_resistance_lies_beside_ra(committed):
    problem, sizing = committed
    corner = problem.typical
    small = problem.block(sizing).small_signal(corner)
    assert small["collector_load"] == pytest.approx(1.0 / (1.0 / small["collector_ohm"] + 1.0 / small["bleeder_ohm"]))
    alone = problem.block(dataclasses.replace(sizing, bleed_ratio=0.0)).small_signal(corner)
    assert alone["collector_load"] == pytest.approx(alone["collector_ohm"])
    assert alone["bleeder_f"] == 0.0


@pytest.mark.parametrize("lengths", [[0.5, 1.0], [1.0, 0.5]])
@pytest.mark.parametrize("better", [0.5, 1.0])
def test_bleeder_length_of_the_higher_edge_is_kept(problem, monkeypatch, lengths, better):
    edges = {better: 2.0e9, 1.5 - better: 1.0e9}
    monkeypatch.setattr(design.Block, "upper_edge", lambda self, corner: edges[self.sizing.bleed_length_um])
    monkeypatch.setattr(search, "finish", lambda problem, sizing, rejection, current: True)
    narrowed = with_lengths(reachable(problem), lengths)
    sizing = design.Sizing(1, 2, 32, 20, 5.0, 0.0, 20.0, 2.0, 0.0, 60.0)
    assert search.evaluate(narrowed, sizing, search.Rejection(), 1e-3)
    assert sizing.bleed_length_um == better


# ----------------------------------------------------------------------------
# Closest point
# ----------------------------------------------------------------------------

@pytest.fixture
def keeper(problem):
    t = copy.deepcopy(problem.targets)
    t["upper_edge"].update(target_hz=1.1e9, margin=0.10)
    t["input_match"].update(target_db=-12.0, margin_db=2.0)
    return search.Closest(dataclasses.replace(problem, targets=t))


@pytest.mark.parametrize("edge_hz, shortfall", [(0.999e9, 1.01), (1.001e9, 0.99)])
def test_edge_shortfall_counts_in_margins(keeper, edge_hz, shortfall):
    assert keeper.edge_shortfall(edge_hz) == pytest.approx(shortfall, abs=1e-9)


@pytest.mark.parametrize("s11_db, shortfall", [(-9.9, 1.05), (-10.1, 0.95)])
def test_match_shortfall_counts_in_margins(keeper, s11_db, shortfall):
    assert keeper.match_shortfall(s11_db) == pytest.approx(shortfall, abs=1e-9)


@pytest.mark.parametrize("section, key", [("upper_edge", "margin"), ("input_match", "margin_db")])
def test_closest_point_needs_positive_margins(problem, section, key):
    t = copy.deepcopy(problem.targets)
    t[section][key] = 0.0
    with pytest.raises(design.DesignError, match="positive margins"):
        search.Closest(dataclasses.replace(problem, targets=t))


def synthetic(best_side, binding):
    """performance() of a stand-in whose larger shortfall is least at one CF side."""
    def performance(self, problem, block, elements, side):
        score = 0.5 + abs(side - best_side) / 10.0
        other = "input_match" if binding == "upper_edge" else "upper_edge"
        return score, {binding: score, other: score - 0.2}, (0.9e9, "slow_hot_low"), (-9.0, "fast_cold_low")
    return performance


@pytest.mark.parametrize("best_side", [2.0, 9.0, 40.0])
@pytest.mark.parametrize("binding, corner", [("upper_edge", "slow_hot_low"), ("input_match", "fast_cold_low")])
def test_offer_sizes_cf_for_the_least_larger_shortfall(committed, keeper, monkeypatch, best_side, binding, corner):
    problem, sizing = committed
    monkeypatch.setattr(search.Closest, "performance", synthetic(best_side, binding))
    keeper.offer(problem, dataclasses.replace(sizing), 1e-3)
    score, _, chosen, shortfall = keeper.best
    assert chosen.feedback_side_um == best_side
    assert score == pytest.approx(0.5)
    assert (shortfall.constraint, shortfall.corner) == (binding, corner)


@pytest.mark.parametrize("order", [(9.0, 20.0), (20.0, 9.0)])
def test_offer_keeps_the_closer_candidate_in_either_order(committed, keeper, monkeypatch, order):
    problem, sizing = committed
    for number, best_side in enumerate(order):
        # each stand-in's best score grows with its best side, so 9 um comes closer
        def performance(self, problem, block, elements, side, best_side=best_side):
            score = best_side / 10.0 + abs(side - best_side) / 10.0
            return score, {"upper_edge": score, "input_match": 0.0}, (0.9e9, f"corner{number}"), (-9.0, "typical")
        monkeypatch.setattr(search.Closest, "performance", performance)
        monkeypatch.setattr(search.rel, "upper_edge", lambda elements: 2.0e9)
        keeper.offer(problem, dataclasses.replace(sizing), 1e-3 * (number + 1))
    assert keeper.best[2].feedback_side_um == 9.0


@pytest.mark.parametrize("currents", [(1.2e-3, 1.1e-3), (1.1e-3, 1.2e-3)])
def test_offer_keeps_the_lower_current_on_equal_scores(committed, keeper, monkeypatch, currents):
    problem, sizing = committed
    monkeypatch.setattr(search.Closest, "performance", synthetic(9.0, "upper_edge"))
    monkeypatch.setattr(search.rel, "upper_edge", lambda elements: 2.0e9)
    for current in currents:
        keeper.offer(problem, dataclasses.replace(sizing), current)
    assert keeper.best[1] == 1.1e-3


def test_unreachable_edge_gives_the_closest_point(problem):
    t = copy.deepcopy(problem.targets)
    t["upper_edge"]["target_hz"], t["input_match"]["target_db"] = 3.0e9, -5.0
    narrowed = dataclasses.replace(problem, targets=t, combinations=SHORT_LIST)
    sizing, shortfall = search.size_search(narrowed)
    assert shortfall.constraint == "upper_edge"
    assert shortfall.corner in {corner.name for corner in problem.corners}
    # the coupling units are sized after the closest point, which moves the edge a little
    worst = min(narrowed.block(sizing).upper_edge(corner) for corner in narrowed.corners)
    named = float(re.match(r"([0-9.]+) GHz against 3 GHz", shortfall.detail)[1]) * 1e9
    assert named == pytest.approx(worst, rel=0.005)


def test_unreachable_gain_is_still_refused_by_the_closest_search(problem):
    t = copy.deepcopy(problem.targets)
    t["gain"]["target_db"] = 30.0
    with pytest.raises(design.Infeasible) as caught:
        search.size_search(dataclasses.replace(problem, targets=t, combinations=SHORT_LIST))
    assert caught.value.constraint not in search.PERFORMANCE


# ----------------------------------------------------------------------------
# Infeasible targets
# ----------------------------------------------------------------------------

def test_unreachable_gain_names_constraint_and_corner(problem):
    t = copy.deepcopy(problem.targets)
    t["gain"]["target_db"] = 30.0
    t["upper_edge"]["target_hz"] = 1e9
    t["power"]["target_mw"] = 4.0
    with pytest.raises(design.Infeasible) as caught:
        search.search(dataclasses.replace(problem, targets=t, combinations=SHORT_LIST))
    error = caught.value
    assert error.constraint in {stage.replace("_bound", "") for stage in search.Rejection.ORDER}
    assert error.corner in {corner.name for corner in problem.corners}
    assert error.constraint in str(error) and error.corner in str(error)


def garble(path):
    path.write_text(TARGETS.read_text().replace("[supply]", "[supply"))


@pytest.mark.parametrize("prepare, reason", [(None, "targets file not found"), (garble, "not valid TOML")])
def test_size_command_refuses_bad_targets(tmp_path, prepare, reason):
    path = tmp_path / "targets.toml"
    if prepare:
        prepare(path)
    output, include = tmp_path / "sizes.json", tmp_path / "bias_prediction.inc"
    code, _, error = run_lynkor(["size", str(path), "--output", str(output), "--include", str(include)], tmp_path)
    assert code != 0
    assert "lynkor size: error:" in error and reason in error
    assert not output.exists() and not include.exists()


# ----------------------------------------------------------------------------
# Relations
# ----------------------------------------------------------------------------

SOURCE_OHM = 50.0
LOAD_OHM   = 50.0
SHUNT_OHM  = 2000.0


@pytest.mark.parametrize("gain", [5.0, 14.5, 40.0])
def test_matched_closed_loop_gain_is_the_open_loop_gain(gain):
    feedback = relations.feedback_for_match(SOURCE_OHM, gain)
    assert relations.closed_loop_gain(gain, feedback, SOURCE_OHM) == pytest.approx(gain, rel=1e-12)


@pytest.mark.parametrize("gain", [5.0, 14.5, 40.0])
@pytest.mark.parametrize("shunt", [500.0, SHUNT_OHM, math.inf])
def test_matched_feedback_gives_the_source_impedance(gain, shunt):
    feedback = relations.feedback_for_match(SOURCE_OHM, gain, shunt)
    assert relations.input_impedance(feedback, gain, shunt) == pytest.approx(SOURCE_OHM, rel=1e-12)


def test_closed_loop_edge_without_feedback_capacitor():
    collector, capacitance, gain = 4862.0, 66e-15, 14.5
    expected = 1.0 / (2 * math.pi * collector * capacitance * (2 + gain) / (2 * (1 + gain)))
    edge = relations.closed_loop_edge(collector, capacitance, gain, 568.5, 0.0)
    assert edge == pytest.approx(expected, rel=1e-12)


# Half circuit with a near-ideal follower and no capacitance of note
GM        = 0.0096
COLLECTOR = 4862.0
FOLLOWER  = 0.0096
TINY_F    = 1e-24


def open_loop(feedback):
    load = relations.parallel(LOAD_OHM, feedback)
    return relations.open_loop_gain(GM, COLLECTOR, relations.follower_gain(load, 1.0 / FOLLOWER))


def elements(feedback, collector_f=TINY_F):
    return {
        "source_ohm": SOURCE_OHM, "load_ohm": LOAD_OHM, "block_f": 1.0,
        "input_f": TINY_F, "input_g": 0.0, "coupling_f": 1.0,
        "base_ohm": SHUNT_OHM, "base_f": TINY_F, "miller_f": TINY_F,
        "gm": GM, "collector_ohm": COLLECTOR, "collector_f": collector_f,
        "follower_gm": FOLLOWER, "follower_g": 0.0, "follower_f": TINY_F,
        "feedback_ohm": feedback, "feedback_f": 0.0, "output_f": TINY_F,
    }


def matched_feedback():
    feedback = 500.0
    for _ in range(20):
        feedback = relations.feedback_for_match(SOURCE_OHM, open_loop(feedback), SHUNT_OHM)
    return feedback


@pytest.mark.parametrize("feedback", [568.5, 1200.0])
def test_half_circuit_reproduces_the_closed_form_gain(feedback):
    sdd21, zin = relations.half_circuit(10e6, elements(feedback))
    gain = open_loop(feedback)
    expected = relations.closed_loop_gain(gain, feedback, SOURCE_OHM, SHUNT_OHM)
    assert relations.db(sdd21) == pytest.approx(relations.db(expected), abs=0.05)
    assert abs(zin) == pytest.approx(relations.input_impedance(feedback, gain, SHUNT_OHM), rel=0.01)


@pytest.mark.parametrize("collector_f", [20e-15, 66e-15, 200e-15])
def test_single_pole_upper_edge_follows_the_closed_loop_relation(collector_f):
    feedback = matched_feedback()
    edge = relations.upper_edge(elements(feedback, collector_f))
    expected = relations.closed_loop_edge(COLLECTOR, collector_f, open_loop(feedback), feedback, 0.0)
    assert edge == pytest.approx(expected, rel=0.03)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def test_wiring_means_over_the_halves():
    assert wiring.wiring(WIRING.read_text()) == {"collector": 13.0, "base": 6.0, "input": 32.0, "output": 21.5,
                                                 "tail": 8.0}


def test_wiring_adds_the_parts_of_split_nets():
    assert wiring.wiring(WIRING_RC.read_text()) == {"collector": 6.5, "base": 4.0, "input": 10.0, "output": 6.0,
                                                    "tail": 3.0}


@pytest.mark.parametrize("parasitics", ["c", "rc"])
def test_wiring_command_records_the_extraction_kind(tmp_path, parasitics):
    output = tmp_path / "wiring.json"
    code, _, error = run_lynkor([str(WIRING_RC), str(output), "--parasitics", parasitics], tmp_path,
                               module="lynkor.wiring")
    assert code == 0, error
    document = json.loads(output.read_text())
    assert document["parasitics"] == parasitics
    assert document["nodes"]["collector"] == 6.5


@pytest.mark.parametrize("arguments", [[], ["--parasitics", "lc"]])
def test_wiring_command_refuses_an_unknown_extraction_kind(tmp_path, arguments):
    output = tmp_path / "wiring.json"
    code, _, error = run_lynkor([str(WIRING_RC), str(output), *arguments], tmp_path, module="lynkor.wiring")
    assert code != 0
    assert "--parasitics" in error
    assert not output.exists()


@pytest.mark.parametrize("fault, words", [
    (lambda text: text.replace("C4 b2 VSS 7f", "C4 b2 VSS"), "unparsed capacitor line"),
    (lambda text: text.replace("C4 b2 VSS 7f", "C4 b2 VSS 7 f"), "unparsed capacitor line"),
    (lambda text: text.replace("C4 b2 VSS 7f", "C4 b2 VSS seven"), "is not a number"),
    (lambda text: text.replace("C10 tail VSS 8e-15\n", ""), "no wiring capacitance on tail"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("C")), "no wiring capacitor"),
])
def test_faulty_extraction_is_refused(fault, words):
    text = fault(WIRING.read_text())
    assert text != WIRING.read_text()
    with pytest.raises(wiring.WiringError, match=words):
        wiring.wiring(text, "case")


def test_wiring_command_refuses_a_missing_netlist(tmp_path):
    output = tmp_path / "wiring.json"
    code, _, error = run_lynkor([str(tmp_path / "MISSING.spice"), str(output), "--parasitics", "rc"], tmp_path,
                               module="lynkor.wiring")
    assert code != 0
    assert "wiring: error:" in error and "not found" in error
    assert not output.exists()


# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------

def test_parse_names_a_missing_figure():
    figures = {name: 1.0 for step in range(len(devices.TEMPERATURES)) for name in devices.expected_names(step)}
    absent = devices.expected_names(1)[7]
    del figures[absent]
    with pytest.raises(devices.DeviceError) as caught:
        devices.parse(figures, "typ")
    assert absent in str(caught.value)


def test_pmos_lengths_name_a_missing_figure():
    entry = {f"{temp:g}": {"lengths": {}} for temp in devices.TEMPERATURES}
    figures = {f"t{step}_pmos{name}_{quantity}": 1e-6 for step in range(len(devices.TEMPERATURES))
               for name, _, _ in devices.pmos_copies() for quantity in ("id", "vdss", "cdrain", "gds")}
    devices.parse_pmos_lengths(dict(figures), "typ", entry)
    assert set(entry["27"]["lengths"]) == {f"{length:g}" for length in devices.PMOS_LENGTHS_UM}
    absent = "t2_pmosl0d1_gds"
    del figures[absent]
    with pytest.raises(devices.DeviceError) as caught:
        devices.parse_pmos_lengths(figures, "typ", entry)
    assert absent in str(caught.value)


@pytest.mark.parametrize("value", [0.0, -1e-7, float("nan")])
def test_pmos_lengths_refuse_a_garbled_conductance(value):
    entry = {f"{temp:g}": {"lengths": {}} for temp in devices.TEMPERATURES}
    figures = {f"t{step}_pmos{name}_{quantity}": 1e-6 for step in range(len(devices.TEMPERATURES))
               for name, _, _ in devices.pmos_copies() for quantity in ("id", "vdss", "cdrain", "gds")}
    figures["t1_pmosl1d0_gds"] = value
    with pytest.raises(devices.DeviceError, match="PMOS copy of 0.75 um at 27 C"):
        devices.parse_pmos_lengths(figures, "typ", entry)


def test_checksum_refuses_a_missing_kit(tmp_path):
    with pytest.raises(devices.DeviceError, match="is missing"):
        devices.checksum(pdk_root=tmp_path / "nokit")


def test_mim_coefficients_from_two_plates():
    area, perimeter = 1.5e-15, 0.09e-15
    values = [area * side * side + perimeter * 4 * side for _, side, _ in devices.CMIM_PAIR]
    found = devices.mim_coefficients(values)
    assert found["f_per_um2"] == pytest.approx(area, rel=1e-9)
    assert found["f_per_um"] == pytest.approx(perimeter, rel=1e-9)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_takes_each_model_from_its_own_process(problem):
    crossing = design.corner_of(CROSSING, "test")
    assert crossing.crossing and crossing.process == "wcs"
    assert (crossing.model("mos"), crossing.model("res"), crossing.model("hbt")) == ("wcs", "bcs", "wcs")
    entries = problem.table.process(crossing)
    processes = problem.table.data["processes"]
    assert entries["npn"] is processes["wcs"]["npn"]
    assert entries["nmos"] is processes["wcs"]["nmos"]
    assert entries["rppd"] is processes["bcs"]["rppd"]
    assert entries["cmim"] is processes["bcs"]["cmim"]


def test_pure_corner_is_no_crossing(problem):
    corner = design.corner_of({**CROSSING, "res": "wcs", "cap": "wcs"}, "test")
    assert not corner.crossing
    assert problem.table.process(corner) is problem.table.data["processes"]["wcs"]


@pytest.mark.parametrize("change, words", [
    ({"res": "nokit"}, "unknown res corner"),
    ({"process": "xx"}, "unknown process"),
    ({"vdd": float("nan")}, "needs a number for vdd"),
    ({"temp": True}, "needs a number for temp"),
    ({"name": ""}, "has no name"),
])
def test_garbled_corner_is_refused(change, words):
    with pytest.raises(design.DesignError, match=words):
        design.corner_of({**CROSSING, **change}, "test")


def test_project_corner_named_twice_is_refused(tmp_path, problem):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "typical"\nprocess = "tt"\nvdd = 2.0\ntemp = 27\n')
    with pytest.raises(design.DesignError, match="typical is named twice"):
        design.load_project_corners(config, problem.corners)


def test_sizing_holds_the_project_corner_and_the_window_crossing(problem):
    names = [corner.name for corner in problem.corners]
    assert "rcbest_slow_cold_high" in names
    assert [corner.name for corner in problem.crossings] == ["rcbest_slow_hot_low"]
    assert [corner.name for corner in problem.window_corners] == names + ["rcbest_slow_hot_low"]


@pytest.mark.parametrize("text", ['crossing = "rcbest"\n', 'crossing = [1, 2]\n'])
def test_garbled_crossing_list_is_refused(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text + TARGETS.read_text().split("[[crossing]]")[0])
    with pytest.raises(targets.TargetsError, match="crossing must be an array"):
        targets.load(path)


# ----------------------------------------------------------------------------
# Node spreads
# ----------------------------------------------------------------------------

def test_collector_spread_by_hand(committed):
    problem, sizing = committed
    block = problem.block(sizing)
    corner = problem.typical
    data = problem.table.data["mismatch"]
    i, n = block.currents(corner), block.nodes(corner)
    ra = block.collector_ohm(corner)

    # the pair's split alone: two instances a side, each of the kit's spread
    per_instance = sum(data["npn"][str(nx)]["sigma"] for nx in matching.NPN_NX) / len(matching.NPN_NX)
    split = i["pair"] * ra * per_instance / math.sqrt(2) / math.sqrt(2)
    found = matching.collector_sigma(block, corner, data)
    assert split < found < 1.5 * split
    assert found < (corner.vdd - n["collector"])


def test_node_spreads_cover_every_bleeder_and_sink(committed):
    problem, sizing = committed
    block = problem.block(sizing)
    spreads = matching.node_sigmas(block, problem.typical, problem.table.data["mismatch"])
    assert set(spreads) == {"MP1"} | set(block.nodes(problem.typical)["mos_sinks"])
    assert all(0 < value < 0.2 for value in spreads.values())


def test_node_spreads_refuse_missing_mismatch_data(committed):
    problem, sizing = committed
    with pytest.raises(matching.MatchingError):
        matching.node_sigmas(problem.block(sizing), problem.typical, {"npn": {}})


# ----------------------------------------------------------------------------
# Room in sigmas
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.02, 0.04), (0.04, 0.02)])
def test_least_room_names_the_device_and_corner(committed, monkeypatch, order):
    problem, sizing = committed
    block = problem.block(sizing)
    narrowed = dataclasses.replace(problem, corners=[problem.typical], crossings=[])
    monkeypatch.setattr(matching, "node_sigmas", lambda block, corner, data: {
        "MP1": order[0], "MN5": order[1], "MN7": 1.0, "MNB": 1.0, "MNW": 1.0})
    nodes = block.nodes(problem.typical)
    window = problem.targets["window"]
    bleeder = (nodes["bleeder_vsd"] - block.bleeder(problem.typical, nodes["bleeder_vsd"])["vdss"]
               - window["bleeder_margin_v"]) / order[0]
    sink = (nodes["output"] - block.sink(problem.typical, nodes["output"])["vdss"]
            - window["sink_vds_margin_v"]) / order[1]
    sigmas, device, corner = search.least_room(narrowed, block, ("MP1", "MN5"))
    assert corner == "typical"
    assert (sigmas, device) == pytest.approx(min((bleeder, "MP1"), (sink, "MN5")))


def test_least_room_refuses_a_table_without_mismatch_data(committed):
    problem, sizing = committed
    table = design.Table({**problem.table.data, "mismatch": None})
    table.data.pop("mismatch")
    with pytest.raises(design.DesignError, match="no mismatch data"):
        search.least_room(dataclasses.replace(problem, table=table), problem.block(sizing))


@pytest.mark.xfail(strict=True, reason="listed miss: the committed sizing keeps MN5 0.34 sigma of its node's spread "
                   "above saturation at rcbest_slow_hot_low, not the three that the targets ask; the bleeder at "
                   "-40 C and the follower sinks at 125 C and 1.8 V share one collector level (design review, "
                   "Section 8, W1)")
def test_committed_window_keeps_its_sigmas(committed):
    problem, sizing = committed
    sigmas, device, corner = search.least_room(problem, problem.block(sizing))
    assert sigmas >= problem.targets["window"]["node_sigmas"], f"{device} {sigmas:.2f} sigma at {corner}"


# ----------------------------------------------------------------------------
# Rows of the project
# ----------------------------------------------------------------------------

def test_mismatch_rows_hold_the_extreme_corners():
    config = tomllib.loads((ROOT / "signoff" / "readout_amp.toml").read_text())
    corners = {entry["name"]: entry for entry in config["corner"]}
    assert corners["rcbest_slow_cold_high"] == {"name": "rcbest_slow_cold_high", "process": "ss", "res": "bcs",
                                                "cap": "bcs", "hbt": "wcs", "vdd": 2.2, "temp": -40}
    rows = {spec["name"]: spec for spec in config["spec"] if "samples" in spec}
    wanted = {"gain_mismatch_slow_cold_high": ("ac.gain_db", "slow_cold_high"),
              "gain_mismatch_rcbest_slow_cold_high": ("ac.gain_db", "rcbest_slow_cold_high"),
              "gain_mismatch_slow_hot_low": ("ac.gain_db", "slow_hot_low"),
              "power_mismatch_fast_hot_high": ("op.power_mw", "fast_hot_high")}
    for name, (figure, corner) in wanted.items():
        row = rows[name]
        assert (row["figure"], row["corners"], row["samples"]) == (figure, [corner], 30)
        if figure == "ac.gain_db":
            assert (row["min"], row["max"]) == (18.5, 21.5)
        else:
            assert row["max"] == 4.0
    row = rows["startup_breakdown_mismatch"]
    assert (row["figure"], row["corners"], row["samples"], row["max"]) == (
        "startup.vce_max_v", ["slow_hot_high", "fast_hot_high"], 30, 1.6)
