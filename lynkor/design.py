# ----------------------------------------------------------------------------
# design.py   readout_amp topology, corners and evaluation by relations
# ----------------------------------------------------------------------------

import bisect
import dataclasses
import math
import tomllib
from pathlib import Path

from lynkor import ratings
from lynkor import relations as rel

PAIR_DEVICES    = 2        # Q1A and Q1B on each side
FINGER_MAX_UM   = 6.0
GRID_UM         = 0.01
EMITTER_OHM     = 28.5     # npn13G2 emitter resistance at Nx = 1

PROCESS_OF = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


class DesignError(RuntimeError):
    pass


def rating_broken(device, model, length_um, vgs, vds):
    """What a MOS device breaks of its kind's rating at a bias point, or None."""
    try:
        rating = ratings.mos_rating(model)
    except KeyError as error:
        raise DesignError(error.args[0]) from None
    where = f"{device} ({model})"
    if length_um < rating.min_length - 1e-9:
        return f"{where} is {length_um:g} um long, rated from {rating.min_length:g} um"
    if abs(vgs) > rating.vgs_v:
        return f"{where} VGS {vgs:.3f} V beyond its {rating.vgs_v:g} V rating"
    if abs(vds) > rating.vds_v:
        return f"{where} VDS {vds:.3f} V beyond its {rating.vds_v:g} V rating"
    return None


class Infeasible(DesignError):
    """A target that no candidate meets, with the constraint and corner that bind."""

    def __init__(self, constraint, corner, detail):
        super().__init__(f"{constraint} at {corner}: {detail}")
        self.constraint, self.corner, self.detail = constraint, corner, detail


# ----------------------------------------------------------------------------
# Drawing grid
# ----------------------------------------------------------------------------

def grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def mos_width(ratio, reference_um):
    """Width and fingers of a mirror device, fingers on the grid and at most FINGER_MAX_UM wide."""
    width = ratio * reference_um
    fingers = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    finger = grid(width / fingers)
    if finger < 0.3:
        raise DesignError(f"a mirror finger of {finger} um is narrower than the kit allows")
    return round(finger * fingers, 6), fingers


def drawn_ratio(ratio, reference_um):
    """A width ratio moved to the nearest width that can be drawn."""
    return mos_width(ratio, reference_um)[0] / reference_um


# ----------------------------------------------------------------------------
# Corners and limits
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    """A corner, with the table's process of each model where they differ (a crossing).

    process names the MOS models, and the search keeps its corrections
    under the HBT's process, which the relations follow most.
    """
    name: str
    process: str
    vdd: float
    temp: float
    res: str = None
    cap: str = None
    hbt: str = None

    @property
    def key(self):
        return f"{self.temp:g}"

    def model(self, kind):
        """The table's process of one model kind: mos, res, cap or hbt."""
        return self.process if kind == "mos" else (getattr(self, kind) or self.process)

    @property
    def crossing(self):
        return any(self.model(kind) != self.process for kind in ("res", "cap", "hbt"))


def corner_of(entry, where):
    """A corner from a [[corner]] table of a limits or configuration file."""
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: a corner is not a table")
    process = PROCESS_OF.get(entry.get("process"))
    if process is None:
        raise DesignError(f"{where}: corner {entry.get('name')} has an unknown process {entry.get('process')!r}")
    picks = {}
    for model in ("res", "cap", "hbt"):
        value = entry.get(model, process)
        if value not in PROCESS_OF.values():
            raise DesignError(f"{where}: corner {entry.get('name')} has an unknown {model} corner {value!r}")
        picks[model] = value
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"{where}: corner {entry.get('name')} needs a number for {key}, not {value!r}")
    if not isinstance(entry.get("name"), str) or not entry["name"]:
        raise DesignError(f"{where}: a corner has no name")
    mixed = {model: pick for model, pick in picks.items() if pick != process}
    return Corner(entry["name"], process, float(entry["vdd"]), float(entry["temp"]), **mixed)


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: {what} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def load_limits(path):
    """Corners and binding rows of the locked limits file."""
    document = read_toml(path, "limits file")
    corners = [corner_of(entry, path) for entry in document.get("corner", [])]
    if not corners:
        raise DesignError(f"{path}: no corner")
    rows = {spec["name"]: spec for spec in document.get("spec", [])}
    for needed in ("gain", "upper_edge", "input_match", "power", "breakdown"):
        if needed not in rows:
            raise DesignError(f"{path}: no [[spec]] row named {needed}")
    return corners, rows


def named_twice(corners):
    """Names that more than one of the corners carries, sorted."""
    names = [corner.name for corner in corners]
    return sorted({name for name in names if names.count(name) > 1})


def load_project_corners(path, known):
    """Corners that the project's own sign-off configuration adds to the specification's."""
    document = read_toml(path, "sign-off configuration")
    corners = [corner_of(entry, path) for entry in document.get("corner", [])]
    twice = named_twice(known + corners)
    if twice:
        raise DesignError(f"{path}: corner {', '.join(twice)} is named twice")
    return corners


# ----------------------------------------------------------------------------
# Device table access
# ----------------------------------------------------------------------------

class Table:
    def __init__(self, data):
        self.data = data
        self.memory = {}

    def process(self, corner):
        """The table's entries of a corner, each kind from its own model's process."""
        processes = self.data["processes"]
        if not corner.crossing:
            return processes[corner.process]
        key = ("process", corner.process, corner.res, corner.cap, corner.hbt)
        if key not in self.memory:
            self.memory[key] = {
                **processes[corner.model("mos")],
                "npn": processes[corner.model("hbt")]["npn"],
                "rppd": processes[corner.model("res")]["rppd"],
                "rhigh": processes[corner.model("res")]["rhigh"],
                "cmim": processes[corner.model("cap")]["cmim"],
            }
        return self.memory[key]

    def npn(self, corner, nx, current):
        """Small-signal data of one npn13G2 at a collector current, log-interpolated."""
        if nx not in self.data["nx"]:
            raise DesignError(f"the device table has no npn13G2 with Nx={nx}")
        currents, logs, names = self.npn_rows(corner, nx)
        if not currents[0] * 0.999 <= current <= currents[-1] * 1.001:
            raise DesignError(f"{current * 1e6:.1f} uA in Nx={nx} lies outside the device table "
                              f"({currents[0] * 1e6:.1f} to {currents[-1] * 1e6:.1f} uA)")
        index = min(max(bisect.bisect_left(currents, current), 1), len(currents) - 1)
        low, high = logs[index - 1], logs[index]
        share = math.log(current / currents[index - 1]) / math.log(currents[index] / currents[index - 1])
        result = {}
        for name, a, b in zip(names, low, high):
            # VBE is interpolated as it is, every other quantity in its logarithm
            result[name] = a + share * (b - a) if name == "vbe" else math.exp(a + share * (b - a))
        result["cbeo"] = self.data["overlap"]["cbeo"][str(nx)]
        result["cbco"] = self.data["overlap"]["cbco"][str(nx)]
        return result

    def npn_rows(self, corner, nx):
        """Currents and interpolation values of one Nx at a corner, prepared once."""
        key = ("npn", corner.model("hbt"), corner.key, nx)
        if key not in self.memory:
            rows = self.process(corner)["npn"][corner.key][str(nx)]
            names = list(rows[0])
            logs = [[row[name] if name == "vbe" else math.log(abs(row[name])) for name in names] for row in rows]
            self.memory[key] = ([row["ic"] for row in rows], logs, names)
        return self.memory[key]

    def vbe(self, corner, nx, current):
        """VBE of one npn13G2, carried beyond the table along the slope of its two end rows."""
        rows = self.process(corner)["npn"][corner.key][str(nx)]
        if rows[0]["ic"] * 0.999 <= current <= rows[-1]["ic"] * 1.001:
            return self.npn(corner, nx, current)["vbe"]
        low, high = (rows[0], rows[1]) if current < rows[0]["ic"] else (rows[-2], rows[-1])
        slope = (high["vbe"] - low["vbe"]) / math.log(high["ic"] / low["ic"])
        return low["vbe"] + slope * math.log(current / low["ic"])

    def resistor(self, corner, kind, width_um, length_um):
        entry = self.process(corner)[kind][corner.key]
        return (entry["ohm_per_square"] * length_um + entry["end_ohm_um"]) / width_um

    def resistor_length(self, corner, kind, width_um, ohm):
        entry = self.process(corner)[kind][corner.key]
        return (ohm * width_um - entry["end_ohm_um"]) / entry["ohm_per_square"]

    def mim(self, corner, width_um, length_um):
        entry = self.process(corner)["cmim"][corner.key]
        return entry["f_per_um2"] * width_um * length_um + entry["f_per_um"] * 2 * (width_um + length_um)

    def mim_side(self, corner, farad):
        entry = self.process(corner)["cmim"][corner.key]
        area, perimeter = entry["f_per_um2"], 4 * entry["f_per_um"]
        return (-perimeter + math.sqrt(perimeter * perimeter + 4 * area * farad)) / (2 * area)

    def pmos(self, corner):
        return self.process(corner)["pmos"][corner.key]

    def pmos_lengths(self):
        """Lengths of the PMOS mirror copies that the table holds at every corner, as printed keys."""
        held = None
        for entry in self.data["processes"].values():
            for point in entry["pmos"].values():
                keys = set(point.get("lengths", {}))
                held = keys if held is None else held & keys
        return sorted(held or (), key=float)

    def nmos_point(self, corner, vds):
        """Mirror accuracy, saturation voltage and drain capacitance per um of an NMOS sink at a drain voltage."""
        entry = self.process(corner)["nmos"][corner.key]
        return drain_point(entry["points"], "vds", vds, entry["reference_a"])

    def pmos_point(self, corner, vsd, length_um=None):
        """Mirror accuracy, saturation voltage, drain capacitance and conductance per um at a drain voltage.

        A copy of MPB's own length is read unless another length is given. The
        accuracy is the copy's current over MPB's scaled by the width ratio,
        so a shorter copy carries more than its width alone gives.
        """
        entry = self.pmos(corner)
        points = entry["points"]
        if length_um is not None:
            points = entry.get("lengths", {}).get(f"{length_um:g}")
            if points is None:
                raise DesignError(f"the device table has no sg13_hv_pmos copy of {length_um:g} um")
        return drain_point(points, "vsd", vsd, entry["reference_a"] * entry["width_ratio"])


def drain_point(points, key, voltage, expected_a):
    """A mirror copy's table entry interpolated at a drain voltage held within the table."""
    voltage = min(max(voltage, points[0][key]), points[-1][key])
    index = min(max(bisect.bisect_left([p[key] for p in points], voltage), 1), len(points) - 1)
    low, high = points[index - 1], points[index]
    share = (voltage - low[key]) / (high[key] - low[key])
    mix = {name: low[name] + share * (high[name] - low[name]) for name in ("id", "vdss", "cdrain_per_um", "gds_per_um")
           if name in low}
    mix["accuracy"] = mix["id"] / expected_a
    return mix


# ----------------------------------------------------------------------------
# Sized values
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Sizing:
    """Every sized value of readout_amp, in the units that the relations use."""
    nx_pair: int            # Nx of each of Q1A, Q1B (and Q2A, Q2B)
    nx_follower: int        # Q3, Q4
    tail_fingers: int       # MN7
    load_fingers: int       # MN5, MN6
    mirror_ratio: float     # MPC width over MPB width
    bleed_ratio: float      # MP1 width over MPB width
    collector_um: float     # RA length
    feedback_um: float      # RF length
    feedback_side_um: float     # CF side, 0 for none
    coupling_side_um: float     # side of each coupling unit
    bleed_length_um: float = 1.0    # MP1 length
    base_bias_um: float = 50.0      # RBB length, VCC to VBB
    side_bias_um: float = 80.0      # RBW length, VCC to VBW


def load_fixed(path):
    """Device sizes that the sizing keeps, from a committed file."""
    document = read_toml(path, "file")
    needed = {"ptat_bias": {"MPA", "MPB", "QA", "QB", "RE", "RCAS", "RP", "MND", "RBB", "MNB", "RBW", "MNW",
                            "MPSU", "MNSU", "MNST"},
              "readout_amp": {"RB", "RC", "RA", "RF", "MP", "CF", "coupling", "QS", "RS", "SINK"}}
    for cell, names in needed.items():
        entries = document.get(cell)
        if not isinstance(entries, dict):
            raise DesignError(f"{path}: no [{cell}] table")
        missing = sorted(names - set(entries))
        if missing:
            raise DesignError(f"{path}: [{cell}] lacks {', '.join(missing)}")
    return document


# ----------------------------------------------------------------------------
# Block at one corner
# ----------------------------------------------------------------------------

class Block:
    """readout_amp under one sizing, evaluated by the relations at any corner."""

    def __init__(self, sizing, fixed, table, targets, wiring, corrections=None):
        self.sizing, self.fixed, self.table = sizing, fixed, table
        self.targets, self.wiring = targets, wiring
        self.corrections = corrections or {}
        self.memory = {}

    def with_scale(self, corner, name, factor):
        """The same block with one correction of a corner's process scaled."""
        corrections = {process: dict(values) for process, values in self.corrections.items()}
        entry = corrections.setdefault(corner.model("hbt"), {})
        entry[name] = entry.get(name, 1.0) * factor
        return Block(self.sizing, self.fixed, self.table, self.targets, self.wiring, corrections)

    def with_sizing(self, **changes):
        return Block(dataclasses.replace(self.sizing, **changes), self.fixed, self.table, self.targets,
                     self.wiring, self.corrections)

    def correction(self, corner, name, default):
        return self.corrections.get(corner.model("hbt"), {}).get(name, default)

    def remember(self, kind, corner, compute):
        key = (kind, corner.name)
        if key not in self.memory:
            self.memory[key] = compute()
        return self.memory[key]

    def geometry(self, name):
        for cell in ("readout_amp", "ptat_bias"):
            if name in self.fixed[cell]:
                return self.fixed[cell][name]
        raise DesignError(f"no fixed size for {name}")

    # resistors at a corner
    def resistance(self, corner, name, length_um=None):
        entry = self.geometry(name)
        return self.table.resistor(corner, entry["model"], entry["w_um"], length_um or entry["l_um"])

    def collector_ohm(self, corner):
        return self.resistance(corner, "RA", self.sizing.collector_um)

    def feedback_ohm(self, corner):
        return self.resistance(corner, "RF", self.sizing.feedback_um)

    def feedback_f(self, corner):
        side = self.sizing.feedback_side_um
        return self.table.mim(corner, side, side) if side > 0 else 0.0

    def coupling_f(self, corner):
        side = self.sizing.coupling_side_um
        return self.fixed["readout_amp"]["coupling"]["units"] * self.table.mim(corner, side, side)

    # ------------------------------------------------------------------------
    # Bias
    # ------------------------------------------------------------------------

    def currents(self, corner):
        """Branch currents in A: reference, mirror, tail, pair, follower, bleeder, VBB and VBW strings, supply."""
        return self.remember("currents", corner, lambda: self.compute_currents(corner))

    def sink(self, corner, vds):
        """Operating data of the NMOS sinks at a drain voltage, from the table's mirror of the same geometry."""
        entry = self.table.process(corner)["nmos"][corner.key]
        diode, sink = self.geometry("MND"), self.geometry("SINK")
        fingers = [(sink["finger_um"], sink["l_um"])]
        fingers += [(device["w_um"] / device["ng"], device["l_um"]) for device in map(self.geometry, ("MND", "MNB", "MNW"))]
        if any(abs(width - entry["finger_um"]) > 1e-9 or abs(length - entry["length_um"]) > 1e-9
               for width, length in fingers):
            raise DesignError(f"the NMOS sinks, MND, MNB and MNW must share the device table's geometry "
                              f"({entry['finger_um']:g} um fingers, {entry['length_um']:g} um long)")
        return self.table.nmos_point(corner, vds)

    def bleeder(self, corner, vsd):
        """Operating data of the bleeder at its source-drain voltage, from the table's copies of its length."""
        return self.table.pmos_point(corner, vsd, self.sizing.bleed_length_um)

    def compute_currents(self, corner):
        # The mirrors' accuracy depends on their drain voltages, which depend
        # on the currents, so the two settle in passes.
        drains = {"tail": 0.5, "output": 0.6, "bleeder_vsd": 0.45, "vbb": 1.2, "vbw": 1.1}
        for _ in range(2):
            accuracy = {name: self.sink(corner, drains[name])["accuracy"] for name in ("tail", "output", "vbb", "vbw")}
            accuracy["bleeder"] = self.bleeder(corner, drains["bleeder_vsd"])["accuracy"]
            currents = self.branch_currents(corner, accuracy)
            nodes = self.node_voltages(corner, currents)
            drains = {name: nodes[name] for name in drains}
        return currents

    def branch_currents(self, corner, accuracy):
        s = self.sizing
        reference = self.delta_vbe_current(corner) * self.correction(corner, "reference", 1.0)
        mirror = reference * s.mirror_ratio

        # MND carries MPC's current, and the sinks copy it by finger count
        diode = mirror
        diode_fingers = self.geometry("MND")["ng"]
        tail = diode * s.tail_fingers / diode_fingers * accuracy["tail"] * self.correction(corner, "tail", 1.0)
        follower = diode * s.load_fingers / diode_fingers * accuracy["output"] * self.correction(corner, "follower", 1.0)
        pair_beta = self.table.npn(corner, s.nx_pair, tail / 2 / PAIR_DEVICES)["beta"]
        pair = tail / 2 * pair_beta / (pair_beta + 1.0)

        # VBB and VBW hang from VCC on resistors, each fed by its own sink
        base_string = diode * self.geometry("MNB")["ng"] / diode_fingers * accuracy["vbb"]
        side_string = diode * self.geometry("MNW")["ng"] / diode_fingers * accuracy["vbw"]
        bleeder = reference * s.bleed_ratio * accuracy["bleeder"] * self.correction(corner, "bleeder", 1.0)

        # The pair's base currents reach the tail through RBB
        supply = reference * (2.0 + s.mirror_ratio) + base_string + side_string + 2 * pair + 2 * follower
        supply += tail / 2 / pair_beta * 2
        supply += self.correction(corner, "supply_a", 0.0)
        return {"reference": reference, "mirror": mirror, "diode": diode, "tail": tail, "pair": pair,
                "follower": follower, "bleeder": bleeder, "base_string": base_string, "side_string": side_string,
                "supply": supply, "pair_beta": pair_beta}

    def delta_vbe_ratio(self):
        qa, qb = self.geometry("QA"), self.geometry("QB")
        return qb["Nx"] * qb["count"] / qa["Nx"]

    def delta_vbe_current(self, corner):
        # The reference depends on the corner and the fixed sizes alone, so
        # every block of one table shares it.
        key = (corner.name, corner.process, corner.temp, repr(self.geometry("QA")), repr(self.geometry("QB")),
               repr(self.geometry("RE")), repr(self.geometry("RP")))
        known = self.table.memory.setdefault("delta_vbe", {})
        if key not in known:
            known[key] = self.compute_delta_vbe_current(corner)
        return known[key]

    def compute_delta_vbe_current(self, corner):
        """Current that sets the delta-VBE of QA against the QB devices across RP and their ballasts.

        It starts from VT ln(N) / R and takes the VBE of both sides from the
        device table, so that the model's ideality and high-level effects count.
        """
        count = self.geometry("QB")["count"]
        resistance = self.resistance(corner, "RP") + self.resistance(corner, "RE") / count
        current = rel.thermal_voltage(corner.temp) * math.log(self.delta_vbe_ratio()) / resistance
        for _ in range(20):
            delta = (self.table.vbe(corner, self.geometry("QA")["Nx"], current)
                     - self.table.vbe(corner, self.geometry("QB")["Nx"], current / count))
            current = 0.5 * current + 0.5 * delta / resistance
        return current

    def power(self, corner):
        return corner.vdd * self.currents(corner)["supply"]

    # ------------------------------------------------------------------------
    # DC window
    # ------------------------------------------------------------------------

    def nodes(self, corner):
        """Node voltages and device voltages at a corner."""
        return self.remember("nodes", corner, lambda: self.node_voltages(corner, self.currents(corner)))

    def node_voltages(self, corner, i):
        s = self.sizing
        vcc = corner.vdd
        follower = self.table.npn(corner, s.nx_follower, i["follower"])
        pair = self.table.npn(corner, s.nx_pair, i["pair"] / PAIR_DEVICES)
        qa = self.table.npn(corner, self.geometry("QA")["Nx"], i["reference"])

        base_current = i["pair"] / i["pair_beta"]
        vbb = vcc - (i["base_string"] + 2 * base_current) * self.resistance(corner, "RBB", s.base_bias_um)
        base = vbb - base_current * self.resistance(corner, "RB")
        tail = base - pair["vbe"]

        # QS1 and QS2 sit one VBW under the pair's bases, so each carries at
        # most a share exp(-(base - VBW) / VT) per Nx unit of its side's
        # current, less the little that RS1 and RS2 drop at that share
        vbw = vcc - i["side_string"] * self.resistance(corner, "RBW", s.side_bias_um)
        units = self.geometry("QS")["Nx"] / (PAIR_DEVICES * s.nx_pair)
        side_share = units * math.exp(-(base - vbw) / rel.thermal_voltage(corner.temp))
        side_share = side_share / (1.0 + side_share)
        collector_current = i["pair"] + i["follower"] / (follower["beta"] + 1.0) - i["bleeder"]
        collector = vcc - collector_current * self.collector_ohm(corner)
        output = collector - follower["vbe"]
        follower_collector = vcc - i["follower"] * self.resistance(corner, "RC")

        vsg = self.table.pmos(corner)["vsg"]
        vbp = vcc - vsg
        vbn = self.table.process(corner)["nmos"][corner.key]["vgs"]
        count = self.geometry("QB")["count"]
        nc = vbp - i["reference"] * self.resistance(corner, "RCAS")
        ne = i["reference"] * self.resistance(corner, "RP") + i["reference"] / count * self.resistance(corner, "RE")

        # While B1 charges at power-up, QS1 holds the tail at VBW less its
        # VBE and the drop on RS1 at half the tail, and A1 cannot rise above
        # VCC
        side_drop = (self.table.vbe(corner, self.geometry("QS")["Nx"], i["tail"] / 2)
                     + i["tail"] / 2 * self.resistance(corner, "RS"))
        return {
            "vbb": vbb, "base": base, "tail": tail, "collector": collector, "output": output,
            "vbw": vbw, "vbn": vbn, "vbp": vbp, "side_share": side_share,
            "collector_current": collector_current,
            "vce": {"Q1": collector - tail, "QS": collector - tail, "Q3": follower_collector - output,
                    "QA": qa["vbe"], "QB": nc - ne, "Q1 at power-up": vcc - vbw + side_drop},
            "sinks": {"Q1": collector - tail, "Q3": follower_collector - output},
            "mos_sinks": {"MN7": tail, "MN5": output, "MNB": vbb, "MNW": vbw},
            "mos": self.mos_voltages(vcc, vbp, vbn, {"NA": qa["vbe"], "VBB": vbb, "VBW": vbw, "A1": collector,
                                                     "OUT": output, "TAIL": tail}),
            "bleeder_vsd": vcc - collector,
        }

    def mos_voltages(self, vcc, vbp, vbn, nets):
        """(model, length, VGS, VDS) of every MOS device at the operating point.

        SU sits at VSS once the bias runs, since MNSU holds it against MPSU's
        small current.
        """
        nets = {**nets, "VCC": vcc, "VSS": 0.0, "VBP": vbp, "VBN": vbn, "SU": 0.0}
        terminals = {
            "ptat_bias": {"MPA": ("NA", "VBP", "VCC"), "MPB": ("VBP", "VBP", "VCC"), "MPC": ("VBN", "VBP", "VCC"),
                          "MND": ("VBN", "VBN", "VSS"), "MNB": ("VBB", "VBN", "VSS"), "MNW": ("VBW", "VBN", "VSS"),
                          "MPSU": ("SU", "VSS", "VCC"), "MNSU": ("SU", "VBN", "VSS"), "MNST": ("VBP", "SU", "VSS")},
            "readout_amp": {"MP1": ("A1", "VBP", "VCC"), "MN5": ("OUT", "VBN", "VSS"),
                            "MN7": ("TAIL", "VBN", "VSS")},
        }
        geometry = {"MPC": ("MPB", None), "MP1": ("MP", self.sizing.bleed_length_um), "MN5": ("SINK", None),
                    "MN7": ("SINK", None)}
        found = {}
        for devices in terminals.values():
            for name, (drain, gate, source) in devices.items():
                fixed, length = geometry.get(name, (name, None))
                spec = self.geometry(fixed)
                found[name] = (spec["model"], length or spec["l_um"], nets[gate] - nets[source],
                               nets[drain] - nets[source])
        return found

    def saturation(self, corner):
        """(drain voltage, saturation voltage) of every MOS sink and of the bleeder MP1."""
        n = self.nodes(corner)
        found = {device: (vds, self.sink(corner, vds)["vdss"]) for device, vds in n["mos_sinks"].items()}
        found["MP1"] = (n["bleeder_vsd"], self.bleeder(corner, n["bleeder_vsd"])["vdss"])
        return found

    def window(self, corner, vce_max, sink_min, bleeder_margin, sink_margin):
        """The first DC window rule this corner breaks, or None."""
        n = self.nodes(corner)
        saturation = self.saturation(corner)
        for device, vce in n["vce"].items():
            if vce > vce_max:
                return "breakdown", f"{device} VCE {vce:.3f} V above {vce_max:g} V"
        for device, vce in n["sinks"].items():
            if vce < sink_min:
                return "saturation", f"{device} VCE {vce:.3f} V below {sink_min:g} V"
        for device in n["mos_sinks"]:
            vds, vdss = saturation[device]
            needed = vdss + sink_margin
            if vds < needed:
                return "saturation", f"{device} VDS {vds:.3f} V below {needed:.3f} V"
        for device, (model, length, vgs, vds) in n["mos"].items():
            broken = rating_broken(device, model, length, vgs, vds)
            if broken:
                return "rating", broken
        vsd, vdss = saturation["MP1"]
        if vsd < vdss + bleeder_margin:
            return "bleeder", f"MP1 VSD {vsd:.3f} V below {vdss + bleeder_margin:.3f} V"
        return None

    # ------------------------------------------------------------------------
    # Small signal
    # ------------------------------------------------------------------------

    def small_signal(self, corner):
        """Element values of the half circuit and the relations' figures at a corner."""
        return self.remember("small_signal", corner, lambda: self.compute_small_signal(corner))

    def compute_small_signal(self, corner):
        s, i, t = self.sizing, self.currents(corner), self.targets
        n = self.nodes(corner)
        pair = self.table.npn(corner, s.nx_pair, i["pair"] * (1.0 - n["side_share"]) / PAIR_DEVICES)
        follower = self.table.npn(corner, s.nx_follower, i["follower"])
        load_width = s.load_fingers * self.geometry("SINK")["finger_um"]
        load_f = self.sink(corner, n["output"])["cdrain_per_um"] * load_width
        rs, rl = t["fixture"]["source_ohm"], t["fixture"]["load_ohm"]

        # The bleeder's output resistance lies in parallel with RA
        collector = self.collector_ohm(corner)
        bleeder_width = s.bleed_ratio * self.geometry("MPB")["w_um"]
        bleeder = self.bleeder(corner, n["bleeder_vsd"])
        bleeder_g = bleeder["gds_per_um"] * bleeder_width
        collector_load = 1.0 / (1.0 / collector + bleeder_g)
        feedback = self.feedback_ohm(corner)
        gm = PAIR_DEVICES * pair["gm"] * 1.0
        base_ohm = rel.parallel(self.resistance(corner, "RB"), pair["rin"] / PAIR_DEVICES)
        input_g = self.correction(corner, "input_g", 0.0)
        shunt_ohm = 1.0 / (1.0 / base_ohm + input_g)
        load_ohm = rel.parallel(rl, feedback)
        follower_in = (follower["beta"] + 1.0) * (follower["zout"] + load_ohm)
        collector_eff = rel.parallel(collector_load, follower_in)
        output_ohm = rel.follower_output(follower["zout"], collector_eff, follower["beta"])
        g_ef = rel.follower_gain(load_ohm, output_ohm)
        gain = rel.open_loop_gain(gm, collector_eff, g_ef)
        sdd21 = rel.closed_loop_gain(gain, feedback, rs, shunt_ohm)
        zin = rel.input_impedance(feedback, gain, shunt_ohm)

        # collector node capacitance
        wiring = self.wiring
        pair_c = PAIR_DEVICES * (pair["cbc"] + pair["cbep"] + pair["cbcp"] + pair["cbco"])
        side_c = self.side_capacitance(corner, i["pair"] * n["side_share"])
        # RC3 turns the follower's output current into a swing of its
        # collector against A1, so its base-collector parts count more
        miller = g_ef * self.resistance(corner, "RC") / load_ohm
        follower_bc = (follower["cbc"] + follower["cbep"] + follower["cbco"]) * (1.0 + miller)
        follower_be = follower["cbe"] + follower["cbeo"]
        fixed_a = pair_c + side_c + follower_bc + bleeder["cdrain_per_um"] * bleeder_width
        fixed_a += wiring["collector"] * 1e-15
        fixed_a += self.correction(corner, "collector_f", 0.0)
        collector_f = fixed_a + follower_be * (1.0 - g_ef)
        feedback_f = self.feedback_f(corner)
        edge_relation = rel.closed_loop_edge(collector_eff, collector_f, gain, feedback, feedback_f)

        pad = t["fixture"]["pad_f"]
        coupling = self.coupling_f(corner)
        follower_gm = 1.0 / follower["zout"]
        elements = {
            "source_ohm": rs, "load_ohm": rl, "block_f": 1e-6,
            "input_f": pad + wiring["input"] * 1e-15,
            "input_g": input_g,
            "coupling_f": coupling,
            "base_ohm": base_ohm,
            "base_f": PAIR_DEVICES * (pair["cbe"] + pair["cbeo"]) * rel.effective_gm(pair["gm"], EMITTER_OHM / s.nx_pair)
                      / pair["gm"]
                      + wiring["base"] * 1e-15,
            "miller_f": PAIR_DEVICES * (pair["cbc"] + pair["cbep"] + pair["cbco"]),
            "gm": gm,
            "collector_ohm": collector_load,
            "collector_f": fixed_a - PAIR_DEVICES * (pair["cbc"] + pair["cbep"] + pair["cbco"]),
            "follower_gm": follower_gm,
            "follower_g": follower_gm / follower["beta"],
            "follower_f": follower_be,
            "feedback_ohm": feedback, "feedback_f": feedback_f,
            "output_f": pad + wiring["output"] * 1e-15 + load_f,
        }
        return {
            "gm": gm, "collector_ohm": collector, "collector_load": collector_load, "collector_eff": collector_eff,
            "bleeder_f": bleeder["cdrain_per_um"] * bleeder_width, "bleeder_ohm": 1.0 / bleeder_g if bleeder_g else math.inf,
            "feedback_ohm": feedback,
            "feedback_f": feedback_f, "follower_gain": g_ef, "output_ohm": output_ohm, "gain": gain,
            "sdd21_db": rel.db(sdd21 * self.correction(corner, "gain", 1.0)), "zin": zin,
            "collector_f": collector_f, "edge_relation_hz": edge_relation,
            "device_f": pair_c + side_c + follower_bc + follower_be * (1.0 - g_ef),
            "overlap_f": PAIR_DEVICES * pair["cbco"] + follower["cbco"] * (1.0 + miller),
            "follower_cbeo": follower["cbeo"], "follower_miller": miller,
            "base_ohm": base_ohm, "shunt_ohm": shunt_ohm, "elements": elements,
            "lower_edge_hz": rel.lower_edge(coupling, base_ohm) * self.correction(corner, "lower_edge", 1.0),
        }

    def side_capacitance(self, corner, current):
        """Collector-side capacitance of QS1 or QS2, which rests nearly off.

        Its current lies below the device table at most corners, where the
        junction capacitances no longer change with current, so the lowest
        entry of the table stands in for it.
        """
        nx = self.geometry("QS")["Nx"]
        rows = self.table.process(corner)["npn"][corner.key][str(nx)]
        side = self.table.npn(corner, nx, min(max(current, rows[0]["ic"]), rows[-1]["ic"]))
        return side["cbc"] + side["cbcp"] + side["cbco"]

    def upper_edge(self, corner):
        """Closed-loop upper edge of the half circuit at a corner."""
        return self.remember("upper_edge", corner, lambda: rel.upper_edge(self.small_signal(corner)["elements"])
                             * self.correction(corner, "edge", 1.0))

    def input_impedance(self, corner, frequency, elements=None):
        """Zin of the half circuit at one frequency."""
        elements = elements or self.small_signal(corner)["elements"]
        return rel.half_circuit(frequency, elements)[1]

    def s11_db(self, corner, frequencies, elements=None):
        """Worst |Sdd11| of the half circuit over a set of frequencies, with the last simulation's offset."""
        elements = elements or self.small_signal(corner)["elements"]
        source = self.targets["fixture"]["source_ohm"]
        worst = max(rel.s11_db(rel.half_circuit(f, elements)[1], source) for f in frequencies)
        return worst + self.correction(corner, "s11_db", 0.0)
