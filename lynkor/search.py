# ----------------------------------------------------------------------------
# search.py   least-current sizing of readout_amp by the relations
# ----------------------------------------------------------------------------

import dataclasses
import math

from lynkor import matching, ratings
from lynkor import relations as rel
from lynkor.design import Block, DesignError, Infeasible, Sizing, drawn_ratio

PAIR_NX      = range(1, 5)
FOLLOWER_NX  = range(1, 5)
TAIL_FINGERS = (32,)
LOAD_FINGERS = range(8, 41, 4)
PAIR_UA      = [60.0 + 5.0 * k for k in range(49)]      # IC1 at typical, 60 to 300 uA
BLEED_STEPS  = [0.025 * k for k in range(33)]           # bleeder share of IC1 at typical
CF_SIDES_UM  = [2.0 + 0.5 * k for k in range(77)]       # 2 to 40 um
GAIN_STEPS   = 8
GAIN_TOLERANCE_DB = 0.002
BLEEDER_VSD_V     = 0.45                                # where a bleed share is turned into a width
STRING_MIN_UM     = 2.0                                 # shortest RBB or RBW
STRING_PASSES     = 10
STRING_SETTLED_UM = 1e-3                                # a tenth of the drawing grid


@dataclasses.dataclass
class Problem:
    """What the search holds every candidate to."""
    table: object
    fixed: dict
    targets: dict
    wiring: dict
    corners: list
    rows: dict
    corrections: dict = dataclasses.field(default_factory=dict)
    combinations: list = None
    crossings: list = dataclasses.field(default_factory=list)

    @property
    def window_corners(self):
        """Every corner, and the crossings where only the DC window is held."""
        return list(self.corners) + list(self.crossings)

    def narrowed(self, sizing):
        """The same problem with only the device choices of one sizing."""
        return dataclasses.replace(self, combinations=[(sizing.nx_pair, sizing.nx_follower, sizing.tail_fingers,
                                                        sizing.load_fingers)])

    @property
    def typical(self):
        return next(c for c in self.corners if c.process == "typ")

    def block(self, sizing):
        return Block(sizing, self.fixed, self.table, self.targets, self.wiring, self.corrections)


class Rejection:
    """The reason that stopped the candidate which got furthest and came closest there."""

    ORDER = ["model", "power", "upper_edge_bound", "window", "gain", "input_match", "upper_edge"]

    def __init__(self):
        self.best = None

    def note(self, stage, corner, detail, current, score):
        rank = (self.ORDER.index(stage), score, -current)
        if self.best is None or rank > self.best[0]:
            self.best = (rank, stage, corner, detail)

    def error(self):
        if self.best is None:
            return Infeasible("search", "every corner", "no candidate was evaluated")
        _, stage, corner, detail = self.best
        return Infeasible(stage.replace("_bound", ""), corner, detail)


# ----------------------------------------------------------------------------
# Steps of one candidate
# ----------------------------------------------------------------------------

def mirror_ratio(problem, pair_ua, tail_fingers):
    """MPC's width ratio for a tail current, with the sinks' mirror accuracy at typical."""
    block = problem.block(Sizing(1, 1, tail_fingers, 8, 1.0, 0.0, 10.0, 2.0, 0.0, 10.0))
    tail = block.currents(problem.typical)["tail"]
    return drawn_ratio(2 * pair_ua * 1e-6 / tail, problem.fixed["ptat_bias"]["MPB"]["w_um"])


def centre_gain(problem, sizing):
    """RA and RF lengths that give the target gain and a match at typical."""
    typical, t = problem.typical, problem.targets
    rs = t["fixture"]["source_ohm"]
    for _ in range(GAIN_STEPS):
        block = problem.block(sizing)
        ss = block.small_signal(typical)
        error_db = t["gain"]["target_db"] - ss["sdd21_db"]
        feedback = rel.feedback_for_match(rs, ss["gain"], ss["shunt_ohm"])
        sizing.feedback_um = problem.table.resistor_length(typical, "rppd", block.geometry("RF")["w_um"], feedback)

        # RA is set so that RA with the bleeder beside it scales by the gain error
        bleeder_g = 1.0 / ss["collector_load"] - 1.0 / ss["collector_ohm"]
        wanted = 1.0 / (ss["collector_load"] * 10 ** (error_db / 20)) - bleeder_g
        if wanted <= 0:
            raise DesignError(f"the bleeder's output resistance of {1 / bleeder_g:.0f} ohm alone lies below the "
                              f"collector load that the gain needs")
        ohm = 1.0 / wanted
        sizing.collector_um = problem.table.resistor_length(typical, "rppd", block.geometry("RA")["w_um"], ohm)
        if sizing.collector_um <= 0.5 or sizing.feedback_um <= 0.5:
            raise DesignError(f"RA {ohm:.0f} ohm or Rf {feedback:.0f} ohm is shorter than a resistor can be drawn")
        if abs(error_db) < GAIN_TOLERANCE_DB:
            break
    return sizing


def choose_bleed(problem, sizing, pair_a, reference_a):
    """The least bleed that keeps the DC window at every corner, or the rule that breaks."""
    failure = None
    reference_um = problem.fixed["ptat_bias"]["MPB"]["w_um"]

    # A copy shorter than MPB carries more current than its width ratio gives
    accuracy = problem.block(sizing).bleeder(problem.typical, BLEEDER_VSD_V)["accuracy"]
    for share in BLEED_STEPS:
        sizing.bleed_ratio = drawn_ratio(share * pair_a / (reference_a * accuracy), reference_um) if share > 0 else 0.0
        failure = broken_window(problem, problem.block(sizing))
        if failure is None:
            return sizing, None
    return sizing, failure


def mismatch_data(problem, user):
    data = problem.table.data.get("mismatch")
    if data is None:
        raise DesignError(f"the device table holds no mismatch data, which {user} needs")
    return data


def least_room(problem, block, devices=None):
    """(sigmas, device, corner) of the bleeder or sink with the least room above saturation over its node's spread.

    The room is the node's voltage above the device's saturation voltage and
    its margin, in sigmas of the node's spread over mismatch.
    """
    window = problem.targets["window"]
    data = mismatch_data(problem, "the DC window")
    least = None
    for corner in problem.window_corners:
        spreads = matching.node_sigmas(block, corner, data)
        for device, (vds, vdss) in block.saturation(corner).items():
            if devices is not None and device not in devices:
                continue
            margin = window["bleeder_margin_v"] if device == "MP1" else window["sink_vds_margin_v"]
            sigmas = (vds - vdss - margin) / spreads[device]
            if least is None or sigmas < least[0]:
                least = (sigmas, device, corner.name)
    return least


def choose_strings(problem, sizing):
    """RBB as long as the tail sink's window allows, and RBW as short as the side transistors' gap allows.

    VBB and VBW follow VCC, so Q1's collector-base voltage does not. The
    longer RBB, the lower the tail and the wider Q1's collector-base voltage.
    The tail keeps its margin plus node_sigmas of its spread over mismatch.
    """
    window = problem.targets["window"]
    data = mismatch_data(problem, "the tail's window")
    for _ in range(STRING_PASSES):
        block = problem.block(sizing)
        base_um, side_um = math.inf, 0.0
        for corner in problem.window_corners:
            i, n = block.currents(corner), block.nodes(corner)
            spread = window["node_sigmas"] * matching.tail_sigma(block, corner, data)
            room = n["tail"] - block.sink(corner, n["tail"])["vdss"] - window["sink_vds_margin_v"] - spread
            ohm = block.resistance(corner, "RBB", sizing.base_bias_um)
            ohm += room / (i["base_string"] + 2 * i["pair"] / i["pair_beta"])
            base_um = min(base_um, string_length(problem, block, corner, "RBB", ohm))
            lower = n["vbw"] - n["base"] + window["side_gap_vt"] * rel.thermal_voltage(corner.temp)
            ohm = block.resistance(corner, "RBW", sizing.side_bias_um) + lower / i["side_string"]
            side_um = max(side_um, string_length(problem, block, corner, "RBW", ohm))
        if base_um <= STRING_MIN_UM or side_um <= STRING_MIN_UM:
            raise DesignError(f"RBB of {base_um:.2f} um or RBW of {side_um:.2f} um is shorter than "
                              f"{STRING_MIN_UM:g} um")
        settled = max(abs(base_um - sizing.base_bias_um), abs(side_um - sizing.side_bias_um)) < STRING_SETTLED_UM
        sizing.base_bias_um, sizing.side_bias_um = base_um, side_um
        if settled:
            return sizing
    raise DesignError(f"RBB and RBW did not settle within {STRING_PASSES} passes")


def string_length(problem, block, corner, name, ohm):
    spec = block.geometry(name)
    return problem.table.resistor_length(corner, spec["model"], spec["w_um"], ohm)


def broken_window(problem, block):
    """(corner, rule, detail) of the first DC window rule that a block breaks, or None."""
    window, vce_max = problem.targets["window"], problem.rows["breakdown"]["max"]
    data = mismatch_data(problem, "the followers' power-up")
    for corner in problem.window_corners:
        broken = block.window(corner, vce_max, window["sink_vce_min_v"], window["bleeder_margin_v"],
                              window["sink_vds_margin_v"])
        if broken:
            return (corner.name, *broken)
        vce = follower_power_up(block, corner, data, window["node_sigmas"])
        if vce > vce_max:
            return (corner.name, "breakdown", f"Q3 at power-up VCE {vce:.3f} V above {vce_max:g} V with "
                                              f"{window['node_sigmas']:g} sigma of the side transistors' split")
    return None


def follower_power_up(block, corner, data, sigmas):
    """VCE of Q3 at power-up, when QS1 carries its share of the whole tail at sigmas of its split.

    At its nominal share QS1 carries what the pair carries at the operating
    point, so RA drops as much and only the excess share adds to Q3's VCE.
    """
    excess = sigmas * matching.side_split_sigma(block, corner, data) * block.currents(corner)["tail"] / 2
    return block.nodes(corner)["vce"]["Q3"] + excess * block.collector_ohm(corner)


def match_frequencies(targets):
    """Points from a hundredth of the match frequency up to it, where the worst |Sdd11| is sought."""
    top = targets["input_match"]["frequency_hz"]
    return [top * 10 ** (-k / 8) for k in range(16, -1, -1)]


def choose_feedback_capacitor(problem, sizing):
    """The smallest CF that meets the input match target at every corner."""
    t = problem.targets
    frequencies, limit = match_frequencies(t), t["input_match"]["target_db"]
    block = problem.block(sizing)
    elements = {corner.name: dict(block.small_signal(corner)["elements"]) for corner in problem.corners}
    worst = None
    for side in CF_SIDES_UM:
        sizing.feedback_side_um = side
        worst = None
        for corner in problem.corners:
            elements[corner.name]["feedback_f"] = problem.table.mim(corner, side, side)
            value = block.s11_db(corner, frequencies, elements[corner.name])
            if worst is None or value > worst[0]:
                worst = (value, corner.name)
            # the last side goes on through every corner, so that the worst is named
            if value > limit and side != CF_SIDES_UM[-1]:
                break
        if worst[0] <= limit:
            return sizing, None
    return sizing, worst


def power_met(problem, block, rejection, current, condition=""):
    """True when no corner passes the power target, else the corner of highest power is noted."""
    hot = max(problem.corners, key=lambda corner: block.power(corner))
    power = block.power(hot) * 1e3
    target = problem.targets["power"]["target_mw"]
    if power > target:
        rejection.note("power", hot.name, f"{power:.2f} mW above {target:g} mW" + condition, current, -power)
        return False
    return True


def centred(problem, sizing, rejection, current):
    try:
        centre_gain(problem, sizing)
    except DesignError as error:
        rejection.note("model", problem.typical.name, str(error), current, 0.0)
        return False
    return True


def evaluate(problem, sizing, rejection, current):
    """Complete one candidate in place; True when it meets every target."""
    t, rows = problem.targets, problem.rows
    if not power_met(problem, problem.block(sizing), rejection, current):
        return False

    # gain and match at typical
    if not centred(problem, sizing, rejection, current):
        return False

    # upper edge with neither bleeder nor CF bounds the edge
    sizing.feedback_side_um = 0.0
    sizing.bleed_ratio = 0.0
    bound = problem.block(sizing)
    if not edge_met(problem, bound, rejection, "upper_edge_bound", "before bleeder and CF", current):
        return False

    # Each bleeder length is sized to the end, and of those that meet every
    # target the one with the highest worst-corner edge is kept.
    start = dataclasses.replace(sizing)
    finished = []
    for length in bleeder_lengths(problem):
        trial = dataclasses.replace(start, bleed_length_um=length)
        if finish(problem, trial, rejection, current):
            block = problem.block(trial)
            finished.append((min(block.upper_edge(corner) for corner in problem.corners), length, trial))
    if not finished:
        return False
    best = max(finished, key=lambda item: (item[0], -item[1]))[2]
    for field in dataclasses.fields(best):
        setattr(sizing, field.name, getattr(best, field.name))
    return True


def bleeder_lengths(problem):
    """Bleeder lengths that the sizing may choose, each one rated and held by the device table."""
    spec = problem.fixed["readout_amp"]["MP"]
    lengths = spec.get("lengths_um")
    if not isinstance(lengths, list) or not lengths \
            or not all(isinstance(length, (int, float)) and not isinstance(length, bool) for length in lengths):
        raise DesignError("the fixed sizes give MP no list of lengths_um")
    rated = ratings.mos_rating(spec["model"]).min_length
    held = problem.table.pmos_lengths()
    for length in lengths:
        if length < rated - 1e-9:
            raise DesignError(f"a bleeder of {length:g} um is shorter than {spec['model']} is rated for ({rated:g} um)")
        if f"{float(length):g}" not in held:
            raise DesignError(f"the device table holds no {spec['model']} copy of {length:g} um "
                              f"(it holds {', '.join(held)} um)")
    return sorted(float(length) for length in lengths)


def finish(problem, sizing, rejection, current):
    """Bleed, centring, gain, CF and edge of a candidate with its bleeder length set; True when all are met."""
    t = problem.targets
    if not settle(problem, sizing, rejection, current):
        return False

    # feedback capacitor for the match, then the edge with it
    sizing, worst = choose_feedback_capacitor(problem, sizing)
    if worst:
        rejection.note("input_match", worst[1], f"{worst[0]:.2f} dB above {t['input_match']['target_db']:g} dB "
                       f"with CF of {CF_SIDES_UM[-1]:g} um", current, -worst[0])
        return False
    if not edge_met(problem, problem.block(sizing), rejection, "upper_edge",
                    f"with CF of {sizing.feedback_side_um:g} um", current):
        return False

    # The sinks' mirror accuracy follows the drain voltages that RA and the
    # bleeder set, so the power is held once more on the finished candidate.
    return power_met(problem, problem.block(sizing), rejection, current, " once sized")


def settle(problem, sizing, rejection, current):
    """Bleed, centring and gain of a candidate with its bleeder length set; True when window and gain hold."""
    t, rows = problem.targets, problem.rows

    # DC window. The bleeder moves the output level and with it the follower
    # sinks' current, so the gain is centred again at the chosen bleed.
    # The strings follow the currents alone, which RA, RF and the bleed leave as they are
    sizing = choose_strings(problem, sizing)
    for _ in range(2):
        currents = problem.block(sizing).currents(problem.typical)
        sizing, failure = choose_bleed(problem, sizing, currents["pair"], currents["reference"])
        if failure:
            corner, rule, detail = failure
            rejection.note("window", corner, f"{rule}: {detail}", current, 0.0)
            return False
        if not centred(problem, sizing, rejection, current):
            return False
    block = problem.block(sizing)
    failure = broken_window(problem, block)
    if failure:
        corner, rule, detail = failure
        rejection.note("window", corner, f"{rule}: {detail} once centred", current, 0.0)
        return False

    # gain at every corner
    low = rows["gain"]["min"] + t["gain"]["margin_db"]
    high = rows["gain"]["max"] - t["gain"]["margin_db"]
    for corner in problem.corners:
        gain = block.small_signal(corner)["sdd21_db"]
        if not low <= gain <= high:
            rejection.note("gain", corner.name, f"{gain:.2f} dB outside {low:g} to {high:g} dB", current,
                           -max(low - gain, gain - high))
            return False
    return True


def edge_met(problem, block, rejection, stage, condition, current):
    """True when the upper edge meets its target at every corner, else the first miss is noted."""
    target = problem.targets["upper_edge"]["target_hz"]
    for corner in problem.corners:
        edge = block.upper_edge(corner)
        if edge < target:
            rejection.note(stage, corner.name, f"{edge / 1e9:.3f} GHz below {target / 1e9:g} GHz {condition}",
                           current, edge / target)
            return False
    return True


def coupling_side(problem, sizing):
    """Coupling unit side for the lower edge target at every corner, capped by the largest unit."""
    t = problem.targets
    unit = problem.fixed["readout_amp"]["coupling"]
    largest = problem.table.mim_side(problem.typical, unit["unit_max_f"])
    needed = 0.0
    for corner in problem.corners:
        sizing.coupling_side_um = largest
        ss = problem.block(sizing).small_signal(corner)
        correction = problem.corrections.get(corner.model("hbt"), {}).get("lower_edge", 1.0)
        farad = rel.coupling_for_lower_edge(t["lower_edge"]["target_hz"] / correction, ss["base_ohm"])
        needed = max(needed, problem.table.mim_side(corner, farad / unit["units"]))
    sizing.coupling_side_um = min(needed, largest)
    return sizing


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def device_choices(problem):
    """(pair Nx, follower Nx, tail fingers, follower sink fingers) of every combination searched."""
    return problem.combinations or [(p, f, tail, load) for p in PAIR_NX for f in FOLLOWER_NX
                                    for tail in TAIL_FINGERS for load in LOAD_FINGERS]


def candidate(problem, combination, pair_ua):
    """A candidate of one device choice at one pair current, before RA, bleed and CF are set."""
    nx_pair, nx_follower, tail_fingers, load_fingers = combination
    ratio = mirror_ratio(problem, pair_ua, tail_fingers)
    return Sizing(nx_pair, nx_follower, tail_fingers, load_fingers, ratio, 0.0, 20.0, 2.0, 0.0, 60.0)


def search(problem, prefer=None):
    """The candidate of least typical supply current that meets every target.

    With prefer, the devices of an earlier round are tried first, so that a
    round corrects the continuous values of the same circuit where it can.
    """
    if prefer is not None:
        try:
            return search(problem.narrowed(prefer))
        except Infeasible:
            pass
    rejection = Rejection()
    combinations = device_choices(problem)
    best = None
    for combination in combinations:
        for pair_ua in PAIR_UA:
            sizing = candidate(problem, combination, pair_ua)
            try:
                block = problem.block(sizing)
                current = block.currents(problem.typical)["supply"]
            except DesignError as error:
                rejection.note("model", problem.typical.name, str(error), 0.0, 0.0)
                continue
            if best is not None and current >= best[0]:
                break

            # Power rises with the pair current, so the first candidate over
            # the target ends this combination
            try:
                if not power_met(problem, block, rejection, current):
                    break
            except DesignError as error:
                rejection.note("model", problem.typical.name, str(error), current, 0.0)
                continue
            try:
                met = evaluate(problem, sizing, rejection, current)
            except DesignError as error:
                rejection.note("model", problem.typical.name, str(error), current, 0.0)
                met = False
            if met:
                best = (current, sizing)
                break
    if best is None:
        raise rejection.error()
    return coupling_side(problem, best[1])


# ----------------------------------------------------------------------------
# Closest point
# ----------------------------------------------------------------------------

PERFORMANCE = ("upper_edge", "input_match")


class Shortfall(Infeasible):
    """The target that a closest point misses most, with its worst corner and figure."""


class Closest:
    """The candidate that comes closest to the edge and match targets when none meets them.

    Each target's shortfall is counted in units of the margin that the
    targets file holds to the specification's limit, so that 1 is the limit
    itself. The candidate whose larger shortfall is least is kept, and of
    two alike the one of lower current.
    """

    def __init__(self, problem):
        t = problem.targets
        self.edge_target = t["upper_edge"]["target_hz"]
        self.edge_span = self.edge_target * t["upper_edge"]["margin"] / (1.0 + t["upper_edge"]["margin"])
        self.match_target = t["input_match"]["target_db"]
        self.match_span = t["input_match"]["margin_db"]
        if not self.edge_span > 0 or not self.match_span > 0:
            raise DesignError("the edge and match targets need positive margins to find a closest point")
        self.frequencies = match_frequencies(t)
        self.best = None

    def edge_shortfall(self, edge_hz):
        return (self.edge_target - edge_hz) / self.edge_span

    def match_shortfall(self, s11_db):
        return (s11_db - self.match_target) / self.match_span

    def score(self):
        return self.best[0] if self.best else None

    def performance(self, problem, block, elements, side):
        """Worst edge and match over the corners at one CF side, with the larger shortfall first."""
        edge = match = None
        for corner in problem.corners:
            values = elements[corner.name]
            values["feedback_f"] = problem.table.mim(corner, side, side)
            hz = rel.upper_edge(values) * block.correction(corner, "edge", 1.0)
            db = block.s11_db(corner, self.frequencies, values)
            if edge is None or hz < edge[0]:
                edge = (hz, corner.name)
            if match is None or db > match[0]:
                match = (db, corner.name)
        shortfalls = {"upper_edge": self.edge_shortfall(edge[0]), "input_match": self.match_shortfall(match[0])}
        return max(shortfalls.values()), shortfalls, edge, match

    def offer(self, problem, sizing, current):
        """Size CF for the least larger shortfall and keep the candidate if it is the closest yet."""
        block = problem.block(sizing)
        elements = {corner.name: dict(block.small_signal(corner)["elements"]) for corner in problem.corners}
        found = {}

        # The edge at the smallest CF bounds every side's, so a candidate
        # that cannot beat the closest point even there is not sized further.
        if self.best is not None:
            lowest = CF_SIDES_UM[0]
            edge = min(rel.upper_edge(dict(elements[corner.name], feedback_f=problem.table.mim(corner, lowest, lowest)))
                       * block.correction(corner, "edge", 1.0) for corner in problem.corners)
            if self.edge_shortfall(edge) >= self.best[0]:
                return

        def at(index):
            if index not in found:
                found[index] = self.performance(problem, block, elements, CF_SIDES_UM[index])
            return found[index][0]

        # The edge falls with CF while the match first improves, so the
        # larger shortfall has one minimum over the sides.
        low, high = 0, len(CF_SIDES_UM) - 1
        while high - low > 2:
            first, second = low + (high - low) // 3, high - (high - low) // 3
            if at(first) < at(second):
                high = second - 1
            else:
                low = first + 1
        index = min(range(low, high + 1), key=lambda k: (at(k), k))
        score, shortfalls, edge, match = found[index]
        if self.best is not None and (score, current) >= (self.best[0], self.best[1]):
            return
        chosen = dataclasses.replace(sizing, feedback_side_um=CF_SIDES_UM[index])
        binding = max(shortfalls, key=lambda name: (shortfalls[name], name))
        if binding == "upper_edge":
            detail = (f"{edge[0] / 1e9:.4f} GHz against {self.edge_target / 1e9:g} GHz, "
                      f"worst match {match[0]:.3f} dB at {match[1]}")
            corner = edge[1]
        else:
            detail = (f"{match[0]:.3f} dB against {self.match_target:g} dB, "
                      f"lowest edge {edge[0] / 1e9:.4f} GHz at {edge[1]}")
            corner = match[1]
        self.best = (score, current, chosen, Shortfall(binding, corner, detail))


def prepared(problem, combination, rejection):
    """Candidates of one device choice from the highest current down, centred, with their edge bound."""
    for pair_ua in reversed(PAIR_UA):
        current = 0.0
        try:
            sizing = candidate(problem, combination, pair_ua)
            block = problem.block(sizing)
            current = block.currents(problem.typical)["supply"]
            if not power_met(problem, block, rejection, current) or not centred(problem, sizing, rejection, current):
                continue
            sizing.feedback_side_um = 0.0
            edge = min(problem.block(sizing).upper_edge(corner) for corner in problem.corners)
        except DesignError as error:
            rejection.note("model", problem.typical.name, str(error), current, 0.0)
            continue
        yield sizing, current, edge


def closest(problem):
    """The candidate closest to the edge and match targets among those that keep power, window and gain."""
    rejection = Rejection()
    keeper = Closest(problem)
    combinations = device_choices(problem)

    # The edge falls with the current, so each device choice runs from its
    # highest current down, and the choices of the highest first bound go
    # first. A candidate whose bound cannot beat the closest point yet ends
    # its choice.
    queues = []
    for combination in combinations:
        queue = prepared(problem, combination, rejection)
        head = next(queue, None)
        if head is not None:
            queues.append((head, combination, queue))
    queues.sort(key=lambda item: (-item[0][2], item[1]))
    for head, _, queue in queues:
        candidate = head
        while candidate is not None:
            sizing, current, edge = candidate
            if keeper.score() is not None and keeper.edge_shortfall(edge) >= keeper.score():
                break
            try:
                for length in bleeder_lengths(problem):
                    trial = dataclasses.replace(sizing, bleed_length_um=length)
                    if settle(problem, trial, rejection, current) \
                            and power_met(problem, problem.block(trial), rejection, current, " once sized"):
                        keeper.offer(problem, trial, current)
            except DesignError as error:
                rejection.note("model", problem.typical.name, str(error), current, 0.0)
            candidate = next(queue, None)
    if keeper.best is None:
        raise rejection.error()
    return coupling_side(problem, keeper.best[2]), keeper.best[3]


def size_search(problem, prefer=None):
    """(sizing, None) of least current that meets every target, else (the closest point, its shortfall).

    A point that misses only the edge or the match is still sized, as the
    closest one, because those are the rows that the block chases. A miss
    of power, window or gain stays a refusal. With prefer, the devices of an
    earlier round are kept wherever they meet the targets or come closest.
    """
    if prefer is not None:
        narrowed = problem.narrowed(prefer)
        try:
            return search(narrowed), None
        except Infeasible as error:
            if error.constraint in PERFORMANCE:
                try:
                    return closest(narrowed)
                except Infeasible:
                    pass
    try:
        return search(problem), None
    except Infeasible as error:
        if error.constraint not in PERFORMANCE:
            raise
    return closest(problem)
