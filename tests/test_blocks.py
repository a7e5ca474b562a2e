# Blocks bench tests

import math
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import benchparts  # noqa: E402
import blocks  # noqa: E402
import pllmodel  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
PS = 1e-12
PUMP_LOG = CASES / "blocks_pump_log.txt"
PARAMS = CASES / "blocks_params_tt.txt"


# Echoed figures

def test_echoed_reads_every_name():
    output = "Doing analysis\nload = 8.0e-13\nleak = -1.5E-10\nother = 3\n"
    assert benchparts.echoed(output, ["load", "leak"], "step") == {"load": 8.0e-13, "leak": -1.5e-10}


@pytest.mark.parametrize("output, message", [
    ("load = 8e-13\n", "no line for leak"),
    ("load = 8e-13\nleak = 1.2.3\n", "not a number"),
    ("load = 8e-13\nleak = nan\n", "leak is nan"),
    ("load = 8e-13\nleak = \n", "not a number"),
])
def test_echoed_fails_on_missing_or_garbled(output, message):
    with pytest.raises(BenchError, match=message):
        benchparts.echoed(output, ["load", "leak"], "step")


# Pump run

def test_pump_values_from_a_typical_log():
    print("reading the pump log of a typical run")
    icp_up, icp_dn, vforce, r_force, leak = benchparts.pump_values(PUMP_LOG.read_text(), 1.2)
    assert icp_up[5] == pytest.approx(238.226e-6)
    assert icp_dn[5] == pytest.approx(234.565e-6)
    assert icp_up[0] == pytest.approx(146.682e-6)
    assert icp_dn[15] == pytest.approx(413.436e-6)
    assert vforce == pytest.approx([0.398308, 0.597462, 0.796616])
    assert r_force == pytest.approx([(0.421451 - 0.376312) / 20e-6, (0.632651 - 0.564834) / 20e-6,
                                     (0.826857 - 0.763864) / 20e-6])
    assert leak == pytest.approx(-1.52656e-13)


@pytest.mark.parametrize("old, new, message", [
    ("icp_up_7 = 0.000274819", "icp_up_7 = nan", "icp_up_7 is nan"),
    ("icp_dn_3 = ", "icp_dn_x = ", "no line for icp_dn_3"),
    ("vforce_2 = 0.597462", "vforce_2 = 0,597462", "not a number"),
    ("icp_up_12 = 0.000366243", "icp_up_12 =", "not a number"),
    ("vforce_3_minus = ", "vforce_3_low = ", "no line for vforce_3_minus"),
    ("vforce_1_plus = 0.421451", "vforce_1_plus = 0.376312", "force 1 drives vctrl through 0.000 kohm"),
    ("vforce_2_plus = 0.632651", "vforce_2_plus = 0.9", "force 2 drives vctrl through 16.758 kohm"),
])
def test_pump_values_fail_on_a_bad_line(old, new, message):
    text = PUMP_LOG.read_text()
    assert old in text
    with pytest.raises(BenchError, match=message):
        benchparts.pump_values(text.replace(old, new), 1.2)


def test_pump_check_needs_rising_currents_and_ordered_force():
    rising = [1e-4 + 1e-5 * code for code in range(16)]
    benchparts.check_pump(rising, rising, [0.4, 0.6, 0.8], 1.2)
    swapped = list(rising)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(BenchError, match="up current does not rise"):
        benchparts.check_pump(swapped, rising, [0.4, 0.6, 0.8], 1.2)
    with pytest.raises(BenchError, match="down current does not rise"):
        benchparts.check_pump(rising, swapped, [0.4, 0.6, 0.8], 1.2)
    with pytest.raises(BenchError, match="not positive"):
        benchparts.check_pump([-x for x in rising], rising, [0.4, 0.6, 0.8], 1.2)
    with pytest.raises(BenchError, match="not ascending"):
        benchparts.check_pump(rising, rising, [0.6, 0.4, 0.8], 1.2)
    with pytest.raises(BenchError, match="not ascending"):
        benchparts.check_pump(rising, rising, [0.4, 0.6, 1.3], 1.2)


def test_force_source_check():
    benchparts.check_force_source([1.9e3, 2.1e3, 1.9e3])
    with pytest.raises(BenchError, match="force 3 drives vctrl through 12.000 kohm"):
        benchparts.check_force_source([1.9e3, 2.1e3, 12e3])
    with pytest.raises(BenchError, match="force 1 drives vctrl through 0.100 kohm"):
        benchparts.check_force_source([100.0, 2.1e3, 1.9e3])


# Band sweep records

def write_tank(path, freq, stop=blocks.LEVEL_NS * NS, step=2 * PS, columns=("v(tank_p)", "v(tank_n)")):
    time = np.arange(0, stop + step / 2, step)
    swing = 0.3 * np.sin(2 * np.pi * freq * time) * np.minimum(time / (0.3 * NS), 1)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in zip(time, 1.5 + swing, 1.5 - swing):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def band_grid():
    return [[5.4e9 - 70e6 * band + 50e6 * level for level in range(3)] for band in range(16)]


def test_read_bands_measures_each_record(tmp_path):
    print("writing 48 tank records")
    grid = band_grid()
    for band in range(16):
        for level in range(3):
            write_tank(tmp_path / f"band{band}_{level}.txt", grid[band][level])
    table = blocks.read_bands(tmp_path, 3, blocks.LEVEL_NS * NS)
    assert np.allclose(table, grid, rtol=2e-5)


def test_read_bands_fails_on_truncated_missing_or_nan(tmp_path):
    grid = band_grid()
    for band in range(16):
        for level in range(3):
            write_tank(tmp_path / f"band{band}_{level}.txt", grid[band][level])

    # a record that stops early
    write_tank(tmp_path / "band4_1.txt", grid[4][1], stop=0.8 * blocks.LEVEL_NS * NS)
    with pytest.raises(BenchError, match="short of the stop time"):
        blocks.read_bands(tmp_path, 3, blocks.LEVEL_NS * NS)

    # a missing vector
    write_tank(tmp_path / "band4_1.txt", grid[4][1], columns=("v(tank_p)", "v(tank_x)"))
    with pytest.raises(BenchError, match="no column v\\(tank_n\\)"):
        blocks.read_bands(tmp_path, 3, blocks.LEVEL_NS * NS)

    # a value that is not finite
    write_tank(tmp_path / "band4_1.txt", grid[4][1])
    lines = (tmp_path / "band4_1.txt").read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "band4_1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="not finite"):
        blocks.read_bands(tmp_path, 3, blocks.LEVEL_NS * NS)

    # a missing file
    (tmp_path / "band4_1.txt").unlink()
    with pytest.raises(BenchError, match="band4_1.txt"):
        blocks.read_bands(tmp_path, 3, blocks.LEVEL_NS * NS)


def test_read_bands_fails_when_a_band_falls_with_vctrl(tmp_path):
    grid = band_grid()
    grid[9][2] = grid[9][1] - 10e6
    for band in range(16):
        for level in range(3):
            write_tank(tmp_path / f"band{band}_{level}.txt", grid[band][level])
    with pytest.raises(BenchError, match="band 9 does not rise"):
        blocks.read_bands(tmp_path, 3, blocks.LEVEL_NS * NS)


def test_tank_that_never_starts_fails():
    time = np.arange(0, 1.6 * NS, 2 * PS)
    record = {"time": time, "v(tank_p)": np.full_like(time, 1.5),
              "v(tank_n)": np.full_like(time, 1.5) + 1e-3 * np.sin(1e9 * time)}
    with pytest.raises(BenchError, match="did not start"):
        benchparts.tank_frequency(record, "band0_0.txt")


def test_loop_band_picks_the_nearest_in_both_orders():
    target = benchparts.F_VCO
    below_nearer = [[target + 40e6], [target - 10e6], [target - 90e6]]
    above_nearer = [[target + 10e6], [target - 40e6], [target - 90e6]]
    assert blocks.loop_band(below_nearer, 0) == 1
    assert blocks.loop_band(above_nearer, 0) == 0


# Loop's band by search

def falling_level(top_hz, step_hz=55e6):
    return [top_hz - band * step_hz for band in range(16)]


def counted(level):
    calls = []

    def measure(band):
        calls.append(band)
        return level[band]
    return measure, calls


def check_search(level):
    measure, calls = counted(level)
    band, freqs = blocks.search_band(measure)
    whole = blocks.loop_band([[freq] for freq in level], 0)
    print(f"band 0 at {level[0] / 1e9:.4f} GHz: band {band} after runs {calls}, "
          f"the whole level gives {whole}")
    assert band == whole
    assert len(calls) == len(set(calls)) <= 5
    assert freqs == {code: level[code] for code in calls}
    return band


@pytest.mark.parametrize("top_hz", [5.0e9 + 55e6 * band + offset for band in range(16)
                                    for offset in (-20e6, 0.0, 20e6)])
def test_search_band_finds_the_nearest_with_frequency_falling(top_hz):
    check_search(falling_level(top_hz))


@pytest.mark.parametrize("bottom_hz", [5.0e9 - 55e6 * band + offset for band in range(16)
                                       for offset in (-20e6, 0.0, 20e6)])
def test_search_band_finds_the_nearest_with_frequency_rising(bottom_hz):
    check_search(falling_level(bottom_hz, -55e6))


@pytest.mark.parametrize("step_hz", [60e6, -60e6])
def test_search_band_keeps_the_lower_code_on_a_tie(step_hz):
    level = falling_level(5.0e9 + 6.5 * step_hz, step_hz)
    print(f"bands 6 and 7 at {level[6] / 1e9:.3f} and {level[7] / 1e9:.3f} GHz")
    assert abs(level[6] - 5e9) == abs(level[7] - 5e9)
    assert check_search(level) == 6


@pytest.mark.parametrize("level, expected", [
    (falling_level(6.5e9), 15),
    (falling_level(4.9e9), 0),
    (falling_level(4.0e9, -55e6), 15),
    (falling_level(5.1e9, -55e6), 0),
])
def test_search_band_keeps_the_end_band_beyond_the_range(level, expected):
    assert check_search(level) == expected


def test_search_band_fails_when_the_bands_do_not_run_one_way():
    level = falling_level(5.6e9)
    level[10] = level[4]
    measure, _ = counted(level)
    with pytest.raises(BenchError, match="do not run one way.*band 10 5.3800"):
        blocks.search_band(measure)
    level = falling_level(5.6e9)
    level[8] = level[7]
    measure, _ = counted(level)
    with pytest.raises(BenchError, match="band 7 5.2150, band 8 5.2150"):
        blocks.search_band(measure)


def test_sweep_deck_alters_each_band_and_level():
    corner = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.2)
    text = blocks.sweep_deck(corner, [0.4, 0.6, 0.8], [(10, [0, 2])])
    steps = [line for line in text.splitlines() if line.startswith(("alter", "tran", "wrdata"))]
    assert steps[:8] == ["alter vb0 dc = 0", "alter vd0 dc = 0", "alter vb1 dc = 1.2",
                         "alter vd1 dc = 1.2", "alter vb2 dc = 0", "alter vd2 dc = 0",
                         "alter vb3 dc = 1.2", "alter vd3 dc = 1.2"]
    assert [line for line in steps[8:] if not line.startswith("tran")] == [
        "alter vvctrl dc = 0.400000", "wrdata band10_0.txt v(tank_p) v(tank_n)",
        "alter vvctrl dc = 0.800000", "wrdata band10_2.txt v(tank_p) v(tank_n)"]


def fake_sweep(level_hz, calls):
    """Stand-in for run_ngspice that writes a tank record for each band and level the band
    sweep's deck asks for, at level_hz[level][band]."""
    def run(corner, name, text):
        calls.append(name)
        band = 0
        for line in text.splitlines():
            if line.startswith("alter vb"):
                index, value = int(line[8]), float(line.split("=")[1])
                band = band & ~(1 << index) | (1 << index if value > 0 else 0)
            found = re.match(r"wrdata band(\d+)_(\d+)\.txt", line)
            if found:
                assert int(found.group(1)) == band
                level = int(found.group(2))
                write_tank(Path(corner.dir) / found.group(0).split()[1], level_hz[level][band])
        return "", 1.5
    return run


def test_loop_table_holds_the_loop_band_alone(tmp_path, monkeypatch):
    level_hz = [falling_level(5.40e9 + offset) for offset in (-40e6, 0.0, 45e6)]
    calls = []
    monkeypatch.setattr(blocks, "run_ngspice", fake_sweep(level_hz, calls))
    corner = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.2,
                                   dir=tmp_path)
    table, band, cpu = blocks.loop_table(corner, [0.4, 0.6, 0.8])
    full = [[level_hz[level][code] for level in range(3)] for code in range(16)]
    print(f"runs {calls}, band {band}")
    assert band == blocks.loop_band(full, 1) == 7
    assert table[band] == pytest.approx(full[band], rel=2e-5)
    assert [code for code, row in enumerate(table) if row is not None] == [band]
    assert calls[-1] == "band_row" and len(calls) <= 6
    assert cpu == pytest.approx(1.5 * len(calls))
    params = {"tune_v": [0.4, 0.6, 0.8], "band_f": table}
    assert benchparts.lock_point(params, band)[0] == pytest.approx(0.6 - 15e6 / 200e6, abs=2e-3)
    with pytest.raises(BenchError, match="band 8 was not characterised"):
        benchparts.lock_point(params, 8)
    with pytest.raises(BenchError, match="band 0 was not characterised"):
        benchparts.tuning(params, 0, 0.6)


def test_loop_table_fails_when_the_row_falls_with_vctrl(tmp_path, monkeypatch):
    level_hz = [falling_level(5.40e9 + offset) for offset in (-40e6, 0.0, -45e6)]
    monkeypatch.setattr(blocks, "run_ngspice", fake_sweep(level_hz, []))
    corner = types.SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=1.2,
                                   dir=tmp_path)
    with pytest.raises(BenchError, match="band 7 does not rise with vctrl"):
        blocks.loop_table(corner, [0.4, 0.6, 0.8])


# Loop filter fit and tables

def test_filter_fit_recovers_r_c1_c2():
    freq = np.logspace(4, math.log10(3e8), 36)
    for r, c1, c2 in ((12e3, 80e-12, 1.0e-12), (9e3, 60e-12, 2.0e-12)):
        admittance = benchparts.filter_admittance(freq, r, c1, c2)
        fit = benchparts.fit_filter(freq, admittance)
        assert fit[:3] == pytest.approx((r, c1, c2), rel=1e-4)
        assert fit[3] < 1e-6


def test_filter_fit_reports_a_poor_fit():
    freq = np.logspace(4, math.log10(3e8), 36)
    admittance = benchparts.filter_admittance(freq, 12e3, 80e-12, 1e-12) * (1 + 0.1 * (freq > 1e7))
    assert benchparts.fit_filter(freq, admittance)[3] > benchparts.FIT_TOLERANCE


def test_filter_fit_rejects_a_non_filter():
    freq = np.logspace(4, 8, 12)
    with pytest.raises(BenchError, match="not that of a loop filter"):
        benchparts.fit_filter(freq, -benchparts.filter_admittance(freq, 12e3, 80e-12, 1e-12))


def write_ac(path, rows, header="frequency yr yi"):
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


def test_read_table(tmp_path):
    write_ac(tmp_path / "ac.txt", ["1e4 1e-7 5e-6", "1e5 2e-5 4e-5"])
    table = benchparts.read_table(tmp_path / "ac.txt", "frequency", ["yr", "yi"])
    assert list(table["yi"]) == [5e-6, 4e-5]
    assert list(table["frequency"]) == [1e4, 1e5]


@pytest.mark.parametrize("rows, header, message", [
    (["1e4 1e-7 5e-6", "1e5 2e-5"], "frequency yr yi", "2 values where"),
    (["1e4 1e-7 5e-6", "1e5 2e-5 x"], "frequency yr yi", "non-numeric"),
    (["1e4 1e-7 5e-6", "1e5 2e-5 inf"], "frequency yr yi", "not finite"),
    (["1e4 1e-7 5e-6", "1e5 2e-5 4e-5"], "frequency yr yq", "no column yi"),
    (["1e4 1e-7 5e-6", "1e5 2e-5 4e-5"], "time yr yi", "not frequency"),
    (["1e4 1e-7 5e-6"], "frequency yr yi", "1 data lines"),
])
def test_read_table_fails_on_bad_input(tmp_path, rows, header, message):
    write_ac(tmp_path / "ac.txt", rows, header)
    with pytest.raises(BenchError, match=message):
        benchparts.read_table(tmp_path / "ac.txt", "frequency", ["yr", "yi"])


def test_wire_load_of_the_top_level():
    assert benchparts.wire_load("vctrl") == pytest.approx(32e-15)
    assert benchparts.wire_load("fb_ck") == pytest.approx(11e-15)
    with pytest.raises(BenchError, match="0 wire loads"):
        benchparts.wire_load("nonet")


def test_spice_numbers():
    assert benchparts.spice_number("32f") == pytest.approx(32e-15)
    assert benchparts.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert benchparts.spice_number("2e-12") == pytest.approx(2e-12)
    with pytest.raises(BenchError):
        benchparts.spice_number("3x")


# Reset pulse

def pulse_record(offset, overlap, skip_dn=None):
    """Four cycles of 10 ns: ref_ck at 1 ns, fb_ck offset, the lagging output on for overlap
    and the leading one from its own edge until both reset together."""
    time = np.arange(0, 40 * NS, 5 * PS)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    upb = np.full_like(time, 1.2)
    dn = np.zeros_like(time)
    for cycle in range(4):
        ref_edge = 1 * NS + 10 * NS * cycle
        fb_edge = ref_edge + offset
        ref[(time >= ref_edge) & (time < ref_edge + 5 * NS)] = 1.2
        fb[(time >= fb_edge) & (time < fb_edge + 5 * NS)] = 1.2
        end = max(ref_edge, fb_edge) + overlap
        upb[(time >= ref_edge) & (time < end)] = 0
        if cycle != skip_dn:
            dn[(time >= fb_edge) & (time < end)] = 1.2
    return {"time": time, "v(ref_ck)": ref, "v(fb_ck)": fb, "v(upb)": upb, "v(dn)": dn}


def test_overlap_and_offset_with_feedback_late_and_early():
    overlap, offset = benchparts.overlaps(pulse_record(20 * PS, 250 * PS), 0.6, 10 * NS)
    assert overlap == pytest.approx(250 * PS, abs=6 * PS)
    assert offset == pytest.approx(20 * PS, abs=6 * PS)
    overlap, offset = benchparts.overlaps(pulse_record(-40 * PS, 180 * PS), 0.6, 10 * NS)
    assert overlap == pytest.approx(180 * PS, abs=6 * PS)
    assert offset == pytest.approx(-40 * PS, abs=6 * PS)


def test_overlap_fails_without_a_down_pulse_or_feedback():
    with pytest.raises(BenchError, match="0 up or dn edges"):
        benchparts.overlaps(pulse_record(0, 250 * PS, skip_dn=3), 0.6, 10 * NS)
    record = pulse_record(0, 250 * PS)
    record["v(fb_ck)"] = np.zeros_like(record["time"])
    with pytest.raises(BenchError, match="no fb_ck edge"):
        benchparts.overlaps(record, 0.6, 10 * NS)


# Tuning and the closed-form loop

def tuning_params():
    rows = [[5.00e9 + 40e6 * band + step for step in (-50e6, -10e6, 50e6)] for band in range(16)]
    return {"tune_v": [0.4, 0.6, 0.8], "band_f": rows, "f_ref": benchparts.F_REF,
            "n_div": benchparts.N_DIV, "icp_up": [240e-6] * 16, "icp_dn": [230e-6] * 16,
            "r": 12e3, "c1": 80e-12, "c2": 1.33e-12}


def test_lock_point_in_each_segment_and_beyond():
    params = tuning_params()
    volts, slope = benchparts.lock_point(params, 0)
    assert volts == pytest.approx(0.6 + 1 / 30) and slope == pytest.approx(300e6)
    volts, slope = benchparts.lock_point(params, 0, 4.98e9)
    assert volts == pytest.approx(0.55) and slope == pytest.approx(200e6)
    volts, slope = benchparts.lock_point(params, 0, 5.11e9)
    assert volts == pytest.approx(1.0) and slope == pytest.approx(300e6)
    volts, slope = benchparts.lock_point(params, 1, 4.97e9)
    assert volts == pytest.approx(0.3) and slope == pytest.approx(200e6)
    assert benchparts.tuning(params, 0, 0.3) == pytest.approx((4.93e9, 200e6))


def test_lock_point_fails_on_a_falling_band():
    params = tuning_params()
    params["band_f"][2] = params["band_f"][2][::-1]
    with pytest.raises(BenchError, match="band 2: tuning slope is not positive"):
        benchparts.lock_point(params, 2)


def test_closed_loop_matches_the_second_order_loop():
    icp, kvco, r, c1, n_div = 234e-6, 200e6, 12e3, 80e-12, 32
    omega_n = math.sqrt(icp * kvco / (n_div * c1))
    zeta = icp * kvco * r / n_div / (2 * omega_n)
    # solve |H|^2 = 10^-0.3 for x = (omega / omega_n)^2
    power = 10 ** -0.3
    linear = 2 * power - 4 * zeta ** 2 * (power - 1)
    x = (linear + math.sqrt(linear ** 2 - 4 * power * (power - 1))) / (2 * power)
    expected = omega_n * math.sqrt(x) / (2 * math.pi)
    bandwidth, peaking = blocks.closed_loop(icp, kvco, r, c1, 1e-18, n_div)
    print(f"second order: {bandwidth / 1e6:.4f} MHz against {expected / 1e6:.4f} MHz")
    assert bandwidth == pytest.approx(expected, rel=1e-4)
    assert 0 < peaking < 1


def test_closed_loop_of_the_plan():
    bandwidth, peaking = blocks.closed_loop(234e-6, 200e6, 12e3, 80e-12, 1.33e-12)
    assert bandwidth == pytest.approx(3.76e6, rel=0.01)
    assert peaking == pytest.approx(0.435, abs=0.01)
    wider, _ = blocks.closed_loop(2 * 234e-6, 200e6, 12e3, 80e-12, 1.33e-12)
    assert wider > 1.7 * bandwidth


def test_closed_form_takes_the_mean_pump_current():
    params = tuning_params()
    bandwidth, peaking = blocks.closed_form(params, 0, 5)
    assert (bandwidth, peaking) == pytest.approx(
        blocks.closed_loop(235e-6, 300e6, 12e3, 80e-12, 1.33e-12), rel=1e-9)


# Model figures

def test_model_values_need_lock_and_one_operating_point():
    coldstart = {"locked": 1, "lock_time_us": 160.4, "band": 6, "trim": 4, "kvco_count": 138,
                 "trim_fail": 0, "state": 9}
    jtf = {"band": 6, "trim": 4, "bandwidth_mhz": 3.85, "peaking_db": 0.5}
    figures = blocks.model_values(coldstart, jtf)
    assert figures["lock_time_us"] == 160.4 and figures["bandwidth_mhz"] == 3.85
    with pytest.raises(BenchError, match="no lock from reset"):
        blocks.model_values(dict(coldstart, locked=0), jtf)
    with pytest.raises(BenchError, match="ran at band 7"):
        blocks.model_values(coldstart, dict(jtf, band=7))
    with pytest.raises(BenchError, match="peaking_db is None"):
        blocks.model_values(coldstart, dict(jtf, peaking_db=None))


def test_model_agrees_with_the_closed_form(model_binary):
    params = pllmodel.read_params(PARAMS)
    print("running the model's jitter transfer")
    jtf = pllmodel.run(model_binary, PARAMS, "jtf")
    bandwidth, peaking = blocks.closed_form(params, jtf["band"], jtf["trim"])
    print(f"model {jtf['bandwidth_mhz']:.3f} MHz {jtf['peaking_db']:.3f} dB, "
          f"closed form {bandwidth / 1e6:.3f} MHz {peaking:.3f} dB")
    assert jtf["bandwidth_mhz"] * 1e6 == pytest.approx(bandwidth, rel=0.03)
    assert 10 ** (jtf["peaking_db"] / 20) == pytest.approx(10 ** (peaking / 20), rel=0.01)
