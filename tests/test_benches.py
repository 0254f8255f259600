# ----------------------------------------------------------------------------
# test_benches.py   bench decks and measure.py on stand-in circuits
# ----------------------------------------------------------------------------

import math

import pytest

from bench_support import CASES, STRESS_STANDIN, run_bench
from lynkor import ratings

UPPER_EDGE_LIMIT  = 1.0e9
INPUT_MATCH_LIMIT = -10.0
BREAKDOWN_LIMIT   = 1.6
HV_RATING         = ratings.mos_rating("sg13_hv_nmos").vgs_v

AC_FIGURES = ["gain_db", "upper_edge_hz", "s11_worst_db", "peaking_db", "lower_edge_hz"]

# ----------------------------------------------------------------------------
# op and ac
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ac_standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return run_bench("ac", CASES / "standin_ac.spice", folder, figures=AC_FIGURES)


def test_power_of_the_standin(tmp_path):
    figures = run_bench("op", CASES / "standin_ac.spice", tmp_path, figures=["power_mw"])
    assert figures["power_mw"] == pytest.approx(2.0, abs=1e-4)


def test_rc_edge_reads_below_the_upper_edge_limit(ac_standin):
    assert ac_standin["upper_edge_hz"] < UPPER_EDGE_LIMIT
    assert ac_standin["upper_edge_hz"] == pytest.approx(0.99e9, rel=0.01)


def test_termination_reads_above_the_input_match_limit(ac_standin):
    assert ac_standin["s11_worst_db"] > INPUT_MATCH_LIMIT
    assert ac_standin["s11_worst_db"] == pytest.approx(-9.9, abs=0.05)


def test_gain_and_flatness_of_the_standin(ac_standin):
    # The stand-in buffers its differential input at unity gain, so Sdd21 is
    # twice the share of the EMF that reaches Zd.
    assert ac_standin["gain_db"] == pytest.approx(20 * math.log10(2 * 194.07 / (194.07 + 100)), abs=0.01)
    assert ac_standin["peaking_db"] == pytest.approx(0.0, abs=0.01)
    assert 1e3 < ac_standin["lower_edge_hz"] < 20e3


# ----------------------------------------------------------------------------
# stress
# ----------------------------------------------------------------------------

STRESS_FIGURES = ["vce_max_v", "vgs_hv_nmos_max_v", "vds_hv_nmos_max_v", "vgs_hv_pmos_max_v", "vds_hv_pmos_max_v"]
POWERUP_BLOCKS = {"1 nF": 1e-9, "100 nF": 100e-9, "1 uF": 1e-6}


def stress(folder, **changes):
    return run_bench("stress", CASES / "standin_stress.spice", folder, params=STRESS_STANDIN | changes,
                     figures=STRESS_FIGURES)


def test_device_at_1v61_reads_above_the_breakdown_limit(tmp_path):
    figures = stress(tmp_path, vce_first=1.61, vce_last=1.55)
    assert figures["vce_max_v"] > BREAKDOWN_LIMIT
    assert figures["vce_max_v"] == pytest.approx(1.61, abs=5e-3)


@pytest.mark.parametrize("first, last, device", [(1.55, 1.41, "xq1a"), (1.41, 1.55, "xbias_xqa")])
def test_vce_max_takes_the_larger_of_first_and_last(tmp_path, first, last, device):
    figures = stress(tmp_path, vce_first=first, vce_last=last)
    assert figures["vce_max_v"] == pytest.approx(max(first, last), abs=5e-3)
    assert f"largest VCE is on {device} " in (tmp_path / "post.log").read_text()


@pytest.mark.parametrize("block", list(POWERUP_BLOCKS))
def test_vce_of_each_power_up_run_is_read(tmp_path, block):
    figures = stress(tmp_path, vce_powerup=1.62, powerup_block=POWERUP_BLOCKS[block])
    assert figures["vce_max_v"] == pytest.approx(1.62, abs=1e-4)
    assert f"largest VCE is on xq4 in the {block} power-up run" in (tmp_path / "post.log").read_text()


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("gate", [3.31, 3.29])
def test_mos_gate_reads_against_the_hv_rating(tmp_path, kind, gate):
    # VBN is the gate and drain of XMND, and VBP those of XMPB, so VGS and
    # VDS both reach the set voltage.
    figures = stress(tmp_path, **{f"vgs_{kind}": gate})
    for quantity in ("vgs", "vds"):
        assert figures[f"{quantity}_hv_{kind}_max_v"] == pytest.approx(gate, abs=1e-4)
        assert (figures[f"{quantity}_hv_{kind}_max_v"] > HV_RATING) == (gate > HV_RATING)
