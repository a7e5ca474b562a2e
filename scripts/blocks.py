#!/usr/bin/env python3
# Blocks bench and model figures

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
import jitter  # noqa: E402
import loopmeas  # noqa: E402
import pllmodel  # noqa: E402
import spur  # noqa: E402
from benchparts import (F_REF, F_VCO, KICK, MAX_STEP, N_DIV, TRIM_RESET, bias_block,  # noqa: E402
                        control, control_load, echoed, filter_fit, lock_point, logic_parameter,
                        overlaps, pump, supplies, tank_frequency, wire_load)
from spicerun import (BenchError, Corner, bits, check_record, code_sources,  # noqa: E402
                      preamble, run_ngspice, write_spiceinit)

# Each force level gets its own transient from a fresh operating point. The varactor gates
# sit behind 20 kohm of rppd with about 0.25 pF, so a step of vctrl inside one transient
# settles with a 5 ns time constant, and band 8 read its Kvco 9 to 17% low 1 ns after a step.
LEVEL_NS = 1.2

JTF_SPAN = (1e5, 1e9)

# The close's force sequence runs on transistors at tt only, where its row is read. The force
# stays mid for the logic's close, and both nodes are read again 100 ns after it goes off.
CLOSE_CORNERS = ("tt",)
CLOSE_MID = logic_parameter("CLOSE_FORCE_CYCLES") * 2 / F_REF
CLOSE_LATER = 100e-9
CLOSE_EDGE = 50e-12
CLOSE_STEP = 1e-9

# The jitter and spur rows are read at the slow corner, so the estimates run there unless
# BLOCKS_ESTIMATES=all asks for every corner.
ESTIMATE_CORNERS = ("slow",)


def log(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


# Oscillator bands at the force voltages

def sweep_deck(corner, tune_v, points):
    """The band sweep's deck, one transient for each (band, levels) of points, each writing
    band{band}_{level}.txt."""
    stop = LEVEL_NS * 1e-9
    steps = []
    for band, levels in points:
        for index, bit in enumerate(bits(band)):
            steps.append(f"alter vb{index} dc = {corner.vdd * bit:g}")
            steps.append(f"alter vd{index} dc = {corner.vdd * bit:g}")
        for level in levels:
            steps += [f"alter vvctrl dc = {tune_v[level]:.6f}",
                      f"tran 1p {stop:.4e} 0 {MAX_STEP}",
                      f"wrdata band{band}_{level}.txt v(tank_p) v(tank_n)",
                      "destroy all"]
    lines = [preamble(corner, "band sweep at the force voltages"), *supplies(),
             f"vvctrl vctrl 0 {tune_v[0]:.6f}",
             *bias_block()[:1], "rcp ib_cp 0 30k",
             "xvco vddh 0 ib_vco tank_p tank_n tail vco_core",
             "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xbuf vddh 0 ib_buf tank_p tank_n buf_p buf_n vco_buf",
             "xdiv2 vddh 0 ib_div buf_p buf_n div_p div_n div2",
             "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos",
             "xdbl vddh 0 ib_dbl tail dtank_p dtank_n doubler",
             "xdbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             "xdrv vddh 0 ib_drv dtank_p dtank_n out_p out_n outdrv",
             "rload out_p out_n 100", "cpad_p out_p 0 100f", "cpad_n out_n 0 100f",
             "rdiv16 div_ck 0 1meg",
             *code_sources(corner, "b", 0), *code_sources(corner, "d", 0),
             f"ikick tank_n tank_p {KICK}",
             *control(steps)]
    return "\n".join(lines)


def band_sweep(corner, tune_v):
    levels = range(len(tune_v))
    text = sweep_deck(corner, tune_v, [(band, levels) for band in range(16)])
    _, cpu = run_ngspice(corner, "band_sweep", text)
    return read_bands(corner.dir, len(tune_v), LEVEL_NS * 1e-9), cpu


def band_frequency(run_dir, band, level, stop):
    """Tank frequency of one band at one level from its record of the band sweep's deck."""
    name = f"band{band}_{level}.txt"
    try:
        record = loopmeas.read_wrdata(Path(run_dir) / name, ["v(tank_p)", "v(tank_n)"])
    except loopmeas.MeasureError as error:
        raise BenchError(f"band sweep: {error}") from None
    check_record(record, stop, name)
    return tank_frequency(record, name)


def read_bands(run_dir, levels, stop):
    """Tank frequency of every band at every level from the band sweep's records."""
    table = [[band_frequency(run_dir, band, level, stop) for level in range(levels)]
             for band in range(16)]
    check_bands(table)
    return table


def check_bands(table):
    for band, row in enumerate(table):
        check_row(band, row)


def check_row(band, row):
    if any(later <= earlier for earlier, later in zip(row, row[1:])):
        raise BenchError(f"band sweep: band {band} does not rise with vctrl "
                         f"({', '.join(f'{f / 1e9:.4f}' for f in row)} GHz)")


def loop_band(table, level):
    """Band whose frequency at the given tuning level lies nearest the target."""
    return min(range(len(table)), key=lambda band: abs(table[band][level] - F_VCO))


def sweep_table(corner, tune_v):
    """Every band at every force level, the loop's band and the CPU seconds."""
    table, cpu = band_sweep(corner, tune_v)
    for band, row in enumerate(table):
        log(f"band {band:2d}: " + "  ".join(f"{f / 1e9:.4f}" for f in row) + " GHz")
    return table, loop_band(table, 1), cpu


# Loop's band alone

def check_monotone(freqs):
    """Fail unless the measured bands run strictly one way with the code."""
    codes = sorted(freqs)
    steps = [freqs[later] - freqs[earlier] for earlier, later in zip(codes, codes[1:])]
    if all(step < 0 for step in steps) or all(step > 0 for step in steps):
        return
    listed = ", ".join(f"band {code} {freqs[code] / 1e9:.4f}" for code in codes)
    raise BenchError(f"band search: the bands do not run one way with the code ({listed} GHz)")


def search_band(measure, target=F_VCO, bands=16):
    """Band nearest the target, as loop_band picks it from a whole level, found by bisection.
    measure(band) gives a band's frequency, which may rise or fall with the code but must run
    one way.

    The two middle bands give the direction. The bisection then ends on two neighbouring
    codes that straddle the target, both measured, unless the target lies beyond the first
    or the last band. A tie keeps the lower code. Returns the band and the dict of measured
    frequencies.
    """
    # take the direction from the middle pair
    low, high = bands // 2 - 1, bands // 2
    freqs = {code: measure(code) for code in (low, high)}
    check_monotone(freqs)
    falling = freqs[high] < freqs[low]

    def ahead(code):
        if code not in freqs:
            freqs[code] = measure(code)
            check_monotone(freqs)
        return freqs[code] >= target if falling else freqs[code] <= target

    if not ahead(low):
        low, high = -1, low
    elif ahead(high):
        low, high = high, bands

    # bisect between the codes on either side of the target
    while high - low > 1:
        middle = (low + high) // 2
        if ahead(middle):
            low = middle
        else:
            high = middle
    if low < 0:
        return high, freqs
    if high >= bands:
        return low, freqs
    if abs(freqs[high] - target) < abs(freqs[low] - target):
        return high, freqs
    return low, freqs


def loop_table(corner, tune_v):
    """The loop's band found by a search at the middle force level on the band sweep's deck,
    a table that holds that band's row alone, and the CPU seconds.

    The loop bench runs at this band only, so its other rows stay None.
    """
    stop = LEVEL_NS * 1e-9
    middle = 1
    cpu = []

    def measure(band):
        name = f"band_search{band}"
        _, seconds = run_ngspice(corner, name, sweep_deck(corner, tune_v, [(band, [middle])]))
        cpu.append(seconds)
        freq = band_frequency(corner.dir, band, middle, stop)
        log(f"band {band:2d} at {tune_v[middle]:.4f} V: {freq / 1e9:.4f} GHz")
        return freq

    band, freqs = search_band(measure)
    others = [level for level in range(len(tune_v)) if level != middle]
    _, seconds = run_ngspice(corner, "band_row", sweep_deck(corner, tune_v, [(band, others)]))
    cpu.append(seconds)
    row = [freqs[band] if level == middle else band_frequency(corner.dir, band, level, stop)
           for level in range(len(tune_v))]
    check_row(band, row)
    log(f"band {band:2d}: " + "  ".join(f"{f / 1e9:.4f}" for f in row) + " GHz, the loop's "
        f"band after {len(freqs)} runs at the middle level")
    table = [None] * 16
    table[band] = row
    return table, band, sum(cpu)


# Characterisation

def characterise(corner, spur_corner=False, bands=sweep_table):
    """Parameters of the model at the corner, the CPU seconds of each step, and the detector's
    search at zero net charge (detector.static_offset's result, with the band and control
    voltage it ran at). With spur_corner the search ends close enough for the spur. bands
    gives the band table, the loop's band and the CPU seconds from the corner and the force
    voltages."""
    cpu = {}
    icp_up, icp_dn, vforce, r_force, leak_pump, cpu["pump"] = pump(corner)
    log("pump at trim 5: up {:.1f} uA, down {:.1f} uA; force {} V through {} kohm".format(
        icp_up[TRIM_RESET] * 1e6, icp_dn[TRIM_RESET] * 1e6,
        ", ".join(f"{v:.4f}" for v in vforce), ", ".join(f"{r / 1e3:.3f}" for r in r_force)))

    log(f"pump alone leaks {leak_pump * 1e9:.3f} nA into vctrl at {corner.vdd / 2:g} V")
    table, band, cpu["band"] = bands(corner, vforce)

    r, c1, c2_filter, cpu["filter"] = filter_fit(corner)
    load, leak, cpu["load"] = control_load(corner, band, vforce[1])
    wires = wire_load("vctrl")
    c2 = c2_filter + load + wires
    log(f"filter R {r / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2_filter * 1e12:.4f} pF; "
        f"banks and pump {load * 1e15:.1f} fF, wires {wires * 1e15:.0f} fF, "
        f"leakage {leak * 1e9:.3f} nA at band {band}")

    # find the static phase offset at the band's lock point, closer where the spur is taken
    v_lock, _ = lock_point({"tune_v": vforce, "band_f": table}, band)
    icp = (icp_up[TRIM_RESET] + icp_dn[TRIM_RESET]) / 2
    tolerance = detector.SPUR_TOLERANCE if spur_corner else detector.OFFSET_TOLERANCE
    found = detector.static_offset(corner, wire_load, band, v_lock, c1, c2, icp, tolerance)
    cpu["detector"] = found["cpu"]
    found.update(band=band, v_lock=v_lock)
    t_reset = detector.reset_pulse(found, corner.vdd, overlaps)
    log(f"static offset {found['offset'] * 1e12:+.2f} ps at band {band}, {v_lock:.4f} V, "
        f"after {len(found['tried'])} runs; reset pulse {t_reset * 1e12:.1f} ps")

    # Write zero for the divider delay and the doubler's lock range, which this bench does not
    # measure. A 300 ps delay would cost 0.3 degree at the crossover, and the model reads the
    # lock range only for its dbl_locked flag.
    params = {
        "corner": corner.name, "vdd": corner.vdd, "f_ref": F_REF, "n_div": N_DIV,
        "vforce": vforce, "r_force": r_force, "tune_v": list(vforce), "band_f": table,
        "icp_up": icp_up, "icp_dn": icp_dn, "leak": leak,
        "r": r, "c1": c1, "c2": c2,
        "t_reset": t_reset, "t_fb_delay": 0.0, "dbl_lock": 0.0,
        "t_static": found["offset"],
    }
    return params, cpu, found


def estimate_corners():
    """Corners where the jitter budget and the spur run, from BLOCKS_ESTIMATES."""
    choice = os.environ.get("BLOCKS_ESTIMATES", "slow")
    if choice == "slow":
        return ESTIMATE_CORNERS
    if choice == "all":
        return None
    raise BenchError(f"BLOCKS_ESTIMATES is '{choice}'; it must be 'slow' or 'all'")


# Closed-form loop


def closed_loop(icp, kvco, r, c1, c2, n_div=N_DIV):
    """-3 dB bandwidth (Hz) and peaking (dB) of the type-II third-order loop's
    reference-to-output transfer, normalised to its low-frequency gain."""
    if min(icp, kvco, r, c1, c2) <= 0:
        raise BenchError("closed loop: Icp, Kvco, R, C1 and C2 must be positive")

    def response(freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        gain = icp * kvco * impedance / (n_div * s)
        return np.abs(gain / (1 + gain))

    freq = np.logspace(math.log10(JTF_SPAN[0]), math.log10(JTF_SPAN[1]), 4001)
    magnitude = response(freq)
    peaking = 20 * math.log10(float(np.max(magnitude)))
    below = np.flatnonzero(magnitude < 10 ** (-3 / 20))
    if below.size == 0 or below[0] == 0:
        raise BenchError("closed loop: no -3 dB point inside the span")
    low, high = freq[below[0] - 1], freq[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if response(middle) < 10 ** (-3 / 20):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high), peaking


def closed_form(params, band, trim):
    """Closed-form bandwidth and peaking at a band and trim, with Kvco at the lock point."""
    _, kvco = lock_point(params, band, params["n_div"] * params["f_ref"])
    icp = (params["icp_up"][trim] + params["icp_dn"][trim]) / 2
    return closed_loop(icp, kvco, params["r"], params["c1"], params["c2"], params["n_div"])


# Model figures

def model_figures(corner, params):
    """Lock time, bandwidth and peaking from the model's simulation, with CPU seconds and the
    model's binary.

    Writes the parameter file into the run folder and builds the model beside it.
    """
    path = Path(corner.dir) / "params.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        pllmodel.write_params(path, params, f"loop model parameters at corner {corner.name}")
        # build without optimisation, since the two runs are short
        binary, _ = pllmodel.build(Path(corner.dir) / "model", optimize=False)
        coldstart = pllmodel.run(binary, path, "coldstart", log_path=Path(corner.dir) / "coldstart.log")
        jtf = pllmodel.run(binary, path, "jtf", log_path=Path(corner.dir) / "jtf.log")
    except pllmodel.ModelError as error:
        raise BenchError(f"model: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return model_values(coldstart, jtf), cpu, binary


def model_number(name, value):
    """A figure the model printed, which must be a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"model: {name} is {value!r}")
    return value


def model_values(coldstart, jtf):
    """The bench's figures from the model's cold start and jitter transfer runs."""
    if coldstart.get("locked") != 1:
        raise BenchError(f"model: no lock from reset (state {coldstart.get('state')}, "
                         f"band_fail {coldstart.get('band_fail')}, "
                         f"lock_timeout {coldstart.get('lock_timeout')})")
    figures = {}
    for name, source in (("lock_time_us", coldstart), ("band", coldstart), ("trim", coldstart),
                         ("kvco_count", coldstart), ("trim_fail", coldstart),
                         ("bandwidth_mhz", jtf), ("peaking_db", jtf)):
        figures[name] = model_number(name, source.get(name))
    if (jtf.get("band"), jtf.get("trim")) != (figures["band"], figures["trim"]):
        raise BenchError(f"model: the jitter transfer ran at band {jtf.get('band')}, trim "
                         f"{jtf.get('trim')}, the cold start locked at band {figures['band']}, "
                         f"trim {figures['trim']}")
    return figures


# The close's force sequence on transistors and in the model

def close_run(corner, band, trim):
    """vctrl and the filter's C1 node when the mid force goes off and CLOSE_LATER after, on
    the pump, filter and both banks, from the operating point with force high."""
    vdd = f"{corner.vdd:g}"
    t_off = CLOSE_MID
    t_later = CLOSE_MID + CLOSE_LATER
    reads = [(f"vctrl_{name}", "v(vctrl)", at) for name, at in (("off", t_off), ("later", t_later))]
    reads += [(f"c1_{name}", "v(xlpf.mid)", at) for name, at in (("off", t_off), ("later", t_later))]
    steps = [f"tran {CLOSE_STEP:g} {t_later + 20 * CLOSE_STEP:.6e} 0 {CLOSE_STEP:g}"]
    for name, vector, at in reads:
        steps += [f"meas tran {name} find {vector} at={at:.6e}",
                  f'echo "close_{name} = $&{name}"']
    lines = [preamble(corner, "close force sequence"), *supplies(), *bias_block(),
             "xcp vdd 0 ib_cp 0 vdd 0 vdd t0 t1 t2 t3 frc0 frc1 vctrl cp",
             "xlpf vctrl 0 lpf",
             "xbank vddh vddh vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xdbank vddh vddh vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             f"cw_vctrl vctrl 0 {wire_load('vctrl'):g}",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             *code_sources(corner, "t", trim),
             f"vfrc0 frc0 0 pwl(0 {vdd} {CLOSE_EDGE:g} 0)",
             f"vfrc1 frc1 0 pwl(0 {vdd} {t_off:.6e} {vdd} {t_off + CLOSE_EDGE:.6e} 0)",
             *control(steps)]
    output, cpu = run_ngspice(corner, "close", "\n".join(lines))
    values = echoed(output, [f"close_{name}" for name, _, _ in reads], "close")
    return {name: values[f"close_{name}"] for name, _, _ in reads}, cpu


def close_figures(corner, binary, band, trim):
    """The close on transistors and in the model from the run's parameter file, with the
    largest gap of each node over the two instants, and the CPU seconds of both."""
    circuit, cpu = close_run(corner, band, trim)
    try:
        model = pllmodel.run(binary, Path(corner.dir) / "params.txt", "close",
                             log_path=Path(corner.dir) / "close_model.log", band=band,
                             trim=trim, t_mid=f"{CLOSE_MID:.9e}", t_later=f"{CLOSE_LATER:.9e}")
    except pllmodel.ModelError as error:
        raise BenchError(f"model: {error}") from None
    cpu += model["cpu_s"]
    figures = {f"close_{name}_v": value for name, value in circuit.items()}
    for name in circuit:
        figures[f"close_model_{name}_v"] = model_number(f"close mode's {name}_v",
                                                        model.get(f"{name}_v"))
    for node in ("vctrl", "c1"):
        figures[f"close_{node}_gap_mv"] = 1e3 * max(
            abs(figures[f"close_model_{node}_{when}_v"] - figures[f"close_{node}_{when}_v"])
            for when in ("off", "later"))
    figures["close_gap_mv"] = max(figures["close_vctrl_gap_mv"], figures["close_c1_gap_mv"])
    return figures, cpu


def main():
    corner = Corner()
    write_spiceinit(corner.dir)
    log(f"corner {corner.name}, vdd {corner.vdd} V, vddh {corner.vddh} V, run folder {corner.dir}")
    corners = estimate_corners()
    estimates = corners is None or corner.name in corners
    params, cpu, found = characterise(corner, estimates)
    figures, cpu["model"], binary = model_figures(corner, params)
    band, trim = int(figures["band"]), int(figures["trim"])
    bandwidth, peaking = closed_form(params, band, trim)
    v_lock, kvco = lock_point(params, band)
    log(f"model locked at band {band}, trim {trim}; closed form {bandwidth / 1e6:.3f} MHz, "
        f"{peaking:.3f} dB")

    print(f"lock_time_us = {figures['lock_time_us']:.6g}")
    print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.6g}")
    print(f"peaking_db = {figures['peaking_db']:.6g}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vctrl_lock_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    icp = (params["icp_up"][TRIM_RESET] + params["icp_dn"][TRIM_RESET]) / 2
    print(f"icp_trim5_ua = {icp * 1e6:.2f}")
    print(f"r_kohm = {params['r'] / 1e3:.4f}")
    print(f"c1_pf = {params['c1'] * 1e12:.4f}")
    print(f"c2_pf = {params['c2'] * 1e12:.4f}")
    print(f"t_reset_ps = {params['t_reset'] * 1e12:.1f}")
    print(f"leak_na = {params['leak'] * 1e9:.4f}")
    print(f"closed_form_bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"closed_form_peaking_db = {peaking:.4f}")
    print(f"kvco_count = {figures['kvco_count']}")
    print(f"trim_fail = {figures['trim_fail']}")

    print(f"static_offset_ps = {params['t_static'] * 1e12:.3f}")
    for level, resistance in zip(("low", "mid", "high"), params["r_force"]):
        print(f"r_force_{level}_kohm = {resistance / 1e3:.4f}")

    # the close's force sequence, where its row is read
    if corner.name in CLOSE_CORNERS:
        close, cpu["close"] = close_figures(corner, binary, band, trim)
        miss = close["close_c1_off_v"] - params["vforce"][1]
        log(f"close at band {band}, trim {trim}: C1 lies {miss * 1e3:+.1f} mV from the mid force "
            "when the force goes off")
        for name, value in close.items():
            print(f"{name} = {value:.6g}")
    else:
        log(f"close force sequence not run at {corner.name}: its row is read at tt")

    # reference spur and jitter budget where their rows are read
    if estimates:
        ripple = spur.measure(params, found)
        print(f"ref_spur_dbc = {ripple['ref_spur_dbc']:.4f}")
        print(f"vctrl_ripple_mv = {ripple['vctrl_ripple_mv']:.4f}")

        # jitter budget, an estimate from simulated sensitivities
        noise, shares, _ = jitter.budget(corner, params, band, trim, corner.dir / "jitter")
        cpu["jitter"] = noise["cpu_s"]
        for name in ("jitter_ps", "pn_delta_db", "pn_vco_1mhz_dbc"):
            print(f"{name} = {noise[name]:.4f}")
        for name, seconds in shares.items():
            print(f"jitter_{name}_fs = {seconds * 1e15:.1f}")
    else:
        log(f"jitter budget and reference spur not run at {corner.name}: their rows are read at "
            "the slow corner; BLOCKS_ESTIMATES=all runs them here")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"blocks: error: {error}", file=sys.stderr)
        sys.exit(1)
