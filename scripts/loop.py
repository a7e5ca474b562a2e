#!/usr/bin/env python3
# Closed-loop bench on transistors

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loopmeas  # noqa: E402
from spicerun import (BenchError, Corner, check_record, code_sources,  # noqa: E402
                      preamble, run_ngspice, write_spiceinit)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "pll_top.spice"
F_REF = 156.25e6
T_REF = 1.0 / F_REF
N_DIV = 32
F_VCO = N_DIV * F_REF
TRIM = 5
MAX_STEP = "2p"
SETTLE_MAX_STEP = "10p"

# Steps and run lengths
SETTLE_STEP = 100e-12
SETTLE_CYCLES = 50
# The whole deck settles with fb_ck some 25 ps early at the slow corner, so its 30 ps step is
# taken the other way, with fb_ck late, to stay clear of that offset.
DECK_STEP = -30e-12
DECK_CYCLES = 10
STEP_TOLERANCE = 10e-12
END_MARGIN = 0.25e-9
FREE_NS = 12.0
COUNT_FROM_NS = 2.0
CLOSE_AFTER_NS = 3.0
PFD_ON_MIN = 0.2e-9
REFBUF_NS = 240.0
REFBUF_DRIFT = 0.5e-12
FIRST_SECANT_MHZ_PER_V = 200.0
MIN_SEPARATION_V = 0.05

# CPU limits of each run, a few times what it takes at the fast corner
CPU_LIMIT = {"free": 300, "refbuf": 100, "bank_load": 60, "settling": 1200, "deck": 3600}

# A held .ic above vddh stalls the fast corner, so the tanks start from a current kick.
KICK = "pulse(0 4m 10p 20p 20p 100p 1)"

FREE_VECTORS = ["v(xtop.ref_ck)", "v(fb_ck)", "v(vctrl)", "v(xtop.tank_p)", "v(xtop.tank_n)"]
DECK_VECTORS = FREE_VECTORS + ["v(out_p)", "v(out_n)", "i(vvdd)", "i(vvddh)"]
SETTLING_VECTORS = ["v(ref_ck)", "v(fb_ck)", "v(vctrl)"]
DECK_NAMES = {"ref": "v(xtop.ref_ck)", "fb": "v(fb_ck)", "vctrl": "v(vctrl)",
              "out_p": "v(out_p)", "out_n": "v(out_n)", "i_vdd": "i(vvdd)", "i_vddh": "i(vvddh)"}

# Lines of pll_top left out of the free runs, where pfd_en is low and the pump idles
IDLE_INSTANCES = ("xpfd", "xcp")
IDLE_NETS = ("up", "upb", "dn", "dnb")


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Band, preset and step

def pick_band(freqs, target=F_VCO):
    """Band whose frequency lies nearest the target."""
    if len(freqs) != 16:
        raise BenchError(f"band table has {len(freqs)} bands, not 16")
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise BenchError("band table holds a frequency that is not a positive number")
    return min(range(16), key=lambda band: abs(freqs[band] - target))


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


def refbuf_state(corner):
    """Coupling-node voltage of refbuf over one period of its steady state, from phase 0.

    refbuf's input coupling settles with a time constant of about 40 ns and moves ref_ck by
    some 60 ps on the way, so every run presets that node from this table instead.
    Returns the times within the period (s), the voltages and the CPU seconds.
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
    table, cpu = run_record(corner, "refbuf", "\n".join(lines), ["v(ref_ck)", "v(xrefbuf.n1)"],
                            tstop, CPU_LIMIT["refbuf"])
    return steady_period(table, corner.vdd) + (cpu,)


def steady_period(table, vdd):
    """The last whole reference period of a refbuf record that has settled."""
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
    return within, np.interp(start + within, time, table["v(xrefbuf.n1)"])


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


def top_deck(corner, title, band, vctrl, tstop, ref_delay, state, pfd_on, vectors, top):
    """The whole deck; with top pll_top_idle the pump side is left out and pfd_on is None."""
    pfd_en = "vpfd pfd_en 0 0" if pfd_on is None else pfd_enable(corner, pfd_on)
    include = TOP if top == "pll_top" else Path(corner.dir) / "pll_top_idle.spice"
    lines = [preamble(corner, title),
             f".include {include}",
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             *reference(corner, ref_delay, state, "xtop.xrefbuf.n1"),
             "xtop vdd vddh 0 ref_in out_p out_n b0 b1 b2 b3 d0 d1 d2 d3 t0 t1 t2 t3 frc0 frc1",
             f"+ pfd_en bias_en logic_ck fb_ck vctrl {top}",
             "rload out_p out_n 100", "cpad_p out_p 0 100f", "cpad_n out_n 0 100f",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             *code_sources(corner, "t", TRIM),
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


def free_run(corner, name, band, vctrl, state):
    """Oscillator frequency of a free run from vctrl, the mean vctrl while it is counted, the
    run as (vctrl, tank edges, feedback edges, reference edges), its vctrl waveform as
    (time, volts), and the CPU seconds.

    The tank lifts vctrl by a few millivolts as it starts, and the lift decays through the
    filter over some 15 ns. The preset is fitted to the starting vctrl, as the whole-deck run
    starts the same way, and the mean is logged beside it.
    """
    tstop = FREE_NS * 1e-9
    text = top_deck(corner, name, band, vctrl, tstop, 0.0, state, None, FREE_VECTORS,
                    "pll_top_idle")
    table, cpu = run_record(corner, name, text, FREE_VECTORS, tstop, CPU_LIMIT["free"])
    time = table["time"]
    tank = table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"]
    try:
        freq = loopmeas.frequency(time, tank, 0.0, start=COUNT_FROM_NS * 1e-9)
    except loopmeas.MeasureError as error:
        raise BenchError(f"{name}: tank {error}") from None
    held = loopmeas.window_mean(time, table["v(vctrl)"], COUNT_FROM_NS * 1e-9, time[-1])
    level = corner.vdd / 2
    edges = loopmeas.rising_edges(time, tank, 0.0)
    fb = loopmeas.rising_edges(time, table["v(fb_ck)"], level, 0.1 * level)
    ref = loopmeas.rising_edges(time, table["v(xtop.ref_ck)"], level, 0.1 * level)
    return freq, held, (vctrl, edges, fb, ref), (time, table["v(vctrl)"]), cpu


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


def settling_deck(corner, load, fit, ref_delay, state, pfd_on, t_fb, tstop):
    """Pump side on transistors, with the oscillator and dividers as a fitted phase integrator."""
    f_fit, kvco, v_fit = fit
    theta = (F_REF * t_fb) % 1.0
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
             f"cw_vctrl vctrl 0 {blocks.wire_load('vctrl'):.4e}", "cw_fb_ck fb_ck 0 11f", "cw_ref_ck ref_ck 0 11f",
             *code_sources(corner, "t", TRIM),
             "vfrc0 frc0 0 0", "vfrc1 frc1 0 0", "vbias bias_en 0 {vdd}",
             pfd_enable(corner, pfd_on),
             "* oscillator and dividers: excess feedback phase in cycles, fitted tuning line",
             "* fb_ck edges of about 40 ps, as div16 drives them, since a slow edge shifts the flip-flop by tens of ps",
             f"bphase 0 phase i = 1e-9 * ({f_fit - F_VCO:.6e} + {kvco:.6e} * (v(vctrl) - {v_fit:.6f})) / {N_DIV}",
             "cphase phase 0 1e-9",
             f"bfb fb_ck 0 v = {corner.vdd / 2:g} * (1 + tanh(40 * sin(6.283185307 * "
             f"({F_REF:g} * time + v(phase) - {theta:.9f}))))",
             f".ic v(vctrl)={v_fit:.6f} v(xlpf.mid)={v_fit:.6f} v(phase)=0",
             f".save {' '.join(SETTLING_VECTORS)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {tstop:.6e} 0 {SETTLE_MAX_STEP}",
             f"wrdata settling.txt {' '.join(SETTLING_VECTORS)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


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
    import pllmodel

    try:
        return pllmodel.build(Path(corner.dir) / "model", optimize=False)
    except pllmodel.ModelError as error:
        raise BenchError(f"model: {error}") from None


def model_response(corner, binary, params, band, fit, step, cycles):
    """Per-cycle phase errors (ps) of the model's step mode from the preset, with CPU seconds.

    The model closes the loop half a reference period before its first feedback edge, as the
    transistor runs do.
    """
    import pllmodel

    path = Path(corner.dir) / "params.txt"
    pllmodel.write_params(path, params, f"loop model parameters at corner {corner.name}")
    f_fit, kvco, v_fit = fit
    name = f"model_step_{round(step / 1e-12)}ps"
    try:
        result = pllmodel.run(binary, path, "step", log_path=Path(corner.dir) / f"{name}.log",
                              band=band, trim=TRIM, vctrl=f"{v_fit:.6f}", vc1=f"{v_fit:.6f}",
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

    # characterise the blocks and pick the band at the middle force level
    params, block_cpu = blocks.characterise(corner)
    cpu = {"blocks": sum(block_cpu.values())}
    mid = params["vforce"][1]
    freqs = [blocks.tuning(params, code, mid)[0] for code in range(16)]
    band = pick_band(freqs)
    log(f"band {band}: {freqs[band] / 1e9:.4f} GHz at {mid:.4f} V")

    # preset vctrl from two free runs with the pump side idle
    times, volts, cpu["refbuf"] = refbuf_state(corner)
    state = (times, volts)
    idle_top(corner)
    v1 = mid
    f1, held1, run1, wave1, cpu["free1"] = free_run(corner, "free1", band, v1, state)
    v2 = second_voltage(v1, f1, corner.vdd)
    f2, held2, run2, wave2, cpu["free2"] = free_run(corner, "free2", band, v2, state)
    kvco, vctrl = secant_preset(v1, f1, v2, f2, corner.vdd)
    log(f"band {band}: {f1 / 1e9:.5f} GHz from {v1:.4f} V (mean {held1:.4f} V), "
        f"{f2 / 1e9:.5f} GHz from {v2:.4f} V (mean {held2:.4f} V), "
        f"Kvco {kvco / 1e6:.1f} MHz/V, preset {vctrl:.4f} V")
    fit = (F_VCO, kvco, vctrl)

    # settle from a 100 ps step
    after = CLOSE_AFTER_NS * 1e-9
    t_fb, ref_delay, pfd_on = step_alignment(run1, run2, vctrl, after, SETTLE_STEP)
    log(f"settling run: feedback edge at {t_fb * 1e9:.4f} ns, reference delayed "
        f"{ref_delay * 1e12:.1f} ps, loop closes at {pfd_on * 1e9:.3f} ns")
    load, cpu["bank_load"] = bank_load(corner, band, vctrl)
    log(f"banks load vctrl with {load * 1e15:.1f} fF")
    tstop = t_fb + SETTLE_STEP + (SETTLE_CYCLES - 1) * T_REF + END_MARGIN
    text = settling_deck(corner, load, fit, ref_delay, state, pfd_on, t_fb, tstop)
    settling, cpu["settling"] = run_record(corner, "settling", text, SETTLING_VECTORS, tstop,
                                           CPU_LIMIT["settling"])
    ref_times, errors = loopmeas.cycle_errors(settling, "v(ref_ck)", "v(fb_ck)", corner.vdd)
    report_cycles("settling run", ref_times, errors)
    settling_first, _ = first_error(ref_times, errors, pfd_on)
    check_step(settling_first, SETTLE_STEP)
    settling_response = response_after(ref_times, errors, pfd_on, SETTLE_CYCLES)
    settling_error = loopmeas.lock_error_ps(settling_response)
    end = settling["time"][-1]
    settled = loopmeas.window_mean(settling["time"], settling["v(vctrl)"], end - 10 * T_REF, end)

    # run the whole deck from the preset with a 30 ps error
    t_fb, ref_delay, pfd_on_deck = step_alignment(run1, run2, vctrl, after, DECK_STEP)
    log(f"whole-deck run: feedback edge at {t_fb * 1e9:.4f} ns, reference delayed "
        f"{ref_delay * 1e12:.1f} ps, loop closes at {pfd_on_deck * 1e9:.3f} ns")
    tstop = t_fb + DECK_STEP + DECK_CYCLES * T_REF + END_MARGIN
    text = top_deck(corner, "deck", band, vctrl, tstop, ref_delay, state, pfd_on_deck,
                    DECK_VECTORS, "pll_top")
    deck, cpu["deck"] = run_record(corner, "deck", text, DECK_VECTORS, tstop, CPU_LIMIT["deck"])
    deck_times, deck_errors = loopmeas.cycle_errors(deck, DECK_NAMES["ref"], DECK_NAMES["fb"],
                                                    corner.vdd)
    report_cycles("whole-deck run", deck_times, deck_errors)
    deck_first, _ = first_error(deck_times, deck_errors, pfd_on_deck)
    check_step(deck_first, DECK_STEP)
    deck_response = response_after(deck_times, deck_errors, pfd_on_deck, DECK_CYCLES)
    baseline = free_baseline(wave1, wave2, v1, v2, vctrl)
    figures, failures, cycles = loopmeas.loop_measure(
        deck, vdd=corner.vdd, vddh=corner.vddh, t_step=pfd_on_deck, kvco_sign=int(np.sign(kvco)),
        names=DECK_NAMES, baseline=baseline)
    log(f"whole-deck run: correction: {cycles['correction_note']}")
    if failures:
        raise BenchError("whole-deck run: " + "; ".join(f"{name}: {text}"
                                                        for name, text in failures.items()))

    # run the model from the same preset
    binary, cpu["model"] = model_binary(corner)
    model_settling, model_cpu = model_response(corner, binary, params, band, fit, SETTLE_STEP,
                                               SETTLE_CYCLES)
    cpu["model"] += model_cpu
    model_deck, model_cpu = model_response(corner, binary, params, band, fit, DECK_STEP,
                                           DECK_CYCLES)
    cpu["model"] += model_cpu
    model_error = loopmeas.model_error_pct(settling_response, model_settling)
    model_error_deck = loopmeas.model_error_pct(deck_response, model_deck)
    log("model against settling run: " + " ".join(f"{m:.1f}/{s:.1f}" for m, s in
                                                   zip(model_settling, settling_response)))

    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_error_mv = {(settled - vctrl) * 1e3:.2f}")
    print(f"first_error_settling_ps = {settling_first:.2f}")
    print(f"first_error_deck_ps = {deck_first:.2f}")
    print(f"lock_error_ps = {settling_error:.6g}")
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
