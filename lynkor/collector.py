# ----------------------------------------------------------------------------
# collector.py   capacitance budget of the collector node A1
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import sys
import textwrap
from pathlib import Path

from lynkor import devices, ngspice, wiring
from lynkor.mismatch_share import TERMINALS

ROOT      = Path(__file__).resolve().parent.parent
NETLIST   = ROOT / "build" / "readout_amp" / "readout_amp.spice"
BENCH     = ROOT / "bench" / "ac.sp"
WIRING    = ROOT / "design" / "readout_amp" / "wiring.json"
FOLDER    = ROOT / "build" / "collector"
TOP_CELL  = "readout_amp"
FREQUENCY = 10e6
VDD       = 2.0
TEMP      = 27.0
TIMEOUT   = 300.0
TITLE     = "* lynkor collector node budget of readout_amp"

# Collector nodes of the two halves, as the wiring step names them
NODE, MIRROR = wiring.NODES["collector"]

# Limits of the checks
COPY_AGREEMENT = 0.10
GAIN_RANGE     = (0.0, 1.0)
SWING_RANGE    = (0.0, 2.0)


class CollectorError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parts of the node
# ----------------------------------------------------------------------------


# Device inside each kit subcircuit, as ngspice names it
INNER = {
    "npn13g2":      ("q", "qnpn13g2"),
    "sg13_hv_pmos": ("n", "nsg13_hv_pmos"),
}


@dataclasses.dataclass(frozen=True)
class Part:
    key: str
    title: str
    instances: tuple
    model: str
    terminals: tuple


# Every instance on A1 belongs to exactly one part. The collector load may
# stand either way round.
PARTS = (
    Part("pair",     "input pair",      ("xq1a", "xq1b"), "npn13g2",      ("c",)),
    Part("side",     "side transistor", ("xqs1",),        "npn13g2",      ("c",)),
    Part("follower", "follower input",  ("xq3",),         "npn13g2",      ("b",)),
    Part("bleeder",  "bleeder drain",   ("xmp1",),        "sg13_hv_pmos", ("d",)),
    Part("load",     "collector load",  ("xra1",),        "rppd",         ("1", "2")),
)
PART        = {part.key: part for part in PARTS}
WIRING_PART = Part("wiring", "wiring", (), "", ())

# The follower of the other half, for the differential follower gain
FOLLOWER_MIRROR = "xq4"

# Operating-point outputs that each part reads. The follower's collector-substrate
# junction sits on its own collector, not on A1.
NPN_OUTPUTS      = ("cbc", "cbcx", "cbep", "cbcp")
FOLLOWER_OUTPUTS = ("cbc", "cbcx", "cbep", "cbe", "cbex")
MOS_OUTPUTS      = ("cdd", "cgdol", "cjd")


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: tuple
    words: tuple

    def parameter(self, key):
        for word in self.words:
            name, _, value = word.partition("=")
            if value and name.lower() == key.lower():
                return value
        raise CollectorError(f"instance {self.name} sets no {key}")

    def net(self, terminal):
        return self.nets[TERMINALS[self.model].index(terminal)]


@dataclasses.dataclass(frozen=True)
class Component:
    part: Part
    label: str
    source: str
    value_f: float


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def statements(text, where):
    """Words of every statement, continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise CollectorError(f"{where} line {number}: a continuation line continues no statement")
            found[-1] += [words[0][1:], *words[1:]] if words[0] != "+" else words[1:]
        else:
            found.append(words)
    return found


def top_cell(text, where, top=TOP_CELL):
    """(ports, {instance: Instance}) of the top cell, with nets and names in lower case."""
    ports, instances, inside = None, {}, False
    for words in statements(text, where):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == top:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise CollectorError(f"{where}: instance {words[0]} names no device")
            model = plain[-1].lower()
            nets = tuple(word.lower() for word in plain[:-1])
            instances[keyword] = Instance(keyword, model, nets, tuple(words))
    if ports is None:
        raise CollectorError(f"{where} holds no subcircuit {top}")
    return ports, instances


def node_parts(instances, node=NODE, parts=PARTS):
    """The instances of every part, checked against the instances that touch the node."""
    expected = {name: part for part in parts for name in part.instances}
    for instance in instances.values():
        if node in instance.nets and instance.name not in expected:
            raise CollectorError(f"{instance.name} ({instance.model}) joins {node.upper()} and is in no part")
    for name, part in expected.items():
        if name not in instances:
            raise CollectorError(f"the netlist holds no {name} of the {part.title}")
        instance = instances[name]
        if instance.model != part.model:
            raise CollectorError(f"{name} is a {instance.model}, not a {part.model}")
        if len(instance.nets) != len(TERMINALS[part.model]):
            raise CollectorError(f"{name} takes {len(TERMINALS[part.model])} nets, not {len(instance.nets)}")
        on_node = [terminal for terminal in part.terminals if instance.net(terminal) == node]
        if len(on_node) != 1:
            raise CollectorError(f"{name} does not join {node.upper()} at its "
                                 f"{' or '.join(part.terminals)} terminal exactly once")
    return {part.key: [instances[name] for name in part.instances] for part in parts}


def node_terminal(instance, part, node=NODE):
    return next(terminal for terminal in part.terminals if instance.net(terminal) == node)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def fixture(bench_text, where):
    """Body of the ac bench up to its analyses, the XDUT line's nodes and the names of its AC sources."""
    lines = bench_text.splitlines()[1:]
    stops = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    if not stops:
        raise CollectorError(f"{where} has no .control section")
    body = lines[:stops[0]]
    dut = [line.split() for line in body if line.split()[:1] and line.split()[0].lower() == "xdut"]
    if len(dut) != 1 or dut[0][-1].lower() != TOP_CELL:
        raise CollectorError(f"{where} instantiates {TOP_CELL} not exactly once as XDUT")
    drives = [line.split()[0].lower() for line in body
              if re.match(r"^\s*V\S*\s+\S+\s+\S+\s+.*\bac\b", line, re.I)]
    if not drives:
        raise CollectorError(f"{where} drives no AC source")
    return body, dut[0][1:-1], drives


def bench_node(net, ports, dut_nodes):
    """Node name of a top-cell net as the bench sees it."""
    if net in ports:
        return dut_nodes[ports.index(net)]
    return f"xdut.{net}"


def probe(instance, output):
    kind, inner = INNER[instance.model]
    return f"@{kind}.xdut.{instance.name}.{inner}[{output}]"


def copy_lines(tag, instance, terminal, ports, dut_nodes):
    """A lone copy of an instance, every terminal held at the original net, one terminal driven in AC.

    The copy draws its currents from its own controlled sources, so it
    loads nothing in the circuit.
    """
    nodes, lines = [], []
    for name, net in zip(TERMINALS[instance.model], instance.nets):
        source = bench_node(net, ports, dut_nodes)
        held = f"{tag}_{name}"
        if name == terminal:
            lines += [f"E{tag}{name} {held}_bias 0 {source} 0 1",
                      f"V{tag}{name} {held}_bias {held} dc 0 ac 1"]
        else:
            lines.append(f"E{tag}{name} {held} 0 {source} 0 1")
        nodes.append(held)
    parameters = [word for word in instance.words[1:] if "=" in word]
    lines.append(f"X{tag} {' '.join(nodes)} {instance.model} {' '.join(parameters)}")
    return lines


def deck_body(bench_text, ports, instances, parts, where="bench"):
    """Bench body with the copies and the analyses of the budget."""
    body, dut_nodes, drives = fixture(bench_text, where)
    bleeder, load = parts["bleeder"][0], parts["load"][0]
    follower = parts["follower"][0]
    load_end = node_terminal(load, PART["load"])
    if FOLLOWER_MIRROR not in instances:
        raise CollectorError(f"the netlist holds no {FOLLOWER_MIRROR}, the follower of {MIRROR.upper()}")
    mirror = instances[FOLLOWER_MIRROR]
    if mirror.model != "npn13g2" or mirror.net("b") != MIRROR:
        raise CollectorError(f"{FOLLOWER_MIRROR} is not an npn13G2 with its base on {MIRROR.upper()}")

    lines = [*body, "",
             "* Lone copies of the bleeder and the collector load at the operating point",
             *copy_lines("cb", bleeder, "d", ports, dut_nodes),
             *copy_lines("cl", load, load_end, ports, dut_nodes),
             "", ".control", "op"]

    # Operating-point outputs
    names = [f"{NODE}_v"]
    lines.append(f"let {NODE}_v = v({bench_node(NODE, ports, dut_nodes)})")
    for key in ("pair", "side", "follower"):
        for instance in parts[key]:
            outputs = FOLLOWER_OUTPUTS if key == "follower" else NPN_OUTPUTS
            for output in outputs:
                lines.append(f"let {instance.name}_{output} = {probe(instance, output)}")
                names.append(f"{instance.name}_{output}")
    for output in MOS_OUTPUTS:
        lines.append(f"let {bleeder.name}_{output} = {probe(bleeder, output)}")
        names.append(f"{bleeder.name}_{output}")
    lines += [f"print {' '.join(names[start:start + 6])}" for start in range(0, len(names), 6)]

    # Differential follower gain with the fixture's drive
    emitter = bench_node(follower.net("e"), ports, dut_nodes)
    emitter_mirror = bench_node(mirror.net("e"), ports, dut_nodes)
    a, b = bench_node(NODE, ports, dut_nodes), bench_node(MIRROR, ports, dut_nodes)
    collector = bench_node(follower.net("c"), ports, dut_nodes)
    collector_mirror = bench_node(mirror.net("c"), ports, dut_nodes)
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let follower_gain = real((v({emitter}) - v({emitter_mirror}))/(v({a}) - v({b})))",
              f"let follower_swing = -real((v({collector}) - v({collector_mirror}))/(v({a}) - v({b})))",
              "print follower_gain follower_swing"]

    # The copies with the fixture silent, so that the held terminals stay still
    omega = 2 * math.pi * FREQUENCY
    lines += [f"alter @{drive}[acmag] = 0" for drive in drives]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let bleeder_copy_f = imag(i(vcbd)/v(cb_d))/{omega:.10g}",
              f"let load_copy_f = imag(i(vcl{load_end})/v(cl_{load_end}))/{omega:.10g}",
              "print bleeder_copy_f load_copy_f",
              ".endc", "", ".end"]
    names += ["follower_gain", "follower_swing", "bleeder_copy_f", "load_copy_f"]
    return "\n".join(lines) + "\n", names


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def read_figures(text, names, where):
    """{name: value} of every name, each printed exactly once as 'name = value'."""
    found = {}
    wanted = set(names)
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise CollectorError(f"{where} line {number}: unparsed line {line.strip()!r}") from None
        if name in found:
            raise CollectorError(f"{where} line {number}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CollectorError(f"{where}: no vector {missing[0]} was printed ({len(missing)} missing)")
    return found


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def checked(value, where):
    """A capacitance that is a number and not negative."""
    if not math.isfinite(value) or value < 0:
        raise CollectorError(f"{where} is {value:g} F, not a capacitance")
    return value


def check_gain(gain):
    low, high = GAIN_RANGE
    if not (math.isfinite(gain) and low < gain < high):
        raise CollectorError(f"the follower gain is {gain:g}, outside {low:g} to {high:g}")
    return gain


def check_swing(swing):
    low, high = SWING_RANGE
    if not (math.isfinite(swing) and low <= swing < high):
        raise CollectorError(f"the follower's collector swings {swing:g} times against the node, "
                             f"outside {low:g} to {high:g}")
    return swing


def check_copy(outputs_f, copy_f):
    """The PSP outputs of the bleeder against the drain admittance of its copy."""
    if not copy_f > 0:
        raise CollectorError(f"the copy of the bleeder shows {copy_f:g} F on its drain")
    error = outputs_f / copy_f - 1.0
    if abs(error) > COPY_AGREEMENT:
        raise CollectorError(f"the bleeder's PSP outputs give {outputs_f * 1e15:.2f} fF, its copy "
                             f"{copy_f * 1e15:.2f} fF ({error:+.1%}, limit {COPY_AGREEMENT:.0%})")
    return error


def display(names):
    return ", ".join(name[1:].upper() for name in names)


def npn_components(part, instances, figures, overlap, follower_gain=None, follower_swing=0.0):
    outputs = NPN_OUTPUTS if follower_gain is None else FOLLOWER_OUTPUTS
    total = {output: sum(figures[f"{instance.name}_{output}"] for instance in instances) for output in outputs}
    nx_values = []
    for instance in instances:
        nx = instance.parameter("Nx")
        if nx not in overlap["cbco"]:
            raise CollectorError(f"{instance.name} has Nx {nx}, for which the overlap table holds no value")
        nx_values.append(nx)
    cbco = sum(overlap["cbco"][nx] for nx in nx_values)
    nx_text = f"Nx {' + '.join(nx_values)}"
    components = [
        Component(part, "base-collector junction", "cbc + cbcx", total["cbc"] + total["cbcx"]),
        Component(part, "extrinsic base-collector junction", "cbep", total["cbep"]),
    ]
    if follower_gain is None:
        components.append(Component(part, "collector-substrate junction", "cbcp", total["cbcp"]))
    components.append(Component(part, "base-collector overlap", f"CBCO of the model, {nx_text}", cbco))
    if follower_gain is not None:
        # RC3 swings the follower's collector against the node, which counts its base-collector parts again
        crossing = total["cbc"] + total["cbcx"] + total["cbep"] + cbco
        components.append(Component(part, "base-collector, collector swing",
                                    f"(cbc + cbcx + cbep + CBCO) S, S = {follower_swing:.3f}",
                                    crossing * follower_swing))
        cbeo = sum(overlap["cbeo"][nx] for nx in nx_values)
        components.append(Component(part, "base-emitter, bootstrapped",
                                    f"(cbe + cbex + CBEO)(1 - G), G = {follower_gain:.3f}",
                                    (total["cbe"] + total["cbex"] + cbeo) * (1.0 - follower_gain)))
    return components


def budget(parts, figures, overlap, wiring_f, wiring_source):
    """Components of the node's capacitance in F, with the bleeder's copy check."""
    gain = check_gain(figures["follower_gain"])
    swing = check_swing(figures["follower_swing"])
    bleeder = parts["bleeder"][0]
    components = [
        *npn_components(PART["pair"], parts["pair"], figures, overlap),
        *npn_components(PART["side"], parts["side"], figures, overlap),
        *npn_components(PART["follower"], parts["follower"], figures, overlap, gain, swing),
        Component(PART["bleeder"], "intrinsic drain", "cdd", figures[f"{bleeder.name}_cdd"]),
        Component(PART["bleeder"], "gate-drain overlap", "cgdol", figures[f"{bleeder.name}_cgdol"]),
        Component(PART["bleeder"], "drain junction", "cjd", figures[f"{bleeder.name}_cjd"]),
        Component(PART["load"], "end to substrate", "AC admittance of a lone copy", figures["load_copy_f"]),
        Component(WIRING_PART, "wiring of the node", wiring_source, wiring_f),
    ]
    for component in components:
        checked(component.value_f, f"{component.part.title} {component.label}")
    outputs_f = sum(component.value_f for component in components if component.part.key == "bleeder")
    copy_error = check_copy(outputs_f, figures["bleeder_copy_f"])
    return components, {"follower_gain": gain, "follower_swing": swing, "bleeder_copy_f": figures["bleeder_copy_f"],
                        "bleeder_copy_error": copy_error, "node_v": figures[f"{NODE}_v"]}


def part_totals(components):
    """[(part, total in F)] in the order of the table."""
    totals = {}
    for component in components:
        totals.setdefault(component.part, 0.0)
        totals[component.part] += component.value_f
    return list(totals.items())


def largest(totals):
    """The part of the largest capacitance, the first of equals."""
    best = None
    for part, value in totals:
        if best is None or value > best[1]:
            best = (part, value)
    if best is None:
        raise CollectorError("the budget holds no part")
    return best


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def extracted_wiring(path, parasitics):
    path = Path(path)
    if not path.is_file():
        raise CollectorError(f"{path}: extracted netlist not found; run signoff first")
    try:
        figure = wiring.wiring(path.read_text(errors="replace"), str(path))["collector"]
    except wiring.WiringError as error:
        raise CollectorError(str(error)) from None
    return figure * 1e-15, f"lynkor.wiring of the {parasitics} extraction"


def committed_wiring(path=WIRING):
    path = Path(path)
    if not path.is_file():
        raise CollectorError(f"{path}: wiring file not found")
    try:
        document = json.loads(path.read_text())
        figure = float(document["nodes"]["collector"])
        parasitics = document["parasitics"]
    except (ValueError, KeyError, TypeError) as error:
        raise CollectorError(f"{path}: no collector figure ({error})") from None
    if not math.isfinite(figure) or figure < 0:
        raise CollectorError(f"{path}: collector figure {figure:g} fF is not a capacitance")
    return figure * 1e-15, f"wiring.json ({parasitics} extraction), no extracted netlist given"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(netlist=NETLIST, folder=FOLDER, wiring_f=None, wiring_source=None, bench=BENCH,
        pdk_root=ngspice.PDK_ROOT):
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise CollectorError(f"{netlist}: schematic netlist not found; run make netlist first")
    bench = Path(bench)
    if not bench.is_file():
        raise CollectorError(f"{bench}: bench not found")
    ports, instances = top_cell(netlist.read_text(errors="replace"), str(netlist))
    parts = node_parts(instances)
    body, names = deck_body(bench.read_text(), ports, instances, parts, str(bench))

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "collector.sp").write_text(f"{TITLE}\n{body}")
    deck = ngspice.compose(folder / "collector.sp", netlist, vdd=VDD, temp=TEMP, corner=ngspice.TYPICAL)
    try:
        ngspice.run(deck, folder, timeout=TIMEOUT, pdk_root=pdk_root)
    except ngspice.SimulationError as error:
        raise CollectorError(str(error)) from None
    log = folder / ngspice.LOG_NAME
    figures = read_figures(log.read_text(errors="replace"), names, str(log))

    try:
        overlap = devices.overlap_capacitances(devices.models_folder(pdk_root))
    except devices.DeviceError as error:
        raise CollectorError(str(error)) from None
    if wiring_f is None:
        wiring_f, wiring_source = committed_wiring()
    components, notes = budget(parts, figures, overlap, wiring_f, wiring_source)
    return {"netlist": str(netlist), "components": components, "parts": parts, **notes}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def rows(result):
    """(part, devices, component, source, fF) of every component."""
    found = []
    for component in result["components"]:
        part = component.part
        names = display(part.instances) if part.instances else NODE.upper()
        found.append((part.title, names, component.label, component.source, component.value_f * 1e15))
    return found


def summary(result):
    totals = part_totals(result["components"])
    total = sum(value for _, value in totals)
    wiring_f = sum(value for part, value in totals if part.key == "wiring")
    part, value = largest(totals)
    return totals, total, total - wiring_f, part, value


def text_report(result):
    totals, total, device_f, part, value = summary(result)
    table = rows(result)
    widths = [max(len(row[column]) for row in table) for column in range(4)]
    lines = [f"collector node {NODE.upper()} of {TOP_CELL} at typical (tt, {TEMP:g} C, {VDD:.1f} V) "
             f"with the fixture of the ac bench",
             f"netlist {shown(result['netlist'])}, {NODE.upper()} at {result['node_v']:.3f} V", ""]
    header = ("part", "devices", "component", "source")
    lines.append("  ".join(f"{word:{width}s}" for word, width in zip(header, widths)) + "       fF")
    for row in table:
        lines.append("  ".join(f"{word:{width}s}" for word, width in zip(row[:4], widths)) + f"  {row[4]:7.2f}")
    lines.append("")
    for part_entry, part_value in totals:
        lines.append(f"  {part_entry.title:18s} {part_value * 1e15:7.2f} fF  {part_value / total:6.1%}")
    lines += [f"  {'devices':18s} {device_f * 1e15:7.2f} fF",
              f"  {'total':18s} {total * 1e15:7.2f} fF", "",
              f"largest part: {part.title}, {value * 1e15:.2f} fF ({value / total:.0%} of the total)",
              f"follower gain G = {result['follower_gain']:.3f}, differential, at {FREQUENCY / 1e6:g} MHz",
              f"follower collector swing S = {result['follower_swing']:.3f} of the node's, in antiphase",
              f"bleeder drain by AC admittance of a lone copy: {result['bleeder_copy_f'] * 1e15:.2f} fF, "
              f"the PSP outputs {result['bleeder_copy_error']:+.1%} from it"]
    return "\n".join(lines)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def paragraph(text):
    return textwrap.wrap(text, 79, break_long_words=False, break_on_hyphens=False)


def rst_report(result, command, name):
    totals, total, device_f, part, value = summary(result)
    rule = ".. " + "-" * 76
    lines = [f".. Generated by {command}. Do not edit.", rule,
             f".. {name}   capacitance budget of the collector node A1", rule, ""]
    lines += paragraph(
             f"The following table was made by ``{command}`` on the schematic netlist "
             f"``{shown(result['netlist'])}``, at typical (tt, {TEMP:g} C, {VDD:.1f} V) with the fixture of the "
             f"ac bench. It holds each component of the capacitance on {NODE.upper()} with the operating-point "
             f"output or the run that gives it. {NODE.upper()} rests at {result['node_v']:.3f} V. The follower "
             f"gain G is {result['follower_gain']:.3f}, the differential gain from {NODE.upper()} to the output "
             f"at {FREQUENCY / 1e6:g} MHz in the same run, and S is {result['follower_swing']:.3f}, the swing of "
             f"the follower's collector against {NODE.upper()} in antiphase, which RC3 gives it.")
    lines.append("")
    body = [(row[0], row[1], row[2], row[3], f"{row[4]:.2f}") for row in rows(result)]
    lines += list_table(("Part", "Devices", "Component", "Source", "C (fF)"), body, (16, 12, 24, 36, 12))
    lines += ["", "The parts add up as in the following table.", ""]
    body = [(entry.title, f"{entry_value * 1e15:.2f}", f"{entry_value / total:.0%}") for entry, entry_value in totals]
    body += [("devices", f"{device_f * 1e15:.2f}", f"{device_f / total:.0%}"),
             ("total", f"{total * 1e15:.2f}", "100%")]
    lines += list_table(("Part", "C (fF)", "Share"), body, (40, 30, 30))
    lines.append("")
    lines += paragraph(f"The largest part is the {part.title} ({value * 1e15:.2f} fF). An AC run at "
                       f"{FREQUENCY / 1e6:g} MHz of a lone copy of the bleeder at the same operating point gives "
                       f"{result['bleeder_copy_f'] * 1e15:.2f} fF on its drain, and the sum of the three PSP "
                       f"outputs lies {result['bleeder_copy_error']:+.1%} from it.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lynkor.collector",
                                     description="Capacitance budget of the collector node A1 at typical.")
    parser.add_argument("--netlist", default=str(NETLIST), help="schematic netlist of readout_amp")
    parser.add_argument("--extracted", help="extracted netlist whose wiring the table takes")
    parser.add_argument("--parasitics", choices=("c", "rc"), help="what the extracted netlist holds")
    parser.add_argument("--output", help="RST file that the table is written into")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder")
    arguments = parser.parse_args(argv)
    if (arguments.extracted is None) != (arguments.parasitics is None):
        parser.error("--extracted and --parasitics go together")

    try:
        wiring_f = wiring_source = None
        if arguments.extracted:
            wiring_f, wiring_source = extracted_wiring(arguments.extracted, arguments.parasitics)
        result = run(arguments.netlist, arguments.folder, wiring_f, wiring_source)
    except CollectorError as error:
        print(f"collector: error: {error}", file=sys.stderr)
        return 1

    print(text_report(result))
    if arguments.output:
        words = ["python -m lynkor.collector"]
        if arguments.extracted:
            words += ["--extracted", arguments.extracted, "--parasitics", arguments.parasitics]
        if arguments.netlist != str(NETLIST):
            words += ["--netlist", arguments.netlist]
        words += ["--output", arguments.output]
        output = Path(arguments.output)
        output.write_text(rst_report(result, " ".join(words), output.name))
        print(f"collector: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
