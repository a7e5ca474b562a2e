# Loop bench tests

import os
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
sys.path.insert(0, str(ROOT / "scripts"))

import loop  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
PS = 1e-12
T_REF = 6.4 * NS


# Band pick

def test_band_pick_takes_the_nearest_above_or_below():
    freqs = [5.40e9 - 60e6 * band for band in range(16)]
    freqs[6], freqs[7] = 5.020e9, 4.970e9
    assert loop.pick_band(freqs) == 6
    freqs[6], freqs[7] = 5.030e9, 4.980e9
    assert loop.pick_band(freqs) == 7


def test_band_pick_in_reversed_order():
    freqs = [4.55e9 + 60e6 * band for band in range(16)]
    freqs[8], freqs[9] = 4.985e9, 5.021e9
    assert loop.pick_band(freqs) == 8
    freqs[8], freqs[9] = 4.975e9, 5.015e9
    assert loop.pick_band(freqs) == 9


def test_band_pick_fails_on_a_short_or_broken_table():
    with pytest.raises(BenchError, match="15 bands"):
        loop.pick_band([5e9] * 15)
    with pytest.raises(BenchError, match="positive"):
        loop.pick_band([5e9] * 15 + [float("nan")])


# Preset

def test_secant_preset_known_answer():
    kvco, vctrl = loop.secant_preset(0.60, 4.980e9, 0.70, 5.002e9, 1.2)
    assert kvco == pytest.approx(220e6, rel=1e-9)
    assert vctrl == pytest.approx(0.70 - 2e6 / 220e6, rel=1e-9)
    kvco, vctrl = loop.secant_preset(0.70, 5.002e9, 0.60, 4.980e9, 1.2)
    assert kvco == pytest.approx(220e6, rel=1e-9)
    assert vctrl == pytest.approx(0.70 - 2e6 / 220e6, rel=1e-9)


def test_secant_preset_fails_without_positive_kvco():
    with pytest.raises(BenchError, match="Kvco is -220"):
        loop.secant_preset(0.60, 5.002e9, 0.70, 4.980e9, 1.2)
    with pytest.raises(BenchError, match="Kvco is 0"):
        loop.secant_preset(0.60, 4.98e9, 0.70, 4.98e9, 1.2)
    with pytest.raises(BenchError, match="pump's range"):
        loop.secant_preset(0.60, 4.90e9, 0.70, 4.91e9, 1.2)


def test_second_voltage_steps_toward_the_target():
    assert loop.second_voltage(0.6, 4.98e9, 1.2) == pytest.approx(0.7)
    assert loop.second_voltage(0.6, 5.02e9, 1.2) == pytest.approx(0.5)
    assert loop.second_voltage(0.6, 5.0e9 + 2e6, 1.2) == pytest.approx(0.55)
    assert loop.second_voltage(0.6, 4.5e9, 1.2) == pytest.approx(1.0)


# Step alignment

def free_runs(shift=0.0):
    """Two free runs at 0.6 V and 0.5 V whose dividers start one tank period apart."""
    tank1 = 0.1 * NS + 0.1995 * NS * np.arange(100) + shift
    tank2 = 0.1 * NS + 0.2005 * NS * np.arange(100) + shift
    fb1 = tank1[20::32] + 0.05 * NS
    fb2 = tank2[19::32] + 0.05 * NS
    ref = 2.0 * NS + T_REF * np.arange(6)
    return (0.6, tank1, fb1, ref), (0.5, tank2, fb2, ref)


def test_step_alignment_known_answer():
    first, second = free_runs()
    t_fb, delay, pfd_on = loop.step_alignment(first, second, 0.52, 3 * NS, 100 * PS)
    assert t_fb == pytest.approx(3.9557 * NS, abs=1e-15)
    assert delay == pytest.approx(2.0557 * NS, abs=1e-15)
    assert pfd_on == pytest.approx(0.7557 * NS, abs=1e-15)

    # the runs in the other order, and one reference edge alone, give the same
    assert loop.step_alignment(second, first, 0.52, 3 * NS, 100 * PS) == pytest.approx(
        (t_fb, delay, pfd_on), abs=1e-15)
    alone = first[:3] + (first[3][-1:],)
    assert loop.step_alignment(alone, second, 0.52, 3 * NS, 100 * PS) == pytest.approx(
        (t_fb, delay, pfd_on), abs=1e-15)


def test_step_alignment_follows_the_nearer_run():
    first, second = free_runs()
    # nearer the first run, its divider count holds: tank edge 20 interpolated
    t_fb, _, _ = loop.step_alignment(first, second, 0.58, 3 * NS, 100 * PS)
    assert t_fb == pytest.approx(4.144 * NS, abs=1e-15)


def test_step_alignment_gives_the_intended_first_error():
    first, second = free_runs()
    for step in (100 * PS, -100 * PS, 30 * PS):
        t_fb, delay, _ = loop.step_alignment(first, second, 0.52, 3 * NS, step)
        delayed = first[3] + delay
        nearest = delayed[np.argmin(np.abs(delayed - t_fb))]
        assert (t_fb - nearest) == pytest.approx(-step, abs=1e-15)


def test_step_alignment_keeps_pfd_en_off_the_start():
    first, second = free_runs(shift=-3.5 * NS)
    t_fb, _, pfd_on = loop.step_alignment(first, second, 0.52, 0.0, 100 * PS)
    assert t_fb == pytest.approx(6.8653 * NS, abs=1e-15)
    assert pfd_on >= loop.PFD_ON_MIN


def test_step_alignment_fails_when_runs_do_not_pair():
    first, second = free_runs()
    shifted = (second[0], second[1] + 0.11 * NS, second[2], second[3])
    with pytest.raises(BenchError, match="do not pair up"):
        loop.step_alignment(first, shifted, 0.52, 3 * NS, 100 * PS)
    with pytest.raises(BenchError, match="no reference edge"):
        loop.step_alignment(first[:3] + (first[3][:0],), second, 0.52, 3 * NS, 100 * PS)
    with pytest.raises(BenchError, match="no feedback edge after"):
        loop.step_alignment(first, second, 0.52, 30 * NS, 100 * PS)


def test_step_check_sign_and_tolerance():
    assert loop.check_step(-96.0, 100 * PS) == -96.0
    assert loop.check_step(-33.0, 30 * PS) == -33.0
    for wrong in (96.0, -50.0, -200.0, -111.0, float("nan"), None):
        with pytest.raises(BenchError):
            loop.check_step(wrong, 100 * PS)


def test_first_error_is_the_edge_after_the_loop_closes():
    times = np.array([1.0, 7.4, 13.8, 20.2]) * NS
    errors = np.array([-300.0, 250.0, -98.0, -60.0])
    assert loop.first_error(times, errors, 10.6 * NS) == (-98.0, 2)
    assert loop.response_after(times, errors, 10.6 * NS, 2) == pytest.approx([-98.0, -60.0])
    with pytest.raises(BenchError, match="2 compared cycles"):
        loop.response_after(times, errors, 10.6 * NS, 3)
    with pytest.raises(BenchError, match="no reference edge"):
        loop.first_error(times, errors, 30 * NS)


# Reference preset

def refbuf_record(drift_ps):
    time = np.arange(0, 64 * NS + 1e-15, 5 * PS)
    stretch = 1 + drift_ps * PS / T_REF
    phase = (time / (T_REF * stretch)) % 1.0
    ref_ck = np.where(phase < 0.5, 1.2, 0.0)
    return {"time": time, "v(ref_ck)": ref_ck,
            "v(xrefbuf.n1)": 0.6 + 0.3 * np.sin(2 * np.pi * time / T_REF)}


def test_steady_period_is_the_last_whole_period():
    times, volts = loop.steady_period(refbuf_record(0.0), 1.2)
    assert times[0] == pytest.approx(0.0, abs=1e-15)
    assert times[-1] == pytest.approx(T_REF, abs=1e-15)
    assert np.interp(T_REF / 4, times, volts) == pytest.approx(0.9, abs=1e-4)
    with pytest.raises(BenchError, match="still differ"):
        loop.steady_period(refbuf_record(2.0), 1.2)


def test_reference_phase_and_preset_follow_the_delay():
    corner = types.SimpleNamespace(vdd=1.2)
    times = np.linspace(0, T_REF, 641)
    state = (times, 0.6 + 0.3 * np.sin(2 * np.pi * times / T_REF))
    source, _, preset = loop.reference(corner, T_REF / 4, state, "xrefbuf.n1")
    assert source.endswith(" 0 0 270.000000)")
    assert preset == ".ic v(xrefbuf.n1)=0.300000"
    source, _, preset = loop.reference(corner, 0.0, state, "xtop.xrefbuf.n1")
    assert source.endswith(" 0 0 0.000000)")
    assert preset == ".ic v(xtop.xrefbuf.n1)=0.600000"


# Bank load

def test_bank_load_parse():
    output = "Circuit: * bank load\nbank_load_f = 3.125e-13\nngspice-45 done\n"
    assert loop.parse_bank_load(output) == pytest.approx(312.5e-15)
    for text, message in (("no line\n", "0 bank_load_f"),
                          ("bank_load_f = 1e-13\nbank_load_f = 2e-13\n", "2 bank_load_f"),
                          ("bank_load_f = 3.1e-1x\n", "not a number"),
                          ("bank_load_f = -1e-13\n", "not a plausible"),
                          ("bank_load_f = 2e-9\n", "not a plausible")):
        with pytest.raises(BenchError, match=message):
            loop.parse_bank_load(text)


# Pump side left out of the free runs

def test_idle_top_drops_pfd_and_cp(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(dir=tmp_path)
    text = loop.idle_top(corner).read_text()
    assert ".subckt pll_top_idle " in text and ".ends pll_top_idle" in text
    words = [line.split()[0] for line in text.splitlines() if line.strip()]
    for gone in ("xpfd", "xcp", "cw_up", "cw_upb", "cw_dn", "cw_dnb"):
        assert gone not in words
    for kept in ("xrefbuf", "xbias", "xlpf", "xvco", "xdiv16", "xdrv", "cw_vctrl", "cw_ref_ck"):
        assert kept in words

    # a top level without the pump fails
    top = tmp_path / "top.spice"
    top.write_text(loop.TOP.read_text().replace("xcp ", "xpump "))
    monkeypatch.setattr(loop, "TOP", top)
    with pytest.raises(BenchError, match="lacks xcp"):
        loop.idle_top(corner)


# Failure checks with a stand-in ngspice

DECK = """* fake
.control
tran 1p 1.000000e-08 0 2p
wrdata probe.txt v(a) v(b)
quit
.endc
.end
"""


def run_fake(tmp_path, monkeypatch, mode, cpu_limit=60):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    corner = types.SimpleNamespace(dir=tmp_path)
    return loop.run_record(corner, "probe", DECK, ["v(a)", "v(b)"], 10 * NS, cpu_limit)


def test_fake_ngspice_good_run_passes(tmp_path, monkeypatch):
    table, cpu = run_fake(tmp_path, monkeypatch, "good")
    assert table["time"][-1] == pytest.approx(10 * NS)
    assert cpu >= 0


@pytest.mark.parametrize("mode, message", [
    ("truncated", "short of the stop time"),
    ("aborted", "aborted"),
    ("timestep", "Timestep too small"),
    ("missing", r"no column v\(b\)"),
    ("nan", "not finite"),
    ("exit1", "exit code 1"),
])
def test_fake_ngspice_failures(tmp_path, monkeypatch, mode, message):
    with pytest.raises(BenchError, match=message):
        run_fake(tmp_path, monkeypatch, mode)


def test_cpu_limit_stops_a_stalled_run(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="CPU limit of 1 s"):
        run_fake(tmp_path, monkeypatch, "spin", cpu_limit=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = types.SimpleNamespace(dir=tmp_path)
    with pytest.raises(BenchError, match="not on PATH"):
        spicerun.run_ngspice(corner, "probe", DECK)


def test_check_record_needs_the_stop_time():
    time = np.linspace(0, 10 * NS, 501)
    table = {"time": time, "v(a)": np.ones_like(time)}
    assert spicerun.check_record(table, 10 * NS) == pytest.approx(10 * NS)
    assert spicerun.check_record(table, 10 * NS + 10 * PS) == pytest.approx(10 * NS)
    with pytest.raises(BenchError, match="short of the stop time"):
        spicerun.check_record(table, 10.1 * NS)
    table["v(a)"][7] = np.inf
    with pytest.raises(BenchError, match="not finite"):
        spicerun.check_record(table, 10 * NS)


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER is not set"):
        spicerun.Corner()


def test_code_sources_bits():
    corner = types.SimpleNamespace(vdd=1.2)
    assert spicerun.code_sources(corner, "t", 5) == [
        "vt0 t0 0 1.2", "vt1 t1 0 0", "vt2 t2 0 1.2", "vt3 t3 0 0"]
    with pytest.raises(BenchError):
        spicerun.bits(16)


# Model rows

def test_model_rows_are_read_in_order():
    rows = [[4.2, -100.0], [10.6, -88.5], [17.0, -70.25]]
    assert loop.model_errors(rows, 3) == pytest.approx([-100.0, -88.5, -70.25])
    assert loop.model_errors(rows, 2) == pytest.approx([-100.0, -88.5])
    with pytest.raises(BenchError, match="3 cycles, 4 needed"):
        loop.model_errors(rows, 4)
    with pytest.raises(BenchError, match="cycle 1 has no feedback edge"):
        loop.model_errors([[4.2, -100.0], [10.6, None]], 2)
    with pytest.raises(BenchError, match="0 cycles"):
        loop.model_errors(None, 2)


def test_free_run_end_to_end_with_the_stand_in(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "good")
    corner = types.SimpleNamespace(dir=tmp_path, vdd=1.2, header=tmp_path / "header.spice",
                                   netlist=tmp_path / "cells.spice")
    times = np.linspace(0, T_REF, 641)
    state = (times, np.full_like(times, 0.58))
    freq, held, run, wave, _ = loop.free_run(corner, "free1", 6, 0.6, state)
    assert freq == pytest.approx(1e9, rel=1e-3)
    assert run[0] == 0.6 and run[1].size >= 9 and run[2].size >= 9
    assert held == pytest.approx(0.6, abs=0.05)
    assert wave[0][-1] == pytest.approx(loop.FREE_NS * NS)
    deck = (tmp_path / "free1.sp").read_text()
    assert ".ic v(xtop.xrefbuf.n1)=0.580000" in deck and "pll_top_idle" in deck
