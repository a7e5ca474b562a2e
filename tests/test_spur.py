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
    assert amplitude == pytest.approx(1.39e-3, rel=0.01, abs=0)


def test_tone_under_a_steep_drift():
    print("a 1.39 mV tone on a drift of 400 uV a cycle, which alone has 400 uV / pi = 127 uV at the tone")
    time = uneven_time(4)
    phase = 2 * np.pi * F_REF * time
    value = 0.65 + 400e-6 * time / T_REF + 1.39e-3 * np.sin(phase + 0.7)
    amplitude = spur.tone_amplitude(time, value, F_REF, 0.5 * T_REF, 3.5 * T_REF)
    assert amplitude == pytest.approx(1.39e-3, rel=1e-3, abs=0)


def test_tone_takes_whole_cycles_only():
    print("a window of 2.7 cycles is cut to 2 whole cycles")
    time = uneven_time(4)
    value = 2e-3 * np.cos(2 * np.pi * F_REF * time)
    assert spur.tone_amplitude(time, value, F_REF, 0.2 * T_REF, 2.9 * T_REF) == pytest.approx(
        2e-3, rel=0.01, abs=0)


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
