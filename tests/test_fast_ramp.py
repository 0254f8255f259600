# ----------------------------------------------------------------------------
# test_fast_ramp.py   power-up stress under a ramp of 0.2 us
# ----------------------------------------------------------------------------

import pytest

from bench_support import BENCH, netlist_schematic, ngspice
from lynkor import devices

BREAKDOWN_LIMIT = 1.6
RAMP_LINE       = "pwl(0 {vdd*(1 - powerup)} 1u {vdd})"
FAST_RAMP_LINE  = "pwl(0 {vdd*(1 - powerup)} 0.2u {vdd})"

# The design review's fast-ramp case ran the stress bench with the supply
# rising in 0.2 us and the fixture's 1 uF blocks. Its worst corner was ss
# with every part at wcs, 2.2 V and -40 C.
CORNER = ("wcs", 2.2, -40)


@pytest.fixture(scope="module")
def fast_bench(tmp_path_factory):
    text = (BENCH / "stress.sp").read_text()
    assert text.count(RAMP_LINE) == 1
    path = tmp_path_factory.mktemp("bench") / "stress.sp"
    path.write_text(text.replace(RAMP_LINE, FAST_RAMP_LINE))
    return path


def test_fast_ramp_keeps_every_npn_under_the_limit(fast_bench, tmp_path):
    netlist = netlist_schematic(tmp_path / "readout_amp.spice")
    process, vdd, temp = CORNER
    deck = ngspice.compose(fast_bench, netlist, vdd=vdd, temp=temp, corner=devices.PROCESSES[process])
    post = "python3 bench/measure.py stress"
    vce = ngspice.run(deck, tmp_path / "run", ["vce_max_v"], post=post, timeout=600)["vce_max_v"]
    assert vce <= BREAKDOWN_LIMIT, f"largest VCE {vce:.3f} V under a 0.2 us ramp"
