# ----------------------------------------------------------------------------
# test_fast_ramp.py   power-up stress under a ramp of 0.2 us
# ----------------------------------------------------------------------------

import pytest

from bench_support import BENCH, copy_bench, load_measure, netlist_schematic, ngspice
from lynkor import devices

BREAKDOWN_LIMIT = 1.6
RAMP_LINE       = "pwl(0 {vdd*(1 - powerup)} 1u {vdd})"
FAST_RAMP_LINE  = "pwl(0 {vdd*(1 - powerup)} 0.2u {vdd})"

# The design review's fast-ramp case ran the stress bench with the supply
# rising in 0.2 us and the fixture's 1 uF blocks. Its worst corner was ss
# with every part at wcs, 2.2 V and -40 C.
CORNER = ("wcs", 2.2, -40)

measure = load_measure()


@pytest.fixture(scope="module")
def fast_bench(tmp_path_factory):
    text = (BENCH / "stress.sp").read_text()
    assert text.count(RAMP_LINE) == 1
    return copy_bench("stress", text.replace(RAMP_LINE, FAST_RAMP_LINE), tmp_path_factory.mktemp("bench"))


@pytest.fixture(scope="module")
def fast_run(fast_bench, tmp_path_factory):
    """Run folder and figure of the stress bench under the fast ramp."""
    folder = tmp_path_factory.mktemp("fast")
    netlist = netlist_schematic(folder / "readout_amp.spice")
    process, vdd, temp = CORNER
    deck = ngspice.compose(fast_bench, netlist, vdd=vdd, temp=temp, corner=devices.PROCESSES[process])
    post = "python3 bench/measure.py stress"
    return folder / "run", ngspice.run(deck, folder / "run", ["vce_max_v"], post=post, timeout=600)["vce_max_v"]


def test_fast_ramp_keeps_every_npn_under_the_limit(fast_run):
    _, vce = fast_run
    assert vce <= BREAKDOWN_LIMIT, f"largest VCE {vce:.3f} V under a 0.2 us ramp"


def test_fast_ramp_with_1uf_blocks_keeps_every_npn_under_the_limit(fast_run):
    folder, _ = fast_run
    run = next(run for run, label in measure.STRESS_RUNS.items() if label == "1 uF power-up")
    figures, note = measure.device_figures([folder / f"stress_{run}.txt"], ["1 uF power-up"])
    assert not isinstance(figures["vce_max_v"], measure.Undecided), figures["vce_max_v"]
    assert figures["vce_max_v"] <= BREAKDOWN_LIMIT, note
