# ----------------------------------------------------------------------------
# test_second_methods_bench.py   bench figures against ngspice's own checks
# ----------------------------------------------------------------------------

import math
import re
import sys

import pytest

from bench_support import (BENCH, CASES, STRESS_STANDIN, copy_bench, load_measure, netlist_schematic, ngspice,
                           run_bench)
from lynkor import devices

SP_DECK = CASES / "sdd11_sp.sp"

SDD11_TOLERANCE_DB = 0.5
DIFFERENTIAL_OHM   = 100.0
BREAKDOWN_LIMIT    = 1.6
VCE_TOLERANCE_V    = 1e-4
MAX_WARNINGS       = 1000000

# Stand-in cases as (settings, largest VCE, the devices above the limit)
STANDIN_CASES = [
    pytest.param({"vce_first": 1.65, "vce_last": 1.41},        1.65, {"xq1a", "xq1b", "xqs1"}, id="first"),
    pytest.param({"vce_first": 1.41, "vce_last": 1.65},        1.65, {"xbias_xqa"},            id="last"),
    pytest.param({"vce_first": 1.55, "vce_last": 1.41},        1.55, set(),                    id="under"),
    pytest.param({"vce_powerup": 1.65, "powerup_block": 1e-7}, 1.65, {"xq4"},            id="power-up"),
]

# Design corner: ff with every part at bcs, 2.2 V and -40 C, where the
# power-up has run closest to the limit
DESIGN_CORNER = ("bcs", 2.2, -40)

# Start-up corner slow_cold_high: ss with every part at wcs, 2.2 V and -40 C
STARTUP_CORNER      = ("wcs", 2.2, -40)
STARTUP_CORNER_NAME = "slow_cold_high"
# VBB and VBW follow the supply, so the pair's VCE does not. The collectors
# of the QB devices hang from VBP, so theirs does, and they pass 1.6 V near
# 2.8 V at this corner.
RAISED_VDD          = 2.9

VCE_WARNING = re.compile(
    r"Instance: q\.xdut\.(\S+)\.qnpn13g2 Model: \S+ (?:Time: (\S+) )?\|Vce\|=(\S+) has exceeded Vce_max=(\S+)")
DEVICE_NOTE = re.compile(r"largest VCE is on (\S+) in the")


measure = load_measure()

BENCH_RUNS = {"stress": list(measure.STRESS_RUNS), "startup": list(measure.STARTUP_RUNS)}

# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_schematic(tmp_path_factory.mktemp("netlist") / "readout_amp.spice")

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

def with_warnings(deck):
    title, _, body = deck.partition("\n")

    # ngspice prints safe-operating-area warnings only with warn=1, and stops
    # after maxwarns of each kind in an analysis, so the cap is raised far
    # above the hundred thousand or so lines that the stand-in prints over
    # its three power-up runs.
    return f"{title}\n.option warn=1 maxwarns={MAX_WARNINGS}\n{body}"


def stress_deck(netlist, process, vdd, temp):
    return with_warnings(ngspice.compose(BENCH / "stress.sp", netlist, vdd=vdd, temp=temp,
                                         corner=devices.PROCESSES[process]))


def bench_peaks(folder, kind):
    """Largest VCE of each device over every run of the bench."""
    peaks = {}
    for run in BENCH_RUNS[kind]:
        path = folder / f"{kind}_{run}.txt"
        table = measure.read_table(path)
        for name in table[0]:
            if name.startswith(measure.VCE_PREFIX):
                device = name[len(measure.VCE_PREFIX):]
                peaks[device] = max(peaks.get(device, -math.inf), max(measure.column(table, name, path)))
    assert peaks, f"no {measure.VCE_PREFIX} column in the {kind} runs of {folder}"
    return peaks


def vce_warnings(log):
    """Device and |VCE| of every VCE warning, named as the bench names devices."""
    text = log.read_text(errors="replace")
    found = [(device.replace(".", "_"), float(vce), float(limit))
             for device, _, vce, limit in VCE_WARNING.findall(text)]
    assert len(found) == text.count("exceeded Vce_max"), f"a VCE warning in {log} does not parse"
    assert len(found) < MAX_WARNINGS, f"{log} reached maxwarns, so later warnings are missing"
    return found


def bench_run(deck, folder, kind="stress"):
    """Figure, named device, per-device peaks and warnings of one run of a bench."""
    figures = ngspice.run(deck, folder, ["vce_max_v"], post=f"{sys.executable} bench/measure.py {kind}", timeout=600)
    note = DEVICE_NOTE.search((folder / ngspice.POST_LOG_NAME).read_text())
    assert note, f"measure.py named no device in {folder / ngspice.POST_LOG_NAME}"
    return {
        "vce_max":  figures["vce_max_v"],
        "device":   note[1],
        "peaks":    bench_peaks(folder, kind),
        "warnings": vce_warnings(folder / ngspice.LOG_NAME),
    }


def assert_warnings_agree(case):
    warned = {device for device, _, _ in case["warnings"]}
    above = {device for device, peak in case["peaks"].items() if peak > BREAKDOWN_LIMIT}
    assert warned == above
    assert all(limit == BREAKDOWN_LIMIT for _, _, limit in case["warnings"])
    assert bool(warned) == (case["vce_max"] > BREAKDOWN_LIMIT)
    if warned:
        largest = max(vce for _, vce, _ in case["warnings"])
        assert largest == pytest.approx(case["vce_max"], abs=VCE_TOLERANCE_V)
        at_largest = {device for device, vce, _ in case["warnings"] if vce >= largest - VCE_TOLERANCE_V}
        assert case["device"] in at_largest


@pytest.mark.parametrize("changes, peak, above", STANDIN_CASES)
def test_vce_warnings_on_the_standin(changes, peak, above, tmp_path):
    deck = ngspice.compose(BENCH / "stress.sp", CASES / "standin_stress.spice", vdd=2.0, temp=27,
                           params=STRESS_STANDIN | changes)
    case = bench_run(with_warnings(deck), tmp_path)
    assert case["vce_max"] == pytest.approx(peak, abs=5e-3)
    assert {device for device, _, _ in case["warnings"]} == above
    assert_warnings_agree(case)


def test_vce_warnings_on_the_design(netlist, tmp_path):
    case = bench_run(stress_deck(netlist, *DESIGN_CORNER), tmp_path)
    assert_warnings_agree(case)

# ----------------------------------------------------------------------------
# Start-up vce_max_v against the safe-operating-area warnings
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def startup_bench(tmp_path_factory):
    # The bench probes the reference device by its name in the flat extracted
    # netlist, and the schematic netlist keeps it inside XBIAS.
    text = (BENCH / "startup.sp").read_text()
    assert text.count("xdut.xbias_xqa") == 4
    return copy_bench("startup", text.replace("xdut.xbias_xqa", "xdut.xbias.xqa"), tmp_path_factory.mktemp("bench"))


def startup_case(bench, netlist, vdd, folder, monkeypatch):
    # bias_ok needs a corner of the prediction to be decided, and the post
    # step fails on an undecided figure.
    monkeypatch.setenv("SIGNOFF_CORNER", STARTUP_CORNER_NAME)
    monkeypatch.delenv("LYNKOR_PREDICTION", raising=False)
    process, _, temp = STARTUP_CORNER
    deck = ngspice.compose(bench, netlist, vdd=vdd, temp=temp, corner=devices.PROCESSES[process])
    return bench_run(with_warnings(deck), folder, "startup")


def test_startup_vce_warnings_at_slow_cold_high(startup_bench, netlist, monkeypatch, tmp_path):
    case = startup_case(startup_bench, netlist, STARTUP_CORNER[1], tmp_path, monkeypatch)
    assert_warnings_agree(case)


def test_startup_vce_warnings_at_a_raised_supply(startup_bench, netlist, monkeypatch, tmp_path):
    # The corner may stay under the limit and print no warning, so the supply
    # is raised until a device passes it and the largest warning is compared.
    case = startup_case(startup_bench, netlist, RAISED_VDD, tmp_path, monkeypatch)
    assert case["vce_max"] > BREAKDOWN_LIMIT, f"{RAISED_VDD} V does not take any npn13G2 past the limit"
    assert_warnings_agree(case)
