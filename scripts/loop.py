#!/usr/bin/env python3
# Closed-loop bench on transistors

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchparts  # noqa: E402
import blocks  # noqa: E402
import loopmeas  # noqa: E402
import pllmodel  # noqa: E402
from benchparts import (F_REF, F_VCO, MAX_STEP, N_DIV, ROOT, T_REF, TOP, TRIM_RESET,  # noqa: E402
                        control)
from detector import pfd_enable, reference  # noqa: E402
from spicerun import (BenchError, Corner, check_record, code_sources,  # noqa: E402
                      preamble, run_ngspice, write_spiceinit)

DIV16 = ROOT / "blocks" / "div16.spice"
SETTLE_MAX_STEP = "10p"

# Steps and run lengths
# Both runs start at the loop's static offset, which the blocks bench measures with the
# detector's real edges, and step away from it. With a damping near 2 the filter's zero leaves
# a slow mode of about 0.9 us and some 7% of the step, so the settling run's step keeps that
# mode under 1 ps in its last ten cycles. div16's real output stage lands the settling run's
# first edge a few ps past its intended step, and the model is stepped to each run's own first
# error. The whole deck's output ratio moves by about 0.001 for each ps corrected in its ten
# cycles, so its step keeps the ratio within 0.02 of 64. The deck's VCO runs some 0.3 MHz off
# the free runs' preset over its first tens of nanoseconds, which moves the phase by about
# 0.4 ps a cycle, so the step is 15 ps: at 10 ps the re-centred doubler left the correction at
# tt with 10.3 ps in cycles 3 to 6 against its own 10.3.
SETTLE_STEP = 10e-12
SETTLE_CYCLES = 50
DECK_STEP = -15e-12
DECK_CYCLES = 10
STEP_TOLERANCE = 10e-12
END_MARGIN = 0.25e-9
FREE_NS = 12.0
COUNT_FROM_NS = 2.0
CLOSE_AFTER_NS = 3.0
PFD_ON_MIN = 0.2e-9
SETTLE_BIN = 1e-9
SETTLE_BINS = 6
SETTLE_TAUS = np.geomspace(1e-9, 30e-9, 61)
FIRST_SECANT_MHZ_PER_V = 200.0
MIN_SEPARATION_V = 0.05
LAST_CYCLES = 10

# CPU limits of each run, a few times what it takes at the fast corner
CPU_LIMIT = {"free": 300, "bank_load": 60, "settling": 1200, "deck": 3600, "hold": 30}

# A held .ic above vddh stalls the fast corner, so the tanks start from a current kick.
KICK = "pulse(0 4m 10p 20p 20p 100p 1)"

FREE_VECTORS = ["v(xtop.ref_ck)", "v(fb_ck)", "v(vctrl)", "v(xtop.tank_p)", "v(xtop.tank_n)",
                "v(xtop.xdiv16.q4)"]
DECK_VECTORS = FREE_VECTORS[:5] + ["v(out_p)", "v(out_n)", "i(vvdd)", "i(vvddh)"]
SETTLING_VECTORS = ["v(ref_ck)", "v(fb_ck)", "v(vctrl)"]
DECK_NAMES = {"ref": "v(xtop.ref_ck)", "fb": "v(fb_ck)", "vctrl": "v(vctrl)",
              "out_p": "v(out_p)", "out_n": "v(out_n)", "i_vdd": "i(vvdd)", "i_vddh": "i(vvddh)"}

# Reference of the whole deck, as the detector drives it
REF_SWING = 0.4
HOLD_SLOPE_SPAN = T_REF / 64
PHASE_SHIFT_KNOB = "LOOP_PHASE_SHIFT_PS"

# The estimated preset leaves refbuf's coupling node a few millivolts off, which moved ref_ck's
# edges by 5 to 7 ps at tt: the node steps by about 1 mV as the operating point's clamp lets go,
# and is pulled some 8% faster while held than in the steady state. Short runs of refbuf alone
# correct it to within HOLD_TOLERANCE, about 0.1 ps of edge.
HOLD_TOLERANCE = 40e-6
HOLD_RUNS = 4

# Lines of pll_top left out of the free runs, where pfd_en is low and the pump idles
IDLE_INSTANCES = ("xpfd", "xcp")
IDLE_NETS = ("up", "upb", "dn", "dnb")

# div16's output stage, which the settling run keeps on transistors behind its fitted divider
DRIVER_LINES = ("xob", "xout", "cw_ob", "cw_fb_ck")
RISE_AGREEMENT = 0.05


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Preset and step

def second_voltage(v1, f1, vdd, target=F_VCO):
    """Control voltage of the second free run: a first secant step at the nominal Kvco,
    kept inside the pump's range and at least MIN_SEPARATION_V from the first."""
    v2 = v1 + (target - f1) / (FIRST_SECANT_MHZ_PER_V * 1e6)
    v2 = min(max(v2, 0.2), vdd - 0.2)
    if abs(v2 - v1) < MIN_SEPARATION_V:
        toward = 1 if target >= f1 else -1
        v2 = v1 + toward * MIN_SEPARATION_V
        if not 0.2 <= v2 <= vdd - 0.2:
            v2 = v1 - toward * MIN_SEPARATION_V
    return v2


def secant_preset(v1, f1, v2, f2, vdd, target=F_VCO):
    """Kvco (Hz/V) from two free runs, and the control voltage that reaches the target."""
    if v1 == v2:
        raise BenchError(f"both free runs at {v1:.4f} V; no Kvco can be measured")
    kvco = (f2 - f1) / (v2 - v1)
    if not kvco > 0:
        raise BenchError(f"measured Kvco is {kvco / 1e6:.2f} MHz/V ({f1 / 1e9:.5f} GHz at "
                         f"{v1:.4f} V, {f2 / 1e9:.5f} GHz at {v2:.4f} V); the loop needs it "
                         "above 0")
    vctrl = v2 + (target - f2) / kvco
    if not 0.2 <= vctrl <= vdd - 0.2:
        raise BenchError(f"preset control voltage {vctrl:.3f} V is outside the pump's range")
    return kvco, vctrl


def step_alignment(first, second, vctrl, after, step):
    """Where the loop closes, and how far to delay the reference.

    first and second are the free runs as (vctrl, tank edges, feedback edges, reference
    edges). The divider's first edge may come one tank period later in one run than in the
    other, so feedback edges are not paired across runs. The run nearer vctrl gives the first
    feedback edge at or after `after`, with the tank edge before it and the divider's delay
    from that edge. That tank edge is interpolated between the runs to vctrl, by count.
    The reference starts in its steady state, so its last edge in the first run times every
    other, and it is delayed so that its edge arrives `step` after the feedback edge, which
    makes the first phase error -step. pfd_en rises half a reference period before the
    feedback edge, and not before PFD_ON_MIN. Returns (t_fb, ref_delay, pfd_on).
    """
    near, far = sorted((first, second), key=lambda run: abs(run[0] - vctrl))
    v_near, tank_near, fb_near, _ = (near[0], *map(np.asarray, near[1:]))
    v_far, tank_far = far[0], np.asarray(far[1])
    ref = np.asarray(first[3])
    if ref.size < 1:
        raise BenchError("free run has no reference edge")
    if v_near == v_far:
        raise BenchError(f"both free runs at {v_near:.4f} V")

    # find the feedback edge and the tank edge that starts it
    index = int(np.searchsorted(fb_near, max(after, PFD_ON_MIN + T_REF / 2)))
    if index >= fb_near.size:
        raise BenchError(f"free run at {v_near:.4f} V has no feedback edge after "
                         f"{after * 1e9:.3f} ns")
    count = int(np.searchsorted(tank_near, fb_near[index])) - 1
    if count < 0 or count >= tank_far.size:
        raise BenchError(f"tank edge {count} before the feedback edge at "
                         f"{fb_near[index] * 1e9:.4f} ns is missing from a free run")
    divider = fb_near[index] - tank_near[count]
    if abs(tank_far[count] - tank_near[count]) >= T_REF / N_DIV / 2:
        raise BenchError(f"tank edge {count} lies at {tank_near[count] * 1e9:.4f} and "
                         f"{tank_far[count] * 1e9:.4f} ns, so the free runs do not pair up")

    # interpolate the tank edge and place the reference
    tank = tank_near[count] + (tank_far[count] - tank_near[count]) * (vctrl - v_near) / (
        v_far - v_near)
    t_fb = tank + divider
    ref_delay = (t_fb + step - ref[-1]) % T_REF
    return t_fb, ref_delay, t_fb - T_REF / 2


def check_step(first_error_ps, step, tolerance=STEP_TOLERANCE):
    """The first phase error after the loop closes must lie within tolerance of -step."""
    wanted = -step / 1e-12
    if first_error_ps is None or not math.isfinite(first_error_ps):
        raise BenchError("no phase error at the first reference edge after the loop closes")
    if abs(first_error_ps - wanted) > tolerance / 1e-12:
        raise BenchError(f"first phase error {first_error_ps:+.1f} ps, intended {wanted:+.1f} ps "
                         f"within {tolerance / 1e-12:.0f} ps")
    return first_error_ps


def first_error(ref_times, errors, t_on):
    """Phase error (ps) at the first reference edge after t_on, and its index."""
    later = np.flatnonzero(np.asarray(ref_times) > t_on)
    if later.size == 0:
        raise BenchError(f"no reference edge after the loop closes at {t_on * 1e9:.3f} ns")
    return float(errors[later[0]]), int(later[0])


def phase_shift(environ=os.environ):
    """Shift (s) of the whole deck's reference start from LOOP_PHASE_SHIFT_PS, 0 when unset."""
    text = environ.get(PHASE_SHIFT_KNOB)
    if text is None:
        return 0.0
    try:
        shift = float(text)
    except ValueError:
        raise BenchError(f"{PHASE_SHIFT_KNOB} is '{text}', not a number of picoseconds") from None
    if not math.isfinite(shift):
        raise BenchError(f"{PHASE_SHIFT_KNOB} is '{text}', not a finite number of picoseconds")
    return shift * 1e-12


def deck_alignment(first, second, vctrl, after, step, shift=0.0):
    """step_alignment for the whole deck, with its reference delayed by shift more and held
    until its first peak or trough. Returns (t_fb, ref_delay, pfd_on, hold end).

    The hold ends at least a quarter period before the sine crosses upward for the first
    reference edge, so that edge and every later one fall where the running sine puts them.
    pfd_en may rise during the hold. That hold is then at a trough, where ref_ck sits low, so
    the PFD sees no reference edge until the sine runs again.
    """
    t_fb, ref_delay, pfd_on = step_alignment(first, second, vctrl, after, step)
    ref_delay += shift
    hold, _ = hold_end(ref_delay)
    first_edge = t_fb + step + shift
    if hold + T_REF / 4 > first_edge:
        raise BenchError(f"the reference is held until {hold * 1e9:.4f} ns, within a quarter "
                         f"period of its first edge at {first_edge * 1e9:.4f} ns")
    return t_fb, ref_delay, pfd_on, hold


def hold_end(delay):
    """When the reference delayed by delay reaches its first peak or trough from time 0, and
    whether that is a peak."""
    peak_at = (delay + T_REF / 4) % T_REF
    return peak_at % (T_REF / 2), peak_at < T_REF / 2


def preset_estimate(state, hold, peak, vdd):
    """refbuf's coupling node at time 0 that reaches its steady-state level at the peak or
    trough when the reference resumes at hold.

    While the reference is held, the first inverter's output sits at the rail away from the
    node and the feedback resistor pulls the node toward it. Around that extremum in the
    steady state the source's own rise and fall cancel, so the node's change across a short
    window over its pull integrated across the same window gives the time constant.
    """
    times, volts = (np.asarray(part, dtype=float) for part in state)
    at = T_REF / 4 if peak else 3 * T_REF / 4
    if (times.size < 3 or times.shape != volts.shape or not np.all(np.isfinite(volts))
            or times[0] > at - HOLD_SLOPE_SPAN or times[-1] < at + HOLD_SLOPE_SPAN):
        raise BenchError("refbuf's steady state does not cover the reference's peak and trough")
    if not 0 <= hold < T_REF / 2:
        raise BenchError(f"hold of {hold * 1e9:.4f} ns is not within half a reference period")
    rail = 0.0 if peak else vdd
    level = float(np.interp(at, times, volts))
    window = np.linspace(at - HOLD_SLOPE_SPAN, at + HOLD_SLOPE_SPAN, 65)
    inside = np.interp(window, times, volts)
    change = float(inside[-1] - inside[0])
    pull = float(np.trapezoid(inside - rail, window))
    if not pull * change < 0:
        raise BenchError(f"refbuf's coupling node at {level:.4f} V moves "
                         f"{change / (2 * HOLD_SLOPE_SPAN) * 1e-6:+.3f} mV/ns at the reference's "
                         f"{'peak' if peak else 'trough'}, not toward {rail:g} V")
    tau = -pull / change
    return rail + (level - rail) * math.exp(hold / tau)


def held_reference(corner, delay, preset, node):
    """The reference delayed by delay and held until its first peak or trough, with refbuf's
    coupling node preset.

    The sine's value at time 0 used to enter the operating point, which then needed gmin
    stepping and failed for phases 0.01 ps apart. Held at an extremum, the source starts
    far from refbuf's threshold at either of two levels, and resumes with zero slope where
    the running sine would be.
    """
    hold, peak = hold_end(delay)
    return [f"vref ref_src 0 sin({corner.vdd / 2:g} {REF_SWING:g} {F_REF:g} {hold:.9e} 0 "
            f"{90 if peak else 270})",
            "rref ref_src ref_in 50",
            f".ic v({node})={preset:.6f}"]


def preset_search(first, error_of, tolerance=HOLD_TOLERANCE, runs=HOLD_RUNS):
    """Preset whose error, as error_of gives it, lies within tolerance: a unit step from
    first, then secants. Returns the preset, its error and the errors of every run."""
    tried = []
    preset = first
    for _ in range(runs):
        error = error_of(preset)
        tried.append((preset, error))
        if abs(error) <= tolerance:
            return preset, error, tried
        if len(tried) == 1:
            preset -= error
            continue
        (before, error_before), (now, error_now) = tried[-2:]
        if error_now == error_before:
            break
        preset = now - error_now * (now - before) / (error_now - error_before)
    raise BenchError("refbuf's coupling node missed its steady state by "
                     + ", ".join(f"{error * 1e3:+.3f}" for _, error in tried)
                     + f" mV in {len(tried)} runs of refbuf alone")


def hold_error(corner, name, delay, state, preset):
    """How far refbuf's coupling node, alone and preset, lies from its steady state at the
    extremum half a period after the hold (V), and the CPU seconds."""
    hold, peak = hold_end(delay)
    check = hold + T_REF / 2
    stop = check + 0.1e-9
    lines = [preamble(corner, "refbuf with the held reference"),
             "vvdd vdd 0 {vdd}",
             *held_reference(corner, delay, preset, "xrefbuf.n1"),
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             "cw_ref_ck ref_ck 0 14f",
             ".save v(xrefbuf.n1)",
             *control([f"tran 1p {stop:.6e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt v(xrefbuf.n1)"])]
    table, cpu = run_record(corner, name, "\n".join(lines), ["v(xrefbuf.n1)"], stop,
                            CPU_LIMIT["hold"])
    times, volts = state
    wanted = float(np.interp(3 * T_REF / 4 if peak else T_REF / 4, times, volts))
    return float(np.interp(check, table["time"], table["v(xrefbuf.n1)"])) - wanted, cpu


def reference_preset(corner, delay, state):
    """refbuf's coupling-node preset for the held reference, the node's remaining error (V)
    and the CPU seconds of the runs that corrected the estimate."""
    hold, peak = hold_end(delay)
    cpu = []

    def error_of(preset):
        error, seconds = hold_error(corner, f"hold{len(cpu)}", delay, state, preset)
        cpu.append(seconds)
        log(f"hold: preset {preset:.6f} V leaves the coupling node {error * 1e3:+.3f} mV off")
        return error

    preset, error, _ = preset_search(preset_estimate(state, hold, peak, corner.vdd), error_of)
    return preset, error, sum(cpu)


def parse_bank_load(output):
    """Capacitance (F) that the echo line 'bank_load_f = X' of the bank-load run reports."""
    found = re.findall(r"^bank_load_f = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"bank_load: {len(found)} bank_load_f lines in the ngspice output, "
                         "1 expected")
    try:
        load = float(found[0])
    except ValueError:
        raise BenchError(f"bank_load: '{found[0]}' is not a number") from None
    if not 0 < load < 10e-12:
        raise BenchError(f"bank_load: {load:g} F on vctrl is not a plausible bank load")
    return load


# Runs

def run_record(corner, name, text, vectors, tstop, cpu_limit):
    """Run a deck that writes name.txt, and return its checked record and CPU seconds."""
    _, cpu = run_ngspice(corner, name, text, cpu_limit=cpu_limit)
    try:
        table = loopmeas.read_wrdata(Path(corner.dir) / f"{name}.txt", vectors)
    except loopmeas.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None
    check_record(table, tstop, name)
    return table, cpu


def idle_top(corner):
    """pll_top without pfd and cp, written into the run folder as subcircuit pll_top_idle."""
    if not TOP.is_file():
        raise BenchError(f"missing input {TOP}")
    kept, dropping, found = [], False, set()
    for line in TOP.read_text().splitlines():
        words = line.split()
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        name = words[0].lower() if words else ""
        dropping = name in IDLE_INSTANCES or name in {f"cw_{net}" for net in IDLE_NETS}
        if dropping:
            found.add(name)
            continue
        if name == ".subckt" and len(words) > 1 and words[1] == "pll_top":
            line = line.replace("pll_top", "pll_top_idle", 1)
            found.add(".subckt")
        elif name == ".ends":
            line = ".ends pll_top_idle"
        kept.append(line)
    wanted = set(IDLE_INSTANCES) | {f"cw_{net}" for net in IDLE_NETS} | {".subckt"}
    if found != wanted:
        raise BenchError(f"{TOP} lacks {', '.join(sorted(wanted - found))}")
    path = Path(corner.dir) / "pll_top_idle.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def top_deck(corner, title, band, vctrl, tstop, ref_delay, state, pfd_on, vectors, top,
             preset=None):
    """The whole deck; with top pll_top_idle the pump side is left out and pfd_on is None.
    With the pump side, the reference is held and refbuf's coupling node starts at preset.

    The free runs keep the reference running from time 0. Their reference edges time the
    settling run, whose reference runs the same way, so a hold there would carry its preset's
    error into the step that the locked rows read.
    """
    node = "xtop.xrefbuf.n1"
    if pfd_on is None:
        pfd_en = "vpfd pfd_en 0 0"
        source = reference(corner, ref_delay, state, node)
    elif preset is None:
        raise BenchError(f"{title}: the whole deck needs refbuf's coupling-node preset")
    else:
        pfd_en = pfd_enable(corner, pfd_on)
        source = held_reference(corner, ref_delay, preset, node)
    include = TOP if top == "pll_top" else Path(corner.dir) / "pll_top_idle.spice"
    lines = [preamble(corner, title),
             f".include {include}",
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             *source,
             "xtop vdd vddh 0 ref_in out_p out_n b0 b1 b2 b3 d0 d1 d2 d3 t0 t1 t2 t3 frc0 frc1",
             f"+ pfd_en bias_en logic_ck fb_ck vctrl {top}",
             "rload out_p out_n 100", "cpad_p out_p 0 100f", "cpad_n out_n 0 100f",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             *code_sources(corner, "t", TRIM_RESET),
             "vfrc0 frc0 0 0", "vfrc1 frc1 0 0", "vbias bias_en 0 {vdd}",
             pfd_en,
             f"ikick xtop.tank_n xtop.tank_p {KICK}",
             f".ic v(vctrl)={vctrl:.6f} v(xtop.xlpf.mid)={vctrl:.6f}",
             f".save {' '.join(vectors)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {tstop:.6e} 0 {MAX_STEP}",
             f"wrdata {title}.txt {' '.join(vectors)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def fb_driver(corner):
    """div16's output stage from q4 to fb_ck, written into the run folder as subcircuit
    fb_driver."""
    try:
        text = DIV16.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {DIV16}: {error.strerror}") from None
    kept = [line for line in text.splitlines()
            if line.split() and line.split()[0].lower() in DRIVER_LINES]
    found = sorted(line.split()[0].lower() for line in kept)
    if found != sorted(DRIVER_LINES):
        raise BenchError(f"{DIV16}: the output stage should have one line each of "
                         f"{', '.join(DRIVER_LINES)}, found {', '.join(found) or 'none'}")
    path = Path(corner.dir) / "fb_driver.spice"
    path.write_text("\n".join([".subckt fb_driver vdd vss q4 fb_ck", *kept, ".ends fb_driver",
                               ""]))
    return path


def free_run(corner, name, band, vctrl, state):
    """Oscillator frequency of a free run from vctrl, the mean vctrl while it is counted, the
    run as (vctrl, tank edges, feedback edges, reference edges), its vctrl waveform as
    (time, volts), the edges of div16's output stage (fb_ck's and q4's rise times and the
    delay between them) and the CPU seconds.

    The tank lifts vctrl by a few millivolts as it starts, and the lift decays through the
    filter over some 15 ns. The preset is fitted to the starting vctrl, as the whole-deck run
    starts the same way, and the mean is logged beside it. The tank's amplitude and bias still
    settle for some 8 ns, which pulls the frequency down by about 1 MHz, so the frequency is
    the one the run settles to, not its mean.
    """
    tstop = FREE_NS * 1e-9
    text = top_deck(corner, name, band, vctrl, tstop, 0.0, state, None, FREE_VECTORS,
                    "pll_top_idle")
    table, cpu = run_record(corner, name, text, FREE_VECTORS, tstop, CPU_LIMIT["free"])
    time = table["time"]
    tank = table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"]
    freq, tau, mean = settled_frequency(time, tank, COUNT_FROM_NS * 1e-9)
    log(f"{name}: tank settles to {freq / 1e9:.5f} GHz with {tau * 1e9:.1f} ns, mean "
        f"{mean / 1e9:.5f} GHz")
    held = loopmeas.window_mean(time, table["v(vctrl)"], COUNT_FROM_NS * 1e-9, time[-1])
    level = corner.vdd / 2
    edges = loopmeas.rising_edges(time, tank, 0.0)
    fb = loopmeas.rising_edges(time, table["v(fb_ck)"], level, 0.1 * level)
    ref = loopmeas.rising_edges(time, table["v(xtop.ref_ck)"], level, 0.1 * level)
    q4 = table["v(xtop.xdiv16.q4)"]
    edge = {"fb_rise": rise_time(time, table["v(fb_ck)"], corner.vdd),
            "q4_rise": rise_time(time, q4, corner.vdd),
            "delay": driver_delay(loopmeas.rising_edges(time, q4, level, 0.1 * level), fb)}
    return freq, held, (vctrl, edges, fb, ref), (time, table["v(vctrl)"]), edge, cpu


def driver_delay(q4_edges, fb_edges):
    """Median delay from each rising edge of q4 to the next of fb_ck (s)."""
    q4_edges, fb_edges = np.asarray(q4_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    delays = []
    for edge in q4_edges:
        later = fb_edges[fb_edges > edge]
        if later.size and later[0] - edge < T_REF / 4:
            delays.append(later[0] - edge)
    if len(delays) < 2:
        raise BenchError(f"{len(delays)} q4 edges followed by an fb_ck edge, at least 2 needed")
    return float(np.median(delays))


def settled_frequency(time, value, start, bin_width=SETTLE_BIN):
    """Frequency that an oscillator's record settles to, the settling time constant and the
    mean frequency after start.

    Periods between rising zero crossings are averaged in bins of bin_width from start, and
    the bins are fitted as f + a exp(-t / tau) by least squares over a grid of tau.
    """
    time = np.asarray(time, dtype=float)
    edges = loopmeas.rising_edges(time, np.asarray(value, dtype=float), 0.0)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError(f"tank: {edges.size} rising zero crossings after {start * 1e9:.1f} ns")
    middles = (edges[1:] + edges[:-1]) / 2
    periods = np.diff(edges)
    centres, freqs = [], []
    for low in np.arange(start, time[-1], bin_width):
        inside = (middles >= low) & (middles < low + bin_width)
        if np.any(inside):
            centres.append(float(np.mean(middles[inside])))
            freqs.append(1 / float(np.mean(periods[inside])))
    if len(freqs) < SETTLE_BINS:
        raise BenchError(f"tank: {len(freqs)} bins of {bin_width * 1e9:g} ns with periods, "
                         f"{SETTLE_BINS} needed to fit its settling")
    centres, freqs = np.asarray(centres), np.asarray(freqs)

    # fit the settling at each time constant and keep the closest
    best = None
    for tau in SETTLE_TAUS:
        basis = np.column_stack([np.ones(centres.size), np.exp(-(centres - centres[0]) / tau)])
        weights = np.linalg.lstsq(basis, freqs, rcond=None)[0]
        residual = float(np.sum((basis @ weights - freqs) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(weights[0]), float(tau))
    mean = (edges.size - 1) / (edges[-1] - edges[0])
    return best[1], best[2], float(mean)


def free_baseline(wave1, wave2, v1, v2, vctrl):
    """vctrl of a free run from the preset, interpolated between the two free runs."""
    time, first = wave1
    second = np.interp(time, *wave2)
    return time, first + (second - first) * (vctrl - v1) / (v2 - v1)


def bank_load(corner, band, vctrl):
    """Capacitance that both banks put on vctrl at band and vctrl."""
    lines = [preamble(corner, "bank load"),
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             "xbank vddh vddh vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xdbank vddh vddh vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             f"vctl vctrl 0 dc {vctrl:.6f} ac 1",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             ".control", "set noaskquit", "ac lin 1 100meg 100meg",
             "let load = imag(-i(vctl)) / (2 * pi * 100e6)",
             'echo "bank_load_f = $&load"', "quit", ".endc", ".end", ""]
    output, cpu = run_ngspice(corner, "bank_load", "\n".join(lines),
                              cpu_limit=CPU_LIMIT["bank_load"])
    return parse_bank_load(output), cpu


def rise_time(time, value, vdd):
    """Median 10 to 90% rise time of a clock's rising edges (s)."""
    low = loopmeas.rising_edges(time, value, 0.1 * vdd, 0.02 * vdd)
    high = loopmeas.rising_edges(time, value, 0.9 * vdd, 0.02 * vdd)
    rises = []
    for edge in high:
        before = low[low < edge]
        if before.size and edge - before[-1] < T_REF / 4:
            rises.append(edge - before[-1])
    if len(rises) < 2:
        raise BenchError(f"{len(rises)} whole rising edges of fb_ck, at least 2 needed")
    return float(np.median(rises))


def edge_sharpness(rise):
    """k of the fitted clock vdd/2 (1 + tanh(k sin(2 pi f t))) whose 10 to 90% rise time is
    rise: tanh reaches 0.8 at 1.0986, and sin(x) is x near the crossing."""
    if not 0 < rise < T_REF / 8:
        raise BenchError(f"fb_ck rise time {rise * 1e12:.1f} ps is not a clock edge")
    return math.atanh(0.8) / (math.pi * F_REF * rise)


def settling_deck(corner, load, fit, ref_delay, state, pfd_on, t_fb, tstop, edge):
    """Pump side on transistors, with the oscillator and dividers as a fitted phase integrator
    that drives div16's own output stage."""
    f_fit, kvco, v_fit = fit
    theta = (F_REF * (t_fb - edge["delay"])) % 1.0
    sharpness = edge_sharpness(edge["q4_rise"])
    lines = [preamble(corner, "settling run"),
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             *reference(corner, ref_delay, state, "xrefbuf.n1"),
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             "xbias vdd vddh 0 bias_en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias",
             *(f"r{name} {name} 0 7k" for name in
               ("ib_vco", "ib_buf", "ib_div", "ib_cnv", "ib_dbl", "ib_drv")),
             "xpfd vdd 0 ref_ck fb_ck pfd_en up upb dn dnb pfd",
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl cp",
             "xlpf vctrl 0 lpf",
             f"cbanks vctrl 0 {load:.6e}",
             *(f"cw_{net} {net} 0 {benchparts.wire_load(net):.4e}"
               for net in ("vctrl", "ref_ck", "up", "upb", "dn", "dnb", "ib_cp")),
             *code_sources(corner, "t", TRIM_RESET),
             "vfrc0 frc0 0 0", "vfrc1 frc1 0 0", "vbias bias_en 0 {vdd}",
             pfd_enable(corner, pfd_on),
             "* oscillator and dividers: excess feedback phase in cycles, fitted tuning line",
             "* The fitted divider drives div16's q4 with the deck's own q4 edge, so that fb_ck",
             "* comes from div16's real output stage with the edge the whole deck gives the PFD.",
             f"bphase 0 phase i = 1e-9 * ({f_fit - F_VCO:.6e} + {kvco:.6e} * (v(vctrl) - {v_fit:.6f})) / {N_DIV}",
             "cphase phase 0 1e-9",
             f"bq4 q4 0 v = {corner.vdd / 2:g} * (1 + tanh({sharpness:.4f} * sin(6.283185307 * "
             f"({F_REF:g} * time + v(phase) - {theta:.9f}))))",
             f".include {Path(corner.dir) / 'fb_driver.spice'}",
             "xdriver vdd 0 q4 fb_ck fb_driver",
             f"cw_fb_ck fb_ck 0 {benchparts.wire_load('fb_ck'):.4e}",
             f".ic v(vctrl)={v_fit:.6f} v(xlpf.mid)={v_fit:.6f} v(phase)=0",
             f".save {' '.join(SETTLING_VECTORS)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {tstop:.6e} 0 {SETTLE_MAX_STEP}",
             f"wrdata settling.txt {' '.join(SETTLING_VECTORS)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def check_rise(settling, deck, agreement=RISE_AGREEMENT):
    """The settling run's fb_ck rise time, which must lie within agreement of the deck's."""
    if abs(settling - deck) > agreement * deck:
        raise BenchError(f"settling run: fb_ck rises in {settling * 1e12:.1f} ps against the "
                         f"deck's {deck * 1e12:.1f} ps, more than {agreement * 100:g}% apart")
    return settling


def settled_gap(errors_ps, offset_ps, cycles=LAST_CYCLES):
    """Largest distance (ps) of the last cycles' phase errors from the static offset."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    if errors_ps.size < cycles or not np.all(np.isfinite(errors_ps[-cycles:])):
        raise BenchError(f"{errors_ps.size} cycles to judge against the static offset, "
                         f"{cycles} finite ones needed")
    return float(np.max(np.abs(errors_ps[-cycles:] - offset_ps)))


def response_after(ref_times, errors, t_on, cycles):
    """Per-cycle errors from the first reference edge after t_on, cycles of them."""
    _, start = first_error(ref_times, errors, t_on)
    response = np.asarray(errors[start:start + cycles], dtype=float)
    if response.size < cycles:
        raise BenchError(f"{response.size} compared cycles after the loop closes, {cycles} needed")
    return response


# Model comparison

def model_binary(corner):
    """The model built into the run folder, with the CPU seconds of the build."""
    try:
        return pllmodel.build(Path(corner.dir) / "model", optimize=False)
    except pllmodel.ModelError as error:
        raise BenchError(f"model: {error}") from None


def model_step(offset, first_error_ps):
    """Step (s) that starts the model's step mode, whose first error is its static offset
    less the step, at a transistor run's own first error (ps)."""
    return offset - first_error_ps * 1e-12


def model_response(corner, binary, params, band, fit, step, cycles):
    """Per-cycle phase errors (ps) of the model's step mode from the preset, with CPU seconds.

    The model closes the loop half a reference period before its first feedback edge, as the
    transistor runs do.
    """
    path = Path(corner.dir) / "params.txt"
    pllmodel.write_params(path, params, f"loop model parameters at corner {corner.name}",
                          fitted=True)
    f_fit, kvco, v_fit = fit
    name = f"model_step_{step / 1e-12:.1f}ps"
    try:
        result = pllmodel.run(binary, path, "step", log_path=Path(corner.dir) / f"{name}.log",
                              band=band, trim=TRIM_RESET, vctrl=f"{v_fit:.6f}", vc1=f"{v_fit:.6f}",
                              f_fit=f"{f_fit:.6e}", kvco_fit=f"{kvco:.6e}", v_fit=f"{v_fit:.6f}",
                              t_on=f"{0.5 / F_REF:.6e}", step_ps=f"{step / 1e-12:.3f}",
                              cycles=cycles)
    except pllmodel.ModelError as error:
        raise BenchError(f"model: {error}") from None
    return model_errors(result.get("cycle"), cycles), result.get("cpu_s", 0.0)


def model_errors(rows, cycles):
    """Phase errors (ps) from the model's cycle rows of [time ns, error ps or None]."""
    if not rows or len(rows) < cycles:
        raise BenchError(f"model: step mode gave {len(rows or [])} cycles, {cycles} needed")
    errors = []
    for index, row in enumerate(rows[:cycles]):
        if len(row) != 2 or row[1] is None:
            raise BenchError(f"model: cycle {index} has no feedback edge")
        errors.append(float(row[1]))
    return np.asarray(errors)


def report_cycles(run, ref_times, errors):
    log(f"{run}: phase error at each reference edge")
    for index, (edge, error) in enumerate(zip(ref_times, errors)):
        log(f"  {index:3d} {edge * 1e9:9.3f} ns {error:8.2f} ps")


def main():
    corner = Corner()
    write_spiceinit(corner.dir)
    log(f"corner {corner.name}, vdd {corner.vdd} V, vddh {corner.vddh} V, run folder {corner.dir}")

    # characterise the blocks at the band nearest the target at the middle force level
    params, block_cpu, found = blocks.characterise(corner, bands=blocks.loop_table)
    cpu = {"blocks": sum(block_cpu.values())}
    offset = params["t_static"]
    mid = params["vforce"][1]
    band = found["band"]
    log(f"band {band}: {params['band_f'][band][1] / 1e9:.4f} GHz at {mid:.4f} V; static offset "
        f"{offset * 1e12:+.2f} ps")

    # preset vctrl from two free runs with the pump side idle
    state = found["state"]
    idle_top(corner)
    v1 = mid
    fb_driver(corner)
    f1, held1, run1, wave1, edge, cpu["free1"] = free_run(corner, "free1", band, v1, state)
    v2 = second_voltage(v1, f1, corner.vdd)
    f2, held2, run2, wave2, _, cpu["free2"] = free_run(corner, "free2", band, v2, state)
    kvco, vctrl = secant_preset(v1, f1, v2, f2, corner.vdd)
    log(f"band {band}: {f1 / 1e9:.5f} GHz from {v1:.4f} V (mean {held1:.4f} V), "
        f"{f2 / 1e9:.5f} GHz from {v2:.4f} V (mean {held2:.4f} V), "
        f"Kvco {kvco / 1e6:.1f} MHz/V, preset {vctrl:.4f} V")
    fit = (F_VCO, kvco, vctrl)

    # check the preset with a third free run
    f3, held3, run3, wave3, _, cpu["free3"] = free_run(corner, "free3", band, vctrl, state)
    log(f"band {band}: {f3 / 1e9:.5f} GHz from the preset {vctrl:.4f} V (mean {held3:.4f} V)")
    log(f"free run: fb_ck rises in {edge['fb_rise'] * 1e12:.1f} ps and q4 in "
        f"{edge['q4_rise'] * 1e12:.1f} ps (10 to 90%), fb_ck {edge['delay'] * 1e12:.1f} ps after q4")

    # run the whole deck from the preset with a step off the static offset
    after = CLOSE_AFTER_NS * 1e-9
    shift = phase_shift()
    deck_step = DECK_STEP - offset + shift
    t_fb, ref_delay, pfd_on_deck, hold = deck_alignment(run3, run1, vctrl, after,
                                                        DECK_STEP - offset, shift)
    level = "peak" if hold_end(ref_delay)[1] else "trough"
    log(f"whole-deck run: feedback edge at {t_fb * 1e9:.4f} ns, reference delayed "
        f"{ref_delay * 1e12:.3f} ps ({shift * 1e12:+.3f} ps from {PHASE_SHIFT_KNOB}) and held "
        f"at its {level} until {hold * 1e9:.4f} ns, loop closes at {pfd_on_deck * 1e9:.3f} ns")
    preset, preset_error, cpu["hold"] = reference_preset(corner, ref_delay, state)
    log(f"whole-deck run: refbuf's coupling node starts at {preset:.6f} V and meets its steady "
        f"state within {preset_error * 1e3:+.3f} mV")
    tstop = t_fb + deck_step + DECK_CYCLES * T_REF + END_MARGIN
    text = top_deck(corner, "deck", band, vctrl, tstop, ref_delay, state, pfd_on_deck,
                    DECK_VECTORS, "pll_top", preset)
    deck, cpu["deck"] = run_record(corner, "deck", text, DECK_VECTORS, tstop, CPU_LIMIT["deck"])
    deck_times, deck_errors = loopmeas.cycle_errors(deck, DECK_NAMES["ref"], DECK_NAMES["fb"],
                                                    corner.vdd)
    report_cycles("whole-deck run", deck_times, deck_errors)
    deck_first, _ = first_error(deck_times, deck_errors, pfd_on_deck)
    check_step(deck_first, deck_step)
    deck_response = response_after(deck_times, deck_errors, pfd_on_deck, DECK_CYCLES)
    baseline = free_baseline(wave3, wave1, vctrl, v1, vctrl)
    figures, failures, cycles = loopmeas.loop_measure(
        deck, vdd=corner.vdd, vddh=corner.vddh, t_step=pfd_on_deck, kvco_sign=int(np.sign(kvco)),
        names=DECK_NAMES, baseline=baseline, equilibrium=offset / 1e-12)
    log(f"whole-deck run: correction: {cycles['correction_note']}")
    if failures:
        raise BenchError("whole-deck run: " + "; ".join(f"{name}: {text}"
                                                        for name, text in failures.items()))

    # settle from a step off the static offset, with the deck's own fb_ck edge
    deck_rise = rise_time(deck["time"], deck[DECK_NAMES["fb"]], corner.vdd)
    t_fb, ref_delay, pfd_on = step_alignment(run3, run1, vctrl, after, SETTLE_STEP - offset)
    log(f"settling run: feedback edge at {t_fb * 1e9:.4f} ns, reference delayed "
        f"{ref_delay * 1e12:.1f} ps, loop closes at {pfd_on * 1e9:.3f} ns")
    load, cpu["bank_load"] = bank_load(corner, band, vctrl)
    log(f"banks load vctrl with {load * 1e15:.1f} fF")
    tstop = t_fb + SETTLE_STEP + (SETTLE_CYCLES - 1) * T_REF + END_MARGIN
    text = settling_deck(corner, load, fit, ref_delay, state, pfd_on, t_fb, tstop, edge)
    settling, cpu["settling"] = run_record(corner, "settling", text, SETTLING_VECTORS, tstop,
                                           CPU_LIMIT["settling"])
    settling_rise = check_rise(rise_time(settling["time"], settling["v(fb_ck)"], corner.vdd),
                               deck_rise)
    ref_times, errors = loopmeas.cycle_errors(settling, "v(ref_ck)", "v(fb_ck)", corner.vdd)
    report_cycles("settling run", ref_times, errors)
    settling_first, _ = first_error(ref_times, errors, pfd_on)
    check_step(settling_first, SETTLE_STEP - offset)
    settling_response = response_after(ref_times, errors, pfd_on, SETTLE_CYCLES)
    settling_error = loopmeas.lock_error_ps(settling_response)
    offset_gap = settled_gap(settling_response, offset / 1e-12)
    end = settling["time"][-1]
    settled = loopmeas.window_mean(settling["time"], settling["v(vctrl)"], end - 10 * T_REF, end)

    # run the model from the same preset and offset, stepped to each run's own first error
    binary, cpu["model"] = model_binary(corner)
    model_settling, model_cpu = model_response(corner, binary, params, band, fit,
                                               model_step(offset, settling_first), SETTLE_CYCLES)
    cpu["model"] += model_cpu
    model_deck, model_cpu = model_response(corner, binary, params, band, fit,
                                           model_step(offset, deck_first), DECK_CYCLES)
    cpu["model"] += model_cpu
    offset_ps = offset / 1e-12
    model_error = loopmeas.model_error_pct(settling_response - offset_ps,
                                           model_settling - offset_ps)
    model_error_deck = loopmeas.model_error_pct(deck_response - offset_ps, model_deck - offset_ps)
    model_tail = settled_gap(model_settling, offset_ps)
    log("model against settling run: " + " ".join(f"{m:.1f}/{s:.1f}" for m, s in
                                                   zip(model_settling, settling_response)))

    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_error_mv = {(settled - vctrl) * 1e3:.2f}")
    print(f"preset_freq_error_mhz = {(f3 - F_VCO) / 1e6:.4f}")
    print(f"static_offset_ps = {offset_ps:.3f}")
    print(f"fb_rise_ps = {deck_rise * 1e12:.1f}")
    print(f"fb_rise_settling_ps = {settling_rise * 1e12:.1f}")
    print(f"settling_step_ps = {SETTLE_STEP / 1e-12:.1f}")
    print(f"deck_step_ps = {DECK_STEP / 1e-12:.1f}")
    print(f"first_error_settling_ps = {settling_first:.2f}")
    print(f"first_error_deck_ps = {deck_first:.2f}")
    print(f"lock_error_ps = {settling_error:.6g}")
    print(f"offset_gap_ps = {offset_gap:.4g}")
    print(f"model_tail_ps = {model_tail:.4g}")
    for name in ("out_ratio", "correction", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"model_error_pct = {model_error:.4g}")
    print(f"model_error_deck_pct = {model_error_deck:.4g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loopmeas.MeasureError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        sys.exit(1)
