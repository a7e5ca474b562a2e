# Range bench tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import rangebench  # noqa: E402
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
    edge, seen, reached = rangebench.lock_edge(grid, slip, detune, 50)
    assert reached
    assert edge == pytest.approx(expected, abs=1 * MHZ)
    assert abs(detune[seen]) > abs(expected)


def test_lock_edge_gives_a_lower_bound_for_a_ramp_that_stays_locked():
    grid, slip, detune = adler(-50 * MHZ, -10 * MHZ / NS, 400 * MHZ)
    edge, seen, reached = rangebench.lock_edge(grid, slip, detune, 50)
    assert not reached
    assert seen == grid.size - 1
    assert -400 * MHZ < edge < -50 * MHZ
    assert edge > detune[-1]


def test_lock_edge_fails_when_the_start_is_not_locked():
    grid = np.arange(0.0, 10 * NS, 0.02 * NS)
    detune = np.full(grid.shape, -300 * MHZ)
    slip = detune * grid
    with pytest.raises(rangebench.NotLocked, match="before the ramp starts"):
        rangebench.lock_edge(grid, slip, detune, 50)


def test_lock_edge_refuses_a_start_that_still_drifts():
    # a doubler at its lock edge drifts 0.03 cycle every 0.5 ns, inside the old 0.125 cycle
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    drifting = slip + np.where(grid < 3 * NS, 0.06e9 * (grid - grid[0]), 0.06)
    with pytest.raises(rangebench.NotLocked, match="drifts 0.05"):
        rangebench.lock_edge(grid, drifting, detune, 50)


def test_lock_edge_refuses_a_start_near_its_edge():
    grid, slip, detune = adler(-200 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    with pytest.raises(rangebench.NotLocked, match="more than 0.7 of the"):
        rangebench.lock_edge(grid, slip, detune, 50)


def test_lock_edge_counts_a_start_at_the_edge_as_not_locked():
    grid = np.arange(0.0, 15 * NS, 0.02 * NS)
    detune = np.full(grid.shape, -214 * MHZ)
    slip = -41 * MHZ * grid
    with pytest.raises(rangebench.NotLocked, match="drifts 0.04"):
        rangebench.lock_edge(grid, slip, detune, 50)


def test_lock_edge_fails_on_a_slip_against_the_detuning():
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    with pytest.raises(BenchError, match="runs against the detuning"):
        rangebench.lock_edge(grid, -slip, detune, 50)


def test_lock_edge_fails_on_unequal_lengths():
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    with pytest.raises(BenchError, match="differ in length"):
        rangebench.lock_edge(grid, slip[:-1], detune, 50)


# Crossings, frequency and tone

def sine(freq, amplitude=0.3, stop=3 * NS, phase=0.0):
    time = np.arange(0.0, stop, 2e-12)
    return time, amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_crossings_count_half_cycles():
    time, value = sine(5e9, phase=0.3)
    edges, counts = rangebench.crossings(time, value, "tank")
    assert np.all(np.diff(edges) == pytest.approx(0.1 * NS, abs=0.05e-12))
    assert counts[-1] == pytest.approx((edges.size - 1) / 2)


def test_crossings_fail_on_a_still_tank():
    time = np.arange(0.0, 3 * NS, 2e-12)
    with pytest.raises(BenchError, match="did not start"):
        rangebench.crossings(time, np.zeros_like(time), "tank")


def test_mean_frequency_of_two_tones():
    for freq in (4.9e9, 10.02e9):
        time, value = sine(freq)
        edges, _ = rangebench.crossings(time, value, "tank")
        found = rangebench.mean_frequency(edges, 1 * NS, 3 * NS, "tank")
        assert found == pytest.approx(freq, rel=1e-5)


def test_mean_frequency_fails_on_a_short_window():
    time, value = sine(5e9)
    edges, _ = rangebench.crossings(time, value, "tank")
    with pytest.raises(BenchError, match="at least 5 needed"):
        rangebench.mean_frequency(edges, 1 * NS, 1.3 * NS, "tank")


def test_tone_amplitude_picks_its_own_tone():
    time = np.arange(0.0, 4 * NS, 2e-12)
    value = (0.45 + 0.09 * np.sin(2 * np.pi * 9.9e9 * time)
             + 0.3 * np.sin(2 * np.pi * 4.95e9 * time))
    for freq, amplitude in ((9.9e9, 0.09), (4.95e9, 0.3)):
        found = rangebench.tone_amplitude(time, value, freq, 1 * NS, 4 * NS)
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
        peaks = rangebench.peak_voltages(record, devices, 1.5, 0.0)
        assert peaks["vce"][0] == pytest.approx(1.3, abs=1e-3)
        assert peaks["vce"][1] == "q2"
        assert peaks["vcb"][0] == pytest.approx(0.7, abs=1e-3)
        assert peaks["vcb"][1] == "q2"


def test_peak_voltages_read_vddh_as_a_collector():
    time = np.linspace(0.0, 1 * NS, 11)
    record = {"time": time, "b": np.full_like(time, 1.1), "e": np.full_like(time, 0.3)}
    peaks = rangebench.peak_voltages(record, {"q": ("vddh", "b", "e")}, 1.5, 0.0)
    assert peaks["vce"][0] == pytest.approx(1.2)
    assert peaks["vcb"][0] == pytest.approx(0.4)


# Extra tail load

def test_tail_extra_from_the_environment(monkeypatch):
    monkeypatch.delenv(rangebench.TAIL_EXTRA_ENV, raising=False)
    assert rangebench.tail_extra_from_env() == 0.0
    monkeypatch.setenv(rangebench.TAIL_EXTRA_ENV, "15f")
    assert rangebench.tail_extra_from_env() == pytest.approx(15e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["15", "fifteen", "-15f", "2p"])
def test_tail_extra_fails_on_a_bad_value(monkeypatch, text):
    monkeypatch.setenv(rangebench.TAIL_EXTRA_ENV, text)
    with pytest.raises(BenchError):
        rangebench.tail_extra_from_env()


# First-order slip from a large start

def test_first_order_slip_starts_from_the_locked_phase():
    # a ramp from 150 MHz into a 250 MHz range; starting the phase at 0 reads 256 MHz
    step = 0.02 * NS
    detune = 150 * MHZ + 25 * MHZ / NS * step * np.arange(1000)
    seen = rangebench.first_order_slip(detune, step, 250 * MHZ)
    grid, slip, ramp = adler(150 * MHZ, 25 * MHZ / NS, 250 * MHZ, ramp_from=0.0, settle=0.0)
    expected = int(np.flatnonzero(np.abs(slip - slip[0]) >= rangebench.SLIP_CYCLES)[0])
    assert abs(seen - expected) <= 2
    edge, _, _ = rangebench.lock_edge(grid, slip, ramp, 2)
    assert edge == pytest.approx(250 * MHZ, abs=1 * MHZ)


# Margins, worst point and side

def points(errors, tails):
    return [{"error": error, "tail": tail} for error, tail in zip(errors, tails)]


STRAIGHT = {1: 1.0, -1: 1.0}


def test_margins_take_the_range_on_the_side_of_each_error():
    reference = (0.04, {1: 100 * MHZ, -1: 200 * MHZ})
    shares = rangebench.margins(points([50 * MHZ, -50 * MHZ], [0.04, 0.04]), reference, STRAIGHT)
    assert shares == pytest.approx([0.5, 0.25])


def test_margins_scale_each_range_by_its_tail():
    reference = (0.04, {1: 100 * MHZ, -1: 100 * MHZ})
    shares = rangebench.margins(points([-60 * MHZ, -60 * MHZ], [0.04, 0.08]), reference,
                                {1: 1.0, -1: 0.5})
    assert shares == pytest.approx([0.6, 0.6 / 2 ** 0.5])


def test_tail_law_passes_through_both_measurements():
    low = (0.06, {1: 150 * MHZ, -1: 160 * MHZ})
    high = (0.09, {1: 190 * MHZ, -1: 240 * MHZ})
    law = rangebench.tail_law(low, high)
    for side in (1, -1):
        found = rangebench.lock_range({"tail": 0.09}, side, low, law)
        assert found == pytest.approx(high[1][side])
    assert law[-1] == pytest.approx(1.0)
    assert 0 < law[1] < 1


def test_tail_law_fails_when_the_tails_do_not_rise():
    with pytest.raises(BenchError, match="do not rise"):
        rangebench.tail_law((0.09, {1: 1e8, -1: 1e8}), (0.06, {1: 1e8, -1: 1e8}))


def test_tail_law_fails_on_an_empty_range():
    with pytest.raises(BenchError, match="on one side"):
        rangebench.tail_law((0.06, {1: 1e8, -1: 0.0}), (0.09, {1: 1e8, -1: 1e8}))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_point_is_the_largest_share_in_any_order(order):
    errors = [-20 * MHZ, -40 * MHZ, 90 * MHZ]
    reference = (0.05, {1: 100 * MHZ, -1: 100 * MHZ})
    chosen = points([errors[at] for at in order], [0.05] * 3)
    index, share = rangebench.worst(rangebench.margins(chosen, reference, STRAIGHT))
    assert share == pytest.approx(0.9)
    assert chosen[index]["error"] == 90 * MHZ


@pytest.mark.parametrize("ranges", [{1: 300 * MHZ, -1: 100 * MHZ},
                                    {-1: 100 * MHZ, 1: 300 * MHZ}])
def test_worst_point_uses_the_narrow_side(ranges):
    # a point at -80 MHz with 100 MHz below it is at 0.8, whatever the wide side reads
    chosen = points([60 * MHZ, -80 * MHZ], [0.05, 0.05])
    index, share = rangebench.worst(rangebench.margins(chosen, (0.05, ranges), STRAIGHT))
    assert index == 1
    assert share == pytest.approx(0.8)


def test_margins_fail_on_an_empty_side():
    with pytest.raises(BenchError, match="lock range of 0.0 MHz"):
        rangebench.margins(points([10 * MHZ], [0.05]), (0.05, {1: 0.0, -1: 100 * MHZ}),
                           STRAIGHT)


def test_worst_fails_without_points():
    with pytest.raises(BenchError, match="no points"):
        rangebench.worst([])


def test_least_and_largest_tail():
    chosen = points([0, 0, 0], [0.06, 0.04, 0.08])
    assert rangebench.least_tail(chosen) == 1
    assert rangebench.largest_tail(chosen) == 2


# Watch run

def test_watch_excursions_of_a_held_phase():
    phase = 0.3 + 0.005 * np.sin(np.linspace(0, 40, 2000))
    assert max(rangebench.watch_excursions(phase)) < rangebench.WATCH_CYCLES


def test_watch_excursions_catch_a_slow_beat():
    # a doubler beating 20 MHz outside its range passes a frequency window but not this
    phase = np.linspace(0.0, 0.8, 2000)
    assert max(rangebench.watch_excursions(phase)) > rangebench.WATCH_CYCLES


def test_watch_excursions_fail_on_a_short_record():
    with pytest.raises(BenchError, match="sub-windows"):
        rangebench.watch_excursions(np.zeros(20))


# Band figures

class Flat:
    vdd = 1.2


def band_rows(low_step=0.1e9):
    rows = []
    for band in range(16):
        base = 5.6e9 - band * low_step
        rows.append([{"f_vco": base + 0.2e9 * v} for v in (0.3, 0.6, 0.9)])
    return rows


def test_overlap_of_adjacent_bands():
    # each band spans 120 MHz and the next starts 100 MHz lower, so 20 MHz or 16.7% overlaps
    assert rangebench.overlap_share(band_rows()) == pytest.approx(100 * 20 / 120)


def test_overlap_goes_negative_on_a_gap():
    assert rangebench.overlap_share(band_rows(0.15e9)) == pytest.approx(100 * -30 / 120)


def test_band_figures_of_a_straight_curve():
    rows = band_rows()
    volts = rangebench.linear_volts(Flat.vdd)
    linear = {(band, v): 5.6e9 - band * 0.1e9 + 0.2e9 * v
              for band in rangebench.LINEAR_BANDS for v in volts}
    kvco, slope_error = rangebench.band_figures(Flat, rows, linear)
    assert kvco == pytest.approx([0.2e9] * 16)
    assert slope_error == pytest.approx(0.0, abs=1e-6)


def test_band_figures_see_a_bent_curve():
    volts = rangebench.linear_volts(Flat.vdd)
    linear = {(band, v): 5e9 + 0.2e9 * v + (0.1e9 * (v - 0.6) ** 2 if band == 10 else 0.0)
              for band in rangebench.LINEAR_BANDS for v in volts}
    _, slope_error = rangebench.band_figures(Flat, band_rows(), linear)
    assert slope_error > 5


# Inputs read from the design

def test_reset_offset_of_the_register_block():
    assert rangebench.reset_offset() == 0


def test_reset_offset_fails_on_a_file_without_it(tmp_path):
    path = tmp_path / "regs.sv"
    path.write_text("module nokit_regs; endmodule\n")
    with pytest.raises(BenchError, match="0 reset assignments"):
        rangebench.reset_offset(path)


def test_tail_network_of_the_core():
    tail = rangebench.tail_network()
    assert tail["l"].endswith("n")
    assert tail["w"].endswith("u")


def test_tail_network_fails_on_a_missing_coil(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("xcs src vss cap_cmim w=30u l=30u\n")
    with pytest.raises(BenchError, match="not found once"):
        rangebench.tail_network(path)


@pytest.mark.parametrize("band, offset, code", [(3, 0, 3), (15, 2, 15), (0, -1, 0), (7, 2, 9)])
def test_doubler_code_stays_in_the_bank(band, offset, code):
    assert rangebench.doubler_code(band, offset) == code


def test_lock_edge_ends_the_lock_where_the_count_jumps():
    # the doubler's swing collapses 0.4 cycle into a slip and its count drops by two cycles
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    clean, clean_seen, _ = rangebench.lock_edge(grid, slip, detune, 50)
    offset = slip - slip[0]
    at = int(np.flatnonzero(np.abs(offset) >= 0.4)[0])
    broken = slip.copy()
    broken[at:] += 2.0
    edge, seen, reached = rangebench.lock_edge(grid, broken, detune, 50)
    assert reached
    assert seen == at
    assert abs(edge) < abs(clean)


def test_lock_edge_ends_the_lock_where_the_swing_collapses():
    grid, slip, detune = adler(-100 * MHZ, -25 * MHZ / NS, 250 * MHZ)
    clean, clean_seen, _ = rangebench.lock_edge(grid, slip, detune, 50)
    early = clean_seen - 20
    edge, seen, reached = rangebench.lock_edge(grid, slip, detune, 50, collapse=early)
    assert reached and seen == early
    assert abs(edge) < abs(clean)


def test_swing_track_follows_a_collapse():
    time = np.arange(0.0, 4 * NS, 2e-12)
    envelope = np.where(time < 2 * NS, 0.3, 0.05)
    value = envelope * np.sin(2 * np.pi * 9e9 * time)
    grid = np.array([1.0, 3.0]) * NS
    swing = rangebench.swing_track(time, value, grid, 0.25 * NS)
    assert swing == pytest.approx([0.6, 0.1], rel=0.02)
