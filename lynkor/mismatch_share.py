# ----------------------------------------------------------------------------
# mismatch_share.py   each device group's share of the gain spread
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import shutil
import statistics
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from lynkor import ngspice

ROOT        = Path(__file__).resolve().parent.parent
CONFIG      = ROOT / "signoff" / "readout_amp.toml"
LIMITS      = ROOT / "signoff" / "readout_amp.limits.toml"
EXTRACTED   = ROOT / "build" / "signoff" / "readout_amp" / "netlists" / "readout_amp.spice"
REFERENCE   = ROOT / "build" / "signoff" / "readout_amp" / "spec" / "ac"
OUTPUT      = ROOT / "build" / "mismatch_share"
TOP_CELL    = "readout_amp"
SPEC_ROW    = "gain_mismatch"
CORNER      = "typical"
BENCH       = "ac"
FIGURE      = "gain_db"
SUPPLY      = "supply_a"
WORKERS     = 4
TIMEOUT     = 300.0

# Mismatch sections of the kit at typical
LIBRARIES = (
    ("cornerMOSlv.lib", "mos_tt_mismatch"),
    ("cornerMOShv.lib", "mos_tt_mismatch"),
    ("cornerRES.lib",   "res_typ_mismatch"),
    ("cornerCAP.lib",   "cap_typ_mismatch"),
    ("cornerHBT.lib",   "hbt_typ_mismatch"),
)

# Limits of the checks
REPRODUCE_DB = 0.01
SETTLED_DB   = 1e-6
SAME_AREA    = 1e-6

ALL_ON  = "all_on"
ALL_OFF = "all_off"


class ShareError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------

# Terminal order of each kit device as it stands on an instance line
TERMINALS = {
    "npn13g2":      ("c", "b", "e", "bn"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "rppd":         ("1", "2", "bn"),
    "rhigh":        ("1", "2", "bn"),
    "cap_cmim":     ("plus", "minus"),
}


@dataclasses.dataclass(frozen=True)
class Group:
    key: str
    title: str
    devices: str
    roles: tuple


def role(name, model, nets):
    return name, model, tuple(nets.split())


# Roles are matched by device and nets, so that the schematic netlist and the
# extracted one, whose instances are renamed, split and merged, fall apart alike.
# Nets of the bias cell carry the prefix the extraction gives them.
GROUPS = (
    Group("reference_core", "reference core", "QA, QB1 to QB8, RE1 to RE8, RP, RCAS", (
        role("QA",   "npn13g2",      "xbias_na xbias_na vss vss"),
        *(role(f"QB{k}", "npn13g2", f"xbias_nc xbias_na xbias_ne{k} vss") for k in range(1, 9)),
        *(role(f"RE{k}", "rppd", f"xbias_ne{k} xbias_ne vss") for k in range(1, 9)),
        role("RP",   "rppd",         "xbias_ne vss vss"),
        role("RCAS", "rppd",         "vbp xbias_nc vss"),
    )),
    Group("reference_mirror", "reference mirror", "MPA, MPB", (
        role("MPA",  "sg13_hv_pmos", "xbias_na vbp vcc vcc"),
        role("MPB",  "sg13_hv_pmos", "vbp vbp vcc vcc"),
    )),
    Group("mirror_mnd", "MPC and MND", "MPC, MND", (
        role("MPC",  "sg13_hv_pmos", "vbn vbp vcc vcc"),
        role("MND",  "sg13_hv_nmos", "vbn vbn vss vss"),
    )),
    Group("tail", "tail source", "MN7", (
        role("MN7",  "sg13_hv_nmos", "tail vbn vss vss"),
    )),
    Group("follower_sinks", "follower sinks", "MN5, MN6", (
        role("MN5",  "sg13_hv_nmos", "outn vbn vss vss"),
        role("MN6",  "sg13_hv_nmos", "outp vbn vss vss"),
    )),
    Group("input_pair", "input pair", "Q1A, Q1B, Q2A, Q2B", (
        role("Q1",   "npn13g2",      "a1 b1 tail vss"),
        role("Q2",   "npn13g2",      "a2 b2 tail vss"),
    )),
    Group("followers", "followers", "Q3, Q4", (
        role("Q3",   "npn13g2",      "c3 a1 outn vss"),
        role("Q4",   "npn13g2",      "c4 a2 outp vss"),
    )),
    Group("bleeders", "bleeders", "MP1, MP2", (
        role("MP1",  "sg13_hv_pmos", "a1 vbp vcc vcc"),
        role("MP2",  "sg13_hv_pmos", "a2 vbp vcc vcc"),
    )),
    Group("vbb", "VBB string", "RBB, MNB", (
        role("RBB",  "rppd",         "vcc vbb vss"),
        role("MNB",  "sg13_hv_nmos", "vbb vbn vss vss"),
    )),
    Group("side", "side transistors and VBW", "QS1, QS2, RS1, RS2, RBW, MNW", (
        role("QS1",  "npn13g2",      "a1 vbw es1 vss"),
        role("QS2",  "npn13g2",      "a2 vbw es2 vss"),
        role("RS1",  "rppd",         "es1 tail vss"),
        role("RS2",  "rppd",         "es2 tail vss"),
        role("RBW",  "rppd",         "vcc vbw vss"),
        role("MNW",  "sg13_hv_nmos", "vbw vbn vss vss"),
    )),
    Group("startup", "start-up", "MPSU, MNSU, MNST", (
        role("MPSU", "sg13_hv_pmos", "xbias_su vss vcc vcc"),
        role("MNSU", "sg13_hv_nmos", "xbias_su vbn vss vss"),
        role("MNST", "sg13_hv_nmos", "vbp xbias_su vss vss"),
    )),
    Group("resistors", "resistors", "RA1, RA2, RF1, RF2, RB1, RB2, RC3, RC4", (
        role("RA1",  "rppd",         "vcc a1 vss"),
        role("RA2",  "rppd",         "vcc a2 vss"),
        role("RF1",  "rppd",         "outn inp vss"),
        role("RF2",  "rppd",         "outp inn vss"),
        role("RB1",  "rhigh",        "vbb b1 vss"),
        role("RB2",  "rhigh",        "vbb b2 vss"),
        role("RC3",  "rppd",         "vcc c3 vss"),
        role("RC4",  "rppd",         "vcc c4 vss"),
    )),
    Group("capacitors", "capacitors", "C1_1 to C1_4, C2_1 to C2_4, CF1, CF2", (
        role("C1",   "cap_cmim",     "inp b1"),
        role("C2",   "cap_cmim",     "inn b2"),
        role("CF1",  "cap_cmim",     "outn inp"),
        role("CF2",  "cap_cmim",     "outp inn"),
    )),
)


def signature(model, nets):
    """Device and nets, with the terminals that can swap taken as a set."""
    if model not in TERMINALS:
        raise ShareError(f"{model} is not a kit device with mismatch")
    if len(nets) != len(TERMINALS[model]):
        raise ShareError(f"{model} takes {len(TERMINALS[model])} nets, not {len(nets)}")
    if model in ("sg13_hv_pmos", "sg13_hv_nmos"):
        return model, frozenset((nets[0], nets[2])), nets[1], nets[3]
    if model in ("rppd", "rhigh"):
        return model, frozenset(nets[:2]), nets[2]
    if model == "cap_cmim":
        return model, frozenset(nets)
    return (model, *nets)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Instance:
    path: tuple
    model: str
    nets: tuple
    line: int

    @property
    def name(self):
        return ".".join(self.path)


def statements(text):
    """(first line, last line, words) of every statement, continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise ShareError(f"line {number + 1} continues no statement")
            first, _, previous = found[-1]
            rest = [words[0][1:], *words[1:]] if words[0] != "+" else words[1:]
            found[-1] = (first, number, previous + rest)
        else:
            found.append((number, number, words))
    return found


def cells_of(text):
    """{cell: (ports, [(last line, words)])} of the subcircuits in a netlist."""
    cells, current = {}, None
    for _, last, words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ShareError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            cells[current][1].append((last, words))
    return cells


def instances_of(text, top=TOP_CELL):
    """Kit device instances of the top cell, flattened, with canonical nets."""
    cells = cells_of(text)
    if top not in cells:
        raise ShareError(f"the netlist holds no subcircuit {top}")
    uses = {}
    for _, body in cells.values():
        for _, words in body:
            model = model_of(words)
            uses[model] = uses.get(model, 0) + 1

    found = []

    def walk(cell, path, mapping):
        for last, words in cells[cell][1]:
            model = model_of(words)
            nets = [net(word.lower(), mapping, path) for word in words[1:words.index(model_word(words))]]
            here = (*path, words[0].lower())
            if model in TERMINALS:
                found.append(Instance(here, model, tuple(nets), last))
            elif model in cells:
                # An instance switch is written into the cell's own lines, so a
                # cell used twice could not have its copies switched apart.
                if uses[model] > 1:
                    raise ShareError(f"subcircuit {model} is used {uses[model]} times")
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise ShareError(f"{'.'.join(here)} connects {len(nets)} nets to {len(ports)} ports of {model}")
                walk(model, here, dict(zip(ports, nets)))
            else:
                raise ShareError(f"{'.'.join(here)} is a {model}, neither a kit device nor a subcircuit of the netlist")

    walk(top, (), {port: port for port in cells[top][0]})
    return found


def model_word(words):
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ShareError(f"instance {words[0]} names no device")
    return plain[-1]


def model_of(words):
    return model_word(words).lower()


def net(name, mapping, path):
    if name in mapping:
        return mapping[name]
    return "_".join((*path, name)) if path else name


# ----------------------------------------------------------------------------
# Group assignment
# ----------------------------------------------------------------------------

def assign(instances, groups=GROUPS):
    """{group key: [instances]}, with every instance in exactly one group and no group empty."""
    owner, matched = {}, {}
    for group in groups:
        for name, model, nets in group.roles:
            key = signature(model, nets)
            if key in owner:
                raise ShareError(f"roles {owner[key][1]} and {name} have the same device and nets")
            owner[key] = (group.key, name)
            matched[(group.key, name)] = 0

    result = {group.key: [] for group in groups}
    for instance in instances:
        key = signature(instance.model, instance.nets)
        if key not in owner:
            raise ShareError(f"instance {instance.name} ({instance.model} {' '.join(instance.nets)}) is in no group")
        result[owner[key][0]].append(instance)
        matched[owner[key]] += 1

    empty = [f"{group}:{name}" for (group, name), count in matched.items() if count == 0]
    if empty:
        raise ShareError(f"no instance of the netlist matches {', '.join(empty)}")
    return result


def switched_off(text, instances):
    """The netlist with mm_ok=0 on the last line of every instance given."""
    lines = text.splitlines()
    for instance in instances:
        if "mm_ok=" in lines[instance.line].lower():
            raise ShareError(f"instance {instance.name} already sets mm_ok")
        lines[instance.line] += " mm_ok=0"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Kit libraries with aligned draws
# ----------------------------------------------------------------------------

# ngspice 45 draws no random number for agauss or gauss when the variation or
# sigma is zero, so mm_ok=0 on one instance moves the draws of every instance
# after it. In the copy every call draws, and mm_ok=0 multiplies the draw by zero.
SWITCH      = r"\(mm_ok != 1 \? 0 : 1\)"
RANDOM_CALL = re.compile(r"\b(a?gauss)\(([^,()]+),([^,]+),\s*" + SWITCH + r"\s*\)")
ANY_RANDOM  = re.compile(r"\b(a?gauss|a?unif|limit)\s*\(", re.I)


def aligned(text, where="library"):
    """Library text whose switched random calls always draw."""
    count = 0

    def rewrite(match):
        nonlocal count
        count += 1
        kind, nominal, variation = match[1], match[2].strip(), match[3].strip()
        if kind == "gauss":
            variation = f"({nominal})*({variation})"
        return f"({nominal} + agauss(0, {variation}, 1)*(mm_ok != 1 ? 0 : 1))"

    result = RANDOM_CALL.sub(rewrite, text)
    calls = sum(len(ANY_RANDOM.findall(line)) for line in text.splitlines() if not line.lstrip().startswith("*"))
    if calls != count:
        raise ShareError(f"{where}: {calls - count} of {calls} random calls cannot be switched")
    return result, count


INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.I)


def included_from(text, folder):
    """Library text whose includes of sibling files name the copy by its full path."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            sibling = folder / match[2].strip("'\"")
            if sibling.is_file():
                line = f"{match[1]}{sibling.resolve()}{match[3]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def aligned_models(source, folder):
    """A copy of the kit's model folder with every mismatch library aligned."""
    source, folder = Path(source), Path(folder)
    if not (source / "cornerHBT.lib").is_file():
        raise ShareError(f"{source} holds no kit models")
    folder.mkdir(parents=True, exist_ok=True)
    texts, total = {}, 0
    for path in sorted(source.iterdir()):
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if path.name.endswith("_mismatch.lib"):
            text, count = aligned(text, path.name)
            total += count
        texts[path.name] = text
    if total == 0:
        raise ShareError(f"{source} holds no switched random call")

    # The kit's start-up file puts its own model folder on the source path, and
    # ngspice then reads a bare include from there, not from the copy. Sibling
    # files are therefore included by their full path.
    for name, text in texts.items():
        (folder / name).write_text(text)
    for name, text in texts.items():
        (folder / name).write_text(included_from(text, folder))
    return folder


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Setting:
    vdd: float
    temp: float
    samples: int
    deck: Path
    post: str


def load_setting(config=CONFIG, limits=LIMITS):
    """Corner, sample count and ac bench of the sign-off row."""
    try:
        bench = [entry for entry in tomllib.loads(Path(config).read_text())["bench"] if entry["name"] == BENCH]
        document = tomllib.loads(Path(limits).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ShareError(f"the sign-off configuration cannot be read: {error}") from None
    corners = [corner for corner in document.get("corner", []) if corner.get("name") == CORNER]
    rows = [row for row in document.get("spec", []) if row.get("name") == SPEC_ROW]
    if len(bench) != 1 or len(corners) != 1 or len(rows) != 1:
        raise ShareError(f"the sign-off configuration needs one bench {BENCH}, one corner {CORNER} and one row {SPEC_ROW}")
    corner, row = corners[0], rows[0]
    if corner.get("process") != "tt" or any(corner.get(kind, "typ") != "typ" for kind in ("res", "cap", "hbt")):
        raise ShareError(f"corner {CORNER} is not the kit's typical process")
    if row.get("figure") != f"{BENCH}.{FIGURE}" or int(row.get("samples", 0)) < 2:
        raise ShareError(f"row {SPEC_ROW} is not {BENCH}.{FIGURE} over samples")
    return Setting(float(corner["vdd"]), float(corner["temp"]), int(row["samples"]),
                   ROOT / bench[0]["deck"], bench[0].get("post", ""))


def area_name(instance):
    return "area_" + "_".join(instance.path)


def probe_lines(hbts):
    """Operating point with the supply current and the area of every npn13G2."""
    lines = ["op", f"let {SUPPLY} = -i(vcc)", f"print {SUPPLY}"]
    for instance in hbts:
        lines += [f"let {area_name(instance)} = @q.xdut.{'.'.join(instance.path)}.qnpn13g2[area]",
                  f"print {area_name(instance)}"]
    return lines


def compose(bench_text, netlist, seed, models, setting, hbts):
    """The sign-off sample deck with the operating-point probes after the sweep."""
    title, _, body = bench_text.partition("\n")
    lines = body.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise ShareError("the bench has no .endc line to put the probes before")
    lines[ends[-1]:ends[-1]] = probe_lines(hbts)
    head = [title, *(f".lib {Path(models) / name} {section}" for name, section in LIBRARIES)]
    head += [f".option seed={seed}", f".temp {setting.temp:g}", f".param vdd={setting.vdd:g}",
             f'.include "{Path(netlist).resolve()}"']
    return "\n".join(head + lines) + "\n"


def sample_figures(values, hbts, where):
    """Gain, supply current and areas of one run, each present and finite."""
    names = [FIGURE, SUPPLY, *(area_name(instance) for instance in hbts)]
    result = {}
    for name in names:
        value = values.get(name)
        if value is None:
            raise ShareError(f"{where}: {name} was not printed")
        if not math.isfinite(value):
            raise ShareError(f"{where}: {name} is {value}")
        result[name] = value
    if result[SUPPLY] <= 0:
        raise ShareError(f"{where}: the supply current is {result[SUPPLY]:g} A")
    return result


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Share:
    key: str
    title: str
    devices: str
    instances: int
    gain_sigma: float
    gain_low: float
    gain_high: float
    supply_sigma_pct: float


def spread(values):
    """Sample standard deviation, lowest and highest of a list of figures."""
    values = list(values)
    if len(values) < 2:
        raise ShareError(f"a spread needs two values or more, not {len(values)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ShareError("a figure of the spread is not a finite number")
    return statistics.stdev(values), min(values), max(values)


def share_of(key, title, devices, instances, samples):
    gains = [sample[FIGURE] for sample in samples]
    supplies = [sample[SUPPLY] for sample in samples]
    sigma, low, high = spread(gains)
    supply_sigma, _, _ = spread(supplies)
    return Share(key, title, devices, instances, sigma, low, high, 100 * supply_sigma / statistics.fmean(supplies))


def largest(shares):
    """The share with the largest gain spread."""
    shares = list(shares)
    if not shares:
        raise ShareError("there is no share to pick from")
    return max(shares, key=lambda share: share.gain_sigma)


def sum_of_squares(shares, whole):
    """Root of the summed group variances and its ratio to the all-on sigma."""
    root = math.sqrt(sum(share.gain_sigma ** 2 for share in shares))
    if whole.gain_sigma <= 0:
        raise ShareError("the all-on spread is zero, so no share can be had")
    return root, root / whole.gain_sigma


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

GAIN_LINE = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$")


def read_reference(folder, samples):
    """Sign-off's gain of every sample, from the post log of its run folder."""
    found = []
    for seed in range(1, samples + 1):
        path = Path(folder) / f"{CORNER}_sample_{seed}" / "post.log"
        if not path.is_file():
            raise ShareError(f"{path} is missing; run signoff first")
        values = [match[1] for match in map(GAIN_LINE.match, path.read_text(errors="replace").splitlines()) if match]
        if len(values) != 1:
            raise ShareError(f"{path} holds {len(values)} {FIGURE} lines")
        try:
            value = float(values[0])
        except ValueError:
            raise ShareError(f"{path} gives {FIGURE} as {values[0]}") from None
        if not math.isfinite(value):
            raise ShareError(f"{path} gives {FIGURE} as {values[0]}")
        found.append(value)
    return found


def reproduce(reference, gains, tolerance=REPRODUCE_DB):
    """Largest difference to sign-off's figures, which must stay within the tolerance."""
    if len(reference) != len(gains):
        raise ShareError(f"sign-off has {len(reference)} samples and this run {len(gains)}")
    worst, seed = max((abs(a - b), seed) for seed, (a, b) in enumerate(zip(reference, gains), start=1))
    if worst > tolerance:
        raise ShareError(f"all on differs from sign-off by {worst:.4f} dB at sample {seed}, more than {tolerance:g} dB")
    return worst


def settled(share, tolerance=SETTLED_DB):
    """All off must leave no spread."""
    if share.gain_sigma > tolerance:
        raise ShareError(f"{share.title} spreads by {share.gain_sigma:.3g} dB, so mismatch is left on somewhere")


def check_areas(on, off, group, reference, where):
    """npn13G2 areas of a group run: the all-on value where on, 1 where off."""
    for instance in on:
        if not math.isclose(group[area_name(instance)], reference[area_name(instance)], rel_tol=SAME_AREA):
            raise ShareError(f"{where}: {instance.name} has area {group[area_name(instance)]:.6g} "
                             f"where all on gave {reference[area_name(instance)]:.6g}, so the draws moved")
    for instance in off:
        if not math.isclose(group[area_name(instance)], 1.0, rel_tol=SAME_AREA):
            raise ShareError(f"{where}: {instance.name} is switched off but has area {group[area_name(instance)]:.6g}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(shares):
    """The shares as an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 34 14 18 12", "",
             "   * - Group", "     - Devices", "     - Gain sigma (dB)", "     - Gain range (dB)",
             "     - Supply current sigma (%)"]
    for share in shares:
        lines += [f"   * - {share.title}", f"     - {share.devices}", f"     - {share.gain_sigma:.3f}",
                  f"     - {share.gain_low:.2f} to {share.gain_high:.2f}", f"     - {share.supply_sigma_pct:.2f}"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

def run_sets(groups, owned):
    """(key, title, devices, instances on) of every run set."""
    everything = [instance for group in groups for instance in owned[group.key]]
    sets = [(group.key, group.title, group.devices, owned[group.key]) for group in groups]
    sets.append((ALL_ON, "all on", "every instance", everything))
    sets.append((ALL_OFF, "all off", "no instance", []))
    return sets, everything


def run_all(netlist, name, reference, switch, workers, groups=GROUPS):
    start = time.monotonic()
    setting = load_setting()
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ShareError(f"{netlist} is missing; run make netlist or signoff first")
    text = netlist.read_text(errors="replace")
    instances = instances_of(text)
    owned = assign(instances, groups)
    hbts = [instance for instance in instances if instance.model == "npn13g2"]
    expected = read_reference(reference, setting.samples) if reference else None

    folder = OUTPUT / name
    shutil.rmtree(folder, ignore_errors=True)
    kit_models = Path(ngspice.PDK_ROOT, ngspice.KIT, "libs.tech/ngspice/models")
    models = aligned_models(kit_models, folder / "models") if switch == "aligned" else kit_models
    bench_text = setting.deck.read_text()

    sets, everything = run_sets(groups, owned)
    jobs = []
    for key, _, _, on in sets:
        off = [instance for instance in everything if instance not in on]
        cells = folder / key / "cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text(switched_off(text, off))
        for seed in range(1, setting.samples + 1):
            deck = compose(bench_text, cells, seed, models, setting, hbts)
            jobs.append((key, seed, deck, folder / key / f"seed_{seed}"))

    def one(job):
        key, seed, deck, run_folder = job
        values = ngspice.run(deck, run_folder, post=setting.post, timeout=TIMEOUT)
        return key, seed, sample_figures(values, hbts, run_folder)

    results = {key: {} for key, _, _, _ in sets}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            for future in as_completed(futures):
                key, seed, figures = future.result()
                results[key][seed] = figures
        except (ngspice.SimulationError, ShareError):
            for pending in futures:
                pending.cancel()
            raise

    # Draws of the kit's libraries move when an instance is off, so only the
    # aligned copy is held to the all-on areas.
    samples = {key: [results[key][seed] for seed in range(1, setting.samples + 1)] for key in results}
    for key, _, _, on in sets:
        compared = [instance for instance in hbts if instance in on] if switch == "aligned" else []
        off = [instance for instance in hbts if instance not in on]
        for index, sample in enumerate(samples[key]):
            check_areas(compared, off, sample, samples[ALL_ON][index], folder / key / f"seed_{index + 1}")

    shares = {key: share_of(key, title, devices, len(on), samples[key]) for key, title, devices, on in sets}
    settled(shares[ALL_OFF])
    gains_on = [sample[FIGURE] for sample in samples[ALL_ON]]
    worst = reproduce(expected, gains_on) if expected is not None else None
    return {
        "netlist": str(netlist), "switch": switch, "samples": setting.samples,
        "instances": len(instances), "runs": len(jobs), "seconds": time.monotonic() - start,
        "reproduced_db": worst, "groups": [group.key for group in groups],
        "shares": shares, "per_sample": samples,
    }


def deviations(result):
    """Per sample, the summed group deviations from all off and the all-on deviation."""
    samples = result["per_sample"]
    summed, whole = [], []
    for index, sample in enumerate(samples[ALL_ON]):
        base = samples[ALL_OFF][index][FIGURE]
        summed.append(sum(samples[key][index][FIGURE] - base for key in result["groups"]))
        whole.append(sample[FIGURE] - base)
    return summed, whole


def report(result):
    shares = result["shares"]
    groups = [shares[key] for key in result["groups"]]
    whole = shares[ALL_ON]
    root, ratio = sum_of_squares(groups, whole)
    top = largest(groups)
    lines = [table([*groups, whole, shares[ALL_OFF]]), ""]
    lines.append(f"netlist {result['netlist']}, {result['instances']} instances, switch {result['switch']}, "
                 f"{result['runs']} runs in {result['seconds']:.0f} s")
    for share in groups:
        lines.append(f"  {share.key:18s} {share.instances:3d} instances  variance share "
                     f"{share.gain_sigma ** 2 / whole.gain_sigma ** 2:6.1%}")
    lines.append(f"largest share: {top.title} ({top.gain_sigma:.3f} dB)")
    lines.append(f"root of the summed group variances {root:.3f} dB against all on {whole.gain_sigma:.3f} dB "
                 f"(ratio {ratio:.3f})")
    lines.append(f"summed group variances {root ** 2:.3f} dB2 against all on {whole.gain_sigma ** 2:.3f} dB2")
    if result["switch"] == "aligned":
        summed, deviation = deviations(result)
        worst = max(abs(a - b) for a, b in zip(summed, deviation))
        lines.append(f"variance of the summed group deviations {statistics.variance(summed):.3f} dB2, "
                     f"largest sample difference to all on {worst:.3f} dB")
    if result["reproduced_db"] is None:
        lines.append("all on is not compared with sign-off")
    else:
        lines.append(f"all on reproduces sign-off within {result['reproduced_db']:.5f} dB")
    return "\n".join(lines)


def summary(result):
    document = dict(result)
    document["shares"] = {key: dataclasses.asdict(share) for key, share in result["shares"].items()}
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lynkor.mismatch_share",
                                     description="Gain spread over the mismatch samples with one device group on at a time.")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="cell netlist, by default sign-off's extraction")
    parser.add_argument("--name", default="extracted", help="run folder under build/mismatch_share")
    parser.add_argument("--reference", default=str(REFERENCE), help="sign-off's ac run folders")
    parser.add_argument("--no-reference", action="store_true", help="do not compare all on with sign-off")
    parser.add_argument("--switch", choices=("aligned", "kit"), default="aligned",
                        help="aligned keeps every instance's draws; kit uses the kit's libraries as they are")
    parser.add_argument("--workers", type=int, choices=range(1, WORKERS + 1), default=WORKERS)
    arguments = parser.parse_args(argv)

    reference = None if arguments.no_reference else arguments.reference
    try:
        result = run_all(arguments.netlist, arguments.name, reference, arguments.switch, arguments.workers)
        text = report(result)
    except (ShareError, ngspice.SimulationError) as error:
        print(f"mismatch_share: error: {error}", file=sys.stderr)
        return 1
    (OUTPUT / arguments.name / "shares.json").write_text(json.dumps(summary(result), indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
