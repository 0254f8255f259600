# ----------------------------------------------------------------------------
# test_rating_rows.py   sign-off rows follow the block's MOS kinds
# ----------------------------------------------------------------------------

import re
import tomllib

import pytest

from bench_support import ROOT, block_devices, cards, netlist_schematic, words_before_parameters
from lynkor import ratings

CONFIG     = ROOT / "signoff" / "readout_amp.toml"
LIMITS     = ROOT / "signoff" / "readout_amp.limits.toml"
BENCHES    = ("stress", "startup")
QUANTITIES = {"vgs": "vgs_v", "vds": "vds_v"}
MOS_MODEL  = re.compile(r"sg13_\w*mos\w*")
MOS_ROW    = re.compile(r"^(\w+)\.(vgs|vds)_(\w+)_max_v$")
SUFFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

RATINGS = {rating.kind: rating for rating in ratings.MOS_RATINGS.values()}

# ----------------------------------------------------------------------------
# Row checks
# ----------------------------------------------------------------------------

def mos_kinds(devices):
    """MOS kinds of the block, from the models of its devices."""
    return {ratings.kind_of(model) for model, _ in devices.values() if MOS_MODEL.fullmatch(model)}


def citation(rating):
    return f"{ratings.SPECIFICATION}, Section {rating.section.split()[0]}"


def row_problems(rows, kinds):
    """Rows that are missing, set otherwise than the ratings, or name a kind the block lacks."""
    problems = []
    for kind in sorted(kinds):
        rating = RATINGS[kind]
        for bench in BENCHES:
            for quantity, field in QUANTITIES.items():
                figure = f"{bench}.{quantity}_{kind}_max_v"
                found = [row for row in rows if row.get("figure") == figure]
                if len(found) != 1:
                    problems.append(f"{len(found)} rows judge {figure}")
                    continue
                row = found[0]
                if row.get("name") != f"{bench}_{quantity}_{kind}":
                    problems.append(f"the row of {figure} is named {row.get('name')}")
                if row.get("max") != getattr(rating, field) or "min" in row:
                    problems.append(f"{row.get('name')} holds {figure} to {row.get('min')} .. {row.get('max')}, "
                                    f"not to at most {getattr(rating, field)}")
                if row.get("unit") != "V":
                    problems.append(f"{row.get('name')} has the unit {row.get('unit')}")
                if citation(rating) not in row.get("about", ""):
                    problems.append(f"{row.get('name')} does not cite {citation(rating)}")
    for row in rows:
        match = MOS_ROW.match(row.get("figure", ""))
        if match and match[3] not in kinds:
            problems.append(f"{row.get('name')} judges {match[3]}, which the block has not")
    return problems


def spec_rows(path):
    return tomllib.loads(path.read_text()).get("spec", [])

# ----------------------------------------------------------------------------
# The block's rows
# ----------------------------------------------------------------------------

def test_every_mos_kind_of_the_block_has_its_rows():
    kinds = mos_kinds(block_devices())
    assert kinds, "the block has no MOS device"
    assert row_problems(spec_rows(CONFIG), kinds) == []


def test_startup_breakdown_row_holds_the_breakdown_limit():
    limit = [row for row in spec_rows(LIMITS) if row["name"] == "breakdown"]
    rows = [row for row in spec_rows(CONFIG) if row["name"] == "startup_breakdown"]
    assert len(limit) == 1 and len(rows) == 1
    assert rows[0]["figure"] == "startup.vce_max_v"
    assert rows[0]["max"] == limit[0]["max"]
    assert rows[0]["unit"] == limit[0]["unit"] == "V"


def value_of(text):
    """A SPICE number such as 0.5u."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    assert match, f"{text} is not a number"
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def test_every_mos_device_is_as_long_as_its_rating_asks(tmp_path):
    # The hv ratings hold from a least gate length up, so every MOS device of
    # the committed schematics is checked against it.
    lengths = {}
    for card in cards(netlist_schematic(tmp_path / "readout_amp.spice").read_text()):
        model = words_before_parameters(card)[-1]
        if MOS_MODEL.fullmatch(model):
            fields = dict(word.lower().split("=", 1) for word in card.split() if "=" in word)
            assert "l" in fields, f"{card.split()[0]} gives no length"
            lengths[card.split()[0]] = (model, value_of(fields["l"]) * 1e6)
    assert lengths, "the schematics hold no MOS device"
    short = [f"{name} is {length_um:g} um long" for name, (model, length_um) in lengths.items()
             if length_um < ratings.mos_rating(model).min_length - 1e-9]
    assert short == []

# ----------------------------------------------------------------------------
# Small cases
# ----------------------------------------------------------------------------

def small_rows(kinds):
    rows = [{"name": "breakdown", "figure": "stress.vce_max_v", "max": 1.6, "unit": "V"}]
    for kind in kinds:
        rating = RATINGS[kind]
        for bench in BENCHES:
            for quantity in QUANTITIES:
                rows.append({"name": f"{bench}_{quantity}_{kind}", "figure": f"{bench}.{quantity}_{kind}_max_v",
                             "max": rating.vgs_v, "unit": "V", "about": f"Largest, {citation(rating)}"})
    return rows


def test_complete_rows_pass():
    assert row_problems(small_rows(["hv_nmos", "lv_pmos"]), {"hv_nmos", "lv_pmos"}) == []


def test_kind_without_rows_is_reported():
    problems = row_problems(small_rows(["hv_nmos"]), {"hv_nmos", "hv_pmos"})
    assert len(problems) == 4
    assert "0 rows judge startup.vds_hv_pmos_max_v" in problems


def test_row_of_a_kind_the_block_lacks_is_reported():
    assert row_problems(small_rows(["hv_nmos", "lv_nmos"]), {"hv_nmos"}) == [
        f"{bench}_{quantity}_lv_nmos judges lv_nmos, which the block has not"
        for bench in BENCHES for quantity in QUANTITIES]


@pytest.mark.parametrize("field, value", [("max", 3.6), ("max", 1.65), ("unit", "mV"),
                                          ("about", "Largest, SG13G2 Process Specification, Section 2.1"),
                                          ("name", "stress_vgs_nmos"), ("min", 0.0)])
def test_wrong_row_is_reported(field, value):
    rows = small_rows(["hv_nmos"])
    rows[1][field] = value
    assert len(row_problems(rows, {"hv_nmos"})) == 1


def test_unrated_mos_model_fails():
    with pytest.raises(KeyError, match="sg13_hv_nmos_rf"):
        mos_kinds({"xm1": ("sg13_hv_nmos_rf", ("d", "g", "s", "b"))})
