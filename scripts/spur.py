#!/usr/bin/env python3
# Reference spur of the pump side

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loop  # noqa: E402
import loopmeas  # noqa: E402
from spicerun import BenchError, code_sources, preamble, run_ngspice  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
TRIM_RESET = 5
MAX_STEP = "20p"
FB_EDGE = 40e-12
FB_SOURCE_OHM = 50
CPU_LIMIT = 300
VECTORS = ["v(ref_ck)", "v(fb_ck)", "v(vctrl)", "v(xlpf.mid)"]

# Start the reference at its lowest point, because at mid-swing the operating point can leave
# ref_ck high and the first edge is lost. The detector is enabled a quarter cycle before the
# first edge. Each run has four pump cycles. The first is dropped, the net charge is taken half
# a cycle after each later edge, when the pump has long been idle, and the ripple over the two
# whole cycles between those points. At the slow corner ref_ck still drifts by up to 0.2 ps a
# cycle against fb_ck, which moved the tone by 1.5% over ten more cycles.
REF_DELAY = T_REF / 4
EDGES = 4
DROPPED = 1
MIN_CYCLES = 2
SAMPLES_PER_CYCLE = 256
HARMONICS = 8

# Search for the offset where the net charge per cycle is zero: a first step with the mean
# pump current as the slope, then secants. The search ends when the remaining charge equals
# less than 0.2 ps of the pump current, which moves the tone by under 2% at the slow corner.
OFFSET_TOLERANCE = 0.2e-12
MAX_RUNS = 4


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


# Net charge per cycle

def cycle_state(record, vdd, c1, c2, t_on):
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
    if ref.size < EDGES:
        raise BenchError(f"spur: {ref.size} ref_ck edges after the detector is enabled, "
                         f"{EDGES} expected")
    if fb.size == 0:
        raise BenchError("spur: no fb_ck edge")
    ref = ref[:EDGES]
    offsets = []
    for edge in ref[DROPPED:]:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > T_REF / 4:
            raise BenchError(f"spur: no fb_ck edge near the ref_ck edge at {edge * 1e9:.3f} ns")
        offsets.append(nearest - edge)
    points = ref[DROPPED:] + T_REF / 2
    if points[-1] > time[-1]:
        raise BenchError(f"spur: the record ends at {time[-1] * 1e9:.3f} ns, before the last "
                         f"charge point at {points[-1] * 1e9:.3f} ns")
    charge = c1 * np.interp(points, time, record["v(xlpf.mid)"]) + c2 * np.interp(
        points, time, record["v(vctrl)"])
    return float(np.mean(np.diff(charge))), float(np.mean(offsets)), (points[0], points[-1])


def next_offset(tried):
    """Offset where the net charge crosses zero, by the secant through the last two runs."""
    (offset0, charge0), (offset1, charge1) = tried[-2:]
    if charge1 == charge0:
        raise BenchError(f"spur: the net charge does not move between offsets "
                         f"{offset0 * 1e12:.2f} and {offset1 * 1e12:.2f} ps")
    return offset1 - charge1 * (offset1 - offset0) / (charge1 - charge0)


# Deck

def spur_deck(corner, name, band, vctrl, state, fb_first, t_on, stop):
    high = corner.vdd
    lines = [preamble(corner, "reference spur"), *blocks.supplies(),
             *loop.reference(corner, REF_DELAY, state, "xrefbuf.n1"),
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             f"vfb fb_src 0 pulse(0 {high:g} {fb_first - FB_EDGE / 2:.6e} {FB_EDGE:.3e} "
             f"{FB_EDGE:.3e} {T_REF / 2 - FB_EDGE:.6e} {T_REF:.6e})",
             f"rfb fb_src fb_ck {FB_SOURCE_OHM}",
             "xpfd vdd 0 ref_ck fb_ck pfd_en up upb dn dnb pfd", loop.pfd_enable(corner, t_on),
             *blocks.bias_block(),
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 0 0 vctrl cp",
             "xlpf vctrl 0 lpf",
             "xbank vddh vddh vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xdbank vddh vddh vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             *(f"cw_{net} {net} 0 {blocks.wire_load(net):.4e}"
               for net in ("ref_ck", "fb_ck", "up", "upb", "dn", "dnb", "vctrl")),
             *code_sources(corner, "t", TRIM_RESET),
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             f".ic v(vctrl)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f}",
             f".save {' '.join(VECTORS)}",
             *blocks.control([f"tran 1p {stop:.6e} 0 {MAX_STEP}",
                              f"wrdata {name}.txt {' '.join(VECTORS)}"])]
    return "\n".join(lines)


def steady_edge(corner):
    """Phase of ref_ck's rising edge within the period, from the refbuf run's record."""
    path = Path(corner.dir) / "refbuf.txt"
    record = blocks.read_record(path, ["v(ref_ck)"], loop.REFBUF_NS * 1e-9)
    level = corner.vdd / 2
    edges = loopmeas.rising_edges(record["time"], record["v(ref_ck)"], level, 0.1 * level)
    if edges.size < 2:
        raise BenchError(f"{path.name}: {edges.size} ref_ck edges")
    return float(edges[-1] % T_REF)


def run(corner, index, band, vctrl, state, edge, offset, c1, c2):
    """One run with fb_ck at offset from the steady ref_ck edge."""
    if abs(offset) > T_REF / 8:
        raise BenchError(f"spur: fb_ck offset {offset * 1e12:.1f} ps is outside the search")
    ref_first = edge + REF_DELAY
    t_on = ref_first - T_REF / 4
    stop = ref_first + (EDGES - 0.5) * T_REF + 0.2e-9
    name = f"spur{index}"
    text = spur_deck(corner, name, band, vctrl, state, ref_first + offset, t_on, stop)
    _, cpu = run_ngspice(corner, name, text, cpu_limit=CPU_LIMIT)
    record = blocks.read_record(Path(corner.dir) / f"{name}.txt", VECTORS, stop)
    charge, measured, window = cycle_state(record, corner.vdd, c1, c2, t_on)
    return record, charge, measured, window, cpu


def measure(corner, params, band):
    """Reference spur at the corner's lock point on band, at the reset trim.

    Returns ref_spur_dbc, vctrl_ripple_mv and static_offset_ps, and the CPU seconds.
    """
    vctrl, kvco = blocks.lock_point(params, band)
    c1, c2 = params["c1"], params["c2"]
    icp = (params["icp_up"][TRIM_RESET] + params["icp_dn"][TRIM_RESET]) / 2
    log(f"band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"pump {icp * 1e6:.1f} uA at trim {TRIM_RESET}")

    # preset refbuf to its steady state and find its edge
    *state, cpu = loop.refbuf_state(corner)
    edge = steady_edge(corner)
    log(f"ref_ck edge {edge * 1e9:.4f} ns into the period")

    # search the offset where the filter's charge stops drifting
    tried = []
    offset = 0.0
    for index in range(MAX_RUNS):
        record, charge, measured, window, seconds = run(corner, index, band, vctrl, state,
                                                        edge, offset, c1, c2)
        cpu += seconds
        drift = charge / (c1 + c2)
        log(f"fb_ck {measured * 1e12:+.2f} ps from ref_ck: net {charge * 1e15:+.4f} fC a "
            f"cycle, vctrl drifts {drift * 1e6:+.2f} uV a cycle")
        tried.append((measured, charge))
        if abs(charge) < icp * OFFSET_TOLERANCE:
            break
        if len(tried) == 1:
            target = measured - charge / icp
        else:
            target = next_offset(tried)
        offset += target - measured
    else:
        raise BenchError(f"spur: the net charge is still {charge * 1e15:.4f} fC a cycle "
                         f"after {MAX_RUNS} runs")

    amplitude = tone_amplitude(record["time"], record["v(vctrl)"], F_REF, *window)
    dbc = spur_dbc(kvco, amplitude)
    log(f"vctrl carries {amplitude * 1e3:.4f} mV at {F_REF / 1e6:g} MHz: "
        f"{dbc:.2f} dBc at the output")
    figures = {"ref_spur_dbc": dbc, "vctrl_ripple_mv": amplitude * 1e3,
               "static_offset_ps": measured * 1e12}
    return figures, cpu
