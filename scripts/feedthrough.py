#!/usr/bin/env python3
# 5 GHz feedthrough at the doubled output

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandpick  # noqa: E402
import loopmeas  # noqa: E402
from benchparts import wire_load  # noqa: E402
from spicerun import (BenchError, Corner, check_record, code_sources, preamble,  # noqa: E402
                      run_ngspice, write_spiceinit)

F_VCO = 5.0e9
TRIM_RESET = 5
NOMINAL_KVCO = 200e6
VCTRL_MARGIN = 0.3

# The window from 4 to 10 ns read within 0.5 dB of the one from 6 to 12 ns in all 15
# samples of the three corners, since the tail carries its f0 from the first cycles.
STOP_NS = 10.0
SETTLE_NS = 4.0
MAX_STEP = "2p"
CPU_LIMIT = 400

# Linear interpolation leaves an error at f0 only where the time step follows the VCO's
# phase. Steps of 2 ps on one half cycle and 0.7 ps on the other read -71 dBc from a pure
# 10 GHz tone, and the bench's runs step an even 2 ps almost throughout.
GRID_STEP = 0.25e-12
MIN_PERIODS = 8
LOCK_TOLERANCE = 2e-3

# A kick of 4 mA across the tank starts it near its working swing.
KICK = "pulse(0 4m 10p 20p 20p 100p 1)"

VECTORS = ["v(out_p)", "v(out_n)", "v(tank_p)", "v(tank_n)", "v(dtank_p)", "v(dtank_n)",
           "v(vctrl)", "v(tail)"]


def log(text):
    print(f"feedthrough: {text}", file=sys.stderr, flush=True)


# Tones by quadrature

def tone(time, signal, freq, start, periods):
    """Peak amplitude of the component of signal at freq over a Hann window that spans
    the given number of whole periods of freq from start.

    The record is resampled by linear interpolation onto a uniform grid of GRID_STEP.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise BenchError("tone: time and signal must be 1-D arrays of one length")
    if time.size < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise BenchError("tone: the record is empty or holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("tone: time does not rise monotonically")
    if not (math.isfinite(freq) and freq > 0):
        raise BenchError(f"tone: frequency {freq!r} is not positive")
    span = periods / freq
    if start < time[0] or start + span > time[-1] * (1 + 1e-12):
        raise BenchError(f"tone: {periods} periods of {freq / 1e9:.4f} GHz from "
                         f"{start * 1e9:.3f} ns run past the record "
                         f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    count = int(round(span / GRID_STEP))
    grid = start + np.arange(count) * (span / count)
    values = np.interp(grid, time, signal)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    phasor = np.sum(values * window * np.exp(-2j * np.pi * freq * (grid - start)))
    return float(2 * abs(phasor) / np.sum(window))


def output_frequency(time, out, start):
    """Mean frequency of the output from its crossings of its mean after start.

    An f0 tone shifts alternate output edges the opposite way, so the span runs over an
    even number of output periods.
    """
    inside = time >= start
    level = float(np.mean(out[inside])) if inside.any() else 0.0
    edges = loopmeas.rising_edges(time, out, level)
    edges = edges[edges >= start]
    pairs = (edges.size - 1) // 2
    if pairs < MIN_PERIODS:
        raise BenchError(f"feedthrough: {edges.size} output edges after {start * 1e9:.3f} ns, "
                         f"at least {2 * MIN_PERIODS + 1} needed")
    return 2 * pairs / (edges[2 * pairs] - edges[0])


def feedthrough(time, out, tank, start):
    """Feedthrough in dBc of the output's f0 against its 2 f0, with f0 measured on the tank.

    Returns (dBc, f0 in Hz, amplitude at f0, amplitude at 2 f0, output frequency in Hz).
    The window spans whole periods of f0 from start to the end of the record.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] <= start:
        raise BenchError(f"feedthrough: the record ends before {start * 1e9:.3f} ns")
    try:
        f0 = loopmeas.frequency(time, tank, 0.0, start=start)
    except (loopmeas.MeasureError, ValueError) as error:
        raise BenchError(f"feedthrough: tank {error}") from None
    f_out = output_frequency(time, out, start)
    periods = int(math.floor((time[-1] - start) * f0 * (1 - 1e-9)))
    if periods < MIN_PERIODS:
        raise BenchError(f"feedthrough: {periods} whole periods of f0 after "
                         f"{start * 1e9:.3f} ns, at least {MIN_PERIODS} needed")

    # check the doubler follows twice the VCO
    if abs(f_out / (2 * f0) - 1) > LOCK_TOLERANCE:
        raise BenchError(f"feedthrough: output at {f_out / 1e9:.4f} GHz, not twice the VCO's "
                         f"{f0 / 1e9:.4f} GHz; the doubler is not locked")
    low = tone(time, out, f0, start, periods)
    high = tone(time, out, 2 * f0, start, 2 * periods)
    return ratio_db(low, high, "output"), f0, low, high, f_out


def ratio_db(low, high, name):
    """20 log10 of the f0 tone against the 2 f0 tone of one signal."""
    if not high > 0:
        raise BenchError(f"feedthrough: no 2 f0 tone on the {name}")
    if not low > 0:
        raise BenchError(f"feedthrough: the f0 tone on the {name} is exactly zero, "
                         "the record is suspect")
    return 20 * math.log10(low / high)


# Band and preset

def loop_band(corner):
    """The loop's band and its VCO frequency at vdd/2 from bandpick."""
    band, f_mid = bandpick.pick_band(corner)
    if not (isinstance(band, int) and 0 <= band <= 15):
        raise BenchError(f"bandpick gave band {band!r}")
    if not (math.isfinite(f_mid) and f_mid > 0):
        raise BenchError(f"bandpick gave {f_mid!r} Hz at vdd/2")
    return band, f_mid


def preset(vdd, f_mid):
    """vctrl that lands the band on 5.000 GHz at the nominal Kvco, inside the pump's range."""
    volts = vdd / 2 + (F_VCO - f_mid) / NOMINAL_KVCO
    if not VCTRL_MARGIN <= volts <= vdd - VCTRL_MARGIN:
        raise BenchError(f"preset {volts:.3f} V for {f_mid / 1e9:.4f} GHz at vdd/2 lies outside "
                         f"{VCTRL_MARGIN:g} to {vdd - VCTRL_MARGIN:g} V")
    return volts


# Deck

def deck(corner, band, vctrl, stop):
    """The oscillator chain as bandpick builds it, with the idle pump on vctrl in place of
    the load on ib_cp.

    The .ic holds vctrl and the filter's inner node at the preset for the operating point,
    which charges C1 and C2 to it, and then frees them.
    """
    lines = bandpick.chain(corner, band)
    idle_load = [line for line in lines if line.split()[:2] == ["rib_cp", "ib_cp"]]
    if len(idle_load) != 1:
        raise BenchError(f"bandpick.chain has {len(idle_load)} loads on ib_cp, 1 expected")
    lines.remove(idle_load[0])
    lines = [preamble(corner, "doubler feedthrough"), *lines,
             "xcp vdd 0 ib_cp 0 vdd 0 vdd t0 t1 t2 t3 0 0 vctrl cp",
             f"cw_ib_cp ib_cp 0 {wire_load('ib_cp'):.4e}",
             *code_sources(corner, "t", TRIM_RESET),
             f"ikick tank_n tank_p {KICK}",
             bandpick.filter_preset(vctrl),
             f".save {' '.join(VECTORS)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {stop:.6e} 0 {MAX_STEP}",
             f"wrdata doubler.txt {' '.join(VECTORS)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(table, start):
    """The bench's figures from a checked record."""
    time = table["time"]
    out = table["v(out_p)"] - table["v(out_n)"]
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    dtank = table["v(dtank_p)"] - table["v(dtank_n)"]
    dbc, f0, low, high, f_out = feedthrough(time, out, tank, start)
    periods = int(math.floor((time[-1] - start) * f0 * (1 - 1e-9)))
    vctrl = table["v(vctrl)"]
    ripple = tone(time, vctrl, f0, start, periods)
    ripple_2f0 = tone(time, vctrl, 2 * f0, start, 2 * periods)
    dtank_dbc = ratio_db(tone(time, dtank, f0, start, periods),
                         tone(time, dtank, 2 * f0, start, 2 * periods), "doubler tank")
    tail_db = ratio_db(tone(time, table["v(tail)"], f0, start, periods),
                       tone(time, table["v(tail)"], 2 * f0, start, 2 * periods), "VCO tail")
    common = (table["v(dtank_p)"] + table["v(dtank_n)"]) / 2
    common_f0 = tone(time, common, f0, start, periods)
    return {
        "feedthrough_dbc": dbc,
        "f0_ghz": f0 / 1e9,
        "fout_ghz": f_out / 1e9,
        "out_2f0_mv": high * 1e3,
        "out_f0_mv": low * 1e3,
        "tank_mv": tone(time, tank, f0, start, periods) * 1e3,
        "dtank_feedthrough_dbc": dtank_dbc,
        "dtank_common_f0_mv": common_f0 * 1e3,
        "tail_f0_db": tail_db,
        "vctrl_f0_mv": ripple * 1e3,
        "vctrl_2f0_mv": ripple_2f0 * 1e3,
        "vctrl_mean_v": loopmeas.window_mean(time, vctrl, start, time[-1]),
    }


def main():
    corner = Corner()
    write_spiceinit(corner.dir)
    log(f"corner {corner.name}, vdd {corner.vdd} V, vddh {corner.vddh} V, run folder {corner.dir}")
    band, f_mid = loop_band(corner)
    vctrl = preset(corner.vdd, f_mid)
    log(f"band {band} at {f_mid / 1e9:.4f} GHz at vdd/2, vctrl preset {vctrl:.4f} V")

    stop = STOP_NS * 1e-9
    _, cpu = run_ngspice(corner, "doubler", deck(corner, band, vctrl, stop), cpu_limit=CPU_LIMIT)
    try:
        table = loopmeas.read_wrdata(Path(corner.dir) / "doubler.txt", VECTORS)
    except loopmeas.MeasureError as error:
        raise BenchError(f"doubler: {error}") from None
    check_record(table, stop, "doubler")
    figures = measure(table, SETTLE_NS * 1e-9)
    log(f"f0 {figures['f0_ghz']:.4f} GHz, output {figures['fout_ghz']:.4f} GHz, "
        f"vctrl ripple {figures['vctrl_f0_mv']:.3f} mV at f0")

    print(f"feedthrough_dbc = {figures['feedthrough_dbc']:.3f}")
    for name, value in figures.items():
        if name != "feedthrough_dbc":
            print(f"{name} = {value:.5g}")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_total_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"feedthrough: error: {error}", file=sys.stderr)
        sys.exit(1)
