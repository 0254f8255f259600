# ----------------------------------------------------------------------------
# test_stress_list.py   probe list follows every device of readout_amp
# ----------------------------------------------------------------------------

import re

import pytest

from bench_support import BENCH, block_devices, connectivity, flatten, subcircuits
from lynkor import ratings

PROBES    = BENCH / "device_voltages.inc"
NPN       = "npn13g2"
MOS_MODEL = re.compile(r"sg13_\w*mos\w*")

PROBE_LINE   = re.compile(r"^\s*let\s+((?:vce|vgs|vds)_\w+)\s*=\s*v\(([^)\s]+)\)\s*-\s*v\(([^)\s]+)\)\s*$", re.I)
LET_LINE     = re.compile(r"^\s*let\s", re.I)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+device_voltages\.inc\s*$", re.I | re.M)
NODE         = re.compile(r"v\(([^)\s]+)\)", re.I)

# ----------------------------------------------------------------------------
# Expected and listed probes
# ----------------------------------------------------------------------------

def expected_probes(devices):
    """{vector: (net, net)} that the probe list must hold, with nets named as in the block."""
    probes = {}
    for path, (model, nets) in devices.items():
        name = path.replace(".", "_")
        if model == NPN:
            probes[f"vce_{name}"] = (nets[0], nets[2])
        elif MOS_MODEL.fullmatch(model):
            kind = ratings.kind_of(model)
            probes[f"vgs_{kind}_{name}"] = (nets[1], nets[2])
            probes[f"vds_{kind}_{name}"] = (nets[0], nets[2])
    return probes


def inner(net):
    net = net.lower()
    return net[len("xdut."):] if net.startswith("xdut.") else net


def listed_probes(text):
    """{vector: (net, net)} of the probe list, and the lines that can't be read."""
    probes, problems = {}, []
    for line in text.splitlines():
        match = PROBE_LINE.match(line)
        if match is None:
            if LET_LINE.match(line):
                problems.append(f"the list has a line that can't be read: {line.strip()}")
            continue
        name = match[1].lower()
        if name in probes:
            problems.append(f"the list names {name} twice")
        probes[name] = (inner(match[2]), inner(match[3]))
    return probes, problems


def differences(listed, expected):
    """What the list misses, names in excess, or connects otherwise than the block."""
    problems = [f"the list misses {name}" for name in expected if name not in listed]
    problems += [f"the list names {name}, which the block has not" for name in listed if name not in expected]
    problems += [f"{name}: the list has {listed[name]}, the block {nets}"
                 for name, nets in expected.items() if name in listed and listed[name] != nets]
    return problems


def saved_nodes(card):
    return {inner(node) for node in NODE.findall(card)}


def save_cards(text):
    """Every .save and save line of a deck, with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined and joined[-1] is not None:
            joined[-1] += " " + line[1:]
        elif re.match(r"^\s*\.?save\s", line, re.I):
            joined.append(line)
        else:
            joined.append(None)
    return [card for card in joined if card is not None]

# ----------------------------------------------------------------------------
# Probe list of the benches
# ----------------------------------------------------------------------------

def test_probe_list_matches_the_block():
    block = block_devices()
    assert any(model == NPN for model, _ in block.values()), "the block has no npn13G2"
    listed, problems = listed_probes(PROBES.read_text())
    assert problems + differences(listed, expected_probes(block)) == []


def test_every_mos_bulk_sits_on_its_source():
    # The list probes VGS and VDS alone, which cover the gate and the drain
    # against the bulk only while the bulk is on the source.
    block = block_devices()
    apart = [path for path, (model, nets) in block.items() if MOS_MODEL.fullmatch(model) and nets[3] != nets[2]]
    assert apart == []


def test_both_benches_read_the_probe_list():
    stress, startup = (BENCH / "stress.sp").read_text(), (BENCH / "startup.sp").read_text()
    assert len(INCLUDE_LINE.findall(stress)) == 1
    assert re.search(r"(?ms)^foreach run .*^\s*\.include device_voltages\.inc\s*$.*^end$", stress)
    assert len(INCLUDE_LINE.findall(startup)) == 2
    for text in (stress, startup):
        assert not re.search(r"(?im)^\s*let\s+(vce|vgs|vds)_", text), "a bench probes a device outside the list"


@pytest.mark.parametrize("bench, count", [("stress", 1), ("startup", 2)])
def test_save_lists_hold_every_probed_net(bench, count):
    # The start-up bench gives its save list again after the reset, so both
    # lists must hold every net.
    nets = {net for pair in listed_probes(PROBES.read_text())[0].values() for net in pair}
    assert nets
    cards = save_cards((BENCH / f"{bench}.sp").read_text())
    assert len(cards) == count
    for card in cards:
        assert sorted(nets - saved_nodes(card)) == []

# ----------------------------------------------------------------------------
# Small cases
# ----------------------------------------------------------------------------

SMALL = """* small block
.subckt inner VCC VSS OUT
XQA NA NA VSS VSS npn13G2 Nx=1
XQB OUT NA
+ NE VSS npn13G2 Nx=1
XMP NA OUT VCC VCC sg13_hv_pmos w=1u l=1u ng=1
XR NE VSS VSS rppd w=1u l=2u
.ends
.subckt readout_amp INP INN OUTP OUTN VCC VSS
XQ1 OUTP INP TAIL VSS npn13G2 Nx=2
XMN TAIL BIAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBIAS VCC VSS BIAS inner
.ends
"""

SMALL_PROBES = {
    "vce_xq1":               ("outp", "tail"),
    "vgs_lv_nmos_xmn":       ("bias", "vss"),
    "vds_lv_nmos_xmn":       ("tail", "vss"),
    "vce_xbias_xqa":         ("xbias.na", "vss"),
    "vce_xbias_xqb":         ("bias", "xbias.ne"),
    "vgs_hv_pmos_xbias_xmp": ("bias", "vcc"),
    "vds_hv_pmos_xbias_xmp": ("xbias.na", "vcc"),
}

SMALL_LIST = """* small list
let vce_xq1               = v(outp)           - v(xdut.tail)
let vgs_lv_nmos_xmn       = v(xdut.bias)      - v(vss)
let vds_lv_nmos_xmn       = v(xdut.tail)      - v(vss)
let vce_xbias_xqa         = v(xdut.xbias.na)  - v(vss)
let vce_xbias_xqb         = v(xdut.bias)      - v(xdut.xbias.ne)
let vgs_hv_pmos_xbias_xmp = v(xdut.bias)      - v(vcc)
let vds_hv_pmos_xbias_xmp = v(xdut.xbias.na)  - v(vcc)
"""


def test_netlist_reading_flattens_the_hierarchy():
    assert expected_probes(flatten(subcircuits(SMALL))) == SMALL_PROBES


def test_list_reading_names_the_block_nets():
    assert listed_probes(SMALL_LIST) == (SMALL_PROBES, [])
    assert differences(listed_probes(SMALL_LIST)[0], SMALL_PROBES) == []


def test_connectivity_rows_are_read():
    text = ("# cell instance model nets\n"
            "inner        .ports  -             VCC VSS OUT\n"
            "inner        XQA     npn13G2       NA NA VSS VSS\n"
            "inner        XQB     npn13G2       OUT NA NE VSS\n"
            "inner        XMP     sg13_hv_pmos  NA OUT VCC VCC\n"
            "inner        XR      rppd          NE VSS VSS\n"
            "readout_amp  .ports  -             INP INN OUTP OUTN VCC VSS\n"
            "readout_amp  XQ1     npn13G2       OUTP INP TAIL VSS\n"
            "readout_amp  XMN     sg13_lv_nmos  TAIL BIAS VSS VSS\n"
            "readout_amp  XBIAS   inner         VCC VSS BIAS\n")
    assert expected_probes(flatten(connectivity(text.lower()))) == SMALL_PROBES


@pytest.mark.parametrize("device", ["vce_xbias_xqb", "vgs_hv_pmos_xbias_xmp", "vds_lv_nmos_xmn"])
def test_missing_device_is_reported(device):
    listed = {name: nets for name, nets in SMALL_PROBES.items() if name != device}
    assert differences(listed, SMALL_PROBES) == [f"the list misses {device}"]


@pytest.mark.parametrize("device", ["vce_xq9", "vgs_hv_nmos_xm9", "vds_hv_pmos_xm9"])
def test_extra_device_is_reported(device):
    listed = SMALL_PROBES | {device: ("outn", "vss")}
    assert differences(listed, SMALL_PROBES) == [f"the list names {device}, which the block has not"]


@pytest.mark.parametrize("device, nets", [
    ("vce_xq1",               ("outp", "vss")),
    ("vce_xbias_xqa",         ("xbias.nb", "vss")),
    ("vgs_hv_pmos_xbias_xmp", ("xbias.na", "vcc")),
    ("vds_hv_pmos_xbias_xmp", ("xbias.na", "vss")),
    ("vgs_lv_nmos_xmn",       ("tail", "vss")),
])
def test_wrong_net_is_reported(device, nets):
    assert len(differences(SMALL_PROBES | {device: nets}, SMALL_PROBES)) == 1


def test_wrong_mos_kind_is_reported():
    listed = {name.replace("lv_nmos", "hv_nmos"): nets for name, nets in SMALL_PROBES.items()}
    assert sorted(differences(listed, SMALL_PROBES)) == [
        "the list misses vds_lv_nmos_xmn", "the list misses vgs_lv_nmos_xmn",
        "the list names vds_hv_nmos_xmn, which the block has not",
        "the list names vgs_hv_nmos_xmn, which the block has not"]


def test_unread_and_repeated_lines_are_reported():
    text = SMALL_LIST + "let vce_xq1 = v(outn) - v(vss)\nlet vgs_hv_pmos_xbias_xmp = v(xdut.bias)\n"
    _, problems = listed_probes(text)
    assert problems == ["the list names vce_xq1 twice",
                        "the list has a line that can't be read: let vgs_hv_pmos_xbias_xmp = v(xdut.bias)"]


def test_mos_model_without_rating_fails():
    with pytest.raises(KeyError, match="sg13_hv_nmos_rf"):
        expected_probes({"xm1": ("sg13_hv_nmos_rf", ("d", "g", "s", "b"))})
