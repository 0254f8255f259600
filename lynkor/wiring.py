# ----------------------------------------------------------------------------
# wiring.py   wiring capacitance of named nodes from an extraction
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

# Node of the sizing and the extracted nets of its two halves
NODES = {
    "collector": ("a1", "a2"),
    "base":      ("b1", "b2"),
    "input":     ("inp", "inn"),
    "output":    ("outn", "outp"),
    "tail":      ("tail",),
}

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUFFIX    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class WiringError(RuntimeError):
    pass


def value_of(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnua]?)", text.strip(), re.I)
    if not match:
        raise WiringError(f"{where}: capacitance {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def net_of(node):
    """Net of an extracted node name, without the part that wire resistance splits off."""
    return node.lower().split("__", 1)[0]


def node_totals(text, where="netlist"):
    """Total wiring capacitance on every net, counting coupling capacitors on both nets.

    With wire resistance extracted, one net is split into nodes named
    net__part. Their capacitances add up, and a capacitor between two parts
    of one net loads nothing.
    """
    totals = {}
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"{where} line {number}: unparsed capacitor line {line.strip()!r}")
        value = value_of(match[4], f"{where} line {number}")
        count += 1
        first, second = net_of(match[2]), net_of(match[3])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    if count == 0:
        raise WiringError(f"{where}: no wiring capacitor found")
    return totals


def wiring(text, where="netlist"):
    """Mean wiring capacitance of each sizing node over its halves, in fF."""
    totals = node_totals(text, where)
    result = {}
    for node, nets in NODES.items():
        missing = [net for net in nets if net not in totals]
        if missing:
            raise WiringError(f"{where}: no wiring capacitance on {', '.join(missing)}")
        result[node] = round(sum(totals[net] for net in nets) / len(nets) * 1e15, 2)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lynkor.wiring",
                                     description="Write the wiring capacitance of the sizing nodes.")
    parser.add_argument("netlist", help="extracted netlist of readout_amp")
    parser.add_argument("output", help="wiring.json")
    parser.add_argument("--parasitics", choices=("c", "rc"), required=True,
                        help="what the extraction of the sign-off configuration holds")
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist)
    try:
        if not path.is_file():
            raise WiringError(f"{path}: extracted netlist not found; run signoff first")
        nodes = wiring(path.read_text(errors="replace"), str(path))
    except WiringError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    document = {
        "generator": "python -m lynkor.wiring, from the extracted netlist of signoff run signoff/readout_amp.toml",
        "unit": "fF",
        "parasitics": arguments.parasitics,
        "nodes": nodes,
    }
    Path(arguments.output).write_text(json.dumps(document, indent=2) + "\n")
    print(f"wiring: wrote {arguments.output}: " + ", ".join(f"{k} {v} fF" for k, v in nodes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
