# CPU units tests

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_units  # noqa: E402
from cpu_units import UnitsError  # noqa: E402

FAKE = ROOT / "tests" / "cases" / "fake_reference"
GOOD = ("ring_period         =  5.847254e-10 targ=  1.185222e-08 trig=  1.126750e-08\n"
        "cml_period          =  8.347037e-11 targ=  1.686426e-09 trig=  1.602956e-09\n")


def fake_kit(tmp_path):
    kit = tmp_path / "kit"
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    osdi.mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerHBT.lib"):
        (models / name).write_text("* stand-in\n")
    for name in cpu_units.OSDI:
        (osdi / f"{name}.osdi").write_text("")
    return kit


# Scale

def test_scale_known_answer():
    units, spread = cpu_units.scale(20.0, 30.0)
    assert units == pytest.approx(cpu_units.REFERENCE_UNITS / 25.0, abs=0, rel=1e-12)
    assert spread == pytest.approx(0.4, abs=0, rel=1e-12)


def test_scale_spread_sign_follows_order():
    assert cpu_units.scale(30.0, 20.0)[1] == pytest.approx(-0.4, abs=0, rel=1e-12)
    assert cpu_units.scale(30.0, 20.0)[0] == pytest.approx(cpu_units.scale(20.0, 30.0)[0], abs=0, rel=1e-12)


@pytest.mark.parametrize("before, after", [(0.0, 20.0), (20.0, -1.0), (float("nan"), 20.0), (None, 20.0)])
def test_scale_needs_two_positive_times(before, after):
    with pytest.raises(UnitsError, match="not a positive time"):
        cpu_units.scale(before, after)


def test_summary_total_is_raw_times_scale():
    total, lines = cpu_units.summary(1000.0, 300.0, 20.0, 30.0)
    assert total == pytest.approx(1000.0 * cpu_units.REFERENCE_UNITS / 25.0, abs=0, rel=1e-12)
    assert "+40.0%" in lines[0]
    assert f"{total:.0f} units" in lines[1]


def test_reference_machine_reads_one_unit_a_second():
    seconds = cpu_units.REFERENCE_UNITS
    total, _ = cpu_units.summary(7907.0, 1799.0, seconds, seconds)
    assert total == pytest.approx(7907.0, abs=0, rel=1e-12)


# Reference job output

def test_good_output_gives_both_periods():
    found = cpu_units.check_output(GOOD, "copy 0")
    assert found["ring_period"] == pytest.approx(5.847254e-10, abs=0, rel=1e-9)
    assert found["cml_period"] == pytest.approx(8.347037e-11, abs=0, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (GOOD.splitlines()[1], "no ring_period"),
    (GOOD.replace("5.847254e-10", "1.169451e-09"), "outside"),
    (GOOD.replace("8.347037e-11", "4.173518e-11"), "outside"),
    (GOOD.replace("5.847254e-10", "nan(0x1)x"), "is 'nan"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("Error: incomplete or empty netlist\n" + GOOD, "ngspice failed"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(UnitsError, match=message):
        cpu_units.check_output(text, "copy 0")


def test_deck_holds_both_kit_devices():
    text = cpu_units.DECK.read_text()
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text and "npn13G2" in text
    assert "{kit}" in text


# Copies run at once

def test_fake_copies_each_get_a_time(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_REFERENCE_MODE", "good")
    cpu, wall = cpu_units.run_reference(tmp_path / "run", 3, fake_kit(tmp_path))
    assert len(cpu) == 3 and all(value > 0 for value in cpu)
    assert wall > 0
    deck = (tmp_path / "run" / "copy2" / "reference.sp").read_text()
    assert str(tmp_path / "kit") in deck and "{kit}" not in deck


def test_rounds_pool_every_copy(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_REFERENCE_MODE", "good")
    result = cpu_units.timing(tmp_path / "run", 2, fake_kit(tmp_path), rounds=3)
    assert result["rounds"] == 3
    assert len(result["cpu"]) == 6
    assert result["mean"] == pytest.approx(sum(result["cpu"]) / 6)
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["round0", "round1", "round2"]


def test_zero_rounds_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        cpu_units.main(["--rounds", "0", "reference", str(tmp_path / "run")])


@pytest.mark.parametrize("mode, message", [
    ("timestep", "Timestep too small"),
    ("no_ring", "no ring_period"),
    ("slow_ring", "outside"),
    ("exit1", "exit code 1"),
])
def test_fake_failures_fail(tmp_path, monkeypatch, mode, message):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_REFERENCE_MODE", mode)
    with pytest.raises(UnitsError, match=message):
        cpu_units.run_reference(tmp_path / "run", 2, fake_kit(tmp_path))


def test_missing_kit_file_fails(tmp_path):
    kit = fake_kit(tmp_path)
    (kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi").unlink()
    with pytest.raises(UnitsError, match="missing kit file"):
        cpu_units.run_reference(tmp_path / "run", 1, kit)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UnitsError, match="not on PATH"):
        cpu_units.run_reference(tmp_path / "run", 1, fake_kit(tmp_path))


def test_ci_fails_when_the_reference_job_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_REFERENCE_MODE", "exit1")
    status = cpu_units.main(["--copies", "1", "--kit", str(fake_kit(tmp_path)), "ci",
                             "--folder", str(tmp_path / "cpu"), "--", "true"])
    assert status == 1


# Longest chain

def sign_off_tree(tmp_path, durations, faults=120.0):
    out = tmp_path / "pll"
    out.mkdir()
    for (bench, corner), seconds in durations.items():
        folder = out / "spec" / bench / corner
        folder.mkdir(parents=True)
        command, logfile = folder / "command.log.cmd", folder / "command.log"
        command.write_text("cd . && true\n")
        logfile.write_text("done\n")
        os.utime(command, (1000.0, 1000.0))
        os.utime(logfile, (1000.0 + seconds, 1000.0 + seconds))
    checks = {} if faults is None else {"faults": {"seconds": faults}}
    (out / "report.json").write_text(json.dumps({"checks": checks}))
    return out / "report.json"


@pytest.mark.parametrize("durations", [
    {("loop", "tt"): 900.0, ("blocks", "slow"): 400.0},
    {("loop", "tt"): 400.0, ("blocks", "slow"): 900.0},
])
def test_longest_chain_takes_the_longest_run(tmp_path, durations):
    seconds, where, faults = cpu_units.longest_chain(sign_off_tree(tmp_path, durations))
    assert seconds == pytest.approx(900.0, abs=1e-3)
    assert where == "/".join(max(durations, key=durations.get))
    assert faults == 120.0


def test_longest_chain_needs_the_faults_check(tmp_path):
    with pytest.raises(UnitsError, match="no faults check"):
        cpu_units.longest_chain(sign_off_tree(tmp_path, {("loop", "tt"): 10.0}, faults=None))


def test_longest_chain_needs_each_log(tmp_path):
    report = sign_off_tree(tmp_path, {("loop", "tt"): 10.0})
    (report.parent / "spec" / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(UnitsError, match="no log beside it"):
        cpu_units.longest_chain(report)


def test_longest_chain_garbled_report_fails(tmp_path):
    report = sign_off_tree(tmp_path, {("loop", "tt"): 10.0})
    report.write_text("{not json")
    with pytest.raises(UnitsError, match="not JSON"):
        cpu_units.longest_chain(report)


def test_longest_chain_needs_runs(tmp_path):
    report = sign_off_tree(tmp_path, {})
    with pytest.raises(UnitsError, match="no bench runs"):
        cpu_units.longest_chain(report)
