# ----------------------------------------------------------------------------
# test_ngspice.py   tests of the ngspice runner
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from bench_support import BENCH, CASES, ngspice

KIT_INIT = Path(ngspice.PDK_ROOT, ngspice.KIT, "libs.tech/ngspice/.spiceinit")

# ----------------------------------------------------------------------------
# Runs that pass
# ----------------------------------------------------------------------------

def test_rppd_deck_runs_under_the_machine_environment(tmp_path, monkeypatch):
    # The machine sets PDK to another kit, so the runner has to put its own in.
    monkeypatch.setenv("PDK", "sky130A")
    figures = ngspice.run((CASES / "rppd_divider.sp").read_text(), tmp_path, figures=["r_rppd"], timeout=120)
    assert 1.0e3 < figures["r_rppd"] < 10e3
    assert (tmp_path / ".spiceinit").read_text().startswith(KIT_INIT.read_text())


def test_compose_order(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt readout_amp INP INN OUTP OUTN VCC VSS\n.ends\n")
    lines = ngspice.compose(BENCH / "op.sp", netlist, vdd=1.8, temp=-40).split("\n")
    assert lines[0] == "* readout_amp operating-point bench"
    assert lines[1:6] == ngspice.model_lines()
    assert "mos_tt" in lines[1] and "hbt_typ" in lines[3]
    assert lines[6:9] == [".param vdd=1.8", ".temp -40", f'.include "{netlist.resolve()}"']
    body = [line.strip() for line in lines[9:]]
    assert body.index("XDUT  INP  INN  OUTP  OUTN  VCC  VSS  readout_amp") < body.index(".end")


def test_compose_reads_includes_of_the_bench_folder_in_line(tmp_path):
    (tmp_path / "probes.inc").write_text("let first = v(a)\n.include inner.inc\n")
    (tmp_path / "inner.inc").write_text("let second = v(b)\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.control\nop\n  .include probes.inc\n.include elsewhere.inc\n.endc\n.end\n")
    lines = ngspice.compose(bench, tmp_path / "cell.spice").split("\n")
    body = lines[lines.index(".control"):]
    assert body == [".control", "op", "let first = v(a)", "let second = v(b)", ".include elsewhere.inc", ".endc", ".end"]


def test_compose_refuses_an_include_loop(tmp_path):
    (tmp_path / "probes.inc").write_text(".include probes.inc\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n.include probes.inc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="includes itself"):
        ngspice.compose(bench, tmp_path / "cell.spice")


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def test_failed_measure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.run((CASES / "failing_measure.sp").read_text(), tmp_path, timeout=60)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="r_missing"):
        ngspice.run((CASES / "rppd_divider.sp").read_text(), tmp_path, figures=["r_missing"], timeout=120)


def test_unknown_model_fails(tmp_path):
    deck = "* unknown model\nVIN IN 0 1\nXR1 IN 0 0 nokit_resistor w=1u l=1u\n.op\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, timeout=60)


def test_failing_post_step_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="post step"):
        ngspice.run((CASES / "rppd_divider.sp").read_text(), tmp_path, post="exit 3", timeout=120)


def test_time_out_fails(tmp_path):
    deck = "* long run\nVIN IN 0 sin(0 1 1g)\nRONE IN OUT 1k\nCONE OUT 0 1p\n.control\ntran 1f 1m\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="timed out"):
        ngspice.run(deck, tmp_path, timeout=2)


def test_error_lines_are_found():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Error: measure  f_deep  when(WHEN) : out of interval",
        " .meas ac f_deep when vdb(out)=-100 failed!",
        "Error: no such vector nothing",
        "Could not find a valid modelname",
        "ERROR, library file cornerMOShv.lib not found",
    ])
    assert len(ngspice.error_lines(log)) == 5
    assert ngspice.error_lines("power_mw = 1.9\nerror = 0.1\nNote: Dynamic gmin stepping completed") == []


def test_figures_are_parsed():
    figures = ngspice.figures_of("power_mw = 1.932682e+00\ng_10k               =  -1.711150e-02\nNo. of Data Rows : 1")
    assert figures == {"power_mw": 1.932682, "g_10k": -1.71115e-2}


@pytest.mark.parametrize("process, section", [("typ", "mos_tt"), ("wcs", "mos_ss"), ("bcs", "mos_ff")])
def test_runner_takes_the_process_corner(tmp_path, process, section):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty cell\n")
    code = ngspice.main([str(CASES / "rppd_divider.sp"), "--netlist", str(netlist), "--folder", str(tmp_path / "run"),
                         "--process", process, "--figure", "r_rppd"])
    assert code == 0
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert f".lib cornerMOShv.lib {section}" in lines
