#!/usr/bin/env python3
# Range of the oscillator chain

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bandpick  # noqa: E402
import loopmeas  # noqa: E402
from benchparts import (KICK, MAX_STEP, ROOT, control, spice_number, supplies,  # noqa: E402
                        wire_load)
from spicerun import (BenchError, Corner, check_record, code_sources, preamble,  # noqa: E402
                      run_ngspice, write_spiceinit)

NS = 1e-9
EDGE_MARGIN_V = 0.3
LOCK_SHARE = 0.8
SUFFIX = "_schematic"

# Point runs, timed after the kick while the tank still settles
# The tank's swing falls by about 7% from 1 to 20 ns, which moves its frequency by about 100 ppm,
# and every point is read in the same window, so the tail ratios between points hold. Read at
# 0.8 to 1.5 ns against 1.0 to 1.9 ns, the doubled frequencies moved by 0.6 MHz or less and the
# tail ratios by 1.3% or less at tt. The window holds three periods of the lowest band at slow.
POINT_NS = 1.6
POINT_FROM_NS = 0.75
POINT_TO_NS = 1.55
LINEAR_BANDS = (0, 5, 10, 15)

# The slope runs take differences of frequencies 0.1 V apart, where the settling drift does not
# cancel. Read from 0.6 ns the slope error at tt was 7.3%, from 1.0 ns 6.6%, and over eight
# periods from 1.5 ns 6.2% at twice the CPU. They are read from 1.0 ns.
LINEAR_NS = 2.0
LINEAR_FROM_NS = 1.0
LINEAR_TO_NS = 1.9

# Free-running doubler copies, one deck each
# The copy starts from a kick that lands near its steady swing, and read from 1.1 to 1.58 ns it
# is within 0.7 MHz of its frequency at 4 to 6 ns at tt, slow and fast. The chain's 0.5 mA kick
# left it 19 MHz low there at slow, where its swing builds slowly. Copies at different
# frequencies in one deck share every time point, which cost about twice as much as separate
# decks.
FREE_KICK = "pulse(0 2m 20p 10p 10p 50p 1)"
FREE_NS = 1.6
FREE_FROM_NS = 1.1
FREE_TO_NS = 1.58

# Ramps of both controls apart from a point, after a hold at the point
# The controls stay at their ends for AFTER_NS. Near its edge the doubler's phase lags the ramp
# by 2 to 3 ns, and the ends of the controls set the reach, so a slip that comes after the
# ramp's end is still seen (at tt on band 15 the lower side's slip came 1 ns after it).
HOLD_NS = 3.5
RAMP_NS = 8.0
AFTER_NS = 3.0

# The controls end 0.3 V beyond the rails, since at band 15 the rails alone left the lower side
# locked at fast. The junctions they reach stay 0.3 V short of conducting, and the tail's change
# on the way is taken out by the amplitude at the edge.
OVERDRIVE_V = 0.3
SETTLE_NS = 1.0
GRID_NS = 0.02
TRACK_NS = 0.5
SLIP_CYCLES = 0.5

# A ramp starts well inside the lock: over the hold's last nanosecond the doubler's phase
# stays within START_DRIFT_CYCLES, and the start's detuning is at most START_SHARE of the
# range found. A doubler at its lock edge still drifts 0.03 cycle every 0.5 ns.
START_DRIFT_CYCLES = 0.02
START_SHARE = 0.7

# Past its edge the doubler's swing can collapse under the beat, and its crossings drop out. A
# phase that moves by more than JUMP_CYCLES in one grid step cannot be a slip, which moves a
# few thousandths of a cycle in 20 ps, so it ends the lock there. At slow on band 15 the count
# fell by 2.35 cycles within a nanosecond, 0.43 cycle into a slip.
JUMP_CYCLES = 0.25

# Pulled hard, the doubler's swing can also collapse before its phase slips: at slow on band 15
# it fell from 0.36 to 0.06 V within 3 ns, and the count lost crossings. The lock ends where the
# swing over half a nanosecond falls below COLLAPSE_SHARE of the hold's.
COLLAPSE_SHARE = 0.5

# Watch run at the worst point
WATCH_NS = 50.0
WATCH_FROM_NS = 10.0
WATCH_WINDOWS = 4
WATCH_CYCLES = 0.02

# Step check
CHECK_STEP = "1p"

CPU_LIMIT = {"point": 120, "free": 120, "ramp": 400, "watch": 1200}
DBL_KICK = "pulse(0 0.5m 20p 10p 10p 50p 1)"
TAIL_EXTRA_ENV = "DBL_TAIL_EXTRA"
CORE = ROOT / "blocks" / "vco_core.spice"
REGISTERS = ROOT / "rtl" / "ctrl_regs.sv"
POINTS_FILE = "range_points.csv"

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

# Bank nodes whose oxide voltage is read, against vctrl, the low-band channel sx, or the bit
BANK_GATES = ("gp0", "gn0", "gp1", "gn1", "gp2", "gn2")
BANK_LOW_GATES = ("gxp0", "gxn0", "gxp1", "gxn1", "gxp2", "gxn2")
BANK_SWITCH_SIDES = ("sp", "sn")

FREE_UNUSED_BIAS = ("ib_cp", "ib_vco", "ib_buf", "ib_div", "ib_cnv")
TANKS = ["tank_p", "tank_n", "dtank_p", "dtank_n"]


def log(text):
    print(f"range: {text}", file=sys.stderr, flush=True)


def device_nodes():
    nodes = []
    for terminals in (*DOUBLER_DEVICES.values(), *DRIVER_DEVICES.values()):
        for node in terminals:
            if node != "vddh" and node not in nodes:
                nodes.append(node)
    return nodes


def point_nodes():
    bank = [f"xbank.{gate}" for gate in BANK_GATES + BANK_LOW_GATES]
    bank += ["xbank.sx"] + [f"xbank.{side}{bit}" for bit in range(4)
                            for side in BANK_SWITCH_SIDES]
    names = TANKS + ["tail", "out_p", "out_n", "vctrl", "xvco.bp", "xvco.bn"] + bank
    return names + [node for node in device_nodes() if node not in names]


def vectors(names):
    return [f"v({name})" for name in names]


# Inputs read from the design

def reset_offset(path=REGISTERS):
    """DBL_OFFSET's reset value, from the register block's reset branch."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(r"^\s*dbl_offset\s*<=\s*4'd(\d+)\s*;", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} reset assignments of dbl_offset, 1 expected")
    return int(found[0])


def tail_network(path=CORE):
    """The tail coil's inductance and its source capacitor's size in vco_core, which the
    free-running copies take as a quiet injection load."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    coil = re.findall(r"^xlt\s+tail\s+src\s+vss\s+coil\s+l=(\S+)\s+f=(\S+)", text, re.M)
    cap = re.findall(r"^xcs\s+src\s+vss\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.M)
    if len(coil) != 1 or len(cap) != 1:
        raise BenchError(f"{path}: the tail coil xlt and its source capacitor xcs are not "
                         "found once each")
    return {"l": coil[0][0], "f": coil[0][1], "w": cap[0][0], "len": cap[0][1]}


def tail_extra_from_env():
    text = os.environ.get(TAIL_EXTRA_ENV, "")
    if not text:
        return 0.0
    value = spice_number(text)
    if not 0 < value < 1e-12:
        raise BenchError(f"{TAIL_EXTRA_ENV} is {text}, not a capacitance between 0 and 1 pF")
    return value


def doubler_code(band, offset):
    return min(max(band + offset, 0), 15)


# Decks

def kicks():
    return [f"ikick tank_n tank_p {KICK}", f"idkick dtank_p dtank_n {DBL_KICK}"]


def point_deck(corner, name, band, code, vctrl, tail_extra, names, step=MAX_STEP,
               length=POINT_NS):
    """The chain as pll_top wires it, both banks on vctrl behind the loop filter."""
    stop = length * NS
    lines = [preamble(corner, f"range point at band {band}, vctrl {vctrl:.4f} V"),
             *bandpick.chain(corner, band, dbl_code=code, tail_extra=tail_extra),
             bandpick.filter_preset(vctrl), *kicks(),
             *control([f"tran 1p {stop:.4e} 0 {step}",
                       f"wrdata {name}.txt {' '.join(vectors(names))}"])]
    return "\n".join(lines), stop


def free_copy(corner, tag, code, control_net, tail):
    """A doubler with its own bias, bank and driver, its injection input on a quiet copy of
    the tail network, so it runs at the doubler's free-running frequency under the same
    loads."""
    t = tag
    return [f"xfbias{t} vdd vddh 0 en {t}ib_cp {t}ib_vco {t}ib_buf {t}ib_div {t}ib_cnv "
            f"{t}ib_dbl {t}ib_drv bias",
            *(f"r{t}{name} {t}{name} 0 7k" for name in FREE_UNUSED_BIAS),
            f"cw_{t}ib_dbl {t}ib_dbl 0 {wire_load('ib_dbl'):.4e}",
            f"cw_{t}ib_drv {t}ib_drv 0 {wire_load('ib_drv'):.4e}",
            f"xfdbl{t} vddh 0 {t}ib_dbl {t}quiet {t}ftank_p {t}ftank_n doubler",
            f"xfbank{t} {t}ftank_p {t}ftank_n {control_net} {t}d0 {t}d1 {t}d2 {t}d3 vdd 0 "
            "dbl_bank",
            f"xfdrv{t} vddh 0 {t}ib_drv {t}ftank_p {t}ftank_n {t}fout_p {t}fout_n outdrv",
            f"rfload{t} {t}fout_p {t}fout_n 100", f"cfpad_p{t} {t}fout_p 0 {bandpick.PAD}",
            f"cfpad_n{t} {t}fout_n 0 {bandpick.PAD}",
            f"cw_{t}ftank_p {t}ftank_p 0 {wire_load('dtank_p'):.4e}",
            f"cw_{t}ftank_n {t}ftank_n 0 {wire_load('dtank_n'):.4e}",
            f"xlq{t} {t}quiet {t}quiet_src 0 coil l={tail['l']} f={tail['f']}",
            f"xcsq{t} {t}quiet_src 0 cap_cmim w={tail['w']} l={tail['len']}",
            f"cw_{t}quiet {t}quiet 0 {wire_load('tail'):.4e}",
            *code_sources(corner, f"{t}d", code),
            f"ifkick{t} {t}ftank_p {t}ftank_n {FREE_KICK}"]


def free_deck(corner, name, code, vctrl, tail):
    """A free-running copy at code on its own loop filter, preset to vctrl."""
    stop = FREE_NS * NS
    lines = [preamble(corner, f"free-running doubler, code {code}, vctrl {vctrl:.4f} V"),
             *supplies(), *free_copy(corner, "f_", code, "fctl", tail), "xflpf fctl 0 lpf",
             f".ic v(fctl)={vctrl:.6f} v(xflpf.mid)={vctrl:.6f}",
             *control([f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt v(f_ftank_p) v(f_ftank_n)"])]
    return "\n".join(lines), ["f_ftank_p", "f_ftank_n"], stop


def ramp_controls(corner, start_vco, start_dbl, side):
    """Piecewise-linear controls that hold, then move apart: for the upper side (+1) the
    doubler's control rises while the VCO's falls, for the lower side the reverse, so the
    reach does not depend on where the point lies. Each ends OVERDRIVE_V beyond its rail."""
    low, high = -OVERDRIVE_V, corner.vdd + OVERDRIVE_V
    end_vco, end_dbl = (low, high) if side > 0 else (high, low)
    hold, stop = HOLD_NS, HOLD_NS + RAMP_NS

    def pwl(first, last):
        return f"pwl(0 {first:.6f} {hold:g}n {first:.6f} {stop:g}n {last:.6f})"
    return pwl(start_vco, end_vco), pwl(start_dbl, end_dbl)


def ramp_deck(corner, name, band, code, vctrl, side, tail_extra):
    """The chain with its loop filter preset to vctrl and driven through 1 kohm, and the
    doubler bank on a control of its own. The filter's shunt capacitor stays, since it
    grounds the tank's common mode through the varactors, and without it the tail's 2f0
    read 17% lower."""
    stop = (HOLD_NS + RAMP_NS + AFTER_NS) * NS
    vco_wave, dbl_wave = ramp_controls(corner, vctrl, vctrl, side)
    names = TANKS + ["tail"]
    lines = [preamble(corner, f"range ramp at band {band}, code {code}, side {side:+d}"),
             *bandpick.chain(corner, band, dbl_code=code, dbl_control="dctl",
                             tail_extra=tail_extra),
             bandpick.filter_preset(vctrl), f"vvctl vctrl_src 0 {vco_wave}",
             "rvctl vctrl_src vctrl 1k", f"vdctl dctl 0 {dbl_wave}", *kicks(),
             *control([f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt {' '.join(vectors(names))}"])]
    return "\n".join(lines), names, stop


def ramp_free_deck(corner, name, code, start_dbl, side, tail):
    stop = (HOLD_NS + RAMP_NS + AFTER_NS) * NS
    _, dbl_wave = ramp_controls(corner, 0.0, start_dbl, side)
    lines = [preamble(corner, f"free-running doubler on the ramp, code {code}"), *supplies(),
             *free_copy(corner, "r_", code, "dctl", tail), f"vdctl dctl 0 {dbl_wave}",
             *control([f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                       "wrdata " + name + ".txt v(r_ftank_p) v(r_ftank_n)"])]
    return "\n".join(lines), ["r_ftank_p", "r_ftank_n"], stop


def watch_deck(corner, name, band, code, vctrl, tail_extra):
    stop = WATCH_NS * NS
    lines = [preamble(corner, f"range watch at band {band}, vctrl {vctrl:.4f} V"),
             *bandpick.chain(corner, band, dbl_code=code, tail_extra=tail_extra),
             bandpick.filter_preset(vctrl), *kicks(),
             *control([f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt {' '.join(vectors(TANKS))}"])]
    return "\n".join(lines), stop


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


def doubler_phase(record, grid, name):
    """The doubler's cycle count less twice the VCO's on grid."""
    time = record["time"]
    vco_edges, vco_counts = crossings(time, record["tank_p"] - record["tank_n"], f"{name} VCO")
    dbl_edges, dbl_counts = crossings(time, record["dtank_p"] - record["dtank_n"],
                                      f"{name} doubler")
    return (cycles_at(dbl_edges, dbl_counts, grid, name)
            - 2 * cycles_at(vco_edges, vco_counts, grid, name))


# Lock edge from a ramp

class NotLocked(BenchError):
    pass


def lock_edge(grid, slip, detune, settle_points, collapse=None):
    """Lock range on the side that a ramp moves to, signed as its detuning, the index at
    which the slip is seen, and whether the ramp reached the edge.

    slip is the doubler's cycle count less twice the VCO's on a uniform time grid, and
    detune the free-running copy's frequency less twice the VCO's there. The lock ends where
    the slip first passes SLIP_CYCLES, where the count jumps, or at collapse, the index where
    the doubler's swing has fallen below COLLAPSE_SHARE of the hold's. The first
    settle_points lie in the hold before the ramp. The ramp counts only if it starts well
    inside the lock: the slip stays within START_DRIFT_CYCLES of its first value over the
    hold, and the start's detuning is at most START_SHARE of the range found.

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
    drift = float(np.max(np.abs(offset[:settle_points])))
    if drift > START_DRIFT_CYCLES:
        raise NotLocked(f"the doubler drifts {drift:.3f} cycle at {detune[0] / 1e6:+.1f} MHz "
                        "of detuning before the ramp starts")
    beyond = np.flatnonzero(np.abs(offset) >= SLIP_CYCLES)
    jumps = np.flatnonzero(np.abs(np.diff(offset)) > JUMP_CYCLES) + 1
    ends = [int(found[0]) for found in (beyond, jumps) if found.size]
    if collapse is not None:
        ends.append(int(collapse))
    reached = bool(ends)
    seen = min(ends) if reached else grid.size - 1
    direction = 1.0 if detune[seen] > 0 else -1.0
    slipped = reached and beyond.size > 0 and seen == int(beyond[0])
    if jumps.size and seen == int(jumps[0]) or collapse is not None and seen == collapse:
        slipped = False
    if slipped and offset[seen] * direction < 0:
        raise BenchError(f"lock edge: the slip runs against the detuning of "
                         f"{detune[seen] / 1e6:+.1f} MHz")

    # bisect the range between the start's detuning and the detuning at the slip
    low, high = abs(detune[0]), abs(detune[seen])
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
    found = (low + high) / 2
    if abs(detune[0]) > START_SHARE * found:
        raise NotLocked(f"the ramp starts at {detune[0] / 1e6:+.1f} MHz, more than "
                        f"{START_SHARE:g} of the {found / 1e6:.1f} MHz range found")
    return direction * found, seen, reached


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


# Margins over the points

def side_of(error):
    return 1 if error >= 0 else -1


def tail_law(low, high):
    """Exponent of each side's lock range against tail amplitude, through two direct
    measurements. low and high are (tail, {side: range}) at the least and the largest tail.
    A straight scaling from the least tail read the range at the largest up to 35% high,
    since the injection pair compresses its input."""
    (tail_low, ranges_low), (tail_high, ranges_high) = low, high
    if not 0 < tail_low < tail_high:
        raise BenchError(f"tail amplitudes of {tail_low * 1e3:.2f} and {tail_high * 1e3:.2f} mV "
                         "do not rise from the least to the largest")
    law = {}
    for side in (1, -1):
        if not (ranges_low[side] > 0 and ranges_high[side] > 0):
            raise BenchError(f"lock ranges of {ranges_low[side] / 1e6:.1f} and "
                             f"{ranges_high[side] / 1e6:.1f} MHz on one side")
        law[side] = math.log(ranges_high[side] / ranges_low[side]) / math.log(tail_high / tail_low)
    return law


def lock_range(point, side, reference, law):
    """Lock range at the point on one side, from the reference point's direct range and the
    side's exponent. reference is (tail, {side: range})."""
    tail, ranges = reference
    return ranges[side] * (point["tail"] / tail) ** law[side]


def margins(points, reference, law):
    """Free-running error of each point as a share of its lock range on the error's side.
    points are dicts with 'error' (Hz) and 'tail' (V)."""
    if not reference[0] > 0:
        raise BenchError(f"reference tail amplitude of {reference[0] * 1e3:.2f} mV")
    shares = []
    for point in points:
        found = lock_range(point, side_of(point["error"]), reference, law)
        if not found > 0:
            raise BenchError(f"lock range of {found / 1e6:.1f} MHz on the side of the error")
        shares.append(abs(point["error"]) / found)
    return shares


def worst(shares):
    """Index and value of the largest share."""
    if not shares:
        raise BenchError("no points to judge")
    index = max(range(len(shares)), key=lambda at: shares[at])
    return index, shares[index]


def least_tail(points):
    return min(range(len(points)), key=lambda at: points[at]["tail"])


def largest_tail(points):
    return max(range(len(points)), key=lambda at: points[at]["tail"])


# Device voltages

def peak_voltages(record, devices, vddh, start, stop=math.inf):
    """Largest Vce and largest reverse Vbc (collector above base) of the devices between
    start and stop, with the device that sets each."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)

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


def swing_peak(value, inside):
    return float(max(np.max(value[inside]), -np.min(value[inside])))


def vco_voltages(record, bits, vdd, start, stop):
    """Peak Vce and base-collector voltages of the VCO pair, and the peak oxide voltage on
    the bank's varactors and switches, over the window."""
    time = record["time"]
    inside = (time >= start) & (time <= stop)
    tail = record["tail"]
    vce = max(float(np.max((record[side] - tail)[inside])) for side in ("tank_p", "tank_n"))
    vbc = [record["xvco.bp"] - record["tank_p"], record["xvco.bn"] - record["tank_n"]]
    forward = max(float(np.max(value[inside])) for value in vbc)
    reverse = max(float(-np.min(value[inside])) for value in vbc)
    oxide, gate = 0.0, 0.0
    for name in BANK_GATES:
        oxide = max(oxide, swing_peak(record[f"xbank.{name}"] - record["vctrl"], inside))
        gate = max(gate, swing_peak(record[f"xbank.{name}"], inside))
    for name in BANK_LOW_GATES:
        oxide = max(oxide, swing_peak(record[f"xbank.{name}"] - record["xbank.sx"], inside))
        gate = max(gate, swing_peak(record[f"xbank.{name}"], inside))
    for bit, level in enumerate(bits):
        for side in BANK_SWITCH_SIDES:
            oxide = max(oxide, swing_peak(vdd * level - record[f"xbank.{side}{bit}"], inside))
    return {"vce": vce, "vbc_fwd": forward, "vbc_rev": reverse, "oxide": oxide, "gate": gate}


# Runs

def point_run(corner, band, code, vctrl, tail_extra, step=MAX_STEP, tag=None):
    """Frequency, tail amplitude and device voltages at one band and control voltage."""
    name = tag or f"point_b{band}_{vctrl:.3f}"
    names = point_nodes()
    text, stop = point_deck(corner, name, band, code, vctrl, tail_extra, names, step)
    record, cpu = run_record(corner, name, text, names, stop, CPU_LIMIT["point"])
    time = record["time"]
    start, end = POINT_FROM_NS * NS, POINT_TO_NS * NS
    edges, _ = crossings(time, record["tank_p"] - record["tank_n"], f"{name} VCO")
    f_vco = mean_frequency(edges, start, end, f"{name} VCO")
    inside = (time >= start) & (time <= end)
    out = record["out_p"] - record["out_n"]
    bits = [(band >> index) & 1 for index in range(4)]
    return {
        "band": band, "code": code, "vctrl": vctrl, "f_vco": f_vco,
        "tail": tone_amplitude(time, record["tail"], 2 * f_vco, start, end),
        "vco": vco_voltages(record, bits, corner.vdd, start, end),
        "doubler": peak_voltages(record, DOUBLER_DEVICES, corner.vddh, start, end),
        "driver": peak_voltages(record, DRIVER_DEVICES, corner.vddh, start, end),
        "swing": float(np.max(out[inside]) - np.min(out[inside])), "cpu": cpu,
    }


def linear_run(corner, band, code, vctrl, tail_extra):
    name = f"linear_b{band}_{vctrl:.3f}"
    names = ["tank_p", "tank_n"]
    text, stop = point_deck(corner, name, band, code, vctrl, tail_extra, names,
                            length=LINEAR_NS)
    record, cpu = run_record(corner, name, text, names, stop, CPU_LIMIT["point"])
    edges, _ = crossings(record["time"], record["tank_p"] - record["tank_n"], f"{name} VCO")
    return mean_frequency(edges, LINEAR_FROM_NS * NS, LINEAR_TO_NS * NS, f"{name} VCO"), cpu


def free_run(corner, code, vctrl, tail):
    """Free-running doubler frequency at code and vctrl."""
    name = f"free_c{code}_{vctrl:.3f}"
    text, names, stop = free_deck(corner, name, code, vctrl, tail)
    record, cpu = run_record(corner, name, text, names, stop, CPU_LIMIT["free"])
    edges, _ = crossings(record["time"], record["f_ftank_p"] - record["f_ftank_n"], name)
    return mean_frequency(edges, FREE_FROM_NS * NS, FREE_TO_NS * NS, name), cpu


def ramp_side(corner, point, side, tail, tail_extra):
    """Lock range on one side at the point, scaled to the tail amplitude of the hold, with
    whether an edge was found, the CPU seconds and whether the hold at the point's own
    doubler code started well inside the lock.

    A start that is not well inside is tried again with the doubler code one step away from
    the side, and a ramp that ends locked with the code one step toward it, which reaches
    about 130 MHz further. The code changes the doubler's tank, not the VCO, so the tail
    and the injection stay the point's.
    """
    cpu = 0.0
    first = attempt(corner, point, point["code"], side, tail, tail_extra)
    cpu += first["cpu"]
    retry = None
    if first["error"]:
        log(f"{first['name']}: {first['error']}")
        retry = point["code"] + side
    elif not first["reached"]:
        retry = point["code"] - side
    best = first
    if retry is not None and 0 <= retry <= 15:
        second = attempt(corner, point, retry, side, tail, tail_extra)
        cpu += second["cpu"]
        if second["error"]:
            log(f"{second['name']}: {second['error']}")
        elif first["error"] or second["reached"] or second["range"] > first["range"]:
            best = second
    if best["error"]:
        raise BenchError(f"band {point['band']} at {point['vctrl']:.3f} V: no ramp to the "
                         f"{'upper' if side > 0 else 'lower'} side started well inside the lock")
    return best["range"], best["reached"], cpu, not first["error"]


def attempt(corner, point, code, side, tail, tail_extra):
    """One ramp from the point with the doubler at code, and its free-running copy."""
    label = "up" if side > 0 else "down"
    name = f"ramp_b{point['band']}_{point['vctrl']:.3f}_{label}_c{code}"
    text, names, stop = ramp_deck(corner, name, point["band"], code, point["vctrl"], side,
                                  tail_extra)
    record, cpu = run_record(corner, name, text, names, stop, CPU_LIMIT["ramp"])
    text, free_names, _ = ramp_free_deck(corner, name + "_free", code, point["vctrl"], side,
                                         tail)
    free, seconds = run_record(corner, name + "_free", text, free_names, stop,
                               CPU_LIMIT["ramp"])
    result = {"name": name, "cpu": cpu + seconds, "error": "", "range": 0.0, "reached": False}
    try:
        edge, seen_time, reached, (hold_tail, edge_tail) = ramp_edge(record, free, name)
    except NotLocked as error:
        result["error"] = str(error)
        return result
    if edge * side <= 0:
        raise BenchError(f"{name}: lock edge at {edge / 1e6:+.1f} MHz of detuning, on the "
                         "wrong side of zero")

    # scale the range at the slip to the hold's tail amplitude
    result["range"] = abs(edge) * hold_tail / edge_tail
    result["reached"] = reached
    log(f"{name}: lock edge {edge / 1e6:+.1f} MHz at {seen_time / NS:.2f} ns, tail "
        f"{hold_tail * 1e3:.1f} mV in the hold and {edge_tail * 1e3:.1f} mV at the edge, "
        f"{result['range'] / 1e6:.1f} MHz at the point"
        + ("" if reached else ", a lower bound since the ramp ends locked"))
    return result


def ramp_edge(record, free, name):
    time = record["time"]
    vco_edges, vco_counts = crossings(time, record["tank_p"] - record["tank_n"], f"{name} VCO")
    dbl_edges, dbl_counts = crossings(time, record["dtank_p"] - record["dtank_n"],
                                      f"{name} doubler")
    free_edges, free_counts = crossings(free["time"], free["r_ftank_p"] - free["r_ftank_n"],
                                        f"{name} free copy")
    half = TRACK_NS * NS / 2
    step = GRID_NS * NS
    end = min(vco_edges[-1], dbl_edges[-1], free_edges[-1]) - half
    grid = np.arange((HOLD_NS - SETTLE_NS) * NS, end, step)
    slip = (cycles_at(dbl_edges, dbl_counts, grid, name)
            - 2 * cycles_at(vco_edges, vco_counts, grid, name))

    # frequencies over a sliding window, the same for the VCO and the free copy
    def track(edges, counts, at):
        return (cycles_at(edges, counts, at + half, name)
                - cycles_at(edges, counts, at - half, name)) / (2 * half)

    detune = track(free_edges, free_counts, grid) - 2 * track(vco_edges, vco_counts, grid)
    settle_points = int(round(SETTLE_NS / GRID_NS))
    swing = swing_track(time, record["dtank_p"] - record["dtank_n"], grid, half)
    low = np.flatnonzero(swing < COLLAPSE_SHARE * np.median(swing[:settle_points]))
    collapse = int(low[0]) if low.size else None
    edge, seen, reached = lock_edge(grid, slip, detune, settle_points, collapse)

    # tail amplitude over the hold's last nanosecond and around the slip
    hold_from = (HOLD_NS - SETTLE_NS) * NS
    f_hold = mean_frequency(vco_edges, hold_from, HOLD_NS * NS, f"{name} VCO")
    hold_tail = tone_amplitude(time, record["tail"], 2 * f_hold, hold_from, HOLD_NS * NS)
    at = grid[seen]
    f_edge = track(vco_edges, vco_counts, np.array([at]))[0]
    edge_tail = tone_amplitude(time, record["tail"], 2 * f_edge, at - 2 * half, at + 2 * half)
    return edge, at, reached, (hold_tail, edge_tail)


def swing_track(time, value, grid, half):
    """Peak-to-peak of value over a window of +-half around each grid time."""
    starts = np.searchsorted(time, grid - half)
    stops = np.searchsorted(time, grid + half)
    return np.array([np.ptp(value[a:b]) if b > a else 0.0 for a, b in zip(starts, stops)])


def watch_run(corner, point, tail_extra):
    """Largest excursion of the doubler's phase from its mean in each sub-window."""
    name = f"watch_b{point['band']}_{point['vctrl']:.3f}"
    text, stop = watch_deck(corner, name, point["band"], point["code"], point["vctrl"],
                            tail_extra)
    record, cpu = run_record(corner, name, text, TANKS, stop, CPU_LIMIT["watch"])
    grid = np.arange(WATCH_FROM_NS * NS, stop - TRACK_NS * NS, GRID_NS * NS)
    phase = doubler_phase(record, grid, name)
    return watch_excursions(phase), cpu


def watch_excursions(phase, windows=WATCH_WINDOWS):
    """Largest distance of the phase from its own mean in each of the sub-windows."""
    parts = np.array_split(np.asarray(phase, dtype=float), windows)
    if any(part.size < 10 for part in parts):
        raise BenchError(f"watch run: {len(phase)} phase points for {windows} sub-windows")
    return [float(np.max(np.abs(part - np.mean(part)))) for part in parts]


# Figures

def band_figures(corner, points, linear):
    """Kvco over the edges of each band, and its local slope near mid against the chord
    from vdd/3 to 2 vdd/3."""
    span = corner.vdd - 2 * EDGE_MARGIN_V
    kvco = [(row[2]["f_vco"] - row[0]["f_vco"]) / span for row in points]
    volts = linear_volts(corner.vdd)
    slope_error = 0.0
    for band in LINEAR_BANDS:
        freqs = [linear[(band, v)] for v in volts]
        chord = (freqs[3] - freqs[0]) / (volts[3] - volts[0])
        for low, high in ((0, 1), (1, 2), (2, 3)):
            slope = (freqs[high] - freqs[low]) / (volts[high] - volts[low])
            slope_error = max(slope_error, abs(100 * slope / chord - 100))
    return kvco, slope_error


def linear_volts(vdd):
    return (vdd / 3, vdd / 2 - 0.1, vdd / 2 + 0.1, 2 * vdd / 3)


def overlap_share(points):
    """Smallest overlap of adjacent bands as a share of the narrower band's span, in %.
    A higher code runs lower, so band b + 1's top must reach above band b's bottom."""
    shares = []
    for upper, lower in zip(points, points[1:]):
        top_low, bottom_high = lower[-1]["f_vco"], upper[0]["f_vco"]
        narrower = min(upper[-1]["f_vco"] - upper[0]["f_vco"],
                       lower[-1]["f_vco"] - lower[0]["f_vco"])
        if not narrower > 0:
            raise BenchError("a band does not rise with its control voltage")
        shares.append(100 * (top_low - bottom_high) / narrower)
    return min(shares)


def write_points(path, points):
    """The sweep's points as a table, for the tuning-curve plot."""
    lines = ["band,vctrl_v,f_vco_hz,f_free_hz,tail_v,share"]
    lines += [f"{p['band']},{p['vctrl']:.4f},{p['f_vco']:.1f},{p['f_free']:.1f},"
              f"{p['tail']:.5f},{p['share']:.4f}" for p in points]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Range of the oscillator chain at a corner")
    parser.parse_args(argv)
    corner = Corner()
    write_spiceinit(corner.dir)
    tail_extra = tail_extra_from_env()
    if tail_extra:
        log(f"tail carries {tail_extra * 1e15:.1f} fF more than the top level's load")
    offset = reset_offset()
    tail = tail_network()
    volts = (EDGE_MARGIN_V, corner.vdd / 2, corner.vdd - EDGE_MARGIN_V)
    cpu = {}

    # every band at three control voltages
    rows = []
    for band in range(16):
        code = doubler_code(band, offset)
        rows.append([point_run(corner, band, code, v, tail_extra) for v in volts])
        row = rows[-1]
        log(f"band {band:2d}: " + "  ".join(f"{2 * p['f_vco'] / 1e9:.4f}" for p in row)
            + " GHz doubled, tail " + " ".join(f"{p['tail'] * 1e3:.1f}" for p in row) + " mV")
    cpu["points"] = sum(p["cpu"] for row in rows for p in row)

    # local slope near mid at four bands
    linear, cpu["linear"] = {}, 0.0
    for band in LINEAR_BANDS:
        for v in linear_volts(corner.vdd):
            linear[(band, v)], seconds = linear_run(corner, band, doubler_code(band, offset),
                                                    v, tail_extra)
            cpu["linear"] += seconds

    # free-running doubler at each code and control voltage
    cpu["free"] = 0.0
    points = [p for row in rows for p in row]
    for point in points:
        point["f_free"], seconds = free_run(corner, point["code"], point["vctrl"], tail)
        point["error"] = point["f_free"] - 2 * point["f_vco"]
        cpu["free"] += seconds

    # lock range on both sides at the least tail and at the largest tail of the mid points
    cpu["ramps"] = 0.0
    least = points[least_tail(points)]
    middle = [row[1] for row in rows]
    largest = middle[largest_tail(middle)]
    direct, found_edges, held = {}, {}, {}
    for key, point in (("least", least), ("largest", largest)):
        direct[key], held[key] = {}, True
        for side in (1, -1):
            direct[key][side], found_edges[(key, side)], seconds, at_point = ramp_side(
                corner, point, side, tail, tail_extra)
            cpu["ramps"] += seconds
            held[key] &= at_point
    low, high = (least["tail"], direct["least"]), (largest["tail"], direct["largest"])
    law = tail_law(low, high)

    # margins, and the watch run where the share is worst
    shares = margins(points, low, law)
    for point, share in zip(points, shares):
        point["share"] = share
    at, _ = worst(shares)
    watched = points[at]
    excursions, cpu["watch"] = watch_run(corner, watched, tail_extra)
    held["worst"] = max(excursions) <= WATCH_CYCLES

    # one point again at a finer step
    fine = point_run(corner, least["band"], least["code"], least["vctrl"], tail_extra,
                     step=CHECK_STEP, tag="step_check")
    cpu["step"] = fine["cpu"]

    write_points(Path(corner.dir) / POINTS_FILE, points)
    report(corner, rows, points, linear, (least, largest), direct, law, found_edges, watched,
           excursions, held, fine, offset, tail_extra, cpu)
    return 0


def report(corner, rows, points, linear, ends, direct, law, found_edges, watched, excursions,
           held, fine, offset, tail_extra, cpu):
    log("band  doubled output at 0.3 V, vdd/2, vdd - 0.3 V (GHz)  free-running error (MHz)  "
        "share of lock range")
    for band, row in enumerate(rows):
        log(f"{band:2d}  " + "  ".join(f"{2 * p['f_vco'] / 1e9:.4f}" for p in row) + "   "
            + "  ".join(f"{p['error'] / 1e6:+6.1f}" for p in row) + "   "
            + "  ".join(f"{p['share']:.2f}" for p in row))
    kvco, slope_error = band_figures(corner, rows, linear)
    locked = [p for p in points if p["share"] <= LOCK_SHARE]
    if not held["worst"]:
        locked = [p for p in locked if p is not watched]
    doubled = [2 * p["f_vco"] for p in locked]
    print(f"dbl_offset = {offset}")
    print(f"tail_extra_ff = {tail_extra * 1e15:.1f}")
    if doubled:
        print(f"fout_min_ghz{SUFFIX} = {min(doubled) / 1e9:.5f}")
        print(f"fout_max_ghz{SUFFIX} = {max(doubled) / 1e9:.5f}")
    print(f"overlap_pct{SUFFIX} = {overlap_share(rows):.2f}")
    print(f"doubler_locked_pct{SUFFIX} = {100 * len(locked) / len(points):.2f}")
    print(f"f_min_ghz = {min(p['f_vco'] for p in points) / 1e9:.5f}")
    print(f"f_max_ghz = {max(p['f_vco'] for p in points) / 1e9:.5f}")
    print(f"kvco_min_mhz_per_v = {min(kvco) / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {max(kvco) / 1e6:.2f}")
    print(f"kvco_slope_error_pct = {slope_error:.3f}")
    print(f"tail_2f0_min_mv = {min(p['tail'] for p in points) * 1e3:.2f}")
    print(f"tail_2f0_max_mv = {max(p['tail'] for p in points) * 1e3:.2f}")
    for key, figure in (("vce", "vce_peak_v"), ("vbc_fwd", "vbc_fwd_peak_v"),
                        ("vbc_rev", "vbc_rev_peak_v"), ("oxide", "bank_vox_peak_v"),
                        ("gate", "bank_vgb_peak_v")):
        print(f"{figure} = {max(p['vco'][key] for p in points):.4f}")
    for part, prefix in (("doubler", "dbl"), ("driver", "drv")):
        for kind, figure in (("vce", "vce"), ("vcb", "vbc")):
            value, device = max((p[part][kind] for p in points), key=lambda pair: pair[0])
            log(f"peak {figure} of the {part}: {value:.3f} V on {device}")
            print(f"{prefix}_{figure}_peak_v = {value:.4f}")
    print(f"out_swing_mvppd = {min(p['swing'] for p in points) * 1e3:.1f}")

    # lock ranges at both ends of the tail, and the straight scaling between them
    least, largest = ends
    for key, point in zip(("least", "largest"), ends):
        print(f"{key}_tail_band = {point['band']}")
        print(f"{key}_tail_vctrl_v = {point['vctrl']:.4f}")
        print(f"{key}_tail_mv = {point['tail'] * 1e3:.2f}")
        for side, label in ((1, "up"), (-1, "down")):
            print(f"{key}_lock_{label}_mhz = {direct[key][side] / 1e6:.1f}")
            print(f"{key}_lock_{label}_edge_found = {int(found_edges[(key, side)])}")
    for side, label in ((1, "up"), (-1, "down")):
        straight = direct["least"][side] * largest["tail"] / least["tail"]
        print(f"lock_{label}_tail_exponent = {law[side]:.3f}")
        print(f"straight_{label}_excess_pct = "
              f"{100 * (straight - direct['largest'][side]) / direct['largest'][side]:.2f}")
    share = max(p["share"] for p in points)
    print(f"dbl_margin = {share:.3f}")
    print(f"watch_band = {watched['band']}")
    print(f"watch_vctrl_v = {watched['vctrl']:.4f}")
    print(f"watch_share = {watched['share']:.3f}")
    for index, value in enumerate(excursions):
        log(f"watch sub-window {index + 1}: phase within {value:.4f} cycle of its mean")
    print(f"watch_phase_cycles = {max(excursions):.4f}")
    for key, value in held.items():
        log(f"lock held at the point of {key} {'share' if key == 'worst' else 'tail'}: "
            f"{'yes' if value else 'no'}")
    print(f"dbl_locked_points = {sum(held.values())}")
    print(f"step_check_pct = {100 * abs(fine['f_vco'] - least['f_vco']) / fine['f_vco']:.4f}")
    print(f"step_check_tail_pct = {100 * abs(fine['tail'] - least['tail']) / fine['tail']:.3f}")
    for key, value in cpu.items():
        print(f"cpu_{key}_s = {value:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"range: error: {error}", file=sys.stderr)
        sys.exit(1)
