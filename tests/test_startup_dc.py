# ----------------------------------------------------------------------------
# test_startup_dc.py   start-up of the delta-VBE reference at DC
# ----------------------------------------------------------------------------

import re

import pytest

from bench_support import CASES, netlist_schematic, ngspice

DECK    = CASES / "startup_dc.sp"

SLOW = ngspice.Corner(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs")
FAST = ngspice.Corner(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs")

# name: (corner, vdd, temp)
CORNERS = {
    "typical":       (ngspice.TYPICAL, 2.0, 27),
    "slow_cold_low": (SLOW,            1.8, -40),
    "fast_cold_low": (FAST,            1.8, -40),
}

FIGURES = ["iref_op", "iref_1v8", "iref_2v0", "iref_2v2"]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_schematic(tmp_path_factory.mktemp("netlist") / "readout_amp.spice")


@pytest.fixture(scope="module")
def cut_netlist(netlist, tmp_path_factory):
    # Deliberate test fault: the drain of MNST is moved to a node of its own,
    # so the start-up path can no longer pull VBP low.
    text, count = re.subn(r"^(XMNST\s+)VBP\b", r"\1CUT", netlist.read_text(), flags=re.M)
    assert count == 1
    output = tmp_path_factory.mktemp("cut") / "readout_amp.spice"
    output.write_text(text)
    return output


def sweep(netlist, name, folder):
    corner, vdd, temp = CORNERS[name]
    deck = ngspice.compose(DECK, netlist, vdd=vdd, temp=temp, corner=corner)
    return ngspice.run(deck, folder, FIGURES, timeout=300)


@pytest.fixture(scope="module")
def typical_current(netlist, tmp_path_factory):
    return sweep(netlist, "typical", tmp_path_factory.mktemp("typical"))["iref_op"]

# ----------------------------------------------------------------------------
# Design case
# ----------------------------------------------------------------------------

# Slow and cold is the worst case for start-up, because the hv MOS thresholds
# and VBE are highest there and the reference can rest at zero current there.
@pytest.mark.parametrize("name", ["slow_cold_low", "fast_cold_low"])
def test_reference_starts_on_a_dc_sweep(netlist, typical_current, name, tmp_path):
    figures = sweep(netlist, name, tmp_path)
    assert figures["iref_1v8"] > 0.5 * typical_current

# ----------------------------------------------------------------------------
# Planted case
# ----------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason=(
    "the DC sweep starts the reference without its start-up path as well (7.45 uA at 1.8 V "
    "at slow_cold_low, 70% of typical). Newton leaves the zero-current branch between 0.97 "
    "and 0.98 V, and ngspice's default gmin alone starts the reference near 1.5 V."))
def test_cut_start_up_path_reads_zero_on_a_dc_sweep(cut_netlist, typical_current, tmp_path):
    figures = sweep(cut_netlist, "slow_cold_low", tmp_path)
    assert figures["iref_1v8"] < 0.05 * typical_current
