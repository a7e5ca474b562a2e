# Loop bench tests

import math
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


# Settled frequency of a free run

def settling_tank(f_end, pull, tau, stop=12 * NS, step=2 * PS):
    """A tank whose frequency falls from f_end + pull to f_end with time constant tau."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * (f_end * time + pull * tau * (1 - np.exp(-time / tau)))
    return time, 0.5 * np.sin(phase)


def test_settled_frequency_finds_the_end_of_the_settling():
    print("a tank at 5.0195 GHz plus 1.2 MHz decaying in 11 ns")
    time, tank = settling_tank(5.0195e9, 1.2e6, 11 * NS)
    freq, tau, mean = loop.settled_frequency(time, tank, 2 * NS)
    assert freq == pytest.approx(5.0195e9, rel=0, abs=30e3)
    assert tau == pytest.approx(11 * NS, rel=0.15)
    pulled = 1.2e6 * 11 / 10 * (math.exp(-2 / 11) - math.exp(-12 / 11))
    assert mean - freq == pytest.approx(pulled, rel=0.05)

    # a pull upward is found as well
    time, tank = settling_tank(5.0e9, -0.8e6, 6 * NS)
    freq, _, mean = loop.settled_frequency(time, tank, 2 * NS)
    assert freq == pytest.approx(5.0e9, rel=0, abs=30e3)
    assert mean < freq


def test_settled_frequency_of_a_steady_tank_is_its_frequency():
    time, tank = settling_tank(4.98e9, 0.0, 5 * NS)
    freq, _, mean = loop.settled_frequency(time, tank, 2 * NS)
    assert freq == pytest.approx(4.98e9, rel=1e-6, abs=0)
    assert mean == pytest.approx(4.98e9, rel=1e-6, abs=0)


def test_settled_frequency_fails_on_a_short_or_dead_record():
    time, tank = settling_tank(5e9, 0.0, 5 * NS, stop=6 * NS)
    with pytest.raises(BenchError, match="bins"):
        loop.settled_frequency(time, tank, 2 * NS)
    with pytest.raises(BenchError, match="zero crossings"):
        loop.settled_frequency(time, np.zeros(time.size), 2 * NS)


# Fitted feedback edge

def clock(time, rise, vdd=1.2):
    """Rising ramps of a given 0 to 100% time every reference period."""
    phase = time % T_REF
    return vdd * np.clip(phase / rise, 0, 1) * (phase < T_REF / 2)


def test_rise_time_known_answer():
    time = np.arange(0, 4 * T_REF, 1 * PS)
    assert loop.rise_time(time, clock(time, 100 * PS), 1.2) == pytest.approx(80 * PS, abs=1 * PS)
    assert loop.rise_time(time, clock(time, 50 * PS), 1.2) == pytest.approx(40 * PS, abs=1 * PS)
    with pytest.raises(BenchError, match="whole rising edges"):
        loop.rise_time(time, np.full(time.size, 0.6), 1.2)


def test_edge_sharpness_reproduces_the_rise_time():
    print("the fitted source's 10 to 90% rise time equals the measured one")
    time = np.arange(0, 3 * T_REF, 0.2 * PS)
    for rise in (57 * PS, 80 * PS, 144 * PS):
        k = loop.edge_sharpness(rise)
        source = 0.6 * (1 + np.tanh(k * np.sin(2 * np.pi * time / T_REF)))
        assert loop.rise_time(time, source, 1.2) == pytest.approx(rise, rel=0.01)
    assert loop.edge_sharpness(57 * PS) == pytest.approx(39.3, rel=0.01)
    with pytest.raises(BenchError, match="not a clock edge"):
        loop.edge_sharpness(0.0)


def test_settled_gap_is_the_worst_distance_from_the_offset():
    errors = [-40.0] * 5 + [-14.0, -15.5, -14.9, -13.2, -15.0, -14.6, -14.8, -15.1, -14.7, -14.4]
    assert loop.settled_gap(errors, -14.7) == pytest.approx(1.5, abs=1e-9)
    assert loop.settled_gap(errors[::-1][:10] + errors[:0], -14.7) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(BenchError, match="10 finite ones"):
        loop.settled_gap(errors[:9], -14.7)
    with pytest.raises(BenchError, match="10 finite ones"):
        loop.settled_gap(errors[:-1] + [float("nan")], -14.7)


def test_driver_delay_is_the_next_fb_ck_edge():
    q4 = 1 * NS + T_REF * np.arange(4)
    assert loop.driver_delay(q4, q4 + 41 * PS) == pytest.approx(41 * PS, rel=1e-9, abs=0)
    assert loop.driver_delay(q4, np.concatenate([[0.5 * NS], q4 + 41 * PS])) == pytest.approx(
        41 * PS, rel=1e-9, abs=0)
    with pytest.raises(BenchError, match="0 q4 edges"):
        loop.driver_delay(q4, q4 - 41 * PS)


def test_rise_check_fails_past_five_percent():
    assert loop.check_rise(70 * PS, 72 * PS) == 70 * PS
    assert loop.check_rise(75.5 * PS, 72 * PS) == 75.5 * PS
    with pytest.raises(BenchError, match="more than 5% apart"):
        loop.check_rise(67 * PS, 72 * PS)
    with pytest.raises(BenchError, match="more than 5% apart"):
        loop.check_rise(77 * PS, 72 * PS)


def test_fb_driver_is_div16s_output_stage(tmp_path, monkeypatch):
    corner = types.SimpleNamespace(dir=tmp_path)
    text = loop.fb_driver(corner).read_text().splitlines()
    assert text[0] == ".subckt fb_driver vdd vss q4 fb_ck" and text[-1] == ".ends fb_driver"
    assert sorted(line.split()[0] for line in text[1:-1]) == sorted(loop.DRIVER_LINES)
    broken = tmp_path / "div16.spice"
    broken.write_text(loop.DIV16.read_text().replace("xout ", "xlast "))
    monkeypatch.setattr(loop, "DIV16", broken)
    with pytest.raises(BenchError, match="found cw_fb_ck, cw_ob, xob"):
        loop.fb_driver(corner)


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

def test_model_step_starts_at_the_runs_first_error():
    print("a settling run that starts at -33.9 ps from a -15.1 ps offset steps the model 18.8 ps")
    assert loop.model_step(-15.1 * PS, -33.9) == pytest.approx(18.8 * PS, rel=1e-9, abs=0)
    assert loop.model_step(-15.1 * PS, 1.5) == pytest.approx(-16.6 * PS, rel=1e-9, abs=0)
    assert loop.model_step(8 * PS, 8.0) == pytest.approx(0.0, abs=1e-18)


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
    freq, held, run, wave, edge, _ = loop.free_run(corner, "free1", 6, 0.6, state)
    assert freq == pytest.approx(1e9, rel=1e-3)
    assert run[0] == 0.6 and run[1].size >= 9 and run[2].size >= 9
    assert held == pytest.approx(0.6, abs=0.05)
    print("the stand-in's columns are 1 GHz sines a radian apart, fb_ck second and q4 sixth")
    sine_rise = 2 * math.asin(0.8) / (2 * math.pi * 1e9)
    assert edge["fb_rise"] == pytest.approx(sine_rise, abs=10 * PS)
    assert edge["q4_rise"] == pytest.approx(sine_rise, abs=10 * PS)
    assert edge["delay"] == pytest.approx(4 / (2 * math.pi * 1e9), abs=10 * PS)
    assert wave[0][-1] == pytest.approx(loop.FREE_NS * NS)
    deck = (tmp_path / "free1.sp").read_text()
    assert ".ic v(xtop.xrefbuf.n1)=0.580000" in deck and "pll_top_idle" in deck
