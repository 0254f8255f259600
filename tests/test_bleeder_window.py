# ----------------------------------------------------------------------------
# test_bleeder_window.py   crossings, node spreads and the bleed choice
# ----------------------------------------------------------------------------

import copy
import dataclasses
import math

import pytest

from bench_support import ROOT
from lynkor import design, devices, matching, search, size, targets

TARGETS = ROOT / "design" / "readout_amp" / "targets.toml"
SIZES   = ROOT / "design" / "readout_amp" / "sizes.json"

CROSSING = {"name": "cross", "process": "ss", "res": "bcs", "cap": "bcs", "hbt": "wcs", "vdd": 2.2, "temp": -40}


def quiet(line):
    pass


@pytest.fixture(scope="module")
def problem():
    devices.load_or_build(ROOT / size.CACHE, log=quiet)
    return size.problem_for(TARGETS, ROOT, log=quiet)[0]


@pytest.fixture(scope="module")
def committed(problem):
    return size.committed(SIZES, TARGETS, ROOT)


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
    import tomllib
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
