#!/usr/bin/env python3
# Closed-loop bench on transistors

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 156.25e6
T_REF = 1.0 / F_REF
F_VCO = 32 * F_REF
STEP = 100e-12
SETTLE_CYCLES = 50
TRANSISTOR_CYCLES = 20
SETTLE_STEP = "10p"
TRIM = 5
MAX_STEP = "2p"
FREE_NS = 26.0
SETTLE_NS = 8.0
BAND_NS = 4.0
KVCO_SIGN = 1
# A held .ic above vddh stalls the fast corner, so the tanks start from a current kick.
KICK = "pulse(0 4m 10p 20p 20p 100p 1)"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class BenchError(Exception):
    pass


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def need(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through "
                         "'signoff sim signoff/pll.toml loop --corner tt'")
    return value


def number(name):
    text = need(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is '{text}', not a number") from None


class Corner:
    def __init__(self):
        self.name = need("SIGNOFF_CORNER")
        self.dir = Path(need("SIGNOFF_DIR"))
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.vdd = number("SIGNOFF_VDD")
        self.vddh = number("SIGNOFF_VDDH")
        for path in (self.header, self.netlist, ROOT / "blocks" / "pll_top.spice"):
            if not path.is_file():
                raise BenchError(f"missing input {path}")
        self.dir.mkdir(parents=True, exist_ok=True)


def write_spiceinit(run_dir):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for model in OSDI:
        path = kit / f"{model}.osdi"
        if not path.is_file():
            raise BenchError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(corner, name, text):
    deck = corner.dir / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.dir,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = proc.stdout + proc.stderr
    (corner.dir / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(Error|ERROR|.*[Tt]imestep too small|.*fatal)", line)]
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {proc.returncode}"
        raise BenchError(f"{name}: ngspice failed ({first}); see {corner.dir / (name + '.log')}")
    log(f"{name}: {cpu:.1f} s CPU")
    return output, cpu


def bits(code, width=4):
    return [(code >> index) & 1 for index in range(width)]


def preamble(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".option method=trap",
        "* TSPC stack nodes have no DC path, so the cold operating point needs a shunt",
        ".option rshunt=1e12",
        "",
    ])


def code_sources(corner, prefix, code):
    return [f"v{prefix}{index} {prefix}{index} 0 {corner.vdd * bit:g}"
            for index, bit in enumerate(bits(code))]


# Tuning of every band on the oscillator and its loads alone

def band_sweep(corner, vctrl):
    lines = [preamble(corner, "band sweep"),
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}", "ven en 0 {vdd}",
             f"vvctrl vctrl 0 {vctrl:g}",
             "xbias vdd vddh 0 en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias",
             "rcp ib_cp 0 30k",
             "xvco vddh 0 ib_vco tank_p tank_n tail vco_core",
             "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xbuf vddh 0 ib_buf tank_p tank_n buf_p buf_n vco_buf",
             "xdiv2 vddh 0 ib_div buf_p buf_n div_p div_n div2",
             "xcnv vddh vdd 0 ib_cnv div_p div_n div_ck cml2cmos",
             "xdbl vddh 0 ib_dbl tail dtank_p dtank_n doubler",
             "xdbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             "xdrv vddh 0 ib_drv dtank_p dtank_n out_p out_n outdrv",
             "rload out_p out_n 100",
             "rdiv16 div_ck 0 1meg",
             *code_sources(corner, "b", 0), *code_sources(corner, "d", 0),
             f"ikick tank_n tank_p {KICK}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for band in range(16):
        for index, bit in enumerate(bits(band)):
            lines.append(f"alter vb{index} dc = {corner.vdd * bit:g}")
            lines.append(f"alter vd{index} dc = {corner.vdd * bit:g}")
        lines += [f"tran 1p {BAND_NS:g}n 0 {MAX_STEP}",
                  f"wrdata band{band}.txt v(tank_p) v(tank_n)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    _, cpu = run_ngspice(corner, "band_sweep", "\n".join(lines))
    freqs = []
    for band in range(16):
        table = loopmeas.read_wrdata(corner.dir / f"band{band}.txt", ["v(tank_p)", "v(tank_n)"])
        freqs.append(loopmeas.frequency(table["time"], table["v(tank_p)"] - table["v(tank_n)"],
                                        0.0, start=1.0e-9))
    return freqs, cpu


# Whole deck, loop open or closed

def pfd_enable(corner, at):
    return f"vpfd pfd_en 0 pwl(0 0 {at:.6e} 0 {at + 50e-12:.6e} {corner.vdd:g})"


def top_deck(corner, title, band, vctrl, tstop, ref_delay, pfd_on_at, save_all):
    pfd_en = "vpfd pfd_en 0 0" if pfd_on_at is None else pfd_enable(corner, pfd_on_at)
    vectors = ["v(xtop.ref_ck)", "v(fb_ck)", "v(vctrl)", "v(xtop.tank_p)", "v(xtop.tank_n)"]
    if save_all:
        vectors += ["v(out_p)", "v(out_n)", "i(vvdd)", "i(vvddh)"]
    lines = [preamble(corner, title),
             f".include {ROOT / 'blocks' / 'pll_top.spice'}",
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             f"vref ref_src 0 sin({corner.vdd / 2:g} 0.4 {F_REF:g} {ref_delay:.6e})",
             "rref ref_src ref_in 50",
             "xtop vdd vddh 0 ref_in out_p out_n b0 b1 b2 b3 d0 d1 d2 d3 t0 t1 t2 t3 frc0 frc1",
             "+ pfd_en bias_en logic_ck fb_ck vctrl pll_top",
             "rload out_p out_n 100",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             *code_sources(corner, "t", TRIM),
             "vfrc0 frc0 0 0", "vfrc1 frc1 0 0", "vbias bias_en 0 {vdd}",
             pfd_en,
             f"ikick xtop.tank_n xtop.tank_p {KICK}",
             f".ic v(vctrl)={vctrl:.6f} v(xtop.xlpf.mid)={vctrl:.6f}",
             f".save {' '.join(vectors)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {tstop:.6e} 0 {MAX_STEP}",
             f"wrdata {title.replace(' ', '_')}.txt {' '.join(vectors)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines), vectors


def free_run(corner, name, band, vctrl):
    text, vectors = top_deck(corner, name, band, vctrl, FREE_NS * 1e-9, 0.0, None, False)
    _, cpu = run_ngspice(corner, name.replace(" ", "_"), text)
    table = loopmeas.read_wrdata(corner.dir / f"{name.replace(' ', '_')}.txt", vectors)
    time = table["time"]
    tank = table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"]
    freq = loopmeas.frequency(time, tank, 0.0, start=SETTLE_NS * 1e-9)
    fb = loopmeas.rising_edges(time, table["v(fb_ck)"], corner.vdd / 2)
    ref = loopmeas.rising_edges(time, table["v(xtop.ref_ck)"], corner.vdd / 2)
    return freq, fb, ref, cpu


# Settling run: pump side on transistors, oscillator and dividers fitted

def bank_load(corner, band, vctrl):
    lines = [preamble(corner, "bank load"),
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             "xbank vddh vddh vctrl b0 b1 b2 b3 vdd 0 vco_bank",
             "xdbank vddh vddh vctrl d0 d1 d2 d3 vdd 0 dbl_bank",
             f"vctl vctrl 0 dc {vctrl:.6f} ac 1",
             *code_sources(corner, "b", band), *code_sources(corner, "d", band),
             ".control", "set noaskquit", "ac lin 1 100meg 100meg",
             "let load = imag(-i(vctl)) / (2 * pi * 100e6)",
             'echo "bank_load_f = $&load"', "quit", ".endc", ".end", ""]
    output, cpu = run_ngspice(corner, "bank_load", "\n".join(lines))
    found = re.search(r"^bank_load_f = (\S+)", output, re.M)
    if not found:
        raise BenchError("bank_load: no bank_load_f line in the ngspice output")
    try:
        load = float(found.group(1))
    except ValueError:
        raise BenchError(f"bank_load: '{found.group(1)}' is not a number") from None
    if not 0 < load < 10e-12:
        raise BenchError(f"bank_load: {load:g} F on vctrl is not a plausible bank load")
    return load, cpu


def settling_deck(corner, load, fit, ref_delay, pfd_on, t_fb, tstop):
    f_fit, kvco, v_fit = fit
    theta = (F_REF * t_fb) % 1.0
    lines = [preamble(corner, "settling run"),
             "vvdd vdd 0 {vdd}", "vvddh vddh 0 {vddh}",
             f"vref ref_src 0 sin({corner.vdd / 2:g} 0.4 {F_REF:g} {ref_delay:.6e})",
             "rref ref_src ref_in 50",
             "xrefbuf vdd 0 ref_in ref_ck logic_ck refbuf",
             "xbias vdd vddh 0 bias_en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias",
             *(f"r{name} {name} 0 7k" for name in
               ("ib_vco", "ib_buf", "ib_div", "ib_cnv", "ib_dbl", "ib_drv")),
             "xpfd vdd 0 ref_ck fb_ck pfd_en up upb dn dnb pfd",
             "xcp vdd 0 ib_cp up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl cp",
             "xlpf vctrl 0 lpf",
             f"cbanks vctrl 0 {load:.6e}",
             "cw_vctrl vctrl 0 32f", "cw_fb_ck fb_ck 0 11f", "cw_ref_ck ref_ck 0 11f",
             *code_sources(corner, "t", TRIM),
             "vfrc0 frc0 0 0", "vfrc1 frc1 0 0", "vbias bias_en 0 {vdd}",
             pfd_enable(corner, pfd_on),
             "* oscillator and dividers: excess feedback phase in cycles, fitted tuning line",
             "* fb_ck edges of about 40 ps, as div16 drives them, since a slow edge shifts the flip-flop by tens of ps",
             f"bphase 0 phase i = 1e-9 * ({f_fit - F_VCO:.6e} + {kvco:.6e} * (v(vctrl) - {v_fit:.6f})) / 32",
             "cphase phase 0 1e-9",
             f"bfb fb_ck 0 v = {corner.vdd / 2:g} * (1 + tanh(40 * sin(6.283185307 * "
             f"({F_REF:g} * time + v(phase) - {theta:.9f}))))",
             f".ic v(vctrl)={v_fit:.6f} v(xlpf.mid)={v_fit:.6f} v(phase)=0",
             ".save v(ref_ck) v(fb_ck) v(vctrl)",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1p {tstop:.6e} 0 {SETTLE_STEP}",
             "wrdata settling.txt v(ref_ck) v(fb_ck) v(vctrl)",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = Corner()
    write_spiceinit(corner.dir)
    log(f"corner {corner.name}, vdd {corner.vdd} V, vddh {corner.vddh} V, run folder {corner.dir}")
    cpu = {}
    mid = corner.vdd / 2

    # choose the band nearest the target at mid control voltage
    freqs, cpu["band"] = band_sweep(corner, mid)
    for band, freq in enumerate(freqs):
        log(f"band {band:2d}: {freq / 1e9:.4f} GHz at {mid:.2f} V")
    band = min(range(16), key=lambda code: abs(freqs[code] - F_VCO))

    # preset vctrl from two free-running runs of the whole deck
    v1 = mid
    f1, fb1, ref1, cpu["free1"] = free_run(corner, "free 1", band, v1)
    v2 = v1 + (F_VCO - f1) / 200e6
    v2 = min(max(v2, 0.2), corner.vdd - 0.2)
    if abs(v2 - v1) < 0.02:
        v2 = v1 + 0.02
    f2, fb2, _, cpu["free2"] = free_run(corner, "free 2", band, v2)
    if abs(f2 - f1) < 1e5:
        raise BenchError(f"free runs at {v1:.3f} V and {v2:.3f} V give the same frequency; "
                         "the control voltage does not tune")
    kvco = (f2 - f1) / (v2 - v1)
    vctrl = v2 + (F_VCO - f2) / kvco
    log(f"band {band}: {f1 / 1e9:.5f} GHz at {v1:.4f} V, {f2 / 1e9:.5f} GHz at {v2:.4f} V, "
        f"Kvco {kvco / 1e6:.1f} MHz/V, preset {vctrl:.4f} V")
    if not 0.2 <= vctrl <= corner.vdd - 0.2:
        raise BenchError(f"preset control voltage {vctrl:.3f} V is outside the pump's range")

    # align the reference to the predicted feedback edge, then step it by 100 ps
    align = loopmeas.common_edge(fb1, fb2, FREE_NS * 1e-9 - 2e-9)
    t_fb = align[0] + (align[1] - align[0]) * (vctrl - v1) / (v2 - v1)
    t_ref = min(ref1, key=lambda edge: abs(edge - t_fb))
    ref_delay = (t_fb + STEP - t_ref) % T_REF
    pfd_on = t_fb - T_REF / 2
    log(f"feedback edge at {t_fb * 1e9:.4f} ns, reference delayed {ref_delay * 1e12:.1f} ps, "
        f"loop closes at {pfd_on * 1e9:.3f} ns")

    # settling run
    tstop = t_fb + (SETTLE_CYCLES + 0.2) * T_REF
    load, cpu["bank_load"] = bank_load(corner, band, vctrl)
    log(f"banks load vctrl with {load * 1e15:.1f} fF")
    text = settling_deck(corner, load, (F_VCO, kvco, vctrl), ref_delay, pfd_on, t_fb, tstop)
    _, cpu["settling"] = run_ngspice(corner, "settling", text)
    settling = loopmeas.read_wrdata(corner.dir / "settling.txt", ["v(ref_ck)", "v(fb_ck)", "v(vctrl)"])
    ref_times, errors = loopmeas.cycle_errors(settling, "v(ref_ck)", "v(fb_ck)", corner.vdd)
    settling_error = loopmeas.lock_error_ps(errors)
    end = settling["time"][-1]
    settled = loopmeas.window_mean(settling["time"], settling["v(vctrl)"], end - 10 * T_REF, end)
    report_cycles("settling run", ref_times, errors)

    # transistor run
    tstop = t_fb + (TRANSISTOR_CYCLES + 0.2) * T_REF
    text, vectors = top_deck(corner, "transistors", band, vctrl, tstop, ref_delay, pfd_on, True)
    _, cpu["transistors"] = run_ngspice(corner, "transistors", text)
    table = loopmeas.read_wrdata(corner.dir / "transistors.txt", vectors)
    names = {"ref": "v(xtop.ref_ck)", "fb": "v(fb_ck)", "vctrl": "v(vctrl)",
             "out_p": "v(out_p)", "out_n": "v(out_n)", "i_vdd": "i(vvdd)", "i_vddh": "i(vvddh)"}
    figures = loopmeas.loop_figures(table, vdd=corner.vdd, vddh=corner.vddh, t_step=pfd_on,
                                    kvco_sign=KVCO_SIGN, names=names)
    ref_times, errors = loopmeas.cycle_errors(table, names["ref"], names["fb"], corner.vdd)
    report_cycles("transistor run", ref_times, errors)

    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"preset_error_mv = {(settled - vctrl) * 1e3:.2f}")
    print(f"lock_error_ps = {settling_error:.6g}")
    print(f"lock_error_transistor_ps = {figures['lock_error_ps']:.6g}")
    for name in ("out_ratio", "correction", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


def report_cycles(run, ref_times, errors):
    log(f"{run}: phase error at each reference edge")
    for index, (edge, error) in enumerate(zip(ref_times, errors)):
        log(f"  {index:3d} {edge * 1e9:9.3f} ns {error:8.2f} ps")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loopmeas.MeasureError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        sys.exit(1)
