# Whole-deck reference tests

import math
import os
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
sys.path.insert(0, str(ROOT / "scripts"))

import detector  # noqa: E402
import loop  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
PS = 1e-12
T_REF = 6.4 * NS
F_REF = 1 / T_REF
VDD = 1.2


def running(time, delay):
    """The reference as the free runs and the settling run drive it, less its offset."""
    return loop.REF_SWING * np.sin(2 * np.pi * F_REF * (time - delay))


def held(time, hold, phase_deg):
    """ngspice's sin source with delay hold and a phase, less its offset: the phase's value
    up to the delay, the sine from there."""
    phase = math.radians(phase_deg)
    late = np.sin(2 * np.pi * F_REF * (time - hold) + phase)
    return loop.REF_SWING * np.where(time <= hold, math.sin(phase), late)


def source_line(lines):
    found = re.fullmatch(r"vref ref_src 0 sin\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)", lines[0])
    assert found, lines[0]
    return [float(word) for word in found.groups()]


def steady_state(tau=75 * NS, level=0.95, vdd=VDD, points=641):
    """A coupling node that relaxes toward 0 V around the peak and toward vdd around the
    trough with time constant tau, level away from the rail at each."""
    times = np.linspace(0, T_REF, points)
    volts = np.where(times < T_REF / 2, level * np.exp(-(times - T_REF / 4) / tau),
                     vdd - level * np.exp(-(times - 3 * T_REF / 4) / tau))
    return times, volts


def deck_corner(tmp_path):
    return types.SimpleNamespace(dir=tmp_path, vdd=VDD, header=tmp_path / "header.spice",
                                 netlist=tmp_path / "cells.spice")


# Knob

def test_phase_shift_defaults_to_zero():
    assert loop.phase_shift({}) == 0.0


def test_phase_shift_reads_picoseconds():
    print("LOOP_PHASE_SHIFT_PS of 0, 0.3, -0.6 and 1e1")
    for text, seconds in (("0", 0.0), ("0.3", 0.3 * PS), ("-0.6", -0.6 * PS), ("1e1", 10 * PS)):
        assert loop.phase_shift({"LOOP_PHASE_SHIFT_PS": text}) == pytest.approx(
            seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "0.3ps", "abc", "0,3", "nan", "inf", "-inf"])
def test_phase_shift_fails_on_a_garbled_value(text):
    with pytest.raises(BenchError, match="LOOP_PHASE_SHIFT_PS is '.*', not a"):
        loop.phase_shift({"LOOP_PHASE_SHIFT_PS": text})


# Hold

def test_hold_end_known_answers():
    assert loop.hold_end(0.0) == (pytest.approx(T_REF / 4), True)
    assert loop.hold_end(T_REF / 2) == (pytest.approx(T_REF / 4), False)
    assert loop.hold_end(T_REF) == (pytest.approx(T_REF / 4), True)
    hold, peak = loop.hold_end(0.5 * NS)
    assert hold == pytest.approx(0.5 * NS + T_REF / 4, abs=1e-18) and peak
    hold, peak = loop.hold_end(2.0 * NS)
    assert hold == pytest.approx(2.0 * NS + T_REF / 4 - T_REF / 2, abs=1e-18) and not peak


def test_held_source_puts_every_later_edge_where_the_running_one_does():
    print("the held sine equals the running sine from the hold on, for 50 delays")
    time = np.arange(0, 3 * T_REF, 0.5 * PS)
    for delay in np.linspace(0, 2 * T_REF, 50):
        hold, peak = loop.hold_end(delay)
        assert 0 <= hold < T_REF / 2
        old, new = running(time, delay), held(time, hold, 90 if peak else 270)
        after = time >= hold
        assert np.max(np.abs(new[after] - old[after])) < 1e-9
        assert np.max(np.abs(new - (loop.REF_SWING if peak else -loop.REF_SWING))[~after],
                      initial=0) < 1e-12

        # the hold ends on the running sine's peak or trough
        assert abs(running(np.array([hold]), delay)[0]) == pytest.approx(loop.REF_SWING,
                                                                         abs=1e-12)


def test_held_reference_line_matches_the_detector_source():
    corner = types.SimpleNamespace(vdd=VDD)
    times, volts = steady_state()
    state = (times, volts)
    delay = 1.234 * NS
    lines = loop.held_reference(corner, delay, 0.987654, "xtop.xrefbuf.n1")
    offset, swing, freq, hold, theta, phase = source_line(lines)
    running_line = detector.reference(corner, delay, state, "xtop.xrefbuf.n1")
    assert lines[1] == running_line[1] == "rref ref_src ref_in 50"
    old = re.fullmatch(r"vref ref_src 0 sin\((\S+) (\S+) (\S+) 0 0 \S+\)", running_line[0])
    assert (offset, swing, freq) == (float(old[1]), float(old[2]), float(old[3]))
    assert hold == pytest.approx(loop.hold_end(delay)[0], abs=1e-18)
    assert theta == 0 and phase in (90, 270)
    assert lines[2] == ".ic v(xtop.xrefbuf.n1)=0.987654"


# Preset

def test_preset_estimate_known_answer():
    print("a 0.95 V peak relaxing toward 0 V with 75 ns, held 3.1 ns")
    state = steady_state(tau=75 * NS, level=0.95)
    preset = loop.preset_estimate(state, 3.1 * NS, True, VDD)
    assert preset == pytest.approx(0.95 * math.exp(3.1 / 75), abs=2e-6)
    print("the trough 0.95 V below vdd relaxing toward vdd")
    preset = loop.preset_estimate(state, 2.0 * NS, False, VDD)
    assert preset == pytest.approx(VDD - 0.95 * math.exp(2.0 / 75), abs=2e-6)
    assert loop.preset_estimate(state, 0.0, True, VDD) == pytest.approx(0.95, abs=2e-6)


def test_preset_estimate_fails_on_a_node_that_does_not_relax():
    times, volts = steady_state()
    flat = (times, 0.6 + 0.35 * np.sin(2 * np.pi * times / T_REF))
    with pytest.raises(BenchError, match="not toward 0 V"):
        loop.preset_estimate(flat, 1 * NS, True, VDD)
    rising = (times, volts + 0.1 * times / NS)
    with pytest.raises(BenchError, match="not toward 0 V"):
        loop.preset_estimate(rising, 1 * NS, True, VDD)
    with pytest.raises(BenchError, match="does not cover"):
        loop.preset_estimate((times[:100], volts[:100]), 1 * NS, True, VDD)
    with pytest.raises(BenchError, match="does not cover"):
        loop.preset_estimate((times, np.where(times > 0, volts, np.nan)), 1 * NS, True, VDD)
    with pytest.raises(BenchError, match="not within half a reference period"):
        loop.preset_estimate((times, volts), 3.3 * NS, True, VDD)


def coupled_node(ref, dt, tau, start, trip=0.6, vdd=VDD):
    """A node coupled to ref through a capacitor and pulled through a resistor toward the
    output of an ideal inverter that it drives, as refbuf's input is."""
    node = np.empty(ref.size)
    node[0] = start
    for index in range(1, ref.size):
        rail = 0.0 if node[index - 1] > trip else vdd
        node[index] = (node[index - 1] + ref[index] - ref[index - 1]
                       - (node[index - 1] - rail) * dt / tau)
    return node


def rising_crossings(time, value, level=0.6):
    """Times where value rises through level, interpolated between samples."""
    below = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    share = (level - value[below]) / (value[below + 1] - value[below])
    return time[below] + share * (time[below + 1] - time[below])


def test_preset_estimate_lands_a_coupled_node_on_its_steady_state():
    print("a coupled node with a 20 ns pull to the inverter's rail, settled over 300 ns, then "
          "started held at four delays")
    dt, tau = 1 * PS, 20 * NS
    time = np.arange(0, 300 * NS, dt)
    settled = coupled_node(running(time, 0.0), dt, tau, 0.6)
    last = time >= time[-1] - T_REF - 10 * PS
    period = time[last] % T_REF
    order = np.argsort(period)
    state = (period[order], settled[last][order])
    steady_phase = rising_crossings(time[last], settled[last])[0] % T_REF

    # start each hold from the preset and compare with the steady state at its end
    for delay in (0.7 * NS, 1.55 * NS, 2.9 * NS, 5.1 * NS):
        hold, peak = loop.hold_end(delay)
        preset = loop.preset_estimate(state, hold, peak, VDD)
        short = np.arange(0, hold + 2 * T_REF, dt)
        source = held(short, hold, 90 if peak else 270)
        node = coupled_node(source, dt, tau, preset)
        at = int(round(hold / dt))
        steady = np.interp((short[at] - delay) % T_REF, *state)
        assert abs(node[at] - steady) < 2e-6
        edges = rising_crossings(short, node)
        assert edges.size == 2 and edges[0] > hold
        wanted = delay + steady_phase + T_REF * np.round((edges - delay - steady_phase) / T_REF)
        assert np.max(np.abs(edges - wanted)) < 0.01 * PS

        # the steady level alone, without the pull over the hold, moves the first edge
        level = float(np.interp(T_REF / 4 if peak else 3 * T_REF / 4, *state))
        plain = coupled_node(source, dt, tau, level)
        assert abs(rising_crossings(short, plain)[0] - wanted[0]) > 10 * PS


# Preset search

def test_preset_search_stops_within_tolerance():
    print("a node that keeps 93% of a preset's change and starts 2.7 mV high")
    calls = []

    def error_of(preset):
        calls.append(preset)
        return 0.93 * (preset - 0.164318) + 2.7e-3

    preset, error, tried = loop.preset_search(0.164318, error_of)
    assert abs(error) <= loop.HOLD_TOLERANCE and len(tried) == len(calls) == 3
    assert preset == pytest.approx(0.164318 - 2.7e-3 / 0.93, abs=1e-9)
    assert tried[0] == (0.164318, pytest.approx(2.7e-3))
    assert tried[1][0] == pytest.approx(0.164318 - 2.7e-3)


def test_preset_search_takes_a_good_estimate_as_it_is():
    preset, error, tried = loop.preset_search(0.5, lambda preset: 10e-6)
    assert (preset, error, len(tried)) == (0.5, 10e-6, 1)


def test_preset_search_fails_on_a_node_the_preset_does_not_move():
    with pytest.raises(BenchError, match=r"missed its steady state by \+2.000, \+2.000 mV in 2 "
                                         "runs of refbuf alone"):
        loop.preset_search(0.5, lambda preset: 2e-3)
    errors = iter([2e-3, 1e-3, 0.5e-3, 0.25e-3, 0.0])
    with pytest.raises(BenchError, match=r"\+2.000, \+1.000, \+0.500, \+0.250 mV in 4 runs"):
        loop.preset_search(0.5, lambda preset: next(errors))


def test_reference_preset_with_the_stand_in(tmp_path, monkeypatch):
    print("the stand-in's node does not follow the preset, so the search fails after 2 runs")
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "good")
    corner = deck_corner(tmp_path)
    state = steady_state()
    with pytest.raises(BenchError, match="in 2 runs of refbuf alone"):
        loop.reference_preset(corner, 1.0 * NS, state)
    deck = (tmp_path / "hold0.sp").read_text()
    estimate = loop.preset_estimate(state, 2.6 * NS, True, VDD)
    assert f".ic v(xrefbuf.n1)={estimate:.6f}" in deck
    assert "sin(0.6 0.4 1.5625e+08 2.600000000e-09 0 90)" in deck

    # the stand-in's node is 0.6 + 0.6 sin(2 pi 1 GHz t) and the trough's steady level 0.25 V
    error, _ = loop.hold_error(corner, "hold9", 1.0 * NS, state, 0.5)
    check = 2.6 * NS + T_REF / 2
    assert error == pytest.approx(0.6 + 0.6 * math.sin(2 * math.pi * 1e9 * check) - 0.25,
                                  abs=5e-3)


# Alignment of the whole deck

def free_runs(shift=0.0, ref_start=2.0 * NS):
    """Two free runs at 0.6 V and 0.5 V whose dividers start one tank period apart, with
    ref_ck edges every period from ref_start."""
    tank1 = 0.1 * NS + 0.1995 * NS * np.arange(100) + shift
    tank2 = 0.1 * NS + 0.2005 * NS * np.arange(100) + shift
    fb1 = tank1[20::32] + 0.05 * NS
    fb2 = tank2[19::32] + 0.05 * NS
    ref = ref_start + T_REF * np.arange(6)
    return (0.6, tank1, fb1, ref), (0.5, tank2, fb2, ref)


def test_deck_alignment_keeps_an_edge_the_hold_leaves_alone():
    print("fb_ck at 5.456 ns and the loop closing at 2.256 ns: the reference is held until its "
          "trough at 1.956 ns")
    first, second = free_runs(shift=1.5 * NS)
    t_fb, delay, pfd_on, hold = loop.deck_alignment(first, second, 0.52, 3 * NS, 100 * PS)
    assert (t_fb, delay, pfd_on) == pytest.approx(
        loop.step_alignment(first, second, 0.52, 3 * NS, 100 * PS), abs=1e-18)
    assert t_fb == pytest.approx(5.4557 * NS, abs=1e-15)
    assert hold == pytest.approx(1.9557 * NS, abs=1e-15) and not loop.hold_end(delay)[1]
    assert hold <= pfd_on


def test_deck_alignment_may_close_the_loop_during_a_trough():
    print("fb_ck at 3.956 ns closes the loop at 0.756 ns, and the reference held at its "
          "trough until 2.056 ns rises through its crossing 0.4 ns before ref_ck's edge")
    first, second = free_runs(ref_start=0.4 * NS)
    t_fb, delay, pfd_on, hold = loop.deck_alignment(first, second, 0.52, 3 * NS, 100 * PS)
    assert (t_fb, delay, pfd_on) == pytest.approx(
        loop.step_alignment(first, second, 0.52, 3 * NS, 100 * PS), abs=1e-18)
    assert t_fb == pytest.approx(3.9557 * NS, abs=1e-15)
    assert pfd_on == pytest.approx(0.7557 * NS, abs=1e-15)
    assert hold == pytest.approx(2.0557 * NS, abs=1e-15) and not loop.hold_end(delay)[1]

    # the sine's upward crossing behind the first edge comes after the hold
    crossing = t_fb + 100 * PS - 0.4 * NS
    assert running(np.array([crossing]), delay)[0] == pytest.approx(0.0, abs=1e-12)
    assert crossing - hold == pytest.approx(T_REF / 4, abs=1e-15)


def test_deck_alignment_fails_when_the_hold_reaches_the_first_edge():
    print("ref_ck 3 ns behind its crossing would need a hold that ends 1.4 ns before the "
          "first edge")
    first, second = free_runs(ref_start=3.0 * NS)
    with pytest.raises(BenchError, match="held until 2.6557 ns, within a quarter period of "
                                         "its first edge at 4.0557 ns"):
        loop.deck_alignment(first, second, 0.52, 3 * NS, 100 * PS)


def test_deck_alignment_shifts_the_reference():
    first, second = free_runs(shift=1.5 * NS)
    plain = loop.deck_alignment(first, second, 0.52, 3 * NS, 100 * PS)
    for shift in (0.3 * PS, 0.6 * PS, -0.6 * PS):
        t_fb, delay, pfd_on, hold = loop.deck_alignment(first, second, 0.52, 3 * NS, 100 * PS,
                                                        shift)
        assert (t_fb, pfd_on) == pytest.approx((plain[0], plain[2]), abs=1e-18)
        assert delay - plain[1] == pytest.approx(shift, abs=1e-18)
        assert hold - plain[3] == pytest.approx(shift, abs=1e-18)


# Decks

def test_whole_deck_holds_its_reference_and_free_runs_do_not(tmp_path):
    corner = deck_corner(tmp_path)
    state = steady_state()
    delay = 1.0 * NS
    text = loop.top_deck(corner, "deck", 6, 0.6, 70 * NS, delay, state, 4.5 * NS,
                         loop.DECK_VECTORS, "pll_top", 0.97531)
    held_line = next(line for line in text.splitlines() if line.startswith("vref "))
    offset, swing, freq, hold, theta, phase = source_line([held_line])
    assert hold == pytest.approx(2.6 * NS, abs=1e-18) and phase == 90
    assert ".ic v(xtop.xrefbuf.n1)=0.975310" in text
    assert "vpfd pfd_en 0 pwl(0 0 4.500000e-09 0" in text
    with pytest.raises(BenchError, match="deck: the whole deck needs refbuf's"):
        loop.top_deck(corner, "deck", 6, 0.6, 70 * NS, delay, state, 4.5 * NS,
                      loop.DECK_VECTORS, "pll_top")

    # a free run keeps the running source and the steady state at its phase
    text = loop.top_deck(corner, "free1", 6, 0.6, 12 * NS, 0.0, state, None,
                         loop.FREE_VECTORS, "pll_top_idle")
    assert detector.reference(corner, 0.0, state, "xtop.xrefbuf.n1")[0] in text
    assert "vpfd pfd_en 0 0" in text
