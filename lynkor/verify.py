# ----------------------------------------------------------------------------
# verify.py   sized instances, netlists and verification runs
# ----------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lynkor import annotate, devices, ngspice
from lynkor.design import DesignError, grid, mos_width

ROOT        = Path(__file__).resolve().parent.parent
DESIGN      = ROOT / "design" / "readout_amp"
DECK        = Path(__file__).resolve().parent / "decks" / "verify.sp"
VIEWS       = ("readout_amp.sch", "ptat_bias.sch", "readout_amp.sym", "ptat_bias.sym", "netlist.sh")
OP_FIGURES  = ("supply_a", "reference_a", "tail_a", "pair_a", "follower_a", "collector_v", "tail_v",
               "output_v", "pair_cbc", "pair_cbep", "pair_cbcp", "follower_cbc", "follower_cbep", "follower_cbe")
MODELS      = devices.PROCESSES


def load_measure():
    """The ac bench's own measurement code, so that sizing and sign-off read a sweep alike."""
    spec = importlib.util.spec_from_file_location("bench_measure", ROOT / "bench" / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Sized instances
# ----------------------------------------------------------------------------

def realise(sizing, fixed):
    """Put every sized value on the drawing grid, in place."""
    reference = fixed["ptat_bias"]["MPB"]["w_um"]
    width, _ = mos_width(sizing.mirror_ratio, reference)
    sizing.mirror_ratio = width / reference
    if sizing.bleed_ratio > 0:
        width, _ = mos_width(sizing.bleed_ratio, reference)
        sizing.bleed_ratio = width / reference
    side_min = fixed["readout_amp"]["CF"]["side_min_um"]
    sizing.collector_um = grid(sizing.collector_um)
    sizing.feedback_um = grid(sizing.feedback_um)
    sizing.feedback_side_um = grid(max(sizing.feedback_side_um, side_min))
    sizing.coupling_side_um = grid(sizing.coupling_side_um)
    sizing.base_bias_um = grid(sizing.base_bias_um)
    sizing.side_bias_um = grid(sizing.side_bias_um)
    return sizing


def entry(spec, **sized):
    result = {key: value for key, value in spec.items()
              if key not in ("count", "side_min_um", "units", "unit_max_f", "lengths_um")}
    result.update(sized)
    return result


def sink(spec, fingers):
    return {"model": spec["model"], "w_um": round(spec["finger_um"] * fingers, 6), "l_um": spec["l_um"], "ng": fingers}


def cells(sizing, fixed):
    """The cells section of sizes.json for a realised sizing."""
    bias, amp = fixed["ptat_bias"], fixed["readout_amp"]
    reference = bias["MPB"]["w_um"]
    mirror_w, mirror_ng = mos_width(sizing.mirror_ratio, reference)
    bleed_w, bleed_ng = mos_width(sizing.bleed_ratio, reference)

    ptat = {}
    for name in ("MPA", "QA", "MPB", "RCAS"):
        ptat[name] = entry(bias[name])
    for k in range(1, bias["QB"]["count"] + 1):
        ptat[f"QB{k}"] = entry(bias["QB"])
        ptat[f"RE{k}"] = entry(bias["RE"])
    ptat["RP"] = entry(bias["RP"])
    ptat["MPC"] = entry(bias["MPB"], w_um=mirror_w, ng=mirror_ng)
    ptat["MND"] = entry(bias["MND"])
    ptat["RBB"] = entry(bias["RBB"], l_um=sizing.base_bias_um)
    ptat["MNB"] = entry(bias["MNB"])
    ptat["RBW"] = entry(bias["RBW"], l_um=sizing.side_bias_um)
    ptat["MNW"] = entry(bias["MNW"])
    for name in ("MPSU", "MNSU", "MNST"):
        ptat[name] = entry(bias[name])

    block = {}
    units = amp["coupling"]["units"]
    side = sizing.coupling_side_um
    for group in ("C1", "C2"):
        for k in range(1, units + 1):
            block[f"{group}_{k}"] = {"model": "cap_cmim", "w_um": side, "l_um": side}
    block["RB1"] = entry(amp["RB"])
    block["RB2"] = entry(amp["RB"])
    for name in ("Q1A", "Q1B", "Q2A", "Q2B"):
        block[name] = {"model": "npn13G2", "Nx": sizing.nx_pair}
    block["MN7"] = sink(amp["SINK"], sizing.tail_fingers)
    for name in ("RA1", "RA2"):
        block[name] = entry(amp["RA"], l_um=sizing.collector_um)
    for name in ("MP1", "MP2"):
        block[name] = entry(amp["MP"], w_um=bleed_w, l_um=sizing.bleed_length_um, ng=bleed_ng)
    for name in ("QS1", "QS2"):
        block[name] = entry(amp["QS"])
    for name in ("RS1", "RS2"):
        block[name] = entry(amp["RS"])
    for name in ("RC3", "RC4"):
        block[name] = entry(amp["RC"])
    for name in ("Q3", "Q4"):
        block[name] = {"model": "npn13G2", "Nx": sizing.nx_follower}
    for name in ("MN5", "MN6"):
        block[name] = sink(amp["SINK"], sizing.load_fingers)
    for name in ("RF1", "RF2"):
        block[name] = entry(amp["RF"], l_um=sizing.feedback_um)
    side = sizing.feedback_side_um
    for name in ("CF1", "CF2"):
        block[name] = {"model": "cap_cmim", "w_um": side, "l_um": side}
    return {"ptat_bias": ptat, "readout_amp": block}


def ordered(entry_map):
    """Instance entries with the keys in the order sizes.json has always used."""
    order = ("model", "Nx", "w_um", "l_um", "ng", "b")
    return {name: {key: spec[key] for key in order if key in spec} for name, spec in entry_map.items()}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def netlist(cell_sizes, folder, design=DESIGN):
    """Annotate copies of the schematics with a sizing and netlist them with xschem."""
    folder = Path(folder)
    views = folder / "design"
    if views.exists():
        shutil.rmtree(views)
    views.mkdir(parents=True)
    for name in VIEWS:
        shutil.copyfile(Path(design) / name, views / name)
    try:
        for schematic in ("readout_amp.sch", "ptat_bias.sch"):
            path = views / schematic
            _, new_text, _, _ = annotate.annotate_file(path, cell_sizes)
            path.write_text(new_text)
    except annotate.AnnotateError as error:
        raise DesignError(f"annotate: {error}") from None
    output = folder / "readout_amp.spice"
    done = subprocess.run(["bash", str(views / "netlist.sh"), str(output)], capture_output=True, text=True,
                          env=ngspice.child_environment(), timeout=300)
    if done.returncode != 0 or not output.is_file():
        raise DesignError(f"netlisting failed: {done.stderr.strip() or done.stdout.strip()}")
    return output


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep_value(frequencies, values, frequency):
    """Value at a frequency, linear in log f between sweep points."""
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low = index - 1
            share = math.log(frequency / frequencies[low]) / math.log(frequencies[index] / frequencies[low])
            return values[low] + share * (values[index] - values[low])
    raise DesignError(f"{frequency:g} Hz lies outside the verification sweep")


def simulate(netlist_path, corner, folder, wiring, frequencies=(10e6, 1e9)):
    """Operating point and AC of one corner with the committed wiring, as a dict of figures."""
    params = {f"wire_{node}": f"{wiring[node]:g}f" for node in ("collector", "base", "input", "output")}
    deck = ngspice.compose(DECK, netlist_path, vdd=corner.vdd, temp=corner.temp, corner=MODELS[corner.process],
                           params=params)
    try:
        figures = ngspice.run(deck, folder, OP_FIGURES, timeout=600)
    except ngspice.SimulationError as error:
        raise DesignError(f"verification run at {corner.name} failed: {error}") from None
    measure = load_measure()
    ac = measure.measure_ac(folder)
    for name in ("gain_db", "upper_edge_hz", "s11_worst_db", "peaking_db", "lower_edge_hz"):
        if isinstance(ac[name], Exception):
            raise DesignError(f"verification run at {corner.name}: {name} cannot be decided: {ac[name]}")
        figures[name] = ac[name]
    table = measure.read_table(Path(folder) / "ac.txt")
    sweep = measure.column(table, "frequency", "ac.txt")
    real = measure.column(table, "zin_re", "ac.txt")
    imag = measure.column(table, "zin_im", "ac.txt")
    figures["zin"] = {f"{f:g}": [sweep_value(sweep, real, f), sweep_value(sweep, imag, f)] for f in frequencies}
    return figures


def simulate_corners(netlist_path, corners, folder, wiring):
    """One run a corner, each on its own thread and in its own folder."""
    folder = Path(folder)

    def one(corner):
        return corner.name, simulate(netlist_path, corner, folder / corner.name, wiring)

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(pool.map(one, corners))


def impedance(pair):
    return complex(pair[0], pair[1])
