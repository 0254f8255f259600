# ----------------------------------------------------------------------------
# test_stress_list.py   stress bench lists every npn13G2 of readout_amp
# ----------------------------------------------------------------------------

import re

import pytest

from bench_support import BENCH, CASES, ROOT, connectivity

NETLIST      = ROOT / "build" / "readout_amp" / "readout_amp.spice"
CONNECTIVITY = CASES / "readout_amp_connectivity.txt"
TOP          = "readout_amp"
DEVICE       = "npn13g2"

VCE_LINE = re.compile(r"^\s*let\s+vce_(\w+)\s*=\s*v\(([^)\s]+)\)\s*-\s*v\(([^)\s]+)\)\s*$", re.I)

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def cards(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def words_before_parameters(card):
    words = []
    for word in card.split():
        if "=" in word or word.lower() == "params:":
            break
        words.append(word.lower())
    return words


def subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt."""
    found, current = {}, None
    for card in cards(text):
        words = words_before_parameters(card)
        if words[0] == ".subckt":
            current = found[words[1]] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current[1].append((words[0], words[1:-1], words[-1]))
    return found


def library_of_connectivity(text):
    """{cell: (ports, [(instance, nodes, model)])} of the connectivity table, in lower case."""
    return connectivity(text.lower())


def flatten(library):
    """{instance path: (collector, emitter)} of every npn13G2 under the top cell."""
    devices = {}
    if TOP not in library:
        raise AssertionError(f"the block's description has no cell {TOP}")

    def visit(name, path, nets):
        ports, instances = library[name]
        for instance, nodes, model in instances:
            where = [nets.get(node, f"{path}.{node}" if path else node) for node in nodes]
            full = f"{path}.{instance}" if path else instance
            if model == DEVICE:
                devices[full] = (where[0], where[2])
            elif model in library:
                visit(model, full, dict(zip(library[model][0], where)))

    visit(TOP, "", {port: port for port in library[TOP][0]})
    return devices


def devices_of_deck(text):
    """{vector name: (collector, emitter)} with the deck's nets as the block names them."""
    def inner(net):
        net = net.lower()
        return net[len("xdut."):] if net.startswith("xdut.") else net

    return {match[1].lower(): (inner(match[2]), inner(match[3]))
            for match in map(VCE_LINE.match, text.splitlines()) if match}


def differences(deck, block):
    """What the deck misses, names in excess, or connects otherwise than the block."""
    expected = {path.replace(".", "_"): nets for path, nets in block.items()}
    problems = [f"the deck misses {name}" for name in expected if name not in deck]
    problems += [f"the deck names {name}, which the block has not" for name in deck if name not in expected]
    problems += [f"{name}: the deck has C/E {deck[name]}, the block {nets}"
                 for name, nets in expected.items() if name in deck and deck[name] != nets]
    return problems


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def block_devices():
    if NETLIST.is_file():
        return flatten(subcircuits(NETLIST.read_text()))
    if CONNECTIVITY.is_file():
        return flatten(library_of_connectivity(CONNECTIVITY.read_text()))
    pytest.fail(f"neither {NETLIST.relative_to(ROOT)} nor {CONNECTIVITY.relative_to(ROOT)} exists")


def test_stress_deck_lists_every_npn13g2():
    block = block_devices()
    assert block, "the block has no npn13G2"
    assert differences(devices_of_deck((BENCH / "stress.sp").read_text()), block) == []


SMALL = """* small block
.subckt inner VCC VSS OUT
XQA NA NA VSS VSS npn13G2 Nx=1
XQB OUT NA
+ NE VSS npn13G2 Nx=1
XR NE VSS VSS rppd w=1u l=2u
.ends
.subckt readout_amp INP INN OUTP OUTN VCC VSS
XQ1 OUTP INP TAIL VSS npn13G2 Nx=2
XBIAS VCC VSS BIAS inner
.ends
"""


def test_netlist_reading_flattens_the_hierarchy():
    assert flatten(subcircuits(SMALL)) == {"xq1": ("outp", "tail"), "xbias.xqa": ("xbias.na", "vss"),
                                         "xbias.xqb": ("bias", "xbias.ne")}


def test_missing_and_extra_devices_are_reported():
    block = flatten(subcircuits(SMALL))
    deck = {"xq1": ("outp", "tail"), "xbias_xqa": ("xbias.na", "vss"), "xq9": ("outn", "vss")}
    assert sorted(differences(deck, block)) == ["the deck misses xbias_xqb", "the deck names xq9, which the block has not"]
    deck = {"xq1": ("outp", "vss"), "xbias_xqa": ("xbias.na", "vss"), "xbias_xqb": ("bias", "xbias.ne")}
    assert len(differences(deck, block)) == 1


def test_connectivity_rows_are_read():
    text = ("# cell instance model nets\n"
            "inner        .ports  -        VCC VSS OUT\n"
            "inner        XQA     npn13G2  NA NA VSS VSS\n"
            "inner        XQB     npn13G2  OUT NA NE VSS\n"
            "inner        XR      rppd     NE VSS VSS\n"
            "readout_amp  .ports  -        INP INN OUTP OUTN VCC VSS\n"
            "readout_amp  XQ1     npn13G2  OUTP INP TAIL VSS\n"
            "readout_amp  XBIAS   inner    VCC VSS BIAS\n")
    assert flatten(library_of_connectivity(text)) == flatten(subcircuits(SMALL))
