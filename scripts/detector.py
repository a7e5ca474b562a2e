#!/usr/bin/env python3
# Static phase offset of the detector path

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from benchparts import (F_REF, T_REF, TRIM_RESET, control, control_load, filter_fit,  # noqa: E402
                        overlaps, pump, read_record, supplies, wire_load)
from spicerun import (BenchError, Corner, code_sources, preamble, run_ngspice,  # noqa: E402
                      write_spiceinit)

F_DRIVE = 16 * F_REF
MAX_STEP = "10p"
SETTLE_MAX_STEP = "10p"

# div2's outputs swing 0.32 V below vddh behind its 400 ohm loads, so the converter is driven
# from that level and impedance.
DRIVE_DROP = 0.32
DRIVE_OHM = 400

# refbuf's input coupling settles with a time constant of about 40 ns and moves ref_ck by
# some 60 ps on the way, so every run presets that node from one long run.
REFBUF_NS = 240.0
REFBUF_DRIFT = 0.5e-12

# The probe finds where div16 puts its edges. Each search run then has four detector cycles
# after the detector is enabled. The first is dropped while the converter's coupling and the
# filter settle, the net charge is taken half a cycle after each later edge, when the pump has
# long been idle, and the ripple over the whole cycles between those points. Five cycles with
# a 5 ps step moved the offset by 0.1 ps at tt.
PROBE_NS = 14.0
EDGES = 4
DROPPED = 1
FIRST_REF = T_REF / 4

# The search for zero net charge a cycle starts from the expected offset, steps first with
# the mean pump current as the slope, then by secants. It ends when the remaining charge
# equals less than the tolerance's worth of pump current, and the offset is then the secant's
# zero through the last two runs. A spur is taken from the last run, so its search ends within
# 0.2 ps, which moves the tone by under 2% at the slow corner. The offset alone needs 1 ps, as
# the charge is linear in the offset to well within 0.1 ps over that span.
SPUR_TOLERANCE = 0.2e-12
OFFSET_TOLERANCE = 1e-12
MAX_RUNS = 4
SEARCH_SPAN = T_REF / 8

CPU_LIMIT = {"refbuf": 100, "probe": 100, "search": 400}
WIRES = ("ref_ck", "fb_ck", "up", "upb", "dn", "dnb", "vctrl", "div_p", "div_n", "div_ck",
         "ib_cp", "ib_cnv")
BIAS_LOADS = ("ib_vco", "ib_buf", "ib_div", "ib_dbl", "ib_drv")
VECTORS = ["v(ref_ck)", "v(fb_ck)", "v(vctrl)", "v(xlpf.mid)", "v(upb)", "v(dn)"]


def log(text):
    print(f"detector: {text}", file=sys.stderr, flush=True)


# Reference source in its steady state

def refbuf_state(corner):
    """Coupling-node voltage of refbuf over one period of its steady state, from phase 0.

    Returns the times within the period (s), the voltages, the phase of ref_ck's rising edge
    within the period (s) and the CPU seconds.
    """
    tstop = REFBUF_NS * 1e-9
    lines = [preamble(corner, "refbuf steady state"),
             "vvdd vdd 0 {vdd}",
             f"vref ref_src 0 sin({corner.vdd / 2:g} 0.4 {F_REF:g} 0)",
             "rref ref_src ref_in 50",
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             "cw_ref_ck ref_ck 0 14f",
             ".save v(ref_ck) v(xrefbuf.n1)",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {tstop:.6e} 0 {SETTLE_MAX_STEP}",
             "wrdata refbuf.txt v(ref_ck) v(xrefbuf.n1)",
             "quit", ".endc", ".end", ""]
    _, cpu = run_ngspice(corner, "refbuf", "\n".join(lines), cpu_limit=CPU_LIMIT["refbuf"])
    table = read_record(Path(corner.dir) / "refbuf.txt", ["v(ref_ck)", "v(xrefbuf.n1)"], tstop)
    return steady_period(table, corner.vdd) + (cpu,)


def steady_period(table, vdd):
    """The last whole reference period of a refbuf record that has settled, as times within
    the period and coupling-node voltages, and the phase of its last ref_ck edge."""
    time = table["time"]
    level = vdd / 2
    edges = loopmeas.rising_edges(time, table["v(ref_ck)"], level, 0.1 * level)
    if edges.size < 6:
        raise BenchError(f"refbuf: {edges.size} ref_ck edges, the reference does not pass")
    periods = np.diff(edges[-6:])
    if np.max(np.abs(periods - T_REF)) > REFBUF_DRIFT:
        raise BenchError(f"refbuf: ref_ck periods still differ from {T_REF * 1e9:.1f} ns by up to "
                         f"{np.max(np.abs(periods - T_REF)) * 1e12:.2f} ps")
    start = (math.floor(time[-1] / T_REF * (1 + 1e-9)) - 1) * T_REF
    within = np.linspace(0.0, T_REF, 641)
    return (within, np.interp(start + within, time, table["v(xrefbuf.n1)"]),
            float(edges[-1] % T_REF))


def reference(corner, delay, state, node):
    """The reference source delayed by delay, and refbuf's coupling node preset to match.

    The sine runs from time 0 with a phase offset, so refbuf starts in its steady state.
    """
    phase = (-F_REF * delay) % 1.0
    times, volts = state
    preset = float(np.interp(phase * T_REF, times, volts))
    return [f"vref ref_src 0 sin({corner.vdd / 2:g} 0.4 {F_REF:g} 0 0 {phase * 360:.6f})",
            "rref ref_src ref_in 50",
            f".ic v({node})={preset:.6f}"]


def pfd_enable(corner, at):
    return f"vpfd pfd_en 0 pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {corner.vdd:g})"


# Net charge per cycle

def cycle_state(record, vdd, c1, c2, t_on, edges=EDGES, dropped=DROPPED):
    """Net charge per reference cycle, fb_ck's mean offset from ref_ck (positive when fb_ck
    lags) and the window of whole cycles after the dropped ones, from the detector's first
    reference edge after t_on.

    The charge on the filter is taken as C1 v(mid) + C2 v(vctrl) half a cycle after each edge,
    which the flow through the zero resistor does not move.
    """
    time = record["time"]
    level = vdd / 2
    ref = loopmeas.rising_edges(time, record["v(ref_ck)"], level, 0.1 * level)
    fb = loopmeas.rising_edges(time, record["v(fb_ck)"], level, 0.1 * level)
    ref = ref[ref > t_on]
    if ref.size < edges:
        raise BenchError(f"detector: {ref.size} ref_ck edges after the detector is enabled, "
                         f"{edges} expected")
    if fb.size == 0:
        raise BenchError("detector: no fb_ck edge")
    ref = ref[:edges]
    offsets = []
    for edge in ref[dropped:]:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > T_REF / 4:
            raise BenchError(f"detector: no fb_ck edge near the ref_ck edge at {edge * 1e9:.3f} ns")
        offsets.append(nearest - edge)
    points = ref[dropped:] + T_REF / 2
    if points[-1] > time[-1]:
        raise BenchError(f"detector: the record ends at {time[-1] * 1e9:.3f} ns, before the last "
                         f"charge point at {points[-1] * 1e9:.3f} ns")
    charge = c1 * np.interp(points, time, record["v(xlpf.mid)"]) + c2 * np.interp(
        points, time, record["v(vctrl)"])
    return float(np.mean(np.diff(charge))), float(np.mean(offsets)), (points[0], points[-1])


def next_offset(tried):
    """Offset where the net charge crosses zero, by the secant through the last two runs."""
    (offset0, charge0), (offset1, charge1) = tried[-2:]
    if charge1 == charge0:
        raise BenchError(f"detector: the net charge does not move between offsets "
                         f"{offset0 * 1e12:.2f} and {offset1 * 1e12:.2f} ps")
    return offset1 - charge1 * (offset1 - offset0) / (charge1 - charge0)


def feedback_phase(fb_edges, after):
    """Phase within the reference period of div16's last edge before after, from a probe
    whose edges must already come every reference period."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges < after]
    if fb_edges.size < 2:
        raise BenchError(f"probe: {fb_edges.size} fb_ck edges, at least 2 needed")
    period = fb_edges[-1] - fb_edges[-2]
    if abs(period - T_REF) > 1e-12:
        raise BenchError(f"probe: fb_ck period {period * 1e9:.4f} ns, not {T_REF * 1e9:.2f} ns; "
                         "div16 does not divide by 16")
    return float(fb_edges[-1] % T_REF)


# Decks

def feedback_path(corner):
    """div2's level at 2.5 GHz into cml2cmos and div16, with the bias block."""
    high = corner.vddh
    middle = high - DRIVE_DROP / 2
    amplitude = DRIVE_DROP / 2
    return [f"vdrive_p drive_p 0 sin({middle:.6f} {amplitude:g} {F_DRIVE:g})",
            f"vdrive_n drive_n 0 sin({middle:.6f} {-amplitude:g} {F_DRIVE:g})",
            f"rdrive_p drive_p div_p {DRIVE_OHM}", f"rdrive_n drive_n div_n {DRIVE_OHM}",
            "xbias vdd vddh 0 en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias",
            *(f"r{name} {name} 0 7k" for name in BIAS_LOADS),
            "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos",
            "xdiv16 vdd 0 div_ck fb_ck div16"]


def wires(wire_load, nets=WIRES):
    return [f"cw_{net} {net} 0 {wire_load(net):.4e}" for net in nets]


def probe_deck(corner, wire_load, stop):
    lines = [preamble(corner, "feedback probe"), *supplies(), *feedback_path(corner),
             "vref ref_ck 0 0", "vpfd pfd_en 0 0",
             "xpfd vdd 0 ref_ck fb_ck pfd_en up upb dn dnb pfd",
             *wires(wire_load, ("fb_ck", "div_p", "div_n", "div_ck", "ib_cnv")),
             *control([f"tran 1p {stop:.6e} 0 {MAX_STEP}", "wrdata probe.txt v(fb_ck)"])]
    return "\n".join(lines)


def search_deck(corner, name, wire_load, band, vctrl, state, ref_delay, t_on, stop):
    lines = [preamble(corner, "detector at zero net charge"), *supplies(),
             *reference(corner, ref_delay, state, "xrefbuf.n1"),
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             *feedback_path(corner),
             "xpfd vdd 0 ref_ck fb_ck pfd_en up upb dn dnb pfd", pfd_enable(corner, t_on),
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 0 0 vctrl cp",
             "xlpf vctrl 0 lpf",
             "xbank vddh vddh vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xdbank vddh vddh vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             *wires(wire_load),
             *code_sources(corner, "t", TRIM_RESET),
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             f".ic v(vctrl)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f}",
             f".save {' '.join(VECTORS)}",
             *control([f"tran 1p {stop:.6e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt {' '.join(VECTORS)}"])]
    return "\n".join(lines)


def record_from(record, start):
    """The part of a record from start on."""
    keep = np.asarray(record["time"]) >= start
    return {name: np.asarray(values)[keep] for name, values in record.items()}


def reset_pulse(found, vdd, overlaps):
    """Time both pump currents are on, over the kept cycles of the last search run."""
    start = found["window"][0] - 0.75 * T_REF
    overlap, _ = overlaps(record_from(found["record"], start), vdd / 2, T_REF)
    return overlap


# Search

def probe(corner, wire_load):
    """Phase of div16's edges within the reference period, and the CPU seconds."""
    stop = PROBE_NS * 1e-9
    _, cpu = run_ngspice(corner, "probe", probe_deck(corner, wire_load, stop),
                         cpu_limit=CPU_LIMIT["probe"])
    record = read_record(Path(corner.dir) / "probe.txt", ["v(fb_ck)"], stop)
    level = corner.vdd / 2
    edges = loopmeas.rising_edges(record["time"], record["v(fb_ck)"], level, 0.1 * level)
    return feedback_phase(edges, stop), cpu


def static_offset(corner, wire_load, band, vctrl, c1, c2, icp, tolerance=OFFSET_TOLERANCE):
    """Offset of fb_ck from ref_ck (positive when fb_ck lags) where the net pump charge over
    a reference cycle is zero, with refbuf's reference edge and div16's own edge.

    Returns a dict with the offset (s), the last run's remaining charge (C a cycle), offset,
    record and window of whole cycles, the runs tried as (offset, charge) pairs, the time the
    detector was enabled, refbuf's steady state as reference() takes it, and the CPU seconds.
    """
    times, volts, ref_phase, cpu = refbuf_state(corner)
    state = (times, volts)
    fb_phase, seconds = probe(corner, wire_load)
    cpu += seconds
    log(f"ref_ck edge {ref_phase * 1e9:.4f} ns and fb_ck edge {fb_phase * 1e9:.4f} ns into "
        "the period")

    # place the reference so that fb_ck sits at the wanted offset
    fb_first = fb_phase + math.ceil((FIRST_REF + T_REF / 4 - fb_phase) / T_REF) * T_REF
    tried = []
    offset = 0.0
    for index in range(MAX_RUNS):
        if abs(offset) > SEARCH_SPAN:
            raise BenchError(f"detector: fb_ck offset {offset * 1e12:.1f} ps is outside the search")
        ref_first = fb_first - offset
        ref_delay = (ref_first - ref_phase) % T_REF
        t_on = ref_first - T_REF / 4
        stop = ref_first + (EDGES - 0.5) * T_REF + 0.2e-9
        name = f"search{index}"
        text = search_deck(corner, name, wire_load, band, vctrl, state, ref_delay, t_on, stop)
        _, seconds = run_ngspice(corner, name, text, cpu_limit=CPU_LIMIT["search"])
        cpu += seconds
        record = read_record(Path(corner.dir) / f"{name}.txt", VECTORS, stop)
        charge, measured, window = cycle_state(record, corner.vdd, c1, c2, t_on)
        log(f"fb_ck {measured * 1e12:+.2f} ps from ref_ck: net {charge * 1e15:+.4f} fC a "
            f"cycle, vctrl drifts {charge / (c1 + c2) * 1e6:+.2f} uV a cycle")
        tried.append((measured, charge))
        target = measured - charge / icp if len(tried) == 1 else next_offset(tried)
        if abs(charge) < icp * tolerance:
            break
        offset += target - measured
    else:
        raise BenchError(f"detector: the net charge is still {charge * 1e15:.4f} fC a cycle "
                         f"after {MAX_RUNS} runs")
    return {"offset": target, "charge": charge, "last": measured, "record": record,
            "window": window, "tried": tried, "t_on": t_on, "state": state, "cpu": cpu}

def main():
    corner = Corner()
    write_spiceinit(corner.dir)
    log(f"corner {corner.name}, vdd {corner.vdd} V, vddh {corner.vddh} V, run folder {corner.dir}")

    # take the pump and the filter as the blocks bench does, at the reset band
    icp_up, icp_dn, vforce, _, _, cpu = pump(corner)
    icp = (icp_up[TRIM_RESET] + icp_dn[TRIM_RESET]) / 2
    r, c1, c2, seconds = filter_fit(corner)
    cpu += seconds
    band = 8
    load, _, seconds = control_load(corner, band, vforce[1])
    cpu += seconds
    c2 += load + wire_load("vctrl")

    found = static_offset(corner, wire_load, band, vforce[1], c1, c2, icp)
    t_reset = reset_pulse(found, corner.vdd, overlaps)
    print(f"static_offset_ps = {found['offset'] * 1e12:.3f}")
    print(f"net_charge_fc = {found['charge'] * 1e15:.4f}")
    print(f"t_reset_ps = {t_reset * 1e12:.1f}")
    print(f"search_runs = {len(found['tried'])}")
    print(f"cpu_total_s = {cpu + found['cpu']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"detector: error: {error}", file=sys.stderr)
        sys.exit(1)
