# ----------------------------------------------------------------------------
# test_step_startup.py   step and start-up benches and their figures
# ----------------------------------------------------------------------------

import math
import re

import pytest

from bench_support import BENCH, CASES, copy_bench, netlist_schematic, ngspice, run_bench, run_measure

OVERSHOOT_LIMIT = 10.0

STEP_STANDIN     = CASES / "standin_step.spice"
STARTUP_STANDIN  = CASES / "standin_startup.spice"
STANDIN_PREDICTION = CASES / "startup_prediction.inc"
STARTUP_VOLTAGES = ["vce_max_v", "vgs_hv_nmos_max_v", "vds_hv_nmos_max_v", "vgs_hv_pmos_max_v", "vds_hv_pmos_max_v"]

# Damping of the stand-in for 10.5% and 9.5% overshoot on the bench's
# 100 ps ramp at 1.5 GHz, from overshoot() below
ZETA_ABOVE = 0.57656
ZETA_BELOW = 0.59355

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def integrated_step(t, zeta, omega):
    """Integral from 0 to t of the unit step response of a second-order low-pass."""
    if t <= 0:
        return 0.0
    damped, decay = omega * math.sqrt(1 - zeta ** 2), zeta * omega
    envelope, norm = math.exp(-decay * t), decay ** 2 + damped ** 2
    cosine = (envelope * (-decay * math.cos(damped * t) + damped * math.sin(damped * t)) + decay) / norm
    sine   = (envelope * (-decay * math.sin(damped * t) - damped * math.cos(damped * t)) + damped) / norm
    return t - cosine - decay / damped * sine


def overshoot(zeta, natural_hz=1.5e9, start=1e-9, rise=100e-12):
    """Overshoot in % of the response to the bench's ramp, peak over 1 to 4 ns against the mean over 4 to 6 ns."""
    omega = 2 * math.pi * natural_hz

    def response(t):
        return (integrated_step(t - start, zeta, omega) - integrated_step(t - start - rise, zeta, omega)) / rise

    peak = max(response(1e-9 + k * 1e-12) for k in range(3001))
    final = sum(response(4e-9 + k * 1e-12) for k in range(2001)) / 2001
    return 100 * (peak - final) / final


def test_hand_calculation_of_the_cases():
    assert overshoot(ZETA_ABOVE) == pytest.approx(10.5, abs=0.01)
    assert overshoot(ZETA_BELOW) == pytest.approx(9.5, abs=0.01)
    assert overshoot(0.9) < 1.0

# ----------------------------------------------------------------------------
# Step bench on the stand-in
# ----------------------------------------------------------------------------

def step(folder, zeta, polarity=1):
    return run_bench("step", STEP_STANDIN, folder, params={"zeta": zeta, "polarity": polarity},
                     figures=["overshoot_pct"])["overshoot_pct"]


def test_step_at_10_5_percent_reads_above_the_limit(tmp_path):
    figure = step(tmp_path, ZETA_ABOVE)
    assert figure > OVERSHOOT_LIMIT
    assert figure == pytest.approx(overshoot(ZETA_ABOVE), abs=0.1)


def test_step_at_9_5_percent_reads_below_the_limit(tmp_path):
    figure = step(tmp_path, ZETA_BELOW)
    assert figure < OVERSHOOT_LIMIT
    assert figure == pytest.approx(overshoot(ZETA_BELOW), abs=0.1)


def test_inverting_step_reads_the_same(tmp_path):
    assert step(tmp_path, ZETA_ABOVE, polarity=-1) == pytest.approx(overshoot(ZETA_ABOVE), abs=0.1)

# ----------------------------------------------------------------------------
# Overshoot on written waveforms
# ----------------------------------------------------------------------------

TIMES = [k * 10e-12 for k in range(601)]


def bump(t, centre, height):
    return height * math.exp(-(((t - centre) / 0.1e-9) ** 2))


def waveform(t, bumps=(), final=10e-3):
    """A 100 ps ramp to final at 1 ns with bumps of (time, share of final)."""
    rise = min(max((t - 1e-9) / 100e-12, 0), 1)
    return final * (rise + sum(bump(t, centre, height) for centre, height in bumps))


def write_step(folder, bumps=(), final=10e-3, rows=None):
    lines = [" time            vout"]
    lines += [f" {t:.8e} {waveform(t, bumps, final):.8e}" for t in TIMES]
    (folder / "step.txt").write_text("\n".join(rows if rows is not None else lines) + "\n")


def measured(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


@pytest.mark.parametrize("first, second", [(0.12, 0.05), (0.05, 0.12)])
def test_overshoot_takes_the_larger_peak(tmp_path, first, second):
    write_step(tmp_path, bumps=[(1.5e-9, first), (3e-9, second)])
    code, stdout, stderr = run_measure("step", tmp_path)
    assert code == 0, stderr
    assert measured(stdout)["overshoot_pct"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("final", [10e-3, -10e-3])
def test_overshoot_follows_the_settled_sign(tmp_path, final):
    write_step(tmp_path, bumps=[(2e-9, 0.08)], final=final)
    code, stdout, stderr = run_measure("step", tmp_path)
    assert code == 0, stderr
    assert measured(stdout)["overshoot_pct"] == pytest.approx(8.0, abs=0.05)


def test_peaks_outside_the_window_are_left_out(tmp_path):
    write_step(tmp_path, bumps=[(0.5e-9, 0.3), (4.6e-9, 0.001)])
    code, stdout, stderr = run_measure("step", tmp_path)
    assert code == 0, stderr
    assert measured(stdout)["overshoot_pct"] < 0.5


def test_monotone_step_reads_zero(tmp_path):
    write_step(tmp_path)
    code, stdout, stderr = run_measure("step", tmp_path)
    assert code == 0, stderr
    assert measured(stdout)["overshoot_pct"] == 0.0


def assert_undecided(code, stdout, stderr, name):
    assert code != 0
    assert f"{name} cannot be decided" in stderr
    assert f"{name} =" not in stdout


def test_missing_step_file_fails(tmp_path):
    assert_undecided(*run_measure("step", tmp_path), "overshoot_pct")


@pytest.mark.parametrize("index, line", [
    (150, " 1.49000000e-09 garbled"),
    (250, " 2.49000000e-09 nan"),
    (300, " 1.00000000e-09 1.0e-02"),
])
def test_damaged_step_row_fails(tmp_path, index, line):
    write_step(tmp_path)
    lines = (tmp_path / "step.txt").read_text().splitlines()
    lines[index] = line
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    assert_undecided(*run_measure("step", tmp_path), "overshoot_pct")


def test_step_without_output_column_fails(tmp_path):
    write_step(tmp_path, rows=[" time            vin"] + [f" {t:.8e} 0.0" for t in TIMES])
    assert_undecided(*run_measure("step", tmp_path), "overshoot_pct")


def test_step_short_of_its_window_fails(tmp_path):
    write_step(tmp_path, rows=[" time            vout"] + [f" {t:.8e} {waveform(t):.8e}" for t in TIMES[:501]])
    assert_undecided(*run_measure("step", tmp_path), "overshoot_pct")

# ----------------------------------------------------------------------------
# Start-up bench on the stand-in
# ----------------------------------------------------------------------------

@pytest.fixture
def standin_prediction(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("LYNKOR_PREDICTION", str(STANDIN_PREDICTION))


def startup_figures(folder, **changes):
    params = {"share_tail": 1, "share_q3": 1, "share_q4": 1, "share_qa": 1, "drift": 0, "drift_slow": 0,
              "vce_fast": 1.41, "vce_slow": 1.41, "vgs_nmos": 0.6, "vgs_pmos": 0.8} | changes
    return run_bench("startup", STARTUP_STANDIN, folder, params=params, figures=["bias_ok", *STARTUP_VOLTAGES])


def startup(folder, **changes):
    return startup_figures(folder, **changes)["bias_ok"]


def test_currents_at_their_prediction_read_one(standin_prediction, tmp_path):
    assert startup(tmp_path) == 1


@pytest.mark.parametrize("device", ["tail", "q3", "q4", "qa"])
def test_current_at_49_percent_reads_zero(standin_prediction, tmp_path, device):
    assert startup(tmp_path, **{f"share_{device}": 0.49}) == 0


@pytest.mark.parametrize("device", ["tail", "qa"])
def test_current_at_52_percent_reads_one(standin_prediction, tmp_path, device):
    assert startup(tmp_path, **{f"share_{device}": 0.52}) == 1


@pytest.mark.parametrize("drift, expected", [(0.011, 0), (-0.011, 0), (0.009, 1)])
def test_drift_of_one_percent_decides(standin_prediction, tmp_path, drift, expected):
    assert startup(tmp_path, drift=drift) == expected


@pytest.mark.parametrize("fast, slow, run", [(1.61, 1.41, "fast"), (1.41, 1.61, "slow")])
def test_vce_of_either_ramp_is_read(standin_prediction, tmp_path, fast, slow, run):
    figures = startup_figures(tmp_path, vce_fast=fast, vce_slow=slow)
    assert figures["vce_max_v"] == pytest.approx(1.61, abs=1e-4)
    assert figures["bias_ok"] == 1
    assert f"largest VCE is on xq4 in the {run} run" in (tmp_path / "post.log").read_text()


def test_mos_gates_are_read_over_the_ramps(standin_prediction, tmp_path):
    # VBN is the gate and drain of XMND, and VBP those of XMPB
    figures = startup_figures(tmp_path, vgs_nmos=3.31, vgs_pmos=3.29)
    assert {name: figures[name] for name in STARTUP_VOLTAGES[1:]} == pytest.approx(
        {"vgs_hv_nmos_max_v": 3.31, "vds_hv_nmos_max_v": 3.31, "vgs_hv_pmos_max_v": 3.29, "vds_hv_pmos_max_v": 3.29},
        abs=1e-4)


def test_drift_in_the_slow_run_alone_reads_zero(standin_prediction, tmp_path):
    # The slow run's 10 us steps round off the stand-in's kink at the first
    # judged time by about 0.15%, so the drift is set clear of that.
    assert startup(tmp_path, drift_slow=0.013) == 0

# ----------------------------------------------------------------------------
# Start-up figure on written runs
# ----------------------------------------------------------------------------

# Columns as the bench writes them, with the stand-in's currents at their
# prediction. The supply holds the two followers' collector currents, the
# tail of 0.5 mA and the rest of 20 uA. Device voltages follow the currents.
STARTUP_COLUMNS = ["ie_q3", "ie_q4", "ic_q3", "ic_q4", "ic_qa", "supply"]
STANDIN_CURRENTS = [2.5e-4, 2.5e-4, 2.49e-4, 2.49e-4, 1.0e-5, 1.018e-3]
VOLTAGE_COLUMNS = ["vce_xq3", "vgs_hv_nmos_xmn5", "vds_hv_nmos_xmn5"]
STANDIN_VOLTAGES = [1.2, 0.8, 1.0]


def write_startup(folder, runs=("fast", "slow"), columns=STARTUP_COLUMNS, damage=None, currents=STANDIN_CURRENTS):
    spans = {"fast": (0.0, 41e-6), "slow": (0.0, 10.041e-3)}
    for run in runs:
        start, stop = spans[run]
        values = [*currents[:len(columns)], *STANDIN_VOLTAGES]
        lines = [" time " + " ".join([*columns, *VOLTAGE_COLUMNS])]
        for k in range(201):
            t = start + (stop - start) * k / 200
            lines.append(f" {t:.8e} " + " ".join(f"{value:.8e}" for value in values))
        if damage and run == damage[0]:
            lines[damage[1]] = damage[2]
        (folder / f"startup_{run}.txt").write_text("\n".join(lines) + "\n")


def test_written_runs_at_their_prediction_read_one(standin_prediction, tmp_path):
    write_startup(tmp_path)
    code, stdout, stderr = run_measure("startup", tmp_path)
    assert code == 0, stderr
    assert measured(stdout)["bias_ok"] == 1


@pytest.mark.parametrize("share, expected", [(0.49, 0), (0.52, 1)])
def test_tail_is_read_from_the_supply(standin_prediction, tmp_path, share, expected):
    # The tail is the supply less both followers' collector currents less the rest
    supply = 2 * 2.49e-4 + share * 5.0e-4 + 2.0e-5
    write_startup(tmp_path, currents=[*STANDIN_CURRENTS[:5], supply])
    code, stdout, stderr = run_measure("startup", tmp_path)
    assert code == 0, stderr
    assert measured(stdout)["bias_ok"] == expected


@pytest.mark.parametrize("run", ["fast", "slow"])
def test_missing_startup_run_fails(standin_prediction, tmp_path, run):
    write_startup(tmp_path, runs=[other for other in ("fast", "slow") if other != run])
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")


def test_missing_startup_column_fails(standin_prediction, tmp_path):
    write_startup(tmp_path, columns=STARTUP_COLUMNS[:5])
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")


@pytest.mark.parametrize("damage", [
    ("fast", 50,  " 1.0e-05 2.5e-04 garbled 2.49e-04 2.49e-04 1.0e-05 1.018e-03 1.2 0.8 1.0"),
    ("slow", 120, " 6.0e-03 2.5e-04 2.5e-04 2.49e-04 2.49e-04 1.0e-05 1.2 0.8 1.0"),
])
def test_damaged_startup_row_fails(standin_prediction, tmp_path, damage):
    write_startup(tmp_path, damage=damage)
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")


def test_startup_without_corner_fails(standin_prediction, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER")
    write_startup(tmp_path)
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")


def test_startup_at_a_corner_without_prediction_fails(standin_prediction, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot_high")
    write_startup(tmp_path)
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")


def test_missing_prediction_fails(standin_prediction, monkeypatch, tmp_path):
    monkeypatch.setenv("LYNKOR_PREDICTION", str(tmp_path / "missing.inc"))
    write_startup(tmp_path)
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")


@pytest.mark.parametrize("text", [
    ".param tail_typical = 5.0e-04  ie_q3_typical = garbled  ic_qa_typical = 1.0e-05  rest_typical = 2.0e-05\n",
    ".param tail_typical = 5.0e-04  ie_q3_typical = 2.5e-04  ic_qa_typical = 0  rest_typical = 2.0e-05\n",
    ".param tail_typical = 5.0e-04  ie_q3_typical = 2.5e-04  ic_qa_typical = 1.0e-05\nrest_typical = 2.0e-05\n",
    ".param tail_typical = 5.0e-04  ie_q3_typical = 2.5e-04  ic_qa_typical = 1.0e-05\n",
])
def test_garbled_prediction_fails(standin_prediction, monkeypatch, tmp_path, text):
    path = tmp_path / "garbled.inc"
    path.write_text(text)
    monkeypatch.setenv("LYNKOR_PREDICTION", str(path))
    write_startup(tmp_path)
    assert_undecided(*run_measure("startup", tmp_path), "bias_ok")

# ----------------------------------------------------------------------------
# Start-up bench on the design
# ----------------------------------------------------------------------------

SLOW_COLD_LOW  = (ngspice.Corner(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs"), 1.8, -40)
SLOW_COLD_HIGH = (ngspice.Corner(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs"), 2.2, -40)
BREAKDOWN_LIMIT = 1.6


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_schematic(tmp_path_factory.mktemp("netlist") / "readout_amp.spice")


@pytest.fixture(scope="module")
def schematic_bench(tmp_path_factory):
    # The bench probes the reference device by its name in the flat extracted
    # netlist, and the schematic netlist keeps it inside XBIAS.
    text = (BENCH / "startup.sp").read_text()
    assert text.count("xdut.xbias_xqa") == 4
    return copy_bench("startup", text.replace("xdut.xbias_xqa", "xdut.xbias.xqa"), tmp_path_factory.mktemp("bench"))


def design_figures(bench, netlist, folder, monkeypatch, name="slow_cold_low", setting=SLOW_COLD_LOW):
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    monkeypatch.delenv("LYNKOR_PREDICTION", raising=False)
    corner, vdd, temp = setting
    deck = ngspice.compose(bench, netlist, vdd=vdd, temp=temp, corner=corner)
    post = "python3 bench/measure.py startup"
    return ngspice.run(deck, folder, ["bias_ok", *STARTUP_VOLTAGES], post=post, timeout=300)


def design_startup(bench, netlist, folder, monkeypatch):
    return design_figures(bench, netlist, folder, monkeypatch)["bias_ok"]


def test_design_starts_at_slow_cold_low(schematic_bench, netlist, monkeypatch, tmp_path):
    assert design_startup(schematic_bench, netlist, tmp_path, monkeypatch) == 1


@pytest.mark.xfail(strict=True, reason="listed miss: on the committed sizing the copy with MNST's drain cut starts "
                   "without its start-up path at slow_cold_low, with QA above half its prediction at 1.4 us in "
                   "the fast ramp and at 7.3 ms (VCC 1.31 V) in the slow one, before the bench judges it, so it "
                   "reads 1")
def test_cut_start_up_path_reads_zero(schematic_bench, netlist, monkeypatch, tmp_path):
    # Deliberate test fault: the drain of MNST is moved to a node of its own,
    # so the start-up path can no longer pull VBP low.
    text, count = re.subn(r"^(XMNST\s+)VBP\b", r"\1CUT", netlist.read_text(), flags=re.M)
    assert count == 1
    cut = tmp_path / "cut.spice"
    cut.write_text(text)
    assert design_startup(schematic_bench, cut, tmp_path / "run", monkeypatch) == 0


def test_design_keeps_every_npn_under_the_limit_at_slow_cold_high(schematic_bench, netlist, monkeypatch, tmp_path):
    figures = design_figures(schematic_bench, netlist, tmp_path, monkeypatch, "slow_cold_high", SLOW_COLD_HIGH)
    assert figures["bias_ok"] == 1
    assert figures["vce_max_v"] <= BREAKDOWN_LIMIT


@pytest.mark.xfail(strict=True, raises=ngspice.SimulationError,
                   reason="the bench reads QA as XBIAS_XQA, its name in the flat extracted netlist, so it cannot run "
                   "on the schematic netlist, and signoff sim --schematic fails on the start-up bench")
def test_bench_runs_on_the_schematic_netlist(netlist, monkeypatch, tmp_path):
    design_figures(BENCH / "startup.sp", netlist, tmp_path, monkeypatch)
