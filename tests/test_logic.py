"""nyarc_ctrl testbench and the power parser"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "benches"))

import logic_power  # noqa: E402
import osc_window  # noqa: E402

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.828229e-04 1.130473e-05 9.299992e-08 1.942206e-04  71.0%
Combinational        1.441374e-05 1.592782e-05 9.319939e-08 3.043476e-05  11.1%
Clock                3.335903e-05 1.555162e-05 2.304144e-09 4.891295e-05  17.9%
------------------------------------------------------------------------
Total                2.305957e-04 4.278416e-05 1.885036e-07 4.800000e-05 100.0%
Net clk
 Pin capacitance: 0.01310-0.01730
 Wire capacitance: 0.00770-0.00770
 Total capacitance: 0.02080-0.02500
 Number of drivers: 1
"""


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed, so the logic testbench can't run")


def test_testbench_passes(tmp_path):
    require("iverilog")
    require("vvp")
    image = tmp_path / "tb.vvp"
    print("compiling tests/logic/tb_nyarc_ctrl.sv with Icarus")
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "tests/logic/tb_nyarc_ctrl.sv"), str(ROOT / "rtl/nyarc_ctrl.sv")],
        check=True,
    )
    print("running the testbench")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout
    assert "ALL CHECKS PASSED" in run.stdout


def test_power_known_report():
    print("parsing a report of 48 uW in the cells and 25 fF on clk")
    assert logic_power.total_power(REPORT) == pytest.approx(48e-6)
    assert logic_power.clock_capacitance(REPORT) == pytest.approx(25e-15)
    assert logic_power.clock_net_power(REPORT) == pytest.approx(25e-15 * 1.2 ** 2 * 256e6)
    assert logic_power.current_ua(REPORT) == pytest.approx(40.0 + 7.68)


def test_power_rejects_garbled_report():
    print("parsing reports without a usable Total row")
    with pytest.raises(ValueError, match="no Total row"):
        logic_power.total_power("Group Internal\nSequential 1e-4 1e-5 1e-8 1e-4\n")
    with pytest.raises(ValueError, match="no power figure"):
        logic_power.total_power(REPORT.replace("4.800000e-05", "nan-ish"))
    with pytest.raises(ValueError, match="short"):
        logic_power.total_power("Total 1e-4\n")
    with pytest.raises(ValueError, match="Total capacitance of the clk net"):
        logic_power.current_ua(REPORT.split("Net clk")[0])
    with pytest.raises(ValueError, match="not a number"):
        logic_power.clock_capacitance(REPORT.replace("0.02080-0.02500", "0.0208-n/a"))


def test_power_missing_report(tmp_path):
    print("running the parser on a missing report")
    run = subprocess.run(
        [sys.executable, str(ROOT / "design/logic_power.py"),
         str(tmp_path / "absent.rpt"), str(tmp_path / "power.txt")],
        capture_output=True, text=True,
    )
    assert run.returncode != 0
    assert "cannot read the power report" in run.stderr
    assert not (tmp_path / "power.txt").exists()


def test_power_writes_figure(tmp_path):
    report = tmp_path / "power.rpt"
    report.write_text(REPORT)
    output = tmp_path / "power.txt"
    print("writing power.txt from a known report")
    subprocess.run([sys.executable, str(ROOT / "design/logic_power.py"), str(report), str(output)],
                   check=True)
    assert output.read_text().split("\n")[-2] == "logic_current_ua = 47.68"


RTL_BOUNDS = """  localparam int WINDOW_PERIODS = 64;
  localparam int TOTAL_MIN      = 5632;
  localparam int TOTAL_MAX      = 11776;
"""

OSC_LOG = """period_ns = 610.2
period_clocks = 156.211
latch_pulse_ns = 4.67
step_d0_clocks = 0.252
step_d1_clocks = 0.543
"""


def test_window_margin_known_answer():
    print("window of REF at 610.2 ns with dither steps 0.252 and 0.543 clocks")
    bounds = osc_window.logic_bounds(RTL_BOUNDS)
    assert bounds == {"WINDOW_PERIODS": 64, "TOTAL_MIN": 5632, "TOTAL_MAX": 11776}
    clocks = osc_window.window_clocks(610.2, 0.252, 0.543, 64)
    assert clocks == pytest.approx(64 * (610.2 / 3.90625 + 0.3975))
    assert osc_window.margin_pct(clocks, 5632, 11776) == pytest.approx((11776 - clocks) / clocks * 100)
    assert osc_window.margin_pct(7000.0, 5632, 11776) == pytest.approx(1368 / 70)
    assert osc_window.margin_pct(12000.0, 5632, 11776) < 0


def test_window_bounds_follow_the_rtl():
    print("reading the bounds from rtl/nyarc_ctrl.sv")
    bounds = osc_window.logic_bounds((ROOT / "rtl/nyarc_ctrl.sv").read_text())
    assert bounds["WINDOW_PERIODS"] == 64
    assert 0 < bounds["TOTAL_MIN"] < 64 * 109 < 64 * 157 < bounds["TOTAL_MAX"] < 16384


def test_window_bounds_reject_garbled_rtl():
    print("reading RTL with a garbled, a missing and a doubled bound")
    with pytest.raises(osc_window.WindowError, match="not a whole number"):
        osc_window.logic_bounds(RTL_BOUNDS.replace("11776", "11_776 + SLACK"))
    with pytest.raises(osc_window.WindowError, match="no localparam line for TOTAL_MIN"):
        osc_window.logic_bounds(RTL_BOUNDS.replace("TOTAL_MIN ", "TOTAL_LOW "))
    with pytest.raises(osc_window.WindowError, match="set twice"):
        osc_window.logic_bounds(RTL_BOUNDS + "  localparam int TOTAL_MAX = 12288;\n")
    with pytest.raises(osc_window.WindowError, match="not below"):
        osc_window.logic_bounds(RTL_BOUNDS.replace("5632", "12000"))


def run_window(folder, rtl):
    return subprocess.run([sys.executable, str(ROOT / "benches/osc_window.py"), str(rtl)],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_window_script_prints_margin(tmp_path):
    (tmp_path / "run.log").write_text(OSC_LOG)
    rtl = tmp_path / "nyarc_ctrl.sv"
    rtl.write_text(RTL_BOUNDS)
    print("running osc_window.py on a known log")
    run = run_window(tmp_path, rtl)
    assert run.returncode == 0, run.stderr
    clocks = 64 * (610.2 / 3.90625 + 0.3975)
    assert f"window_margin_pct = {(11776 - clocks) / clocks * 100:.3f}" in run.stdout


def test_window_script_fails_without_bounds(tmp_path):
    (tmp_path / "run.log").write_text(OSC_LOG)
    rtl = tmp_path / "nyarc_ctrl.sv"
    rtl.write_text(RTL_BOUNDS.replace("  localparam int TOTAL_MAX      = 11776;\n", ""))
    print("running osc_window.py on RTL without TOTAL_MAX, and without an RTL file")
    run = run_window(tmp_path, rtl)
    assert run.returncode != 0
    assert "TOTAL_MAX" in run.stderr
    assert "window_margin_pct" not in run.stdout
    run = run_window(tmp_path, tmp_path / "absent.sv")
    assert run.returncode != 0
    assert "cannot read the logic's RTL" in run.stderr


def test_window_script_fails_without_period(tmp_path):
    (tmp_path / "run.log").write_text(OSC_LOG.replace("period_ns = 610.2\n", ""))
    rtl = tmp_path / "nyarc_ctrl.sv"
    rtl.write_text(RTL_BOUNDS)
    print("running osc_window.py on a log without period_ns")
    run = run_window(tmp_path, rtl)
    assert run.returncode != 0
    assert "period_ns" in run.stderr
