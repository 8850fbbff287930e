"""nyarc_ctrl testbench and the power parser"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import logic_power  # noqa: E402

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.828229e-04 1.130473e-05 9.299992e-08 1.942206e-04  71.0%
Combinational        1.441374e-05 1.592782e-05 9.319939e-08 3.043476e-05  11.1%
Clock                3.335903e-05 1.555162e-05 2.304144e-09 4.891295e-05  17.9%
------------------------------------------------------------------------
Total                2.305957e-04 4.278416e-05 1.885036e-07 4.800000e-05 100.0%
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
    print("parsing a report of 48 uW")
    assert logic_power.total_power(REPORT) == pytest.approx(48e-6)
    assert logic_power.current_ua(REPORT) == pytest.approx(40.0)


def test_power_rejects_garbled_report():
    print("parsing reports without a usable Total row")
    with pytest.raises(ValueError, match="no Total row"):
        logic_power.total_power("Group Internal\nSequential 1e-4 1e-5 1e-8 1e-4\n")
    with pytest.raises(ValueError, match="no power figure"):
        logic_power.total_power(REPORT.replace("4.800000e-05", "nan-ish"))
    with pytest.raises(ValueError, match="short"):
        logic_power.total_power("Total 1e-4\n")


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
    assert output.read_text().strip() == "logic_current_ua = 40.00"
