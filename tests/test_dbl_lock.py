# Doubler lock bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import dbl_lock  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
MHZ = 1e6
STEP = 1e-12


def adler(detune_start, rate, lock_range, ramp_from=3 * NS, stop=15 * NS, settle=1 * NS):
    """Slip of a first-order injection-locked oscillator under a detuning ramp, on a 20 ps
    grid from the end of the settling time, with the detuning on the same grid."""
    time = np.arange(0.0, stop, STEP)
    detune = detune_start + rate * np.clip(time - ramp_from, 0.0, None)
    phase = math.asin(detune_start / lock_range) / (2 * math.pi)
    slip = np.empty_like(time)
    for index, value in enumerate(detune):
        slip[index] = phase
        phase += STEP * (value - lock_range * math.sin(2 * math.pi * phase))
    grid = np.arange(ramp_from - settle, stop - 0.3 * NS, 0.02 * NS)
    return grid, np.interp(grid, time, slip), np.interp(grid, time, detune)


# Lock edge from a ramp

@pytest.mark.parametrize("start, rate, lock_range, expected", [
    (-100 * MHZ, -25 * MHZ / NS, 250 * MHZ, -250 * MHZ),
    (60 * MHZ, 25 * MHZ / NS, 180 * MHZ, 180 * MHZ),
    (-20 * MHZ, -15 * MHZ / NS, 90 * MHZ, -90 * MHZ),
    (150 * MHZ, 25 * MHZ / NS, 250 * MHZ, 250 * MHZ),
])
def test_lock_edge_finds_the_edge_of_a_first_order_lock(start, rate, lock_range, expected):
    print(f"ramp from {start / MHZ:+.0f} MHz at {rate / MHZ * NS:+.0f} MHz/ns, "
          f"range {lock_range / MHZ:.0f} MHz")
    grid, slip, detune = adler(start, rate, lock_range)
    edge, reached = dbl_lock.lock_edge(grid, slip, detune, 50)
    assert reached
    assert edge == pytest.approx(expected, abs=1 * MHZ)


def test_lock_edge_gives_a_lower_bound_for_a_ramp_that_stays_locked():
    grid, slip, detune = adler(-50 * MHZ, -10 * MHZ / NS, 400 * MHZ)
    edge, reached = dbl_lock.lock_edge(grid, slip, detune, 50)
    assert not reached
    assert -400 * MHZ < edge < -50 * MHZ
    assert edge > detune[-1]


def test_lock_edge_fails_when_the_start_is_not_locked():
    grid = np.arange(0.0, 10 * NS, 0.02 * NS)
    detune = np.full(grid.shape, -300 * MHZ)
    slip = detune * grid
    with pytest.raises(dbl_lock.NotLocked, match="before the ramp starts"):
        dbl_lock.lock_edge(grid, slip, detune, 50)


def test_lock_edge_counts_a_start_at_the_edge_as_not_locked():
    grid = np.arange(0.0, 15 * NS, 0.02 * NS)
    detune = np.full(grid.shape, -214 * MHZ)
    slip = -41 * MHZ * grid
    with pytest.raises(dbl_lock.NotLocked, match="no further out than its start"):
        dbl_lock.lock_edge(grid, slip, detune, 50)


def test_lock_edge_fails_on_a_slip_against_the_detuning():
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    with pytest.raises(BenchError, match="runs against the detuning"):
        dbl_lock.lock_edge(grid, -slip, detune, 50)


def test_lock_edge_fails_on_unequal_lengths():
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    with pytest.raises(BenchError, match="differ in length"):
        dbl_lock.lock_edge(grid, slip[:-1], detune, 50)


# Margin on the side of the error

@pytest.mark.parametrize("error, lock_range, expected", [
    (-40 * MHZ, 200 * MHZ, 0.2),
    (30 * MHZ, 50 * MHZ, 0.6),
])
def test_margin_is_the_error_over_its_side(error, lock_range, expected):
    assert dbl_lock.margin(error, lock_range) == pytest.approx(expected)


def test_margin_fails_on_an_empty_range():
    with pytest.raises(BenchError, match="lock range of 0.0 MHz"):
        dbl_lock.margin(10 * MHZ, 0.0)


# Crossings, frequency and tone

def sine(freq, amplitude=0.3, stop=3 * NS, phase=0.0):
    time = np.arange(0.0, stop, 2e-12)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_crossings_count_half_cycles():
    time, value = sine(5e9, phase=0.3)
    edges, counts = dbl_lock.crossings(time, value, "tank")
    assert np.all(np.diff(edges) == pytest.approx(0.1 * NS, abs=0.05e-12))
    assert counts[-1] == pytest.approx((edges.size - 1) / 2)


def test_crossings_fail_on_a_still_tank():
    time = np.arange(0.0, 3 * NS, 2e-12)
    with pytest.raises(BenchError, match="did not start"):
        dbl_lock.crossings(time, np.zeros_like(time), "tank")


def test_mean_frequency_of_two_tones():
    for freq in (4.9e9, 10.02e9):
        time, value = sine(freq)
        edges, _ = dbl_lock.crossings(time, value, "tank")
        found = dbl_lock.mean_frequency(edges, 1 * NS, 3 * NS, "tank")
        assert found == pytest.approx(freq, rel=1e-5)


def test_mean_frequency_fails_on_a_short_window():
    time, value = sine(5e9)
    edges, _ = dbl_lock.crossings(time, value, "tank")
    with pytest.raises(BenchError, match="at least 5 needed"):
        dbl_lock.mean_frequency(edges, 1 * NS, 1.3 * NS, "tank")


def test_tone_amplitude_picks_its_own_tone():
    time = np.arange(0.0, 4 * NS, 2e-12)
    value = (0.45 + 0.09 * np.sin(2 * np.pi * 9.9e9 * time)
             + 0.3 * np.sin(2 * np.pi * 4.95e9 * time))
    for freq, amplitude in ((9.9e9, 0.09), (4.95e9, 0.3)):
        found = dbl_lock.tone_amplitude(time, value, freq, 1 * NS, 4 * NS)
        assert found == pytest.approx(amplitude, rel=0.01)


# Peak device voltages

def test_peak_voltages_take_the_worst_device_in_both_orders():
    time = np.linspace(0.0, 2 * NS, 401)
    swing = np.sin(2 * np.pi * 5e9 * time)
    record = {"time": time, "c1": 1.4 + 0.3 * swing, "b1": np.full_like(time, 1.3),
              "e1": np.full_like(time, 0.45), "c2": 1.4 - 0.2 * swing,
              "b2": np.full_like(time, 0.9), "e2": np.full_like(time, 0.3)}
    first = {"q1": ("c1", "b1", "e1"), "q2": ("c2", "b2", "e2")}
    second = {"q2": ("c2", "b2", "e2"), "q1": ("c1", "b1", "e1")}
    for devices in (first, second):
        peaks = dbl_lock.peak_voltages(record, devices, 1.5, 0.0)
        assert peaks["vce"][0] == pytest.approx(1.3, abs=1e-3)
        assert peaks["vce"][1] == "q2"
        assert peaks["vcb"][0] == pytest.approx(0.7, abs=1e-3)
        assert peaks["vcb"][1] == "q2"


def test_peak_voltages_read_vddh_as_a_collector():
    time = np.linspace(0.0, 1 * NS, 11)
    record = {"time": time, "b": np.full_like(time, 1.1), "e": np.full_like(time, 0.3)}
    peaks = dbl_lock.peak_voltages(record, {"q": ("vddh", "b", "e")}, 1.5, 0.0)
    assert peaks["vce"][0] == pytest.approx(1.2)
    assert peaks["vcb"][0] == pytest.approx(0.4)


# Extra tail load

def test_tail_extra_from_the_environment(monkeypatch):
    monkeypatch.delenv(dbl_lock.TAIL_EXTRA_ENV, raising=False)
    assert dbl_lock.tail_extra_from_env() == 0.0
    monkeypatch.setenv(dbl_lock.TAIL_EXTRA_ENV, "15f")
    assert dbl_lock.tail_extra_from_env() == pytest.approx(15e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["15", "fifteen", "-15f", "2p"])
def test_tail_extra_fails_on_a_bad_value(monkeypatch, text):
    monkeypatch.setenv(dbl_lock.TAIL_EXTRA_ENV, text)
    with pytest.raises(BenchError):
        dbl_lock.tail_extra_from_env()
