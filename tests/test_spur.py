# Reference spur tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spur  # noqa: E402
from spicerun import BenchError  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
PS = 1e-12
T_ON = 0.3e-9 + T_REF / 2


def uneven_time(cycles, seed=7):
    """Sample times like a transient's, dense at the edges and up to 20 ps apart between."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1 * PS, 20 * PS, size=int(cycles * T_REF / (10 * PS)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= cycles * T_REF]


# Tone among harmonics, offset and drift

def test_tone_among_harmonics_offset_and_drift():
    print("fitting a 1.39 mV tone under larger harmonics, an offset and a drift")
    time = uneven_time(4)
    phase = 2 * np.pi * F_REF * time
    value = (0.65 + 40e-6 * time / T_REF + 1.39e-3 * np.sin(phase + 0.7)
             + 2.5e-3 * np.cos(2 * phase) + 0.8e-3 * np.sin(3 * phase + 1.1))
    amplitude = spur.tone_amplitude(time, value, F_REF, 0.5 * T_REF, 3.5 * T_REF)
    assert amplitude == pytest.approx(1.39e-3, rel=0.01)


def test_tone_takes_whole_cycles_only():
    print("a window of 2.7 cycles is cut to 2 whole cycles")
    time = uneven_time(4)
    value = 2e-3 * np.cos(2 * np.pi * F_REF * time)
    assert spur.tone_amplitude(time, value, F_REF, 0.2 * T_REF, 2.9 * T_REF) == pytest.approx(
        2e-3, rel=0.01)


def test_tone_fails_on_a_short_record():
    time = uneven_time(4)
    value = 1e-3 * np.sin(2 * np.pi * F_REF * time)
    with pytest.raises(BenchError, match="1 whole cycles"):
        spur.tone_amplitude(time, value, F_REF, 0.5 * T_REF, 2.2 * T_REF)
    with pytest.raises(BenchError, match="the record spans"):
        spur.tone_amplitude(time, value, F_REF, 2.5 * T_REF, 4.8 * T_REF)


@pytest.mark.parametrize("damage, message", [
    ("nan", "not finite"),
    ("backwards", "does not rise"),
    ("gap", "too coarse"),
    ("length", "one length"),
])
def test_tone_fails_on_a_garbled_record(damage, message):
    time = uneven_time(4)
    value = 1e-3 * np.sin(2 * np.pi * F_REF * time)
    if damage == "nan":
        value[100] = np.nan
    elif damage == "backwards":
        time[200], time[201] = time[201], time[200]
    elif damage == "gap":
        keep = (time < 1.2 * T_REF) | (time > 1.3 * T_REF)
        time, value = time[keep], value[keep]
    else:
        value = value[:-1]
    with pytest.raises(BenchError, match=message):
        spur.tone_amplitude(time, value, F_REF, 0.5 * T_REF, 3.5 * T_REF)


# Conversion to the output

def test_spur_against_a_hand_figure():
    print("1.39 mV at 205.77 MHz/V: 2 x 205.77 MHz/V x 1.39 mV / (2 x 156.25 MHz) = 1.8305e-3")
    assert spur.spur_dbc(205.77e6, 1.39e-3) == pytest.approx(-54.748, abs=0.01)


def test_spur_rises_6_db_with_twice_the_tone():
    assert spur.spur_dbc(200e6, 2e-3) - spur.spur_dbc(200e6, 1e-3) == pytest.approx(
        20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (200e6, 0.0), (-200e6, 1e-3)])
def test_spur_needs_positive_inputs(kvco, amplitude):
    with pytest.raises(BenchError, match="must all be positive"):
        spur.spur_dbc(kvco, amplitude)


# Net charge and offset from a record

def square(time, first, high=1.2):
    """A clock of the reference period with 40 ps edges, rising first at first."""
    phase = ((time - first) / T_REF + 0.25) % 1 - 0.25
    return high * np.clip(np.minimum(phase, 0.5 - phase) * T_REF / (40 * PS) + 0.5, 0, 1)


def test_cycle_state_reads_charge_and_offset():
    print("a filter gaining 2 fC a cycle, fb_ck 12 ps late")
    time = np.arange(0, 5 * T_REF, 2 * PS)
    cycles = time / T_REF
    c1, c2 = 80e-12, 1.5e-12
    mid = 0.6 + 2e-15 / (c1 + c2) * cycles
    vctrl = mid + 0.3e-3 * np.sin(2 * np.pi * cycles)
    record = {"time": time, "v(ref_ck)": square(time, 0.3e-9),
              "v(fb_ck)": square(time, 0.3e-9 + 12 * PS), "v(vctrl)": vctrl, "v(xlpf.mid)": mid}
    charge, offset, window = spur.cycle_state(record, 1.2, c1, c2, T_ON)
    assert charge == pytest.approx(2e-15, rel=0.02)
    assert offset == pytest.approx(12 * PS, abs=0.5 * PS)
    assert window[1] - window[0] == pytest.approx(2 * T_REF)

    record["v(fb_ck)"] = square(time, 0.3e-9 - 12 * PS)
    record["v(xlpf.mid)"] = 0.6 - 2e-15 / (c1 + c2) * cycles
    record["v(vctrl)"] = record["v(xlpf.mid)"]
    charge, offset, _ = spur.cycle_state(record, 1.2, c1, c2, T_ON)
    assert charge == pytest.approx(-2e-15, rel=0.02)
    assert offset == pytest.approx(-12 * PS, abs=0.5 * PS)


def test_cycle_state_fails_without_edges_or_time():
    time = np.arange(0, 5 * T_REF, 2 * PS)
    flat = np.full(time.size, 0.6)
    record = {"time": time, "v(ref_ck)": square(time, 0.3e-9), "v(fb_ck)": np.zeros(time.size),
              "v(vctrl)": flat, "v(xlpf.mid)": flat}
    with pytest.raises(BenchError, match="no fb_ck edge"):
        spur.cycle_state(record, 1.2, 80e-12, 1.5e-12, T_ON)
    record["v(fb_ck)"] = square(time, 0.3e-9 + T_REF / 2)
    with pytest.raises(BenchError, match="no fb_ck edge near"):
        spur.cycle_state(record, 1.2, 80e-12, 1.5e-12, T_ON)
    short = {key: value[time < 4 * T_REF] for key, value in record.items()}
    with pytest.raises(BenchError, match="ref_ck edges"):
        spur.cycle_state(short, 1.2, 80e-12, 1.5e-12, T_ON)


# Secant step

def test_secant_finds_the_zero_in_both_orders():
    print("charge 3 fC at +5 ps and -1 fC at -5 ps cross zero at -2.5 ps")
    assert spur.next_offset([(5 * PS, 3e-15), (-5 * PS, -1e-15)]) == pytest.approx(-2.5 * PS)
    assert spur.next_offset([(-5 * PS, -1e-15), (5 * PS, 3e-15)]) == pytest.approx(-2.5 * PS)


def test_secant_fails_on_a_flat_charge():
    with pytest.raises(BenchError, match="does not move"):
        spur.next_offset([(0.0, 1e-15), (-10 * PS, 1e-15)])
