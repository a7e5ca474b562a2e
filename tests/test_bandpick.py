# Band pick tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bandpick  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
STOP = bandpick.RUN_NS * NS


def write_record(path, freq=5.1e9, stop=STOP, step=1e-12, amplitude=0.4, garble=None):
    time = np.arange(0.0, stop + step / 2, step)
    tank_p = 1.5 + amplitude * np.sin(2 * np.pi * freq * time)
    tank_n = 1.5 - amplitude * np.sin(2 * np.pi * freq * time)
    lines = ["time v(tank_p) v(tank_n)"]
    lines += [f"{t:.8e} {p:.8e} {n:.8e}" for t, p, n in zip(time, tank_p, tank_n)]
    if garble is not None:
        lines[garble[0]] = garble[1]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def table_measure(table):
    calls = []

    def measure(band):
        calls.append(band)
        return table[band]
    return measure, calls


# Nearer of two bands

def test_nearer_takes_the_higher_code_when_it_is_nearer():
    print("band 7 is 20 MHz below 5 GHz, band 6 is 30 MHz above")
    freqs = {6: 5.030e9, 7: 4.980e9}
    assert bandpick.nearer(6, 7, freqs) == 7


def test_nearer_takes_the_lower_code_when_it_is_nearer():
    print("band 6 is 20 MHz above 5 GHz, band 7 is 30 MHz below")
    freqs = {6: 5.020e9, 7: 4.970e9}
    assert bandpick.nearer(6, 7, freqs) == 6


def test_nearer_fails_on_an_unmeasured_band():
    with pytest.raises(BenchError, match="band 7 was not measured"):
        bandpick.nearer(6, 7, {6: 5.02e9})


# Bisection over the bands

def bands_from(top_hz, step_hz):
    return [top_hz - band * step_hz for band in range(16)]


@pytest.mark.parametrize("table, expected", [
    (bands_from(5.38e9, 60e6), 6),   # band 6 at 5.020 GHz, band 7 at 4.960 GHz
    (bands_from(5.44e9, 60e6), 7),   # band 7 at 5.020 GHz, band 8 at 4.960 GHz
    (bands_from(5.40e9, 60e6), 7),   # band 6 at 5.040 GHz, band 7 at 4.980 GHz
    (bands_from(5.20e9, 60e6), 3),   # band 3 at 5.020 GHz, band 4 at 4.960 GHz
    (bands_from(5.85e9, 60e6), 14),  # band 14 at 5.010 GHz, band 15 at 4.950 GHz
])
def test_search_finds_the_nearest_band(table, expected):
    print(f"searching a table with band 0 at {table[0] / 1e9:.3f} GHz")
    measure, calls = table_measure(table)
    band, freqs = bandpick.search(measure)
    nearest = min(range(16), key=lambda code: abs(table[code] - 5e9))
    assert band == nearest == expected
    assert len(calls) <= 5
    assert len(set(calls)) == len(calls)
    assert freqs[band] == table[band]


def test_search_keeps_the_end_band_beyond_the_range():
    print("every band above 5 GHz, then every band below")
    measure, _ = table_measure(bands_from(6.5e9, 60e6))
    assert bandpick.search(measure)[0] == 15
    measure, _ = table_measure(bands_from(4.9e9, 60e6))
    assert bandpick.search(measure)[0] == 0


def test_search_fails_when_a_higher_code_runs_faster():
    table = bands_from(5.38e9, 60e6)
    table[3] = 4.9e9
    measure, _ = table_measure(table)
    with pytest.raises(BenchError, match="band 7 runs at .* not below band 3"):
        bandpick.search(measure)


# Frequency of a free run

def test_tank_frequency_of_a_clean_record(tmp_path):
    print("reading a 5.1 GHz record")
    path = write_record(tmp_path / "run.txt", freq=5.1e9)
    assert bandpick.tank_frequency(path, STOP) == pytest.approx(5.1e9, rel=1e-4)


@pytest.mark.parametrize("garble, message", [
    ((500, "3.0e-10 1.5 x"), "non-numeric|values where"),
    ((500, "3.0e-10 1.5"), "values where the header"),
    ((0, "time v(tank_p) v(other)"), "no column v\\(tank_n\\)"),
    ((700, "nan nan nan"), "not finite"),
])
def test_tank_frequency_fails_on_a_garbled_record(tmp_path, garble, message):
    path = write_record(tmp_path / "run.txt", garble=garble)
    with pytest.raises(BenchError, match=message):
        bandpick.tank_frequency(path, STOP)


def test_tank_frequency_fails_on_a_short_record(tmp_path):
    path = write_record(tmp_path / "run.txt", stop=0.8 * NS)
    with pytest.raises(BenchError, match="short of the stop time"):
        bandpick.tank_frequency(path, STOP)


def test_tank_frequency_fails_on_a_missing_record(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bandpick.tank_frequency(tmp_path / "none.txt", STOP)


def test_tank_frequency_fails_when_the_tank_is_still(tmp_path):
    path = write_record(tmp_path / "run.txt", amplitude=0.0)
    with pytest.raises(BenchError, match="did not start"):
        bandpick.tank_frequency(path, STOP)


# Corner from a run folder

def test_run_corner_reads_the_header(tmp_path):
    header = "* slow\n.temp 125\n.param vdd=1.14\n.param vddh=1.425\n"
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = bandpick.RunCorner(tmp_path, tmp_path / "out")
    assert (corner.name, corner.vdd, corner.vddh) == ("slow", 1.14, 1.425)
    assert corner.dir.is_dir()


@pytest.mark.parametrize("header, message", [
    ("* slow\n.param vddh=1.425\n", "0 lines set vdd"),
    ("* slow\n.param vdd=1,14\n.param vddh=1.425\n", "not a number"),
    ("slow\n.param vdd=1.14\n.param vddh=1.425\n", "names no corner"),
])
def test_run_corner_fails_on_a_garbled_header(tmp_path, header, message):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(BenchError, match=message):
        bandpick.RunCorner(tmp_path, tmp_path / "out")


def test_run_corner_fails_without_cells(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n.param vddh=1.5\n")
    with pytest.raises(BenchError, match="missing input"):
        bandpick.RunCorner(tmp_path, tmp_path / "out")
