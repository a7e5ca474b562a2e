# Closed-loop measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "loopmeas.py"
sys.path.insert(0, str(ROOT / "scripts"))

import loopmeas  # noqa: E402
from loopmeas import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12


def clock(time, rises, high, ramp, level=1.2):
    """0-to-level clock with linear ramps centred on the given rise and fall times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, high):
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - fall) / ramp + 0.5, 0, 1)
        value += level * (up - down)
    return value


# Step record kept in tests/cases/loopmeas_step.txt: reference 100 MHz rising at 2 + 10k ns,
# fb_ck early by 60 ps x 0.7^k, vctrl falling 10 mV with 5 ns time constant from 1.9 ns,
# output four times the reference, rails 1.2 V x 2 mA and 1.5 V x 20 mA, sampled every 0.25 ns.
STEP_REF = 2 * NS + 10 * NS * np.arange(13)
STEP_ERRORS = -60 * 0.7 ** np.arange(13)


def step_record():
    time = np.arange(0, 126 * NS + 1e-15, 0.25 * NS)
    ref = clock(time, STEP_REF, STEP_REF + 4 * NS, 1 * NS)
    fb_edges = STEP_REF + STEP_ERRORS * PS
    fb = clock(time, fb_edges, fb_edges + 5 * NS, 1 * NS)
    vctrl = 0.6 - 0.01 * (1 - np.exp(-np.clip(time - 1.9 * NS, 0, None) / (5 * NS)))
    swing = 0.2 * np.sin(2 * np.pi * 400e6 * time)
    return {"time": time, "ref_ck": ref, "fb_ck": fb, "vctrl": vctrl,
            "out_p": 1.3 + swing, "out_n": 1.3 - swing,
            "i(vvdd)": np.full_like(time, -2e-3), "i(vvddh)": np.full_like(time, -20e-3),
            "vdd": np.full_like(time, 1.2), "vddh": np.full_like(time, 1.5)}


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def figures_from(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# Edges

def test_rising_edges_are_interpolated_and_ignore_falling():
    time = np.arange(0, 40 * NS, 0.013 * NS)
    rises = np.array([3.0, 13.1, 23.25, 33.4]) * NS
    falls = rises + 2.7 * NS
    value = clock(time, rises, falls, 0.4 * NS)
    edges = loopmeas.rising_edges(time, value, 0.6, 0.1)
    assert edges == pytest.approx(rises, abs=1e-16)


def test_rising_edges_threshold_is_used():
    time = np.arange(0, 10 * NS, 0.01 * NS)
    value = clock(time, [2 * NS], [6 * NS], 1.2 * NS)
    edge = loopmeas.rising_edges(time, value, 0.9, 0.05)
    assert edge == pytest.approx([2.3 * NS], abs=1e-16)


def test_ringing_rise_gives_one_edge():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * NS
    value = np.array([0.0, 0.2, 0.65, 0.55, 0.7, 1.2, 1.2, 1.2])
    assert loopmeas.rising_edges(time, value, 0.6, 0.0).size == 2
    edges = loopmeas.rising_edges(time, value, 0.6, 0.2)
    assert edges == pytest.approx([3 * NS + 0.05 / 0.15 * NS], abs=1e-18)


def test_record_starting_high_has_no_edge_at_start():
    time = np.arange(0, 20 * NS, 0.05 * NS)
    value = clock(time, [-5 * NS, 10 * NS], [4 * NS, 15 * NS], 0.5 * NS)
    assert loopmeas.rising_edges(time, value, 0.6, 0.1) == pytest.approx([10 * NS], abs=1e-16)


# Phase error

def test_phase_error_sign_and_size():
    ref = 1 * NS + 6.4 * NS * np.arange(8)
    offsets = np.array([30, -20, 50, -75, 5, 0, 120, -3.5])
    times, errors = loopmeas.phase_errors(ref, ref + offsets * PS, 0, 60 * NS)
    assert times == pytest.approx(ref)
    assert errors == pytest.approx(offsets, abs=1e-6)

    # swapped inputs give the opposite sign
    _, swapped = loopmeas.phase_errors(ref + offsets * PS, ref, 0, 60 * NS)
    assert swapped == pytest.approx(-offsets, abs=1e-6)


def test_phase_error_missing_feedback_edge_and_record_ends():
    ref = 1 * NS + 6.4 * NS * np.arange(6)
    fb = np.delete(ref + 40 * PS, 2)
    times, errors = loopmeas.phase_errors(ref, fb, 0, ref[-1] + 0.02 * NS)
    assert times == pytest.approx(ref[:-1])
    assert np.isnan(errors[2])
    assert errors[[0, 1, 3, 4]] == pytest.approx([40] * 4, abs=1e-6)


def test_lock_error_takes_largest_magnitude_in_last_ten():
    early = [300.0, -250.0]
    inside = [-45.0, 3.0, 1.0, -2.0, 7.0, 0.5, -8.0, 12.0, 4.0, 30.0]
    assert loopmeas.lock_error_ps(early + inside) == pytest.approx(45.0)
    assert loopmeas.lock_error_ps(early + inside[::-1]) == pytest.approx(45.0)
    flipped = [-value for value in inside]
    assert loopmeas.lock_error_ps(early + flipped) == pytest.approx(45.0)
    assert loopmeas.lock_error_ps(early + flipped[::-1]) == pytest.approx(45.0)


def test_lock_error_fails_without_ten_valid_cycles():
    with pytest.raises(MeasureError, match="10 needed"):
        loopmeas.lock_error_ps([1.0] * 9)
    with pytest.raises(MeasureError, match="no edge"):
        loopmeas.lock_error_ps([1.0] * 5 + [np.nan] + [1.0] * 4)


# Output ratio

def test_out_ratio_counts_the_last_ten_cycles_only():
    f_ref = 156.25e6
    ref = 0.5 * NS + np.arange(16) / f_ref
    time = np.arange(0, ref[-1] + 1 * NS, 1 * PS)
    change = ref[-11] - 0.5 / f_ref
    phase = np.where(time < change, 60 * f_ref * time,
                     60 * f_ref * change + 63.98 * f_ref * (time - change))
    swing = 0.2 * np.sin(2 * np.pi * phase)
    common = 1.3 + 0.3 * np.sin(2 * np.pi * 32 * f_ref * time)
    ratio = loopmeas.out_ratio(time, common + swing, common - swing, ref)
    assert ratio == pytest.approx(63.98, abs=2e-4)


def test_out_ratio_fails_without_output():
    ref = np.arange(12) * 6.4 * NS
    time = np.linspace(0, ref[-1], 1000)
    flat = np.full_like(time, 1.3)
    with pytest.raises(MeasureError, match="output"):
        loopmeas.out_ratio(time, flat, flat, ref)


# Correction

def correction_case(errors, move, kvco_sign, t_step=0.0, equilibrium=0.0):
    period = 6.4 * NS
    ref = 2 * NS + period * np.arange(len(errors))
    time = np.arange(0, ref[-1] + period, 0.1 * NS)
    begin = ref[ref >= t_step][0] - 0.5 * NS
    vctrl = 0.6 + move * (1 - np.exp(-np.clip(time - begin, 0, None) / (3 * NS)))
    return loopmeas.correction(ref, np.array(errors, dtype=float), time, vctrl,
                               t_step, kvco_sign, equilibrium=equilibrium)[0]


LAGGING = [100, 95, 88, 80, 71, 62, 55, 50]


def test_correction_for_lagging_feedback():
    assert correction_case(LAGGING, 0.02, 1) == 1
    assert correction_case(LAGGING, -0.02, 1) == 0
    assert correction_case(LAGGING, -0.02, -1) == 1
    assert correction_case(LAGGING, 0.02, -1) == 0


def test_correction_for_early_feedback():
    early = [-value for value in LAGGING]
    assert correction_case(early, -0.02, 1) == 1
    assert correction_case(early, 0.02, 1) == 0


def test_correction_from_a_non_zero_equilibrium():
    print("a 15 ps step late of a -25 ps equilibrium, corrected by 8 ps in ten cycles")
    errors = [-10.0, -11.2, -12.6, -13.9, -15.0, -16.0, -16.9, -17.7]
    assert correction_case(errors, 0.02, 1, equilibrium=-25.0) == 1
    assert correction_case(errors, -0.02, 1, equilibrium=-25.0) == 0
    # judged against zero, the same record reads as an error that grows
    assert correction_case(errors, 0.02, 1) == 0
    early = [-40.0, -38.8, -37.4, -36.1, -35.0, -34.0, -33.1, -32.3]
    assert correction_case(early, -0.02, 1, equilibrium=-25.0) == 1
    assert correction_case(early, 0.02, 1, equilibrium=-25.0) == 0


def test_correction_needs_the_error_to_shrink():
    growing = [100, 104, 108, 112, 95, 120, 99, 90]
    assert correction_case(growing, 0.02, 1) == 0
    assert correction_case([100, 104, 108, 99, 95, 99, 90, 130], 0.02, 1) == 1


def test_correction_takes_the_worst_of_cycles_3_to_6():
    # one late cycle above the first error fails, wherever it sits among smaller ones
    assert correction_case([100, 90, 80, 70, 60, 120, 50, 40], 0.02, 1) == 0
    assert correction_case([100, 90, 80, 120, 60, 70, 50, 40], 0.02, 1) == 0
    assert correction_case([100, 90, 80, 60, 70, 50, 120, 40], 0.02, 1) == 0
    assert correction_case([100, 90, 80, 60, 70, 50, 99, 140], 0.02, 1) == 1


def test_correction_needs_a_real_move():
    assert correction_case(LAGGING, 0.00005, 1) == 0
    assert correction_case(LAGGING, 0.0005, 1) == 1


def ripple_case(errors, move, trend, baseline):
    """vctrl with 8 mVpp of tank ripple, a drift of trend V/s, and a step of move one
    tenth of a nanosecond after the first edge."""
    period = 6.4 * NS
    ref = 4 * NS + period * np.arange(len(errors))
    time = np.arange(0, ref[-1] + period, 2 * PS)
    drift = 0.5 + trend * time
    vctrl = (drift + move * (time > ref[0] + abs(errors[0]) * PS + 0.1 * NS)
             + 0.004 * np.sin(2 * np.pi * 5.0123e9 * time))
    base = (time, drift) if baseline else None
    return loopmeas.correction(ref, np.array(errors, dtype=float), time, vctrl, 0.0, 1,
                               baseline=base)


def test_correction_averages_the_tank_ripple():
    assert ripple_case(LAGGING, 3e-4, 0.0, False)[0] == 1
    assert ripple_case(LAGGING, -3e-4, 0.0, False)[0] == 0
    early = [-value for value in LAGGING]
    assert ripple_case(early, -3e-4, 0.0, False)[0] == 1
    assert ripple_case(early, 3e-4, 0.0, False)[0] == 0


def test_correction_takes_off_the_free_run_drift():
    # a drift of -0.2 mV/ns outweighs the loop's 0.3 mV until the free run is taken off
    assert ripple_case(LAGGING, 3e-4, -2e5, False)[0] == 0
    flag, note = ripple_case(LAGGING, 3e-4, -2e5, True)
    moved = float(note.split("vctrl moved ")[1].split(" mV")[0])
    assert flag == 1 and moved == pytest.approx(0.3, abs=0.01)
    assert ripple_case(LAGGING, -3e-4, 2e5, True)[0] == 0


def test_correction_fails_on_a_short_baseline():
    period = 6.4 * NS
    ref = 4 * NS + period * np.arange(8)
    time = np.arange(0, ref[-1] + period, 0.1 * NS)
    vctrl = np.full_like(time, 0.5)
    short = (time[time < 4.5 * NS], vctrl[time < 4.5 * NS])
    with pytest.raises(MeasureError, match="vctrl baseline"):
        loopmeas.correction(ref, np.array(LAGGING, dtype=float), time, vctrl, 0.0, 1,
                            baseline=short)


def test_correction_starts_at_the_step():
    before = [-300, 250]
    assert correction_case(before + LAGGING, 0.02, 1, t_step=14 * NS) == 1
    with pytest.raises(MeasureError, match="7 needed"):
        correction_case(before + LAGGING[:6], 0.02, 1, t_step=14 * NS)


# Power

def test_power_sign_rails_and_window():
    time = np.sort(np.concatenate((np.linspace(0, 100 * NS, 400), [33.3 * NS, 71.7 * NS])))
    busy = time < 40 * NS
    i_vdd = np.where(busy, -50e-3, -2e-3)
    i_vddh = np.where(busy, -90e-3, -20e-3)
    power = loopmeas.power_mw(time, [(1.2, i_vdd), (1.5, i_vddh)], 50 * NS, 90 * NS)
    assert power == pytest.approx(1.2 * 2 + 1.5 * 20, rel=1e-9)
    with pytest.raises(MeasureError, match="absorb"):
        loopmeas.power_mw(time, [(1.2, -i_vdd), (1.5, -i_vddh)], 50 * NS, 90 * NS)


def test_power_comes_from_the_last_ten_cycles_only():
    record = step_record()
    early = record["time"] < STEP_REF[-11] - 0.5 * NS
    record["i(vvdd)"] = np.where(early, -40e-3, -2e-3)
    record["i(vvddh)"] = np.where(early, -60e-3, -20e-3)
    figures = loopmeas.loop_figures(record, vdd=1.2, vddh=1.5, t_step=0.0, kvco_sign=1)
    assert figures["power_mw"] == pytest.approx(1.2 * 2 + 1.5 * 20, rel=1e-6)

    # a change inside the window counts for its share, with half a sample of ramp
    inside = record["time"] >= STEP_REF[-1] - 25 * NS
    record["i(vvddh)"] = np.where(inside, -40e-3, record["i(vvddh)"])
    figures = loopmeas.loop_figures(record, vdd=1.2, vddh=1.5, t_step=0.0, kvco_sign=1)
    assert figures["power_mw"] == pytest.approx(32.4 + 1.5 * 20 * 25.125 / 100, rel=1e-6)


def test_window_mean_on_uneven_steps():
    time = np.array([0, 1, 1.5, 4, 10]) * NS
    ramp = time / NS
    assert loopmeas.window_mean(time, ramp, 1 * NS, 9 * NS) == pytest.approx(5.0)


# Helpers for the free-running runs

def test_frequency_and_common_edge():
    time = np.arange(0, 20 * NS, 2 * PS)
    tank = 0.3 * np.sin(2 * np.pi * 4.98e9 * time)
    assert loopmeas.frequency(time, tank, 0.0, start=2 * NS) == pytest.approx(4.98e9, rel=1e-6)
    first = 0.2 * NS + 6.4 * NS * np.arange(5)
    second = 0.2 * NS + 6.38 * NS * np.arange(5)
    assert loopmeas.common_edge(first, second, 24 * NS) == (first[3], second[3])
    with pytest.raises(MeasureError, match="pair up"):
        loopmeas.common_edge(first, second + 3.3 * NS, 24 * NS)


# Files

def test_case_file_matches_its_recipe():
    table = loopmeas.read_wrdata(CASES / "loopmeas_step.txt")
    recipe = step_record()
    for name, values in recipe.items():
        assert table[name] == pytest.approx(values, rel=1e-6, abs=1e-12), name


def test_command_line_on_step_record():
    result = run_cli(CASES / "loopmeas_step.txt", "--kvco-sign", 1, "--tstep", 0)
    assert result.returncode == 0, result.stderr
    figures = figures_from(result.stdout)
    assert figures["lock_error_ps"] == pytest.approx(60 * 0.7 ** 3, abs=1e-3)
    assert figures["out_ratio"] == pytest.approx(4.0, abs=1e-4)
    assert figures["correction"] == 1
    assert figures["power_mw"] == pytest.approx(32.4, rel=1e-6)
    assert "error_ps" in result.stderr and "-60.00" in result.stderr


def test_command_line_wrong_kvco_sign_fails_correction():
    result = run_cli(CASES / "loopmeas_step.txt", "--kvco-sign", -1)
    assert figures_from(result.stdout)["correction"] == 0


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read .*no_such_record"):
        loopmeas.read_wrdata(CASES / "no_such_record.txt")
    result = run_cli(CASES / "no_such_record.txt")
    assert result.returncode == 2
    assert "cannot read" in result.stderr and result.stdout == ""


def test_garbled_line_fails_with_its_number():
    with pytest.raises(MeasureError, match=r"loopmeas_garbled.txt:4: non-numeric value '1.2e-0x'"):
        loopmeas.read_wrdata(CASES / "loopmeas_garbled.txt")
    result = run_cli(CASES / "loopmeas_garbled.txt")
    assert result.returncode == 2 and "non-numeric" in result.stderr


def test_missing_column_fails_with_its_name():
    with pytest.raises(MeasureError, match=r"no column i\(vvddh\)"):
        loopmeas.read_wrdata(CASES / "loopmeas_no_vddh_current.txt")


def test_short_line_and_missing_header_fail():
    with pytest.raises(MeasureError, match=":3: 9 values where the header names 10"):
        loopmeas.read_wrdata(CASES / "loopmeas_short_line.txt")
    with pytest.raises(MeasureError, match="set wr_vecnames"):
        loopmeas.read_wrdata(CASES / "loopmeas_no_header.txt")


def test_ngspice_names_are_accepted():
    table = loopmeas.read_wrdata(CASES / "loopmeas_ngspice_names.txt", ["ref_ck", "i(vvdd)"])
    assert table["ref_ck"] == pytest.approx([0.0, 1.2])
    assert table["i(vvdd)"] == pytest.approx([-2e-3, -2.1e-3])


def test_too_few_edges_fail_every_figure():
    result = run_cli(CASES / "loopmeas_ngspice_names.txt")
    assert result.returncode == 2
    assert "ref_ck rising edges" in result.stderr and result.stdout == ""


def test_loop_figures_with_rail_voltages_and_renamed_columns():
    record = step_record()
    table = {"time": record["time"], "v(x.ref)": record["ref_ck"], "v(fb)": record["fb_ck"],
             "v(ctl)": record["vctrl"], "op": record["out_p"], "on": record["out_n"],
             "i(va)": record["i(vvdd)"], "i(vb)": record["i(vvddh)"]}
    names = {"ref": "v(x.ref)", "fb": "v(fb)", "vctrl": "v(ctl)", "out_p": "op", "out_n": "on",
             "i_vdd": "i(va)", "i_vddh": "i(vb)"}
    figures = loopmeas.loop_figures(table, vdd=1.2, vddh=1.5, t_step=0.0, kvco_sign=1,
                                    names=names)
    assert figures["lock_error_ps"] == pytest.approx(60 * 0.7 ** 3, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(32.4, rel=1e-6)
    short = {name: values[:200] for name, values in table.items()}
    with pytest.raises(MeasureError, match="lock_error_ps"):
        loopmeas.loop_figures(short, 1.2, 1.5, 0.0, 1, names)


# Model against transistors

def loop_response(gain, cycles=50, step_ps=-100.0):
    """Phase error at each reference edge of a second-order type-II loop after a reference
    step, natural frequency 2 MHz and damping 0.7 at gain 1."""
    period = 6.4 * NS
    omega = 2 * np.pi * 2e6
    zero = 2 * 0.7 / omega
    natural = omega * np.sqrt(gain)
    damping = zero * natural / 2
    ringing = natural * np.sqrt(1 - damping ** 2)
    time = period * np.arange(cycles)
    return step_ps * np.exp(-damping * natural * time) * (
        np.cos(ringing * time) - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * time))


def test_model_error_catches_a_loop_gain_error():
    reference = loop_response(1.0)
    assert loopmeas.model_error_pct(reference, loop_response(1.0)) == pytest.approx(0, abs=1e-9)
    assert loopmeas.model_error_pct(reference, loop_response(1.3)) > 20
    assert loopmeas.model_error_pct(reference, loop_response(1 / 1.3)) > 20
    assert loopmeas.model_error_pct(reference, loop_response(1.05)) < 10
    assert loopmeas.model_error_pct(loop_response(1.3), reference) > 20


def test_model_error_is_a_share_of_the_same_cycle():
    assert loopmeas.model_error_pct([100, 40, -30], [100, 50, -30]) == pytest.approx(25)
    assert loopmeas.model_error_pct([-100, -40, 30], [-100, -40, 36]) == pytest.approx(20)
    assert loopmeas.model_error_pct([100, 60, 40], [110, 66, 52]) == pytest.approx(30)
    assert loopmeas.model_error_pct([100, 60, 40], [130, 66, 44]) == pytest.approx(30)


def test_model_error_skips_cycles_below_a_quarter_of_the_peak():
    reference = [100, 50, 26, 24, 1, -30]
    assert loopmeas.model_error_pct(reference, [100, 50, 26, 30, 5, -30]) == pytest.approx(0)
    assert loopmeas.model_error_pct(reference, [100, 50, 30, 24, 1, -30]) == pytest.approx(
        400 / 26)


def test_model_error_fails_on_short_or_broken_input():
    with pytest.raises(MeasureError, match="the model gives 2 cycles, 3 needed"):
        loopmeas.model_error_pct([100, 50, 20], [100, 50])
    with pytest.raises(MeasureError, match="not finite"):
        loopmeas.model_error_pct([100, 50, 20], [100, np.nan, 20])
    with pytest.raises(MeasureError, match="no phase error"):
        loopmeas.model_error_pct([0, 0, 0], [1, 2, 3])
    with pytest.raises(MeasureError, match="at least 2"):
        loopmeas.model_error_pct([100], [100])
