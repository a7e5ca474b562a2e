#!/usr/bin/env python3
# Closed-loop measurements

import argparse
import sys

import numpy as np

PS = 1e-12
NS = 1e-9
LAST_CYCLES = 10
STEP_CYCLES = (3, 7)

# Vectors of the closed-loop record, in the order the deck writes them. A node may be
# named ref_ck or v(ref_ck), and a source current i(vvdd) or vvdd#branch.
COLUMNS = ("ref_ck", "fb_ck", "vctrl", "out_p", "out_n",
           "i(vvdd)", "i(vvddh)", "vdd", "vddh")

NAMES = {"ref": "ref_ck", "fb": "fb_ck", "vctrl": "vctrl", "out_p": "out_p",
         "out_n": "out_n", "i_vdd": "i(vvdd)", "i_vddh": "i(vvddh)"}


class MeasureError(Exception):
    pass


def column_key(name):
    key = name.strip().lower()
    if key.endswith("#branch"):
        key = f"i({key[:-len('#branch')]})"
    if key.startswith("v(") and key.endswith(")") and "," not in key:
        key = key[2:-1]
    return key


def read_wrdata(path, columns=COLUMNS):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first line names the columns, time first and then one vector a column, and every
    further line holds one time point. Returns a dict of float arrays keyed by "time" and by
    the names in columns, as given.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # find the header
    numbered = [(index + 1, line) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header_line, header = numbered[0][0], numbered[0][1].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path}:{header_line}: no header line; "
                           "set wr_vecnames before wrdata")
    keys = [column_key(name) for name in header]
    if keys[0] != "time":
        raise MeasureError(f"{path}:{header_line}: first column is {header[0]}, not time")
    if keys.count("time") > 1:
        raise MeasureError(f"{path}:{header_line}: several time columns; "
                           "set wr_singlescale before wrdata")

    # locate the requested columns
    wanted = {}
    for name in columns:
        key = column_key(name)
        if key not in keys:
            raise MeasureError(f"{path}: no column {name} (the header names "
                               f"{', '.join(header)})")
        wanted[name] = keys.index(key)

    # convert the data lines, and find the first bad one if numpy refuses them
    body = numbered[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data lines, at least 2 needed")
    try:
        data = np.loadtxt([line for _, line in body], ndmin=2)
        if data.shape[1] != len(header):
            raise ValueError
    except ValueError:
        _raise_bad_line(path, body, len(header))
        raise MeasureError(f"{path}: the data lines do not form a table") from None
    if not np.all(np.isfinite(data)):
        number = body[int(np.flatnonzero(~np.isfinite(data).all(axis=1))[0])][0]
        raise MeasureError(f"{path}:{number}: value is not finite")
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{body[backwards[0] + 1][0]}: time goes backwards; "
                           "write one analysis a file")

    table = {"time": time}
    for name, index in wanted.items():
        table[name] = data[:, index]
    return table


def _raise_bad_line(path, body, width):
    for number, line in body:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header "
                               f"names {width} columns")
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{path}:{number}: non-numeric value '{field}'")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def rising_edges(time, value, threshold, hysteresis=None):
    """Times at which value rises through threshold, interpolated linearly between samples.

    A rise counts once value has been at or below threshold - hysteresis and then reaches
    threshold + hysteresis. Within that rise the last upward crossing of threshold is taken,
    so ringing around the threshold yields one edge. The default hysteresis is 5% of the
    signal's peak-to-peak.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of one length")
    if hysteresis is None:
        hysteresis = 0.05 * float(np.ptp(value)) if value.size else 0.0
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")

    # classify samples as low, high or in the band between
    state = np.zeros(value.size, dtype=np.int8)
    state[value <= threshold - hysteresis] = -1
    state[value >= threshold + hysteresis] = 1
    definite = np.flatnonzero(state)
    levels = state[definite]
    rises = np.flatnonzero((levels[:-1] == -1) & (levels[1:] == 1))

    # interpolate the last threshold crossing of each rise
    edges = np.empty(rises.size)
    for slot, rise in enumerate(rises):
        start, stop = definite[rise], definite[rise + 1]
        below = value[start:stop + 1] < threshold
        index = start + np.flatnonzero(below[:-1] & ~below[1:])[-1]
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges[slot] = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    return edges


def frequency(time, value, threshold, start=None, stop=None, hysteresis=None):
    """Mean frequency of value from its rising crossings of threshold between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if hysteresis is None:
        hysteresis = 0.05 * float(np.ptp(value[inside])) if inside.any() else 0.0
    edges = rising_edges(time, value, threshold, hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {threshold:g} between "
                           f"{start / NS:.3f} and {stop / NS:.3f} ns, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def common_edge(first, second, time):
    """The same feedback edge in two runs that start alike: the last edge of the first run
    at or before time, and the edge of equal count in the second."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    index = int(np.searchsorted(first, time, side="right")) - 1
    if index < 1 or index >= second.size:
        raise MeasureError(f"no common edge before {time / NS:.3f} ns "
                           f"({first.size} and {second.size} edges)")
    period = float(np.median(np.diff(first[:index + 1])))
    if abs(second[index] - first[index]) >= period / 2:
        raise MeasureError(f"edge {index} lies at {first[index] / NS:.4f} and "
                           f"{second[index] / NS:.4f} ns, so the runs do not pair up")
    return first[index], second[index]


def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop, for nonuniform time steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start / NS:.3f} to {stop / NS:.3f} ns lies outside "
                           f"the record ({time[0] / NS:.3f} to {time[-1] / NS:.3f} ns)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def phase_errors(ref_edges, fb_edges, start=None, stop=None):
    """Phase error at each ref_ck edge: the nearest fb_ck edge minus it, in ps.

    Positive when fb_ck lags. An edge whose nearest fb_ck edge is half a reference period or
    more away gets NaN. A reference edge so near start or stop that a nearer fb_ck edge could
    lie outside the record is dropped. Returns the kept reference edge times (s) and their
    errors (ps).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError(f"{ref_edges.size} ref_ck rising edges, at least 2 needed")
    period = float(np.median(np.diff(ref_edges)))
    start = -np.inf if start is None else start
    stop = np.inf if stop is None else stop
    margin = np.minimum(ref_edges - start, stop - ref_edges)

    # nearest fb_ck edge on either side
    nearest = np.full(ref_edges.size, np.inf)
    if fb_edges.size:
        after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
        before = np.clip(after - 1, 0, fb_edges.size - 1)
        late = fb_edges[after] - ref_edges
        early = fb_edges[before] - ref_edges
        nearest = np.where(np.abs(early) < np.abs(late), early, late)

    # keep what the record can decide
    found = (np.abs(nearest) < period / 2) & (np.abs(nearest) <= margin)
    missing = ~found & (margin >= period / 2)
    keep = found | missing
    errors = np.where(found, nearest / PS, np.nan)
    return ref_edges[keep], errors[keep]


def cycle_errors(table, ref, fb, vdd):
    """Phase error of each reference cycle of a record, from the ref and fb columns, with the
    edges taken at vdd/2 with 10% hysteresis. Returns the reference edge times (s) and the
    errors (ps), as phase_errors does."""
    time = table["time"]
    level = vdd / 2
    ref_edges = rising_edges(time, table[ref], level, 0.1 * level)
    fb_edges = rising_edges(time, table[fb], level, 0.1 * level)
    return phase_errors(ref_edges, fb_edges, time[0], time[-1])


def lock_error_ps(errors, cycles=LAST_CYCLES):
    """Largest |phase error| over the last cycles compared cycles, in ps."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} compared reference cycles, {cycles} needed")
    last = errors[-cycles:]
    if np.isnan(last).any():
        raise MeasureError(f"fb_ck has no edge within half a reference period in "
                           f"{int(np.isnan(last).sum())} of the last {cycles} cycles")
    return float(np.max(np.abs(last)))


def last_window(ref_edges, cycles=LAST_CYCLES):
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"{ref_edges.size} ref_ck rising edges, {cycles + 1} needed "
                           f"for {cycles} cycles")
    return ref_edges[-cycles - 1], ref_edges[-1]


def out_ratio(time, out_p, out_n, ref_edges, cycles=LAST_CYCLES):
    """Mean output frequency over the last cycles reference cycles, over the reference
    frequency in the same window. The output is timed by rising zero crossings of
    out_p - out_n."""
    start, stop = last_window(ref_edges, cycles)
    reference = cycles / (stop - start)
    differential = np.asarray(out_p, dtype=float) - np.asarray(out_n, dtype=float)
    try:
        output = frequency(time, differential, 0.0, start, stop)
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from None
    return output / reference


def correction(ref_times, errors, time, vctrl, t_step, kvco_sign, min_move=1e-4,
               baseline=None, equilibrium=0.0):
    """Whether the loop corrects the phase step that starts at t_step. Returns (flag, note).

    The step and its correction are taken from equilibrium, the loop's static phase error (ps).
    The first compared cycle is the first reference edge after t_step with a valid error.
    vctrl must move by at least min_move (V) across that cycle in the direction that removes
    the step: up for an fb_ck lagging its equilibrium when Kvco is positive. The move is the mean of vctrl
    from an eighth to a quarter period after the cycle's last edge, less its mean from a
    quarter to an eighth period before its first edge, so that the tank ripple on vctrl
    averages out. baseline, a (time, vctrl) pair, is what vctrl does without the loop (a free
    run from the same preset), and its mean over each window is taken off first. The largest
    distance from equilibrium over cycles 3 to 6 after the first must also be smaller than its
    own.
    """
    if kvco_sign not in (1, -1):
        raise ValueError("kvco_sign must be 1 or -1")
    ref_times = np.asarray(ref_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)

    # first valid compared cycle after the step
    after = np.flatnonzero((ref_times >= t_step) & ~np.isnan(errors))
    if after.size == 0:
        raise MeasureError(f"no compared reference cycle after {t_step / NS:.3f} ns")
    first = after[0]
    last = first + STEP_CYCLES[1]
    if last > errors.size:
        raise MeasureError(f"{errors.size - first} compared cycles after the step, "
                           f"{STEP_CYCLES[1]} needed")
    later = errors[first + STEP_CYCLES[0]:last]
    if np.isnan(later).any():
        raise MeasureError("fb_ck has no edge within half a reference period in cycles "
                           f"{STEP_CYCLES[0]} to {STEP_CYCLES[1] - 1} after the step")
    initial = errors[first] - equilibrium
    if initial == 0:
        return 0, "no step from equilibrium at the first cycle after the step"

    # direction of vctrl across the first cycle
    period = float(np.median(np.diff(ref_times)))
    ref_edge = ref_times[first]
    fb_edge = ref_edge + errors[first] * PS
    earliest, latest = min(ref_edge, fb_edge), max(ref_edge, fb_edge)
    windows = ((max(earliest - period / 4, time[0]), earliest - period / 8),
               (latest + period / 8, min(latest + period / 4, time[-1])))
    means = [window_mean(time, vctrl, *window) for window in windows]
    if baseline is not None:
        try:
            means = [mean - window_mean(*baseline, *window)
                     for mean, window in zip(means, windows)]
        except MeasureError as error:
            raise MeasureError(f"vctrl baseline: {error}") from None
    move = means[1] - means[0]
    wanted = np.sign(initial) * kvco_sign
    right_way = move * wanted >= min_move

    # step shrinking a few cycles on
    worst = float(np.max(np.abs(later - equilibrium)))
    shrinks = worst < abs(initial)

    note = (f"error {errors[first]:+.1f} ps at {ref_edge / NS:.3f} ns, {initial:+.1f} ps from "
            f"equilibrium at {equilibrium:+.1f} ps, vctrl moved {move * 1e3:+.3f} mV "
            f"({'right' if right_way else 'wrong or too little'}), largest distance from "
            f"equilibrium in cycles {STEP_CYCLES[0]} to {STEP_CYCLES[1] - 1} {worst:.1f} ps")
    return int(right_way and shrinks), note


def power_mw(time, rails, start, stop):
    """Mean power from the supplies between start and stop, in mW.

    rails holds (voltage, current) pairs, with the current as ngspice reports it for the
    source: positive from the + node through the source, so negative while the source
    delivers power. The sign is flipped here so that delivered power counts positive.
    """
    total = np.zeros(np.asarray(time).size)
    for voltage, current in rails:
        total = total - np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    mean = window_mean(time, total, start, stop)
    if mean <= 0:
        raise MeasureError(f"the supplies absorb {-mean * 1e3:.3f} mW; the currents must be "
                           "ngspice source currents, negative while delivering")
    return mean * 1e3


def model_error_pct(reference, model, share=0.25):
    """Largest difference between two per-cycle phase-error responses, in percent of the
    reference's error in the same cycle.

    Only the cycles where |reference| exceeds share of its peak count, so that a cycle
    passing through zero cannot dominate. Both responses start at the same reference edge.
    """
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.ndim != 1 or reference.size < 2:
        raise MeasureError(f"{reference.size} reference cycles to compare, at least 2 needed")
    if model.size < reference.size:
        raise MeasureError(f"the model gives {model.size} cycles, {reference.size} needed")
    model = model[:reference.size]
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(model)):
        raise MeasureError("a compared phase error is not finite")
    peak = float(np.max(np.abs(reference)))
    if peak == 0:
        raise MeasureError("the reference response has no phase error to compare")

    # compare the cycles above the floor
    counted = np.abs(reference) > share * peak
    difference = np.abs(model[counted] - reference[counted]) / np.abs(reference[counted])
    return float(np.max(difference)) * 100


def loop_measure(table, vdd, vddh, t_step, kvco_sign, names=None, baseline=None,
                 equilibrium=0.0):
    """Every loop figure from one closed-loop record.

    vdd and vddh are the rail voltages, as numbers or as arrays over the record. baseline is
    vctrl without the loop and equilibrium the loop's static phase error (ps), as correction
    takes them. Returns the figures, the failures (figure name to message) and the per-cycle
    details.
    """
    names = dict(NAMES, **(names or {}))
    time = table["time"]
    level = float(np.mean(vdd)) / 2
    hysteresis = 0.1 * level
    ref_edges = rising_edges(time, table[names["ref"]], level, hysteresis)
    fb_edges = rising_edges(time, table[names["fb"]], level, hysteresis)
    vctrl = table[names["vctrl"]]
    ref_times, errors = phase_errors(ref_edges, fb_edges, time[0], time[-1])
    cycles = {"ref_ns": ref_times / NS, "error_ps": errors,
              "vctrl_v": np.interp(ref_times, time, vctrl)}

    figures = {}
    failures = {}

    def attempt(name, compute):
        try:
            figures[name] = compute()
        except MeasureError as error:
            failures[name] = str(error)

    attempt("lock_error_ps", lambda: lock_error_ps(errors))
    attempt("out_ratio", lambda: out_ratio(time, table[names["out_p"]],
                                           table[names["out_n"]], ref_edges))
    notes = []

    def judge():
        flag, note = correction(ref_times, errors, time, vctrl, t_step, kvco_sign,
                                baseline=baseline, equilibrium=equilibrium)
        notes.append(note)
        return flag

    attempt("correction", judge)
    attempt("power_mw", lambda: power_mw(
        time, [(vdd, table[names["i_vdd"]]), (vddh, table[names["i_vddh"]])],
        *last_window(ref_edges)))
    cycles["correction_note"] = notes[0] if notes else ""
    return figures, failures, cycles


def loop_figures(table, vdd, vddh, t_step, kvco_sign, names=None, baseline=None):
    """lock_error_ps, out_ratio, correction and power_mw, or MeasureError on any failure."""
    figures, failures, _ = loop_measure(table, vdd, vddh, t_step, kvco_sign, names, baseline)
    if failures:
        raise MeasureError("; ".join(f"{name}: {text}" for name, text in failures.items()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Loop figures from an ngspice wrdata record of the closed-loop deck.")
    parser.add_argument("file", help="wrdata table (wr_singlescale, wr_vecnames) with columns "
                        + " ".join(("time",) + COLUMNS))
    parser.add_argument("--kvco-sign", type=int, choices=(1, -1), default=1,
                        help="sign of the oscillator gain against vctrl")
    parser.add_argument("--tstep", type=float, default=0.0,
                        help="time of the phase step, in ns")
    args = parser.parse_args(argv)

    try:
        table = read_wrdata(args.file)
        figures, failures, cycles = loop_measure(table, table["vdd"], table["vddh"],
                                                 args.tstep * NS, args.kvco_sign)
    except MeasureError as error:
        print(f"loopmeas: error: {error}", file=sys.stderr)
        return 2

    # report each compared cycle
    print(f"loopmeas: {args.file}, {table['time'].size} points, "
          f"{cycles['ref_ns'].size} compared cycles", file=sys.stderr)
    print(f"{'cycle':>5} {'ref_ns':>10} {'error_ps':>9} {'vctrl_v':>8}", file=sys.stderr)
    for index, (ref, error, vctrl) in enumerate(zip(cycles["ref_ns"], cycles["error_ps"],
                                                    cycles["vctrl_v"])):
        print(f"{index:5d} {ref:10.4f} {error:9.2f} {vctrl:8.4f}", file=sys.stderr)
    if cycles["correction_note"]:
        print(f"loopmeas: correction: {cycles['correction_note']}", file=sys.stderr)

    # print the figures, and an error in place of any that failed
    for name in ("lock_error_ps", "out_ratio", "correction", "power_mw"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", flush=True)
        else:
            print(f"loopmeas: error: {name}: {failures[name]}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
