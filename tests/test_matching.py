# ----------------------------------------------------------------------------
# test_matching.py   mismatch data, the gain spread and its budget
# ----------------------------------------------------------------------------

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from bench_support import BENCH, ROOT, netlist_schematic, ngspice
from lynkor import matching, size

SIZES   = ROOT / "design" / "readout_amp" / "sizes.json"
TARGETS = ROOT / "design" / "readout_amp" / "targets.toml"

SAMPLES   = 30
AGREEMENT = 1.5

# ----------------------------------------------------------------------------
# Budget and largest share
# ----------------------------------------------------------------------------

def shares(*values):
    return [matching.Contributor(f"D{k}", value) for k, value in enumerate(values)]


def test_spread_adds_in_squares():
    total, largest = matching.spread(shares(0.3, 0.4))
    assert total == pytest.approx(0.5)
    assert largest.name == "D1"


def test_budget_just_past_its_limit_is_refused():
    reason = matching.check_budget(shares(0.351), 0.35)
    assert reason and "above the budget of 0.35 dB" in reason and "D0" in reason


def test_budget_just_inside_its_limit_passes():
    assert matching.check_budget(shares(0.349), 0.35) is None


@pytest.mark.parametrize("values, name", [((0.2, 0.1), "D0"), ((0.1, 0.2), "D1")])
def test_largest_share_is_named_in_either_order(values, name):
    reason = matching.check_budget(shares(*values), 0.1)
    assert f"the largest share is {name} " in reason


@pytest.mark.parametrize("values", [(), (float("nan"),), (-0.1,)])
def test_garbled_shares_fail(values):
    with pytest.raises(matching.MatchingError):
        matching.spread(shares(*values))

# ----------------------------------------------------------------------------
# Mismatch data
# ----------------------------------------------------------------------------

def good_data():
    return {"npn": {str(nx): {"sigma": 0.1} for nx in matching.NPN_NX},
            "pmos": {f"{w:g}x{l:g}": {"sigma": 0.01} for w, l, _ in matching.PMOS_SIZES},
            "nmos": {f"{w:g}x{l:g}": {"sigma": 0.01} for w, l, _ in matching.NMOS_SIZES},
            "rppd": {f"{w:g}x{l:g}": {"sigma": 0.004} for w, l in matching.RPPD_SIZES}}


def test_good_data_is_taken():
    assert matching.checked(good_data())["npn"]["1"]["sigma"] == 0.1


@pytest.mark.parametrize("damage", [
    lambda d: None,
    lambda d: d.pop("npn") and d,
    lambda d: d["pmos"].pop("5x1") and d,
    lambda d: d.pop("nmos") and d,
    lambda d: d["nmos"]["21x2"].update(sigma=-0.01) or d,
    lambda d: d["rppd"]["1x20"].update(sigma=float("nan")) or d,
    lambda d: d["npn"]["8"].update(sigma=1.5) or d,
    lambda d: d["npn"]["4"].update(sigma="0.1") or d,
])
def test_missing_or_garbled_mismatch_data_fails(damage):
    with pytest.raises(matching.MatchingError):
        matching.checked(damage(good_data()))


def figures_of_structures(value=1e-5):
    return {matching.figure_name(source.split()[0].lower()): value for _, _, _, source in matching.structures()}


def test_parse_gives_a_spread_per_structure():
    figures = figures_of_structures()
    for k, key in enumerate(sorted(figures)):
        figures[key] *= 1.0 + 0.01 * ((-1) ** k)
    table = matching.parse(figures)
    assert set(table["npn"]) == {str(nx) for nx in matching.NPN_NX}
    assert 0 < table["pmos"]["5x1"]["sigma"] < 0.02


def test_parse_of_a_missing_figure_fails():
    figures = figures_of_structures()
    figures.pop(sorted(figures)[7])
    with pytest.raises(matching.MatchingError):
        matching.parse(figures)


def test_parse_of_a_zero_current_fails():
    figures = figures_of_structures()
    figures[sorted(figures)[3]] = 0.0
    with pytest.raises(matching.MatchingError):
        matching.parse(figures)


def test_area_scaling_of_the_kit_data(committed):
    data = committed[0].table.data["mismatch"]
    small, large = data["pmos"]["5x1"]["sigma"], data["pmos"]["20x1"]["sigma"]
    assert large / small == pytest.approx(0.5, rel=0.25)
    assert data["npn"]["8"]["sigma"] == pytest.approx(data["npn"]["1"]["sigma"], rel=0.2)
    small, large = data["nmos"]["5.25x2"]["sigma"], data["nmos"]["21x2"]["sigma"]
    assert large / small == pytest.approx(0.5, rel=0.25)

# ----------------------------------------------------------------------------
# Predicted spread against 30 samples
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return size.committed(SIZES, TARGETS, ROOT, corrected=True)


@pytest.fixture(scope="module")
def predicted(committed):
    problem, sizing = committed
    found = matching.contributors(problem.block(sizing), problem.typical, problem.table.data["mismatch"])
    return matching.spread(found)[0]


def merged(netlist_text):
    """The netlist with npn13G2 instances on identical nets merged, as the extraction merges them."""
    lines, seen = [], {}
    for line in netlist_text.splitlines():
        match = re.match(r"^(X\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+npn13G2\s+Nx=(\d+)\s*$", line)
        if not match:
            lines.append(line)
            continue
        nets = match[2]
        if nets in seen:
            index, nx = seen[nets]
            lines[index] = re.sub(r"Nx=\d+", f"Nx={nx + int(match[3])}", lines[index])
            seen[nets] = (index, nx + int(match[3]))
        else:
            seen[nets] = (len(lines), int(match[3]))
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_merging_follows_the_extraction():
    text = "\n".join(["XQB1 NC NA NE VSS npn13G2 Nx=1", "XQB2 NC NA NE VSS npn13G2 Nx=1",
                      "XQA NA NA VSS VSS npn13G2 Nx=1", "XQB3 NC NA NE VSS npn13G2 Nx=1"])
    assert merged(text).splitlines() == ["XQB1 NC NA NE VSS npn13G2 Nx=3", "XQA NA NA VSS VSS npn13G2 Nx=1"]


@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    """Gain at 10 MHz of 30 mismatch samples at typical, on the merged schematic netlist."""
    folder = tmp_path_factory.mktemp("samples")
    schematic = netlist_schematic(folder / "schematic.spice")
    netlist = folder / "merged.spice"
    netlist.write_text(merged(schematic.read_text()))
    corner = matching.MISMATCH_CORNER

    def one(seed):
        deck = ngspice.compose(BENCH / "ac.sp", netlist, vdd=2.0, temp=27, corner=corner)
        title, _, body = deck.partition("\n")
        deck = f"{title}\n.option seed={seed}\n{body}"
        post = "python3 bench/measure.py ac"
        return ngspice.run(deck, folder / f"seed{seed}", ["gain_db"], post=post, timeout=300)["gain_db"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, range(1, SAMPLES + 1)))


def test_samples_differ(sampled):
    assert len(set(sampled)) == SAMPLES


def test_predicted_spread_matches_the_samples(predicted, sampled):
    simulated = statistics.stdev(sampled)
    assert 1 / AGREEMENT <= predicted / simulated <= AGREEMENT, (
        f"predicted {predicted:.3f} dB against {simulated:.3f} dB over {SAMPLES} samples")
