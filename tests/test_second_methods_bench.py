# ----------------------------------------------------------------------------
# test_second_methods_bench.py   bench figures against ngspice's own checks
# ----------------------------------------------------------------------------

import importlib.util
import math
import re
import subprocess
import sys

import pytest

from bench_support import BENCH, CASES, ROOT, ngspice, run_bench
from lynkor import devices

NETLIST = ROOT / "design" / "readout_amp" / "netlist.sh"
SP_DECK = CASES / "sdd11_sp.sp"

SDD11_TOLERANCE_DB = 0.5
DIFFERENTIAL_OHM   = 100.0
BREAKDOWN_LIMIT    = 1.6
VCE_TOLERANCE_V    = 1e-4
MAX_WARNINGS       = 100000

# name: (process, vdd, temp, above the breakdown limit)
STRESS_CASES = {
    "fast_cold_high": ("bcs", 2.2, -40, True),
    "fast_hot_high":  ("bcs", 2.2, 125, True),
    "fast_cold_low":  ("bcs", 1.8, -40, False),
}

VCE_WARNING = re.compile(
    r"Instance: q\.xdut\.(\S+)\.qnpn13g2 Model: \S+ Time: (\S+) \|Vce\|=(\S+) has exceeded Vce_max=(\S+)")
DEVICE_NOTE = re.compile(r"largest VCE is on (\S+) in the")


def load_measure():
    spec = importlib.util.spec_from_file_location("measure", BENCH / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load_measure()

# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    output = tmp_path_factory.mktemp("netlist") / "readout_amp.spice"
    result = subprocess.run(["bash", str(NETLIST), str(output)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return output

# ----------------------------------------------------------------------------
# Sdd11 against the sp analysis
# ----------------------------------------------------------------------------

def sdd11_db_of(impedance):
    return 20 * math.log10(abs((impedance - DIFFERENTIAL_OHM) / (impedance + DIFFERENTIAL_OHM)))


@pytest.fixture(scope="module")
def port_sdd11(netlist, tmp_path_factory):
    """Frequency and complex Sdd11 of the sp analysis at typical."""
    deck = ngspice.compose(SP_DECK, netlist, vdd=2.0, temp=27, corner=ngspice.TYPICAL)
    figures = ngspice.run(deck, tmp_path_factory.mktemp("sp"),
                          ["frequency_hz", "sdd11_re", "sdd11_im", "sdd11_db"], timeout=300)
    sdd11 = complex(figures["sdd11_re"], figures["sdd11_im"])
    assert 20 * math.log10(abs(sdd11)) == pytest.approx(figures["sdd11_db"], abs=1e-3)
    return figures["frequency_hz"], sdd11


@pytest.fixture(scope="module")
def bench_sdd11_db(netlist, port_sdd11, tmp_path_factory):
    """The ac bench's |Sdd11| at the frequency of the sp analysis."""
    folder = tmp_path_factory.mktemp("ac")
    run_bench("ac", netlist, folder, figures=["s11_worst_db"])
    path = folder / measure.AC_FILE
    table = measure.read_table(path)
    frequencies = measure.column(table, "frequency", path)
    measure.check_sweep(frequencies, path)
    return measure.at(frequencies, measure.column(table, "sdd11_db", path), port_sdd11[0])


def test_bench_sdd11_matches_the_sp_analysis(port_sdd11, bench_sdd11_db):
    _, sdd11 = port_sdd11
    assert bench_sdd11_db == pytest.approx(20 * math.log10(abs(sdd11)), abs=SDD11_TOLERANCE_DB)


@pytest.mark.parametrize("factor", [
    pytest.param(2.0,  id="doubled"),
    pytest.param(0.5,  id="halved"),
    pytest.param(-1.0, id="reversed"),
])
def test_zd_error_would_exceed_the_sdd11_tolerance(port_sdd11, factor):
    _, sdd11 = port_sdd11
    impedance = DIFFERENTIAL_OHM * (1 + sdd11) / (1 - sdd11)
    assert abs(sdd11_db_of(factor * impedance) - sdd11_db_of(impedance)) > 2 * SDD11_TOLERANCE_DB

# ----------------------------------------------------------------------------
# vce_max_v against the safe-operating-area warnings
# ----------------------------------------------------------------------------

def stress_deck(netlist, process, vdd, temp):
    deck = ngspice.compose(BENCH / "stress.sp", netlist, vdd=vdd, temp=temp, corner=devices.PROCESSES[process])
    title, _, body = deck.partition("\n")

    # ngspice prints safe-operating-area warnings only with warn=1, and stops
    # after maxwarns of each kind in an analysis, so the cap is raised far
    # above the thousand or so lines that a corner can print.
    return f"{title}\n.option warn=1 maxwarns={MAX_WARNINGS}\n{body}"


def bench_peaks(folder):
    """Largest VCE of each device over the three runs of the bench."""
    peaks = {}
    for run in measure.STRESS_RUNS:
        path = folder / f"stress_{run}.txt"
        table = measure.read_table(path)
        for name in table[0]:
            if name.startswith(measure.VCE_PREFIX):
                device = name[len(measure.VCE_PREFIX):]
                peaks[device] = max(peaks.get(device, -math.inf), max(measure.column(table, name, path)))
    assert peaks, f"no {measure.VCE_PREFIX} column in the stress runs of {folder}"
    return peaks


def vce_warnings(log):
    """Device and |VCE| of every VCE warning, named as the bench names devices."""
    text = log.read_text(errors="replace")
    found = [(device.replace(".", "_"), float(vce), float(limit))
             for device, _, vce, limit in VCE_WARNING.findall(text)]
    assert len(found) == text.count("exceeded Vce_max"), f"a VCE warning in {log} does not parse"
    assert len(found) < MAX_WARNINGS, f"{log} reached maxwarns, so later warnings are missing"
    return found


@pytest.fixture(scope="module", params=list(STRESS_CASES))
def stress_case(request, netlist, tmp_path_factory):
    name = request.param
    process, vdd, temp, above = STRESS_CASES[name]
    folder = tmp_path_factory.mktemp(f"stress_{name}")
    figures = ngspice.run(stress_deck(netlist, process, vdd, temp), folder, ["vce_max_v"],
                          post=f"{sys.executable} bench/measure.py stress", timeout=300)
    note = DEVICE_NOTE.search((folder / ngspice.POST_LOG_NAME).read_text())
    assert note, f"measure.py named no device in {folder / ngspice.POST_LOG_NAME}"
    return {
        "name":     name,
        "above":    above,
        "vce_max":  figures["vce_max_v"],
        "device":   note[1],
        "peaks":    bench_peaks(folder),
        "warnings": vce_warnings(folder / ngspice.LOG_NAME),
    }


def test_case_lies_on_its_side_of_the_breakdown_limit(stress_case):
    assert (stress_case["vce_max"] > BREAKDOWN_LIMIT) == stress_case["above"], (
        f"{stress_case['name']} reads {stress_case['vce_max']:.4f} V, so it no longer covers its side of the limit")


def test_vce_warnings_name_exactly_the_devices_above_the_limit(stress_case):
    warned = {device for device, _, _ in stress_case["warnings"]}
    above = {device for device, peak in stress_case["peaks"].items() if peak > BREAKDOWN_LIMIT}
    assert warned == above
    assert all(limit == BREAKDOWN_LIMIT for _, _, limit in stress_case["warnings"])
    assert bool(warned) == (stress_case["vce_max"] > BREAKDOWN_LIMIT)


@pytest.mark.parametrize("stress_case", [name for name, case in STRESS_CASES.items() if case[3]], indirect=True)
def test_largest_warned_vce_is_the_bench_figure(stress_case):
    largest = max(vce for _, vce, _ in stress_case["warnings"])
    assert largest == pytest.approx(stress_case["vce_max"], abs=VCE_TOLERANCE_V)
    at_largest = {device for device, vce, _ in stress_case["warnings"] if vce >= largest - VCE_TOLERANCE_V}
    assert stress_case["device"] in at_largest
