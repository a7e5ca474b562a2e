#!/usr/bin/env python3
# Logic bench around the loop model

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllmodel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE_LIST = CASES / "logic_cases.txt"
RESET_TB = ROOT / "tests" / "logic" / "reset_tb.sv"
LOCK_TIME_US = 200.0
PHASE_ERROR_PS = 50.0
BW_TARGET = 1704
TRIM_MISS = 0.10
KVCO_SLACK = 2.0
WATCHDOG_FB = 16
WATCHDOG_EARLY = 4
RAIL_V = 0.001
LOCKED_STATE = 9
# Flags of a loop that stayed locked through a disturbance
HELD = (("lock_falls", 0), ("locked", 1), ("status_locked", 1), ("lost", 0), ("irq", 0),
        ("state", LOCKED_STATE))
MODES = ("coldstart", "manual", "registers", "refstop", "duty", "aligned", "jump", "drop",
         "calwrite", "slips", "lockwrite")

# Register values straight after reset, by address; None where the contract fixes no value
RESET_VALUES = {0x00: 0x05, 0x01: 0x00, 0x02: 8, 0x03: 0x00, 0x04: 5, 0x05: 1704 & 0xFF,
                0x06: 1704 >> 8, 0x07: 0, 0x08: 0, 0x09: 0, 0x0A: 0, 0x0B: 0x14, 0x0C: None,
                0x0D: 0, 0x1F: 0, 0x3F: 0}


class BenchError(Exception):
    pass


def log(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


# Case list

def read_cases(path=CASE_LIST):
    """Read the case list: a name, mode=, params=, then plusargs and expect_ keys."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    cases = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{number}"
        case = {"name": words[0], "args": {}, "expect": {}}
        for word in words[1:]:
            if "=" not in word:
                raise BenchError(f"{where}: '{word}' is not NAME=VALUE")
            key, value = word.split("=", 1)
            if key in ("mode", "params"):
                case[key] = value
            elif key.startswith("expect_"):
                case["expect"][key[len("expect_"):]] = value
            else:
                case["args"][key] = value
        if case.get("mode") not in MODES:
            raise BenchError(f"{where}: mode '{case.get('mode')}' is not one of {', '.join(MODES)}")
        if "params" not in case:
            raise BenchError(f"{where}: no params=")
        if any(other["name"] == case["name"] for other in cases):
            raise BenchError(f"{where}: case {case['name']} listed twice")
        cases.append(case)
    if not cases:
        raise BenchError(f"{path} lists no case")
    return cases


# Checks, each returning a list of reasons for failure

def nearest_trim(kvco):
    return min(range(16), key=lambda code: abs((8 + code) * kvco - BW_TARGET))


def trim_missed(trim, kvco):
    return abs((8 + trim) * kvco - BW_TARGET) > TRIM_MISS * BW_TARGET


def expect_equal(reasons, result, name, wanted):
    if result[name] != wanted:
        reasons.append(f"{name} is {result[name]}, expected {wanted}")


def bands(text):
    return [int(word) for word in text.split(",")]


def check_lock(result, expect):
    reasons = []
    for name, wanted in (("locked", 1), ("status_locked", 1), ("cal_done", 1), ("pfd_en", 1),
                         ("frc", 0), ("lock_falls", 0), ("band_fail", 0), ("lock_timeout", 0),
                         ("lost", 0), ("ref_lost", 0), ("dbl_locked", 1)):
        expect_equal(reasons, result, name, wanted)
    if result["lock_time_us"] is None or result["lock_time_us"] > LOCK_TIME_US:
        reasons.append(f"lock time {result['lock_time_us']} us, limit {LOCK_TIME_US}")
    if abs(result["phase_error_peak_ps"]) > PHASE_ERROR_PS:
        reasons.append(f"phase error {result['phase_error_peak_ps']:.1f} ps in lock")
    if result["dbl_band"] != result["band"]:
        reasons.append(f"dbl_band {result['dbl_band']} differs from band {result['band']} "
                       "with a zero offset")
    if "band" in expect and result["band"] not in bands(expect["band"]):
        reasons.append(f"band {result['band']}, expected {expect['band']}")
    if "trim" in expect and result["trim"] != int(expect["trim"]):
        reasons.append(f"trim {result['trim']}, expected {expect['trim']}")
    return reasons


def expected_kvco(expect, band):
    """The Kvco count listed for the band kept; the list follows the accepted bands."""
    counts = [float(word) for word in expect["kvco"].split(",")]
    if len(counts) == 1:
        return counts[0]
    accepted = bands(expect.get("band", ""))
    if len(accepted) != len(counts):
        raise BenchError(f"{len(counts)} Kvco counts for {len(accepted)} accepted bands")
    return counts[accepted.index(band)] if band in accepted else None


def check_calibration(result, expect):
    """Trim and its flags against the contract's arithmetic on the measured Kvco count."""
    reasons = []
    kvco = result["kvco_count"]
    if "kvco" in expect:
        wanted = expected_kvco(expect, result["band"])
        if wanted is None:
            reasons.append(f"no Kvco count listed for band {result['band']}")
        elif abs(kvco - wanted) > KVCO_SLACK:
            reasons.append(f"Kvco count {kvco} at band {result['band']}, expected {wanted:g}")
    if kvco > 0:
        if result["trim"] != nearest_trim(kvco):
            reasons.append(f"trim {result['trim']} for Kvco count {kvco}, "
                           f"nearest is {nearest_trim(kvco)}")
        missed = int(trim_missed(result["trim"], kvco))
        if result["trim_fail"] != missed:
            reasons.append(f"trim_fail {result['trim_fail']} with (8 + {result['trim']}) x "
                           f"{kvco} against {BW_TARGET}")
    else:
        reasons.append(f"Kvco count {kvco} is not positive")
    if "trim_fail" in expect and result["trim_fail"] != int(expect["trim_fail"]):
        reasons.append(f"trim_fail {result['trim_fail']}, expected {expect['trim_fail']}")
    expect_equal(reasons, result, "irq", result["trim_fail"])
    return reasons


def check_failed(result, expect):
    reasons = []
    for name, wanted in (("locked", 0), ("lock_rises", 0), ("irq", 1), ("cal_done", 0),
                         ("pfd_en", 0), ("frc", 2)):
        expect_equal(reasons, result, name, wanted)
    for flag in ("band_fail", "trim_fail", "lock_timeout"):
        if flag in expect:
            expect_equal(reasons, result, flag, int(expect[flag]))
    return reasons


def check_coldstart(result, expect):
    if int(expect.get("lock", 1)):
        return check_lock(result, expect) + check_calibration(result, expect)
    return check_failed(result, expect)


def check_manual(result, expect):
    return check_lock(result, expect)


def check_registers(result, expect):
    reasons = []
    reads = {address: value for address, value in result["reset"]}
    for address, wanted in RESET_VALUES.items():
        if address not in reads:
            reasons.append(f"register 0x{address:02X} not read")
        elif wanted is None:
            if not 0 <= reads[address] <= 15:
                reasons.append(f"0x{address:02X} reads {reads[address]} after reset")
        elif reads[address] != wanted:
            reasons.append(f"0x{address:02X} reads 0x{reads[address]:02X} after reset, "
                           f"expected 0x{wanted:02X}")
    for address, value, read, band, dbl_band in result["write"]:
        if address in (0x05, 0x06):
            wanted = value
        elif address == 0x0B:
            wanted = value & 0x3F
        elif address == 0x03:
            # the offset waits for the next start, and the start after reset took zero
            wanted = value & 0x0F
            if dbl_band != band:
                reasons.append(f"dbl_band {dbl_band} with band {band} after DBL_OFFSET "
                               f"0x{wanted:X} was written during calibration")
        elif address in (0x07, 0x09, 0x3F):
            wanted = RESET_VALUES[address]
        elif address == 0x0C:
            wanted = read if read <= 15 else -1
        elif address == 0x00:
            wanted = value & 0x1D
        else:
            raise BenchError(f"no rule for a write to 0x{address:02X}")
        if read != wanted:
            reasons.append(f"0x{address:02X} reads 0x{read:02X} after writing 0x{value:02X}")
    return reasons


def check_refstop(result, expect):
    reasons = []
    for name, wanted in (("lock_before", 1), ("irq_before", 0), ("lock_stopped", 0),
                         ("irq_stopped", 1), ("ref_lost_restarted", 1), ("ref_lost_cleared", 0)):
        expect_equal(reasons, result, name, wanted)
    # The heartbeat leaves at most three fb_ck cycles between toggles, so a watchdog that
    # fires more than WATCHDOG_EARLY cycles before its limit has lost its margin.
    cycles = result["unlock_fb_cycles"]
    if cycles < WATCHDOG_FB - WATCHDOG_EARLY or cycles > WATCHDOG_FB:
        reasons.append(f"lock dropped {cycles} fb_ck cycles after the reference stopped, "
                       f"{WATCHDOG_FB - WATCHDOG_EARLY} to {WATCHDOG_FB} expected")
    return reasons


def check_held(result, expect):
    reasons = []
    for name, wanted in (("locked", 1), ("lock_falls", 0), ("lost", 0), ("ref_lost", 0),
                         ("irq", 0)):
        expect_equal(reasons, result, name, wanted)
    return reasons


def check_aligned(result, expect):
    reasons = check_held(result, expect)
    if result["fb_early"] == 0 or result["fb_late"] == 0:
        reasons.append(f"fb_ck edges not spread around logic_ck ({result['fb_early']} early, "
                       f"{result['fb_late']} late)")
    if abs(result["fb_offset_ps"]) > 1.0:
        reasons.append(f"fb_ck sits {result['fb_offset_ps']:.2f} ps from logic_ck")
    expected = int(expect.get("windows", 10000))
    if result["windows"] < expected:
        reasons.append(f"{result['windows']} windows run, {expected} required")
    return reasons


def check_jump(result, expect):
    reasons = []
    for name, wanted in (("lock_before", 1), ("lock_fell", 1), ("locked", 1), ("lost", 1),
                         ("cal_done", 1)):
        expect_equal(reasons, result, name, wanted)
    if result["relock_time_us"] is None:
        reasons.append("no relock after the frequency jump")
    if "rail" in expect and result["vctrl_at_fall_v"] is not None:
        rail = float(expect["rail"])
        if abs(result["vctrl_at_fall_v"] - rail) > RAIL_V:
            reasons.append(f"vctrl {result['vctrl_at_fall_v']:.4f} V when lock fell, "
                           f"not at the {rail:g} V rail")
    if "fall_after_us" in expect:
        fall = result["fall_time_us"]
        if fall is None or fall < float(expect["fall_after_us"]):
            reasons.append(f"lock fell {fall} us after the move began, before the reference "
                           f"left the band's reach at {expect['fall_after_us']} us")
    if "band" in expect and result["band"] not in bands(expect["band"]):
        reasons.append(f"band {result['band']} after the jump, expected {expect['band']}")
    return reasons


def check_drop(result, expect):
    """Missing fb_ck edges in lock: held, or lost with lost, irq and a relock by restart."""
    reasons = []
    for name, wanted in (("lock_before", 1), ("irq_before", 0)):
        expect_equal(reasons, result, name, wanted)
    if result["missing_after_drop"] < result["edges_dropped"]:
        reasons.append(f"the monitor saw {result['missing_after_drop']} missing edges of "
                       f"{result['edges_dropped']} dropped")
    if int(expect.get("lock", 1)):
        for name, wanted in (("lock_fell", 0), ("loop_opened", 0)) + HELD:
            expect_equal(reasons, result, name, wanted)
        return reasons
    for name, wanted in (("lock_fell", 1), ("loop_opened", 1), ("lost", 1), ("irq", 1),
                         ("locked", 1), ("cal_done", 1), ("state", LOCKED_STATE)):
        expect_equal(reasons, result, name, wanted)
    relock = result["relock_time_us"]
    if relock is None or relock > LOCK_TIME_US:
        reasons.append(f"relock {relock} us after the loss, limit {LOCK_TIME_US}")
    if "band" in expect and result["band"] not in bands(expect["band"]):
        reasons.append(f"band {result['band']} after the relock, expected {expect['band']}")
    return reasons


def check_slips(result, expect):
    """Single slips in lock: held through all, dropped after a given slip, or dropped by a
    gross loss that follows them."""
    reasons = []
    for name, wanted in (("lock_before", 1), ("irq_before", 0)):
        expect_equal(reasons, result, name, wanted)
    dropped = result["missing_after_slips"]
    slipped = result["slips_done"] * result["slip_edges"]
    if dropped < slipped:
        reasons.append(f"the monitor saw {dropped} missing edges of the {slipped} slipped")
    fell_at = int(expect.get("fell_at", -1))
    if fell_at < 0:
        expect_equal(reasons, result, "fell_after_slips", -1)
        expect_equal(reasons, result, "slips_done", int(expect["slips"]))
    else:
        expect_equal(reasons, result, "fell_after_slips", fell_at)
    if int(expect.get("final", 0)):
        expect_equal(reasons, result, "fell_after_final", 1)
    if fell_at < 0 and not int(expect.get("final", 0)):
        for name, wanted in HELD:
            expect_equal(reasons, result, name, wanted)
    else:
        for name, wanted in (("lost", 1), ("irq", 1)):
            expect_equal(reasons, result, name, wanted)
    return reasons


def check_lockwrite(result, expect):
    """BAND, CP_TRIM and DBL_OFFSET written in lock move nothing until the restart takes them."""
    reasons = []
    band, trim = int(expect["band"]), int(expect["trim"])
    band_write, trim_write = int(expect["band_write"]), int(expect["trim_write"])
    offset = int(expect["offset_write"])
    for name, wanted in (("lock_before", 1), ("band_before", band), ("dbl_band_before", band),
                         ("trim_before", trim), ("written_locked", 1), ("written_falls", 0),
                         ("written_band", band), ("written_dbl_band", band),
                         ("written_trim", trim), ("restart_locked", 1),
                         ("restart_band", band_write),
                         ("restart_dbl_band", min(max(band_write + offset, 0), 15)),
                         ("restart_trim", trim_write), ("lost", 0)):
        expect_equal(reasons, result, name, wanted)
    return reasons


def check_calwrite(result, expect):
    """A manual bit written during calibration leaves it alone, and the restart takes it."""
    reasons = check_lock(result, expect) + check_calibration(result, expect)
    if "write_state" in expect:
        expect_equal(reasons, result, "write_state", int(expect["write_state"]))
    expect_equal(reasons, result, "restart_locked", 1)
    if "restart_band" in expect and result["restart_band"] not in bands(expect["restart_band"]):
        reasons.append(f"band {result['restart_band']} after the restart, "
                       f"expected {expect['restart_band']}")
    if "restart_trim" in expect:
        expect_equal(reasons, result, "restart_trim", int(expect["restart_trim"]))
    return reasons


CHECKS = {"coldstart": check_coldstart, "manual": check_manual, "registers": check_registers,
          "refstop": check_refstop, "duty": check_held, "aligned": check_aligned,
          "jump": check_jump, "drop": check_drop, "calwrite": check_calwrite,
          "slips": check_slips, "lockwrite": check_lockwrite}


# Runs

def run_case(binary, case, run_dir):
    params = CASES / case["params"]
    log_path = run_dir / f"{case['name']}.log"
    result = pllmodel.run(binary, params, case["mode"], log_path=log_path, **case["args"])
    expect = dict(case["expect"])
    if case["mode"] == "aligned":
        expect.setdefault("windows", case["args"].get("windows", "10000"))
    reasons = CHECKS[case["mode"]](result, expect)
    if result["closed_moves"] != 0:
        reasons.append(f"band, dbl_band or trim moved {result['closed_moves']} times while pfd_en "
                       "was high")
    return result, reasons


def reset_test(run_dir):
    """Icarus reset test; returns the unknown output count it prints."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if not RESET_TB.is_file():
        raise BenchError(f"no reset test at {RESET_TB}")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL in rtl/")
    image = run_dir / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image)]
                                 + [str(path) for path in rtl] + [str(RESET_TB)],
                                 capture_output=True, text=True)
    (run_dir / "reset_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=run_dir)
    (run_dir / "reset_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode}")
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", sim.stdout, re.M)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} 'unknown_outputs = N' lines")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench around the model")
    parser.add_argument("run_dir", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--only", help="run the cases whose names contain this text")
    args = parser.parse_args(argv)
    folder = args.run_dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    run_dir = Path(folder).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        cases = read_cases()
        if args.only:
            cases = [case for case in cases if args.only in case["name"]]
        binary, build_cpu = pllmodel.build(run_dir / "model")
    except (BenchError, pllmodel.ModelError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1

    # cases around the model
    failures = 0
    broken = 0
    case_cpu = 0.0
    for index, case in enumerate(cases, 1):
        try:
            result, reasons = run_case(binary, case, run_dir)
            case_cpu += result["cpu_s"]
            detail = f"{result['cpu_s']:.1f} CPU s"
        except (pllmodel.ModelError, KeyError, TypeError) as error:
            reasons = [f"cannot run: {error}"]
            broken += 1
            detail = "no result"
        verdict = "FAIL" if reasons else "PASS"
        failures += bool(reasons)
        log(f"case {index}/{len(cases)} {case['name']}: {verdict} ({detail})"
            + "".join(f"\n  {reason}" for reason in reasons))

    # reset test in Icarus
    try:
        unknown = reset_test(run_dir)
        log(f"reset test: {unknown} unknown output bits")
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        unknown = None

    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_build_s = {build_cpu:.1f}")
    print(f"cpu_cases_s = {case_cpu:.1f}")
    if broken or unknown is None:
        print(f"logic: error: {broken} cases could not run"
              + ("" if unknown is not None else ", and the reset test did not run"),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
