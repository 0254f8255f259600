# ----------------------------------------------------------------------------
# test_tail_spread.py   tail room over mismatch against lynkor
# ----------------------------------------------------------------------------

import statistics

import pytest

from bench_support import CASES, ROOT, netlist_schematic, ngspice
from lynkor import matching, size

SIZES   = ROOT / "design" / "readout_amp" / "sizes.json"
TARGETS = ROOT / "design" / "readout_amp" / "targets.toml"
DECK    = CASES / "tail_room.sp"

# slow_hot_low with the kit's mismatch sections of the slow corner
CORNER   = "slow_hot_low"
MODELS   = ngspice.Corner("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch")
SEEDS    = range(1, 31)
MEAN_V   = 0.02
SIGMA    = (0.65, 1.5)


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    netlist = netlist_schematic(tmp_path_factory.mktemp("netlist") / "readout_amp.spice")
    problem, sizing = size.committed(SIZES, TARGETS, ROOT)
    corner = next(corner for corner in problem.corners if corner.name == CORNER)
    rooms = []
    for seed in SEEDS:
        deck = ngspice.compose(DECK, netlist, vdd=corner.vdd, temp=corner.temp, corner=MODELS)
        title, _, body = deck.partition("\n")
        figures = ngspice.run(f"{title}\n.option seed={seed}\n{body}", tmp_path_factory.mktemp(f"seed{seed}"),
                              ["tail_v", "vdss_v"], timeout=120)
        rooms.append(figures["tail_v"] - figures["vdss_v"])
    block = problem.block(sizing)
    nodes = block.nodes(corner)
    predicted = nodes["tail"] - block.sink(corner, nodes["tail"])["vdss"]
    return rooms, predicted, matching.tail_sigma(block, corner, problem.table.data["mismatch"])


def test_samples_differ(samples):
    rooms, _, _ = samples
    assert len(set(round(room, 6) for room in rooms)) == len(rooms)


def test_tail_room_mean_matches_the_prediction(samples):
    rooms, predicted, _ = samples
    assert statistics.fmean(rooms) == pytest.approx(predicted, abs=MEAN_V)


def test_tail_spread_matches_the_prediction(samples):
    rooms, _, sigma = samples
    ratio = statistics.stdev(rooms) / sigma
    assert SIGMA[0] < ratio < SIGMA[1], f"simulated {statistics.stdev(rooms) * 1e3:.1f} mV, predicted {sigma * 1e3:.1f} mV"
