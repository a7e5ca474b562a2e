#!/usr/bin/env python3
# Loop model build, run and parameter files

import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_DIR = ROOT / "model"
RTL_DIR = ROOT / "rtl"
TOP = "pll_model"
PACKAGE = "pll_model_pkg.sv"
BANDS = 16
TRIMS = 16

SCALARS = ("vdd", "f_ref", "leak", "r", "c1", "c2", "t_reset", "t_fb_delay", "t_static",
           "dbl_lock")
T_STATIC_LIMIT = 1e-9
# Force levels and their source resistances, one value each for low, mid and high
FORCE_KEYS = {"vforce": "voltages", "r_force": "resistances"}
BEGIN = "pllmodel "
END = "pllmodel end"
VERILATOR_LINE = re.compile(r"^- \S+:\d+: Verilog \$finish$")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ROW_LINE = re.compile(r"^([a-z][a-z0-9_]*)\[(\d+)\] = (\S+(?: \S+)*)$")

# Lines each mode must print; arrays are checked for a row count
COMMON = ("locked", "lock_time_us", "lock_rises", "lock_falls", "band", "dbl_band", "trim",
          "frc", "pfd_en", "bias_en", "irq", "kvco_count", "count", "status", "ctrl", "state",
          "status_locked", "lost", "ref_lost", "cal_done", "band_fail", "trim_fail",
          "lock_timeout", "vctrl_v", "f_out_ghz", "dbl_locked", "phase_error_ps",
          "phase_error_peak_ps", "missing_edges", "sim_time_us")
LOGIC = ("closed_moves",)
REQUIRED = {
    "coldstart": ("wait_cycles", "acquisition_us", "acquisition_vctrl_low_v",
                  "acquisition_vctrl_high_v", "rail_clamps") + COMMON + LOGIC,
    "manual": ("wait_cycles",) + COMMON + LOGIC,
    "registers": LOGIC,
    "refstop": ("lock_before", "irq_before", "lock_stopped", "irq_stopped", "unlock_fb_cycles",
                "status_restarted", "ref_lost_restarted", "ref_lost_cleared") + LOGIC,
    "duty": ("fb_offset_ps",) + COMMON + LOGIC,
    "aligned": ("fb_offset_ps", "windows", "fb_early", "fb_late") + COMMON + LOGIC,
    "jump": ("lock_before", "band_before", "lock_fell", "fall_time_us", "vctrl_at_fall_v",
             "relock_time_us") + COMMON + LOGIC,
    "drop": ("lock_before", "irq_before", "edges_dropped", "missing_after_drop", "lock_fell",
             "loop_opened", "relock_time_us") + COMMON + LOGIC,
    "slips": ("lock_before", "irq_before", "slips_done", "slip_edges", "fell_after_slips",
              "final_edges", "fell_after_final", "missing_after_slips") + COMMON + LOGIC,
    "lockwrite": ("lock_before", "band_before", "dbl_band_before", "trim_before",
                  "written_locked", "written_falls", "written_band", "written_dbl_band",
                  "written_trim", "restart_locked", "restart_band", "restart_dbl_band",
                  "restart_trim") + COMMON + LOGIC,
    "calwrite": ("write_state", "wait_cycles", "restart_locked", "restart_band",
                 "restart_trim") + COMMON + LOGIC,
    "step": ("vctrl_v",),
    "close": ("v_start_v", "c1_start_v", "t_mid_ns", "vctrl_off_v", "c1_off_v", "vco_cycles",
              "t_later_ns", "vctrl_later_v", "c1_later_v", "rail_clamps"),
    "jtf": ("band", "trim", "bandwidth_mhz", "peaking_db"),
}
ROWS = {"registers": {"reset": 2, "write": 5}, "step": {"cycle": 2}, "jtf": {"jtf": 3}}
TEXT_FIGURES = ("corner",)


class ModelError(Exception):
    pass


def log(text):
    print(f"pllmodel: {text}", file=sys.stderr, flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Parameter file

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not a finite number")
    return value


def _count(text, where):
    value = _number(text, where)
    if value != int(value) or value < 0:
        raise ModelError(f"{where}: '{text}' is not a count")
    return int(value)


def check_params(params, fitted=False):
    """Check a parameter dict for every key, the table sizes and the orderings.

    fitted is for a set whose runs all tune the oscillator from a fitted line (+f_fit), which
    the model takes in place of the band table. Its bands may then be None, and the model
    refuses the file in any run without that line.
    """
    needed = ("corner", "n_div", "vforce", "r_force", "tune_v", "band_f", "icp_up",
              "icp_dn") + SCALARS
    missing = [key for key in needed if key not in params]
    if missing:
        raise ModelError(f"parameter set lacks {', '.join(missing)}")
    unknown = sorted(set(params) - set(needed))
    if unknown:
        raise ModelError(f"parameter set has unknown keys {', '.join(unknown)}")
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(params["corner"])):
        raise ModelError(f"corner name '{params['corner']}' is not one word")
    if len(params["vforce"]) != 3:
        raise ModelError("vforce needs 3 voltages")
    resistances = list(params["r_force"])
    if len(resistances) != 3:
        raise ModelError("r_force needs 3 resistances")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in resistances):
        raise ModelError("r_force needs 3 positive finite resistances")
    tune = list(params["tune_v"])
    if len(tune) < 2 or any(b <= a for a, b in zip(tune, tune[1:])):
        raise ModelError("tune_v needs at least 2 ascending voltages")
    if len(params["band_f"]) != BANDS:
        raise ModelError(f"band_f needs {BANDS} bands")
    for band, row in enumerate(params["band_f"]):
        if row is None and fitted:
            continue
        if row is None:
            raise ModelError(f"band_f has no row for band {band}")
        if len(row) != len(tune) or min(row) <= 0:
            raise ModelError(f"band_f {band} needs {len(tune)} positive frequencies")
    for key in ("icp_up", "icp_dn"):
        if len(params[key]) != TRIMS:
            raise ModelError(f"{key} needs {TRIMS} currents")
    if params["n_div"] < 2 or params["n_div"] % 2:
        raise ModelError("n_div must be an even count")
    for key in ("vdd", "f_ref", "r", "c1", "c2"):
        if not params[key] > 0:
            raise ModelError(f"{key} must be positive")
    for key in ("t_reset", "t_fb_delay"):
        if params[key] < 0:
            raise ModelError(f"{key} must not be negative")
    static = params["t_static"]
    if not isinstance(static, (int, float)) or not math.isfinite(static):
        raise ModelError(f"t_static '{static}' is not a finite number")
    if abs(static) > T_STATIC_LIMIT:
        raise ModelError(f"t_static {static:.4g} s lies beyond {T_STATIC_LIMIT * 1e9:.0f} ns")


def write_params(path, params, title=None, fitted=False):
    """Write a parameter dict as the model's parameter file, leaving out the bands that are
    None in a fitted set (see check_params)."""
    check_params(params, fitted)
    lines = [f"# {title}"] if title else []
    lines += [f"corner {params['corner']}",
              f"vdd {params['vdd']:.6g}",
              f"f_ref {params['f_ref']:.10g}",
              f"n_div {int(params['n_div'])}",
              "vforce " + " ".join(f"{v:.6g}" for v in params["vforce"]),
              "r_force " + " ".join(f"{v:.6g}" for v in params["r_force"]),
              f"tune_v {len(params['tune_v'])} " + " ".join(f"{v:.6g}" for v in params["tune_v"])]
    for band, row in enumerate(params["band_f"]):
        if row is not None:
            lines.append(f"band_f {band} " + " ".join(f"{f:.10g}" for f in row))
    for key in ("icp_up", "icp_dn"):
        for trim, current in enumerate(params[key]):
            lines.append(f"{key} {trim} {current:.6g}")
    for key in ("leak", "r", "c1", "c2", "t_reset", "t_fb_delay", "t_static", "dbl_lock"):
        lines.append(f"{key} {params[key]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file into a dict; any missing, repeated or garbled line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    params = {"band_f": [None] * BANDS, "icp_up": [None] * TRIMS, "icp_dn": [None] * TRIMS}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key in ("band_f", "icp_up", "icp_dn"):
            if not values:
                raise ModelError(f"{where}: {key} has no index")
            index = _count(values[0], where)
            table = params[key]
            if index >= len(table):
                raise ModelError(f"{where}: {key} index {index} out of range")
            if table[index] is not None:
                raise ModelError(f"{where}: {key} {index} given twice")
            if key == "band_f":
                if "tune_v" not in params:
                    raise ModelError(f"{where}: band_f before tune_v")
                if len(values) != len(params["tune_v"]) + 1:
                    raise ModelError(f"{where}: band_f needs {len(params['tune_v'])} frequencies")
                table[index] = [_number(v, where) for v in values[1:]]
            else:
                if len(values) != 2:
                    raise ModelError(f"{where}: {key} needs a trim and a current")
                table[index] = _number(values[1], where)
            continue
        if key in params:
            raise ModelError(f"{where}: {key} given twice")
        if key == "corner":
            if len(values) != 1:
                raise ModelError(f"{where}: corner needs one name")
            params[key] = values[0]
        elif key == "n_div":
            if len(values) != 1:
                raise ModelError(f"{where}: n_div needs one value")
            params[key] = _count(values[0], where)
        elif key in FORCE_KEYS:
            if len(values) != 3:
                raise ModelError(f"{where}: {key} needs 3 {FORCE_KEYS[key]}")
            params[key] = [_number(v, where) for v in values]
        elif key == "tune_v":
            if not values:
                raise ModelError(f"{where}: tune_v has no count")
            count = _count(values[0], where)
            if len(values) != count + 1:
                raise ModelError(f"{where}: tune_v gives {len(values) - 1} of {count} voltages")
            params[key] = [_number(v, where) for v in values[1:]]
        elif key in SCALARS:
            if len(values) != 1:
                raise ModelError(f"{where}: {key} needs one value")
            params[key] = _number(values[0], where)
        else:
            raise ModelError(f"{where}: unknown key '{key}'")
    for key in ("band_f", "icp_up", "icp_dn"):
        absent = [index for index, value in enumerate(params[key]) if value is None]
        if absent:
            raise ModelError(f"{path}: no {key} line for {', '.join(map(str, absent))}")
    check_params(params)
    return params


# Build and run

def sources():
    """Model sources (package first, harness last) and the logic's RTL."""
    model = sorted(MODEL_DIR.glob("*.sv"))
    rtl = sorted(RTL_DIR.glob("*.sv"))
    if not (MODEL_DIR / PACKAGE).is_file() or not (MODEL_DIR / f"{TOP}.sv").is_file():
        raise ModelError(f"model sources missing in {MODEL_DIR}")
    if not (RTL_DIR / "pll_ctrl.sv").is_file():
        raise ModelError(f"the control logic is missing: no {RTL_DIR / 'pll_ctrl.sv'}")
    model = [MODEL_DIR / PACKAGE] + [path for path in model if path.name != PACKAGE]
    return model + rtl


def build(out_dir, optimize=True):
    """Verilate the model with the logic into out_dir; returns the binary's path and CPU seconds.

    optimize=False compiles the C++ without optimisation, in about half the time, for short runs.
    """
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not installed")
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    files = sources()
    level = "-O2" if optimize else "-O0"
    # The logic has no timescale of its own, and the model's femtosecond precision must hold.
    command = [verilator, "--binary", "--timing", "--top-module", TOP, "--timescale", "1ps/1fs",
               "-Wno-fatal", "-Wno-ZERODLY", "-Wno-INITIALDLY", "-Wno-WIDTHTRUNC",
               "-Wno-WIDTHEXPAND", "-MAKEFLAGS",
               f"OPT_FAST={level} OPT_SLOW={level} OPT_GLOBAL={level}",
               "--Mdir", str(out_dir / "obj"), "-o", TOP] + [str(path) for path in files]
    log(f"building {TOP} from {len(files)} files into {out_dir}")
    before = child_cpu()
    result = subprocess.run(command, capture_output=True, text=True)
    cpu = child_cpu() - before
    (out_dir / "build.log").write_text(result.stdout + result.stderr)
    binary = out_dir / "obj" / TOP
    if result.returncode != 0 or not binary.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.startswith("%Error")]
        detail = "\n".join(errors[:10]) or "see build.log"
        raise ModelError(f"verilator failed ({result.returncode}):\n{detail}")
    log(f"built {binary} in {cpu:.1f} CPU s")
    return binary, cpu


def _value(text):
    if text == "none":
        return None
    try:
        value = int(text)
    except ValueError:
        value = float(text)
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_output(text, mode):
    """Parse the model's printout of one mode.

    Returns a dict of figures, with each array as a list of rows under its name. A line between
    the begin and end lines that does not parse, a repeated figure, a missing figure, a row out
    of order or any other line fails.
    """
    if mode not in REQUIRED:
        raise ModelError(f"unknown mode '{mode}'")
    figures = {}
    rows = {name: [] for name in ROWS.get(mode, {})}
    state = "before"
    for number, line in enumerate(text.splitlines(), 1):
        where = f"model output line {number}"
        if state != "inside":
            if state == "before" and line == f"{BEGIN}{mode}":
                state = "inside"
            elif not VERILATOR_LINE.match(line):
                raise ModelError(f"{where}: unexpected line '{line}'")
            continue
        if line == END:
            state = "after"
            continue
        row = ROW_LINE.match(line)
        if row:
            name, index, values = row.group(1), int(row.group(2)), row.group(3).split()
            if name not in rows:
                raise ModelError(f"{where}: unexpected row '{line}'")
            if index != len(rows[name]):
                raise ModelError(f"{where}: row {name}[{index}] out of order")
            if len(values) != ROWS[mode][name]:
                raise ModelError(f"{where}: {name} row needs {ROWS[mode][name]} values")
            try:
                rows[name].append([_value(value) for value in values])
            except ValueError:
                raise ModelError(f"{where}: garbled row '{line}'") from None
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise ModelError(f"{where}: cannot parse '{line}'")
        name, text_value = match.groups()
        if name in figures:
            raise ModelError(f"{where}: {name} printed twice")
        if name in TEXT_FIGURES:
            figures[name] = text_value
            continue
        try:
            figures[name] = _value(text_value)
        except ValueError:
            raise ModelError(f"{where}: '{text_value}' is not a number for {name}") from None
    if state == "before":
        raise ModelError(f"no '{BEGIN}{mode}' line in the model output")
    if state == "inside":
        raise ModelError("the model output stops before its end line")
    missing = [name for name in REQUIRED[mode] + TEXT_FIGURES if name not in figures]
    if missing:
        raise ModelError(f"model output lacks {', '.join(missing)}")
    for name, found in rows.items():
        if not found:
            raise ModelError(f"model output has no {name} rows")
    figures.update(rows)
    return figures


def run(binary, params_file, mode, log_path=None, **plusargs):
    """Run one mode of the model; returns the parsed figures, with cpu_s added."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"no model binary at {binary}")
    if not Path(params_file).is_file():
        raise ModelError(f"no parameter file at {params_file}")
    command = [str(binary), f"+params={params_file}", f"+mode={mode}", "+verilator+quiet"]
    for name, value in plusargs.items():
        if value is True:
            command.append(f"+{name}")
        else:
            command.append(f"+{name}={value}")
    before = child_cpu()
    result = subprocess.run(command, capture_output=True, text=True)
    cpu = child_cpu() - before
    if log_path is not None:
        Path(log_path).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        errors = [line for line in result.stderr.splitlines() if "error" in line.lower()]
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise ModelError(f"model run '{mode}' failed: {detail}")
    figures = parse_output(result.stdout, mode)
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Build and run the loop model")
    parser.add_argument("out_dir")
    parser.add_argument("params")
    parser.add_argument("mode")
    parser.add_argument("plusargs", nargs="*", help="NAME=VALUE")
    args = parser.parse_args(argv)
    try:
        binary, _ = build(args.out_dir)
        extra = dict(item.split("=", 1) for item in args.plusargs)
        figures = run(binary, args.params, args.mode, **extra)
    except (ModelError, ValueError) as error:
        print(f"pllmodel: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
