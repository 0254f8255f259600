# ----------------------------------------------------------------------------
# test_mismatch_share.py   tests of the mismatch share arithmetic
# ----------------------------------------------------------------------------

import math
import re

import pytest

from bench_support import CASES, connectivity
from lynkor import mismatch_share as share
from lynkor.mismatch_share import Group, ShareError, role

CONNECTIVITY = CASES / "readout_amp_connectivity.txt"

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def netlist_of_connectivity():
    """The connectivity table of the schematic as a two-cell netlist."""
    text = []
    for cell, (ports, rows) in connectivity(CONNECTIVITY.read_text()).items():
        lines = [f"{instance} {' '.join(nets)} {model}" for instance, nets, model in rows]
        text += [f".subckt {cell} {' '.join(ports)}", *lines, ".ends"]
    return "\n".join(text) + "\n"


def named(devices):
    """Instance names of a devices column, with 'QB1 to QB8' spelt out."""
    names = set()
    for part in devices.split(", "):
        match = re.fullmatch(r"(\w*?)(\d+) to (\w*?)(\d+)", part)
        if match:
            names |= {f"{match[1]}{index}" for index in range(int(match[2]), int(match[4]) + 1)}
        else:
            names.add(part)
    return names


def a_share(key, sigma):
    return share.Share(key, key, key, 1, sigma, 20.0 - sigma, 20.0 + sigma, 1.0)


TWO_GROUPS = (
    Group("pair", "pair", "Q1", (role("Q1", "npn13g2", "a1 b1 tail vss"),)),
    Group("load", "load", "RA1", (role("RA1", "rppd", "vcc a1 vss"),)),
)

SMALL = """\
.subckt readout_amp A1 B1 TAIL VCC VSS
XQ1 A1 B1 TAIL VSS npn13G2 Nx=4
XRA1 A1 VCC VSS rppd w=1e-6
+ l=18e-6
.ends
"""

# ----------------------------------------------------------------------------
# Spread and shares
# ----------------------------------------------------------------------------

def test_spread_picks_sigma_lowest_and_highest():
    sigma, low, high = share.spread([20.0, 22.0, 19.0, 21.0])
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert (low, high) == (19.0, 22.0)


def test_spread_of_one_value_fails():
    with pytest.raises(ShareError, match="two values"):
        share.spread([20.0])


@pytest.mark.parametrize("value", [math.nan, math.inf, "20.0", None])
def test_spread_with_a_garbled_figure_fails(value):
    with pytest.raises(ShareError, match="not a finite number"):
        share.spread([20.0, value, 21.0])


def test_share_gives_the_supply_sigma_in_percent():
    samples = [{"gain_db": 20.0, "supply_a": 0.9e-3}, {"gain_db": 21.0, "supply_a": 1.1e-3}]
    result = share.share_of("tail", "tail source", "MN7", 1, samples)
    assert result.supply_sigma_pct == pytest.approx(100 * math.sqrt(0.02e-6) / 1e-3)
    assert (result.gain_low, result.gain_high) == (20.0, 21.0)


@pytest.mark.parametrize("order", [(0.7, 0.2), (0.2, 0.7)])
def test_largest_share_is_named_in_either_order(order):
    shares = [a_share("first", order[0]), a_share("second", order[1])]
    assert share.largest(shares).key == ("first" if order[0] > order[1] else "second")


def test_largest_of_no_share_fails():
    with pytest.raises(ShareError):
        share.largest([])


def test_sum_of_squares():
    root, ratio = share.sum_of_squares([a_share("a", 0.3), a_share("b", 0.4)], a_share("all", 0.5))
    assert root == pytest.approx(0.5)
    assert ratio == pytest.approx(1.0)


def test_sum_of_squares_against_no_spread_fails():
    with pytest.raises(ShareError, match="zero"):
        share.sum_of_squares([a_share("a", 0.3)], a_share("all", 0.0))

# ----------------------------------------------------------------------------
# Groups of the netlist
# ----------------------------------------------------------------------------

def test_groups_cover_the_schematic_as_the_devices_column_says():
    owned = share.assign(share.instances_of(netlist_of_connectivity()))
    for group in share.GROUPS:
        found = {instance.path[-1][1:].upper() for instance in owned[group.key]}
        assert found == named(group.devices), group.key
    assert [instance.nets for instance in owned["reference_core"] if instance.path == ("xbias", "xqa")] == [
        ("xbias_na", "xbias_na", "vss", "vss")]


def test_merged_and_split_instances_fall_in_the_same_groups():
    text = SMALL.replace("XQ1 A1 B1 TAIL VSS npn13G2 Nx=4", "X7 A1 B1 TAIL VSS npn13G2 Nx=2\nX8 A1 B1 TAIL VSS npn13G2 Nx=2")
    text = text.replace("XRA1 A1 VCC", "X3 VCC A1")
    owned = share.assign(share.instances_of(text), TWO_GROUPS)
    assert [instance.name for instance in owned["pair"]] == ["x7", "x8"]
    assert [instance.name for instance in owned["load"]] == ["x3"]


def test_an_instance_in_no_group_fails():
    text = SMALL.replace(".ends", "XRF1 A1 B1 VSS rppd w=1e-6 l=2e-6\n.ends")
    with pytest.raises(ShareError, match="xrf1 .* is in no group"):
        share.assign(share.instances_of(text), TWO_GROUPS)


def test_a_group_with_no_instance_fails():
    text = SMALL.replace("XRA1 A1 VCC VSS rppd w=1e-6\n+ l=18e-6\n", "")
    with pytest.raises(ShareError, match="load:RA1"):
        share.assign(share.instances_of(text), TWO_GROUPS)


def test_two_roles_of_the_same_device_and_nets_fail():
    groups = (*TWO_GROUPS, Group("again", "again", "RA1", (role("RX", "rppd", "a1 vcc vss"),)))
    with pytest.raises(ShareError, match="same device and nets"):
        share.assign(share.instances_of(SMALL), groups)


def test_an_unknown_device_fails():
    with pytest.raises(ShareError, match="neither a kit device"):
        share.instances_of(SMALL.replace("rppd", "nokit_resistor"))


def test_a_cell_used_twice_fails():
    text = ".subckt half A\nXR1 A 0 0 rppd\n.ends\n.subckt readout_amp A B\nX1 A half\nX2 B half\n.ends\n"
    with pytest.raises(ShareError, match="used 2 times"):
        share.instances_of(text)


def test_switch_goes_on_the_last_line_of_the_instance():
    instances = share.instances_of(SMALL)
    lines = share.switched_off(SMALL, instances).splitlines()
    assert lines[1].endswith("Nx=4 mm_ok=0")
    assert lines[3] == "+ l=18e-6 mm_ok=0"


def test_an_instance_that_sets_mm_ok_already_fails():
    text = SMALL.replace("Nx=4", "Nx=4 mm_ok=1")
    with pytest.raises(ShareError, match="already sets mm_ok"):
        share.switched_off(text, share.instances_of(text))

# ----------------------------------------------------------------------------
# Aligned libraries
# ----------------------------------------------------------------------------

def test_switched_calls_always_draw():
    text = (".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'\n"
            "+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; sigmas\n")
    result, count = share.aligned(text)
    assert count == 2
    assert result.splitlines() == [
        ".param qarea='(1 + agauss(0, 0.1, 1)*(mm_ok != 1 ? 0 : 1))'",
        "+nsmm_rsh='(1 + agauss(0, (1)*(1), 1)*(mm_ok != 1 ? 0 : 1))' ; sigmas",
    ]


def test_an_unswitched_random_call_fails():
    with pytest.raises(ShareError, match="1 of 2 random calls"):
        share.aligned(".param a='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'\n.param b='agauss(1, 0.1, 1)'\n")


def test_includes_of_siblings_name_the_copy(tmp_path):
    (tmp_path / "hbt_mismatch.lib").write_text("* model\n")
    text = share.included_from(".include hbt_mismatch.lib\n.include elsewhere.lib\n", tmp_path)
    assert text.splitlines() == [f".include {(tmp_path / 'hbt_mismatch.lib').resolve()}", ".include elsewhere.lib"]

# ----------------------------------------------------------------------------
# Run figures and checks
# ----------------------------------------------------------------------------

def test_probes_go_before_the_end_of_the_control_block(tmp_path):
    setting = share.Setting(2.0, 27.0, 30, tmp_path / "ac.sp", "")
    hbts = [instance for instance in share.instances_of(SMALL) if instance.model == "npn13g2"]
    deck = share.compose("* title\n.control\nac dec 10 1k 1G\n.endc\n.end\n", tmp_path / "cells.spice", 7,
                         tmp_path, setting, hbts).splitlines()
    assert deck[0] == "* title"
    assert ".option seed=7" in deck
    assert deck[deck.index(".endc") - 1] == "print area_xq1"
    assert deck.index("op") > deck.index("ac dec 10 1k 1G")


def test_a_bench_without_a_control_block_fails(tmp_path):
    setting = share.Setting(2.0, 27.0, 30, tmp_path / "ac.sp", "")
    with pytest.raises(ShareError, match=".endc"):
        share.compose("* title\n.end\n", tmp_path / "cells.spice", 1, tmp_path, setting, [])


def test_a_missing_or_garbled_run_figure_fails():
    hbts = [instance for instance in share.instances_of(SMALL) if instance.model == "npn13g2"]
    good = {"gain_db": 20.0, "supply_a": 5e-4, "area_xq1": 1.02}
    assert share.sample_figures(good, hbts, "run") == good
    with pytest.raises(ShareError, match="area_xq1 was not printed"):
        share.sample_figures({"gain_db": 20.0, "supply_a": 5e-4}, hbts, "run")
    with pytest.raises(ShareError, match="gain_db is nan"):
        share.sample_figures({**good, "gain_db": math.nan}, hbts, "run")


def write_reference(folder, lines):
    for seed, line in enumerate(lines, start=1):
        run = folder / f"typical_sample_{seed}"
        run.mkdir()
        (run / "post.log").write_text(f"{line}\nupper_edge_hz = 8e8\n")


def test_reference_is_read_from_the_sample_folders(tmp_path):
    write_reference(tmp_path, ["gain_db = 21.02739", "gain_db = 18.5"])
    assert share.read_reference(tmp_path, 2) == [21.02739, 18.5]


@pytest.mark.parametrize("line", ["gain_db = twenty", "gain_db = nan", "s11_worst_db = -9.6"])
def test_a_garbled_or_missing_reference_figure_fails(tmp_path, line):
    write_reference(tmp_path, ["gain_db = 21.0", line])
    with pytest.raises(ShareError, match="typical_sample_2"):
        share.read_reference(tmp_path, 2)


def test_a_missing_reference_sample_fails(tmp_path):
    write_reference(tmp_path, ["gain_db = 21.0"])
    with pytest.raises(ShareError, match="missing"):
        share.read_reference(tmp_path, 2)


def test_reproduction_at_both_sides_of_the_limit():
    assert share.reproduce([20.0, 21.0], [20.0, 21.0099]) == pytest.approx(0.0099)
    with pytest.raises(ShareError, match="sample 2"):
        share.reproduce([20.0, 21.0], [20.0, 21.0101])
    with pytest.raises(ShareError, match="samples"):
        share.reproduce([20.0, 21.0], [20.0])


def test_all_off_with_a_spread_just_past_the_limit_fails():
    share.settled(a_share("all_off", 0.9e-6))
    with pytest.raises(ShareError, match="left on"):
        share.settled(a_share("all_off", 1.1e-6))


def test_areas_that_moved_or_stayed_on_fail():
    on, off = share.instances_of(SMALL.replace("XRA1 A1 VCC VSS rppd", "XQ2 A1 B1 TAIL VSS npn13G2"))[:2]
    reference = {"area_xq1": 1.08, "area_xq2": 0.95}
    share.check_areas([on], [off], {"area_xq1": 1.08, "area_xq2": 1.0}, reference, "run")
    with pytest.raises(ShareError, match="draws moved"):
        share.check_areas([on], [off], {"area_xq1": 0.95, "area_xq2": 1.0}, reference, "run")
    with pytest.raises(ShareError, match="switched off"):
        share.check_areas([on], [off], {"area_xq1": 1.08, "area_xq2": 0.95}, reference, "run")
