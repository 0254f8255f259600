# ----------------------------------------------------------------------------
# devices.py   device table of the kit's models from ngspice
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lynkor import matching, ngspice

TABLE_VERSION = 7

# ----------------------------------------------------------------------------
# Grid of the table
# ----------------------------------------------------------------------------

# Each process corner pairs the models as the specification's corners do
PROCESSES = {
    "typ": ngspice.Corner("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
    "wcs": ngspice.Corner("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
    "bcs": ngspice.Corner("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"),
}
TEMPERATURES  = (-40.0, 27.0, 125.0)
NX_VALUES     = (1, 2, 3, 4, 5, 6, 8, 10)
DENSITIES_UA  = (0.5, 1.0, 2.5, 5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
FREQUENCY     = 10e6

# Bias of the measured devices
CE_COLLECTOR_V   = 0.2     # base at 0 V, so VCE is about 1 V
FOLLOWER_BASE_V  = 1.6
FOLLOWER_VCC     = 2.0
PMOS_LENGTH_UM   = 1.0
PMOS_LENGTHS_UM  = (0.5, 0.75)      # further bleeder lengths, in the MOS deck
PMOS_WIDTH_UM    = 10.0
PMOS_FINGERS     = 2
PMOS_DIODE_UA    = 10.0
PMOS_DRAIN_V     = (0.3, 0.45, 0.6)

# The NMOS sinks' own geometry, a diode of four fingers and copies of four
NMOS_LENGTH_UM   = 2.0
NMOS_FINGER_UM   = 5.25
NMOS_FINGERS     = 4
NMOS_DIODE_UA    = 63.0
NMOS_DRAIN_V     = (0.2, 0.3, 0.4, 0.6, 0.9, 1.3)

# Passive test structures as (name, w um, l um)
RPPD_PAIR  = (("rppd_short", 1.0, 10.0), ("rppd_long", 1.0, 40.0))
RHIGH_PAIR = (("rhigh_short", 0.5, 10.0), ("rhigh_long", 0.5, 40.0))
CMIM_PAIR  = (("cmim_small", 10.0, 10.0), ("cmim_large", 40.0, 40.0))

MODEL_FILES = ("cornerHBT.lib", "sg13g2_hbt_mod.lib", "cornerRES.lib", "resistors_mod.lib",
               "cornerCAP.lib", "capacitors_mod.lib", "cornerMOShv.lib", "sg13g2_moshv_mod.lib",
               "sg13g2_moshv_parm.lib", *matching.MODEL_FILES)

# Two decks a process corner and one of the mismatch structures
TABLE_RUNS = 2 * len(PROCESSES) + 1

NPN_QUANTITIES = ("vbe", "ic", "ib", "gm", "beta", "rin", "zout", "cbe", "cbc", "cbep", "cbcp")


class DeviceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def npn_name(nx, index):
    return f"n{nx}i{index}"


def deck_text(process):
    """One deck measures every device of one process corner at every temperature."""
    corner = PROCESSES[process]
    lines = [f"* lynkor device table, {process} corner", *ngspice.model_lines(corner), ""]

    points = [(npn_name(nx, index), nx, density * nx * 1e-6)
              for nx in NX_VALUES for index, density in enumerate(DENSITIES_UA)]

    # common emitter: the emitter is held by a current source and shorted to ground in AC
    lines.append("VMINUS minus 0 -2")
    for name, nx, current in points:
        lines += [
            f"VB{name} b{name} 0 dc 0 ac 1",
            f"VC{name} c{name} 0 dc {CE_COLLECTOR_V}",
            f"XQ{name} c{name} b{name} e{name} 0 npn13G2 Nx={nx}",
            f"IE{name} e{name} minus dc {current:.6g}",
            f"CE{name} e{name} 0 1",
            f".nodeset v(e{name})=-0.8",
        ]

    # emitter follower fed from an ideal base source, AC current into the emitter
    lines += [f"VFB fb 0 dc {FOLLOWER_BASE_V}", f"VFC fc 0 dc {FOLLOWER_VCC}"]
    for name, nx, current in points:
        lines += [
            f"XF{name} fc fb f{name} 0 npn13G2 Nx={nx}",
            f"IF{name} f{name} 0 dc {current:.6g} ac 1",
            f".nodeset v(f{name})={FOLLOWER_BASE_V - 0.8:g}",
        ]

    # PMOS mirror: a diode at the reference current and copies at three drain
    # voltages. The gate line is shorted in AC because the two bleeders drive it
    # in antiphase, so it is still for a differential signal.
    lines += pmos_diode_lines()
    for index, drain in enumerate(PMOS_DRAIN_V):
        lines += [
            f"VPD{index} pd{index} 0 dc {2.0 - drain:g} ac 1",
            f"XP{index} pd{index} pg ps ps sg13_hv_pmos w={PMOS_WIDTH_UM:g}u l={PMOS_LENGTH_UM:g}u ng={PMOS_FINGERS}",
        ]

    # passives
    for name, width, length in RPPD_PAIR:
        lines += [f"V{name} r{name} 0 dc 1", f"X{name} r{name} 0 0 rppd w={width:g}e-6 l={length:g}e-6 b=0"]
    for name, width, length in RHIGH_PAIR:
        lines += [f"V{name} r{name} 0 dc 1", f"X{name} r{name} 0 0 rhigh w={width:g}e-6 l={length:g}e-6 b=0"]
    for name, width, length in CMIM_PAIR:
        lines += [f"V{name} p{name} 0 dc 0 ac 1", f"X{name} p{name} 0 cap_cmim w={width:g}e-6 l={length:g}e-6"]

    # analyses at each temperature
    lines += ["", ".control", "set noaskquit"]
    for step, temp in enumerate(TEMPERATURES):
        tag = f"t{step}"
        lines += [f"option temp={temp:g}", "op"]
        for nx in NX_VALUES:
            for index in range(len(DENSITIES_UA)):
                name = npn_name(nx, index)
                device = f"@q.xq{name}.qnpn13g2"
                lines += [
                    f"let {tag}_{name}_vbe = -v(e{name})",
                    f"let {tag}_{name}_ic = -i(vc{name})",
                    f"let {tag}_{name}_ib = -i(vb{name})",
                    f"let {tag}_{name}_cbe = {device}[cbe] + {device}[cbex]",
                    f"let {tag}_{name}_cbc = {device}[cbc] + {device}[cbcx]",
                    f"let {tag}_{name}_cbep = {device}[cbep]",
                    f"let {tag}_{name}_cbcp = {device}[cbcp]",
                ]
        lines += [f"let {tag}_pmos_vsg = 2.0 - v(pg)"]
        for index in range(len(PMOS_DRAIN_V)):
            device = f"@n.xp{index}.nsg13_hv_pmos"
            lines += [f"let {tag}_pmos{index}_id = -i(vpd{index})",
                      f"let {tag}_pmos{index}_vdss = abs({device}[vdss])"]
        for name, _, _ in RPPD_PAIR + RHIGH_PAIR:
            lines += [f"let {tag}_{name} = -1/i(v{name})"]
        lines += print_lines(lines)
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        omega = 2 * math.pi * FREQUENCY
        for nx in NX_VALUES:
            for index in range(len(DENSITIES_UA)):
                name = npn_name(nx, index)
                lines += [
                    f"let {tag}_{name}_gm = real(-i(vc{name}))",
                    f"let {tag}_{name}_beta = abs(i(vc{name})/i(vb{name}))",
                    f"let {tag}_{name}_rin = 1/real(-i(vb{name}))",
                    f"let {tag}_{name}_zout = real(-v(f{name}))",
                ]
        for index in range(len(PMOS_DRAIN_V)):
            lines += [f"let {tag}_pmos{index}_cdrain = imag(-i(vpd{index}))/{omega:.10g}",
                      f"let {tag}_pmos{index}_gds = real(-i(vpd{index}))"]
        for name, _, _ in CMIM_PAIR:
            lines += [f"let {tag}_{name} = imag(-i(v{name}))/{omega:.10g}"]
        lines += print_lines(lines)
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mos_deck_text(process):
    """The NMOS sinks' mirror and the further PMOS bleeder lengths of one process corner, in a deck of their own."""
    corner = PROCESSES[process]
    width = NMOS_FINGER_UM * NMOS_FINGERS
    lines = [f"* lynkor MOS mirrors, {process} corner", *ngspice.model_lines(corner), "",
             f"INSD 0 ng dc {NMOS_DIODE_UA * 1e-6:.6g}",
             "CNG ng 0 1",
             f"XND ng ng 0 0 sg13_hv_nmos w={width:g}u l={NMOS_LENGTH_UM:g}u ng={NMOS_FINGERS}"]
    for index, drain in enumerate(NMOS_DRAIN_V):
        lines += [f"VND{index} nd{index} 0 dc {drain:g} ac 1",
                  f"XN{index} nd{index} ng 0 0 sg13_hv_nmos w={width:g}u l={NMOS_LENGTH_UM:g}u ng={NMOS_FINGERS}"]

    # PMOS copies of the further lengths on a diode like the main deck's
    lines += pmos_diode_lines()
    for name, length, drain in pmos_copies():
        lines += [f"VPD{name} pd{name} 0 dc {2.0 - drain:g} ac 1",
                  f"XP{name} pd{name} pg ps ps sg13_hv_pmos w={PMOS_WIDTH_UM:g}u l={length:g}u ng={PMOS_FINGERS}"]
    omega = 2 * math.pi * FREQUENCY
    lines += ["", ".control", "set noaskquit"]
    for step, temp in enumerate(TEMPERATURES):
        tag = f"t{step}"
        lines += [f"option temp={temp:g}", "op", f"let {tag}_nmos_vgs = v(ng)"]
        for index in range(len(NMOS_DRAIN_V)):
            device = f"@n.xn{index}.nsg13_hv_nmos"
            lines += [f"let {tag}_nmos{index}_id = -i(vnd{index})",
                      f"let {tag}_nmos{index}_vdss = abs({device}[vdss])"]
        for name, _, _ in pmos_copies():
            device = f"@n.xp{name}.nsg13_hv_pmos"
            lines += [f"let {tag}_pmos{name}_id = -i(vpd{name})",
                      f"let {tag}_pmos{name}_vdss = abs({device}[vdss])"]
        lines += print_lines(lines)
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for index in range(len(NMOS_DRAIN_V)):
            lines += [f"let {tag}_nmos{index}_cdrain = imag(-i(vnd{index}))/{omega:.10g}"]
        for name, _, _ in pmos_copies():
            lines += [f"let {tag}_pmos{name}_cdrain = imag(-i(vpd{name}))/{omega:.10g}",
                      f"let {tag}_pmos{name}_gds = real(-i(vpd{name}))"]
        lines += print_lines(lines)
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pmos_diode_lines():
    """The PMOS diode at the reference current that every PMOS copy mirrors."""
    return [
        "VPS ps 0 dc 2.0",
        f"IPD pg 0 dc {PMOS_DIODE_UA * 1e-6:.6g}",
        "CPG pg ps 1",
        ".nodeset v(pg)=1.0",
        f"XPD pg pg ps ps sg13_hv_pmos w={PMOS_WIDTH_UM / 2:g}u l={PMOS_LENGTH_UM:g}u ng=1",
    ]


def pmos_copies():
    """(name, length um, drain V) of every PMOS copy of the MOS deck."""
    return [(f"l{li}d{index}", length, drain) for li, length in enumerate(PMOS_LENGTHS_UM)
            for index, drain in enumerate(PMOS_DRAIN_V)]


def parse_pmos_lengths(figures, process, entry):
    """Add the MOS deck's further PMOS lengths to the main deck's PMOS entries."""
    for step, temp in enumerate(TEMPERATURES):
        tag = f"t{step}"
        names = [f"{tag}_pmos{name}_{quantity}" for name, _, _ in pmos_copies()
                 for quantity in ("id", "vdss", "cdrain", "gds")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise DeviceError(f"{process}: the MOS deck printed no {missing[0]} ({len(missing)} missing)")
        for li, length in enumerate(PMOS_LENGTHS_UM):
            entry[f"{temp:g}"]["lengths"][f"{length:g}"] = pmos_points(figures, process, temp,
                                                                      f"{tag}_pmosl{li}d", length)


def parse_nmos(figures, process):
    width = NMOS_FINGER_UM * NMOS_FINGERS
    entry = {}
    for step, temp in enumerate(TEMPERATURES):
        tag = f"t{step}"
        names = [f"{tag}_nmos_vgs"] + [f"{tag}_nmos{index}_{quantity}" for index in range(len(NMOS_DRAIN_V))
                                       for quantity in ("id", "vdss", "cdrain")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise DeviceError(f"{process}: the MOS deck printed no {missing[0]} ({len(missing)} missing)")
        points = [{"vds": drain,
                   "id": abs(figures[f"{tag}_nmos{index}_id"]),
                   "vdss": figures[f"{tag}_nmos{index}_vdss"],
                   "cdrain_per_um": figures[f"{tag}_nmos{index}_cdrain"] / width}
                  for index, drain in enumerate(NMOS_DRAIN_V)]
        for point in points:
            if not all(math.isfinite(value) and value > 0 for value in point.values()):
                raise DeviceError(f"{process}: the NMOS mirror at {temp:g} C gives {point}")
        entry[f"{temp:g}"] = {"vgs": figures[f"{tag}_nmos_vgs"], "reference_a": NMOS_DIODE_UA * 1e-6,
                              "length_um": NMOS_LENGTH_UM, "finger_um": NMOS_FINGER_UM, "points": points}
    return entry


def pmos_points(figures, process, temp, prefix, length):
    """Table points of the PMOS copies of one length at every drain voltage."""
    points = [{"vsd": drain,
               "id": abs(figures[f"{prefix}{index}_id"]),
               "vdss": figures[f"{prefix}{index}_vdss"],
               "cdrain_per_um": figures[f"{prefix}{index}_cdrain"] / PMOS_WIDTH_UM,
               "gds_per_um": figures[f"{prefix}{index}_gds"] / PMOS_WIDTH_UM}
              for index, drain in enumerate(PMOS_DRAIN_V)]
    for point in points:
        if not all(math.isfinite(value) and value > 0 for value in point.values()):
            raise DeviceError(f"{process}: the PMOS copy of {length:g} um at {temp:g} C gives {point}")
    return points


def print_lines(lines):
    """Print lines for the vectors made since the last print, ten to a line."""
    made = []
    for line in reversed(lines):
        if line.startswith("print ") or line.startswith("option temp"):
            break
        if line.startswith("let "):
            made.append(line.split()[1])
    made.reverse()
    return ["print " + " ".join(made[start:start + 10]) for start in range(0, len(made), 10)]


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def expected_names(step):
    tag = f"t{step}"
    names = [f"{tag}_{npn_name(nx, index)}_{quantity}"
             for nx in NX_VALUES for index in range(len(DENSITIES_UA)) for quantity in NPN_QUANTITIES]
    names.append(f"{tag}_pmos_vsg")
    for index in range(len(PMOS_DRAIN_V)):
        names += [f"{tag}_pmos{index}_{quantity}" for quantity in ("id", "vdss", "cdrain", "gds")]
    names += [f"{tag}_{name}" for name, _, _ in RPPD_PAIR + RHIGH_PAIR + CMIM_PAIR]
    return names


def two_point(pair, values, extent):
    """Slope and offset of a quantity measured on a short and a long structure."""
    (_, _, short), (_, _, long) = pair
    (short_value, long_value) = values
    slope = (long_value - short_value) / (extent(long) - extent(short))
    return slope, short_value - slope * extent(short)


def mim_coefficients(values):
    """Area and perimeter capacitance of cap_cmim from two square plates."""
    (_, small, _), (_, large, _) = CMIM_PAIR
    (c_small, c_large) = values
    # C = area * side**2 + perimeter * 4 * side, solved for the two sides
    determinant = small * small * 4 * large - large * large * 4 * small
    area = (c_small * 4 * large - c_large * 4 * small) / determinant
    perimeter = (small * small * c_large - large * large * c_small) / determinant
    return {"f_per_um2": area, "f_per_um": perimeter}


def parse(figures, process):
    """Turn the printed figures of one deck into the table's entries."""
    entry = {"npn": {}, "pmos": {}, "rppd": {}, "rhigh": {}, "cmim": {}}
    for step, temp in enumerate(TEMPERATURES):
        missing = [name for name in expected_names(step) if name not in figures]
        if missing:
            raise DeviceError(f"{process}: the device deck printed no {missing[0]} ({len(missing)} missing)")
        tag, key = f"t{step}", f"{temp:g}"
        npn = {}
        for nx in NX_VALUES:
            rows = []
            for index in range(len(DENSITIES_UA)):
                name = npn_name(nx, index)
                rows.append({q: figures[f"{tag}_{name}_{q}"] for q in NPN_QUANTITIES})
            npn[str(nx)] = rows
        entry["npn"][key] = npn

        points = pmos_points(figures, process, temp, f"{tag}_pmos", PMOS_LENGTH_UM)
        entry["pmos"][key] = {
            "vsg": figures[f"{tag}_pmos_vsg"],
            "reference_a": PMOS_DIODE_UA * 1e-6,
            "width_ratio": 2 * PMOS_WIDTH_UM / PMOS_WIDTH_UM,
            "points": points,
            "lengths": {f"{PMOS_LENGTH_UM:g}": points},
        }
        for kind, pair in (("rppd", RPPD_PAIR), ("rhigh", RHIGH_PAIR)):
            width = pair[0][1]
            slope, offset = two_point(pair, [figures[f"{tag}_{name}"] for name, _, _ in pair], lambda l: l)
            entry[kind][key] = {"ohm_per_square": slope * width, "end_ohm_um": offset * width}
        entry["cmim"][key] = mim_coefficients([figures[f"{tag}_{name}"] for name, _, _ in CMIM_PAIR])
    for kind in ("rppd", "rhigh", "cmim"):
        for temp, values in entry[kind].items():
            if not all(math.isfinite(value) and value > 0 for value in values.values()):
                raise DeviceError(f"{process}: {kind} at {temp} C gives {values}, not positive coefficients")
    return entry


# ----------------------------------------------------------------------------
# Overlap capacitances
# ----------------------------------------------------------------------------

OVERLAP = re.compile(r"^\s*(cbeo|cbco)\s*=?\s*(\S+)\s*$")


def overlap_capacitances(models_folder):
    """CBEO and CBCO of npn13G2 as functions of Nx, read from the kit's model text."""
    text = Path(models_folder, "sg13g2_hbt_mod.lib").read_text(errors="replace")
    start = text.lower().find(".subckt npn13g2 ")
    if start < 0:
        raise DeviceError("the kit's model file has no npn13G2 subcircuit")
    block = text[start:text.lower().find(".ends", start)]
    found = {}
    for line in block.splitlines():
        match = re.match(r"^\+\s*(cbeo|cbco)\s*=\s*'([^']+)'", line.strip(), re.I)
        if match:
            found[match[1].lower()] = match[2]
    if set(found) != {"cbeo", "cbco"}:
        raise DeviceError("the npn13G2 model gives no cbeo or cbco expression")
    table = {}
    for quantity, expression in found.items():
        match = re.fullmatch(r"\s*([0-9.Ee+-]+)\s*\*\s*\(\s*Nx\s*\*\s*([0-9.]+)\s*\)\s*(?:\*\*\s*([0-9.]+))?\s*",
                             expression)
        if not match:
            raise DeviceError(f"the npn13G2 expression for {quantity} is not of the form a*(Nx*b)**c: {expression}")
        scale, unit, power = float(match[1]), float(match[2]), float(match[3] or 1.0)
        table[quantity] = {str(nx): scale * (nx * unit) ** power for nx in NX_VALUES}
    return table


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def models_folder(pdk_root=ngspice.PDK_ROOT):
    return Path(pdk_root, ngspice.KIT, "libs.tech/ngspice/models")


def model_checksum(pdk_root=ngspice.PDK_ROOT):
    """Checksum of the kit's model files that the table measures."""
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        path = models_folder(pdk_root) / name
        if not path.is_file():
            raise DeviceError(f"the kit's model file {path} is missing")
        digest.update(name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def checksum(pdk_root=ngspice.PDK_ROOT):
    """Cache key of the table: the models and the code that measures them."""
    digest = hashlib.sha256()
    digest.update(f"table {TABLE_VERSION}".encode())
    digest.update(Path(__file__).read_bytes())
    digest.update(model_checksum(pdk_root).encode())
    return digest.hexdigest()[:16]


def characterise(folder, pdk_root=ngspice.PDK_ROOT, workers=3):
    """Run the three corner decks and return the table."""
    folder = Path(folder)

    def one(process):
        figures = ngspice.run(deck_text(process), folder / process, pdk_root=pdk_root, timeout=600)
        entry = parse(figures, process)
        figures = ngspice.run(mos_deck_text(process), folder / f"{process}_mos", pdk_root=pdk_root, timeout=600)
        entry["nmos"] = parse_nmos(figures, process)
        parse_pmos_lengths(figures, process, entry["pmos"])
        return process, entry

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(one, PROCESSES))
        mismatch = matching.characterise(folder / "mismatch", pdk_root)
    return {
        "version": TABLE_VERSION,
        "checksum": checksum(pdk_root),
        "models": model_checksum(pdk_root),
        "temperatures": list(TEMPERATURES),
        "nx": list(NX_VALUES),
        "densities_ua": list(DENSITIES_UA),
        "frequency_hz": FREQUENCY,
        "overlap": overlap_capacitances(models_folder(pdk_root)),
        "processes": results,
        "mismatch": mismatch,
        "runs": TABLE_RUNS,
    }


def load_or_build(cache_folder, pdk_root=ngspice.PDK_ROOT, log=print):
    """The cached table for the installed models, characterised anew when absent."""
    cache_folder = Path(cache_folder)
    key = checksum(pdk_root)
    path = cache_folder / f"devices-{key}.json"
    if path.is_file():
        try:
            table = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DeviceError(f"{path}: cached device table is not valid JSON ({error})") from None
        if table.get("checksum") != key:
            raise DeviceError(f"{path}: cached device table has checksum {table.get('checksum')}, not {key}")
        table["runs"] = 0
        return table, path
    log(f"lynkor: characterising the device table into {path}")
    table = characterise(cache_folder / f"runs-{key}", pdk_root)
    cache_folder.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1, sort_keys=True))
    return table, path
