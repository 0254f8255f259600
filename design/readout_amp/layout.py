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
    "Activ":          (1, 0),
    "GatPoly":        (5, 0),
    "Cont":           (6, 0),
    "Metal1":         (8, 0),
    "Metal2":         (10, 0),
    "Metal2.text":    (10, 25),
    "Via1":           (19, 0),
    "Via2":           (29, 0),
    "Metal3":         (30, 0),
    "Metal3.pin":     (30, 2),
    "NWell":          (31, 0),
    "Via3":           (49, 0),
    "Metal4":         (50, 0),
    "Via4":           (66, 0),
    "Metal5":         (67, 0),
    "Metal5.pin":     (67, 2),
    "TopVia1":        (125, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1.pin":  (126, 2),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
M1, M2, M3, M4, M5 = range(5)

VIA         = 0.19     # Via1 to Via4 side
VIA_PITCH   = 0.48     # via arrays keep the 0.29 um space of V1.b1
PAD         = 0.38     # via pad side, which meets the 0.144 um2 minimum area
TOPVIA      = 0.42     # TopVia1 side
SIGNAL      = 0.20     # signal wire width
WIRE        = 0.30     # bias block track, stub and pad width
SPACE       = 0.30     # bias block wire to wire space
SUPPLY      = 1.20     # bias block supply track width
TRUNK       = 0.40     # bias block trunk width on Metal4
RAIL        = 4.00     # supply rail width
STRAP       = 3.00     # supply strap width
BASE_WIRE   = 0.50     # base node wire width
WELL_SPACE  = 0.50     # bleeder well to npn13G2 ring
NPN_GAP     = 0.00     # ring to ring space of neighbouring npn13G2
TM1_SPACE   = 1.64     # TM1.b
SUPPLY_NETS = ("VCC", "VSS")

MOS_PCELLS = {
    "sg13_hv_pmos": "pmosHV",
    "sg13_hv_nmos": "nmosHV",
    "sg13_lv_pmos": "pmos",
    "sg13_lv_nmos": "nmos",
}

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


def via_stack(cell, x, y, low, high, pads=True):
    """Single vias from metal low to high, with a pad on each metal above low"""
    for level in range(low, high):
        square(cell, VIAS[level], x, y, VIA)
    if pads:
        for level in range(low + 1, high + 1):
            square(cell, METALS[level], x, y, PAD)


def via_block(cell, x, y, low, high, columns, rows, low_pad=False):
    """Columns by rows of vias from metal low to high, with a pad on each metal above low"""
    width, height = (columns - 1) * VIA_PITCH + VIA + 0.2, (rows - 1) * VIA_PITCH + VIA + 0.2
    for level in range(low, high):
        for i in range(columns):
            for j in range(rows):
                square(cell, VIAS[level], x + (i - (columns - 1) / 2) * VIA_PITCH, y + (j - (rows - 1) / 2) * VIA_PITCH, VIA)
    for level in range(low if low_pad else low + 1, high + 1):
        box(cell, METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_array(cell, x1, y1, x2, y2, low, high):
    """Vias from metal low to high filling a box, whose metals the caller draws"""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 0.4 - VIA) / VIA_PITCH) + 1)
    rows = max(1, int((y2 - y1 - 0.4 - VIA) / VIA_PITCH) + 1)
    left = (x1 + x2) / 2 - (columns - 1) * VIA_PITCH / 2
    bottom = (y1 + y2) / 2 - (rows - 1) * VIA_PITCH / 2
    for level in range(low, high):
        for i in range(columns):
            for j in range(rows):
                square(cell, VIAS[level], left + i * VIA_PITCH, bottom + j * VIA_PITCH, VIA)


def sheet(cell, x1, y1, x2, y2, low, high):
    """One box on each metal from low to high, joined by via arrays"""
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    via_array(cell, x1, y1, x2, y2, low, high)


def plates(cell, x1, y1, x2, y2, low, high):
    """Boxes without vias, where a sheet overlaps its neighbour"""
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)


def path(cell, level, points, width=SIGNAL):
    """Manhattan wire through points"""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, METALS[level], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("PCell %s is not in SG13_dev" % name)
    return cell


def shapes_of(cell, layer):
    """Distinct boxes (um) of one layer of a cell and its children"""
    found = []
    iterator = cell.begin_shapes_rec(layer_index[layer])
    while not iterator.at_end():
        shape = iterator.shape().dbbox().transformed(iterator.dtrans())
        if shape not in found:
            found.append(shape)
        iterator.next()
    return found


def extent_of(cell):
    """Extent without the kit's annotation text"""
    text = layout.layer(63, 0)
    extent = pya.DBox()
    for index in layout.layer_indexes():
        if index != text:
            extent += cell.dbbox_per_layer(index)
    return extent


def um(value):
    return "%gu" % value


def label(cell, layer, net, x, y, pin=None):
    """Net name on a metal, with a pin box for a port"""
    if pin:
        box(cell, layer, *pin)
    cell.shapes(layer_index[layer]).insert(pya.DText(net, pya.DTrans(grid(x), grid(y))))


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


def sized(instance):
    return any(instance in cell for cell in CELLS.values())


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Terminal:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


class Device:
    """One device in a cell of its own, with named pin boxes"""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.terminals = []
        self.labels = []

    def terminal(self, net, x, y, up):
        self.terminals.append(Terminal(net, x, y, up))

    def bbox(self):
        return extent_of(self.cell)


class Placed:
    """Device with its placement, and its pins in the same frame"""

    def __init__(self, device, trans):
        self.device, self.trans = device, trans

    def pin(self, name):
        return self.device.pins[name].transformed(self.trans)

    def bbox(self):
        return self.device.bbox().transformed(self.trans)


def npn(name, diode=False):
    """npn13G2 with collector (C), base (B) and emitter (E) bars as pins"""
    device = Device(name)
    core = pcell("npn13G2", {"Nx": size(name)["Nx"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    bars = sorted((b for b in shapes_of(core, "Metal1") if b.width() > 1.5), key=lambda b: b.bottom)
    device.pins["B"], device.pins["C"] = bars[0], bars[-1]
    device.pins["E"] = max(shapes_of(core, "Metal2"), key=lambda b: b.width())
    if diode:
        box(device.cell, "Metal1", 0.62, -1.26, 0.87, 1.25)
    return device


def mos(name):
    """MOS with a drain comb below the fingers, gate and source bars and tie above them"""
    device = Device(name)
    spec = size(name)
    kind = MOS_PCELLS[spec["model"]]
    core = pcell(kind, {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "ng": spec["ng"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    cell = device.cell

    strips = sorted(shapes_of(core, "Metal1"), key=lambda b: b.left)
    centres = sorted({round((b.left + b.right) / 2, 3) for b in strips if b.height() > 0.2})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(core, "GatPoly")})
    finger = max(b.height() for b in shapes_of(core, "Activ"))
    sources, drains = centres[0::2], centres[1::2]
    active = max(shapes_of(core, "Activ"), key=lambda b: b.width())

    # drain comb
    for x in drains:
        box(cell, "Metal1", x - 0.08, -0.55, x + 0.08, 0.0)
    box(cell, "Metal1", drains[0] - 0.2, -0.80, drains[-1] + 0.2, -0.55)
    device.pins["D"] = pya.DBox(drains[0] - 0.2, -0.80, drains[-1] + 0.2, -0.55)
    device.drains = drains

    # The gate pad sits over the first drain, clear of the source stubs, so the bar reaches that far.
    gate_x = drains[0]
    left = min(gates[0][0], (gates[0][0] + gates[0][1]) / 2 - 0.15, gate_x - 0.2)
    right = max(gates[-1][1], (gates[-1][0] + gates[-1][1]) / 2 + 0.15, gate_x + 0.2)
    box(cell, "GatPoly", left, finger + 0.10, right, finger + 0.55)
    for g in gates:
        middle = (g[0] + g[1]) / 2
        box(cell, "Cont", middle - 0.08, finger + 0.27, middle + 0.08, finger + 0.43)
    box(cell, "Metal1", left, finger + 0.22, right, finger + 0.48)
    square(cell, "Via1", gate_x, finger + 0.35, VIA)
    square(cell, "Metal2", gate_x, finger + 0.35, PAD)
    device.pins["G"] = pya.DBox(gate_x - PAD / 2, finger + 0.35 - PAD / 2, gate_x + PAD / 2, finger + 0.35 + PAD / 2)

    # Each source strip takes up to three vias, which keeps a finger's source near 5 ohm.
    count = max(1, min(3, int((finger - 0.4) / VIA_PITCH) + 1))
    reach = 0.2 + (count - 1) * VIA_PITCH
    for x in sources:
        box(cell, "Metal1", x - 0.13, finger - reach - 0.2, x + 0.13, finger)
        for k in range(count):
            square(cell, "Via1", x, finger - 0.2 - k * VIA_PITCH, VIA)
        box(cell, "Metal2", x - 0.13, finger - reach - 0.175, x + 0.13, finger + 0.95)
    tie_left, tie_right = active.left, active.right
    box(cell, "Metal2", min(sources[0] - 0.13, tie_left), finger + 0.75, max(sources[-1] + 0.13, tie_right), finger + 2.45)
    device.pins["S"] = pya.DBox(min(sources[0] - 0.13, tie_left), finger + 0.75, max(sources[-1] + 0.13, tie_right), finger + 2.45)
    device.sources = sources

    # body tie under the source bar
    pmos = kind.startswith("pmos")
    tie = pcell("ntap1" if pmos else "ptap1", {"w": um(grid(tie_right - tie_left)), "l": "1u"})
    device.cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(tie_left, finger + 1.35)))
    count = int((tie_right - tie_left - 0.7) / VIA_PITCH) + 1
    start = (tie_left + tie_right) / 2 - (count - 1) * VIA_PITCH / 2
    for k in range(count):
        square(cell, "Via1", start + k * VIA_PITCH, finger + 1.85, VIA)

    # The well reaches 1.3 um past the tie, so that the nBuLay which the deck
    # derives from it covers the tie's own nBuLay and leaves no sliver (NBL.a).
    if pmos:
        well = extent_of(core)
        box(cell, "NWell", min(well.left, tie_left - 1.3), well.bottom, max(well.right, tie_right + 1.3), finger + 2.35 + 1.3)
    device.finger = finger
    return device


def resistor(name):
    """Upright rppd or rhigh with lower (A) and upper (B) heads as pins"""
    device = Device(name)
    spec = size(name)
    core = pcell(spec["model"], {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "b": spec["b"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    heads = sorted(shapes_of(core, "Metal1"), key=lambda b: b.bottom)
    device.pins["A"], device.pins["B"] = heads[0], heads[-1]
    return device


def capacitor(name):
    """cap_cmim with its Metal5 (M5) and TopMetal1 (TM1) plates as pins"""
    device = Device(name)
    spec = size(name)
    core = pcell("cmim", {"w": um(spec["w_um"]), "l": um(spec["l_um"])})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    device.pins["M5"] = max(shapes_of(core, "Metal5"), key=lambda b: b.area())
    device.pins["TM1"] = max(shapes_of(core, "TopMetal1"), key=lambda b: b.area())
    return device


# ----------------------------------------------------------------------------
# Bias block devices
# ----------------------------------------------------------------------------

# Devices of the bias block reach its channels through Metal3 columns, and
# each terminal says whether its column goes up or down.

def bias_npn(name, nets, up, diode=False):
    device = npn(name, diode)
    collector, base, emitter = nets
    box(device.cell, "Metal2", -0.75, 1.0, -0.45, 1.5)
    via_stack(device.cell, -0.6, 1.13, 0, 2, pads=False)
    device.terminal(collector, -0.6, 1.13, up["C"])
    if not diode:
        box(device.cell, "Metal2", -0.15, -1.5, 0.15, -1.0)
        via_stack(device.cell, 0.0, -1.14, 0, 2, pads=False)
        device.terminal(base, 0.0, -1.14, up["B"])
    square(device.cell, "Via2", 0.6, 0.0, VIA)
    device.terminal(emitter, 0.6, 0.0, up["E"])
    return device


def bias_mos(name, nets):
    """MOS with gate and drain bars on top, source bar and tie below"""
    device = Device(name)
    spec = size(name)
    kind = MOS_PCELLS[spec["model"]]
    core = pcell(kind, {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "ng": spec["ng"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    drain, gate = nets
    cell = device.cell

    strips = shapes_of(core, "Metal1")
    centres = sorted({round((b.left + b.right) / 2, 3) for b in strips if b.height() > 0.2})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in shapes_of(core, "GatPoly")})
    finger = max(b.height() for b in shapes_of(core, "Activ"))
    sources, drains = centres[0::2], centres[1::2]

    # gate bar
    box(cell, "GatPoly", gates[0][0], finger + 0.10, gates[-1][1], finger + 0.55)
    for g in gates:
        middle = (g[0] + g[1]) / 2
        box(cell, "Cont", middle - 0.08, finger + 0.27, middle + 0.08, finger + 0.43)
    box(cell, "Metal1", gates[0][0], finger + 0.22, gates[-1][1], finger + 0.48)
    gate_x = (gates[0][0] + gates[0][1]) / 2
    box(cell, "Metal2", gate_x - 0.15, finger + 0.17, gate_x + 0.15, finger + 0.67)
    via_stack(cell, gate_x, finger + 0.35, M1, M3, pads=False)
    device.terminal(gate, gate_x, finger + 0.35, True)

    # drain bar
    for x in drains:
        box(cell, "Metal1", x - 0.15, finger - 0.45, x + 0.15, finger)
        square(cell, "Via1", x, finger - 0.225, VIA)
    box(cell, "Metal2", drains[0] - 0.25, finger - 0.40, drains[-1] + 0.25, finger - 0.05)
    square(cell, "Via2", drains[0], finger - 0.225, VIA)
    device.terminal(drain, drains[0], finger - 0.225, True)

    # source bar and body tie
    for x in sources:
        box(cell, "Metal1", x - 0.08, -0.5, x + 0.08, 0.0)
    left, right = sources[0] - 0.15, max(sources[-1] + 0.15, sources[0] + 0.85)
    box(cell, "Metal1", left, -1.5, right, -0.4)
    tie = pcell("ntap1" if kind.startswith("pmos") else "ptap1", {"w": um(grid(right - left)), "l": "1u"})
    device.cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(left, -2.1)))
    device.pins["S"] = pya.DBox(left, -2.1, right, -1.1)

    # The well reaches 1.3 um past the tie, so that the nBuLay which the deck
    # derives from it covers the tie's own nBuLay and leaves no sliver (NBL.a).
    if kind.startswith("pmos"):
        well = cell.dbbox()
        box(cell, "NWell", left - 1.3, -3.4, max(well.right, right + 1.3), max(finger + 0.62, 2.16))
    return device


def bias_resistor(name, nets, up):
    """Resistor on its side with a Metal3 column at each end"""
    device = Device(name)
    spec = size(name)
    core = pcell(spec["model"], {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "b": spec["b"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DTrans.R270, 0, 0)))
    width, length = spec["w_um"], spec["l_um"]
    for net, x, going_up in ((nets[0], -0.28, up[0]), (nets[1], length + 0.28, up[1])):
        y = -width / 2
        box(device.cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        via_stack(device.cell, x, y, 0, 2, pads=False)
        device.terminal(net, x, y, going_up)
    return device


def side_ballast(name):
    """Resistor on its side with a Metal2 pad on its near (A) and far (B) head"""
    device = Device(name)
    spec = size(name)
    core = pcell(spec["model"], {"w": um(spec["w_um"]), "l": um(spec["l_um"]), "b": spec["b"]})
    device.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(pya.DTrans.R270, 0, 0)))
    y = -spec["w_um"] / 2
    far, near = -0.28, spec["l_um"] + 0.28
    for x in (far, near):
        box(device.cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        square(device.cell, "Via1", x, y, VIA)
    device.pins["A"] = pya.DBox(near - 0.15, y - 0.25, near + 0.15, y + 0.25)
    device.pins["B"] = pya.DBox(far - 0.15, y - 0.25, far + 0.15, y + 0.25)
    return device


def npn_array(names, ballasts, ballast_nets, centre, nets, centre_emitter):
    """Three by three npn13G2 array, each outer emitter with its own ballast"""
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
            device.terminal(centre_emitter, x + 0.6, y, True)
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
        device.labels.append((ballast_nets[names.index(name)], low.x, y))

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
            via_stack(cell, x_c, y + 1.13, 0, 2, pads=False)
            box(cell, "Metal2", x_b - 0.15, y - 1.5, x_b + 0.15, y - 1.0)
            via_stack(cell, x_b, y - 1.14, 0, 2, pads=False)
            square(cell, "Via2", x_e, y + common_y, VIA)

    for side, edge in ((-1, left_edge), (1, right_edge)):
        x_c, x_b, x_e = edge + side * columns["C"], edge + side * columns["B"], edge + side * columns["E"]
        box(cell, "Metal3", x_c - 0.15, -pitch_y + 1.13 - 0.25, x_c + 0.15, pitch_y + 1.13 + 0.25)
        box(cell, "Metal3", x_b - 0.15, -pitch_y - 1.14 - 0.25, x_b + 0.15, pitch_y - 1.14 + 0.25)
        box(cell, "Metal3", x_e - 0.15, -pitch_y + common_y - 0.25, x_e + 0.15, pitch_y + common_y + 0.25)
        device.terminal(collector, x_c, -pitch_y + 1.13, False)
        device.terminal(base, x_b, -pitch_y - 1.14, False)
        device.terminal(emitter, x_e, -pitch_y + common_y, False)
    return device


# ----------------------------------------------------------------------------
# Bias block rows and channels
# ----------------------------------------------------------------------------

class Row:
    """Devices side by side on one reference line"""

    def __init__(self, align):
        self.align = align
        self.items = []
        self.y = 0.0

    def add(self, device, left, rotate=False, lower=0.0):
        turn = pya.DCplxTrans(1, 180 if rotate else 0, False, 0, 0)
        extent = device.bbox().transformed(turn)
        offset = {"origin": 0.0, "bottom": -extent.bottom, "top": -extent.top, "centre": -extent.center().y}[self.align]
        offset -= lower
        self.items.append((device, left - extent.left, offset, rotate, extent))
        return left + extent.width()

    def pack(self, devices, left, gap):
        for entry in devices:
            device, rotate, lower = entry if isinstance(entry, tuple) else (entry, False, 0.0)
            left = self.add(device, left, rotate, lower) + gap
        return left - gap

    def extent(self):
        low = min(offset + e.bottom for _, _, offset, _, e in self.items)
        high = max(offset + e.top for _, _, offset, _, e in self.items)
        return low, high

    def right(self):
        return max(x + e.right for _, x, _, _, e in self.items)

    def transforms(self):
        for device, x, offset, rotate, _ in self.items:
            # placements on the grid, so that a device's vias meet the routing's
            yield device, pya.DCplxTrans(1, 180 if rotate else 0, False, grid(x), grid(self.y + offset)), rotate

    def terminals(self):
        for device, trans, rotate in self.transforms():
            for t in device.terminals:
                point = trans * pya.DPoint(t.x, t.y)
                yield Terminal(t.net, point.x, point.y, t.up != rotate)

    def insert(self, cell):
        for device, trans, _ in self.transforms():
            cell.insert(pya.DCellInstArray(device.cell.cell_index(), trans))

    def labels(self):
        for device, trans, _ in self.transforms():
            for net, x, y in device.labels:
                point = trans * pya.DPoint(x, y)
                yield net, point.x, point.y


class Channel:
    """Metal2 tracks between two rows, one for each net"""

    def __init__(self, name):
        self.name = name
        self.stubs = []
        self.tracks = {}
        self.bottom = self.top = 0.0

    def width_of(self, net):
        return SUPPLY if net in SUPPLY_NETS else WIRE

    def order(self):
        """Track order in which no stub from above crosses one from below"""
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

    def assign(self, bottom):
        self.bottom = bottom
        y = bottom + 0.5
        for net in self.order():
            w = self.width_of(net)
            self.tracks[net] = [y + SPACE / 2 + w / 2, []]
            y += w + SPACE
        self.top = y + 0.5


def choose_trunk(net, channels, wanted, low, high, span, trunks, reserved=()):
    """Metal4 column clear of trunks, reserved columns and stubs where it lands"""
    half = TRUNK / 2
    blocked = [(x, half + clear) for x, clear in reserved]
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


BUS_PITCH = 0.9        # Metal5 bias lines over the ground rail


def bias_block(outlets, reserved):
    """ptat_bias in rows and channels between its own supply rail and the ground rail

    Each net in outlets leaves on a Metal4 trunk up through the ground rail to
    its own Metal5 line, in the order of outlets from the rail's bottom. The
    trunks keep clear of the reserved columns, where the amplifier's bias
    lines come down.
    """
    cell = layout.create_cell("bias_block")
    parts = {}
    parts["MNB"]   = bias_mos("MNB", ("VBB", "VBN"))
    parts["MNW"]   = bias_mos("MNW", ("VBW", "VBN"))
    parts["MND"]   = bias_mos("MND", ("VBN", "VBN"))
    parts["ARRAY"] = npn_array(["QB%d" % i for i in range(1, 9)], ["RE%d" % i for i in range(1, 9)],
                           ["xbias_ne%d" % i for i in range(1, 9)], "QA", ("NC", "NA", "NE"), "VSS")
    parts["MNSU"]  = bias_mos("MNSU", ("SU", "VBN"))
    parts["MNST"]  = bias_mos("MNST", ("VBP", "SU"))
    parts["MPA"]   = bias_mos("MPA", ("NA", "VBP"))
    parts["MPB"]   = bias_mos("MPB", ("VBP", "VBP"))
    parts["MPC"]   = bias_mos("MPC", ("VBN", "VBP"))
    parts["MPSU"]  = bias_mos("MPSU", ("SU", "VSS"))
    parts["RCAS"]  = bias_resistor("RCAS", ("NC", "VBP"), (True, True))
    parts["RP"]    = bias_resistor("RP", ("VSS", "NE"), (True, False))
    parts["RBB"]   = bias_resistor("RBB", ("VCC", "VBB"), (False, True))
    parts["RBW"]   = bias_resistor("RBW", ("VCC", "VBW"), (False, True))

    # rows from the supply rail up
    # RP sits 1 um below the ground rail, which takes its ground end straight up.
    row_p = Row("origin")
    row_p.pack([parts[n] for n in ("MPSU", "MPC", "MPB", "MPA")], 0.0, 2.0)
    row_r = Row("centre")
    row_r.pack([parts["RCAS"], parts["RBW"], parts["RBB"]], 0.0, 2.0)
    row_n = Row("top")
    row_n.pack([(parts["MNB"], True, 0.0), (parts["MNW"], True, 0.0), (parts["MND"], True, 0.0),
                (parts["RP"], False, 1.0), parts["ARRAY"], (parts["MNSU"], True, 0.0), (parts["MNST"], True, 0.0)],
               0.0, 1.5)
    rows = (row_p, row_r, row_n)
    width = max(row.right() for row in rows)

    # Each row is centred on the block's axis, which is x = 0 here.
    for row in rows:
        shift = -row.right() / 2
        row.items = [(device, x + shift, offset, rotate, e) for device, x, offset, rotate, e in row.items]

    channels = [Channel("bias%d" % k) for k in range(len(rows) - 1)]
    rail_stubs = []

    def collect():
        for channel in channels:
            channel.stubs = []
        rail_stubs.clear()
        for index, row in enumerate(rows):
            for t in row.terminals():
                target = index if t.up else index - 1
                if 0 <= target < len(channels):
                    channels[target].stubs.append(t)
                else:
                    rail_stubs.append(t)

    collect()
    for channel in channels:
        channel.order()

    # The tie of each PMOS lies 2.1 um below its origin and overlaps the rail by 0.5 um.
    row_p.y = RAIL + 1.6
    low, high = row_p.extent()
    channels[0].assign(row_p.y + high)
    low, high = row_r.extent()
    row_r.y = channels[0].top - low
    channels[1].assign(row_r.y + high)
    low, high = row_n.extent()
    row_n.y = channels[1].top - low + high
    ground = row_n.y - 0.5
    collect()
    for row in rows:
        row.insert(cell)
    for device, trans, _ in row_p.transforms():
        if "S" in device.pins:
            source = device.pins["S"].transformed(trans)
            plates(cell, source.left, RAIL - 0.5, source.right, source.top - 0.4, M1, M1)
    for device, trans, _ in row_n.transforms():
        if "S" in device.pins:
            source = device.pins["S"].transformed(trans)
            plates(cell, source.left, source.bottom + 0.4, source.right, ground + 0.5, M1, M1)

    # supply rail
    sheet(cell, -width / 2 - 2.0, 0.0, width / 2 + 2.0, RAIL - 0.5, M1, M3)
    plates(cell, -width / 2 - 2.0, RAIL - 0.5, width / 2 + 2.0, RAIL, M2, M3)

    # stubs and emitter columns
    for channel in channels:
        for s in channel.stubs:
            y = channel.tracks[s.net][0]
            y1, y2 = min(s.y, y) - 0.15, max(s.y, y) + 0.15
            if y2 - y1 < 0.5:
                y2 = y1 + 0.5
            box(cell, "Metal3", s.x - WIRE / 2, y1, s.x + WIRE / 2, y2)
            # Two stubs of one net that overlap on Metal3 share the first one's via
            if not any(abs(s.x - x) < WIRE for x in channel.tracks[s.net][1]):
                square(cell, "Via2", s.x, y, VIA)
            channel.tracks[s.net][1].append(s.x)
    for s in rail_stubs:
        if s.net != "VSS":
            raise RuntimeError("bias block: %s has no channel above its row" % s.net)
        box(cell, "Metal3", s.x - WIRE / 2, s.y - 0.15, s.x + WIRE / 2, ground + 1.0)

    # trunks and outlet risers
    nets = sorted(set(n for c in channels for n in c.tracks))
    trunks, plans = [], []
    for net in nets:
        where = [c for c in channels if net in c.tracks]
        ys = [c.tracks[net][0] for c in where]
        if net in outlets:
            ys.append(ground + 0.6 + outlets.index(net) * BUS_PITCH)
        elif net == "VSS":
            ys.append(ground + 1.3)
        elif net == "VCC":
            ys.append(RAIL / 2)
        elif len(where) < 2:
            continue
        xs = [s.x for c in where for s in c.stubs if s.net == net]
        plans.append((net, where, ys, xs))
    plans.sort(key=lambda plan: -(max(plan[2]) - min(plan[2])))
    risers = {}
    for net, where, ys, xs in plans:
        span = (min(ys), max(ys))
        x = choose_trunk(net, where, sum(xs) / len(xs), -width / 2, width / 2, span, trunks, reserved)
        trunks.append({"net": net, "x": x, "span": span})
        box(cell, "Metal4", x - TRUNK / 2, span[0] - 0.3, x + TRUNK / 2, span[1] + 0.3)
        for c in where:
            y = c.tracks[net][0]
            via_stack(cell, x, y, M2, M4)
            box(cell, "Metal3", x - TRUNK / 2, y - 0.3, x + TRUNK / 2, y + 0.3)
            c.tracks[net][1].append(x)
        if net == "VSS":
            via_array(cell, x - TRUNK / 2, ground + 0.4, x + TRUNK / 2, ground + 1.6, M3, M4)
            box(cell, "Metal3", x - TRUNK / 2, ground + 0.4, x + TRUNK / 2, ground + 1.6)
        elif net == "VCC":
            via_array(cell, x - TRUNK / 2, 0.4, x + TRUNK / 2, RAIL - 0.9, M3, M4)
            box(cell, "Metal4", x - TRUNK / 2, 0.4, x + TRUNK / 2, RAIL - 0.9)
        elif net in outlets:
            risers[net] = x

    # tracks
    for c in channels:
        for net, (y, xs) in c.tracks.items():
            w = c.width_of(net)
            box(cell, "Metal2", min(xs) - 0.25, y - w / 2, max(xs) + 0.25, y + w / 2)

    labels = [entry for row in rows for entry in row.labels()]
    return cell, labels, ground, risers, width / 2 + 2.0


# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

# Names of the two halves of the schematic. Half 1 is drawn left of the
# block's vertical axis and half 2 is its mirror image.
HALVES = (
    {"mirror": False, "input": "INP", "output": "OUTN", "base": "B1", "collector": "A1",
     "pair": ("Q1A", "Q1B"), "side": "QS1", "side_ballast": "RS1", "side_emitter": "ES1",
     "follower": "Q3", "follower_load": "RC3",
     "load": "RA1", "bleeder": "MP1", "sink": "MN5", "base_bias": "RB1",
     "feedback": ("RF1", "CF1"), "coupling": ("C1_1", "C1_2", "C1_3", "C1_4")},
    {"mirror": True, "input": "INN", "output": "OUTP", "base": "B2", "collector": "A2",
     "pair": ("Q2A", "Q2B"), "side": "QS2", "side_ballast": "RS2", "side_emitter": "ES2",
     "follower": "Q4", "follower_load": "RC4",
     "load": "RA2", "bleeder": "MP2", "sink": "MN6", "base_bias": "RB2",
     "feedback": ("RF2", "CF2"), "coupling": ("C2_1", "C2_2", "C2_3", "C2_4")},
)


class Frame:
    """Drawing frame of one half, mirrored about the axis for half 2"""

    def __init__(self, cell, mirror):
        self.cell, self.mirror = cell, mirror
        self.flip = pya.DTrans(pya.DTrans.M90) if mirror else pya.DTrans()

    def x(self, x):
        return -x if self.mirror else x

    def box(self, layer, x1, y1, x2, y2):
        box(self.cell, layer, self.x(x1), y1, self.x(x2), y2)

    def square(self, layer, x, y, side):
        square(self.cell, layer, self.x(x), y, side)

    def stack(self, x, y, low, high, pads=True):
        via_stack(self.cell, self.x(x), y, low, high, pads)

    def block(self, x, y, low, high, columns, rows, low_pad=False):
        via_block(self.cell, self.x(x), y, low, high, columns, rows, low_pad)

    def sheet(self, x1, y1, x2, y2, low, high):
        sheet(self.cell, self.x(x1), y1, self.x(x2), y2, low, high)

    def plates(self, x1, y1, x2, y2, low, high):
        plates(self.cell, self.x(x1), y1, self.x(x2), y2, low, high)

    def path(self, level, points, width=SIGNAL):
        path(self.cell, level, [(self.x(x), y) for x, y in points], width)

    def place(self, device, trans):
        self.cell.insert(pya.DCellInstArray(device.cell.cell_index(), self.flip * trans))
        return Placed(device, trans)

    def label(self, layer, net, x, y, pin=None):
        if pin:
            pin = (self.x(pin[0]), pin[1], self.x(pin[2]), pin[3])
        label(self.cell, layer, net, self.x(x), y, pin)


def bar_stack(frame, bar, x, outward, high, columns=1):
    """Vias from an npn13G2 bar to metal high, set off away from the emitter"""
    if columns == 1:
        y = bar.top + 0.45 if outward > 0 else bar.bottom - 0.45
        frame.box("Metal1", x - 0.15, min(y, bar.center().y), x + 0.15, max(y, bar.center().y))
        frame.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        frame.stack(x, y, M1, high)
        frame.square(METALS[high], x, y, PAD)
        return y
    y = bar.top + 0.55 if outward > 0 else bar.bottom - 0.55
    half = ((columns - 1) * VIA_PITCH + VIA + 0.2) / 2
    frame.box("Metal1", x - half, min(y - 0.5, bar.center().y), x + half, max(y + 0.5, bar.center().y))
    frame.block(x, y, M1, high, columns, 2)
    return y


# ----------------------------------------------------------------------------
# Signal column of one half
# ----------------------------------------------------------------------------

class Column:
    """One half from the input coupling to the output, in the frame of half 1"""

    def __init__(self, top, half):
        self.half = half
        self.frame = Frame(top, half["mirror"])
        pair_a, pair_b = half["pair"]
        self.devices = {
            "pair_a":        npn(pair_a),
            "pair_b":        npn(pair_b),
            "side":          npn(half["side"]),
            "side_ballast":  side_ballast(half["side_ballast"]),
            "follower":      npn(half["follower"]),
            "bleeder":       mos(half["bleeder"]),
            "sink":          mos(half["sink"]),
            "load":          resistor(half["load"]),
            "follower_load": resistor(half["follower_load"]),
            "base_bias":     resistor(half["base_bias"]),
            "feedback_r":    resistor(half["feedback"][0]),
        }
        if sized(half["feedback"][1]):
            self.devices["feedback_c"] = capacitor(half["feedback"][1])

    # ------------------------------------------------------------------
    # npn rows
    # ------------------------------------------------------------------

    def place_rows(self):
        """Pair, follower and side transistor in two rows"""
        devices, frame, gap = self.devices, self.frame, NPN_GAP
        outline_a, outline_b = devices["pair_a"].bbox(), devices["pair_b"].bbox()
        outline_f, outline_s = devices["follower"].bbox(), devices["side"].bbox()
        cy = outline_a.top + gap / 2
        self.pair_a = frame.place(devices["pair_a"], pya.DTrans(pya.DTrans.M0, -gap / 2 - outline_a.right, cy))
        self.pair_b = frame.place(devices["pair_b"], pya.DTrans(gap / 2 - outline_b.left, -cy))
        left_a = -gap / 2 - outline_a.width()
        self.follower = frame.place(devices["follower"], pya.DTrans(left_a - gap - outline_f.right, cy))
        self.side = frame.place(devices["side"], pya.DTrans(-gap / 2 - outline_b.width() - gap - outline_s.right, -cy))

        # base descent past the far pair device
        self.x_descent = gap / 2 + outline_b.width() + gap / 2

    def rows_top(self):
        return max(self.pair_a.bbox().top, self.follower.bbox().top)

    def rows_bottom(self):
        return min(self.pair_b.bbox().bottom, self.side.bbox().bottom)

    # ------------------------------------------------------------------
    # Collector node
    # ------------------------------------------------------------------

    def collector(self):
        """Collector node on Metal1 alone"""
        frame = self.frame
        collector_a, collector_side = self.pair_a.pin("C"), self.side.pin("C")
        base_follower, collector_follower = self.follower.pin("B"), self.follower.pin("C")
        y1, y2 = min(base_follower.bottom, collector_a.bottom), max(base_follower.top, collector_a.top)
        frame.box("Metal1", base_follower.right - 0.3, y1, collector_a.left + 0.3, y2)
        self.spine = (y1, y2)

        # side transistor collector
        x = min(collector_side.right, base_follower.right) - 0.13
        if x - 0.08 < max(collector_side.left, base_follower.left):
            raise RuntimeError("%s: side collector and follower base do not overlap" % self.half["side"])
        frame.box("Metal1", x - 0.08, collector_side.center().y, x + 0.08, base_follower.center().y)

        # up-link to the bleeder and the load
        self.x_up = base_follower.right + 0.6
        if self.x_up - 0.08 - collector_follower.right < 0.18 or self.x_up + 0.08 > collector_a.left:
            raise RuntimeError("%s: no room for the collector up-link" % self.half["collector"])

    # ------------------------------------------------------------------
    # Bleeder, load and follower load
    # ------------------------------------------------------------------

    def place_upper(self):
        """Bleeder over the follower and load beside it"""
        devices, frame = self.devices, self.frame
        mp = devices["bleeder"]
        well = mp.bbox()
        y = self.rows_top() + WELL_SPACE - well.bottom
        x = self.x_up - mp.drains[-1]
        self.mp = frame.place(mp, pya.DTrans(x, y))
        comb = self.mp.pin("D")
        frame.box("Metal1", self.x_up - 0.08, self.spine[1] - 0.1, self.x_up + 0.08, comb.top)

        # load beside the bleeder's well
        ra = devices["load"]
        head = ra.pins["A"]
        outline = ra.bbox()
        x = self.mp.bbox().right + 0.6 - outline.left
        y = comb.center().y - head.center().y
        self.ra = frame.place(ra, pya.DTrans(x, y))
        head = self.ra.pin("A")
        frame.box("Metal1", comb.right - 0.1, comb.bottom, head.right - 0.1, comb.top)

    def upper_top(self):
        return max(self.mp.pin("S").top, self.ra.pin("B").top)

    def place_follower_load(self, rail_y):
        """Follower load under the supply rail"""
        devices, frame = self.devices, self.frame
        rc = devices["follower_load"]
        outline = rc.bbox()
        x = self.mp.bbox().left - 1.5 - outline.right
        y = rail_y - 0.6 - rc.pins["B"].top
        placed = frame.place(rc, pya.DTrans(x, y))

        # collector line
        collector_follower = self.follower.pin("C")
        head_collector, head_supply = placed.pin("A"), placed.pin("B")
        x_collector = collector_follower.left + 0.3
        y_top = bar_stack(frame, collector_follower, x_collector, +1, M2)
        x_line = head_collector.center().x
        frame.path(M2, [(x_collector, y_top), (x_line, y_top), (x_line, head_collector.center().y)], 0.3)
        frame.stack(x_line, head_collector.center().y, M1, M2, pads=False)
        frame.square("Metal2", x_line, head_collector.center().y, PAD)

        # supply head to the rail
        frame.box("Metal1", head_supply.left, head_supply.center().y, head_supply.right, rail_y + 0.5)
        self.x_follower_load = outline.left + x

    # ------------------------------------------------------------------
    # Base node
    # ------------------------------------------------------------------

    def base(self, index):
        """Base node round the far side of the pair"""
        frame = self.frame
        base_a, base_b = self.pair_a.pin("B"), self.pair_b.pin("B")
        xa, xb, xd = base_a.center().x, base_b.center().x, self.x_descent

        # The two base nodes cross over the pair, half 1 on Metal3 and half 2 on Metal4.
        ya = bar_stack(frame, base_a, xa, +1, M5, columns=2)
        level = M3 if index == 0 else M4
        yh = ya + (1.0 if index == 0 else 1.8)
        frame.path(level, [(xa, ya), (xa, yh), (xd, yh)], BASE_WIRE)
        if level == M3:
            frame.block(xd, yh, M3, M4, 2, 2, low_pad=True)

        # far side to pair device B
        yb = bar_stack(frame, base_b, xb, -1, M4, columns=2)
        frame.path(M4, [(xb, yb), (xd, yb)], BASE_WIRE)
        self.base_points = (xd, yh, yb)
        self.base_tab = (xa, ya)

    def base_sheet(self, cap_bottom):
        """Metal5 tab from the coupling sheet"""
        xa, ya = self.base_tab
        self.frame.box("Metal5", xa - 1.0, ya - 0.5, xa + 1.0, cap_bottom + 1.0)

    def place_base_bias(self):
        """Base bias resistor under the base descent"""
        devices, frame = self.devices, self.frame
        rb = devices["base_bias"]
        head = rb.pins["B"]
        xd, yh, yb = self.base_points
        y = self.rows_bottom() - 1.2 - head.center().y
        placed = frame.place(rb, pya.DTrans(xd - head.center().x, y))

        # tongue with two via rows
        head = placed.pin("B")
        top = pya.DPoint(xd, head.center().y + 0.45)
        frame.box("Metal1", head.left, head.bottom, head.right, top.y + 0.45)
        frame.path(M4, [(xd, yh), (xd, top.y)], BASE_WIRE)
        frame.block(xd, top.y, M1, M4, 1, 2)

        # lower head to the base bias line
        bottom = placed.pin("A").center()
        frame.stack(xd, bottom.y, M1, M3, pads=True)
        frame.square("Metal3", xd, bottom.y, PAD)
        frame.path(M3, [(xd, bottom.y), (0.0, bottom.y)], 0.3)
        self.vbb_y = bottom.y
        return bottom.y

    # ------------------------------------------------------------------
    # Follower emitter and sink
    # ------------------------------------------------------------------

    def place_sink(self):
        """Follower sink turned over under the rows"""
        devices, frame = self.devices, self.frame
        mn = devices["sink"]
        emitter = self.follower.pin("E")
        self.x_out = emitter.left + 0.6
        top = self.rows_bottom() - 1.0
        self.mn = frame.place(mn, pya.DTrans(pya.DTrans.R180, self.x_out + mn.drains[0], top + mn.pins["D"].bottom))
        comb = self.mn.pin("D")

        # emitter to sink and feedback
        y = emitter.center().y
        frame.block(self.x_out, y, M2, M5, 2, 2)
        frame.path(M4, [(self.x_out, y), (self.x_out, comb.center().y)])
        frame.stack(self.x_out, comb.center().y, M1, M4, pads=True)
        self.out_y = y

        # gate down on Metal4
        gate = self.mn.pin("G").center()
        frame.stack(gate.x, gate.y, M2, M4)
        frame.square("Metal4", gate.x, gate.y, PAD)
        self.gate_sink = gate

    def sink_rail(self):
        """Ground rail under the sink"""
        source = self.mn.pin("S")
        bottom = source.bottom - RAIL
        self.frame.sheet(source.left - 1.0, bottom, source.right + 1.0, source.bottom, M1, M3)
        self.frame.plates(source.left - 1.0, source.bottom - 0.5, source.right + 1.0, source.bottom + 0.5, M1, M2)
        return bottom, source.left - 1.0

    # ------------------------------------------------------------------
    # Side transistor base and ballast
    # ------------------------------------------------------------------

    def side_base(self):
        """Side transistor base, from the end of its bar nearest the axis"""
        frame = self.frame
        base = self.side.pin("B")
        x = base.right - 0.3
        y = bar_stack(frame, base, x, -1, M4)
        self.side_point = (x, y)

    def place_side_ballast(self):
        """Side transistor's emitter ballast outside its ring, away from the axis"""
        frame, ballast = self.frame, self.devices["side_ballast"]
        emitter, ring = self.side.pin("E"), self.side.bbox()
        y = emitter.center().y
        x = grid(ring.left - 0.6 - ballast.bbox().right)
        self.ballast = frame.place(ballast, pya.DTrans(x, grid(y - ballast.pins["A"].center().y)))
        near = self.ballast.pin("A")
        frame.box("Metal2", near.left, y - 0.15, emitter.left + 0.3, y + 0.15)
        frame.label("Metal2.text", self.half["side_emitter"], near.center().x, y)
        self.x_tail = self.ballast.pin("B").center().x

    # ------------------------------------------------------------------
    # Feedback tile
    # ------------------------------------------------------------------

    def feedback(self, right, bottom):
        """Output island, Cf and input sheet, with Rf at the right edge"""
        devices, frame = self.devices, self.frame
        rf = devices["feedback_r"]
        cf = devices.get("feedback_c")
        side = cf.pins["M5"].width() if cf else 4.0
        width = side + 4.0
        x0 = right - width
        y0 = bottom

        # output island on Metal5
        frame.box("Metal5", x0, y0, x0 + width, y0 + 2.0)

        # Cf and its top plate finger
        if cf:
            plate = cf.pins["M5"]
            placed = frame.place(cf, pya.DTrans(x0 - plate.left, y0 + 3.0 - plate.bottom))
            top_plate = placed.pin("TM1")
            middle = top_plate.center().x
            frame.box("TopMetal1", middle - 1.5, y0 - 0.3, middle + 1.5, top_plate.top)
            for k in (-1, 1):
                for j in (-1, 1):
                    frame.square("TopVia1", middle + k * TOPVIA, y0 + 1.0 + j * TOPVIA, TOPVIA)
            sheet_bottom = placed.pin("M5").bottom
            sheet_top = top_plate.top + TM1_SPACE + 4.0
        else:
            sheet_bottom = y0 + 3.0
            sheet_top = y0 + 3.0 + TM1_SPACE + 4.0

        # Rf at the right edge
        head = rf.pins["A"]
        x_rf = x0 + width - 1.0
        placed = frame.place(rf, pya.DTrans(x_rf - head.center().x, y0 + 1.0 - head.center().y))

        # Each head takes a Metal1 tongue with three rows of two vias up to
        # Metal5, because single vias would add tens of ohms to Rf.
        low, high = placed.pin("A"), placed.pin("B")
        y_low, y_high = low.center().y - 0.75, high.center().y + 0.75
        if y_high - 0.72 < y0 + 2.0 + 0.3:
            raise RuntimeError("%s is too short for the feedback tile" % self.half["feedback"][0])
        frame.box("Metal1", low.left, y_low - 0.72, low.right, low.top)
        frame.box("Metal1", high.left, high.bottom, high.right, y_high + 0.72)
        frame.block(x_rf, y_low, M1, M5, 2, 3)
        frame.block(x_rf, y_high, M1, M5, 2, 3)
        frame.box("Metal5", x_rf - 0.5, y_high, x_rf + 0.5, sheet_bottom + 0.5)

        # input sheet over Cf
        frame.box("Metal5", x0, sheet_bottom, x0 + width, sheet_top)
        self.input_landing = (x0 + width / 2, sheet_top - 2.0)
        self.tile = (x0, y0, x0 + width, sheet_top)

        # output line to the island
        frame.path(M5, [(self.x_out, self.out_y), (x0 + 1.0, self.out_y), (x0 + 1.0, y0 + 1.0)], 1.5)

    def input_finger(self, plate_bottom):
        """TopMetal1 finger from the coupling array to the input sheet"""
        frame = self.frame
        x, y = self.input_landing
        frame.box("TopMetal1", x - 1.5, y - 1.2, x + 1.5, plate_bottom + 2.0)
        for k in (-1, 1):
            for j in (-1, 1):
                frame.square("TopVia1", x + k * TOPVIA, y + j * TOPVIA, TOPVIA)
        frame.label("TopMetal1.pin", self.half["input"], x, y + 3.0, pin=(x - 1.5, y + 2.0, x + 1.5, y + 4.0))


# ----------------------------------------------------------------------------
# Coupling capacitors
# ----------------------------------------------------------------------------

def cap_pitch(name):
    """Unit pitch that keeps top plates one TopMetal1 space apart"""
    spec = size(name)
    core = pcell("cmim", {"w": um(spec["w_um"]), "l": um(spec["l_um"])})
    plate = shapes_of(core, "TopMetal1")
    width = max(b.right for b in plate) - min(b.left for b in plate)
    return grid(max(spec["w_um"] + 1.2, width + TM1_SPACE + 0.06))


BLOCK_GAP = 3.0       # Metal5 space between the two coupling blocks


def coupling_block(frame, bottom, names, pitch):
    """Two by two cap_cmim block on one Metal5 sheet"""
    left = -BLOCK_GAP / 2 - 2 * pitch
    for index, name in enumerate(names):
        spec = size(name)
        core = pcell("cmim", {"w": um(spec["w_um"]), "l": um(spec["l_um"])})
        x, y = left + 0.6 + (index % 2) * pitch, bottom + 0.6 + (index // 2) * pitch
        if frame.mirror:
            x = -x - spec["w_um"]
        frame.cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(x, y)))
    side = size(names[0])["w_um"]
    x0, y0 = left + 0.6, bottom + 0.6

    # one Metal5 sheet joins the four bottom plates
    frame.box("Metal5", left, bottom, left + pitch + side + 1.2, bottom + pitch + side + 1.2)
    for k in range(2):
        across = x0 + k * pitch
        up = y0 + k * pitch
        frame.box("TopMetal1", x0 + side - 1.0, up + side / 2 - 10, x0 + pitch + 1.0, up + side / 2 + 10)
        frame.box("TopMetal1", across + side / 2 - 10, y0 + side - 1.0, across + side / 2 + 10, y0 + pitch + 1.0)
    return y0


# ----------------------------------------------------------------------------
# Pair crossing and tail
# ----------------------------------------------------------------------------

def pair_links(top, columns):
    """Collector links across the pair and the tail buses"""
    first, second = columns
    offset = 1.4

    # The two collector nodes cross once, half 1 on Metal1 and half 2 on Metal2.
    collector_a, collector_b = first.pair_a.pin("C"), first.pair_b.pin("C")
    xa, xb = collector_a.right - 0.13, collector_b.left + 0.13
    path(top, M1, [(xa, collector_a.center().y), (xa, offset), (xb, offset), (xb, collector_b.center().y)], 0.16)

    collector_a2, collector_b2 = second.pair_a.pin("C"), second.pair_b.pin("C")
    xa2, xb2 = -(collector_a2.left + 0.3), -(collector_b2.right - 0.3)
    # The pads reach away from the emitter bars, which lie 0.24 um past the collector bars.
    for x, bar, away in ((xa2, collector_a2, -1), (xb2, collector_b2, 1)):
        y = bar.center().y
        square(top, "Via1", x, y, VIA)
        box(top, "Metal2", x - 0.15, y - 0.12 * away, x + 0.15, y + 0.3 * away)
    path(top, M2, [(xa2, collector_a2.center().y), (xa2, -offset), (xb2, -offset), (xb2, collector_b2.center().y)])

    # tail buses
    y_top = first.pair_a.pin("E").center().y
    y_bottom = first.pair_b.pin("E").center().y
    xs_top = [c.frame.x(c.pair_a.pin("E").center().x) for c in columns]
    xs_bottom = [c.frame.x(x) for c in columns for x in (c.pair_b.pin("E").center().x, c.x_tail)]
    for y, xs in ((y_top, xs_top), (y_bottom, xs_bottom)):
        for x in xs:
            square(top, "Via2", x, y, VIA)
            square(top, "Metal3", x, y, PAD)
        path(top, M3, [(min(xs), y), (max(xs), y)], 0.3)
        square(top, "Via3", 0.0, y, VIA)
        square(top, "Metal4", 0.0, y, PAD)
    return y_top


def supply_straps(column, rail_y):
    """Bleeder source and load head to the supply rail"""
    frame = column.frame
    source = column.mp.pin("S")
    frame.sheet(source.left, source.bottom + 0.4, source.right, rail_y, M2, M3)
    frame.plates(source.left, rail_y - 0.5, source.right, rail_y + 0.5, M2, M3)
    head = column.ra.pin("B")
    frame.box("Metal1", head.left, head.center().y, head.right, rail_y + 0.5)


def bleeder_gate(column, x_bias):
    """Bleeder gate out on Metal4 to its bias line"""
    frame = column.frame
    gate = column.mp.pin("G").center()
    frame.stack(gate.x, gate.y, M2, M4)
    frame.square("Metal4", gate.x, gate.y, PAD)
    frame.path(M4, [(gate.x, gate.y), (x_bias, gate.y)])
    return gate.y


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def build():
    top = layout.create_cell("readout_amp")
    columns = [Column(top, half) for half in HALVES]

    # npn rows and the collector nodes
    for column in columns:
        column.place_rows()
        column.collector()
        column.place_upper()
        column.side_base()
        column.place_side_ballast()
    for index, column in enumerate(columns):
        column.base(index)
    tail_top = pair_links(top, columns)

    # follower loads and supply straps
    rail_y = max(column.upper_top() for column in columns) + 0.8
    for column in columns:
        column.place_follower_load(rail_y)
        supply_straps(column, rail_y)

    # follower sinks, base bias and the tail sink
    for column in columns:
        column.place_sink()
    vbb_y = min(column.place_base_bias() for column in columns)
    rails = [column.sink_rail() for column in columns]
    mn7 = mos("MN7")
    top7 = min(vbb_y - 0.8, min(bottom for bottom, _ in rails) - 1.0)
    centre7 = (mn7.drains[0] + mn7.drains[-1]) / 2
    tail_sink = Placed(mn7, pya.DTrans(pya.DTrans.R180, centre7, top7 + mn7.pins["D"].bottom))
    top.insert(pya.DCellInstArray(mn7.cell.cell_index(), tail_sink.trans))
    comb = tail_sink.pin("D")
    path(top, M4, [(0.0, tail_top), (0.0, comb.center().y)], 0.4)
    via_stack(top, 0.0, comb.center().y, M1, M4)
    gate7 = tail_sink.pin("G").center()
    via_stack(top, gate7.x, gate7.y, M2, M4)
    square(top, "Metal4", gate7.x, gate7.y, PAD)

    # output and feedback
    for column in columns:
        column.feedback(column.x_follower_load - 2.5, column.rows_top() - 2.0)

    # ground rails and their straps
    source7 = tail_sink.pin("S")
    ground_bottom = source7.bottom - RAIL
    strap_x = min(min(left for _, left in rails), min(column.tile[0] for column in columns)) - STRAP - 1.0
    for column, (bottom, left) in zip(columns, rails):
        column.frame.sheet(strap_x, source7.bottom, strap_x + STRAP, bottom + RAIL, M1, M3)
        column.frame.plates(strap_x + STRAP - 0.5, bottom, left + 0.5, bottom + RAIL, M1, M3)
        column.frame.plates(strap_x, source7.bottom - 0.5, strap_x + STRAP, source7.bottom + 0.5, M1, M3)
    label(top, "Metal3.pin", "VSS", 0.0, ground_bottom + RAIL / 2, pin=(-0.5, ground_bottom, 0.5, ground_bottom + RAIL))

    # Each bias line comes down on Metal4 to a Metal5 line of its own over the
    # ground rail, where the bias block's trunk for that net rises to meet it.
    descents = {"VBB": [], "VBW": [], "VBN": [], "VBP": []}
    for column in columns:
        frame = column.frame
        x_line = column.x_follower_load - 1.25
        descents["VBP"].append((frame.x(x_line), bleeder_gate(column, x_line)))
        descents["VBN"].append((frame.x(column.gate_sink.x), column.gate_sink.y))
        descents["VBW"].append((frame.x(column.side_point[0]), column.side_point[1]))
        descents["VBB"].append((frame.x(column.base_points[0]), column.vbb_y))
        frame.stack(column.base_points[0], column.vbb_y, M3, M4, pads=False)
        frame.square("Metal4", column.base_points[0], column.vbb_y, PAD)
    descents["VBN"].append((gate7.x, gate7.y))
    outlets = list(descents)
    reserved = [(x, PAD / 2 + SPACE) for lines in descents.values() for x, _ in lines]
    bias, ballast_labels, ground, risers, half_width = bias_block(outlets, reserved)
    bias_y = ground_bottom - ground
    sheet(top, -half_width, ground_bottom, half_width, source7.bottom, M1, M3)
    plates(top, source7.left - 1.0, source7.bottom - 0.5, source7.right + 1.0, source7.bottom + 0.5, M1, M2)
    top.insert(pya.DCellInstArray(bias.cell_index(), pya.DTrans(0.0, bias_y)))
    for net, x, y in ballast_labels:
        label(top, "Metal2.text", net, x, y + bias_y)
    for index, net in enumerate(outlets):
        y = ground_bottom + 0.6 + index * BUS_PITCH
        x_riser = risers[net]
        xs = [x for x, _ in descents[net]] + [x_riser]
        path(top, M5, [(min(xs), y), (max(xs), y)], 0.3)
        for x, start in descents[net]:
            path(top, M4, [(x, start), (x, y)])
            square(top, "Via4", x, y, VIA)
            square(top, "Metal4", x, y, PAD)
        square(top, "Via4", x_riser, y, VIA)

    # supply rail and straps to the bias rail
    vcc_x = half_width
    sheet(top, -vcc_x, rail_y, vcc_x, rail_y + RAIL, M1, M3)
    label(top, "Metal3.pin", "VCC", 0.0, rail_y + RAIL / 2, pin=(-0.5, rail_y, 0.5, rail_y + RAIL))
    for side in (-1, 1):
        x1, x2 = side * vcc_x, side * (vcc_x - STRAP)
        box(top, "Metal4", x1, bias_y, x2, rail_y + RAIL)
        via_array(top, x1, rail_y, x2, rail_y + RAIL, M3, M4)
        via_array(top, x1, bias_y, x2, bias_y + RAIL - 0.5, M3, M4)

    # output ports
    for column in columns:
        x, y = column.x_out, column.out_y
        column.frame.label("Metal5.pin", column.half["output"], x - 2.0, y, pin=(x - 2.5, y - 0.3, x - 1.5, y + 0.3))

    # coupling arrays above the supply rail
    pitch = cap_pitch("C1_1")
    cap_bottom = max(rail_y + RAIL, max(column.tile[3] for column in columns)) + 3.0
    for column in columns:
        plate_bottom = coupling_block(column.frame, cap_bottom, column.half["coupling"], pitch)
        column.base_sheet(cap_bottom)
        column.input_finger(plate_bottom)
    return top


top = build()
os.makedirs(os.path.dirname(OUT_PATH) or ".", exist_ok=True)
layout.write(OUT_PATH)
box_um = top.dbbox()
print("readout_amp %.2f x %.2f um, %.0f um2" % (box_um.width(), box_um.height(), box_um.width() * box_um.height()))
