# Loop model wrapper and logic bench checks

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import benchparts  # noqa: E402
import logic_bench  # noqa: E402
import make_logic_cases  # noqa: E402
import pllmodel  # noqa: E402

STEP_TEXT = """pllmodel step
corner = tt
cycle[0] = 6.620000 -100.001000
cycle[1] = 13.020000 -96.231000
vctrl_v = 0.601
pllmodel end
- /work/main/model/pll_model.sv:655: Verilog $finish
"""


# Model output

def test_parse_step():
    figures = pllmodel.parse_output(STEP_TEXT, "step")
    assert figures["corner"] == "tt"
    assert figures["vctrl_v"] == pytest.approx(0.601)
    assert figures["cycle"] == [[6.62, -100.001], [13.02, -96.231]]


def test_parse_none_value():
    text = STEP_TEXT.replace("cycle[1] = 13.020000 -96.231000", "cycle[1] = 13.020000 none")
    assert pllmodel.parse_output(text, "step")["cycle"][1] == [13.02, None]


@pytest.mark.parametrize("old, new, message", [
    ("vctrl_v = 0.601\n", "", "lacks vctrl_v"),
    ("vctrl_v = 0.601", "vctrl_v = 0.6.01", "not a number"),
    ("vctrl_v = 0.601", "vctrl_v = nan", "not a number"),
    ("vctrl_v = 0.601", "vctrl_v: 0.601", "cannot parse"),
    ("cycle[1]", "cycle[2]", "out of order"),
    ("cycle[1] = 13.020000 -96.231000", "cycle[1] = 13.020000", "needs 2 values"),
    ("pllmodel end\n- /work/main/model/pll_model.sv:655: Verilog $finish\n", "",
     "stops before its end line"),
    ("pllmodel end\n", "", "cannot parse"),
    ("pllmodel step\n", "", "unexpected line"),
    ("pllmodel step\n", "warning: something\npllmodel step\n", "unexpected line"),
    ("vctrl_v = 0.601\n", "vctrl_v = 0.601\nvctrl_v = 0.602\n", "printed twice"),
])
def test_parse_rejects(old, new, message):
    with pytest.raises(pllmodel.ModelError, match=message):
        pllmodel.parse_output(STEP_TEXT.replace(old, new, 1), "step")


def test_parse_needs_rows():
    text = "".join(line + "\n" for line in STEP_TEXT.splitlines() if not line.startswith("cycle"))
    with pytest.raises(pllmodel.ModelError, match="no cycle rows"):
        pllmodel.parse_output(text, "step")


def test_parse_unknown_mode():
    with pytest.raises(pllmodel.ModelError, match="unknown mode"):
        pllmodel.parse_output(STEP_TEXT, "nokit")


# Parameter files

def test_params_round_trip(tmp_path):
    params = make_logic_cases.design_set("slow")
    path = tmp_path / "slow.params"
    pllmodel.write_params(path, params, "test set")
    back = pllmodel.read_params(path)
    assert back["corner"] == "slow"
    assert back["n_div"] == 32
    assert back["band_f"][15][2] == pytest.approx(params["band_f"][15][2], rel=1e-9)
    assert back["icp_dn"][7] == pytest.approx(params["icp_dn"][7], rel=1e-5)
    assert back["vforce"] == pytest.approx([0.38, 0.57, 0.76])
    assert back["r_force"] == pytest.approx(params["r_force"], rel=1e-5)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("band_f 9 ")],
     "no band_f line for 9"),
    (lambda lines: [line for line in lines if not line.startswith("c2 ")], "lacks c2"),
    (lambda lines: [line.replace("r 12000", "r 12k") for line in lines], "not a number"),
    (lambda lines: lines + ["leak 1e-9"], "given twice"),
    (lambda lines: lines + ["icp_up 3 1e-4"], "given twice"),
    (lambda lines: lines + ["kvco 2e8"], "unknown key"),
    (lambda lines: [line.replace("tune_v 5", "tune_v 6") for line in lines], "tune_v gives"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("band_f 2 ") else line
                    for line in lines], "needs 5 frequencies"),
    (lambda lines: [line for line in lines if not line.startswith("r_force ")], "lacks r_force"),
    (lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("r_force ") else line
                    for line in lines], "r_force needs 3 resistances"),
    (lambda lines: [re.sub(r"^r_force \S+", "r_force 1.9k", line) for line in lines],
     "'1.9k' is not a number"),
    (lambda lines: [re.sub(r"^r_force (\S+)", r"r_force -\1", line) for line in lines],
     "3 positive finite resistances"),
    (lambda lines: lines + ["r_force 2000 2000 2000"], "r_force given twice"),
])
def test_params_rejects(tmp_path, edit, message):
    path = tmp_path / "tt.params"
    pllmodel.write_params(path, make_logic_cases.design_set("tt"))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(pllmodel.ModelError, match=message):
        pllmodel.read_params(path)


@pytest.mark.parametrize("value, message", [
    (1.5e-9, "beyond 1 ns"), (-1.5e-9, "beyond 1 ns"), (math.nan, "not a finite number"),
    (math.inf, "not a finite number"), ("8e-12", "not a finite number"),
])
def test_params_reject_static_offset(tmp_path, value, message):
    params = make_logic_cases.design_set("tt")
    params["t_static"] = value
    with pytest.raises(pllmodel.ModelError, match=message):
        pllmodel.write_params(tmp_path / "bad.params", params)


def test_params_static_offset_reads_back(tmp_path):
    params = make_logic_cases.design_set("tt")
    params["t_static"] = -8.25e-12
    path = tmp_path / "static.params"
    pllmodel.write_params(path, params)
    assert pllmodel.read_params(path)["t_static"] == pytest.approx(-8.25e-12, rel=1e-6, abs=0)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("t_static")) + "\n")
    with pytest.raises(pllmodel.ModelError, match="lacks t_static"):
        pllmodel.read_params(path)


def test_params_missing_file(tmp_path):
    with pytest.raises(pllmodel.ModelError, match="cannot read"):
        pllmodel.read_params(tmp_path / "absent.params")


@pytest.mark.parametrize("value", [[2e3, 2e3], [2e3, 0.0, 2e3], [2e3, math.nan, 2e3]])
def test_write_rejects_force_resistance(tmp_path, value):
    params = make_logic_cases.design_set("tt")
    params["r_force"] = value
    with pytest.raises(pllmodel.ModelError, match="r_force needs 3"):
        pllmodel.write_params(tmp_path / "bad.params", params)


def test_write_rejects_descending_tuning(tmp_path):
    params = make_logic_cases.design_set("tt")
    params["tune_v"] = list(reversed(params["tune_v"]))
    with pytest.raises(pllmodel.ModelError, match="ascending"):
        pllmodel.write_params(tmp_path / "bad.params", params)


def fitted_set(band):
    params = make_logic_cases.design_set("tt", matched=True)
    params["band_f"] = [row if code == band else None for code, row in enumerate(params["band_f"])]
    return params


def test_fitted_set_holds_only_its_bands(tmp_path):
    path = tmp_path / "fitted.params"
    pllmodel.write_params(path, fitted_set(7), "fitted set", fitted=True)
    written = [line.split()[1] for line in path.read_text().splitlines()
               if line.startswith("band_f ")]
    print(f"band_f lines for bands {written}")
    assert written == ["7"]
    with pytest.raises(pllmodel.ModelError, match="band_f has no row for band 0"):
        pllmodel.write_params(tmp_path / "full.params", fitted_set(7))
    with pytest.raises(pllmodel.ModelError, match="no band_f line for 0, 1, 2, 3, 4, 5, 6, 8"):
        pllmodel.read_params(path)


# Build

def test_build_needs_verilator(tmp_path, monkeypatch):
    monkeypatch.setattr(pllmodel.shutil, "which", lambda name: None)
    with pytest.raises(pllmodel.ModelError, match="verilator is not installed"):
        pllmodel.build(tmp_path)


def test_build_needs_rtl(tmp_path, monkeypatch):
    monkeypatch.setattr(pllmodel, "RTL_DIR", tmp_path / "rtl")
    with pytest.raises(pllmodel.ModelError, match="control logic is missing"):
        pllmodel.build(tmp_path)


def test_run_needs_binary(tmp_path):
    with pytest.raises(pllmodel.ModelError, match="no model binary"):
        pllmodel.run(tmp_path / "absent", tmp_path / "absent.params", "step")


# Logic bench arithmetic and case list

def test_nearest_trim():
    assert logic_bench.nearest_trim(131) == 5
    assert logic_bench.nearest_trim(213) == 0
    assert logic_bench.nearest_trim(60) == 15
    assert logic_bench.nearest_trim(1704 / 20) == 12


def test_trim_missed():
    assert not logic_bench.trim_missed(15, 69)
    assert logic_bench.trim_missed(15, 59)
    assert logic_bench.trim_missed(0, 276)
    assert not logic_bench.trim_missed(0, 209)


def test_lock_check_orders():
    base = {"locked": 1, "status_locked": 1, "cal_done": 1, "pfd_en": 1, "frc": 0,
            "lock_falls": 0, "band_fail": 0, "lock_timeout": 0, "lost": 0, "ref_lost": 0,
            "dbl_locked": 1, "lock_time_us": 160.4, "phase_error_peak_ps": 3.0, "band": 7,
            "dbl_band": 7, "trim": 5}
    assert logic_bench.check_lock(base, {"band": "7,8"}) == []
    assert logic_bench.check_lock(base, {"band": "8,7"}) == []
    assert logic_bench.check_lock(base, {"band": "8"})
    assert logic_bench.check_lock(dict(base, lock_time_us=200.5), {})
    assert logic_bench.check_lock(dict(base, lock_time_us=None), {})
    assert logic_bench.check_lock(dict(base, phase_error_peak_ps=-60.0), {})


def refstop_result(cycles):
    return {"lock_before": 1, "irq_before": 0, "lock_stopped": 0, "irq_stopped": 1,
            "ref_lost_restarted": 1, "ref_lost_cleared": 0, "unlock_fb_cycles": cycles}


def test_watchdog_bound():
    assert logic_bench.check_refstop(refstop_result(15), {}) == []
    assert logic_bench.check_refstop(refstop_result(16), {}) == []
    assert logic_bench.check_refstop(refstop_result(17), {})
    assert logic_bench.check_refstop(refstop_result(20), {})
    assert logic_bench.check_refstop(refstop_result(11), {})
    assert logic_bench.check_refstop(refstop_result(-1), {})


def drop_result(**changes):
    result = {"lock_before": 1, "irq_before": 0, "edges_dropped": 2, "missing_after_drop": 2,
              "lock_fell": 0, "loop_opened": 0, "lock_falls": 0, "locked": 1,
              "status_locked": 1, "lost": 0, "irq": 0, "state": 9, "cal_done": 1,
              "relock_time_us": None, "band": 4}
    result.update(changes)
    return result


def test_drop_checks():
    assert logic_bench.check_drop(drop_result(), {"lock": "1"}) == []
    assert logic_bench.check_drop(drop_result(missing_after_drop=1), {"lock": "1"})
    assert logic_bench.check_drop(drop_result(lock_fell=1), {"lock": "1"})
    assert logic_bench.check_drop(drop_result(state=2), {"lock": "1"})
    lost = drop_result(lock_fell=1, loop_opened=1, lock_falls=1, lost=1, irq=1,
                       relock_time_us=160.4)
    assert logic_bench.check_drop(lost, {"lock": "0", "band": "4"}) == []
    assert logic_bench.check_drop(lost, {"lock": "1"})
    assert logic_bench.check_drop(dict(lost, lost=0), {"lock": "0"})
    assert logic_bench.check_drop(dict(lost, loop_opened=0), {"lock": "0"})
    assert logic_bench.check_drop(dict(lost, relock_time_us=None), {"lock": "0"})
    assert logic_bench.check_drop(dict(lost, relock_time_us=200.5), {"lock": "0"})
    assert logic_bench.check_drop(lost, {"lock": "0", "band": "5"})


def slips_result(**changes):
    result = {"lock_before": 1, "irq_before": 0, "slips_done": 3, "slip_edges": 1,
              "fell_after_slips": -1, "final_edges": 0, "fell_after_final": 0,
              "missing_after_slips": 3, "lock_falls": 0, "locked": 1, "status_locked": 1,
              "lost": 0, "irq": 0, "state": 9}
    result.update(changes)
    return result


def test_slips_held():
    assert logic_bench.check_slips(slips_result(), {"slips": "3"}) == []
    assert logic_bench.check_slips(slips_result(fell_after_slips=3, lost=1), {"slips": "3"})
    assert logic_bench.check_slips(slips_result(slips_done=2), {"slips": "3"})
    assert logic_bench.check_slips(slips_result(missing_after_slips=2), {"slips": "3"})
    assert logic_bench.check_slips(slips_result(lock_falls=1), {"slips": "3"})


def test_slips_dropped():
    dropped = slips_result(fell_after_slips=3, lock_falls=1, locked=0, lost=1, irq=1, state=1)
    assert logic_bench.check_slips(dropped, {"fell_at": "3"}) == []
    assert logic_bench.check_slips(dict(dropped, fell_after_slips=4), {"fell_at": "3"})
    assert logic_bench.check_slips(dict(dropped, fell_after_slips=-1), {"fell_at": "3"})
    assert logic_bench.check_slips(dict(dropped, lost=0), {"fell_at": "3"})


def test_slips_then_gross_loss():
    gross = slips_result(slips_done=130, missing_after_slips=138, final_edges=8,
                         fell_after_final=1, lock_falls=1, locked=0, lost=1, irq=1, state=1)
    expect = {"slips": "130", "final": "1"}
    assert logic_bench.check_slips(gross, expect) == []
    assert logic_bench.check_slips(dict(gross, fell_after_final=0), expect)
    assert logic_bench.check_slips(dict(gross, fell_after_slips=21, slips_done=21), expect)


def lockwrite_result(**changes):
    result = {"lock_before": 1, "band_before": 7, "dbl_band_before": 7, "trim_before": 9,
              "written_locked": 1, "written_falls": 0, "written_band": 7,
              "written_dbl_band": 7, "written_trim": 9, "restart_locked": 1,
              "restart_band": 8, "restart_dbl_band": 9, "restart_trim": 11, "lost": 0}
    result.update(changes)
    return result


LOCKWRITE = {"band": "7", "trim": "9", "band_write": "8", "trim_write": "11",
             "offset_write": "1"}


def test_lockwrite_checks():
    assert logic_bench.check_lockwrite(lockwrite_result(), LOCKWRITE) == []
    for name, value in (("written_band", 8), ("written_dbl_band", 8), ("written_trim", 11),
                        ("written_falls", 1), ("restart_dbl_band", 8), ("restart_trim", 9),
                        ("restart_locked", 0)):
        assert logic_bench.check_lockwrite(lockwrite_result(**{name: value}), LOCKWRITE), name


def test_kvco_for_the_band_kept():
    expect = {"band": "7,8", "kvco": "132.64,127.98"}
    assert logic_bench.expected_kvco(expect, 8) == pytest.approx(127.98)
    assert logic_bench.expected_kvco(expect, 7) == pytest.approx(132.64)
    assert logic_bench.expected_kvco(expect, 6) is None
    assert logic_bench.expected_kvco({"band": "7", "kvco": "132.13"}, 7) == pytest.approx(132.13)
    with pytest.raises(logic_bench.BenchError, match="accepted bands"):
        logic_bench.expected_kvco({"band": "7,8,9", "kvco": "1,2"}, 8)


def test_case_list_reads():
    cases = logic_bench.read_cases()
    names = [case["name"] for case in cases]
    assert "band_fail" in names and "aligned_edges" in names
    assert len(cases) >= 8


def test_case_list_rejects(tmp_path):
    path = tmp_path / "cases.txt"
    path.write_text("one mode=coldstart params=logic_tt.params\none mode=coldstart params=x\n")
    with pytest.raises(logic_bench.BenchError, match="listed twice"):
        logic_bench.read_cases(path)
    path.write_text("one mode=warp params=logic_tt.params\n")
    with pytest.raises(logic_bench.BenchError, match="mode"):
        logic_bench.read_cases(path)
    path.write_text("one mode=coldstart params=logic_tt.params expect\n")
    with pytest.raises(logic_bench.BenchError, match="NAME=VALUE"):
        logic_bench.read_cases(path)


# Known answer of the model: the first correction after a phase step

def filter_integral(s, current, r, c1, c2):
    """Integral of vctrl's step response to a current switched on at s = 0."""
    if s <= 0:
        return 0.0
    total = c1 + c2
    tau = r * c1 * c2 / total
    settled = current * r * c1 / total
    ramp = current * s * s / (2 * total)
    return ramp + c1 * settled / total * (s - tau * (1 - math.exp(-s / tau)))


def first_correction(params, step, f_vco, kvco):
    """Phase error of the second reference cycle after a step, from the closed form.

    fb_ck leads by step, so the pump pulls down for exactly step. Matched currents cancel in
    the reset pulse, and no leakage flows. The divider delay shifts the pulse after the VCO's
    own edge.
    """
    period = 1 / params["f_ref"]
    current = params["icp_dn"][5]
    delay = params["t_fb_delay"]
    args = (params["r"], params["c1"], params["c2"])

    def cycles(u):
        s = u - delay
        area = filter_integral(s, -current, *args) - filter_integral(s - step, -current, *args)
        return f_vco * u + kvco * area

    u = period
    for _ in range(60):
        u -= (cycles(u) - params["n_div"]) / f_vco
    return u - period - step


@pytest.fixture(scope="module")
def model(model_binary):
    return model_binary


def test_step_known_answer(model, tmp_path):
    params = make_logic_cases.design_set("tt", matched=True)
    params["t_fb_delay"] = 150e-12
    path = tmp_path / "matched.params"
    pllmodel.write_params(path, params)
    result = pllmodel.run(model, path, "step", band=7, trim=5, vctrl=0.6, f_fit=5e9,
                          kvco_fit=200e6, v_fit=0.6, step_ps=100, cycles=3)
    errors = [row[1] for row in result["cycle"]]
    expected = first_correction(params, 100e-12, 5e9, 200e6) / 1e-12
    assert errors[0] == pytest.approx(-100.0, abs=0.005)
    assert errors[1] == pytest.approx(expected, abs=0.01)
    assert -99.0 < errors[1] < -95.0


def railed_step(params, step, f_vco, kvco, v_start, cycles, dt=0.1e-12):
    """Phase errors of the step mode's first cycles, from fine time steps of the filter.

    vctrl stops at a rail while the pump drives into it, and C1 charges through R meanwhile.
    The oscillator is linear about v_start, where it runs at n_div times the reference.
    """
    period = 1 / params["f_ref"]
    r, c1, c2, vdd = params["r"], params["c1"], params["c2"], params["vdd"]
    i_up, i_dn = params["icp_up"][5], params["icp_dn"][5]
    refs = [k * period + step for k in range(1, cycles + 2)]
    t_on = period / 2

    def slopes(v1, v2, current):
        through = (v2 - v1) / r
        if (v2 >= vdd and current > through) or (v2 <= 0 and current < through):
            return through / c1, 0.0
        return through / c1, (current - through) / c2

    v1 = v2 = v_start
    phase, t = 0.0, 0.0
    up = dn = False
    t_clear = None
    next_ref, next_fb = 0, params["n_div"]
    fb_times = []
    while len(fb_times) < cycles:
        current = (i_up if up else 0.0) - (i_dn if dn else 0.0)

        # step to the next event at most, by the midpoint rule
        h = min(dt, refs[next_ref] - t, dt if t_clear is None else t_clear - t)
        a1, a2 = slopes(v1, v2, current)
        m1, m2 = v1 + a1 * h / 2, min(max(v2 + a2 * h / 2, 0.0), vdd)
        rate = f_vco + kvco * (m2 - v_start)
        if phase + rate * h >= next_fb:
            h = (next_fb - phase) / rate
        b1, b2 = slopes(m1, m2, current)
        v1 += b1 * h
        v2 = min(max(v2 + b2 * h, 0.0), vdd)
        phase += rate * h
        t += h

        # detector edges and reset
        if t >= refs[next_ref] - 1e-18:
            up = up or t >= t_on
            next_ref += 1
        if phase >= next_fb - 1e-12:
            fb_times.append(t)
            next_fb += params["n_div"]
            dn = dn or t >= t_on
        if t_clear is not None and t >= t_clear - 1e-18:
            up = dn = False
            t_clear = None
        if up and dn and t_clear is None:
            t_clear = t + params["t_reset"]
    return [fb - ref for fb, ref in zip(fb_times, refs)]


@pytest.mark.parametrize("vctrl, step", [(1.1, -1000e-12), (0.1, 1000e-12)])
def test_rail_clamp_known_answer(model, tmp_path, vctrl, step):
    """A 1 ns pulse from 0.1 V of a rail clamps vctrl for about 0.4 ns; setting C1 to the rail
    as well moves the second error by about 3 ps."""
    params = make_logic_cases.design_set("tt", matched=True)
    path = tmp_path / "matched.params"
    pllmodel.write_params(path, params)
    result = pllmodel.run(model, path, "step", band=7, trim=5, vctrl=vctrl, f_fit=5e9,
                          kvco_fit=200e6, v_fit=vctrl, step_ps=step / 1e-12, cycles=3)
    errors = [row[1] for row in result["cycle"]]
    expected = [error / 1e-12 for error in railed_step(params, step, 5e9, 200e6, vctrl, 3)]
    print(f"rail clamp from {vctrl} V: model {errors}, fine steps {expected}")
    assert errors == pytest.approx(expected, abs=0.02)
    assert abs(errors[1] - errors[0]) > 20.0


def test_cold_start_stays_within_the_rails(model):
    """The tt blocks of one run rail vctrl on the first pulses after the loop closes."""
    path = ROOT / "tests" / "cases" / "blocks_params_tt_rails.txt"
    vdd = pllmodel.read_params(path)["vdd"]
    result = pllmodel.run(model, path, "coldstart")
    print(f"rail clamps {result['rail_clamps']}, vctrl {result['acquisition_vctrl_low_v']} to "
          f"{result['acquisition_vctrl_high_v']} V, acquisition {result['acquisition_us']} us")
    assert result["locked"] == 1
    assert result["rail_clamps"] > 0
    assert result["acquisition_vctrl_low_v"] >= 0.0
    assert result["acquisition_vctrl_high_v"] <= vdd
    assert 0.0 < result["acquisition_us"] < 10.0


@pytest.mark.parametrize("offset", [-8e-12, 8e-12])
def test_static_offset_settles(model, tmp_path, offset):
    params = make_logic_cases.design_set("tt", matched=True)
    params["t_static"] = offset
    path = tmp_path / "static.params"
    pllmodel.write_params(path, params)
    result = pllmodel.run(model, path, "step", band=7, trim=5, vctrl=0.6, f_fit=5e9,
                          kvco_fit=200e6, v_fit=0.6, step_ps=30, cycles=600)
    errors = [row[1] for row in result["cycle"]]
    print(f"t_static {offset / 1e-12:+.0f} ps: first error {errors[0]} ps, "
          f"last ten {min(errors[-10:])} to {max(errors[-10:])} ps")
    assert errors[0] == pytest.approx(offset / 1e-12 - 30.0, abs=0.005)
    assert max(abs(error - offset / 1e-12) for error in errors[-10:]) < 0.5


# The close's force sequence against the filter's own equations

def forced_close(params, t_mid):
    """C1 and vctrl at the end of the mid force from the high force's settled level, with C2
    neglected: C1 relaxes with (R + Rs) C1 toward v_f + i Rs, and vctrl sits k = Rs / (R + Rs)
    of the way from there to C1."""
    r, c1, leak = params["r"], params["c1"], params["leak"]
    start = params["vforce"][2] + leak * params["r_force"][2]
    source = params["r_force"][1]
    settled = params["vforce"][1] + leak * source
    c1_off = settled + (start - settled) * math.exp(-t_mid / ((r + source) * c1))
    vctrl_off = settled + source / (r + source) * (c1_off - settled)
    return c1_off, vctrl_off


def released_filter(params, v1, v2, s):
    """C1 and vctrl s after the force goes off, the pump's leakage alone flowing."""
    r, c1, c2, current = params["r"], params["c1"], params["c2"], params["leak"]
    total = c1 + c2
    tau = r * c1 * c2 / total
    settled = current * r * c1 / total
    vctrl = ((c1 * v1 + c2 * v2 + c1 * settled) / total + current * s / total
             + c1 * (v2 - v1 - settled) / total * math.exp(-s / tau))
    return vctrl - (settled + (v2 - v1 - settled) * math.exp(-s / tau)), vctrl


def network_close(params, t_mid, t_later, steps=20000):
    """C1 and vctrl at the two instants from fine steps of the whole network, C2 included."""
    r, c1, c2, leak = params["r"], params["c1"], params["c2"], params["leak"]
    v1 = v2 = params["vforce"][2] + leak * params["r_force"][2]
    readings = []
    for span, forced in ((t_mid, True), (t_later, False)):
        h = span / steps

        def slopes(a, b):
            through = (b - a) / r
            drive = (params["vforce"][1] - b) / params["r_force"][1] if forced else 0.0
            return through / c1, (drive + leak - through) / c2

        # classical fourth-order steps, far shorter than the few ns of Rs C2
        for _ in range(steps):
            k1 = slopes(v1, v2)
            k2 = slopes(v1 + h / 2 * k1[0], v2 + h / 2 * k1[1])
            k3 = slopes(v1 + h / 2 * k2[0], v2 + h / 2 * k2[1])
            k4 = slopes(v1 + h * k3[0], v2 + h * k3[1])
            v1 += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v2 += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        readings.append((v1, v2))
    return readings


def test_close_follows_the_forced_filter(model, tmp_path):
    """The mid force after the high one leaves C1 short of mid, as the filter's equations do."""
    params = make_logic_cases.design_set("tt")
    params["leak"] = 2e-6
    path = tmp_path / "close.params"
    pllmodel.write_params(path, params)
    params = pllmodel.read_params(path)
    t_mid = 64 * 2 / params["f_ref"]
    result = pllmodel.run(model, path, "close", band=7, trim=5)
    print("model close: " + ", ".join(f"{name} {result[name]}" for name in pllmodel.REQUIRED["close"]))
    assert result["t_mid_ns"] == pytest.approx(t_mid * 1e9, abs=1e-6)
    assert result["t_later_ns"] == pytest.approx(100.0, abs=1e-6)
    assert result["rail_clamps"] == 0

    # start at the high force's level, with the leakage through the ladder
    start = params["vforce"][2] + params["leak"] * params["r_force"][2]
    assert result["v_start_v"] == pytest.approx(start, abs=1e-9)
    assert result["c1_start_v"] == pytest.approx(start, abs=1e-9)

    # relax C1 with (R + Rs) C1 toward v_f + i Rs, and vctrl k of the way to C1
    c1_off, vctrl_off = forced_close(params, t_mid)
    print(f"closed form: C1 {c1_off:.6f} V, vctrl {vctrl_off:.6f} V when the force goes off")
    assert result["c1_off_v"] == pytest.approx(c1_off, abs=1e-7)
    assert result["vctrl_off_v"] == pytest.approx(vctrl_off, abs=1e-7)
    assert result["c1_off_v"] - params["vforce"][1] > 0.05
    c1_later, vctrl_later = released_filter(params, c1_off, vctrl_off, 100e-9)
    assert result["c1_later_v"] == pytest.approx(c1_later, abs=1e-7)
    assert result["vctrl_later_v"] == pytest.approx(vctrl_later, abs=1e-7)

    # stay within the few tenths of a millivolt that neglecting C2 while forced costs
    network = network_close(params, t_mid, 100e-9)
    print(f"whole network: {network}")
    for (v1, v2), when in zip(network, ("off", "later")):
        assert result[f"c1_{when}_v"] == pytest.approx(v1, abs=3e-4)
        assert result[f"vctrl_{when}_v"] == pytest.approx(v2, abs=3e-4)


def test_close_counts_cycles_across_breakpoints(model, tmp_path):
    """vctrl moves while forced, so the oscillator's cycles follow it across tuning breakpoints."""
    params = make_logic_cases.design_set("tt")
    params["tune_v"] = [0.0, 0.62, 0.625, 0.7, 1.2]
    path = tmp_path / "breakpoints.params"
    pllmodel.write_params(path, params)
    params = pllmodel.read_params(path)
    t_mid = 64 * 2 / params["f_ref"]
    result = pllmodel.run(model, path, "close", band=7, trim=5)

    # vctrl from the closed form, the tuning table with its end slopes continued
    r, c1, leak, source = params["r"], params["c1"], params["leak"], params["r_force"][1]
    start = params["vforce"][2] + leak * params["r_force"][2]
    settled = params["vforce"][1] + leak * source
    times = np.linspace(0.0, t_mid, 400001)
    c1_node = settled + (start - settled) * np.exp(-times / ((r + source) * c1))
    vctrl = settled + source / (r + source) * (c1_node - settled)
    freq = np.array([benchparts.tuning(params, 7, volts)[0] for volts in vctrl[::100]])
    freq = np.interp(times, times[::100], freq)
    cycles = float(np.sum((freq[1:] + freq[:-1]) / 2 * np.diff(times)))
    print(f"vctrl {vctrl[0]:.4f} to {vctrl[-1]:.4f} V; cycles {result['vco_cycles']:.6f} in the "
          f"model, {cycles:.6f} from fine steps")
    assert vctrl[0] > 0.625 and vctrl[-1] < 0.62
    assert result["vctrl_off_v"] == pytest.approx(vctrl[-1], abs=1e-7)
    assert result["vco_cycles"] == pytest.approx(cycles, abs=1e-4)


def test_model_needs_force_resistance(model, tmp_path):
    path = tmp_path / "no_force.params"
    pllmodel.write_params(path, make_logic_cases.design_set("tt"))
    text = path.read_text()
    path.write_text("".join(line + "\n" for line in text.splitlines()
                            if not line.startswith("r_force")))
    with pytest.raises(pllmodel.ModelError, match="no 'r_force' line"):
        pllmodel.run(model, path, "close")
    path.write_text(re.sub(r"^r_force \S+", "r_force 0", text, flags=re.M))
    with pytest.raises(pllmodel.ModelError, match="r_force must be positive"):
        pllmodel.run(model, path, "close")
    path.write_text(re.sub(r"^r_force \S+", "r_force 1.9k", text, flags=re.M))
    with pytest.raises(pllmodel.ModelError, match="'1.9k' is not a number"):
        pllmodel.run(model, path, "close")


def test_model_rejects_static_offset(model, tmp_path):
    path = tmp_path / "far.params"
    pllmodel.write_params(path, make_logic_cases.design_set("tt"))
    path.write_text(path.read_text().replace("t_static 0\n", "t_static 1.2e-9\n"))
    with pytest.raises(pllmodel.ModelError, match="t_static lies beyond 1 ns"):
        pllmodel.run(model, path, "step", cycles=3)


def test_fitted_set_runs_only_with_the_fitted_line(model, tmp_path):
    fit = {"f_fit": 5e9, "kvco_fit": 200e6, "v_fit": 0.6}
    full = tmp_path / "full.params"
    pllmodel.write_params(full, make_logic_cases.design_set("tt", matched=True))
    fitted = tmp_path / "fitted.params"
    pllmodel.write_params(fitted, fitted_set(7), fitted=True)
    runs = [pllmodel.run(model, path, "step", band=7, trim=5, vctrl=0.6, step_ps=30, cycles=5,
                         **fit)["cycle"] for path in (full, fitted)]
    print(f"full table {runs[0]}, band 7 alone {runs[1]}")
    assert runs[0] == runs[1]
    for mode in ("step", "coldstart"):
        with pytest.raises(pllmodel.ModelError, match="no band_f line for band 0, needed "
                                                      "without \\+f_fit"):
            pllmodel.run(model, fitted, mode, band=7, cycles=3)
