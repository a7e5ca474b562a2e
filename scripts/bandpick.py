#!/usr/bin/env python3
# Loop band at the middle force level

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402
from benchparts import KICK, MAX_STEP, bias_block, control, supplies, wire_load  # noqa: E402
from benchparts import tank_frequency as record_frequency  # noqa: E402
from spicerun import (BenchError, Corner, check_record, code_sources, preamble,  # noqa: E402
                      run_ngspice, write_spiceinit)

TARGET = 5.0e9
BANDS = 16
RUN_NS = 1.2
CPU_LIMIT = 120
PAD = "100f"

# Nets of the oscillator chain that carry a wire load in the top level
CHAIN_NETS = ("tank_p", "tank_n", "tail", "dtank_p", "dtank_n", "buf_p", "buf_n", "div_p",
              "div_n", "div_ck", "vctrl", "ib_vco", "ib_buf", "ib_div", "ib_cnv", "ib_dbl",
              "ib_drv")
UNUSED_BIAS = ("ib_cp",)
TANK = ["v(tank_p)", "v(tank_n)"]


def log(text):
    print(f"bandpick: {text}", file=sys.stderr, flush=True)


# Oscillator chain as in the top level

def chain(corner, band, dbl_code=None, dbl_control="vctrl", tail_extra=0.0):
    """Netlist lines of the oscillator with its divider, doubler and driver as pll_top wires
    them, with the bias block, the top level's wire loads and outdrv's 100 ohm and pads.

    vctrl sits behind the loop filter. The caller presets it with .ic lines from
    filter_preset. The doubler bank takes dbl_code (the band by default) and its control
    from dbl_control.
    """
    dbl_code = band if dbl_code is None else dbl_code
    lines = [*supplies(), *bias_block()[:1],
             *(f"r{name} {name} 0 7k" for name in UNUSED_BIAS),
             "xlpf vctrl 0 lpf",
             "xvco vddh 0 ib_vco tank_p tank_n tail vco_core",
             "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xbuf vddh 0 ib_buf tank_p tank_n buf_p buf_n vco_buf",
             "xdiv2 vddh 0 ib_div buf_p buf_n div_p div_n div2",
             "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos",
             "xdbl vddh 0 ib_dbl tail dtank_p dtank_n doubler",
             f"xdbank dtank_p dtank_n {dbl_control} d0 d1 d2 d3 vdd 0 dbl_bank",
             "xdrv vddh 0 ib_drv dtank_p dtank_n out_p out_n outdrv",
             "rload out_p out_n 100", f"cpad_p out_p 0 {PAD}", f"cpad_n out_n 0 {PAD}",
             *code_sources(corner, "b", band), *code_sources(corner, "d", dbl_code)]
    lines += [f"cw_{net} {net} 0 {wire_load(net):.4e}" for net in CHAIN_NETS]
    if tail_extra:
        lines.append(f"cx_tail tail 0 {tail_extra:.4e}")
    return lines


def filter_preset(vctrl):
    return f".ic v(vctrl)={vctrl:.6f} v(xlpf.mid)={vctrl:.6f}"


def free_deck(corner, band, vctrl, stop_ns=RUN_NS):
    name = f"pick_band{band}"
    lines = [preamble(corner, f"free run of band {band} at {vctrl:.4f} V"),
             *chain(corner, band), filter_preset(vctrl),
             f"ikick tank_n tank_p {KICK}",
             *control([f"tran 1p {stop_ns * 1e-9:.4e} 0 {MAX_STEP}",
                       f"wrdata {name}.txt {' '.join(TANK)}"])]
    return name, "\n".join(lines)


# Frequency of a record

def tank_frequency(path, stop):
    """Mean tank frequency of a free run, counted as the blocks bench's band sweep counts it."""
    try:
        record = loopmeas.read_wrdata(path, TANK)
    except loopmeas.MeasureError as error:
        raise BenchError(f"band pick: {error}") from None
    check_record(record, stop, Path(path).name)
    try:
        return record_frequency(record, Path(path).name)
    except BenchError as error:
        raise BenchError(f"band pick: {error}") from None


# Search

def nearer(low_code, high_code, freqs, target=TARGET):
    """The nearer of two measured bands to the target. A tie keeps the lower code."""
    for code in (low_code, high_code):
        if code not in freqs:
            raise BenchError(f"band pick: band {code} was not measured")
    if abs(freqs[high_code] - target) < abs(freqs[low_code] - target):
        return high_code
    return low_code


def check_order(freqs):
    """Fail unless a higher code runs at a lower frequency in every measured pair."""
    codes = sorted(freqs)
    for lower, higher in zip(codes, codes[1:]):
        if not freqs[higher] < freqs[lower]:
            raise BenchError(f"band pick: band {higher} runs at {freqs[higher] / 1e9:.4f} GHz, "
                             f"not below band {lower} at {freqs[lower] / 1e9:.4f} GHz")


def search(measure, target=TARGET, bands=BANDS):
    """Band nearest the target by bisection, with measure(band) -> Hz falling with the code.

    Returns the band and the dict of measured frequencies. The bisection ends on two
    neighbouring codes that straddle the target, both measured, unless the target lies
    beyond the first or the last band.
    """
    freqs = {}
    low, high = -1, bands
    while high - low > 1:
        middle = (low + high) // 2
        freqs[middle] = measure(middle)
        check_order(freqs)
        if freqs[middle] >= target:
            low = middle
        else:
            high = middle
    if low < 0:
        return high, freqs
    if high >= bands:
        return low, freqs
    return nearer(low, high, freqs, target), freqs


def pick_band(corner, target=TARGET):
    """Band of the loop's rule at the corner and its frequency at vctrl = vdd/2, in Hz."""
    write_spiceinit(corner.dir)
    vctrl = corner.vdd / 2
    cpu = []

    def measure(band):
        name, text = free_deck(corner, band, vctrl)
        _, seconds = run_ngspice(corner, name, text, cpu_limit=CPU_LIMIT)
        cpu.append(seconds)
        freq = tank_frequency(Path(corner.dir) / f"{name}.txt", RUN_NS * 1e-9)
        log(f"band {band:2d} runs at {freq / 1e9:.4f} GHz")
        return freq

    band, freqs = search(measure, target)
    log(f"corner {corner.name}: band {band} at {freqs[band] / 1e9:.4f} GHz, "
        f"{len(freqs)} runs, {sum(cpu):.1f} s CPU")
    return band, freqs[band]


# Command line

class RunCorner:
    """A corner taken from a finished signoff run's folder, which holds header.spice and
    cells.spice, with a fresh folder for the band pick's own runs."""

    def __init__(self, folder, out):
        folder = Path(folder).resolve()
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing input {path}")
        text = self.header.read_text()
        first = text.splitlines()[0] if text else ""
        if not first.startswith("* "):
            raise BenchError(f"{self.header}: first line '{first}' names no corner")
        self.name = first[2:].strip()
        self.vdd = header_param(text, "vdd", self.header)
        self.vddh = header_param(text, "vddh", self.header)
        self.dir = Path(out).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)


def header_param(text, name, path):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines set {name}, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} is '{found[0]}', not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Band of the loop's rule at a corner. "
                                     "Without arguments it takes the corner from signoff's "
                                     "environment.")
    parser.add_argument("run", nargs="?", help="folder of a finished signoff run, holding "
                        "header.spice and cells.spice with every oscillator cell")
    parser.add_argument("--out", help="folder for the band pick's runs (with run)")
    args = parser.parse_args(argv)
    if args.run:
        if not args.out:
            parser.error("--out is needed with a run folder")
        corner = RunCorner(args.run, args.out)
    else:
        corner = Corner()
    band, freq = pick_band(corner)
    print(f"band = {band}")
    print(f"f_mid_ghz = {freq / 1e9:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bandpick: error: {error}", file=sys.stderr)
        sys.exit(1)
