# ----------------------------------------------------------------------------
# test_faults.py   the planted fault patches on copies of the design
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from bench_support import CASES, ROOT, ngspice

FAULTS    = ROOT / "tests" / "faults"
PATCHES   = sorted(FAULTS.glob("*.patch"))
REFERENCE = CASES / "reference_op.sp"
SCHEMAS   = ["design/readout_amp/readout_amp.sch", "design/readout_amp/ptat_bias.sch"]

# ----------------------------------------------------------------------------
# Copies
# ----------------------------------------------------------------------------

def copy_tree(folder):
    for part in ("design", "lynkor"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def apply(patch, folder):
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def netlist(folder):
    """Annotate the copy's schematics from its sizes and netlist them."""
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run([sys.executable, "-m", "lynkor.annotate", "design/readout_amp/sizes.json", *SCHEMAS],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    output = folder / "readout_amp.spice"
    done = subprocess.run(["bash", "design/readout_amp/netlist.sh", str(output)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return output


def reference_current(netlist_path, temp, folder):
    deck = ngspice.compose(REFERENCE, netlist_path, vdd=2.0, temp=temp)
    return ngspice.run(deck, folder, ["iref"], timeout=120)["iref"]

# ----------------------------------------------------------------------------
# Every patch
# ----------------------------------------------------------------------------

def test_three_faults_are_planted():
    assert [patch.stem for patch in PATCHES] == ["bias_constant", "cf_removed", "rf_doubled"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_opens_as_a_deliberate_test_bug(patch):
    opening = "\n".join(patch.read_text().splitlines()[:6]).lower()
    assert "deliberate test bug" in opening


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_design(patch, tmp_path):
    apply(patch, copy_tree(tmp_path))

# ----------------------------------------------------------------------------
# Flat reference
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def references(tmp_path_factory):
    """QA collector current at -40, 27 and 125 C, of the design and of the flat copy."""
    currents = {}
    for name in ("design", "flat"):
        folder = copy_tree(tmp_path_factory.mktemp(name))
        if name == "flat":
            apply(FAULTS / "bias_constant.patch", folder)
        path = netlist(folder)
        currents[name] = {temp: reference_current(path, temp, folder / f"run_{temp}") for temp in (-40, 27, 125)}
    return currents


def test_flat_reference_matches_the_design_at_27_c(references):
    assert references["flat"][27] == pytest.approx(references["design"][27], rel=0.01)


@pytest.mark.parametrize("temp", [-40, 125])
def test_flat_reference_holds_within_3_percent(references, temp):
    assert references["flat"][temp] == pytest.approx(references["flat"][27], rel=0.03)


def test_design_reference_is_ptat(references):
    design = references["design"]
    assert design[125] / design[-40] == pytest.approx(398.15 / 233.15, rel=0.05)
