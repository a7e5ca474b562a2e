#!/usr/bin/env python3
# ngspice runner for the benches

import os
import re
import resource
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
DEFAULT_CPU_LIMIT = 3600

# Lines of an ngspice log that end a run, whatever its exit code
FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|\bfatal\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def log(text):
    print(f"spicerun: {text}", file=sys.stderr, flush=True)


def need(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run the bench through "
                         "'signoff sim signoff/pll.toml BENCH --corner tt'")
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
        for path in (self.header, self.netlist):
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
    Path(run_dir, ".spiceinit").write_text("\n".join(lines) + "\n")


def _cpu_limiter(seconds):
    def apply():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 10))
    return apply


def run_ngspice(corner, name, text, cpu_limit=DEFAULT_CPU_LIMIT):
    """Run one deck in the corner's folder. Returns the log text and the CPU seconds.

    The child gets a CPU limit of cpu_limit seconds, counted by the kernel, so a run that
    stalls fails as a time-out however busy the machine is.
    """
    deck = Path(corner.dir) / f"{name}.sp"
    deck.write_text(text)
    logfile = Path(corner.dir) / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.dir,
                              capture_output=True, text=True, errors="replace",
                              preexec_fn=_cpu_limiter(int(cpu_limit)))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = proc.stdout + proc.stderr
    logfile.write_text(output)

    # check the time-out first, since a killed run leaves no error text
    if proc.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{name}: ngspice reached its CPU limit of {int(cpu_limit)} s "
                         f"({cpu:.0f} s used); see {logfile}")
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if proc.returncode != 0 or failures:
        first = failures[0] if failures else f"exit code {proc.returncode}"
        raise BenchError(f"{name}: ngspice failed ({first}); see {logfile}")
    log(f"{name}: {cpu:.1f} s CPU")
    return output, cpu


def check_record(table, tstop, name="record"):
    """Fail unless the record's time runs to tstop within one time step."""
    if "time" not in table:
        raise BenchError(f"{name}: no time column")
    time = np.asarray(table["time"], dtype=float)
    if time.size < 2:
        raise BenchError(f"{name}: {time.size} time points")
    if not np.all(np.isfinite(time)):
        raise BenchError(f"{name}: time is not finite")
    for key, values in table.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise BenchError(f"{name}: column {key} has {values.size} points, time {time.size}")
        if not np.all(np.isfinite(values)):
            raise BenchError(f"{name}: column {key} is not finite")
    step = float(np.max(np.diff(time)))
    if time[-1] < tstop - max(step, 1e-15):
        raise BenchError(f"{name}: record ends at {time[-1] * 1e9:.4f} ns, "
                         f"short of the stop time {tstop * 1e9:.4f} ns")
    return time[-1]


def bits(code, width=4):
    if not 0 <= code < (1 << width):
        raise BenchError(f"code {code} does not fit {width} bits")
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
