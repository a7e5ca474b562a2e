#!/usr/bin/env python3
# Doubler lock bench

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandpick  # noqa: E402
import loopmeas  # noqa: E402
from benchparts import KICK, MAX_STEP, control, spice_number, wire_load  # noqa: E402
from spicerun import (BenchError, Corner, check_record, preamble, run_ngspice,  # noqa: E402
                      write_spiceinit)

NS = 1e-9
EDGE_MARGIN_V = 0.3
POINT_NAMES = ("low", "mid", "high")

# Locked runs, counted after the doubler and its free copy have settled
LOCK_NS = 5.0
WINDOW_FROM_NS = 2.5

# A locked doubler moves 0.01 cycle over the window; one beating at 20 MHz moves 0.05
LOCK_DRIFT_CYCLES = 0.05

# Ramp runs, the doubler banks' control swept from 0 to vdd after a hold
HOLD_NS = 2.5
RAMP_NS = 10.0
SETTLE_NS = 1.0
GRID_NS = 0.02
TRACK_NS = 0.5
CODE_OFFSET = 3
SLIP_CYCLES = 0.5
EDGE_CYCLES = 0.25

CPU_LIMIT = {"lock": 200, "ramp": 400}
DBL_KICK = "pulse(0 0.5m 20p 10p 10p 50p 1)"
TAIL_EXTRA_ENV = "DBL_TAIL_EXTRA"

# Device terminals as (collector, base, emitter) nodes
DOUBLER_DEVICES = {
    "xdbl.xq1": ("dtank_p", "xdbl.base_p", "xdbl.emit"),
    "xdbl.xq2": ("dtank_n", "xdbl.base_n", "xdbl.emit"),
    "xdbl.xq3": ("dtank_p", "xdbl.inj_b", "xdbl.inj_e"),
    "xdbl.xq4": ("dtank_n", "xdbl.vbase", "xdbl.inj_e"),
}
DRIVER_DEVICES = {
    "xdrv.xq1": ("vddh", "dtank_p", "xdrv.fol_p"),
    "xdrv.xq2": ("vddh", "dtank_n", "xdrv.fol_n"),
    "xdrv.xq3": ("out_n", "xdrv.cml_p", "xdrv.tail"),
    "xdrv.xq4": ("out_p", "xdrv.cml_n", "xdrv.tail"),
    "xdrv.xq5": ("xdrv.vbias", "xdrv.vbias", "xdrv.vref"),
}

FREE_UNUSED_BIAS = ("ib_cp", "ib_vco", "ib_buf", "ib_div", "ib_cnv")
SIGNALS = ["tank_p", "tank_n", "dtank_p", "dtank_n", "ftank_p", "ftank_n"]


def log(text):
    print(f"dbl_lock: {text}", file=sys.stderr, flush=True)


def device_nodes():
    nodes = []
    for terminals in (*DOUBLER_DEVICES.values(), *DRIVER_DEVICES.values()):
        for node in terminals:
            if node != "vddh" and node not in nodes:
                nodes.append(node)
    return nodes


def vectors(names):
    return [f"v({name})" for name in names]


# Decks

def free_copy(control_net):
    """A second doubler with its bank and driver, its injection input on a quiet copy of
    the tail network, so it runs at the doubler's free-running frequency under the same
    loads and the same bank control."""
    return ["xfbias vdd vddh 0 en fib_cp fib_vco fib_buf fib_div fib_cnv fib_dbl fib_drv bias",
            *(f"rf{name} f{name} 0 7k" for name in FREE_UNUSED_BIAS),
            f"cw_fib_dbl fib_dbl 0 {wire_load('ib_dbl'):.4e}",
            f"cw_fib_drv fib_drv 0 {wire_load('ib_drv'):.4e}",
            "xfdbl vddh 0 fib_dbl quiet ftank_p ftank_n doubler",
            f"xfbank ftank_p ftank_n {control_net} d0 d1 d2 d3 vdd 0 dbl_bank",
            "xfdrv vddh 0 fib_drv ftank_p ftank_n fout_p fout_n outdrv",
            "rfload fout_p fout_n 100", f"cfpad_p fout_p 0 {bandpick.PAD}",
            f"cfpad_n fout_n 0 {bandpick.PAD}",
            f"cw_ftank_p ftank_p 0 {wire_load('dtank_p'):.4e}",
            f"cw_ftank_n ftank_n 0 {wire_load('dtank_n'):.4e}",
            "xlq quiet quiet_src 0 coil l=3n f=10g", "xcsq quiet_src 0 cap_cmim w=30u l=30u",
            f"cw_quiet quiet 0 {wire_load('tail'):.4e}",
            f"ifkick ftank_p ftank_n {DBL_KICK}"]


def kicks():
    return [f"ikick tank_n tank_p {KICK}", f"idkick dtank_p dtank_n {DBL_KICK}"]


def lock_deck(corner, name, band, vctrl, tail_extra):
    """Both banks on vctrl behind the filter, as in the top level, and the free copy on the
    same vctrl."""
    stop = LOCK_NS * NS
    names = SIGNALS + ["tail", "out_p", "out_n"] + device_nodes()
    lines = [preamble(corner, f"doubler locked at band {band}, vctrl {vctrl:.4f} V"),
             *bandpick.chain(corner, band, tail_extra=tail_extra),
             bandpick.filter_preset(vctrl), *free_copy("vctrl"), *kicks(),
             *control([f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt {' '.join(vectors(names))}"])]
    return "\n".join(lines), names, stop


def ramp_deck(corner, name, band, vctrl, code, rising, tail_extra):
    """The VCO bank held at vctrl behind the filter while both doubler banks take code and
    follow a ramp of their control across 0 to vdd, rising or falling."""
    stop = (HOLD_NS + RAMP_NS) * NS
    names = SIGNALS
    first, last = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
    ramp = f"vdctl dctl 0 pwl(0 {first:g} {HOLD_NS:g}n {first:g} {HOLD_NS + RAMP_NS:g}n {last:g})"
    lines = [preamble(corner, f"doubler ramp at band {band}, code {code}, vctrl {vctrl:.4f} V"),
             *bandpick.chain(corner, band, dbl_code=code, dbl_control="dctl",
                             tail_extra=tail_extra),
             bandpick.filter_preset(vctrl), ramp, *free_copy("dctl"), *kicks(),
             *control([f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt {' '.join(vectors(names))}"])]
    return "\n".join(lines), names, stop


def run_record(corner, name, text, names, stop, cpu_limit):
    _, cpu = run_ngspice(corner, name, text, cpu_limit=cpu_limit)
    try:
        record = loopmeas.read_wrdata(Path(corner.dir) / f"{name}.txt", vectors(names))
    except loopmeas.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    check_record(record, stop, f"{name}.txt")
    return {key[2:-1] if key.startswith("v(") else key: value
            for key, value in record.items()}, cpu


# Phase and frequency

def crossings(time, signal, name):
    """Zero crossings of a differential signal, rising and falling in turn, with the cycle
    count of each (half a cycle a crossing)."""
    rising = loopmeas.rising_edges(time, signal, 0.0)
    falling = loopmeas.rising_edges(time, -signal, 0.0)
    if rising.size < 3 or falling.size < 3:
        raise BenchError(f"{name}: {rising.size} rising and {falling.size} falling zero "
                         "crossings, the oscillator did not start")
    edges = np.sort(np.concatenate([rising, falling]))
    kinds = np.isin(edges, rising)
    if np.any(kinds[1:] == kinds[:-1]):
        at = edges[1:][kinds[1:] == kinds[:-1]][0]
        raise BenchError(f"{name}: two crossings of one kind in a row at {at / NS:.4f} ns")
    return edges, np.arange(edges.size) / 2.0


def cycles_at(edges, counts, grid, name):
    if grid[0] < edges[0] or grid[-1] > edges[-1]:
        raise BenchError(f"{name}: the crossings span {edges[0] / NS:.3f} to "
                         f"{edges[-1] / NS:.3f} ns, short of {grid[0] / NS:.3f} to "
                         f"{grid[-1] / NS:.3f} ns")
    return np.interp(grid, edges, counts)


def mean_frequency(edges, start, stop, name):
    """Frequency from the whole cycles between the first and last crossings inside the
    window, taken from crossings of one kind so the duty cycle drops out."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 5:
        raise BenchError(f"{name}: {inside.size} crossings between {start / NS:.3f} and "
                         f"{stop / NS:.3f} ns, at least 5 needed")
    last = inside.size - 1 - (inside.size - 1) % 2
    return (last / 2.0) / (inside[last] - inside[0])


def tone_amplitude(time, value, freq, start, stop):
    """Amplitude of the tone at freq over the whole periods between start and stop."""
    periods = math.floor((stop - start) * freq)
    if periods < 2:
        raise BenchError(f"tone at {freq / 1e9:.3f} GHz: fewer than 2 periods in the window")
    stop = start + periods / freq
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = value[inside] - np.trapezoid(value[inside], t) / (t[-1] - t[0])
    phasor = np.trapezoid(v * np.exp(-2j * np.pi * freq * t), t) / (t[-1] - t[0])
    return 2 * abs(phasor)


# Lock edge from a ramp

class NotLocked(BenchError):
    pass


def lock_edge(grid, slip, detune, settle_points):
    """Lock range on the side that a ramp moves to, signed as its detuning, and whether the
    ramp reached the edge.

    slip is the doubler's cycle count less twice the VCO's on a uniform time grid, and
    detune the free-running copy's frequency less twice the VCO's there. The first
    settle_points lie in the hold before the ramp, where the slip must stay within
    EDGE_CYCLES / 2 of its first value.

    The range is that of a first-order injection-locked oscillator which, driven by the
    same detuning from the same start, slips by SLIP_CYCLES at the same time. A ramp whose
    slip never leaves its first value by SLIP_CYCLES gives the range that would slip at its
    last point, a lower bound. The locked phase lags a ramp by about a locking time
    constant, so the detuning where the slip is seen overstates the range, by 20% at
    25 MHz/ns on a range of 250 MHz.
    """
    grid = np.asarray(grid, dtype=float)
    slip = np.asarray(slip, dtype=float)
    detune = np.asarray(detune, dtype=float)
    if not grid.shape == slip.shape == detune.shape or grid.size <= settle_points + 2:
        raise BenchError("lock edge: grid, slip and detuning differ in length or are too short")
    offset = slip - slip[0]
    if np.any(np.abs(offset[:settle_points]) > EDGE_CYCLES / 2):
        raise NotLocked(f"the doubler slips {float(np.max(np.abs(offset[:settle_points]))):.2f} "
                        f"cycle at {detune[0] / 1e6:+.1f} MHz of detuning before the ramp starts")
    beyond = np.flatnonzero(np.abs(offset) >= SLIP_CYCLES)
    reached = beyond.size > 0
    seen = int(beyond[0]) if reached else grid.size - 1
    direction = 1.0 if detune[seen] > 0 else -1.0
    if reached and offset[seen] * direction < 0:
        raise BenchError(f"lock edge: the slip runs against the detuning of "
                         f"{detune[seen] / 1e6:+.1f} MHz")

    # bisect the range between the start's detuning and the detuning at the slip
    low, high = abs(detune[0]), abs(detune[seen])
    # A slip no further out than the start means the ramp began at its edge, and a code
    # nearer the band is tried.
    if not low < high:
        raise NotLocked(f"the ramp slips at {detune[seen] / 1e6:+.1f} MHz, no further out "
                        f"than its start at {detune[0] / 1e6:+.1f} MHz")
    step = (grid[-1] - grid[0]) / (grid.size - 1)
    for _ in range(40):
        middle = (low + high) / 2
        if first_order_slip(detune[:seen + 1], step, middle) < seen:
            low = middle
        else:
            high = middle
    return direction * (low + high) / 2, reached


def first_order_slip(detune, step, lock_range, substeps=10):
    """Index at which a first-order injection-locked oscillator, locked at the first point
    and driven by detune (Hz) on a grid of step (s), first slips by SLIP_CYCLES; the length
    of detune when it does not."""
    if abs(detune[0]) >= lock_range:
        return 0
    start = math.asin(detune[0] / lock_range) / (2 * math.pi)
    phase = start
    small = step / substeps
    for index in range(1, len(detune)):
        for sub in range(substeps):
            value = detune[index - 1] + (detune[index] - detune[index - 1]) * (sub + 0.5) / substeps
            middle = phase + 0.5 * small * (value - lock_range * math.sin(2 * math.pi * phase))
            phase += small * (value - lock_range * math.sin(2 * math.pi * middle))
        if abs(phase - start) >= SLIP_CYCLES:
            return index
    return len(detune)


def margin(error, lock_range):
    """Free-running error as a share of the lock range on its side."""
    if not lock_range > 0:
        raise BenchError(f"lock range of {lock_range / 1e6:.1f} MHz on the side of the error")
    return abs(error) / lock_range


# Peak device voltages

def peak_voltages(record, devices, vddh, start):
    """Largest Vce and largest reverse Vbc (collector above base) of the devices after
    start, with the device that sets each."""
    time = record["time"]
    inside = time >= start

    def node(name):
        if name == "vddh":
            return np.full(time.shape, vddh)
        return record[name]

    peaks = {"vce": (-math.inf, ""), "vcb": (-math.inf, "")}
    for device, (collector, base, emitter) in devices.items():
        vce = float(np.max((node(collector) - node(emitter))[inside]))
        vcb = float(np.max((node(collector) - node(base))[inside]))
        if vce > peaks["vce"][0]:
            peaks["vce"] = (vce, device)
        if vcb > peaks["vcb"][0]:
            peaks["vcb"] = (vcb, device)
    return peaks


# Runs at one control voltage

def locked_point(corner, band, vctrl, tag, tail_extra):
    """Figures of one control voltage with both banks on vctrl, as in the top level."""
    name = f"lock_{tag}"
    text, names, stop = lock_deck(corner, name, band, vctrl, tail_extra)
    record, cpu = run_record(corner, name, text, names, stop, CPU_LIMIT["lock"])
    time = record["time"]
    start = WINDOW_FROM_NS * NS
    vco_edges, vco_counts = crossings(time, record["tank_p"] - record["tank_n"], f"{name} VCO")
    dbl_edges, dbl_counts = crossings(time, record["dtank_p"] - record["dtank_n"],
                                      f"{name} doubler")
    free_edges, _ = crossings(time, record["ftank_p"] - record["ftank_n"], f"{name} free copy")
    f_vco = mean_frequency(vco_edges, start, stop, f"{name} VCO")
    f_free = mean_frequency(free_edges, start, stop, f"{name} free copy")

    # check the lock over the window
    grid = np.linspace(start, min(vco_edges[-1], dbl_edges[-1]), 200)
    slip = (cycles_at(dbl_edges, dbl_counts, grid, name)
            - 2 * cycles_at(vco_edges, vco_counts, grid, name))
    drift = float(np.max(slip) - np.min(slip))

    tail = tone_amplitude(time, record["tail"], 2 * f_vco, start, stop)
    out = record["out_p"] - record["out_n"]
    swing = float(np.max(out[time >= start]) - np.min(out[time >= start]))
    result = {
        "vctrl": vctrl, "f_vco": f_vco, "f_free": f_free, "error": f_free - 2 * f_vco,
        "locked": drift < LOCK_DRIFT_CYCLES, "drift": drift, "tail": tail, "swing": swing,
        "doubler": peak_voltages(record, DOUBLER_DEVICES, corner.vddh, start),
        "driver": peak_voltages(record, DRIVER_DEVICES, corner.vddh, start),
        "cpu": cpu,
    }
    log(f"{tag}: vctrl {vctrl:.3f} V, VCO {f_vco / 1e9:.4f} GHz, free-running "
        f"{f_free / 1e9:.4f} GHz ({result['error'] / 1e6:+.1f} MHz), slip over the window "
        f"{drift:.3f} cycle, tail {tail * 1e3:.1f} mV, output {swing * 1e3:.0f} mVppd")
    return result


def ramp_point(corner, band, vctrl, tag, side, tail_extra, first_offset=CODE_OFFSET):
    """Lock range on one side, upper (+1) or lower (-1), from a ramp that starts inside the
    lock with the doubler code a few steps away and moves the free-running frequency
    outward. Returns the range, whether the ramp reached its edge, the CPU seconds and the
    code offset used.

    The code offset reaches detuning that the doubler's control alone cannot, and its
    change of the tank's Q is small beside the injection's share of the range. A start
    outside the lock is retried with the code nearer the band.
    """
    cpu = 0.0
    for offset in range(first_offset, -1, -1):
        code = min(max(band - side * offset, 0), 15)
        name = f"ramp_{tag}_{'up' if side > 0 else 'down'}"
        text, names, stop = ramp_deck(corner, name, band, vctrl, code, side > 0, tail_extra)
        record, seconds = run_record(corner, name, text, names, stop, CPU_LIMIT["ramp"])
        cpu += seconds
        try:
            edge, reached = ramp_edge(record, stop, name)
        except NotLocked as error:
            log(f"{name}: code {code}: {error}")
            continue
        if edge * side <= 0:
            raise BenchError(f"{name}: lock edge at {edge / 1e6:+.1f} MHz of detuning, "
                             f"on the wrong side of zero")
        log(f"{name}: code {code}, lock range {edge / 1e6:+.1f} MHz"
            + ("" if reached else ", a lower bound since the ramp ends locked"))
        return abs(edge), reached, cpu, offset
    raise BenchError(f"{tag}: the doubler is not locked at the start of any ramp")


def ramp_edge(record, stop, name):
    time = record["time"]
    vco_edges, vco_counts = crossings(time, record["tank_p"] - record["tank_n"], f"{name} VCO")
    dbl_edges, dbl_counts = crossings(time, record["dtank_p"] - record["dtank_n"],
                                      f"{name} doubler")
    free_edges, free_counts = crossings(time, record["ftank_p"] - record["ftank_n"],
                                        f"{name} free copy")
    half = TRACK_NS * NS / 2
    step = GRID_NS * NS
    end = min(vco_edges[-1], dbl_edges[-1], free_edges[-1]) - half
    grid = np.arange((HOLD_NS - SETTLE_NS) * NS, end, step)
    slip = (cycles_at(dbl_edges, dbl_counts, grid, name)
            - 2 * cycles_at(vco_edges, vco_counts, grid, name))

    # frequencies over a sliding window, the same for the VCO and the free copy
    def track(edges, counts):
        return (cycles_at(edges, counts, grid + half, name)
                - cycles_at(edges, counts, grid - half, name)) / (2 * half)

    detune = track(free_edges, free_counts) - 2 * track(vco_edges, vco_counts)
    return lock_edge(grid, slip, detune, int(round(SETTLE_NS / GRID_NS)))


def tail_extra_from_env():
    text = os.environ.get(TAIL_EXTRA_ENV, "")
    if not text:
        return 0.0
    value = spice_number(text)
    if not 0 < value < 1e-12:
        raise BenchError(f"{TAIL_EXTRA_ENV} is {text}, not a capacitance between 0 and 1 pF")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Doubler lock at the loop's band")
    parser.parse_args(argv)
    corner = Corner()
    write_spiceinit(corner.dir)
    tail_extra = tail_extra_from_env()
    if tail_extra:
        log(f"tail carries {tail_extra * 1e15:.1f} fF more than the top level's load")
    band, f_mid = bandpick.pick_band(corner)
    points = (EDGE_MARGIN_V, corner.vdd / 2, corner.vdd - EDGE_MARGIN_V)
    results = []

    # A code offset that started outside the lock on one side is not tried again there
    offsets = {1: CODE_OFFSET, -1: CODE_OFFSET}
    for tag, vctrl in zip(POINT_NAMES, points):
        result = locked_point(corner, band, vctrl, tag, tail_extra)

        # the error's side at every point, and both sides at mid
        sides = (1, -1) if tag == "mid" else (1 if result["error"] >= 0 else -1,)
        result["ranges"] = {}
        for side in sides:
            lock_range, reached, cpu, offsets[side] = ramp_point(corner, band, vctrl, tag, side,
                                                                  tail_extra, offsets[side])
            result["ranges"][side] = (lock_range, reached)
            result["cpu"] += cpu
        side = 1 if result["error"] >= 0 else -1
        result["margin"] = margin(result["error"], result["ranges"][side][0])
        results.append(result)
    report(band, f_mid, tail_extra, results)
    return 0


def report(band, f_mid, tail_extra, results):
    print(f"band = {band}")
    print(f"f_mid_ghz = {f_mid / 1e9:.5f}")
    print(f"tail_extra_ff = {tail_extra * 1e15:.1f}")
    for tag, result in zip(POINT_NAMES, results):
        print(f"{tag}_vco_ghz = {result['f_vco'] / 1e9:.5f}")
        print(f"{tag}_free_error_mhz = {result['error'] / 1e6:.2f}")
        for side, (lock_range, reached) in result["ranges"].items():
            name = "up" if side > 0 else "down"
            print(f"{tag}_lock_{name}_mhz = {lock_range / 1e6:.1f}")
            print(f"{tag}_lock_{name}_edge_found = {int(reached)}")
        print(f"{tag}_margin = {result['margin']:.3f}")
        print(f"{tag}_tail_mv = {result['tail'] * 1e3:.2f}")
        print(f"{tag}_out_swing_mvppd = {result['swing'] * 1e3:.1f}")
        print(f"{tag}_locked = {int(result['locked'])}")
    print(f"dbl_margin = {max(result['margin'] for result in results):.3f}")
    print(f"dbl_locked_points = {sum(result['locked'] for result in results)}")
    for part in ("doubler", "driver"):
        prefix = "dbl" if part == "doubler" else "drv"
        for kind, figure in (("vce", "vce"), ("vcb", "vbc")):
            value, device = max((result[part][kind] for result in results),
                                key=lambda pair: pair[0])
            log(f"peak {figure} of the {part}: {value:.3f} V on {device}")
            print(f"{prefix}_{figure}_peak_v = {value:.4f}")
    print(f"out_swing_mvppd = {min(result['swing'] for result in results) * 1e3:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"dbl_lock: error: {error}", file=sys.stderr)
        sys.exit(1)
