#!/usr/bin/env python3
# CPU time in units of the reference job

import argparse
import json
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "scripts" / "reference_job.sp"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# One unit is one CPU-second on the machine where 'make bench-blocks CORNER=slow' on a5f822c
# takes 333 CPU-seconds. One copy of the reference job, timed with as many copies running at
# once as the sign-off has job slots, costs this many units (README, CPU time).
REFERENCE_UNITS = 30.35

LIMIT_UNITS = 12000

# Rounds of the copies before and after the timed command
ROUNDS = 3

# Periods that a reference job which ran as intended prints, in seconds
PERIOD_RANGES = {"ring_period": (0.4e-9, 0.8e-9), "cml_period": (60e-12, 110e-12)}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class UnitsError(Exception):
    pass


def log(text):
    print(f"cpu_units: {text}", flush=True)


def job_slots():
    """The sign-off's job slots, which are the cores it may use."""
    return len(os.sched_getaffinity(0))


# Reference job

def write_copy(folder, kit):
    models = kit / "libs.tech" / "ngspice" / "models"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    for path in [models / "cornerMOSlv.lib", models / "cornerHBT.lib"] + [osdi / f"{name}.osdi" for name in OSDI]:
        if not path.is_file():
            raise UnitsError(f"missing kit file {path}")
    try:
        text = DECK.read_text()
    except OSError as error:
        raise UnitsError(f"cannot read {DECK}: {error.strerror}") from None
    if "{kit}" not in text:
        raise UnitsError(f"{DECK} has no {{kit}} placeholder")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reference.sp").write_text(text.replace("{kit}", str(models)))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_output(text, name):
    """The periods a good run prints; a crash, an error or a figure out of range fails."""
    if re.search(r"\berror\b|\baborted\b|timestep too small", text, re.IGNORECASE):
        line = next(line for line in text.splitlines()
                    if re.search(r"\berror\b|\baborted\b|timestep too small", line, re.IGNORECASE))
        raise UnitsError(f"{name}: ngspice failed ({line.strip()})")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in PERIOD_RANGES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise UnitsError(f"{name}: {match.group(1)} is '{match.group(2)}'") from None
    for figure, (low, high) in PERIOD_RANGES.items():
        if figure not in found:
            raise UnitsError(f"{name}: no {figure} in the ngspice output")
        if not low <= found[figure] <= high:
            raise UnitsError(f"{name}: {figure} = {found[figure]:.4g} s, outside {low:g} to {high:g} s")
    return found


def run_reference(folder, copies, kit):
    """Run the copies at once; returns each copy's CPU seconds and the wall time."""
    folder = Path(folder)
    processes = {}
    start = time.monotonic()
    for index in range(copies):
        place = folder / f"copy{index}"
        write_copy(place, kit)
        stream = open(place / "reference.log", "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", "reference.sp"], cwd=place, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise UnitsError("ngspice is not on PATH") from None
        processes[process.pid] = (index, place, stream)
    cpu = [None] * copies
    failures = []
    while processes:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in processes:
            continue
        index, place, stream = processes.pop(pid)
        stream.close()
        code = os.waitstatus_to_exitcode(status)
        text = (place / "reference.log").read_text(errors="replace")
        try:
            if code != 0:
                raise UnitsError(f"copy {index}: ngspice exit code {code}")
            check_output(text, f"copy {index}")
        except UnitsError as error:
            failures.append(f"{error}; see {place / 'reference.log'}")
        cpu[index] = usage.ru_utime + usage.ru_stime
    if failures:
        raise UnitsError(failures[0])
    return cpu, time.monotonic() - start


def timing(folder, copies, kit, rounds=ROUNDS):
    # Average several rounds, because in two CI runs of a5f822c the copies of one round
    # differed by up to 15% and the timings before and after by 9 and 11%.
    cpu, wall = [], 0.0
    for round_number in range(rounds):
        times, seconds = run_reference(Path(folder) / f"round{round_number}", copies, kit)
        log(f"reference job round {round_number + 1} of {rounds}, {copies} copies at once: "
            f"{statistics.fmean(times):.2f} CPU-s a copy ({min(times):.2f} to {max(times):.2f}), "
            f"{seconds:.1f} s wall")
        cpu += times
        wall += seconds
    mean = statistics.fmean(cpu)
    log(f"reference job: {mean:.2f} CPU-s a copy over {rounds} rounds")
    return {"copies": copies, "rounds": rounds, "cpu": cpu, "mean": mean, "wall": wall}


# Scale and totals

def scale(before, after):
    """Units per CPU-second from the two timings, and their spread as a share of the mean."""
    for name, value in (("before", before), ("after", after)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise UnitsError(f"reference timing {name} the run is {value!r}, not a positive time")
    mean = (before + after) / 2
    return REFERENCE_UNITS / mean, (after - before) / mean


def longest_chain(report_path):
    """Wall seconds of the longest bench run and of the faults check in a sign-off run.

    A run's start is the time its command line was written (NAME.log.cmd) and its end the
    last write of its log, which the sign-off keeps open until the run ends.
    """
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except OSError as error:
        raise UnitsError(f"cannot read {report_path}: {error.strerror}") from None
    except ValueError as error:
        raise UnitsError(f"{report_path} is not JSON: {error}") from None
    faults = report.get("checks", {}).get("faults", {}).get("seconds")
    if not isinstance(faults, (int, float)):
        raise UnitsError(f"{report_path}: no faults check with its seconds")
    spec = report_path.parent / "spec"
    runs = []
    for command in spec.rglob("*.log.cmd"):
        logfile = command.with_name(command.name[:-len(".cmd")])
        if not logfile.is_file():
            raise UnitsError(f"{command} has no log beside it")
        runs.append((logfile.stat().st_mtime - command.stat().st_mtime, logfile.parent.relative_to(spec)))
    if not runs:
        raise UnitsError(f"no bench runs under {spec}")
    seconds, where = max(runs)
    return seconds, str(where), float(faults)


def summary(raw_cpu, wall, before, after, chain=None):
    units_per_second, spread = scale(before, after)
    total = raw_cpu * units_per_second
    lines = [f"reference job {before:.2f} CPU-s a copy before the tests and {after:.2f} after, "
             f"spread {spread * 100:+.1f}%, so 1 CPU-s here is {units_per_second:.3f} units",
             f"tests and sign-off: {raw_cpu:.0f} CPU-s here, {total:.0f} units "
             f"(limit {LIMIT_UNITS}), {wall:.0f} s wall"]
    if chain is not None:
        seconds, where, faults = chain
        lines.append(f"longest chain: {where} {seconds:.0f} s wall plus the faults "
                     f"{faults:.0f} s, {seconds + faults:.0f} s")
    return total, lines


# CI

def ci(command, folder, report, copies, kit, rounds=ROUNDS):
    folder = Path(folder)
    before = timing(folder / "before", copies, kit, rounds)

    log(f"running {' '.join(command)}")
    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.run(command).returncode
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    raw = (done.ru_utime - used.ru_utime) + (done.ru_stime - used.ru_stime)

    after = timing(folder / "after", copies, kit, rounds)
    chain = longest_chain(report) if Path(report).is_file() else None
    total, lines = summary(raw, wall, before["mean"], after["mean"], chain)
    for line in lines:
        log(line)
    (folder / "cpu.json").write_text(json.dumps({
        "before": before, "after": after, "raw_cpu": raw, "wall": wall, "units": total,
        "limit": LIMIT_UNITS, "status": status}, indent=1) + "\n")
    if chain is None:
        log(f"no sign-off report at {report}, so no longest chain")
        status = status or 1
    if total > LIMIT_UNITS:
        log(f"the tests and sign-off used {total:.0f} units, over the limit of {LIMIT_UNITS}")
        status = status or 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--copies", type=int, default=job_slots())
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    parser.add_argument("--kit", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2")
    commands = parser.add_subparsers(dest="what", required=True)
    one = commands.add_parser("reference", help="time the reference job once")
    one.add_argument("folder")
    gate = commands.add_parser("ci", help="time, run the command, time again, and gate")
    gate.add_argument("--folder", default="build/cpu")
    gate.add_argument("--report", default="build/signoff/pll/report.json")
    gate.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    if args.copies < 1:
        parser.error("--copies must be at least 1")
    if args.rounds < 1:
        parser.error("--rounds must be at least 1")
    try:
        if args.what == "reference":
            result = timing(Path(args.folder), args.copies, args.kit, args.rounds)
            Path(args.folder, "timing.json").write_text(json.dumps(result, indent=1) + "\n")
            return 0
        command = args.command[1:] if args.command[:1] == ["--"] else args.command
        if not command:
            parser.error("ci needs a command after --")
        return ci(command, args.folder, args.report, args.copies, args.kit, args.rounds)
    except UnitsError as error:
        print(f"cpu_units: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
