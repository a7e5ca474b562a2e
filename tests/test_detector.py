# Detector bench tests

import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import detector  # noqa: E402
from spicerun import BenchError  # noqa: E402

F_REF = 156.25e6
NS = 1e-9
PS = 1e-12
T_REF = 6.4 * NS
T_ON = 0.3e-9 + T_REF / 2


# Reference preset

def refbuf_record(drift_ps):
    time = np.arange(0, 64 * NS + 1e-15, 5 * PS)
    stretch = 1 + drift_ps * PS / T_REF
    phase = (time / (T_REF * stretch)) % 1.0
    ref_ck = np.where(phase < 0.5, 1.2, 0.0)
    return {"time": time, "v(ref_ck)": ref_ck,
            "v(xrefbuf.n1)": 0.6 + 0.3 * np.sin(2 * np.pi * time / T_REF)}


def test_steady_period_is_the_last_whole_period():
    times, volts, edge = detector.steady_period(refbuf_record(0.0), 1.2)
    assert min(edge, T_REF - edge) == pytest.approx(0.0, abs=10 * PS)
    assert times[0] == pytest.approx(0.0, abs=1e-15)
    assert times[-1] == pytest.approx(T_REF, abs=1e-15)
    assert np.interp(T_REF / 4, times, volts) == pytest.approx(0.9, abs=1e-4)
    with pytest.raises(BenchError, match="still differ"):
        detector.steady_period(refbuf_record(2.0), 1.2)


def test_reference_phase_and_preset_follow_the_delay():
    corner = types.SimpleNamespace(vdd=1.2)
    times = np.linspace(0, T_REF, 641)
    state = (times, 0.6 + 0.3 * np.sin(2 * np.pi * times / T_REF))
    source, _, preset = detector.reference(corner, T_REF / 4, state, "xrefbuf.n1")
    assert source.endswith(" 0 0 270.000000)")
    assert preset == ".ic v(xrefbuf.n1)=0.300000"
    source, _, preset = detector.reference(corner, 0.0, state, "xtop.xrefbuf.n1")
    assert source.endswith(" 0 0 0.000000)")
    assert preset == ".ic v(xtop.xrefbuf.n1)=0.600000"


# Net charge and offset from a record

def square(time, first, high=1.2):
    """A clock of the reference period with 40 ps edges, rising first at first."""
    phase = ((time - first) / T_REF + 0.25) % 1 - 0.25
    return high * np.clip(np.minimum(phase, 0.5 - phase) * T_REF / (40 * PS) + 0.5, 0, 1)


def test_cycle_state_reads_charge_and_offset():
    print("a filter gaining 2 fC a cycle, fb_ck 12 ps late")
    time = np.arange(0, 5 * T_REF, 2 * PS)
    cycles = time / T_REF
    c1, c2 = 80e-12, 1.5e-12
    mid = 0.6 + 2e-15 / (c1 + c2) * cycles
    vctrl = mid + 0.3e-3 * np.sin(2 * np.pi * cycles)
    record = {"time": time, "v(ref_ck)": square(time, 0.3e-9),
              "v(fb_ck)": square(time, 0.3e-9 + 12 * PS), "v(vctrl)": vctrl, "v(xlpf.mid)": mid}
    charge, offset, window = detector.cycle_state(record, 1.2, c1, c2, T_ON)
    assert charge == pytest.approx(2e-15, rel=0.02, abs=0)
    assert offset == pytest.approx(12 * PS, abs=0.5 * PS)
    assert window[1] - window[0] == pytest.approx(2 * T_REF, rel=1e-6, abs=0)

    record["v(fb_ck)"] = square(time, 0.3e-9 - 12 * PS)
    record["v(xlpf.mid)"] = 0.6 - 2e-15 / (c1 + c2) * cycles
    record["v(vctrl)"] = record["v(xlpf.mid)"]
    charge, offset, _ = detector.cycle_state(record, 1.2, c1, c2, T_ON)
    assert charge == pytest.approx(-2e-15, rel=0.02, abs=0)
    assert offset == pytest.approx(-12 * PS, abs=0.5 * PS)


def test_cycle_state_fails_without_edges_or_time():
    time = np.arange(0, 5 * T_REF, 2 * PS)
    flat = np.full(time.size, 0.6)
    record = {"time": time, "v(ref_ck)": square(time, 0.3e-9), "v(fb_ck)": np.zeros(time.size),
              "v(vctrl)": flat, "v(xlpf.mid)": flat}
    with pytest.raises(BenchError, match="no fb_ck edge"):
        detector.cycle_state(record, 1.2, 80e-12, 1.5e-12, T_ON)
    record["v(fb_ck)"] = square(time, 0.3e-9 + T_REF / 2)
    with pytest.raises(BenchError, match="no fb_ck edge near"):
        detector.cycle_state(record, 1.2, 80e-12, 1.5e-12, T_ON)
    short = {key: value[time < 4 * T_REF] for key, value in record.items()}
    with pytest.raises(BenchError, match="ref_ck edges"):
        detector.cycle_state(short, 1.2, 80e-12, 1.5e-12, T_ON)


# Secant step

def test_secant_finds_the_zero_in_both_orders():
    print("charge 3 fC at +5 ps and -1 fC at -5 ps cross zero at -2.5 ps")
    for tried in ([(5 * PS, 3e-15), (-5 * PS, -1e-15)], [(-5 * PS, -1e-15), (5 * PS, 3e-15)]):
        assert detector.next_offset(tried) == pytest.approx(-2.5 * PS, rel=1e-9, abs=0)


def test_secant_fails_on_a_flat_charge():
    with pytest.raises(BenchError, match="does not move"):
        detector.next_offset([(0.0, 1e-15), (-10 * PS, 1e-15)])


# Feedback probe

def test_feedback_phase_is_the_last_edge_within_the_period():
    edges = 0.3 * NS + 2.1 * NS + T_REF * np.arange(3)
    assert detector.feedback_phase(edges, 20 * NS) == pytest.approx(2.4 * NS, rel=1e-9, abs=0)
    assert detector.feedback_phase(edges, 9 * NS) == pytest.approx(2.4 * NS, rel=1e-9, abs=0)


def test_feedback_phase_fails_unless_divided_by_16():
    with pytest.raises(BenchError, match="does not divide by 16"):
        detector.feedback_phase([1 * NS, 1 * NS + T_REF * 15 / 16], 20 * NS)
    with pytest.raises(BenchError, match="1 fb_ck edges"):
        detector.feedback_phase([1 * NS], 20 * NS)


# Reset pulse window

def test_reset_pulse_takes_the_kept_cycles_only():
    seen = {}

    def overlaps(record, threshold, period):
        seen.update(start=record["time"][0], threshold=threshold, period=period)
        return 262e-12, 0.0

    time = np.arange(0, 30 * NS, 10 * PS)
    found = {"record": {"time": time, "v(upb)": np.zeros(time.size)},
             "window": (13 * NS, 25.8 * NS)}
    assert detector.reset_pulse(found, 1.2, overlaps) == 262e-12
    assert seen["start"] == pytest.approx(13 * NS - 0.75 * T_REF, abs=10 * PS)
    assert seen["threshold"] == 0.6 and seen["period"] == pytest.approx(T_REF, rel=1e-12, abs=0)


# Search for zero net charge

def fake_search(monkeypatch, offset, gain, runs):
    """A detector whose charge is gain x (measured - offset) a cycle, with the runs' offsets
    kept in runs."""
    corner = types.SimpleNamespace(dir=Path("."), vdd=1.2, vddh=1.5, name="tt")
    monkeypatch.setattr(detector, "refbuf_state",
                        lambda corner: (np.zeros(3), np.zeros(3), 0.4 * NS, 1.0))
    monkeypatch.setattr(detector, "probe", lambda corner, wire_load: (4.1 * NS, 1.0))

    monkeypatch.setattr(detector, "run_ngspice", lambda corner, name, text, cpu_limit: ("", 2.0))
    monkeypatch.setattr(detector, "read_record", lambda path, vectors, stop: {"stop": stop})

    def search_deck(corner, name, wire_load, band, vctrl, state, ref_delay, t_on, stop):
        runs.append((ref_delay, t_on))
        return name

    monkeypatch.setattr(detector, "search_deck", search_deck)

    def cycle_state(record, vdd, c1, c2, t_on):
        ref_first = t_on + T_REF / 4
        measured = 4.1 * NS - ref_first
        charge = gain * (measured - offset)
        return charge, measured, (ref_first, ref_first + 2 * T_REF)

    monkeypatch.setattr(detector, "cycle_state", cycle_state)
    return corner


@pytest.mark.parametrize("offset", [-14.7 * PS, 6.2 * PS])
def test_search_finds_the_zero_charge_offset(monkeypatch, offset):
    print(f"a detector at zero charge {offset / PS:+.1f} ps, charge gain 1.2 x Icp")
    icp = 234e-6
    runs = []
    corner = fake_search(monkeypatch, offset, 1.2 * icp, runs)
    found = detector.static_offset(corner, lambda net: 1e-15, 6, 0.6, 80e-12, 1.4e-12, icp,
                                   tolerance=0.2 * PS)
    assert found["offset"] == pytest.approx(offset, rel=0, abs=0.01 * PS)
    assert abs(found["charge"]) < icp * 0.2 * PS
    assert len(found["tried"]) == len(runs) <= 3
    assert found["cpu"] == pytest.approx(2.0 + 2.0 * len(runs), rel=1e-9)


def test_search_fails_when_the_charge_never_falls(monkeypatch):
    runs = []
    corner = fake_search(monkeypatch, 0.0, 0.0, runs)
    monkeypatch.setattr(detector, "cycle_state",
                        lambda record, vdd, c1, c2, t_on: (1e-15 * (1 + len(runs)), 0.0,
                                                           (0.0, 2 * T_REF)))
    with pytest.raises(BenchError, match="still|does not move|outside the search"):
        detector.static_offset(corner, lambda net: 1e-15, 6, 0.6, 80e-12, 1.4e-12, 234e-6)


# Where the estimates run

@pytest.mark.parametrize("value, expected", [(None, ("slow",)), ("slow", ("slow",)),
                                             ("all", None)])
def test_estimate_corners(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("BLOCKS_ESTIMATES", raising=False)
    else:
        monkeypatch.setenv("BLOCKS_ESTIMATES", value)
    assert blocks.estimate_corners() == expected


def test_estimate_corners_rejects_a_garbled_choice(monkeypatch):
    monkeypatch.setenv("BLOCKS_ESTIMATES", "tt")
    with pytest.raises(BenchError, match="must be 'slow' or 'all'"):
        blocks.estimate_corners()
