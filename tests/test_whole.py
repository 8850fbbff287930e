"""The whole-circuit deck runner: the deck it writes for each try"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core_run  # noqa: E402
import whole  # noqa: E402

CORNER = SimpleNamespace(header=Path("/run/header.spice"), netlist=Path("/run/cells.spice"))


@pytest.fixture
def environment(monkeypatch):
    for key, value in (("VDD", "1.08"), ("VDDA", "3.0"), ("VCM", "0.55"), ("VIN", "-0.04")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)


def test_convert_deck_first_try(environment):
    text = whole.deck("convert", CORNER, 2)
    lines = text.split("\n")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.split()[:1] == [".include"] for line in lines[3:])
    assert "$ROOT" not in text and f"{whole.ROOT}/build/cosim/nyarc_cosim.so" in text
    assert [line for line in lines if line.startswith("tran ")] == ["tran 0.1n 70u 0 2n"]
    # signoff's parameters come after the deck's own, so they win
    assert lines.index(".param vin=-0.04") > lines.index(".param vin=0 tsign=0 tsteps=0 tlater=0 tswitch=1")
    assert ".param vdda=3.0" in lines and ".param vcm=0.55" in lines
    assert text.rstrip().endswith(".end")


def test_convert_deck_rerun_has_a_1ns_step(environment):
    lines = whole.deck("convert", CORNER, 1).split("\n")
    assert [line for line in lines if line.startswith("tran ")] == ["tran 0.1n 70u 0 1n"]


def test_acquire_deck_stops_after_as_many_ref_periods(environment):
    stops = {}
    for name in ("slow_cold", "typ", "fast_hot"):
        corner = SimpleNamespace(name=name, header=CORNER.header, netlist=CORNER.netlist)
        lines = whole.deck("acquire", corner, 2).split("\n")
        stops[name] = [line for line in lines if line.startswith("tran ")]
    assert stops == {"slow_cold": ["tran 0.1n 14u 0 2n"], "typ": ["tran 0.1n 11.88u 0 2n"], "fast_hot": ["tran 0.1n 9.97u 0 2n"]}
    corner = SimpleNamespace(name="typ", header=CORNER.header, netlist=CORNER.netlist)
    assert [line for line in whole.deck("acquire", corner, 1).split("\n") if line.startswith("tran ")] == ["tran 0.1n 11.88u 0 1n"]
    with pytest.raises(core_run.RunError, match="in microseconds"):
        whole.scaled_stop("tran 0.1n 14000n 0 2n", corner, "slow_cold")


@pytest.mark.parametrize("deck, message", [
    ("title\n.control\ntran 1n 1u 0 2n\ntran 1n 2u 0 1n\n.endc\n", "every transient"),
    ("title\n.control\nprint v(a)\n.endc\n", "every transient"),
    ("title\n.include nowhere.inc\n", "no file nowhere.inc"),
])
def test_deck_that_cannot_be_written(tmp_path, monkeypatch, environment, deck, message):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/broken.sp").write_text(deck)
    monkeypatch.setattr(whole, "ROOT", tmp_path)
    with pytest.raises(core_run.RunError, match=message):
        whole.deck("broken", CORNER, 2)


def test_stopped_transient_is_rerun_at_1ns(tmp_path, monkeypatch):
    """The first try's log shows a stop, so the rerun's deck has a 1 ns step and its label and log come back."""
    corner = SimpleNamespace(folder=tmp_path)
    logs = iter(["doAnalyses: TRAN:  Timestep too small; time = 4.7e-05\nsimulated_us = 47\n", "simulated_us = 59\ncode = 4090\n"])

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write(next(logs))
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(core_run.subprocess, "run", fake_ngspice)
    label, rerun, text = core_run.run_with_rerun(corner, "convert", lambda label, step_ns: f"{label} {step_ns}n\n")
    assert (label, rerun, text) == ("convert_rerun", True, "simulated_us = 59\ncode = 4090\n")
    assert core_run.RERUNS[-1] == "convert"
    assert (tmp_path / "convert_rerun.sp").read_text() == "convert_rerun 1n\n"


def test_second_stop_fails(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path)

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("tran simulation(s) aborted\n")
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(core_run.subprocess, "run", fake_ngspice)
    with pytest.raises(core_run.RunError, match="and in its rerun"):
        core_run.run_with_rerun(corner, "convert", lambda label, step_ns: "")


def test_startup_deck_steps_both_transients(environment):
    lines = whole.deck("startup", CORNER, 1).split("\n")
    transients = [line for line in lines if line.startswith("tran ")]
    assert len(transients) == 2 and all(line.endswith(" 1n") for line in transients)


def test_stop_at_the_operating_point_is_rerun(tmp_path, monkeypatch):
    """A first try that stops before its first time point prints no simulated time and is still rerun."""
    corner = SimpleNamespace(folder=tmp_path)
    logs = iter(["doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\n"
                 "Error: RHS \"time[length(time) - 1] * 1e6\" invalid\n",
                 "simulated_us = 14\ncode = 4090\n"])

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write(next(logs))
        return SimpleNamespace(returncode=0)

    monkeypatch.setattr(core_run.subprocess, "run", fake_ngspice)
    before = dict(core_run.CPU)
    label, rerun, _ = core_run.run_with_rerun(corner, "acquire", lambda label, step_ns: f"{label} {step_ns}n\n")
    assert (label, rerun) == ("acquire_rerun", True)
    assert core_run.CPU["simulated_us"] - before["simulated_us"] == pytest.approx(14.0)


def test_finished_run_without_simulated_time_fails(tmp_path, monkeypatch):
    corner = SimpleNamespace(folder=tmp_path)
    monkeypatch.setattr(core_run.subprocess, "run",
                        lambda command, cwd, stdout, stderr: stdout.write("code = 4090\n") and SimpleNamespace(returncode=0))
    with pytest.raises(core_run.measure.MeasureError, match="no simulated time"):
        core_run.run_with_rerun(corner, "acquire", lambda label, step_ns: "")
