# ----------------------------------------------------------------------------
# test_measure.py   measure.py on written data files
# ----------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from bench_support import BENCH, ROOT, run_measure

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
# stress figure
# ----------------------------------------------------------------------------

def write_stress(folder, op, step, powerup, order=("vce_xq1", "vce_xq2")):
    """Each run as {device column: [values]}; columns are written in the given order."""
    for run, data in (("op1", op), ("tran1", step), ("tran2", powerup)):
        count = len(next(iter(data.values())))
        lines = [" time " + " ".join(order)]
        lines += [f" {index * 1e-9:.8e} " + " ".join(f"{data[name][index]:.8e}" for name in order) for index in range(count)]
        (folder / f"stress_{run}.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [("vce_xq1", "vce_xq2"), ("vce_xq2", "vce_xq1")])
def test_vce_max_takes_the_larger_device(tmp_path, order):
    write_stress(tmp_path, {"vce_xq1": [1.2], "vce_xq2": [1.3]},
                 {"vce_xq1": [1.2, 1.25, 1.2], "vce_xq2": [1.3, 1.41, 1.3]},
                 {"vce_xq1": [0.0, 1.52, 1.2], "vce_xq2": [0.0, 1.1, 1.3]}, order)
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["vce_max_v"] == pytest.approx(1.52)
    assert "xq1 in the power-up run" in stdout


@pytest.mark.parametrize("run", ["op", "step", "powerup"])
def test_vce_max_is_found_in_every_run(tmp_path, run):
    data = {"op": {"vce_xq1": [1.0], "vce_xq2": [1.0]},
            "step": {"vce_xq1": [1.0, 1.0], "vce_xq2": [1.0, 1.0]},
            "powerup": {"vce_xq1": [0.0, 1.0], "vce_xq2": [0.0, 1.0]}}
    data[run]["vce_xq2"][-1] = 1.61
    write_stress(tmp_path, data["op"], data["step"], data["powerup"])
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["vce_max_v"] == pytest.approx(1.61)


def test_missing_stress_file_fails(tmp_path):
    write_stress(tmp_path, {"vce_xq1": [1.0]}, {"vce_xq1": [1.0]}, {"vce_xq1": [1.0]}, ("vce_xq1",))
    (tmp_path / "stress_tran2.txt").unlink()
    assert_undecided(*run_measure("stress", tmp_path), ["vce_max_v"])


def test_garbled_stress_file_fails(tmp_path):
    write_stress(tmp_path, {"vce_xq1": [1.0]}, {"vce_xq1": [1.0, 1.1]}, {"vce_xq1": [1.0]}, ("vce_xq1",))
    (tmp_path / "stress_tran1.txt").write_text(" time vce_xq1\n 0.0 1.0\n 1e-9 ****\n")
    assert_undecided(*run_measure("stress", tmp_path), ["vce_max_v"])


def test_device_missing_from_one_run_fails(tmp_path):
    write_stress(tmp_path, {"vce_xq1": [1.0], "vce_xq2": [1.0]}, {"vce_xq1": [1.0], "vce_xq2": [1.0]},
                 {"vce_xq1": [1.0], "vce_xq2": [1.0]})
    (tmp_path / "stress_op1.txt").write_text(" time vce_xq1\n 0.0 1.0\n")
    code, stdout, stderr = run_measure("stress", tmp_path)
    assert_undecided(code, stdout, stderr, ["vce_max_v"])
    assert "vce_xq2" in stderr


def test_stress_file_without_devices_fails(tmp_path):
    write_stress(tmp_path, {"vce_xq1": [1.0]}, {"vce_xq1": [1.0]}, {"vce_xq1": [1.0]}, ("vce_xq1",))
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
