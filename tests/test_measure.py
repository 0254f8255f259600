# ----------------------------------------------------------------------------
# test_measure.py   measure.py on written data files
# ----------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from bench_support import BENCH, CASES, ROOT, load_measure, run_measure
from lynkor import ratings

measure = load_measure()

# ----------------------------------------------------------------------------
# Written sweeps
# ----------------------------------------------------------------------------

FREQUENCIES = [1e3 * 10 ** (k / 40) for k in range(321)]
EARLY_HZ    = 10 ** 6.5
LATE_S11_HZ = 10 ** 8.5
LATE_S21_HZ = 10 ** 9.5


def bump(frequency, centre, height):
    return height * math.exp(-((math.log10(frequency / centre) / 0.05) ** 2))


def sdd21(frequency, bumps=()):
    """20 dB with a 4 kHz and a 50 GHz pole, and bumps of (centre, height)."""
    value = 20 - 10 * math.log10(1 + (frequency / 50e9) ** 2) - 10 * math.log10(1 + (4e3 / frequency) ** 2)
    return value + sum(bump(frequency, centre, height) for centre, height in bumps)


def sdd11(frequency, bumps=()):
    return -20 + sum(bump(frequency, centre, height) for centre, height in bumps)


def write_ac(folder, s21_bumps=(), s11_bumps=(), header="frequency sdd21_db sdd11_db", rows=None):
    lines = [f" {header}"]
    for frequency in FREQUENCIES:
        lines.append(f" {frequency:.8e} {sdd21(frequency, s21_bumps):.8e} {sdd11(frequency, s11_bumps):.8e}")
    (folder / "ac.txt").write_text("\n".join(rows if rows is not None else lines) + "\n")


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# ac figures
# ----------------------------------------------------------------------------

def test_ac_figures_of_a_plain_sweep(tmp_path):
    write_ac(tmp_path)
    code, stdout, stderr = run_measure("ac", tmp_path)
    assert code == 0, stderr
    found = figures(stdout)
    assert found["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert found["upper_edge_hz"] == pytest.approx(50e9 * math.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert found["lower_edge_hz"] == pytest.approx(4e3 / math.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert found["s11_worst_db"] == pytest.approx(-20.0, abs=1e-6)
    assert found["peaking_db"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("early, late", [(0.6, 0.3), (0.3, 0.6)])
def test_peaking_takes_the_larger_bump(tmp_path, early, late):
    write_ac(tmp_path, s21_bumps=[(EARLY_HZ, early), (LATE_S21_HZ, late)])
    code, stdout, stderr = run_measure("ac", tmp_path)
    assert code == 0, stderr
    expected = max(sdd21(EARLY_HZ) + early, sdd21(LATE_S21_HZ) + late) - sdd21(10e6)
    assert figures(stdout)["peaking_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("early, late", [(8.0, 5.0), (5.0, 8.0)])
def test_s11_worst_takes_the_larger_bump(tmp_path, early, late):
    write_ac(tmp_path, s11_bumps=[(EARLY_HZ, early), (LATE_S11_HZ, late)])
    code, stdout, stderr = run_measure("ac", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["s11_worst_db"] == pytest.approx(-12.0, abs=1e-3)


def test_s11_outside_its_window_is_left_out(tmp_path):
    write_ac(tmp_path, s11_bumps=[(1e5, 15.0), (10e9, 15.0)])
    code, stdout, stderr = run_measure("ac", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["s11_worst_db"] < -19.9


# ----------------------------------------------------------------------------
# ac data that can't be read
# ----------------------------------------------------------------------------

def assert_undecided(code, stdout, stderr, names):
    assert code != 0
    for name in names:
        assert f"{name} cannot be decided" in stderr
        assert f"{name} =" not in stdout


def test_missing_ac_file_fails(tmp_path):
    assert_undecided(*run_measure("ac", tmp_path), ["gain_db", "upper_edge_hz", "s11_worst_db", "peaking_db", "lower_edge_hz"])


def test_empty_ac_file_fails(tmp_path):
    (tmp_path / "ac.txt").write_text("")
    assert_undecided(*run_measure("ac", tmp_path), ["gain_db", "s11_worst_db"])


def test_garbled_ac_file_fails(tmp_path):
    write_ac(tmp_path)
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[100] = " 3.16227766e+05 garbled -2.0e+01"
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    assert_undecided(*run_measure("ac", tmp_path), ["gain_db", "upper_edge_hz"])


@pytest.mark.parametrize("index, line, figures", [
    (50,  " 1.77827941e+04 1.0e+01",          ["gain_db"]),
    (200, " 1.00000000e+08 nan -2.0e+01",     ["gain_db"]),
])
def test_damaged_ac_row_fails(tmp_path, index, line, figures):
    write_ac(tmp_path)
    lines = (tmp_path / "ac.txt").read_text().splitlines()
    lines[index] = line
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    assert_undecided(*run_measure("ac", tmp_path), figures)


def test_missing_s11_column_fails(tmp_path):
    rows = [" frequency sdd21_db"] + [f" {f:.8e} {sdd21(f):.8e}" for f in FREQUENCIES]
    write_ac(tmp_path, rows=rows)
    code, stdout, stderr = run_measure("ac", tmp_path)
    assert_undecided(code, stdout, stderr, ["s11_worst_db"])
    assert "gain_db =" in stdout


def test_no_upper_crossing_fails(tmp_path):
    rows = [" frequency sdd21_db sdd11_db"]
    rows += [f" {f:.8e} {sdd21(f) + 10 * math.log10(1 + (f / 50e9) ** 2):.8e} -2.0e+01" for f in FREQUENCIES]
    write_ac(tmp_path, rows=rows)
    code, stdout, stderr = run_measure("ac", tmp_path)
    assert_undecided(code, stdout, stderr, ["upper_edge_hz"])
    assert "lower_edge_hz =" in stdout


def test_sweep_short_of_its_windows_fails(tmp_path):
    rows = [" frequency sdd21_db sdd11_db"]
    rows += [f" {f:.8e} {sdd21(f):.8e} -2.0e+01" for f in FREQUENCIES if 2e6 < f < 1e12]
    write_ac(tmp_path, rows=rows)
    assert_undecided(*run_measure("ac", tmp_path), ["s11_worst_db", "peaking_db", "lower_edge_hz"])


# ----------------------------------------------------------------------------
# Written device voltage runs
# ----------------------------------------------------------------------------

STRESS_RUNS  = list(measure.STRESS_RUNS)
STARTUP_RUNS = list(measure.STARTUP_RUNS)
REST_V       = {"vce": 1.0, "vgs": 0.5, "vds": 0.5}
POINTS       = 3

BREAKDOWN_LIMIT = 1.6
RATING_V = {rating.kind: rating.vgs_v for rating in ratings.MOS_RATINGS.values()}


# End of each start-up run, so that its judged times lie inside
RUN_END_S = {"fast": 41e-6, "slow": 10.041e-3}


def write_runs(folder, prefix, runs, columns, changes=None, extra=None):
    """Every run with each column at rest, but for changes {(run, column): [three values]}."""
    changes = changes or {}
    for run in runs:
        data = {name: changes.get((run, name), [REST_V[name[:3]]] * POINTS) for name in columns}
        data |= {name: [value] * POINTS for name, value in (extra or {}).items()}
        end = RUN_END_S.get(run, 2e-9)
        lines = [" time " + " ".join(data)]
        lines += [f" {end * index / (POINTS - 1):.8e} " + " ".join(f"{values[index]:.8e}" for values in data.values())
                  for index in range(POINTS)]
        (folder / f"{prefix}_{run}.txt").write_text("\n".join(lines) + "\n")


def write_stress(folder, changes=None, columns=("vce_xq1", "vce_xq2")):
    write_runs(folder, "stress", STRESS_RUNS, columns, changes)


def mos_columns(kind):
    return ("vce_xq1", f"vgs_{kind}_xm1", f"vds_{kind}_xm1", f"vgs_{kind}_xm2", f"vds_{kind}_xm2")


# ----------------------------------------------------------------------------
# VCE
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("vce_xq1", "vce_xq2"), ("vce_xq2", "vce_xq1")])
def test_vce_max_takes_the_larger_device(tmp_path, order):
    write_stress(tmp_path, {("op1", "vce_xq2"): [1.3] * 3, ("tran1", "vce_xq2"): [1.3, 1.41, 1.3],
                            ("tran2", "vce_xq1"): [0.0, 1.52, 1.2], ("tran4", "vce_xq2"): [0.0, 1.1, 1.3]}, order)
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["vce_max_v"] == pytest.approx(1.52)
    assert "largest VCE is on xq1 in the 1 nF power-up run" in stdout


@pytest.mark.parametrize("run", STRESS_RUNS)
def test_vce_max_is_found_in_every_run(tmp_path, run):
    write_stress(tmp_path, {(run, "vce_xq2"): [1.0, 1.0, 1.61]})
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["vce_max_v"] == pytest.approx(1.61)
    assert f"largest VCE is on xq2 in the {measure.STRESS_RUNS[run]} run" in stdout


@pytest.mark.parametrize("peak", [1.601, 1.599])
def test_vce_on_either_side_of_the_limit(tmp_path, peak):
    write_stress(tmp_path, {("tran3", "vce_xq1"): [0.0, peak, 1.2]})
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    found = figures(stdout)["vce_max_v"]
    assert found == pytest.approx(peak)
    assert (found > BREAKDOWN_LIMIT) == (peak > BREAKDOWN_LIMIT)


def test_vce_is_judged_signed(tmp_path):
    write_stress(tmp_path, {("tran2", "vce_xq1"): [0.0, -1.7, 1.2]})
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["vce_max_v"] == pytest.approx(1.2)


# ----------------------------------------------------------------------------
# MOS voltages
# ----------------------------------------------------------------------------

def test_every_mos_kind_of_the_ratings_is_read():
    assert set(measure.MOS_KINDS) == set(RATING_V)


@pytest.mark.parametrize("kind", sorted(RATING_V))
@pytest.mark.parametrize("quantity", ["vgs", "vds"])
@pytest.mark.parametrize("step, sign", [(0.001, 1), (-0.001, 1), (0.001, -1), (-0.001, -1)],
                         ids=["past", "inside", "past-negative", "inside-negative"])
def test_mos_voltage_on_either_side_of_its_rating(tmp_path, kind, quantity, step, sign):
    peak = RATING_V[kind] + step
    write_stress(tmp_path, {("tran2", f"{quantity}_{kind}_xm2"): [0.0, sign * peak, 0.3]}, mos_columns(kind))
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    found = figures(stdout)
    assert found[f"{quantity}_{kind}_max_v"] == pytest.approx(peak)
    assert (found[f"{quantity}_{kind}_max_v"] > RATING_V[kind]) == (step > 0)
    other = "vds" if quantity == "vgs" else "vgs"
    assert found[f"{other}_{kind}_max_v"] == pytest.approx(REST_V[other])


@pytest.mark.parametrize("quantity", ["vgs", "vds"])
@pytest.mark.parametrize("first, second", [(-2.4, 2.2), (2.2, -2.4), (2.4, -2.2), (-2.2, 2.4)])
def test_mos_voltage_takes_the_larger_magnitude(tmp_path, quantity, first, second):
    write_stress(tmp_path, {("tran1", f"{quantity}_hv_pmos_xm1"): [0.0, first, 0.3],
                            ("tran4", f"{quantity}_hv_pmos_xm2"): [0.0, second, 0.3]}, mos_columns("hv_pmos"))
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)[f"{quantity}_hv_pmos_max_v"] == pytest.approx(2.4)


def test_each_mos_kind_gives_its_own_figures(tmp_path):
    columns = ("vce_xq1", "vgs_hv_nmos_xm1", "vds_hv_nmos_xm1", "vgs_lv_pmos_xm2", "vds_lv_pmos_xm2")
    write_stress(tmp_path, {("tran3", "vgs_hv_nmos_xm1"): [0.0, 2.9, 0.3],
                            ("tran2", "vds_lv_pmos_xm2"): [0.0, -1.2, 0.3]}, columns)
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout) == pytest.approx({"vce_max_v": 1.0, "vgs_hv_nmos_max_v": 2.9, "vds_hv_nmos_max_v": 0.5,
                                             "vgs_lv_pmos_max_v": 0.5, "vds_lv_pmos_max_v": 1.2})


# ----------------------------------------------------------------------------
# Start-up runs
# ----------------------------------------------------------------------------

# The six currents of the stand-in at their prediction, so that bias_ok is 1
STARTUP_CURRENTS = {"ie_q3": 2.5e-4, "ie_q4": 2.5e-4, "ic_q3": 2.49e-4, "ic_q4": 2.49e-4, "ic_qa": 1.0e-5,
                    "supply": 1.018e-3}


@pytest.fixture
def standin_prediction(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("LYNKOR_PREDICTION", str(CASES / "startup_prediction.inc"))


def write_startup(folder, changes=None, columns=mos_columns("hv_nmos")):
    write_runs(folder, "startup", STARTUP_RUNS, columns, changes, extra=STARTUP_CURRENTS)


@pytest.mark.parametrize("run", STARTUP_RUNS)
def test_startup_voltages_are_found_in_both_runs(standin_prediction, tmp_path, run):
    write_startup(tmp_path, {(run, "vce_xq1"): [0.0, 1.61, 1.2], (run, "vgs_hv_nmos_xm2"): [0.0, -3.31, 0.3],
                             (run, "vds_hv_nmos_xm1"): [0.0, 3.29, 0.3]})
    code, stdout, stderr = run_measure("startup", tmp_path)
    assert code == 0, stderr
    assert figures(stdout) == pytest.approx({"bias_ok": 1, "vce_max_v": 1.61, "vgs_hv_nmos_max_v": 3.31,
                                             "vds_hv_nmos_max_v": 3.29})
    assert f"largest VCE is on xq1 in the {run} run" in stdout


def test_startup_without_voltages_keeps_bias_ok(standin_prediction, tmp_path):
    write_runs(tmp_path, "startup", STARTUP_RUNS, (), extra=STARTUP_CURRENTS)
    code, stdout, stderr = run_measure("startup", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v"])
    assert figures(stdout)["bias_ok"] == 1


@pytest.mark.parametrize("run", STARTUP_RUNS)
def test_missing_startup_voltage_run_fails(standin_prediction, tmp_path, run):
    write_startup(tmp_path)
    (tmp_path / f"startup_{run}.txt").unlink()
    assert_undecided(*run_measure("startup", tmp_path), ["vce_max_v", "bias_ok"])


# ----------------------------------------------------------------------------
# Device voltage data that can't be read
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("run", STRESS_RUNS)
def test_missing_stress_file_fails(tmp_path, run):
    write_stress(tmp_path, columns=mos_columns("hv_nmos"))
    (tmp_path / f"stress_{run}.txt").unlink()
    assert_undecided(*run_measure("stress", tmp_path), ["vce_max_v"])


@pytest.mark.parametrize("name", ["vce_xq1", "vgs_hv_nmos_xm1", "vds_hv_nmos_xm2"])
def test_garbled_stress_value_fails(tmp_path, name):
    write_stress(tmp_path, columns=mos_columns("hv_nmos"))
    path = tmp_path / "stress_tran3.txt"
    lines = path.read_text().splitlines()
    index = lines[0].split().index(name)
    words = lines[2].split()
    words[index] = "1.2e+0x"
    lines[2] = " " + " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v", "vgs_hv_nmos_max_v", "vds_hv_nmos_max_v"])


def test_garbled_stress_file_fails(tmp_path):
    write_stress(tmp_path)
    (tmp_path / "stress_tran1.txt").write_text(" time vce_xq1 vce_xq2\n 0.0 1.0 1.0\n 1e-9 **** 1.0\n")
    assert_undecided(*run_measure("stress", tmp_path), ["vce_max_v"])


def test_device_missing_from_one_run_fails(tmp_path):
    write_stress(tmp_path)
    (tmp_path / "stress_op1.txt").write_text(" time vce_xq1\n 0.0 1.0\n")
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v"])
    assert "vce_xq2" in stderr


@pytest.mark.parametrize("name", ["vgs_hv_nmos_xm2", "vds_hv_nmos_xm1"])
def test_mos_vector_missing_from_one_run_fails(tmp_path, name):
    columns = mos_columns("hv_nmos")
    write_stress(tmp_path, columns=columns)
    write_runs(tmp_path, "stress", ["tran4"], [column for column in columns if column != name])
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v", "vgs_hv_nmos_max_v", "vds_hv_nmos_max_v"])
    assert name in stderr


def test_mos_kind_without_its_vds_columns_fails(tmp_path):
    write_stress(tmp_path, columns=("vce_xq1", "vgs_hv_nmos_xm1", "vgs_hv_nmos_xm2"))
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v", "vgs_hv_nmos_max_v"])
    assert "vds_hv_nmos_" in stderr


@pytest.mark.parametrize("name", ["vgs_mv_nmos_xm1", "vds_hv_nmos_"])
def test_mos_column_without_kind_and_device_fails(tmp_path, name):
    write_stress(tmp_path, columns=("vce_xq1", name))
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v"])
    assert name in stderr


def test_stress_file_without_devices_fails(tmp_path):
    write_stress(tmp_path)
    (tmp_path / "stress_op1.txt").write_text(" time outp\n 0.0 1.0\n")
    assert_undecided(*run_measure("stress", tmp_path), ["vce_max_v"])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, str(BENCH / "measure.py"), "ac"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
