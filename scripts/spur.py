#!/usr/bin/env python3
# Reference spur of the pump side

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchparts  # noqa: E402
from benchparts import F_REF  # noqa: E402
from spicerun import BenchError  # noqa: E402

MIN_CYCLES = 2
SAMPLES_PER_CYCLE = 256
HARMONICS = 8


def log(text):
    print(f"spur: {text}", file=sys.stderr, flush=True)


# Tone and conversion

def tone_amplitude(time, value, freq, start, stop, harmonics=HARMONICS):
    """Amplitude of the component at freq over the whole cycles from start to stop.

    The record is resampled evenly and fitted with an offset, a linear drift and the first
    harmonics of freq, so the drift of a loop that is not quite locked does not leak into it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError("tone: time and value must be 1-D records of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise BenchError("tone: the record is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("tone: time does not rise through the record")
    if not freq > 0:
        raise BenchError(f"tone: frequency {freq:g} Hz is not positive")
    cycles = math.floor((stop - start) * freq + 0.01)
    if cycles < MIN_CYCLES:
        raise BenchError(f"tone: {cycles} whole cycles between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns, at least {MIN_CYCLES} needed")
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"tone: the record spans {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = time[(time >= start) & (time <= stop)]
    gaps = np.diff(np.concatenate([[start], inside, [stop]]))
    if np.max(gaps) > 1 / (8 * harmonics * freq):
        raise BenchError(f"tone: a gap of {np.max(gaps) * 1e12:.0f} ps between samples is too "
                         f"coarse for {harmonics} harmonics of {freq / 1e6:g} MHz")

    # fit offset, drift and harmonics on an even grid
    count = cycles * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) / (SAMPLES_PER_CYCLE * freq)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * freq * (grid - start)
    columns = [np.ones(count), (grid - start) * freq]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    weights = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)[0]
    return float(math.hypot(weights[2], weights[3]))


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """Output spur in dBc of a tone of amplitude on vctrl, with the doubled output's gain.

    Narrowband FM: the doubler doubles the deviation, and each sideband is half the index.
    """
    if not (kvco > 0 and amplitude > 0 and f_ref > 0):
        raise BenchError(f"spur: Kvco {kvco:g} Hz/V, tone {amplitude:g} V and reference "
                         f"{f_ref:g} Hz must all be positive")
    return 20 * math.log10(2 * kvco * amplitude / (2 * f_ref))


# Spur at the lock state

def measure(params, found):
    """Reference spur from the detector's last run at zero net charge, at the reset trim.

    found is detector.static_offset's result with the band and control voltage it ran at.
    Returns ref_spur_dbc and vctrl_ripple_mv.
    """
    _, kvco = benchparts.lock_point(params, found["band"])
    record = found["record"]
    amplitude = tone_amplitude(record["time"], record["v(vctrl)"], F_REF, *found["window"])
    dbc = spur_dbc(kvco, amplitude)
    log(f"band {found['band']}, vctrl {found['v_lock']:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V: "
        f"vctrl carries {amplitude * 1e3:.4f} mV at {F_REF / 1e6:g} MHz, {dbc:.2f} dBc at the "
        "output")
    return {"ref_spur_dbc": dbc, "vctrl_ripple_mv": amplitude * 1e3}
