# ----------------------------------------------------------------------------
# matching.py   mismatch data and the predicted gain spread
# ----------------------------------------------------------------------------

import dataclasses
import math
import statistics

from lynkor import ngspice
from lynkor import relations as rel

# ----------------------------------------------------------------------------
# Measured structures
# ----------------------------------------------------------------------------

# Each structure is repeated as many instances in one deck. The kit draws the
# mismatch of every instance on its own, so one operating point gives the
# spread of a whole population.
INSTANCES   = 200
SEED        = 1
TEMPERATURE = 27.0

NPN_NX      = (1, 4, 8)
NPN_PAIR    = 2             # Q1A and Q1B of one half
NPN_VBE     = 0.78
PMOS_SIZES  = ((5.0, 1.0, 1), (20.0, 1.0, 2))
PMOS_VSG    = 1.0
NMOS_SIZES  = ((5.25, 2.0, 1), (21.0, 2.0, 4))
NMOS_VGS    = 0.93
RPPD_SIZES  = ((1.0, 20.0), (2.0, 40.0))
RPPD_V      = 1.0

MISMATCH_CORNER = ngspice.Corner("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch")
MODEL_FILES = ("sg13g2_hbt_mod_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib", "resistors_mod_mismatch.lib")


# MOS structures as (kind, sizes, name prefix, terminals, probe source), with
# the instance name put in for {}
MOS_STRUCTURES = (
    ("pmos", PMOS_SIZES, "p", "0 pg d{0} pv", "V{0} ps d{0} 0"),
    ("nmos", NMOS_SIZES, "m", "d{0} ng 0 0", "V{0} nd d{0} 0"),
)


class MatchingError(RuntimeError):
    pass


def structures():
    """(kind, label, instance line, probe source line) for every structure."""
    found = []
    for nx in NPN_NX:
        for k in range(INSTANCES):
            name = f"n{nx}_{k}"
            found.append(("npn", str(nx), f"XQ{name} c{name} nb 0 0 npn13G2 Nx={nx}", f"V{name} nc c{name} 0"))
    for kind, sizes, prefix, terminals, probe in MOS_STRUCTURES:
        for width, length, fingers in sizes:
            label = f"{width:g}x{length:g}"
            for k in range(INSTANCES):
                name = f"{prefix}{int(width)}_{k}"
                device = f"sg13_hv_{kind} w={width:g}u l={length:g}u ng={fingers}"
                found.append((kind, label, f"XM{name} {terminals.format(name)} {device}", probe.format(name)))
    for width, length in RPPD_SIZES:
        label = f"{width:g}x{length:g}"
        for k in range(INSTANCES):
            name = f"r{int(width)}_{k}"
            found.append(("rppd", label, f"XR{name} t{name} 0 0 rppd w={width:g}e-6 l={length:g}e-6 b=0",
                          f"V{name} rv t{name} 0"))
    return found


def figure_name(probe):
    return f"current_{probe[1:]}"


def deck_text():
    lines = ["* lynkor mismatch structures", *ngspice.model_lines(MISMATCH_CORNER),
             f".option seed={SEED}", f".temp {TEMPERATURE:g}",
             f"VNB nb 0 {NPN_VBE:g}", "VNC nc 0 1.0",
             f"VPS ps 0 {PMOS_VSG:g}", f"VPV pv 0 {PMOS_VSG:g}", "VPG pg 0 0",
             f"VNG ng 0 {NMOS_VGS:g}", "VND nd 0 1.0",
             f"VRV rv 0 {RPPD_V:g}"]
    probes = []
    for _, _, instance, source in structures():
        lines += [instance, source]
        probes.append(source.split()[0].lower())
    lines += [".control", "op"]
    lines += [f"let {figure_name(probe)} = i({probe})" for probe in probes]
    for start in range(0, len(probes), 50):
        lines.append("print " + " ".join(figure_name(probe) for probe in probes[start:start + 50]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def relative_sigma(values, what):
    if len(values) < 2:
        raise MatchingError(f"{what}: fewer than two instances")
    mean = statistics.fmean(values)
    if not mean > 0:
        raise MatchingError(f"{what}: mean current {mean:g} A is not positive")
    return statistics.stdev(values) / mean


def parse(figures):
    """Relative current spread of every structure from the printed probe currents."""
    currents = {}
    for kind, label, _, source in structures():
        key = figure_name(source.split()[0].lower())
        if key not in figures:
            raise MatchingError(f"the mismatch run printed no {key}")
        value = abs(figures[key])
        if not math.isfinite(value) or value == 0:
            raise MatchingError(f"the mismatch run gave {key} = {figures[key]}")
        currents.setdefault(kind, {}).setdefault(label, []).append(value)
    table = {"instances": INSTANCES, "seed": SEED, "npn": {}, "pmos": {}, "nmos": {}, "rppd": {}}
    for kind, labels in currents.items():
        for label, values in labels.items():
            table[kind][label] = {"sigma": relative_sigma(values, f"{kind} {label}"),
                                  "mean_a": statistics.fmean(values)}
    return table


def characterise(folder, pdk_root=ngspice.PDK_ROOT):
    figures = ngspice.run(deck_text(), folder, pdk_root=pdk_root, timeout=600)
    return parse(figures)


def checked(data):
    """The mismatch part of a device table, with every entry it needs."""
    if not isinstance(data, dict):
        raise MatchingError("the device table has no mismatch data")
    needed = {"npn": [str(nx) for nx in NPN_NX],
              "pmos": [f"{w:g}x{l:g}" for w, l, _ in PMOS_SIZES],
              "nmos": [f"{w:g}x{l:g}" for w, l, _ in NMOS_SIZES],
              "rppd": [f"{w:g}x{l:g}" for w, l in RPPD_SIZES]}
    for kind, labels in needed.items():
        entries = data.get(kind)
        if not isinstance(entries, dict):
            raise MatchingError(f"the mismatch data has no {kind} entries")
        for label in labels:
            sigma = entries.get(label, {}).get("sigma") if isinstance(entries.get(label), dict) else None
            if not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or not 0 < sigma < 1:
                raise MatchingError(f"the mismatch data of {kind} {label} is missing or not a spread")
    return data

# ----------------------------------------------------------------------------
# Spread of one device
# ----------------------------------------------------------------------------

def area_coefficient(entries, sizes):
    """Relative spread times the square root of the area, averaged over the measured sizes."""
    values = [entries[f"{size[0]:g}x{size[1]:g}"]["sigma"] * math.sqrt(size[0] * size[1]) for size in sizes]
    return statistics.fmean(values)


def npn_sigma(data, instances):
    """Spread of the current of a group of separate npn13G2 instances at one VBE.

    The kit draws the area of each instance whatever its Nx, so only separate
    instances average, and instances that share every net count as one,
    because the extraction merges them.
    """
    per_instance = statistics.fmean(data["npn"][str(nx)]["sigma"] for nx in NPN_NX)
    return per_instance / math.sqrt(instances)


def pmos_sigma(data, width_um, length_um):
    """Spread of the drain current of an hv PMOS at the mirrors' gate voltage."""
    return area_coefficient(data["pmos"], PMOS_SIZES) / math.sqrt(width_um * length_um)


def nmos_sigma(data, width_um, length_um):
    """Spread of the drain current of an hv NMOS sink at the mirrors' gate voltage."""
    return area_coefficient(data["nmos"], NMOS_SIZES) / math.sqrt(width_um * length_um)


def rppd_sigma(data, width_um, length_um):
    return area_coefficient(data["rppd"], RPPD_SIZES) / math.sqrt(width_um * length_um)

# ----------------------------------------------------------------------------
# Gain spread
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Contributor:
    name: str
    sigma_db: float


def sensitivities(block, corner, step=0.02):
    """Change of the 10 MHz gain in dB per unit relative change of each current and resistor."""
    base = block.small_signal(corner)["sdd21_db"]
    result = {}
    for name in ("tail", "follower", "reference", "bleeder"):
        changed = block.with_scale(corner, name, 1.0 + step)
        result[name] = (changed.small_signal(corner)["sdd21_db"] - base) / math.log(1.0 + step)
    for name, field in (("collector", "collector_um"), ("feedback", "feedback_um")):
        changed = block.with_sizing(**{field: getattr(block.sizing, field) * (1.0 + step)})
        before = getattr(block, f"{name}_ohm")(corner)
        after = getattr(changed, f"{name}_ohm")(corner)
        result[name] = (changed.small_signal(corner)["sdd21_db"] - base) / math.log(after / before)
    return result


def contributors(block, corner, data):
    """Every device's share of the 10 MHz gain spread, as 1-sigma in dB.

    Each device's own current error enters the gain through the chain it sits
    in. The delta-VBE loop passes its devices' errors on scaled by VT over the
    delta-VBE. A device of one half moves the differential gain by half. Each
    QB has its own ballast, so the eight are separate instances in both the
    schematic and the extracted netlist.
    """
    data = checked(data)
    s = sensitivities(block, corner)
    fixed, sizing = block.fixed, block.sizing
    bias, amp = fixed["ptat_bias"], fixed["readout_amp"]
    mpb_width = bias["MPB"]["w_um"]
    count = bias["QB"]["count"]
    loop = loop_gain(block, corner)

    # Gain per relative error of the reference current, of the mirror into
    # MND and of each sink
    everything = s["reference"]
    mirrored = s["tail"] + s["follower"]
    sink_length = amp["SINK"]["l_um"]
    tail_width = sizing.tail_fingers * amp["SINK"]["finger_um"]
    load_width = sizing.load_fingers * amp["SINK"]["finger_um"]

    shares = {
        "QA":  everything * loop * npn_sigma(data, 1),
        "QB":  everything * loop * npn_sigma(data, count),
        "MPA": everything * loop * pmos_sigma(data, bias["MPA"]["w_um"], bias["MPA"]["l_um"]),
        "MPB": (everything * loop + mirrored) * pmos_sigma(data, mpb_width, bias["MPB"]["l_um"]),
        "RP":  everything * rppd_sigma(data, bias["RP"]["w_um"], bias["RP"]["l_um"]),
        "MPC": mirrored * pmos_sigma(data, sizing.mirror_ratio * mpb_width, bias["MPB"]["l_um"]),
        "MND": mirrored * nmos_sigma(data, bias["MND"]["w_um"], bias["MND"]["l_um"]),
        "MN7": s["tail"] * nmos_sigma(data, tail_width, sink_length),
        "MN5": s["follower"] / 2 * nmos_sigma(data, load_width, sink_length),
        "MN6": s["follower"] / 2 * nmos_sigma(data, load_width, sink_length),
        "MP1": s["bleeder"] / 2 * pmos_sigma(data, sizing.bleed_ratio * mpb_width, sizing.bleed_length_um),
        "MP2": s["bleeder"] / 2 * pmos_sigma(data, sizing.bleed_ratio * mpb_width, sizing.bleed_length_um),
        "RA1": s["collector"] / 2 * rppd_sigma(data, block.geometry("RA")["w_um"], sizing.collector_um),
        "RA2": s["collector"] / 2 * rppd_sigma(data, block.geometry("RA")["w_um"], sizing.collector_um),
        "RF1": s["feedback"] / 2 * rppd_sigma(data, block.geometry("RF")["w_um"], sizing.feedback_um),
        "RF2": s["feedback"] / 2 * rppd_sigma(data, block.geometry("RF")["w_um"], sizing.feedback_um),
    }
    return [Contributor(name, abs(value)) for name, value in shares.items()]


def loop_gain(block, corner):
    """VT over the delta-VBE, the share of a loop device's error that reaches the reference current."""
    count = block.fixed["ptat_bias"]["QB"]["count"]
    delta_vbe = block.currents(corner)["reference"] * (block.resistance(corner, "RP")
                                                      + block.resistance(corner, "RE") / count)
    return rel.thermal_voltage(corner.temp) / delta_vbe


def bias_spreads(block, corner, data):
    """Relative 1-sigma of the reference current and of the mirror from MPB into MND."""
    bias, sizing = block.fixed["ptat_bias"], block.sizing
    count = bias["QB"]["count"]
    loop = loop_gain(block, corner)
    mpb = pmos_sigma(data, bias["MPB"]["w_um"], bias["MPB"]["l_um"])
    reference = math.hypot(loop * npn_sigma(data, 1), loop * npn_sigma(data, count),
                           loop * pmos_sigma(data, bias["MPA"]["w_um"], bias["MPA"]["l_um"]), loop * mpb,
                           rppd_sigma(data, bias["RP"]["w_um"], bias["RP"]["l_um"]))
    mirror = math.hypot(mpb, pmos_sigma(data, sizing.mirror_ratio * bias["MPB"]["w_um"], bias["MPB"]["l_um"]),
                        nmos_sigma(data, bias["MND"]["w_um"], bias["MND"]["l_um"]))
    return reference, mirror


def tail_sigma(block, corner, data):
    """1-sigma of the tail sink's room above its saturation voltage over mismatch, in V.

    VBB hangs from VCC on RBB, so the tail moves with the whole current of
    MNB. An error of the reference also raises MN7's current and with it
    the saturation voltage, which adds to the same side.
    """
    data = checked(data)
    bias, sizing = block.fixed["ptat_bias"], block.sizing
    n = block.nodes(corner)
    reference, mirror = bias_spreads(block, corner, data)
    mirror = math.hypot(mirror, nmos_sigma(data, bias["MNB"]["w_um"], bias["MNB"]["l_um"]))
    drop = corner.vdd - n["vbb"]
    vdss = block.sink(corner, n["tail"])["vdss"]
    return math.hypot((drop + vdss / 2) * reference, drop * mirror,
                      drop * rppd_sigma(data, bias["RBB"]["w_um"], sizing.base_bias_um))


def collector_sigma(block, corner, data):
    """1-sigma of the collector level of one half over mismatch, in V.

    RA drops the pair's current less the bleeder's. An error of the
    reference, of MPB, which both mirror, or of RA moves the whole drop.
    MPC, MND, the tail sink and the pair's split move the pair's part, and
    MP1 the bleeder's part.
    """
    data = checked(data)
    bias, amp, sizing = block.fixed["ptat_bias"], block.fixed["readout_amp"], block.sizing
    i, n = block.currents(corner), block.nodes(corner)
    reference, _ = bias_spreads(block, corner, data)
    ra = block.collector_ohm(corner)
    drop = corner.vdd - n["collector"]
    mpb_width = bias["MPB"]["w_um"]
    tail_width = sizing.tail_fingers * amp["SINK"]["finger_um"]
    pair = math.hypot(pmos_sigma(data, sizing.mirror_ratio * mpb_width, bias["MPB"]["l_um"]),
                      nmos_sigma(data, bias["MND"]["w_um"], bias["MND"]["l_um"]),
                      nmos_sigma(data, tail_width, amp["SINK"]["l_um"]),
                      npn_sigma(data, NPN_PAIR) / math.sqrt(2))
    bleeder = pmos_sigma(data, sizing.bleed_ratio * mpb_width, sizing.bleed_length_um)
    common = math.hypot(reference, pmos_sigma(data, mpb_width, bias["MPB"]["l_um"]),
                        rppd_sigma(data, block.geometry("RA")["w_um"], sizing.collector_um))
    return math.hypot(drop * common, i["pair"] * ra * pair, i["bleeder"] * ra * bleeder)


def string_sigma(block, corner, data, node, resistor, sink, length_um):
    """1-sigma of a node hung from VCC on a resistor and drawn by its own sink, in V."""
    reference, mirror = bias_spreads(block, corner, data)
    geometry = block.geometry(sink)
    mirror = math.hypot(mirror, nmos_sigma(data, geometry["w_um"], geometry["l_um"]))
    drop = corner.vdd - block.nodes(corner)[node]
    return drop * math.hypot(reference, mirror, rppd_sigma(data, block.geometry(resistor)["w_um"], length_um))


def node_sigmas(block, corner, data):
    """1-sigma over mismatch of the drain node of the bleeder and of every MOS sink, in V.

    The follower moves its output with the collector.
    """
    data = checked(data)
    sizing = block.sizing
    collector = collector_sigma(block, corner, data)
    return {
        "MP1": collector,
        "MN5": math.hypot(collector, rel.thermal_voltage(corner.temp) * npn_sigma(data, 1)),
        "MN7": tail_sigma(block, corner, data),
        "MNB": string_sigma(block, corner, data, "vbb", "RBB", "MNB", sizing.base_bias_um),
        "MNW": string_sigma(block, corner, data, "vbw", "RBW", "MNW", sizing.side_bias_um),
    }


def side_split_sigma(block, corner, data):
    """1-sigma of one side transistor's share of the tail at power-up, relative to half the tail.

    QS1 and QS2 share the whole tail while the pair's bases charge, so the
    share follows the difference of their two instances, which RS1 and RS2
    divide by 1 + gm RS.
    """
    data = checked(data)
    half = block.currents(corner)["tail"] / 2
    degeneration = 1.0 + half / rel.thermal_voltage(corner.temp) * block.resistance(corner, "RS")
    return npn_sigma(data, 1) / math.sqrt(2) / degeneration


def spread(found):
    """Total 1-sigma of the gain and the largest contributor."""
    if not found:
        raise MatchingError("no contributors to the gain spread")
    for item in found:
        if not math.isfinite(item.sigma_db) or item.sigma_db < 0:
            raise MatchingError(f"{item.name} has a gain spread of {item.sigma_db}")
    total = math.sqrt(sum(item.sigma_db ** 2 for item in found))
    largest = max(found, key=lambda item: item.sigma_db)
    return total, largest


def check_budget(found, budget_db):
    """None when the gain spread fits its budget, else the reason naming the largest contributor."""
    total, largest = spread(found)
    if total <= budget_db:
        return None
    return (f"gain sigma {total:.3f} dB is above the budget of {budget_db:g} dB; the largest share is "
            f"{largest.name} with {largest.sigma_db:.3f} dB")
