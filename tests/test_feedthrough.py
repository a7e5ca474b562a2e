# Doubler feedthrough bench tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import feedthrough  # noqa: E402
import loopmeas  # noqa: E402
from spicerun import BenchError  # noqa: E402

NS = 1e-9
F0 = 5.0005e9
START = 6 * NS
STOP = 12 * NS


def ragged_time(stop=STOP, seed=7):
    """Time points with steps between 0.5 and 2 ps, as a trap run with a 2 ps limit gives."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, int(stop / 0.5e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def two_tone(time, dbc, f0=F0, f_out=None, phase=0.7):
    """Differential output with a 2 f0 carrier, its third harmonic and an f0 tone at dbc,
    and the tank at f0."""
    f_out = 2 * f0 if f_out is None else f_out
    carrier = 0.28
    out = (carrier * np.cos(2 * np.pi * f_out * time + 0.2)
           + 0.03 * np.cos(2 * np.pi * 3 * f_out * time)
           + carrier * 10 ** (dbc / 20) * np.cos(2 * np.pi * f0 * time + phase)
           + 0.004)
    tank = 0.57 * np.sin(2 * np.pi * f0 * time)
    return out, tank


# Tone amplitude

def test_tone_gives_the_peak_amplitude():
    print("a 0.3 V tone at f0 beside a 0.1 V tone at 2 f0")
    time = ragged_time()
    signal = 0.3 * np.cos(2 * np.pi * F0 * time + 1.1) + 0.1 * np.sin(2 * np.pi * 2 * F0 * time)
    periods = int((STOP - START) * F0)
    assert feedthrough.tone(time, signal, F0, START, periods) == pytest.approx(0.3, rel=1e-3)
    assert feedthrough.tone(time, signal, 2 * F0, START, 2 * periods) == pytest.approx(0.1, rel=1e-3)


def test_tone_fails_past_the_record():
    with pytest.raises(BenchError, match="run past the record"):
        feedthrough.tone(ragged_time(), np.zeros(ragged_time().size), F0, START, 40)


@pytest.mark.parametrize("damage, message", [
    (lambda t, s: (t, np.where(np.arange(s.size) == 500, np.nan, s)), "not finite"),
    (lambda t, s: (t[::-1], s), "monotonically"),
    (lambda t, s: (t, s[:-1]), "one length"),
])
def test_tone_fails_on_garbled_records(damage, message):
    time = ragged_time()
    signal = np.cos(2 * np.pi * F0 * time)
    time, signal = damage(time, signal)
    with pytest.raises(BenchError, match=message):
        feedthrough.tone(time, signal, F0, START, 10)


# Feedthrough

@pytest.mark.parametrize("dbc", [-30.0, -40.0])
def test_feedthrough_known_answers(dbc):
    print(f"two tones at {dbc:g} dBc on a ragged time grid")
    time = ragged_time()
    out, tank = two_tone(time, dbc)
    found, f0, low, high, f_out = feedthrough.feedthrough(time, out, tank, START)
    assert found == pytest.approx(dbc, abs=0.05)
    assert f0 == pytest.approx(F0, rel=1e-5)
    assert f_out == pytest.approx(2 * F0, rel=1e-5)
    assert high == pytest.approx(0.28, rel=2e-3)
    assert low == pytest.approx(0.28 * 10 ** (dbc / 20), rel=1e-2)


def test_floor_with_a_step_that_follows_the_phase():
    print("a pure 10 GHz tone on steps of 2 ps and 0.7 ps in alternate half cycles of f0")
    steps = [0.0]
    while steps[-1] < STOP:
        steps.append(steps[-1] + (2e-12 if (steps[-1] * F0) % 1 < 0.5 else 0.7e-12))
    time = np.array(steps)
    out, tank = two_tone(time, -300.0)
    found = feedthrough.feedthrough(time, out, tank, START)[0]
    assert -80 < found < -65


def test_feedthrough_tells_the_tones_apart():
    print("the f0 tone 10 dB below the carrier reads -10 dBc, not +10")
    time = ragged_time()
    out, tank = two_tone(time, -10.0)
    found = feedthrough.feedthrough(time, out, tank, START)[0]
    assert found == pytest.approx(-10.0, abs=0.05)


def test_feedthrough_orders_two_records():
    print("a worse record reads higher in either order")
    time = ragged_time()
    results = [feedthrough.feedthrough(time, *two_tone(time, dbc), START)[0]
               for dbc in (-45.0, -32.0)]
    assert results[0] < results[1]
    assert results == pytest.approx([-45.0, -32.0], abs=0.05)


def test_feedthrough_fails_when_the_doubler_slips():
    print("output 1% off twice the VCO")
    time = ragged_time()
    out, tank = two_tone(time, -40.0, f_out=2.02 * F0)
    with pytest.raises(BenchError, match="not locked"):
        feedthrough.feedthrough(time, out, tank, START)


def test_feedthrough_fails_on_a_short_record():
    print("a record that ends 1 ns after the settling time")
    time = ragged_time(stop=START + 1 * NS)
    out, tank = two_tone(time, -40.0)
    with pytest.raises(BenchError, match="at least"):
        feedthrough.feedthrough(time, out, tank, START)


def test_feedthrough_fails_on_a_record_ending_early():
    time = ragged_time(stop=5 * NS)
    out, tank = two_tone(time, -40.0)
    with pytest.raises(BenchError, match="ends before"):
        feedthrough.feedthrough(time, out, tank, START)


def test_feedthrough_fails_on_a_dead_tank():
    print("a tank that never starts")
    time = ragged_time()
    out, _ = two_tone(time, -40.0)
    with pytest.raises(BenchError, match="rising crossings"):
        feedthrough.feedthrough(time, out, np.zeros(time.size), START)


# Record reading and figures

def write_record(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_measure_from_a_written_record(tmp_path):
    print("figures from a record written as wrdata writes it")
    time = ragged_time()
    out, tank = two_tone(time, -35.0)
    columns = {"v(out_p)": 0.9 + out / 2, "v(out_n)": 0.9 - out / 2,
               "v(tank_p)": 1.2 + tank / 2, "v(tank_n)": 1.2 - tank / 2,
               "v(dtank_p)": 1.3 + out, "v(dtank_n)": 1.3 - out,
               "v(vctrl)": 0.74 + 2e-4 * np.cos(2 * np.pi * F0 * time)
               + 3e-3 * np.cos(2 * np.pi * 2 * F0 * time),
               "v(tail)": 0.45 + 0.05 * np.cos(2 * np.pi * 2 * F0 * time)
               + 0.005 * np.cos(2 * np.pi * F0 * time + 1.0)}
    path = tmp_path / "doubler.txt"
    write_record(path, time, columns)
    table = loopmeas.read_wrdata(path, feedthrough.VECTORS)
    figures = feedthrough.measure(table, START)
    assert figures["feedthrough_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert figures["vctrl_f0_mv"] == pytest.approx(0.2, rel=1e-2)
    assert figures["vctrl_2f0_mv"] == pytest.approx(3.0, rel=1e-2)
    assert figures["vctrl_mean_v"] == pytest.approx(0.74, abs=1e-4)
    assert figures["dtank_feedthrough_dbc"] == pytest.approx(-35.0, abs=0.05)
    assert figures["tail_f0_db"] == pytest.approx(-20.0, abs=0.05)


def test_a_garbled_record_fails(tmp_path):
    time = ragged_time(stop=1 * NS)
    columns = {name: np.zeros(time.size) for name in feedthrough.VECTORS}
    path = tmp_path / "doubler.txt"
    write_record(path, time, columns)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loopmeas.MeasureError, match="non-numeric"):
        loopmeas.read_wrdata(path, feedthrough.VECTORS)


# Preset and deck

def test_preset_known_answer():
    assert feedthrough.preset(1.2, 4.9721e9) == pytest.approx(0.7395)
    assert feedthrough.preset(1.14, 5.02e9) == pytest.approx(0.47)


@pytest.mark.parametrize("f_mid", [4.85e9, 5.15e9])
def test_preset_outside_the_pump_range_fails(f_mid):
    with pytest.raises(BenchError, match="lies outside"):
        feedthrough.preset(1.2, f_mid)


class FakeCorner:
    name = "tt"
    vdd = 1.2
    vddh = 1.5
    header = "header.spice"
    netlist = "cells.spice"


def test_deck_keeps_the_idle_pump_and_filter_preset():
    print("deck at band 7 from 0.7395 V")
    text = feedthrough.deck(FakeCorner(), 7, 0.7395, STOP)
    lines = text.splitlines()
    assert "xcp vdd 0 ib_cp 0 vdd 0 vdd t0 t1 t2 t3 0 0 vctrl cp" in lines
    assert not any(line.startswith("rib_cp") for line in lines)
    assert ".ic v(vctrl)=0.739500 v(xlpf.mid)=0.739500" in lines
    assert any(line.startswith("cw_vctrl vctrl 0 4.4") for line in lines)
    assert "xlpf vctrl 0 lpf" in lines
    assert ".option method=trap" in lines
    assert f"tran 1p {STOP:.6e} 0 2p" in lines
    assert "vb0 b0 0 1.2" in lines and "vd3 d3 0 0" in lines
    assert "vt0 t0 0 1.2" in lines and "vt1 t1 0 0" in lines and "vt2 t2 0 1.2" in lines
