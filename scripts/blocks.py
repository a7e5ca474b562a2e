#!/usr/bin/env python3
# Blocks bench and model figures

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
import loopmeas  # noqa: E402
import pllmodel  # noqa: E402
from spicerun import (BenchError, Corner, bits, check_record, code_sources,  # noqa: E402
                      preamble, run_ngspice, write_spiceinit)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "pll_top.spice"
F_REF = 156.25e6
N_DIV = 32
F_VCO = N_DIV * F_REF
TRIM_RESET = 5
FORCE_CODES = (1, 2, 3)
MAX_STEP = "2p"
# A kick of 6 mA starts the tank near its working swing, so the count can begin at 0.5 ns. At tt
# the table then matched runs of 1.6 ns counted from 1.0 ns within 0.7 MHz and 1% of slope.
KICK = "pulse(0 6m 10p 20p 20p 100p 1)"
BIAS_LOADS = ("ib_vco", "ib_buf", "ib_div", "ib_cnv", "ib_dbl", "ib_drv")

# Each force level gets its own transient from a fresh operating point. The varactor gates
# sit behind 20 kohm of rppd with about 0.25 pF, so a step of vctrl inside one transient
# settles with a 5 ns time constant, and band 8 read its Kvco 9 to 17% low 1 ns after a step.
LEVEL_NS = 1.2
COUNT_FROM_NS = 0.5

FIT_START = 10e3
FIT_STOP = 300e6
FIT_TOLERANCE = 0.02
LOAD_HZ = 100e6

JTF_SPAN = (1e5, 1e9)

# The jitter and spur rows are read at the slow corner, so the estimates run there unless
# BLOCKS_ESTIMATES=all asks for every corner.
ESTIMATE_CORNERS = ("slow",)


def log(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


# Echoed figures and tables

def echoed(output, names, step):
    """Values of the ngspice log's 'name = value' lines, every name required and finite."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(.*)$", line.strip())
        if match and match.group(1) in names:
            text = match.group(2).strip()
            try:
                value = float(text)
            except ValueError:
                raise BenchError(f"{step}: {match.group(1)} is '{text}', not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{step}: {match.group(1)} is {text}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{step}: no line for {', '.join(missing)} in the ngspice output")
    return found


def read_table(path, scale, names):
    """Columns of a wrdata table whose first column is scale, every value finite."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: {max(len(lines) - 1, 0)} data lines, at least 2 needed")
    header = lines[0]
    if header[0] != scale:
        raise BenchError(f"{path}: first column is {header[0]}, not {scale}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} values where the header "
                             f"names {len(header)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: non-numeric value in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: value is not finite")
        rows.append(row)
    data = np.array(rows)
    table = {scale: data[:, 0]}
    for name in names:
        if name not in header:
            raise BenchError(f"{path}: no column {name} (the header names {', '.join(header)})")
        table[name] = data[:, header.index(name)]
    return table


def wire_load(net):
    """The wire capacitor named cw_NET in the top level, in farads."""
    pattern = re.compile(rf"^cw_{re.escape(net)}\s+{re.escape(net)}\s+vss\s+(\S+)\s*$", re.I | re.M)
    try:
        found = pattern.findall(TOP.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {TOP}: {error.strerror}") from None
    if len(found) != 1:
        raise BenchError(f"{TOP}: {len(found)} wire loads named cw_{net}, 1 expected")
    return spice_number(found[0])


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
              "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def bias_block():
    return ["xbias vdd vddh 0 en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias",
            *(f"r{name} {name} 0 7k" for name in BIAS_LOADS)]


def supplies():
    return ["vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", "ven en 0 {vdd}"]


def control(lines):
    return [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
            *lines, "quit", ".endc", ".end", ""]


# Pump currents, idle leakage and force ladder

def pump(corner):
    mid = corner.vdd / 2
    high = f"{corner.vdd:g}"
    steps = ["op", "let value = i(vhold)", 'echo "leak_pump = $&value"']
    for trim in range(16):
        steps += [f"alter vt{index} dc = {corner.vdd * bit:g}" for index, bit in enumerate(bits(trim))]
        steps += ["alter vup dc = " + high, "alter vupb dc = 0", "op",
                  "let value = i(vhold)", f'echo "icp_up_{trim} = $&value"',
                  "alter vup dc = 0", "alter vupb dc = " + high,
                  "alter vdn dc = " + high, "alter vdnb dc = 0", "op",
                  "let value = -i(vhold)", f'echo "icp_dn_{trim} = $&value"',
                  "alter vdn dc = 0", "alter vdnb dc = " + high]
    steps += [f"alter vt{index} dc = {corner.vdd * bit:g}" for index, bit in enumerate(bits(TRIM_RESET))]

    # release vctrl to the ladder, loaded by the filter alone
    steps.append("alter rhold = 1e12")
    for code in FORCE_CODES:
        steps += [f"alter vfrc0 dc = {corner.vdd * (code & 1):g}",
                  f"alter vfrc1 dc = {corner.vdd * (code >> 1):g}",
                  "op", "let value = v(vctrl)", f'echo "vforce_{code} = $&value"']
    lines = [preamble(corner, "pump currents and force ladder"), *supplies(), *bias_block(),
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl cp",
             "xlpf vctrl 0 lpf",
             "vup up 0 0", f"vupb upb 0 {high}", "vdn dn 0 0", f"vdnb dnb 0 {high}",
             *code_sources(corner, "t", TRIM_RESET), "vfrc0 frc0 0 0", "vfrc1 frc1 0 0",
             f"vhold hold 0 {mid:g}", "rhold vctrl hold 1",
             *control(steps)]
    output, cpu = run_ngspice(corner, "pump", "\n".join(lines))
    return (*pump_values(output, corner.vdd), cpu)


def pump_values(output, vdd):
    """Pump currents by trim, force voltages and idle leakage from the pump run's log."""
    names = (["leak_pump"] + [f"icp_up_{trim}" for trim in range(16)]
             + [f"icp_dn_{trim}" for trim in range(16)] + [f"vforce_{code}" for code in FORCE_CODES])
    values = echoed(output, names, "pump")
    icp_up = [values[f"icp_up_{trim}"] for trim in range(16)]
    icp_dn = [values[f"icp_dn_{trim}"] for trim in range(16)]
    vforce = [values[f"vforce_{code}"] for code in FORCE_CODES]
    check_pump(icp_up, icp_dn, vforce, vdd)
    return icp_up, icp_dn, vforce, values["leak_pump"]


def check_pump(icp_up, icp_dn, vforce, vdd):
    for name, currents in (("up", icp_up), ("down", icp_dn)):
        if min(currents) <= 0:
            raise BenchError(f"pump: {name} current {min(currents):.3g} A at some trim is not positive")
        if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
            raise BenchError(f"pump: {name} current does not rise with the trim code")
    if not 0 < vforce[0] < vforce[1] < vforce[2] < vdd:
        raise BenchError("pump: force voltages " + ", ".join(f"{v:.4f}" for v in vforce)
                         + f" V are not ascending within 0 to {vdd:g} V")


# Oscillator bands at the force voltages

def band_sweep(corner, tune_v):
    stop = LEVEL_NS * 1e-9
    steps = []
    for band in range(16):
        for index, bit in enumerate(bits(band)):
            steps.append(f"alter vb{index} dc = {corner.vdd * bit:g}")
            steps.append(f"alter vd{index} dc = {corner.vdd * bit:g}")
        for level, volts in enumerate(tune_v):
            steps += [f"alter vvctrl dc = {volts:.6f}",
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
    _, cpu = run_ngspice(corner, "band_sweep", "\n".join(lines))
    return read_bands(corner.dir, len(tune_v), stop), cpu


def read_bands(run_dir, levels, stop):
    """Tank frequency of every band at every level from the band sweep's records."""
    table = []
    for band in range(16):
        row = []
        for level in range(levels):
            name = f"band{band}_{level}.txt"
            try:
                record = loopmeas.read_wrdata(Path(run_dir) / name, ["v(tank_p)", "v(tank_n)"])
            except loopmeas.MeasureError as error:
                raise BenchError(f"band sweep: {error}") from None
            check_record(record, stop, name)
            row.append(tank_frequency(record, name))
        table.append(row)
    check_bands(table)
    return table


def tank_frequency(record, name):
    """Mean frequency from the rising and the falling zero crossings of the tank after
    COUNT_FROM_NS, each kind timed from its own first crossing so the duty cycle drops out."""
    tank = record["v(tank_p)"] - record["v(tank_n)"]
    start = COUNT_FROM_NS * 1e-9
    periods, span = 0, 0.0
    for sign in (1, -1):
        edges = loopmeas.rising_edges(record["time"], sign * tank, 0.0)
        edges = edges[edges >= start]
        if edges.size >= 2:
            periods += edges.size - 1
            span += edges[-1] - edges[0]
    if periods < 3:
        raise BenchError(f"band sweep: {name} has {periods} whole tank periods after "
                         f"{COUNT_FROM_NS:g} ns, the oscillator did not start")
    return periods / span


def check_bands(table):
    for band, row in enumerate(table):
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise BenchError(f"band sweep: band {band} does not rise with vctrl "
                             f"({', '.join(f'{f / 1e9:.4f}' for f in row)} GHz)")


def loop_band(table, level):
    """Band whose frequency at the given tuning level lies nearest the target."""
    return min(range(len(table)), key=lambda band: abs(table[band][level] - F_VCO))


# Loop filter from an AC fit

def filter_fit(corner):
    lines = [preamble(corner, "loop filter admittance"),
             f"vac vctrl 0 dc {corner.vdd / 2:g} ac 1", "xlpf vctrl 0 lpf",
             *control([f"ac dec 10 {FIT_START:g} {FIT_STOP:g}",
                       "let yr = real(-i(vac))", "let yi = imag(-i(vac))",
                       "wrdata lpf_ac.txt yr yi"])]
    _, cpu = run_ngspice(corner, "lpf_ac", "\n".join(lines))
    table = read_table(corner.dir / "lpf_ac.txt", "frequency", ["yr", "yi"])
    freq = table["frequency"]
    if freq[0] > FIT_START * 1.01 or freq[-1] < FIT_STOP * 0.99:
        raise BenchError(f"lpf_ac: sweep covers {freq[0]:g} to {freq[-1]:g} Hz, "
                         f"not {FIT_START:g} to {FIT_STOP:g} Hz")
    r, c1, c2, residual = fit_filter(freq, table["yr"] + 1j * table["yi"])
    if residual > FIT_TOLERANCE:
        raise BenchError(f"lpf_ac: the R, C1, C2 fit misses the admittance by "
                         f"{residual * 100:.1f}%, more than {FIT_TOLERANCE * 100:g}%")
    return r, c1, c2, cpu


def filter_admittance(freq, r, c1, c2):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(freq, admittance):
    """R, C1, C2 of a series R-C1 beside C2, fitted to the admittance by Gauss-Newton.

    Returns the three values and the largest residual as a share of |Y|.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    omega = 2 * np.pi * freq
    if freq.size < 6 or np.any(np.abs(admittance) == 0):
        raise BenchError("filter fit: too few or zero admittance points")

    # start from the low-frequency total, the high-frequency shunt and the zero's plateau
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    r = 1 / np.max(admittance.real)
    c1 = total - c2
    if not (total > 0 and c2 > 0 and c1 > 0 and r > 0):
        raise BenchError("filter fit: the admittance is not that of a loop filter")

    params = np.log([r, c1, c2])
    weight = 1 / np.abs(admittance)

    def residuals(logs):
        model = filter_admittance(freq, *np.exp(logs))
        error = (model - admittance) * weight
        return np.concatenate([error.real, error.imag])

    for _ in range(50):
        base = residuals(params)
        jacobian = np.empty((base.size, 3))
        for index in range(3):
            shifted = params.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residuals(shifted) - base) / 1e-6
        delta = np.linalg.lstsq(jacobian, -base, rcond=None)[0]
        params += delta
        if np.max(np.abs(delta)) < 1e-9:
            break
    r, c1, c2 = np.exp(params)
    model = filter_admittance(freq, r, c1, c2)
    residual = float(np.max(np.abs(model - admittance) * weight))
    return float(r), float(c1), float(c2), residual


# Control-side load and leakage at the loop's band

def control_load(corner, band, vctrl):
    """Capacitance and idle leakage on vctrl of both banks and the idle pump."""
    lines = [preamble(corner, "control-side load"), *supplies(), *bias_block(),
             "xbank vddh vddh vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xdbank vddh vddh vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             "xcp vdd 0 ib_cp 0 vdd 0 vdd t0 t1 t2 t3 0 0 vctrl cp",
             f"vctl vctrl 0 dc {vctrl:.6f} ac 1",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             *code_sources(corner, "t", TRIM_RESET),
             *control(["op", "let value = i(vctl)", 'echo "leak = $&value"',
                       f"ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}",
                       f"let value = imag(-i(vctl)) / (2 * pi * {LOAD_HZ:g})",
                       'echo "load = $&value"'])]
    output, cpu = run_ngspice(corner, "control_load", "\n".join(lines))
    values = echoed(output, ["leak", "load"], "control_load")
    if not 0 < values["load"] < 10e-12:
        raise BenchError(f"control_load: {values['load']:g} F on vctrl is not a plausible load")
    return values["load"], values["leak"], cpu


# PFD reset pulse at the lock state

def overlaps(record, threshold, period):
    """Mean time that both currents are on, and the mean offset of fb_ck from ref_ck
    (positive when fb_ck lags), over the cycles after the first with a feedback edge.

    The up current reaches vctrl while upb is low and the down current while dn is high,
    since those are the gates of the pump's output switches.
    """
    time = record["time"]
    ref = loopmeas.rising_edges(time, record["v(ref_ck)"], threshold)
    fb = loopmeas.rising_edges(time, record["v(fb_ck)"], threshold)
    up_rise = loopmeas.rising_edges(time, -record["v(upb)"], -threshold)
    dn_rise = loopmeas.rising_edges(time, record["v(dn)"], threshold)
    up_fall = loopmeas.rising_edges(time, record["v(upb)"], threshold)
    dn_fall = loopmeas.rising_edges(time, -record["v(dn)"], -threshold)
    if fb.size == 0:
        raise BenchError("reset pulse: no fb_ck edge")
    pulses, offsets = [], []
    for edge in ref[ref > fb[0] + period / 4]:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > period / 4:
            raise BenchError(f"reset pulse: no fb_ck edge near the ref_ck edge at {edge * 1e9:.3f} ns")
        start = min(edge, nearest) - period / 4
        found = []
        for edges in (up_rise, dn_rise, up_fall, dn_fall):
            inside = edges[(edges > start) & (edges < start + period / 2)]
            if inside.size != 1:
                raise BenchError(f"reset pulse: {inside.size} up or dn edges in the cycle "
                                 f"at {edge * 1e9:.3f} ns, 1 expected")
            found.append(inside[0])
        pulses.append(min(found[2], found[3]) - max(found[0], found[1]))
        offsets.append(nearest - edge)
    if len(pulses) < 2:
        raise BenchError(f"reset pulse: {len(pulses)} cycles measured, at least 2 needed")
    overlap = float(np.mean(pulses))
    if not 10e-12 < overlap < 1e-9:
        raise BenchError(f"reset pulse: up and dn overlap for {overlap * 1e12:.1f} ps")
    return overlap, float(np.mean(offsets))


# Characterisation

def characterise(corner, spur_corner=False):
    """Parameters of the model at the corner, the CPU seconds of each step, and the detector's
    search at zero net charge (detector.static_offset's result, with the band and control
    voltage it ran at). With spur_corner the search ends close enough for the spur."""
    cpu = {}
    icp_up, icp_dn, vforce, leak_pump, cpu["pump"] = pump(corner)
    log("pump at trim 5: up {:.1f} uA, down {:.1f} uA; force {} V".format(
        icp_up[TRIM_RESET] * 1e6, icp_dn[TRIM_RESET] * 1e6,
        ", ".join(f"{v:.4f}" for v in vforce)))

    log(f"pump alone leaks {leak_pump * 1e9:.3f} nA into vctrl at {corner.vdd / 2:g} V")
    table, cpu["band"] = band_sweep(corner, vforce)
    for band, row in enumerate(table):
        log(f"band {band:2d}: " + "  ".join(f"{f / 1e9:.4f}" for f in row) + " GHz")
    band = loop_band(table, 1)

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
        "vforce": vforce, "tune_v": list(vforce), "band_f": table,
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

def tuning(params, band, volts):
    """Frequency of a band at volts, piecewise linear with the end slopes continued."""
    tune_v = params["tune_v"]
    row = params["band_f"][band]
    index = min(max(int(np.searchsorted(tune_v, volts)) - 1, 0), len(tune_v) - 2)
    slope = (row[index + 1] - row[index]) / (tune_v[index + 1] - tune_v[index])
    return row[index] + slope * (volts - tune_v[index]), slope


def lock_point(params, band, target=F_VCO):
    """Control voltage where the band reaches the target, and Kvco there in Hz/V."""
    tune_v = params["tune_v"]
    row = params["band_f"][band]
    segments = len(tune_v) - 1
    for index in range(segments):
        f0, f1 = row[index], row[index + 1]
        first, last = index == 0, index == segments - 1
        slope = (f1 - f0) / (tune_v[index + 1] - tune_v[index])
        if slope <= 0:
            raise BenchError(f"band {band}: tuning slope is not positive")
        volts = tune_v[index] + (target - f0) / slope
        if (first or volts >= tune_v[index]) and (last or volts <= tune_v[index + 1]):
            return volts, slope
    raise BenchError(f"band {band}: no lock point")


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
    """Lock time, bandwidth and peaking from the model's simulation, with CPU seconds.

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
    return model_values(coldstart, jtf), cpu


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
        value = source.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"model: {name} is {value!r}")
        figures[name] = value
    if (jtf.get("band"), jtf.get("trim")) != (figures["band"], figures["trim"]):
        raise BenchError(f"model: the jitter transfer ran at band {jtf.get('band')}, trim "
                         f"{jtf.get('trim')}, the cold start locked at band {figures['band']}, "
                         f"trim {figures['trim']}")
    return figures


def main():
    corner = Corner()
    write_spiceinit(corner.dir)
    log(f"corner {corner.name}, vdd {corner.vdd} V, vddh {corner.vddh} V, run folder {corner.dir}")
    corners = estimate_corners()
    estimates = corners is None or corner.name in corners
    params, cpu, found = characterise(corner, estimates)
    figures, cpu["model"] = model_figures(corner, params)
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

    # reference spur and jitter budget where their rows are read
    if estimates:
        import jitter
        import spur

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
