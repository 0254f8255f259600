# ----------------------------------------------------------------------------
# test_schematic.py   tests of the schematics, annotate step and netlist
# ----------------------------------------------------------------------------

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "readout_amp"
SIZES  = DESIGN / "sizes.json"
TABLE  = Path(__file__).resolve().parent / "cases" / "readout_amp_connectivity.txt"
CELLS  = ("readout_amp", "ptat_bias")

# sizes.json key and the netlist parameter it becomes
PARAMETERS = {"w_um": "w", "l_um": "l", "ng": "ng", "Nx": "Nx", "b": "b"}
LENGTHS    = {"w", "l"}

# parameters that every kit device of a model carries at a fixed value
FIXED = {
    "npn13G2":      {},
    "rppd":         {"m": 1},
    "rhigh":        {"m": 1},
    "cap_cmim":     {"m": 1},
    "sg13_hv_pmos": {"m": 1},
    "sg13_hv_nmos": {"m": 1},
}

SHEET = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -60 {lab=A}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
model=rppd
spiceprefix=X
body=VSS
m=1
}
C {lab_pin.sym} 0 -60 0 0 {name=p1 sig_type=std_logic lab=A}
"""

SHEET_SIZES = {
    "cells": {
        "cell": {
            "Q1": {"model": "npn13G2", "Nx": 4},
            "R1": {"model": "rppd", "w_um": 1.0, "l_um": 2.5, "b": 0},
        }
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def annotate(*arguments):
    return subprocess.run([sys.executable, "-m", "lynkor.annotate", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def number(key, text):
    if key in LENGTHS:
        return float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    return int(text)


def parse_netlist(text):
    cells, cell = {}, None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            cell = tokens[1]
            cells[cell] = {"ports": tuple(tokens[2:]), "devices": {}}
            continue
        if head == ".ends":
            cell = None
            continue
        assert cell is not None, f"line outside a subcircuit: {line}"
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        parameters = {key: number(key, value) for key, value in parameters.items()}
        cells[cell]["devices"][tokens[0]] = (positional[-1], tuple(positional[:-1]), parameters)
    return cells


def expected_cells():
    sizes = json.loads(SIZES.read_text())["cells"]
    cells = {}
    for line in TABLE.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        cell, instance, model, *nets = line.split()
        entry = cells.setdefault(cell, {"ports": (), "devices": {}})
        if instance == ".ports":
            entry["ports"] = tuple(nets)
            continue
        parameters = {}
        if model in FIXED:
            size = sizes[cell][instance.removeprefix("X")]
            parameters = dict(FIXED[model])
            for key, value in size.items():
                if key != "model":
                    parameters[PARAMETERS[key]] = value
        entry["devices"][instance] = (model, tuple(nets), parameters)
    return cells


def same_device(actual, expected):
    if actual[:2] != expected[:2] or set(actual[2]) != set(expected[2]):
        return False
    return all(math.isclose(actual[2][key], value, rel_tol=1e-9) for key, value in expected[2].items())


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    # The committed schematics are copied, annotated from sizes.json and
    # netlisted with the project's own script, all in a temporary folder.
    work = tmp_path_factory.mktemp("netlist")
    for pattern in ("*.sch", "*.sym", "netlist.sh"):
        for path in DESIGN.glob(pattern):
            shutil.copy(path, work)
    result = annotate(SIZES, *(work / f"{cell}.sch" for cell in CELLS))
    assert result.returncode == 0, result.stderr
    output = work / "out" / "readout_amp.spice"
    result = subprocess.run(["bash", str(work / "netlist.sh"), str(output)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return output.read_text()

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_netlist_holds_both_cells_with_their_ports(netlist):
    actual, expected = parse_netlist(netlist), expected_cells()
    assert set(actual) == set(CELLS) == set(expected)
    for cell in CELLS:
        assert actual[cell]["ports"] == expected[cell]["ports"]


def test_netlist_devices_match_table_and_sizes(netlist):
    actual, expected = parse_netlist(netlist), expected_cells()
    for cell in CELLS:
        assert set(actual[cell]["devices"]) == set(expected[cell]["devices"]), cell
        wrong = [name for name, device in expected[cell]["devices"].items()
                 if not same_device(actual[cell]["devices"][name], device)]
        assert not wrong, [(name, actual[cell]["devices"][name], expected[cell]["devices"][name])
                           for name in wrong]


def test_netlist_is_a_bare_cell(netlist):
    statements = [line.split()[0].lower() for line in netlist.splitlines()
                  if line.strip() and not line.lstrip().startswith("*")]
    others = [statement for statement in statements
              if statement not in (".subckt", ".ends") and not statement.startswith("x")]
    assert not others
    bias = parse_netlist(netlist)["readout_amp"]["devices"]["XBIAS"]
    assert bias[0] == "ptat_bias" and bias[2] == {}


def test_committed_schematics_carry_the_sizes(tmp_path):
    copies = []
    for cell in CELLS:
        shutil.copy(DESIGN / f"{cell}.sch", tmp_path)
        copies.append(tmp_path / f"{cell}.sch")
    result = annotate(SIZES, *copies)
    assert result.returncode == 0, result.stderr
    for cell, copy in zip(CELLS, copies):
        assert copy.read_bytes() == (DESIGN / f"{cell}.sch").read_bytes(), f"run make size for {cell}"

# ----------------------------------------------------------------------------
# Annotate step
# ----------------------------------------------------------------------------

def write_case(folder, sheet=SHEET, sizes=SHEET_SIZES):
    schematic, table = folder / "cell.sch", folder / "sizes.json"
    schematic.write_text(sheet)
    table.write_text(sizes if isinstance(sizes, str) else json.dumps(sizes))
    return schematic, table


def test_annotate_writes_values_once(tmp_path):
    schematic, table = write_case(tmp_path)
    first = annotate(table, schematic)
    assert first.returncode == 0, first.stderr
    text = schematic.read_text()
    assert "Nx=4" in text and "w=1e-6" in text and "l=2.5e-6" in text and "b=0" in text
    assert "Nx=1" not in text and "lab=A}" in text
    second = annotate(table, schematic)
    assert second.returncode == 0 and "0 changed" in second.stdout
    assert schematic.read_text() == text


def changed_sizes(change):
    sizes = json.loads(json.dumps(SHEET_SIZES))
    change(sizes["cells"]["cell"])
    return sizes


FAILURES = {
    "instance without entry": (SHEET, changed_sizes(lambda cell: cell.pop("R1")), "no entry in the sizes for R1"),
    "entry without instance": (SHEET, changed_sizes(lambda cell: cell.update(Q9={"model": "npn13G2", "Nx": 1})),
                               "without a kit instance: Q9"),
    "unknown key":            (SHEET, changed_sizes(lambda cell: cell["Q1"].update(Nf=2)), "unknown key Nf"),
    "missing key":            (SHEET, changed_sizes(lambda cell: cell["R1"].pop("l_um")), "lacks l_um"),
    "other model":            (SHEET, changed_sizes(lambda cell: cell["R1"].update(model="rhigh")), "gives model"),
    "zero emitters":          (SHEET, changed_sizes(lambda cell: cell["Q1"].update(Nx=0)), "positive integer"),
    "negative width":         (SHEET, changed_sizes(lambda cell: cell["R1"].update(w_um=-1)), "positive number"),
    "unsized kit symbol":     (SHEET + "C {sg13g2_pr/ntap1.sym} 0 100 0 0 {name=T1}\n", SHEET_SIZES,
                               "no sizing rule"),
    "open brace":             (SHEET.replace("lab=A}", "lab=A"), SHEET_SIZES, "unterminated"),
    "not a schematic":        ("* a SPICE deck\nR1 A B 1k\n", SHEET_SIZES, "not an xschem schematic"),
    "unknown record":         (SHEET + "Z 0 0 {}\n", SHEET_SIZES, "unknown record type"),
    "garbled sizes":          (SHEET, '{"cells": {', "not valid JSON"),
    "no cells section":       (SHEET, {"sizes": {}}, 'no "cells" section'),
    "no section for the cell": (SHEET, {"cells": {"other": {}}}, "no cell cell"),
}


@pytest.mark.parametrize("case", sorted(FAILURES))
def test_annotate_fails_and_leaves_the_file(tmp_path, case):
    sheet, sizes, message = FAILURES[case]
    schematic, table = write_case(tmp_path, sheet, sizes)
    result = annotate(table, schematic)
    assert result.returncode != 0
    assert message in result.stderr
    assert schematic.read_text() == sheet


def test_annotate_fails_on_a_missing_file(tmp_path):
    schematic, table = write_case(tmp_path)
    result = annotate(table, tmp_path / "absent.sch")
    assert result.returncode != 0 and "file not found" in result.stderr
    result = annotate(tmp_path / "absent.json", schematic)
    assert result.returncode != 0 and "file not found" in result.stderr
