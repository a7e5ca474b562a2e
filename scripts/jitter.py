#!/usr/bin/env python3
# Jitter budget from simulated sensitivities

import argparse
import concurrent.futures
import copy
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchparts  # noqa: E402
import pllmodel  # noqa: E402
from spicerun import (BenchError, Corner, code_sources, preamble,  # noqa: E402
                      run_ngspice, write_spiceinit)

BOLTZMANN = 1.380649e-23
F_OUT = 2 * benchparts.F_VCO
BAND = (10e3, 78e6)
PN_OFFSET = 1e6
GRID = np.logspace(3, math.log10(3e8), 601)

# Kicks, one a little over every fourth cycle so that 24 of them walk once round the cycle.
# Two runs take the kicks with opposite signs. Their difference cancels the part of each
# shift that grows with the square of the charge, which at 5 fC still skewed the ISF's dc
# and quadrature terms by about 1e11 rad/C, and it cancels the start-up drift as well.
KICKS = 24
KICK_CYCLES = 4
SETTLE_CYCLES = 2
START_NS = 1.5
KICK_CHARGE = 5e-15
KICK_EDGE = 2e-12
ISF_HARMONICS = 5
BIAS_POINTS = 24
BASEBAND_HZ = 1e6

# Holding a node through 1 kH fixes its operating point and leaves it free at every
# frequency of the noise sweep, so a base keeps its own coupling and bias network.
HOLD_HENRY = "1k"
NOISE_SPAN = "dec 10 1e3 2e10"
REF_VPP = 0.4

# The blocks bench does not measure the doubler's lock range yet, so its design half-width
# of 200 MHz at 10 GHz stands in whenever the parameter file carries 0.
DBL_LOCK_DESIGN = 200e6
DBL_L_DIFF = 0.6e-9

SOURCES = ("refbuf", "pfd", "cp", "div2", "cml2cmos", "div16", "lpf_r", "vco", "doubler", "outdrv")
CHAIN = ["v(tank_p)", "v(tank_n)", "v(xvco.bp)", "v(xvco.bn)", "v(tail)", "v(buf_p)", "v(buf_n)",
         "v(div_p)", "v(div_n)", "v(xcnv.amp_p)", "v(xcnv.slice)", "v(xcnv.inv1)",
         "v(xcnv.inv2)", "v(div_ck)", "v(dtank_p)", "v(dtank_n)",
         "v(out_p)", "v(out_n)"]


def log(text):
    print(f"jitter: {text}", file=sys.stderr, flush=True)


# Zero crossings

def crossings(time, value, direction=0):
    """Interpolated times where value crosses zero; direction 1 rising, -1 falling, 0 both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise BenchError("crossings: time and value must be 1-D arrays of one length")
    below = value < 0
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])
    index = {1: rising, -1: falling, 0: np.sort(np.concatenate([rising, falling]))}[direction]
    v0, v1 = value[index], value[index + 1]
    return time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)


def slew_at(time, value, level, direction=1):
    """Mean slope (V/s) of value through level, over the crossings in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    below = value < 0
    if direction > 0:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    if index.size == 0:
        raise BenchError("slew: the signal never crosses its threshold")
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


# Impulse sensitivity from kicks

def kick_times(start, period):
    step = (KICK_CYCLES + 1 / KICKS) * period
    return start + step * np.arange(KICKS)


def kick_shifts(reference, kicked, kicks, period, settle=SETTLE_CYCLES):
    """Phase shift (rad, positive for an advance) that each kick leaves behind.

    reference and kicked are the crossing times of the kick-free and kicked runs. Each
    shift is the mean offset over the crossings from settle cycles after a kick to the
    next kick, less the mean offset over the window before it.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise BenchError("kicks: no kick times")
    count = min(reference.size, kicked.size)
    if count < 4 or abs(reference.size - kicked.size) > 1:
        raise BenchError(f"kicks: {reference.size} reference crossings against "
                         f"{kicked.size} kicked ones")
    reference, kicked = reference[:count], kicked[:count]
    offset = reference - kicked
    if np.max(np.abs(offset)) > period / 4:
        raise BenchError("kicks: a kicked crossing lies more than a quarter period from "
                         "its reference, so the kick is not small")
    phase = 2 * np.pi * offset / period
    bounds = [(reference[0], kicks[0] - period / 4)]
    ends = list(kicks[1:]) + [reference[-1] + period / 8]
    for kick, end in zip(kicks, ends):
        bounds.append((kick + settle * period, end - period / 4))
    means = []
    for number, (low, high) in enumerate(bounds):
        inside = (reference >= low) & (reference <= high)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"kicks: window {number} holds {np.count_nonzero(inside)} "
                             "crossings, at least 2 needed")
        means.append(float(np.mean(phase[inside])))
    if abs(means[0]) > 1e-6:
        raise BenchError(f"kicks: the runs differ by {means[0]:.3g} rad before the first kick")
    return np.diff(means)


def kick_phases(rising, kicks, period):
    """Phase (rad, 0 to 2 pi) of each kick after the reference's last rising crossing."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float):
        before = rising[rising <= kick]
        if before.size == 0:
            raise BenchError(f"kicks: no rising crossing before the kick at {kick * 1e9:.3f} ns")
        phases.append(2 * np.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(phases)


def isf_fit(phases, values, harmonics=ISF_HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of a least-squares fit through the points."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise BenchError(f"isf: {phases.size} points cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise BenchError("isf: a sensitivity is not finite")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def isf_rms(coefficients):
    """RMS over the cycle of the fitted sensitivity."""
    c = np.asarray(coefficients, dtype=float)
    return math.sqrt(c[0] ** 2 + 0.5 * float(np.sum(c[1:] ** 2)))


# Oscillator phase noise

def oscillator_psd(freq, sensitivity, white, baseband=None, transfer=None, tail=None):
    """One-sided phase PSD (rad^2/Hz) of a free-running oscillator, by term.

    sensitivity holds the ISF (rad/C) at bias points evenly spread over the cycle, white the
    noise current density (A^2/Hz) near the carrier at each point, baseband (points by
    frequencies) the density at each offset, transfer the signed gain from a current into
    the tail to the tank at each point, and tail the tail's own noise current by frequency.
    Noise near the carrier enters through the rms of sensitivity times noise. The tail's
    baseband noise enters through the mean of sensitivity times transfer. What the tail does
    not explain is taken as the pair's own noise, each device weighted by its share of the
    tail current.
    """
    freq = np.asarray(freq, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if sensitivity.shape != white.shape or np.any(white < 0):
        raise BenchError("oscillator noise: sensitivity and white noise must match and be positive")
    scale = 1 / (2 * np.pi * freq) ** 2
    terms = {"white": np.mean(sensitivity ** 2 * white) * scale}
    if baseband is None:
        return terms
    baseband = np.asarray(baseband, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    tail = np.asarray(tail, dtype=float)
    if baseband.shape != (sensitivity.size, freq.size) or transfer.shape != sensitivity.shape \
            or tail.shape != freq.shape:
        raise BenchError("oscillator noise: baseband noise must be points by frequencies")
    if np.any(baseband < 0) or np.any(tail < 0) or not np.any(transfer):
        raise BenchError("oscillator noise: negative density or no tail transfer")
    terms["tail"] = np.mean(sensitivity * transfer) ** 2 * tail * scale
    rest = np.maximum(baseband - np.outer(transfer ** 2, tail), 0)
    share = (1 + transfer / np.max(np.abs(transfer))) / 2
    device = np.mean(rest, axis=0) / np.mean(share ** 2 + (1 - share) ** 2)
    weight = np.mean(sensitivity * share) ** 2 + np.mean(sensitivity * (1 - share)) ** 2
    terms["pair"] = weight * device * scale
    return terms


def hajimiri_l(freq, gamma_rms, noise, q_max):
    """Single-sideband phase noise (1/Hz) of white current noise through an ISF."""
    freq = np.asarray(freq, dtype=float)
    return gamma_rms ** 2 * noise / (2 * q_max ** 2 * (2 * np.pi * freq) ** 2)


# Loop shaping

def open_loop(freq, icp, kvco, r, c1, c2, n_div):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * kvco * impedance / (n_div * s)


def low_pass(gain):
    return gain / (1 + gain)


def high_pass(gain):
    return 1 / (1 + gain)


def resistor_to_time(freq, gain, kvco, r, c1, c2, f_vco):
    """Transfer from the zero resistor's noise voltage to the VCO's time error (s/V)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    return 2 * np.pi * kvco * divider / (s * (1 + gain)) / (2 * np.pi * f_vco)


def injection(freq, lock):
    """Share of the injected phase that an injection-locked oscillator follows."""
    return 1 / (1 + 1j * np.asarray(freq, dtype=float) / lock)


# Sampled and additive noise as time PSD

def sampled_psd(sigma, rate):
    """One-sided time PSD (s^2/Hz) of independent edge errors of rms sigma at rate."""
    return 2 * sigma ** 2 / rate


def pump_psd(grid, freq, density, duty, icp, f_ref):
    """Time PSD at the PFD (s^2/Hz) on grid of pump noise on for a share duty of each cycle.

    Each pulse samples the noise current with a window of duty / f_ref, so noise near every
    multiple of the reference folds down, weighted by the window's sinc squared. The
    density above the sweep is taken flat at its last value.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or np.any(density < 0):
        raise BenchError("pump: noise sweep is garbled")
    if not 0 < duty < 1 or icp <= 0:
        raise BenchError(f"pump: duty {duty:g} and current {icp:g} A are not plausible")

    def at(where):
        return np.exp(np.interp(np.log(where), np.log(freq), np.log(np.maximum(density, 1e-300))))

    harmonics = np.arange(1, int(freq[-1] // f_ref) + 1)
    folded = 2 * np.sum(np.sinc(harmonics * duty) ** 2 * at(harmonics * f_ref))
    folded += density[-1] / (np.pi ** 2 * duty ** 2 * harmonics[-1])
    return duty ** 2 * (at(np.asarray(grid, dtype=float)) + folded) / (icp * f_ref) ** 2


def to_l(time_psd, f_carrier):
    """Single-sideband phase noise (1/Hz) at the carrier from a one-sided time PSD."""
    return (2 * np.pi * f_carrier) ** 2 * np.asarray(time_psd) / 2


def doubled_db(l_db):
    return l_db + 20 * math.log10(2)


def integrate_jitter(freq, l_ssb, band=BAND, f_carrier=F_OUT):
    """RMS jitter (s) of an L(f) over the band: sqrt(2 integral L df) / (2 pi f)."""
    freq = np.asarray(freq, dtype=float)
    l_ssb = np.asarray(l_ssb, dtype=float)
    if freq.shape != l_ssb.shape or freq.size < 2:
        raise BenchError("integration: frequency and L must be arrays of one length")
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise BenchError(f"integration: L covers {freq[0]:g} to {freq[-1]:g} Hz, not the band")
    if not np.all(np.isfinite(l_ssb)) or np.any(l_ssb < 0):
        raise BenchError("integration: L is negative or not finite")
    fine = np.logspace(math.log10(band[0]), math.log10(band[1]), 4001)
    floor = np.maximum(l_ssb, 1e-300)
    values = np.exp(np.interp(np.log(fine), np.log(freq), np.log(floor)))
    area = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(fine)))
    return math.sqrt(2 * area) / (2 * np.pi * f_carrier)


def stage_psd(freq, spectra, gains, slews, swings, rate, grid):
    """Time PSD (s^2/Hz) on grid of a chain of stages sampled at rate, and each stage's rms (s).

    spectra holds the noise density (V^2/Hz) at each stage's output, gains the magnitude of
    each output against the chain's input, and slews and swings each output's slope at its
    crossing and its full swing. A stage's own noise is what its output carries beyond the
    previous stage's noise times the gain between them, and it counts over that stage's own
    slope. A stage crosses its trip point in swing over slope, too fast for its gain to rise
    below the matching frequency, so its noise there is scaled down to the gain it has at
    that frequency. Noise below half the rate keeps its frequency, and the variance above it
    folds evenly into the band below.
    """
    freq = np.asarray(freq, dtype=float)
    spectra = np.atleast_2d(np.asarray(spectra, dtype=float))
    gains = np.atleast_2d(np.asarray(gains, dtype=float))
    slews = np.asarray(slews, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if spectra.shape != gains.shape or spectra.shape != (slews.size, freq.size) \
            or swings.shape != slews.shape or freq.size < 2:
        raise BenchError("stages: noise, gain and slope records do not match")
    if np.any(slews <= 0) or np.any(swings <= 0) or np.any(gains <= 0) or np.any(spectra < 0):
        raise BenchError("stages: gains, swings and slopes must be positive")
    density = np.zeros_like(freq)
    sigmas = []
    for k in range(slews.size):
        stage_gain = gains[k] / gains[k - 1] if k else gains[k]
        own = spectra[k] - (stage_gain ** 2 * spectra[k - 1] if k else 0)
        crossing = slews[k] / (2 * np.pi * swings[k])
        limit = np.exp(np.interp(math.log(crossing), np.log(freq), np.log(stage_gain)))
        own = np.maximum(own, 0) * np.minimum(1.0, (limit / stage_gain) ** 2) / slews[k] ** 2
        sigmas.append(math.sqrt(float(np.sum((own[1:] + own[:-1]) / 2 * np.diff(freq)))))
        density += own
    above = freq >= rate / 2
    folded = float(np.sum((density[above][1:] + density[above][:-1]) / 2 * np.diff(freq[above])))
    inside = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
    return inside + sampled_psd(math.sqrt(folded), rate), sigmas


def dominant(shares):
    """Name of the largest of the sources' rms jitters."""
    if not shares:
        raise BenchError("budget: no sources")
    return max(shares, key=lambda name: shares[name])


def at_offset(freq, values, offset):
    return float(np.exp(np.interp(math.log(offset), np.log(freq), np.log(np.maximum(values, 1e-300)))))


# Records

def read_spectrum(path):
    """Frequencies and the one noise column of a wrdata noise table, every value finite."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0][0] != "frequency" or len(lines[0]) != 2 \
            or not lines[0][1].endswith("onoise_spectrum"):
        raise BenchError(f"{path}: not a noise spectrum table (frequency, onoise_spectrum)")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: non-numeric value in '{' '.join(fields)}'") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}:{number}: not two finite values")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] < 0):
        raise BenchError(f"{path}: frequencies do not rise or a density is negative")
    return data[:, 0], data[:, 1] ** 2


def density_at(freq, density, where):
    if where < freq[0] or where > freq[-1]:
        raise BenchError(f"noise: {where:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(math.log(where), np.log(freq), np.log(np.maximum(density, 1e-300)))))


# Decks

def chain_deck(corner, title, band, v_lock, stop, vectors, kicks, charge):
    lines = [preamble(corner, title), *benchparts.supplies(), f"vvctrl vctrl 0 {v_lock:.6f}",
             *benchparts.bias_block()[:1], "rcp ib_cp 0 30k",
             "xvco vddh 0 ib_vco tank_p tank_n tail vco_core",
             "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xbuf vddh 0 ib_buf tank_p tank_n buf_p buf_n vco_buf",
             "xdiv2 vddh 0 ib_div buf_p buf_n div_p div_n div2",
             "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos",
             "rdiv16 div_ck 0 1meg",
             "xdbl vddh 0 ib_dbl tail dtank_p dtank_n doubler",
             "xdbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             "xdrv vddh 0 ib_drv dtank_p dtank_n out_p out_n outdrv",
             "rload out_p out_n 100", "cpad_p out_p 0 100f", "cpad_n out_n 0 100f",
             *(f"cw_{net} {net} 0 {benchparts.wire_load(net):.4e}"
               for net in ("tank_p", "tank_n", "tail", "buf_p", "buf_n", "div_p", "div_n",
                           "div_ck", "dtank_p", "dtank_n")),
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             f"ikick tank_n tank_p {benchparts.KICK}"]
    if len(kicks):
        current = charge / KICK_EDGE
        points = ["0 0"]
        for kick in kicks:
            points += [f"{kick - KICK_EDGE:.6e} 0", f"{kick:.6e} {current:.6e}",
                       f"{kick + KICK_EDGE:.6e} 0"]
        lines.append(f"ipert tank_n tank_p pwl({' '.join(points)})")
    name = title.replace(" ", "_")
    lines += benchparts.control([f"tran 1p {stop:.6e} 0 {benchparts.MAX_STEP}",
                             f"wrdata {name}.txt {' '.join(vectors)}"])
    return name, "\n".join(lines)


def vco_points_deck(corner, band, v_lock, points, tail, vddh):
    """The oscillator held at each bias point: differential noise current into the tank
    and the baseband transfer from the tail to that current."""
    first = points[0]
    lines = [preamble(corner, "oscillator noise at bias points"),
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", "ven en 0 {vdd}",
             f"vvctrl vctrl 0 {v_lock:.6f}",
             *benchparts.bias_block()[:1], "rcp ib_cp 0 30k",
             "xvco vddh 0 ib_vco tank_p tank_n tail vco_core",
             "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xbuf vddh 0 ib_buf tank_p tank_n buf_p buf_n vco_buf",
             *(f"cw_{net} {net} 0 {benchparts.wire_load(net):.4e}" for net in ("tail", "buf_p", "buf_n")),
             "rib_div ib_div 0 7k", "rib_cnv ib_cnv 0 7k", "rib_dbl ib_dbl 0 7k", "rib_drv ib_drv 0 7k",
             *code_sources(corner, "b", band),
             f"vsp tank_p 0 {first[0]:.6f}", f"vsn tank_n 0 {first[1]:.6f}",
             f"lbp xvco.bp hbp {HOLD_HENRY}", f"vbp hbp 0 {first[2]:.6f}",
             f"lbn xvco.bn hbn {HOLD_HENRY}", f"vbn hbn 0 {first[3]:.6f}",
             "itest 0 tail dc 0 ac 1",
             "hsp sense_p 0 vsp 0.5", "hsn sense sense_p vsn -0.5",
             f"vth tail_hold 0 dc {tail:.6f}", "rth tail tail_hold 1e12", "hth tail_sense 0 vth 1"]
    steps = []
    for number, (tank_p, tank_n, base_p, base_n) in enumerate(points):
        steps += [f"alter vsp dc = {tank_p:.6f}", f"alter vsn dc = {tank_n:.6f}",
                  f"alter vbp dc = {base_p:.6f}", f"alter vbn dc = {base_n:.6f}",
                  "op", f"noise v(sense) itest {NOISE_SPAN}",
                  "setplot previous", f"wrdata vco_point{number}.txt onoise_spectrum",
                  f"ac lin 1 {BASEBAND_HZ:g} {BASEBAND_HZ:g}",
                  "let value = real(v(sense))", f'echo "tail_gain_{number} = $&value"']

    # measure the tail alone, the pair cut off
    steps += [f"alter vsp dc = {vddh:.6f}", f"alter vsn dc = {vddh:.6f}", "alter vbp dc = 0",
              "alter vbn dc = 0", f"alter vth dc = {tail:.6f}", "alter rth = 1e-6", "op",
              f"noise v(tail_sense) itest {NOISE_SPAN}",
              "setplot previous", "wrdata vco_tail.txt onoise_spectrum"]
    lines += benchparts.control(steps)
    return "\n".join(lines)


def pump_deck(corner, trim, v_lock):
    high = f"{corner.vdd:g}"
    lines = [preamble(corner, "pump noise"), *benchparts.supplies(), *benchparts.bias_block(),
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl cp",
             f"vup up 0 {high}", "vupb upb 0 0", f"vdn dn 0 {high}", "vdnb dnb 0 0",
             *code_sources(corner, "t", trim), "vfrc0 frc0 0 0", "vfrc1 frc1 0 0",
             f"vhold vctrl 0 dc {v_lock:.6f}", "hsense sense 0 vhold 1", "itest 0 vctrl dc 0 ac 1"]
    steps = ["op", f"noise v(sense) itest {NOISE_SPAN}", "setplot previous", "wrdata pump_on.txt onoise_spectrum",
             "alter vup dc = 0", "alter vupb dc = " + high, "alter vdn dc = 0", "alter vdnb dc = " + high,
             "op", f"noise v(sense) itest {NOISE_SPAN}", "setplot previous", "wrdata pump_idle.txt onoise_spectrum"]
    return "\n".join(lines + benchparts.control(steps))


def edge_deck(corner, title, body, outputs, source, sweep=None):
    """A block at its crossing: noise at each stage's output and every output's gain."""
    steps = []
    if sweep:
        held, node, level = sweep
        steps += [f"dc {held} 0 {corner.vdd:g} 5m", f"meas dc coarse when v({node})={level:.6f}",
                  "let low = coarse - 0.01", "let high = coarse + 0.01",
                  f"dc {held} $&low $&high 0.1m", f"meas dc trip when v({node})={level:.6f}",
                  f"alter {held} dc = $&trip", 'echo "trip = $&trip"']
    steps.append("op")
    for number, output in enumerate(outputs):
        steps += [f"noise {output} {source} {NOISE_SPAN}",
                  "setplot previous", f"wrdata {title}{number}.txt onoise_spectrum"]
    steps.append(f"ac {NOISE_SPAN}")
    steps += [f"let gain{number} = abs({output})" for number, output in enumerate(outputs)]
    steps.append(f"wrdata {title}_gain.txt {' '.join(f'gain{n}' for n in range(len(outputs)))}")
    lines = [preamble(corner, title.replace("_", " ")), *benchparts.supplies(), *body]
    return "\n".join(lines + benchparts.control(steps))


def bias_loads(used):
    return [f"r{name} {name} 0 7k" for name in benchparts.BIAS_LOADS if name not in used]


# Budget

def budget(corner, params, band, trim, run_dir=None):
    """Jitter budget at the corner, band and trim: figures, each source's rms jitter (s)
    and the phase-noise curves (1/Hz at the 10 GHz output) by source."""
    if run_dir is not None:
        corner = copy.copy(corner)
        corner.dir = Path(run_dir)
        corner.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(corner.dir)
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp):
        raise BenchError("SIGNOFF_TEMP is not set or not a number")
    kelvin = temp + 273.15
    cpu = 0.0
    f_ref, n_div = params["f_ref"], params["n_div"]
    f_vco = n_div * f_ref
    period = 1 / f_vco
    v_lock, kvco = benchparts.lock_point(params, band, f_vco)
    icp = (params["icp_up"][trim] + params["icp_dn"][trim]) / 2
    r, c1, c2 = params["r"], params["c1"], params["c2"]
    log(f"corner {corner.name}, band {band}, trim {trim}, vctrl {v_lock:.4f} V, "
        f"Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp * 1e6:.1f} uA, {kelvin:.1f} K")
    log("every figure is an estimate from simulated sensitivities and .noise at bias points; "
        "ngspice devices are silent in transient")

    # kick the oscillator both ways
    kicks = kick_times(START_NS * 1e-9, period)
    stop = kicks[-1] + KICK_CYCLES * period
    names, texts = [], []
    for title, vectors, charge in (("chain plus", CHAIN, KICK_CHARGE),
                                   ("chain minus", CHAIN[:2], -KICK_CHARGE)):
        name, text = chain_deck(corner, title, band, v_lock, stop, vectors, kicks, charge)
        names.append(name)
        texts.append(text)
    log(f"{KICKS} kicks of +-{KICK_CHARGE * 1e15:g} fC over {stop * 1e9:.1f} ns, two transients")
    cpu += run_pair(corner, names, texts)
    reference = benchparts.read_record(corner.dir / f"{names[0]}.txt", CHAIN, stop)
    minus = benchparts.read_record(corner.dir / f"{names[1]}.txt", CHAIN[:2], stop)
    isf, points, slews, levels = oscillator_isf(reference, minus, kicks, period, corner.vdd)

    # hold the oscillator at bias points
    text = vco_points_deck(corner, band, v_lock, points, levels["tail"], corner.vddh)
    output, seconds = run_ngspice(corner, "vco_points", text)
    cpu += seconds
    gains = benchparts.echoed(output, [f"tail_gain_{n}" for n in range(BIAS_POINTS)], "vco_points")
    spectra = [read_spectrum(corner.dir / f"vco_point{n}.txt") for n in range(BIAS_POINTS)]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    sensitivity = isf_value(isf, phases)
    white = np.array([density_at(f, d, f_vco) for f, d in spectra])
    baseband = np.array([np.exp(np.interp(np.log(GRID), np.log(f), np.log(np.maximum(d, 1e-300))))
                         for f, d in spectra])
    transfer = np.array([gains[f"tail_gain_{n}"] for n in range(BIAS_POINTS)])
    f_tail, tail = read_spectrum(corner.dir / "vco_tail.txt")
    tail = np.exp(np.interp(np.log(GRID), np.log(f_tail), np.log(np.maximum(tail, 1e-300))))
    terms = oscillator_psd(GRID, sensitivity, white, baseband, transfer, tail)
    vco_free = sum(terms.values())
    log("free-running VCO at 1 MHz by term: " + ", ".join(
        f"{name} {10 * math.log10(at_offset(GRID, value, PN_OFFSET) / 2):.1f}" for name, value in terms.items())
        + " dBc/Hz")

    # measure the pump's noise
    output, seconds = run_ngspice(corner, "pump_noise", pump_deck(corner, trim, v_lock))
    cpu += seconds
    f_cp, on = read_spectrum(corner.dir / "pump_on.txt")
    _, idle = read_spectrum(corner.dir / "pump_idle.txt")
    # A fully-on switch can make .noise read low, so the on state must stand well above idle.
    if density_at(f_cp, on, PN_OFFSET) < 10 * density_at(f_cp, idle, PN_OFFSET):
        raise BenchError("pump_noise: the pump's noise with both currents on is not ten times "
                         "its idle noise at 1 MHz, so .noise read it low")
    duty = params["t_reset"] * f_ref
    idle_grid = np.exp(np.interp(np.log(GRID), np.log(f_cp), np.log(np.maximum(idle, 1e-300))))
    cp_time = pump_psd(GRID, f_cp, on, duty, icp, f_ref) + (1 - duty) * idle_grid / (icp * f_ref) ** 2

    # time the reference and divider edges
    edges, seconds = edge_sigmas(corner, reference, levels, f_ref, trim, v_lock)
    cpu += seconds

    # measure the doubler and driver
    dbl_white, drv_white, seconds = doubler_and_driver(corner, levels)
    cpu += seconds

    # shape each source at the output
    gain = open_loop(GRID, icp, kvco, r, c1, c2, n_div)
    lock = params.get("dbl_lock") or DBL_LOCK_DESIGN
    follow = np.abs(injection(GRID, lock)) ** 2
    ref_side = np.abs(low_pass(gain)) ** 2 * follow
    time_psd = {
        "refbuf": edges["refbuf"] * ref_side,
        "pfd": edges["pfd"] * ref_side,
        "cp": cp_time * ref_side,
        "div2": edges["div2"] * ref_side,
        "cml2cmos": edges["cml2cmos"] * ref_side,
        "div16": edges["div16"] * ref_side,
        "lpf_r": 4 * BOLTZMANN * kelvin * r
        * np.abs(resistor_to_time(GRID, gain, kvco, r, c1, c2, f_vco)) ** 2 * follow,
        "vco": vco_free / (2 * np.pi * f_vco) ** 2 * np.abs(high_pass(gain)) ** 2 * follow,
    }
    c_dbl = 1 / ((2 * np.pi * F_OUT) ** 2 * DBL_L_DIFF)
    dbl_free = 2 * hajimiri_l(GRID, 1 / math.sqrt(2), dbl_white, c_dbl * levels["dtank"])
    time_psd["doubler"] = dbl_free / (2 * np.pi * F_OUT) ** 2 * (1 - follow)
    time_psd["outdrv"] = 2 * drv_white / slews["out"] ** 2 * np.ones_like(GRID)

    curves = {name: to_l(time_psd[name], F_OUT) for name in SOURCES}
    shares = {name: integrate_jitter(GRID, curve) for name, curve in curves.items()}
    total = sum(curves.values())
    jitter = integrate_jitter(GRID, total)
    write_curves(corner.dir / "phase_noise.txt", GRID, curves, total)

    # compare free-running noise at 1 MHz
    pn_vco = 10 * math.log10(at_offset(GRID, vco_free, PN_OFFSET) / 2)
    out_free = to_l(4 * vco_free / (2 * np.pi * F_OUT) ** 2 * follow + time_psd["doubler"]
                    + time_psd["outdrv"], F_OUT)
    pn_out = 10 * math.log10(at_offset(GRID, out_free, PN_OFFSET))
    figures = {"jitter_ps": jitter * 1e12, "pn_delta_db": pn_out - pn_vco,
               "pn_vco_1mhz_dbc": pn_vco, "pn_out_1mhz_dbc": pn_out,
               "isf_rms": isf_rms(isf), "tank_amplitude_v": levels["tank"],
               "pump_duty": duty, "cpu_s": cpu}
    log(f"ISF rms {isf_rms(isf):.3g} rad/C, dc {isf[0]:.3g} rad/C; tank {levels['tank']:.3f} V, "
        f"doubler tank {levels['dtank']:.3f} V peak differential")
    for name in SOURCES:
        log(f"{name:9s} {shares[name] * 1e15:8.1f} fs")
    log(f"total {jitter * 1e15:.1f} fs rms over {BAND[0]:g} to {BAND[1]:g} Hz at 10 GHz, "
        f"largest share {dominant(shares)}; {cpu:.1f} s CPU")
    log(f"free-running VCO {pn_vco:.2f} dBc/Hz and doubled output {pn_out:.2f} dBc/Hz at 1 MHz")
    return figures, shares, {"freq": GRID, "curves": curves, "total": total}


def oscillator_isf(reference, minus, kicks, period, vdd):
    """ISF fit, bias points of the last kick-free cycle, slews and amplitudes.

    reference took the positive kicks and minus the negative ones.
    """
    time = reference["time"]
    tank = reference["v(tank_p)"] - reference["v(tank_n)"]
    ref_cross = crossings(time, tank)
    minus_cross = crossings(minus["time"], minus["v(tank_p)"] - minus["v(tank_n)"])
    measured = np.mean(np.diff(ref_cross[(ref_cross > kicks[0] - 4 * period) & (ref_cross < kicks[0])])) * 2
    if abs(measured - period) > 0.02 * period:
        raise BenchError(f"kicks: the oscillator runs at {1 / measured / 1e9:.4f} GHz, "
                         f"not near {1 / period / 1e9:.4f} GHz")
    shifts = kick_shifts(minus_cross, ref_cross, kicks, measured)
    # place each kick between both runs
    first = kick_phases(crossings(time, tank, 1), kicks, measured)
    second = kick_phases(crossings(minus["time"], minus["v(tank_p)"] - minus["v(tank_n)"], 1),
                         kicks, measured)
    phases = np.angle(np.exp(1j * first) + np.exp(1j * second)) % (2 * np.pi)
    isf = isf_fit(phases, shifts / (2 * KICK_CHARGE))
    rising = crossings(time, tank, 1)

    # take bias points before the kicks
    start = rising[rising < kicks[0] - measured][-1]
    at = start + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [tuple(float(np.interp(t, time, reference[name]))
                    for name in ("v(tank_p)", "v(tank_n)", "v(xvco.bp)", "v(xvco.bn)")) for t in at]

    settled = time > kicks[0] - 4 * measured
    dtank = reference["v(dtank_p)"] - reference["v(dtank_n)"]
    out = reference["v(out_p)"] - reference["v(out_n)"]
    slews = {
        "out": slew_at(time[settled], out[settled], 0.0),
    }
    levels = {"tank": float(np.max(tank[settled])), "dtank": float(np.max(dtank[settled]))}
    for name in ("buf_p", "div_p", "dtank_p", "tail"):
        levels[name] = float(np.mean(reference[f"v({name})"][settled]))
    return isf, points, slews, levels


def run_pair(corner, names, texts):
    """Run two decks side by side, one thread each. Returns their CPU seconds together."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_ngspice, corner, name, text) for name, text in zip(names, texts)]
        for job in jobs:
            job.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_edge(corner, title, body, outputs, source, sweep=None):
    """Frequencies, noise densities (V^2/Hz) and gains of each output, on one grid."""
    text = edge_deck(corner, title, body, outputs, source, sweep)
    _, seconds = run_ngspice(corner, title, text)
    spectra = [read_spectrum(corner.dir / f"{title}{n}.txt") for n in range(len(outputs))]
    freq = spectra[0][0]
    if any(f.shape != freq.shape or not np.allclose(f, freq) for f, _ in spectra):
        raise BenchError(f"{title}: the noise sweeps do not share frequencies")
    names = [f"gain{n}" for n in range(len(outputs))]
    table = benchparts.read_table(corner.dir / f"{title}_gain.txt", "frequency", names)
    if table["frequency"][0] > freq[0] * 1.01 or table["frequency"][-1] < freq[-1] * 0.99:
        raise BenchError(f"{title}: the gain sweep does not cover the noise sweep")
    gains = []
    for name in names:
        if np.any(table[name] <= 0):
            raise BenchError(f"{title}: {name} is not positive")
        gains.append(np.exp(np.interp(np.log(freq), np.log(table["frequency"]), np.log(table[name]))))
    return freq, np.array([d for _, d in spectra]), np.array(gains), seconds


def swing(record, name):
    return float(np.max(record[name]) - np.min(record[name]))


def crossing_slew(record, name, direction=1):
    """Slope (V/s) of a record's column through the middle of its range."""
    value = record[name]
    return slew_at(record["time"], value, (np.max(value) + np.min(value)) / 2, direction)


def edge_sigmas(corner, reference, levels, f_ref, trim, v_lock):
    """Time PSD of the reference buffer's and each divider's edges, stage by stage."""
    half = corner.vdd / 2
    psd, cpu = {}, 0.0
    settled = reference["time"] > START_NS * 1e-9 / 2
    chain = {key: value[settled] for key, value in reference.items()}
    div = slew_at(chain["time"], chain["v(div_p)"] - chain["v(div_n)"], 0.0)

    def estimate(name, freq, spectra, gains, slews, swings):
        psd[name], sigmas = stage_psd(freq, spectra, gains, slews, swings, f_ref, GRID)
        log(f"{name} edge {math.sqrt(sum(v ** 2 for v in sigmas)) * 1e15:.1f} fs rms from 1 kHz up; "
            "stages " + ", ".join(f"{v * 1e15:.0f} fs at {slope / 1e9:.2f} V/ns"
                                  for v, slope in zip(sigmas, slews)))

    # drive refbuf with a 0.4 Vpp sine
    stages = ["xrefbuf.n2", "xrefbuf.n3", "xrefbuf.n4", "ref_ck"]
    stop = 2.5 / f_ref
    lines = [preamble(corner, "refbuf edges"), *benchparts.supplies(),
             f"vref ref_src 0 sin({half:g} {REF_VPP / 2:g} {f_ref:g})", "rref ref_src ref_in 50",
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             f"cw_ref_ck ref_ck 0 {benchparts.wire_load('ref_ck'):.4e}",
             *benchparts.control([f"tran 1p {stop:.4e} 0 5p",
                              "wrdata refbuf_edges.txt " + " ".join(f"v({node})" for node in stages)])]
    _, seconds = run_ngspice(corner, "refbuf_edges", "\n".join(lines))
    cpu += seconds
    record = benchparts.read_record(corner.dir / "refbuf_edges.txt", [f"v({node})" for node in stages], stop)
    late = record["time"] > 1 / f_ref
    record = {key: value[late] for key, value in record.items()}
    # take falling edges at n2 and n4
    slews = [crossing_slew(record, f"v({node})", direction)
             for node, direction in zip(stages, (-1, 1, -1, 1))]
    body = [f"vref ref_src 0 dc {half:g} ac 1", "rref ref_src ref_in 50",
            "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
            f"cw_ref_ck ref_ck 0 {benchparts.wire_load('ref_ck'):.4e}"]
    freq, spectra, gains, seconds = run_edge(corner, "refbuf_noise", body,
                                             [f"v({node})" for node in stages], "vref")
    cpu += seconds
    estimate("refbuf", freq, spectra, gains, slews, [swing(record, f"v({node})") for node in stages])

    # hold div2 balanced
    body = [*benchparts.bias_block()[:1], "rcp ib_cp 0 30k", *bias_loads(("ib_div", "ib_cnv")),
            f"vip buf_p 0 dc {levels['buf_p']:.6f} ac 0.5", f"vin buf_n 0 dc {levels['buf_p']:.6f} ac 0.5 180",
            "xdiv2 vddh 0 ib_div buf_p buf_n div_p div_n div2",
            "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos",
            *(f"cw_{net} {net} 0 {benchparts.wire_load(net):.4e}" for net in ("div_p", "div_n", "div_ck"))]
    freq, spectra, gains, seconds = run_edge(corner, "div2_noise", body, ["v(div_p,div_n)"], "vip")
    cpu += seconds
    estimate("div2", freq, spectra, gains, [div],
             [float(np.ptp(chain["v(div_p)"] - chain["v(div_n)"]))])

    # balance the cml2cmos inputs
    stages = ["xcnv.amp_p", "xcnv.slice", "xcnv.inv1", "xcnv.inv2", "div_ck"]
    slews = [crossing_slew(chain, f"v({node})", direction)
             for node, direction in zip(stages, (-1, -1, 1, -1, 1))]
    body = [*benchparts.bias_block()[:1], "rcp ib_cp 0 30k", *bias_loads(("ib_cnv",)),
            f"vip div_p 0 dc {levels['div_p']:.6f} ac 0.5", f"vin div_n 0 dc {levels['div_p']:.6f} ac 0.5 180",
            "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos", "xdiv16 vdd 0 div_ck fb_ck div16",
            f"cw_div_ck div_ck 0 {benchparts.wire_load('div_ck'):.4e}"]
    freq, spectra, gains, seconds = run_edge(corner, "cml2cmos_noise", body,
                                             [f"v({node})" for node in stages], "vip")
    cpu += seconds
    estimate("cml2cmos", freq, spectra, gains, slews, [swing(chain, f"v({node})") for node in stages])

    # time div16 from the converter's edges
    edge = corner.vdd / crossing_slew(chain, "v(div_ck)") / 0.8
    clock = 4 / F_OUT
    stop = 40 * clock
    stages = ["xdiv16.q4", "xdiv16.ob", "fb_ck"]
    lines = [preamble(corner, "div16 edges"), *benchparts.supplies(),
             f"vck ck_src 0 pulse(0 {corner.vdd:g} {clock / 4:.4e} {edge:.4e} {edge:.4e} "
             f"{clock / 2 - edge:.4e} {clock:.4e})", "rck ck_src div_ck 50",
             "xdiv16 vdd 0 div_ck fb_ck div16", f"cw_fb_ck fb_ck 0 {benchparts.wire_load('fb_ck'):.4e}",
             *benchparts.control([f"tran 1p {stop:.4e} 0 5p",
                              "wrdata div16_edges.txt " + " ".join(f"v({node})" for node in stages)])]
    _, seconds = run_ngspice(corner, "div16_edges", "\n".join(lines))
    cpu += seconds
    record = benchparts.read_record(corner.dir / "div16_edges.txt", [f"v({node})" for node in stages], stop)
    slews = [crossing_slew(record, f"v({node})", direction)
             for node, direction in zip(stages, (1, -1, 1))]

    # hold div16's output inverters at their trip
    body = ["vck div_ck 0 0", "xdiv16 vdd 0 div_ck fb_ck div16",
            f"vq4 xdiv16.q4 0 dc {half:g} ac 1",
            f"cw_fb_ck fb_ck 0 {benchparts.wire_load('fb_ck'):.4e}"]
    freq, spectra, gains, seconds = run_edge(corner, "div16_noise", body, ["v(xdiv16.ob)", "v(fb_ck)"],
                                             "vq4", sweep=("vq4", "fb_ck", half))
    cpu += seconds
    estimate("div16", freq, spectra, gains, slews[1:], [swing(record, f"v({node})") for node in stages[1:]])

    # time the pfd, fb_ck slightly late
    period = 1 / f_ref
    stop = 2.6 * period
    paths = {"up": (["xpfd.upg", "xpfd.upc", "upb"], (-1, 1, -1), "qu", "qd"),
             "dn": (["xpfd.dng", "xpfd.dnt", "dn"], (-1, -1, 1), "qd", "qu")}
    nodes = [node for stages, *_ in paths.values() for node in stages]
    clocks = []
    for name, delay in (("ref", period / 4), ("fb", period / 4 + 50e-12)):
        clocks += [f"v{name} {name}_src 0 pulse(0 {corner.vdd:g} {delay:.4e} 40p 40p "
                   f"{period / 2 - 40e-12:.4e} {period:.4e})", f"r{name} {name}_src {name}_ck 50"]
    loads = [f"cw_{net} {net} 0 {benchparts.wire_load(net):.4e}" for net in ("ref_ck", "fb_ck", "up", "upb", "dn", "dnb")]
    loads += [*benchparts.bias_block(), "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 0 0 vctrl cp",
              f"vvctrl vctrl 0 {v_lock:.6f}", *code_sources(corner, "t", trim)]
    lines = [preamble(corner, "pfd edges"), *benchparts.supplies(), *clocks,
             "xpfd vdd 0 ref_ck fb_ck en up upb dn dnb pfd", *loads,
             *benchparts.control([f"tran 1p {stop:.4e} 0 5p",
                              "wrdata pfd_edges.txt " + " ".join(f"v({node})" for node in nodes)])]
    _, seconds = run_ngspice(corner, "pfd_edges", "\n".join(lines))
    cpu += seconds
    record = benchparts.read_record(corner.dir / "pfd_edges.txt", [f"v({node})" for node in nodes], stop)
    total = np.zeros_like(GRID)
    for name, (stages, directions, held, other) in paths.items():
        slews = [crossing_slew(record, f"v({node})", direction) for node, direction in zip(stages, directions)]

        # hold the flip-flop's output where the path's last node crosses mid-rail
        body = ["vref ref_ck 0 0", "vfb fb_ck 0 0", "xpfd vdd 0 ref_ck fb_ck en up upb dn dnb pfd", *loads,
                f"vhold xpfd.{held} 0 dc {half:g} ac 1", f"vother xpfd.{other} 0 dc 0"]
        freq, spectra, gains, seconds = run_edge(corner, f"pfd_{name}_noise", body,
                                                 [f"v({node})" for node in stages], "vhold",
                                                 sweep=("vhold", stages[-1], half))
        cpu += seconds
        estimate(f"pfd_{name}", freq, spectra, gains, slews, [swing(record, f"v({node})") for node in stages])
        total += psd.pop(f"pfd_{name}")
    psd["pfd"] = total
    return psd, cpu


def doubler_and_driver(corner, levels):
    """Differential noise current (A^2/Hz) into the doubler's held tank at 10 GHz, and the
    output driver's differential noise voltage (V^2/Hz) at 10 GHz at its balanced point."""
    cpu = 0.0
    tank = levels["dtank_p"]
    body = [*benchparts.bias_block()[:1], "rcp ib_cp 0 30k", *bias_loads(("ib_dbl",)),
            f"vtail tail 0 dc {levels['tail']:.6f}", "xdbl vddh 0 ib_dbl tail dtank_p dtank_n doubler",
            f"vsp dtank_p 0 dc {tank:.6f} ac 1", f"vsn dtank_n 0 dc {tank:.6f}",
            "hsp sense_p 0 vsp 0.5", "hsn sense sense_p vsn -0.5"]
    freq, spectra, _, seconds = run_edge(corner, "doubler_noise", body, ["v(sense)"], "vsp")
    density = spectra[0]
    cpu += seconds
    dbl_white = density_at(freq, density, F_OUT)

    body = [*benchparts.bias_block()[:1], "rcp ib_cp 0 30k", *bias_loads(("ib_drv",)),
            f"vip dtank_p 0 dc {tank:.6f} ac 0.5", f"vin dtank_n 0 dc {tank:.6f} ac 0.5 180",
            "xdrv vddh 0 ib_drv dtank_p dtank_n out_p out_n outdrv",
            "rload out_p out_n 100", "cpad_p out_p 0 100f", "cpad_n out_n 0 100f"]
    freq, spectra, _, seconds = run_edge(corner, "outdrv_noise", body, ["v(out_p,out_n)"], "vip")
    density = spectra[0]
    cpu += seconds
    drv_white = density_at(freq, density, F_OUT)
    log(f"doubler tank {math.sqrt(dbl_white) * 1e12:.2f} pA/rtHz, outdrv "
        f"{math.sqrt(drv_white) * 1e9:.2f} nV/rtHz at 10 GHz")
    return dbl_white, drv_white, cpu


# Figure

def write_curves(path, freq, curves, total):
    """Phase noise (1/Hz at the 10 GHz output) by source, one offset a line."""
    names = ["total", *curves]
    rows = [" ".join(["frequency", *names])]
    for index, offset in enumerate(freq):
        values = [total[index], *(curves[name][index] for name in curves)]
        rows.append(" ".join(f"{value:.6e}" for value in [offset, *values]))
    Path(path).write_text("\n".join(rows) + "\n")


def read_curves(path):
    table = benchparts.read_table(path, "frequency", ["total", *SOURCES])
    return {"freq": table["frequency"], "total": table["total"],
            "curves": {name: table[name] for name in SOURCES}}


def plot_noise(spectra, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = spectra["freq"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name in SOURCES:
        axes.semilogx(freq, 10 * np.log10(np.maximum(spectra["curves"][name], 1e-30)), label=name, lw=1)
    axes.semilogx(freq, 10 * np.log10(spectra["total"]), color="black", lw=2, label="total")
    axes.axvspan(BAND[0], BAND[1], color="0.93", zorder=0)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-200, -60)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 10 GHz (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Hand runs against a blocks run folder

def corner_from_folder(folder, run_dir):
    """Set the signoff variables from a blocks run folder's header and netlist."""
    folder = Path(folder)
    header = folder / "header.spice"
    try:
        text = header.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {header}: {error.strerror}") from None
    found = {}
    for key, pattern in (("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"), ("vddh", r"^\.param\s+vddh\s*=\s*(\S+)"),
                         ("temp", r"^\.temp\s+(\S+)"), ("name", r"^\*\s*(\w+)")):
        match = re.search(pattern, text, re.M)
        if not match:
            raise BenchError(f"{header}: no {key}")
        found[key] = match.group(1)
    os.environ.update({"SIGNOFF_CORNER": found["name"], "SIGNOFF_DIR": str(run_dir),
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_VDD": found["vdd"], "SIGNOFF_VDDH": found["vddh"],
                       "SIGNOFF_TEMP": found["temp"]})
    return Corner()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget against a blocks run folder")
    parser.add_argument("folder", help="blocks run folder with header.spice, cells.spice and params.txt")
    parser.add_argument("--band", type=int)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--out", help="folder for the budget's decks and records")
    parser.add_argument("--plot", help="PNG of phase noise by source")
    parser.add_argument("--replot", action="store_true",
                        help="plot the folder's phase_noise.txt from an earlier budget, without simulating")
    args = parser.parse_args(argv)

    # replot an earlier run
    if args.replot:
        if not args.plot:
            raise BenchError("--replot needs --plot")
        folder = Path(args.folder)
        header = folder.parent / "header.spice"
        name = header.read_text().splitlines()[0].lstrip("* ").strip() if header.is_file() else folder.name
        plot_noise(read_curves(folder / "phase_noise.txt"), args.plot,
                   f"Phase noise by source at 10 GHz, corner {name} (estimate)")
        return 0
    if args.band is None or args.trim is None or args.out is None:
        raise BenchError("a budget run needs --band, --trim and --out")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    corner = corner_from_folder(args.folder, out)
    try:
        params = pllmodel.read_params(Path(args.folder) / "params.txt")
    except pllmodel.ModelError as error:
        raise BenchError(str(error)) from None
    figures, shares, spectra = budget(corner, params, args.band, args.trim, out)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in SOURCES:
        print(f"jitter_{name}_fs = {shares[name] * 1e15:.1f}")
    if args.plot:
        plot_noise(spectra, args.plot, f"Phase noise by source, corner {corner.name}, "
                   f"band {args.band}, trim {args.trim} (estimate)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"jitter: error: {error}", file=sys.stderr)
        sys.exit(1)
