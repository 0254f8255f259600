# ----------------------------------------------------------------------------
# layout.py   layout generator of the readout_amp block
# ----------------------------------------------------------------------------

import json
import os
import pya

OUT_PATH   = globals().get("out", "build/readout_amp/readout_amp.gds")
SIZES_PATH = globals().get("sizes", "design/readout_amp/sizes.json")

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

VIA        = 0.19     # Via1 to Via4 side
TOPVIA     = 0.42     # TopVia1 side
WIRE       = 0.30     # signal track, stub and pad width
SPACE      = 0.30     # wire to wire space used everywhere
SUPPLY     = 1.20     # supply track width
TRUNK      = 0.40     # signal trunk width on Metal4
SUPPLY_NETS = ("VCC", "VSS")

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer_index[layer]).insert(
        pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(cell, layer, x, y, side):
    # A centre off the grid would round the two edges apart and change the side
    x, y = grid(x), grid(y)
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via_stack(cell, x, y, low, high, pad_w=WIRE, pad_h=0.5):
    """Vias from metal index low to high at (x, y), with pads on the metals between unless pad_h is 0."""
    for level in range(low, high):
        square(cell, VIAS[level], x, y, VIA)
    for level in range(low + 1, high if pad_h else low + 1):
        box(cell, METALS[level], x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s is not in SG13_dev" % name)
    return cell


def shapes_of(cell, layer):
    """Boxes (um) of one layer of a cell and its children."""
    found = []
    iterator = cell.begin_shapes_rec(layer_index[layer])
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def um(value):
    return "%gu" % value


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

with open(SIZES_PATH) as handle:
    CELLS = json.load(handle)["cells"]


def size(instance):
    for cell in CELLS.values():
        if instance in cell:
            return cell[instance]
    raise KeyError("no size for %s in %s" % (instance, SIZES_PATH))


# ----------------------------------------------------------------------------
# Device wrappers
# ----------------------------------------------------------------------------

class Terminal:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


class Device:
    """One drawn device in a cell of its own, with its terminals on Metal3."""

    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(name)
        self.terminals = []
        self.labels = []

    def terminal(self, net, x, y, up):
        self.terminals.append(Terminal(net, x, y, up))

    def label(self, net, x, y):
        self.labels.append((net, x, y))

    def bbox(self):
        return extent_of(self.cell)


def extent_of(cell):
    """Extent without the kit's annotation text."""
    text = layout.layer(63, 0)
    extent = pya.DBox()
    for index in layout.layer_indexes():
        if index != text:
            extent += cell.dbbox_per_layer(index)
    return extent


def npn(name, nets, up, diode=False):
    """npn13G2 with collector, base and emitter each in its own Metal3 column."""
    device = Device(name)
    core = pcell("npn13G2", {"Nx": size(name)["Nx"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    collector, base, emitter = nets

    # collector and base columns
    box(device.cell, "Metal2", -0.75, 1.0, -0.45, 1.5)
    via_stack(device.cell, -0.6, 1.13, 0, 2, pad_h=0)
    device.terminal(collector, -0.6, 1.13, up["C"])
    if diode:
        box(device.cell, "Metal1", 0.62, -1.26, 0.87, 1.25)
    else:
        box(device.cell, "Metal2", -0.15, -1.5, 0.15, -1.0)
        via_stack(device.cell, 0.0, -1.14, 0, 2, pad_h=0)
        device.terminal(base, 0.0, -1.14, up["B"])

    # emitter column
    via_stack(device.cell, 0.6, 0.0, 1, 2)
    device.terminal(emitter, 0.6, 0.0, up["E"])
    return device


def mos(name, kind, nets, source_up=False):
    """HV MOS with a gate bar and drain bar on top and a tied source bar below."""
    device = Device(name)
    spec = size(name)
    core = pcell(kind, {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "ng": spec["ng"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    drain, gate, source = nets
    cell = device.cell

    strips = sorted(shapes_of(core, "Metal1"), key=lambda b: b.left)
    gates = sorted(shapes_of(core, "GatPoly"), key=lambda b: b.left)
    finger = max(b.height() for b in shapes_of(core, "Activ"))
    centres = [(b.left + b.right) / 2 for b in strips]

    # gate bar
    box(cell, "GatPoly", gates[0].left, finger + 0.10, gates[-1].right, finger + 0.55)
    for g in gates:
        middle = (g.left + g.right) / 2
        box(cell, "Cont", middle - 0.08, finger + 0.27, middle + 0.08, finger + 0.43)
    box(cell, "Metal1", gates[0].left, finger + 0.22, gates[-1].right, finger + 0.48)
    gate_x = (gates[0].left + gates[0].right) / 2
    box(cell, "Metal2", gate_x - 0.15, finger + 0.17, gate_x + 0.15, finger + 0.67)
    via_stack(cell, gate_x, finger + 0.35, 0, 2, pad_h=0)
    device.terminal(gate, gate_x, finger + 0.35, True)

    # drain bar
    drains = centres[1::2]
    for x in drains:
        box(cell, "Metal1", x - 0.15, finger - 0.45, x + 0.15, finger)
        square(cell, "Via1", x, finger - 0.225, VIA)
    box(cell, "Metal2", drains[0] - 0.25, finger - 0.40, drains[-1] + 0.25, finger - 0.05)
    square(cell, "Via2", drains[0], finger - 0.225, VIA)
    device.terminal(drain, drains[0], finger - 0.225, True)

    # source bar and body tie
    sources = centres[0::2]
    for x in sources:
        box(cell, "Metal1", x - 0.08, -0.5, x + 0.08, 0.0)
    left, right = sources[0] - 0.15, max(sources[-1] + 0.15, sources[0] + 0.85)
    box(cell, "Metal1", left, -1.5, right, -0.4)
    tie = pcell("ntap1" if kind == "pmosHV" else "ptap1", {"w": um(grid(right - left)), "l": "1u"})
    device.cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(left, -2.1)))
    box(cell, "Metal2", sources[0] - 0.15, -1.2, sources[0] + 0.15, -0.5)
    via_stack(cell, sources[0], -0.85, 0, 2)
    device.terminal(source, sources[0], -0.85, source_up)
    # The well reaches 1.3 um past the tie, so that the nBuLay which the deck derives from it
    # covers the tie's own nBuLay and leaves no sliver (NBL.a).
    if kind == "pmosHV":
        well = cell.dbbox()
        box(cell, "NWell", left - 1.3, -3.4, max(well.right, right + 1.3), max(finger + 0.62, 2.16))
    return device


def resistor(name, kind, nets, up):
    """Horizontal rppd or rhigh with a Metal3 column at each end."""
    device = Device(name)
    spec = size(name)
    core = pcell(kind, {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "b": spec["b"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DTrans.R270, 0, 0)))
    width, length = spec["w_um"], spec["l_um"]
    for net, x, going_up in ((nets[0], -0.28, up[0]), (nets[1], length + 0.28, up[1])):
        y = -width / 2
        box(device.cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        via_stack(device.cell, x, y, 0, 2)
        device.terminal(net, x, y, going_up)
    return device


def npn_array(names, ballasts, ballast_nets, centre, nets, centre_emitter):
    """Three by three npn13G2 array, centre device in the middle, each outer emitter through its own ballast."""
    collector, base, emitter = nets
    device = Device("ARRAY_" + centre)
    cell = device.cell
    order = names[:4] + [centre] + names[4:]
    cores = {name: pcell("npn13G2", {"Nx": size(name)["Nx"]}) for name in order}
    loads = {}
    for name, ballast in zip(names, ballasts):
        spec = size(ballast)
        loads[name] = pcell("rppd", {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "b": spec["b"]})

    # Each device is centred on its column, so the emitters of the outer
    # devices share their centroid with the centre device.
    half = max(extent_of(cores[name]).width() for name in names) / 2
    load_width = max(extent_of(core).width() for core in loads.values())
    load_height = max(extent_of(core).height() for core in loads.values())
    pitch_x = grid(2 * half + 0.6 + load_width + 0.5)
    pitch_y = grid(max(7.6, load_height + 2.4))
    left_edge, right_edge = -pitch_x - half, pitch_x + half + 0.6 + load_width
    columns = {"E": 0.6, "C": 1.3, "B": 2.0}
    common_y = None

    for index, name in enumerate(order):
        col, row = index % 3 - 1, 1 - index // 3
        core = cores[name]
        x, y = col * pitch_x, row * pitch_y
        shift = grid(extent_of(core).center().x)
        cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(x - shift, y)))
        if name == centre:
            box(cell, "Metal1", x + 0.62, y - 1.26, x + 0.87, y + 1.25)
            via_stack(cell, x + 0.6, y, 1, 2)
            box(cell, "Metal3", x + 0.45, y - 0.25, x + 0.75, y + 0.25)
            device.terminal(centre_emitter, x + 0.6, y, False)
            continue

        # ballast standing right of its device, body centred on the row
        load = loads[name]
        outline = extent_of(load)
        load_x = grid(x + half + 0.6 - outline.left)
        length = size(ballasts[names.index(name)])["l_um"]
        load_y = grid(y - length / 2)
        cell.insert(pya.DCellInstArray(load.cell_index(), pya.DTrans(load_x, load_y)))
        heads = sorted(shapes_of(load, "Metal1"), key=lambda b: b.bottom)
        low, high = heads[0].center() + pya.DVector(load_x, load_y), heads[-1].center() + pya.DVector(load_x, load_y)
        if heads[0].top + load_y > y - 1.26 - 0.3 or heads[-1].bottom + load_y < y + 1.46 + 0.3:
            raise RuntimeError("%s: ballast of %g um is too short for the row buses" % (name, length))
        common_y = high.y - y

        # emitter bar to the lower head
        bar = max(shapes_of(core, "Metal2"), key=lambda b: b.width())
        box(cell, "Metal2", x - shift + bar.right - 0.5, y - 0.15, low.x + 0.15, y + 0.15)
        box(cell, "Metal2", low.x - 0.15, low.y - 0.25, low.x + 0.15, y + 0.15)
        square(cell, "Via1", low.x, low.y, VIA)
        square(cell, "Via1", high.x, high.y, VIA)
        device.label(ballast_nets[names.index(name)], low.x, y)

    for row in (-1, 0, 1):
        y = row * pitch_y

        # base bus
        box(cell, "Metal1", left_edge - columns["B"] - 0.2, y - 1.26, right_edge + columns["B"] + 0.2, y - 1.02)

        # collector bus, split at the centre device
        outer_c = columns["C"] + 0.2
        if row:
            box(cell, "Metal1", left_edge - outer_c, y + 1.01, right_edge + outer_c, y + 1.25)
        else:
            reach = max(b.right for b in shapes_of(cores[names[3]], "Metal1")) - extent_of(cores[names[3]]).center().x
            box(cell, "Metal1", left_edge - outer_c, y + 1.01, -pitch_x + reach, y + 1.25)
            box(cell, "Metal1", pitch_x - reach, y + 1.01, right_edge + outer_c, y + 1.25)

        # common ballast bus over the upper heads
        outer_e = columns["E"] + 0.2
        box(cell, "Metal2", left_edge - outer_e, y + common_y - 0.15, right_edge + outer_e, y + common_y + 0.15)

        # side columns
        for side, edge in ((-1, left_edge), (1, right_edge)):
            x_c, x_b, x_e = edge + side * columns["C"], edge + side * columns["B"], edge + side * columns["E"]
            box(cell, "Metal2", x_c - 0.15, y + 1.0, x_c + 0.15, y + 1.5)
            via_stack(cell, x_c, y + 1.13, 0, 2, pad_h=0)
            box(cell, "Metal2", x_b - 0.15, y - 1.5, x_b + 0.15, y - 1.0)
            via_stack(cell, x_b, y - 1.14, 0, 2, pad_h=0)
            square(cell, "Via2", x_e, y + common_y, VIA)

    for side, edge in ((-1, left_edge), (1, right_edge)):
        x_c, x_b, x_e = edge + side * columns["C"], edge + side * columns["B"], edge + side * columns["E"]
        box(cell, "Metal3", x_c - 0.15, -pitch_y + 1.13 - 0.25, x_c + 0.15, pitch_y + 1.13 + 0.25)
        box(cell, "Metal3", x_b - 0.15, -pitch_y - 1.14 - 0.25, x_b + 0.15, pitch_y - 1.14 + 0.25)
        box(cell, "Metal3", x_e - 0.15, -pitch_y + common_y - 0.25, x_e + 0.15, pitch_y + common_y + 0.25)
        device.terminal(collector, x_c, -pitch_y + 1.13, False)
        device.terminal(base, x_b, pitch_y - 1.14, True)
        device.terminal(emitter, x_e, -pitch_y + common_y, False)
    return device


# ----------------------------------------------------------------------------
# Channel router
# ----------------------------------------------------------------------------

class Channel:
    """Horizontal Metal2 tracks between two rows, one track for each net."""

    def __init__(self, name):
        self.name = name
        self.stubs = []
        self.tracks = {}
        self.bottom = self.top = 0.0

    def width_of(self, net):
        return SUPPLY if net in SUPPLY_NETS else WIRE

    def order(self):
        """Stack the tracks so that no Metal3 stub from above crosses one from below."""
        nets = sorted({s.net for s in self.stubs})
        below = {n: set() for n in nets}
        for a in self.stubs:
            for b in self.stubs:
                if a.net == b.net or abs(a.x - b.x) > WIRE + SPACE - 0.001:
                    continue
                if a.up == b.up:
                    raise RuntimeError("%s: stubs of %s and %s overlap at x=%.2f" % (self.name, a.net, b.net, a.x))
                lower, upper = (a, b) if a.up else (b, a)
                below[upper.net].add(lower.net)
        weight = {n: sum(1 if s.up else -1 for s in self.stubs if s.net == n) for n in nets}
        placed, result = set(), []
        while len(result) < len(nets):
            ready = [n for n in nets if n not in placed and below[n] <= placed]
            if not ready:
                raise RuntimeError("%s: stub cycle among %s" % (self.name, sorted(set(nets) - placed)))
            ready.sort(key=lambda n: (-weight[n], n))
            result.append(ready[0])
            placed.add(ready[0])
        return result

    def plan(self):
        self.stack = self.order()

    def assign(self, bottom):
        self.bottom = bottom
        y = bottom + 0.5
        for net in self.stack:
            w = self.width_of(net)
            self.tracks[net] = [y + SPACE / 2 + w / 2, []]
            y += w + SPACE
        self.top = y + 0.5


def devices():
    """Every device of the block, with its nets and the direction of each terminal column."""
    found = {}

    # ptat_bias
    found["QV"]    = npn("QV", ("NQ", "NQ", "VSS"), {"C": False, "E": False}, diode=True)
    found["MND"]   = mos("MND", "nmosHV", ("VBN", "VBN", "VSS"))
    found["ARRAY"] = npn_array(["QB%d" % i for i in range(1, 9)], ["RE%d" % i for i in range(1, 9)],
                               ["xbias_ne%d" % i for i in range(1, 9)], "QA", ("NC", "NA", "NE"), "VSS")
    found["MNSU"]  = mos("MNSU", "nmosHV", ("SU", "VBB", "VSS"))
    found["MNST"]  = mos("MNST", "nmosHV", ("VBP", "SU", "VSS"))
    found["MPA"]   = mos("MPA", "pmosHV", ("NA", "VBP", "VCC"))
    found["MPB"]   = mos("MPB", "pmosHV", ("VBP", "VBP", "VCC"))
    found["MPC"]   = mos("MPC", "pmosHV", ("VBN", "VBP", "VCC"))
    found["MPV"]   = mos("MPV", "pmosHV", ("VBB", "VBP", "VCC"))
    found["MPSU"]  = mos("MPSU", "pmosHV", ("SU", "VSS", "VCC"))
    found["RCAS"]  = resistor("RCAS", "rppd", ("NC", "VBP"), (True, True))
    found["RP"]    = resistor("RP", "rppd", ("VSS", "NE"), (True, True))
    found["RV"]    = resistor("RV", "rppd", ("NQ", "VBB"), (True, True))
    found["QW"]    = npn("QW", ("NW", "NW", "VSS"), {"C": False, "E": False}, diode=True)
    found["MPW"]   = mos("MPW", "pmosHV", ("VBW", "VBP", "VCC"))
    found["RW"]    = resistor("RW", "rppd", ("NW", "VBW"), (True, True))

    # readout_amp
    found["Q1A"] = npn("Q1A", ("A1", "B1", "TAIL"), {"C": True, "B": False, "E": False})
    found["Q1B"] = npn("Q1B", ("A1", "B1", "TAIL"), {"C": True, "B": False, "E": False})
    found["Q2A"] = npn("Q2A", ("A2", "B2", "TAIL"), {"C": True, "B": False, "E": False})
    found["Q2B"] = npn("Q2B", ("A2", "B2", "TAIL"), {"C": True, "B": False, "E": False})
    found["MN7"] = mos("MN7", "nmosHV", ("TAIL", "VBN", "VSS"), source_up=True)
    found["QS1"] = npn("QS1", ("A1", "VBW", "TAIL"), {"C": True, "B": False, "E": False})
    found["QS2"] = npn("QS2", ("A2", "VBW", "TAIL"), {"C": True, "B": False, "E": False})
    found["Q3"]  = npn("Q3", ("C3", "A1", "OUTN"), {"C": True, "B": True, "E": False})
    found["Q4"]  = npn("Q4", ("C4", "A2", "OUTP"), {"C": True, "B": True, "E": False})
    found["MN5"] = mos("MN5", "nmosHV", ("OUTN", "VBN", "VSS"), source_up=True)
    found["MN6"] = mos("MN6", "nmosHV", ("OUTP", "VBN", "VSS"), source_up=True)
    found["MP1"] = mos("MP1", "pmosHV", ("A1", "VBP", "VCC"))
    found["MP2"] = mos("MP2", "pmosHV", ("A2", "VBP", "VCC"))
    found["RA1"] = resistor("RA1", "rppd", ("VCC", "A1"), (True, False))
    found["RA2"] = resistor("RA2", "rppd", ("A2", "VCC"), (False, True))
    found["RC3"] = resistor("RC3", "rppd", ("VCC", "C3"), (True, False))
    found["RC4"] = resistor("RC4", "rppd", ("C4", "VCC"), (False, True))
    found["RB1"] = resistor("RB1", "rhigh", ("VBB", "B1"), (True, True))
    found["RB2"] = resistor("RB2", "rhigh", ("B2", "VBB"), (True, True))
    found["RF1"] = resistor("RF1", "rppd", ("OUTN", "INP"), (True, True))
    found["RF2"] = resistor("RF2", "rppd", ("INN", "OUTP"), (True, True))
    return found




# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

class Row:
    """Devices side by side on one reference line."""

    def __init__(self, name, align):
        self.name, self.align = name, align
        self.items = []
        self.y = 0.0

    def add(self, device, left, rotate=False):
        turn = pya.DCplxTrans(1, 180 if rotate else 0, False, 0, 0)
        extent = device.bbox().transformed(turn)
        offset = {"origin": 0.0, "bottom": -extent.bottom, "centre": -extent.center().y}[self.align]
        self.items.append((device, left - extent.left, offset, rotate, extent))
        return left + extent.width()

    def pack(self, devices, left, gap):
        for entry in devices:
            device, rotate = entry if isinstance(entry, tuple) else (entry, False)
            left = self.add(device, left, rotate) + gap
        return left - gap

    def width_of(self, devices, gap):
        total = 0.0
        for entry in devices:
            device, rotate = entry if isinstance(entry, tuple) else (entry, False)
            total += device.bbox().width() + gap
        return total - gap

    def extent(self):
        low = min(offset + e.bottom for _, _, offset, _, e in self.items)
        high = max(offset + e.top for _, _, offset, _, e in self.items)
        return low, high

    def transforms(self):
        for device, x, offset, rotate, _ in self.items:
            # placements on the grid, so that a device's vias meet the routing's
            yield device, pya.DCplxTrans(1, 180 if rotate else 0, False, grid(x), grid(self.y + offset)), rotate

    def terminals(self):
        for device, trans, rotate in self.transforms():
            for t in device.terminals:
                point = trans * pya.DPoint(t.x, t.y)
                yield Terminal(t.net, point.x, point.y, t.up != rotate)

    def insert(self, top):
        for device, trans, _ in self.transforms():
            top.insert(pya.DCellInstArray(device.cell.cell_index(), trans))

            # The eight ballast branches are alike, so sign-off can name their
            # nets only from text in the top cell. Each carries the flat name
            # that the schematic gives it, which the stress bench probes.
            for net, x, y in device.labels:
                point = trans * pya.DPoint(x, y)
                top.shapes(layer_index["Metal2.text"]).insert(pya.DText(net, pya.DTrans(grid(point.x), grid(point.y))))


# ----------------------------------------------------------------------------
# Coupling capacitors
# ----------------------------------------------------------------------------

TOPMETAL_SPACE = 1.64    # TM1.b


def cap_pitch(name):
    """Unit pitch that keeps neighbouring top plates one TopMetal1 space apart."""
    spec = size(name)
    core = pcell("cmim", {"w": um(spec["w_um"]), "l": um(spec["l_um"])})
    plate = shapes_of(core, "TopMetal1")
    width = max(b.right for b in plate) - min(b.left for b in plate)
    return grid(max(spec["w_um"] + 1.2, width + TOPMETAL_SPACE + 0.06))


CAP_PITCH = cap_pitch("C1_1")
BLOCK_GAP = 3.0       # Metal5 space between the two coupling blocks


def coupling_block(top, left, bottom, names):
    """Two by two cap_cmim block whose plates are joined on Metal5 and TopMetal1."""
    for index, name in enumerate(names):
        spec = size(name)
        core = pcell("cmim", {"w": um(spec["w_um"]), "l": um(spec["l_um"])})
        x, y = left + 0.6 + (index % 2) * CAP_PITCH, bottom + 0.6 + (index // 2) * CAP_PITCH
        top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(x, y)))
    side = size(names[0])["w_um"]
    x0, y0 = left + 0.6, bottom + 0.6

    # one Metal5 sheet joins the four bottom plates
    box(top, "Metal5", left, bottom, left + CAP_PITCH + side + 1.2, bottom + CAP_PITCH + side + 1.2)
    for k in range(2):
        across = x0 + k * CAP_PITCH
        up = y0 + k * CAP_PITCH
        box(top, "TopMetal1", x0 + side - 1.0, up + side / 2 - 10, x0 + CAP_PITCH + 1.0, up + side / 2 + 10)
        box(top, "TopMetal1", across + side / 2 - 10, y0 + side - 1.0, across + side / 2 + 10, y0 + CAP_PITCH + 1.0)
    return left + 2 * CAP_PITCH, bottom + 2 * CAP_PITCH


def feedback_cap(top, name, x, y):
    spec = size(name)
    core = pcell("cmim", {"w": um(spec["w_um"]), "l": um(spec["l_um"])})
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(x, y)))
    return spec["w_um"], spec["l_um"]


def topvias(top, x, y, count):
    """TopVia1 pair or single at (x, y) on a Metal5 bar."""
    for k in range(count):
        square(top, "TopVia1", x + (k - (count - 1) / 2) * 2 * TOPVIA, y, TOPVIA)


# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

def choose_trunk(net, channels, wanted, low, high, span, trunks):
    """Metal4 column for a net, clear of other trunks and of every stub where it lands."""
    half = TRUNK / 2
    blocked = []
    for channel in channels:
        blocked += [(s.x, half + WIRE / 2 + SPACE) for s in channel.stubs]
    for other in trunks:
        if other["span"][0] < span[1] + 1 and span[0] < other["span"][1] + 1:
            blocked.append((other["x"], half + TRUNK / 2 + SPACE))
    step = 0.05
    for k in range(int((high - low) / step) * 2 + 2):
        x = grid(wanted + (k + 1) // 2 * step * (1 if k % 2 else -1))
        if low <= x <= high and all(abs(x - at) > clear - 0.001 for at, clear in blocked):
            return x
    raise RuntimeError("no column for the trunk of %s" % net)


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

PORTS = ("INP", "INN", "OUTP", "OUTN", "VCC", "VSS")


def build():
    top = layout.create_cell("readout_amp")
    d = devices()
    gap = 1.0
    width = 4 * CAP_PITCH + BLOCK_GAP
    centre = width / 2

    def centred(row, devices, spacing, clear):
        """Left end that centres devices on the block, moved right only if they would meet the bias part."""
        return max(centre - row.width_of(devices, spacing) / 2, clear + 2.0)

    # device rows

    # The NMOS sinks are far wider than row N has room for, so they take a
    # row of their own below the resistors. Their sources go up, since no
    # channel lies below them, and RF and RB keep their place in the path.
    row_s = Row("S", "origin")
    amp_s = [d[n] for n in ("MN5", "MN7", "MN6")]
    row_s.pack(amp_s, centred(row_s, amp_s, 3.0, 0.0), 3.0)

    row_r = Row("R", "centre")
    clear = row_r.pack([d["RP"], d["RCAS"], d["RW"]], 2.0, 2.0)
    amp_r = [d["RB1"], d["RF1"], d["RF2"], d["RB2"]]
    row_r.pack(amp_r, centred(row_r, amp_r, 2.0, clear), 2.0)
    row_r.add(d["RV"], width - 2.0 - d["RV"].bbox().width())

    row_n = Row("N", "origin")
    clear = row_n.pack([d["QV"], d["QW"], d["MND"], d["ARRAY"], d["MNSU"], d["MNST"]], 2.0, 1.5)
    amp_n = [d[n] for n in ("Q3", "QS1", "Q1A", "Q2A", "Q2B", "Q1B", "QS2", "Q4")]
    row_n.pack(amp_n, centred(row_n, amp_n, gap, clear), gap)

    row_p = Row("P", "bottom")
    clear = row_p.pack([(d[n], True) for n in ("MPSU", "MPV", "MPC", "MPB", "MPA", "MPW")], 2.0, 2.0)
    amp_p = [(d["RC3"], False), (d["RA1"], False), (d["MP1"], True),
             (d["MP2"], True), (d["RA2"], False), (d["RC4"], False)]
    row_p.pack(amp_p, centred(row_p, amp_p, 2.0, clear), 2.0)
    rows = (row_s, row_r, row_n, row_p)

    # channels between the rows
    channels = [Channel("ch0"), Channel("ch1"), Channel("ch2"), Channel("ch3")]

    def collect():
        for channel in channels:
            channel.stubs = []
        for t in row_s.terminals():
            if not t.up:
                raise RuntimeError("row S has no channel below it (%s)" % t.net)
            channels[0].stubs.append(t)
        for index, row in enumerate(rows[1:], start=1):
            for t in row.terminals():
                channels[index if t.up else index - 1].stubs.append(t)

    collect()
    for channel in channels:
        channel.plan()

    # vertical stack
    low, high = row_s.extent()
    row_s.y = -low
    channels[0].assign(row_s.y + high)
    for row, below, above in zip(rows[1:], channels, channels[1:]):
        low, high = row.extent()
        row.y = below.top - low
        above.assign(row.y + high)
    collect()
    for row in rows:
        row.insert(top)

    # stubs
    for channel in channels:
        for s in channel.stubs:
            y = channel.tracks[s.net][0]
            y1, y2 = min(s.y, y) - 0.15, max(s.y, y) + 0.15
            if y2 - y1 < 0.5:
                y2 = y1 + 0.5
            box(top, "Metal3", s.x - WIRE / 2, y1, s.x + WIRE / 2, y2)
            # Two stubs of one net that overlap on Metal3 share the first one's via
            if not any(abs(s.x - x) < WIRE for x in channel.tracks[s.net][1]):
                square(top, "Via2", s.x, y, VIA)
            channel.tracks[s.net][1].append(s.x)

    # coupling and feedback capacitors
    band = channels[-1].top + 1.0

    # The input bar sits on the top edge of the feedback capacitor's bottom
    # plate, so everything above it moves up with a larger CF.
    lift = max(0.0, max(size(name)["w_um"] for name in ("CF1", "CF2")) - 5.0)
    caps_bottom = band + 14.0 + lift
    coupling_block(top, 0.0, caps_bottom, ["C1_3", "C1_4", "C1_1", "C1_2"])
    coupling_block(top, 2 * CAP_PITCH + BLOCK_GAP, caps_bottom, ["C2_3", "C2_4", "C2_1", "C2_2"])

    landings = {}
    for mirror, top_net, out_net, plate_net, feedback in ((False, "INP", "OUTN", "B1", "CF1"),
                                                         (True, "INN", "OUTP", "B2", "CF2")):
        def mx(x1, x2):
            return (width - x2, width - x1) if mirror else (x1, x2)

        # output bar, feedback cap and its top plate finger
        x1, x2 = mx(5.0, 125.0)
        box(top, "Metal5", x1, band, x2, band + 2.0)
        landings[out_net] = (band + 1.0, x1 + 1.0, x2 - 1.0)
        side = size(feedback)["w_um"]
        cx1, _ = mx(60.0, 60.0 + side)
        feedback_cap(top, feedback, cx1, band + 3.6)
        box(top, "TopMetal1", cx1 + side / 2 - 1.5, band + 0.3, cx1 + side / 2 + 1.5, band + 4.6)
        topvias(top, cx1 + side / 2, band + 1.0, 2)

        # input bar joined to the bottom plate of the feedback cap
        x1, x2 = mx(5.0, 125.0)
        box(top, "Metal5", x1, band + lift + 9.0, x2, band + lift + 11.0)
        landings[top_net] = (band + lift + 10.0, x1 + 1.0, x2 - 1.0)
        for finger in (20.0, 100.0):
            f1, f2 = mx(finger, finger + 3.0)
            box(top, "TopMetal1", f1, band + lift + 9.3, f2, caps_bottom + 2.1)
            topvias(top, (f1 + f2) / 2, band + lift + 10.0, 2)

        # tab below the bottom plates
        x1, x2 = mx(0.0, 2 * CAP_PITCH)
        box(top, "Metal5", x1, band + lift + 12.0, x2, caps_bottom + 0.2)
        landings[plate_net] = (band + lift + 13.0, x1 + 1.0, x2 - 1.0)

    # trunks between channels and to the capacitor band
    nets = sorted(set(n for c in channels for n in c.tracks) | set(landings))
    trunks = []
    plans = []
    for net in nets:
        where = [c for c in channels if net in c.tracks]
        if len(where) + (net in landings) < 2:
            continue
        ys = [c.tracks[net][0] for c in where] + ([landings[net][0]] if net in landings else [])
        xs = [s.x for c in where for s in c.stubs if s.net == net]
        plans.append((net, where, ys, xs))
    plans.sort(key=lambda plan: -(max(plan[2]) - min(plan[2])))
    for net, where, ys, xs in plans:
        low, high = (landings[net][1], landings[net][2]) if net in landings else (1.0, width - 1.0)
        span = (min(ys), max(ys))
        x = choose_trunk(net, where, sum(xs) / len(xs), low, high, span, trunks)
        trunks.append({"net": net, "x": x, "span": span})
        box(top, "Metal4", x - TRUNK / 2, span[0] - 0.3, x + TRUNK / 2, span[1] + 0.3)
        for c in where:
            y = c.tracks[net][0]
            via_stack(top, x, y, 1, 3, pad_w=TRUNK, pad_h=0.6)
            c.tracks[net][1].append(x)
        if net in landings:
            square(top, "Via4", x, landings[net][0], VIA)

    # tracks
    for c in channels:
        for net, (y, xs) in c.tracks.items():
            w = c.width_of(net)
            box(top, "Metal2", min(xs) - 0.25, y - w / 2, max(xs) + 0.25, y + w / 2)

    # port labels
    for net in PORTS:
        for c in channels:
            if net in c.tracks:
                y, xs = c.tracks[net]
                w = c.width_of(net)
                x = (min(xs) + max(xs)) / 2
                box(top, "Metal2.pin", x - 0.5, y - w / 2, x + 0.5, y + w / 2)
                top.shapes(layer_index["Metal2.pin"]).insert(pya.DText(net, pya.DTrans(x, y)))
                break
        else:
            raise RuntimeError("port %s has no track" % net)
    return top


top = build()
os.makedirs(os.path.dirname(OUT_PATH) or ".", exist_ok=True)
layout.write(OUT_PATH)
box_um = top.dbbox()
print("readout_amp %.2f x %.2f um, %.0f um2" % (box_um.width(), box_um.height(), box_um.width() * box_um.height()))
