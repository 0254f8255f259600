# ----------------------------------------------------------------------------
# test_size_methods.py   lynkor predictions against a second simulation
# ----------------------------------------------------------------------------

import dataclasses
import json
import os
from pathlib import Path

import pytest

from bench_support import BENCH, ROOT, ngspice
from lynkor import design, size, verify

SIZES   = ROOT / "design" / "readout_amp" / "sizes.json"
TARGETS = ROOT / "design" / "readout_amp" / "targets.toml"

SMALL_CF_SIDE_UM = 3.0
REFERENCE        = "1e+07"

GAIN_DB          = 0.3
ZIN_OHM          = 5.0
EDGE             = 0.10
POWER            = 0.03
CURRENT          = 0.03
CURRENT_LOOSE    = 0.10
RESIDUAL         = 0.01

COLD = design.Corner("cold", "typ", 2.0, -40.0)
HOT  = design.Corner("hot", "typ", 2.0, 125.0)

# ----------------------------------------------------------------------------
# Problem, netlists and runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def relations():
    return size.committed(SIZES, TARGETS, ROOT, corrected=False)


@pytest.fixture(scope="module")
def corrected():
    return size.committed(SIZES, TARGETS, ROOT, corrected=True)


def corner_named(problem, name):
    return next(corner for corner in problem.corners if corner.name == name)


def percent(predicted, simulated):
    return 100.0 * (predicted / simulated - 1.0)


@pytest.fixture(scope="module")
def netlister(relations, tmp_path_factory):
    """Annotate and netlist a sizing, with a HOME that holds the .xschem folder xschem needs."""
    problem, _ = relations

    def build(sizing, name):
        with pytest.MonkeyPatch.context() as patch:
            home = os.environ.get("HOME") or str(tmp_path_factory.mktemp("home"))
            patch.setenv("HOME", home)
            Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
            return verify.netlist(verify.cells(sizing, problem.fixed), tmp_path_factory.mktemp(name))

    return build


@pytest.fixture(scope="module")
def committed_netlist(relations, netlister):
    _, sizing = relations
    return netlister(sizing, "committed")


@pytest.fixture(scope="module")
def small_cf_sizing(relations):
    _, sizing = relations
    return dataclasses.replace(sizing, feedback_side_um=SMALL_CF_SIDE_UM)


@pytest.fixture(scope="module")
def small_cf_netlist(small_cf_sizing, netlister):
    return netlister(small_cf_sizing, "small_cf")


@pytest.fixture(scope="module")
def simulated(relations, tmp_path_factory):
    """Verification runs by netlist and corner, each made once in the module."""
    problem, _ = relations
    done = {}

    def run(netlist, corner):
        if (netlist, corner) not in done:
            folder = tmp_path_factory.mktemp(corner.name)
            done[netlist, corner] = verify.simulate(netlist, corner, folder, problem.wiring)
        return done[netlist, corner]

    return run


@pytest.fixture(scope="module")
def fast_hot_high_power(relations, committed_netlist, tmp_path_factory):
    problem, _ = relations
    corner = corner_named(problem, "fast_hot_high")
    deck = ngspice.compose(BENCH / "op.sp", committed_netlist, vdd=corner.vdd, temp=corner.temp,
                           corner=verify.MODELS[corner.process])
    return ngspice.run(deck, tmp_path_factory.mktemp("op"), figures=["power_mw"])["power_mw"]

# ----------------------------------------------------------------------------
# Bias nodes
# ----------------------------------------------------------------------------

NODE_V      = 0.03
NODE_DECK   = ROOT / "tests" / "cases" / "bias_nodes.sp"
NODE_NAMES  = {"vbb_v": "vbb", "vbw_v": "vbw", "base_v": "base", "tail_v": "tail", "collector_v": "collector"}


@pytest.mark.parametrize("name", ["typical", "slow_hot_low", "slow_cold_high", "fast_hot_high"])
def test_relations_predict_the_bias_nodes(corrected, committed_netlist, tmp_path, name):
    problem, sizing = corrected
    corner = corner_named(problem, name)
    nodes = problem.block(sizing).nodes(corner)
    deck = ngspice.compose(NODE_DECK, committed_netlist, vdd=corner.vdd, temp=corner.temp,
                           corner=verify.MODELS[corner.process])
    measured = ngspice.run(deck, tmp_path, figures=list(NODE_NAMES))
    for figure, node in NODE_NAMES.items():
        assert nodes[node] == pytest.approx(measured[figure], abs=NODE_V), \
            f"{node} at {name} predicted {nodes[node]:.3f} V, simulated {measured[figure]:.3f} V"
    gap = (nodes["base"] - nodes["vbw"]) / (measured["base_v"] - measured["vbw_v"])
    assert 0.8 < gap < 1.25


# ----------------------------------------------------------------------------
# Gain and input impedance
# ----------------------------------------------------------------------------

def test_relations_predict_the_gain_at_typical(relations, committed_netlist, simulated):
    problem, sizing = relations
    predicted = problem.block(sizing).small_signal(problem.typical)["sdd21_db"]
    measured = simulated(committed_netlist, problem.typical)["gain_db"]
    assert abs(predicted - measured) <= GAIN_DB, (
        f"Sdd21 predicted {predicted:.3f} dB, simulated {measured:.3f} dB, error {predicted - measured:+.3f} dB")


def test_relations_predict_the_input_resistance_at_typical(relations, committed_netlist, simulated):
    problem, sizing = relations
    predicted = problem.block(sizing).small_signal(problem.typical)["zin"]
    measured = simulated(committed_netlist, problem.typical)["zin"][REFERENCE][0]
    assert abs(predicted - measured) <= ZIN_OHM, (
        f"Zin predicted {predicted:.2f} ohm, simulated {measured:.2f} ohm at 10 MHz, "
        f"error {predicted - measured:+.2f} ohm")

# ----------------------------------------------------------------------------
# Upper edge
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module", params=["committed", "small"])
def edge_case(request, relations, small_cf_sizing, simulated):
    problem, sizing = relations
    if request.param == "committed":
        sizing, netlist = sizing, request.getfixturevalue("committed_netlist")
    else:
        sizing, netlist = small_cf_sizing, request.getfixturevalue("small_cf_netlist")
    block = problem.block(sizing)
    small = block.small_signal(problem.typical)
    return {
        "side_um": sizing.feedback_side_um,
        "cf_ff": small["feedback_f"] * 1e15,
        "half_circuit_hz": block.upper_edge(problem.typical),
        "closed_form_hz": small["edge_relation_hz"],
        "simulated_hz": simulated(netlist, problem.typical)["upper_edge_hz"],
    }


def edge_text(case):
    return (f"CF side {case['side_um']:g} um ({case['cf_ff']:.1f} fF): simulated "
            f"{case['simulated_hz'] / 1e6:.1f} MHz, half circuit {case['half_circuit_hz'] / 1e6:.1f} MHz "
            f"({percent(case['half_circuit_hz'], case['simulated_hz']):+.1f}%), closed form "
            f"{case['closed_form_hz'] / 1e6:.1f} MHz ({percent(case['closed_form_hz'], case['simulated_hz']):+.1f}%)")


def test_half_circuit_predicts_the_upper_edge(edge_case):
    assert edge_case["half_circuit_hz"] == pytest.approx(edge_case["simulated_hz"], rel=EDGE), edge_text(edge_case)


def test_closed_form_predicts_the_upper_edge(edge_case):
    assert edge_case["closed_form_hz"] == pytest.approx(edge_case["simulated_hz"], rel=EDGE), edge_text(edge_case)

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_committed_power_prediction_at_fast_hot_high(fast_hot_high_power):
    predicted = json.loads(SIZES.read_text())["predicted"]["fast_hot_high"]["power_mw"]
    assert predicted == pytest.approx(fast_hot_high_power, rel=POWER), (
        f"power predicted {predicted:.4f} mW, op bench {fast_hot_high_power:.4f} mW, "
        f"error {percent(predicted, fast_hot_high_power):+.2f}%")


def test_relations_alone_hold_the_power_within_a_factor_of_two(relations, fast_hot_high_power):
    problem, sizing = relations
    predicted = problem.block(sizing).power(corner_named(problem, "fast_hot_high")) * 1e3
    assert 0.5 < predicted / fast_hot_high_power < 2.0, (
        f"power predicted {predicted:.4f} mW, op bench {fast_hot_high_power:.4f} mW, "
        f"error {percent(predicted, fast_hot_high_power):+.2f}%")

# ----------------------------------------------------------------------------
# Tail current over temperature
# ----------------------------------------------------------------------------

# The tail correction of the last round is the whole simulated tail error,
# which already holds the reference error, and compute_currents applies it on
# top of the reference correction. The reference error is counted twice.

@pytest.mark.parametrize("corner", [pytest.param(COLD, id="cold"), pytest.param(HOT, id="hot")])
def test_corrected_tail_current_over_temperature(corrected, committed_netlist, simulated, corner):
    problem, sizing = corrected
    predicted = problem.block(sizing).currents(corner)["tail"]
    measured = simulated(committed_netlist, corner)["tail_a"]
    assert predicted == pytest.approx(measured, rel=CURRENT), (
        f"tail at {corner.temp:g} C predicted {predicted * 1e6:.1f} uA, simulated {measured * 1e6:.1f} uA, "
        f"error {percent(predicted, measured):+.2f}%")


@pytest.mark.parametrize("corner", [COLD, HOT], ids=["cold", "hot"])
def test_relations_alone_hold_the_tail_current_over_temperature(relations, committed_netlist, simulated, corner):
    problem, sizing = relations
    block = problem.block(sizing)
    predicted = block.currents(corner)["tail"]
    measured = simulated(committed_netlist, corner)["tail_a"]
    slope = block.currents(HOT)["tail"] / block.currents(COLD)["tail"]
    measured_slope = simulated(committed_netlist, HOT)["tail_a"] / simulated(committed_netlist, COLD)["tail_a"]
    assert predicted == pytest.approx(measured, rel=CURRENT_LOOSE), (
        f"tail at {corner.temp:g} C predicted {predicted * 1e6:.1f} uA, simulated {measured * 1e6:.1f} uA, "
        f"error {percent(predicted, measured):+.2f}%; 125 C over -40 C predicted {slope:.4f}, "
        f"simulated {measured_slope:.4f}")

# ----------------------------------------------------------------------------
# Corrections at the corner they were measured at
# ----------------------------------------------------------------------------

# A correction taken at typical must leave a residual at typical near the
# mirror and beta effects of the new sizing, well inside 1%.
@pytest.mark.parametrize("name", [
    "reference",
    "tail",
    "supply",
])
def test_corrections_hold_at_typical(corrected, relations, committed_netlist, simulated, name):
    problem, sizing = corrected
    predicted = problem.block(sizing).currents(problem.typical)[name]
    alone = relations[0].block(relations[1]).currents(problem.typical)[name]
    measured = simulated(committed_netlist, problem.typical)[f"{name}_a"]
    assert predicted == pytest.approx(measured, rel=RESIDUAL), (
        f"{name} corrected {predicted * 1e6:.2f} uA ({percent(predicted, measured):+.2f}%), relations alone "
        f"{alone * 1e6:.2f} uA ({percent(alone, measured):+.2f}%), simulated {measured * 1e6:.2f} uA")

# ----------------------------------------------------------------------------
# Sense of a change
# ----------------------------------------------------------------------------

def test_gain_falls_from_typical_to_slow_hot_low_in_both(relations, committed_netlist, simulated):
    problem, sizing = relations
    block, slow = problem.block(sizing), corner_named(problem, "slow_hot_low")
    predicted = block.small_signal(slow)["sdd21_db"] - block.small_signal(problem.typical)["sdd21_db"]
    measured = (simulated(committed_netlist, slow)["gain_db"]
                - simulated(committed_netlist, problem.typical)["gain_db"])
    text = f"gain step predicted {predicted:+.3f} dB, simulated {measured:+.3f} dB"
    assert predicted < 0 and measured < 0, text
    assert 0.5 < predicted / measured < 2.0, text


def test_edge_rises_with_a_smaller_feedback_capacitor_in_both(relations, small_cf_sizing, committed_netlist,
                                                              small_cf_netlist, simulated):
    problem, sizing = relations
    typical = problem.typical
    predicted = problem.block(small_cf_sizing).upper_edge(typical) - problem.block(sizing).upper_edge(typical)
    measured = (simulated(small_cf_netlist, typical)["upper_edge_hz"]
                - simulated(committed_netlist, typical)["upper_edge_hz"])
    text = f"edge step predicted {predicted / 1e6:+.1f} MHz, simulated {measured / 1e6:+.1f} MHz"
    assert predicted > 0 and measured > 0, text
    assert 0.5 < predicted / measured < 2.0, text
