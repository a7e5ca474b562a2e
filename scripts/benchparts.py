#!/usr/bin/env python3
# Shared parts of the benches

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from spicerun import (BenchError, bits, check_record, code_sources, preamble,  # noqa: E402
                      run_ngspice)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "blocks" / "pll_top.spice"
F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 32
F_VCO = N_DIV * F_REF
TRIM_RESET = 5
FORCE_CODES = (1, 2, 3)
# Test current into vctrl, each way, for the force's source resistance. The ladder and its
# switches make 2 to 5 kohm, so 10 uA moves vctrl by 20 to 50 mV.
FORCE_TEST_CURRENT = 10e-6
FORCE_SOURCE_RANGE = (500.0, 10e3)
MAX_STEP = "2p"
# A kick of 6 mA starts the tank near its working swing, so the count can begin at 0.5 ns. At tt
# the table then matched runs of 1.6 ns counted from 1.0 ns within 0.7 MHz and 1% of slope.
KICK = "pulse(0 6m 10p 20p 20p 100p 1)"
BIAS_LOADS = ("ib_vco", "ib_buf", "ib_div", "ib_cnv", "ib_dbl", "ib_drv")
COUNT_FROM_NS = 0.5

FIT_START = 10e3
FIT_STOP = 300e6
FIT_TOLERANCE = 0.02
LOAD_HZ = 100e6


# Echoed figures, tables and records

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


def read_record(path, vectors, stop):
    try:
        record = loopmeas.read_wrdata(path, vectors)
    except loopmeas.MeasureError as error:
        raise BenchError(str(error)) from None
    check_record(record, stop, Path(path).name)
    return record


# Logic parameters

def logic_parameter(name, path=ROOT / "rtl" / "pll_ctrl.sv"):
    """Default of an integer parameter of the logic's top."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"^\s*parameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*,?\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} integer parameters named {name}, 1 expected")
    return int(found[0])


# Deck parts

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


# Pump currents, idle leakage, force ladder and its source resistance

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

    # release vctrl to the ladder, loaded by the filter alone, then push a test current each way
    steps.append("alter rhold = 1e12")
    for code in FORCE_CODES:
        steps += [f"alter vfrc0 dc = {corner.vdd * (code & 1):g}",
                  f"alter vfrc1 dc = {corner.vdd * (code >> 1):g}",
                  "op", "let value = v(vctrl)", f'echo "vforce_{code} = $&value"']
        for name, current in (("plus", FORCE_TEST_CURRENT), ("minus", -FORCE_TEST_CURRENT)):
            steps += [f"alter iforce dc = {current:g}", "op", "let value = v(vctrl)",
                      f'echo "vforce_{code}_{name} = $&value"']
        steps.append("alter iforce dc = 0")
    lines = [preamble(corner, "pump currents and force ladder"), *supplies(), *bias_block(),
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl cp",
             "xlpf vctrl 0 lpf",
             "vup up 0 0", f"vupb upb 0 {high}", "vdn dn 0 0", f"vdnb dnb 0 {high}",
             *code_sources(corner, "t", TRIM_RESET), "vfrc0 frc0 0 0", "vfrc1 frc1 0 0",
             f"vhold hold 0 {mid:g}", "rhold vctrl hold 1", "iforce 0 vctrl dc 0",
             *control(steps)]
    output, cpu = run_ngspice(corner, "pump", "\n".join(lines))
    return (*pump_values(output, corner.vdd), cpu)


def pump_values(output, vdd):
    """Pump currents by trim, force voltages, the force's source resistances and the idle
    leakage from the pump run's log."""
    names = (["leak_pump"] + [f"icp_up_{trim}" for trim in range(16)]
             + [f"icp_dn_{trim}" for trim in range(16)]
             + [f"vforce_{code}{part}" for code in FORCE_CODES for part in ("", "_plus", "_minus")])
    values = echoed(output, names, "pump")
    icp_up = [values[f"icp_up_{trim}"] for trim in range(16)]
    icp_dn = [values[f"icp_dn_{trim}"] for trim in range(16)]
    vforce = [values[f"vforce_{code}"] for code in FORCE_CODES]
    r_force = [(values[f"vforce_{code}_plus"] - values[f"vforce_{code}_minus"])
               / (2 * FORCE_TEST_CURRENT) for code in FORCE_CODES]
    check_pump(icp_up, icp_dn, vforce, vdd)
    check_force_source(r_force)
    return icp_up, icp_dn, vforce, r_force, values["leak_pump"]


def check_pump(icp_up, icp_dn, vforce, vdd):
    for name, currents in (("up", icp_up), ("down", icp_dn)):
        if min(currents) <= 0:
            raise BenchError(f"pump: {name} current {min(currents):.3g} A at some trim is not positive")
        if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
            raise BenchError(f"pump: {name} current does not rise with the trim code")
    if not 0 < vforce[0] < vforce[1] < vforce[2] < vdd:
        raise BenchError("pump: force voltages " + ", ".join(f"{v:.4f}" for v in vforce)
                         + f" V are not ascending within 0 to {vdd:g} V")


def check_force_source(r_force):
    low, high = FORCE_SOURCE_RANGE
    for code, value in zip(FORCE_CODES, r_force):
        if not low <= value <= high:
            raise BenchError(f"pump: force {code} drives vctrl through {value / 1e3:.3f} kohm, "
                             f"outside the plausible {low / 1e3:g} to {high / 1e3:g} kohm of the "
                             "ladder and its switches")


# Tank frequency of a record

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


# Tuning table

def band_row(params, band):
    """A band's row of the band table, which fails for a band that was not characterised."""
    row = params["band_f"][band]
    if row is None:
        raise BenchError(f"band {band} was not characterised, so the band table has no row "
                         "for it")
    return row


def tuning(params, band, volts):
    """Frequency of a band at volts, piecewise linear with the end slopes continued."""
    tune_v = params["tune_v"]
    row = band_row(params, band)
    index = min(max(int(np.searchsorted(tune_v, volts)) - 1, 0), len(tune_v) - 2)
    slope = (row[index + 1] - row[index]) / (tune_v[index + 1] - tune_v[index])
    return row[index] + slope * (volts - tune_v[index]), slope


def lock_point(params, band, target=F_VCO):
    """Control voltage where the band reaches the target, and Kvco there in Hz/V."""
    tune_v = params["tune_v"]
    row = band_row(params, band)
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
