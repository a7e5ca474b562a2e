# Jitter budget tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import benchparts  # noqa: E402
import blocks  # noqa: E402
import jitter  # noqa: E402
from spicerun import BenchError  # noqa: E402

F_OSC = 5e9
PERIOD = 1 / F_OSC


def report(text):
    print(f"test_jitter: {text}", flush=True)


# Kicks on a known sinusoidal response

def kicked_sine(sensitivity, charge, kicks, step=0.25e-12):
    """Crossings of a sine, and of the same sine whose phase jumps by sensitivity(x) * charge
    at each kick, x being the kick's phase after the last rising crossing."""
    stop = kicks[-1] + 4 * PERIOD
    time = np.arange(0, stop, step)
    phase = np.zeros_like(time)
    for kick in kicks:
        x = 2 * np.pi * (kick / PERIOD % 1.0)
        phase[time >= kick] += sensitivity(x) * charge
    reference = np.sin(2 * np.pi * F_OSC * time)
    shifted = np.sin(2 * np.pi * F_OSC * time + phase)
    return time, reference, shifted


def test_isf_of_a_known_sinusoidal_response():
    report("ISF from 24 kicks on a sine whose sensitivity is -3e12 sin(x) + 1e12 rad/C")
    kicks = jitter.kick_times(1e-9, PERIOD)
    charge = 5e-15

    def truth(x):
        return -3e12 * np.sin(x) + 1e12

    time, reference, shifted = kicked_sine(truth, charge, kicks)
    ref_cross = jitter.crossings(time, reference)
    shifts = jitter.kick_shifts(ref_cross, jitter.crossings(time, shifted), kicks, PERIOD)
    phases = jitter.kick_phases(jitter.crossings(time, reference, 1), kicks, PERIOD)
    assert np.allclose(np.sort(phases), 2 * np.pi * np.arange(24) / 24, atol=1e-3)
    fit = jitter.isf_fit(phases, shifts / charge)
    assert fit[0] == pytest.approx(1e12, rel=0.01, abs=0)
    assert fit[2] == pytest.approx(-3e12, rel=0.01, abs=0)
    assert abs(fit[1]) < 0.01e12
    assert jitter.isf_rms(fit) == pytest.approx(math.sqrt(1e24 + 4.5e24), rel=0.01, abs=0)


def kicked_run(sensitivity, charge, square, kicks, step=0.25e-12):
    """A sine whose phase jumps at each kick by sensitivity(x) * charge + square * charge^2,
    x being its own phase at the kick."""
    stop = kicks[-1] + 4 * PERIOD
    time = np.arange(0, stop, step)
    phase = np.zeros_like(time)
    total = 0.0
    for kick in kicks:
        x = (2 * np.pi * kick / PERIOD + total) % (2 * np.pi)
        jump = sensitivity(x) * charge + square * charge ** 2
        phase[time >= kick] += jump
        total += jump
    return time, np.sin(2 * np.pi * F_OSC * time + phase)


def test_opposite_kicks_cancel_the_square_term():
    report("kicks of +-5 fC on a sine whose shift has a term in the square of the charge")
    kicks = jitter.kick_times(1e-9, PERIOD)
    charge = 5e-15
    time, plus = kicked_run(lambda x: 3e12 * np.cos(x), charge, 4e26, kicks)
    _, minus = kicked_run(lambda x: 3e12 * np.cos(x), -charge, 4e26, kicks)
    shifts = jitter.kick_shifts(jitter.crossings(time, minus), jitter.crossings(time, plus), kicks, PERIOD)
    first = jitter.kick_phases(jitter.crossings(time, plus, 1), kicks, PERIOD)
    second = jitter.kick_phases(jitter.crossings(time, minus, 1), kicks, PERIOD)
    phases = np.angle(np.exp(1j * first) + np.exp(1j * second)) % (2 * np.pi)
    fit = jitter.isf_fit(phases, shifts / (2 * charge))
    assert fit[1] == pytest.approx(3e12, rel=0.01, abs=0)
    assert abs(fit[0]) < 0.01e12
    single = jitter.isf_fit(first, jitter.kick_shifts(jitter.crossings(time, np.sin(2 * np.pi * F_OSC * time)),
                                                      jitter.crossings(time, plus), kicks, PERIOD) / charge)
    assert single[0] > 1.5e12


def test_advance_is_positive():
    kicks = jitter.kick_times(1e-9, PERIOD)
    time, reference, shifted = kicked_sine(lambda x: 2e12, 5e-15, kicks)
    shifts = jitter.kick_shifts(jitter.crossings(time, reference), jitter.crossings(time, shifted),
                                kicks, PERIOD)
    assert np.allclose(shifts, 0.01, rtol=0.01)


def test_kicks_fail_on_mismatched_or_large_records():
    kicks = jitter.kick_times(1e-9, PERIOD)
    time, reference, shifted = kicked_sine(lambda x: 2e12, 5e-15, kicks)
    ref_cross = jitter.crossings(time, reference)
    with pytest.raises(BenchError, match="reference crossings"):
        jitter.kick_shifts(ref_cross, ref_cross[: ref_cross.size // 2], kicks, PERIOD)
    with pytest.raises(BenchError, match="quarter period"):
        jitter.kick_shifts(ref_cross, ref_cross + 0.3 * PERIOD, kicks, PERIOD)
    with pytest.raises(BenchError, match="before the first kick"):
        jitter.kick_shifts(ref_cross, ref_cross - 1e-13, kicks, PERIOD)
    with pytest.raises(BenchError, match="not finite"):
        jitter.isf_fit(np.linspace(0, 6, 24), np.full(24, np.nan))


# Oscillator noise

def test_white_noise_through_hajimiri_form():
    report("Hajimiri form: gamma 1/sqrt2, 1e-22 A^2/Hz, q_max 1 pC, 1 MHz")
    level = jitter.hajimiri_l(1e6, 1 / math.sqrt(2), 1e-22, 1e-12)
    assert 10 * math.log10(level) == pytest.approx(-121.98, abs=0.02)


def test_oscillator_psd_matches_hajimiri_for_a_sine_isf():
    q_max = 1e-12
    phases = 2 * np.pi * np.arange(12) / 12
    sensitivity = np.cos(phases) / q_max
    psd = jitter.oscillator_psd([1e6], sensitivity, np.full(12, 1e-22))["white"]
    expected = jitter.hajimiri_l(1e6, 1 / math.sqrt(2), 1e-22, q_max)
    assert psd[0] / 2 == pytest.approx(expected, rel=1e-6, abs=0)


def test_tail_noise_enters_through_the_signed_mean():
    sensitivity = np.array([1.0, 1.0, -1.0, -1.0])
    transfer = np.array([1.0, 1.0, -1.0, -1.0])
    freq = [1 / (2 * np.pi)]
    terms = jitter.oscillator_psd(freq, sensitivity, np.zeros(4), np.full((4, 1), 4.0), transfer, [4.0])
    assert terms["tail"][0] == pytest.approx(4.0)
    assert terms["pair"][0] == pytest.approx(0.0)
    flipped = jitter.oscillator_psd(freq, sensitivity, np.zeros(4), np.full((4, 1), 4.0),
                                    np.array([1.0, -1.0, 1.0, -1.0]), [4.0])
    assert flipped["tail"][0] == pytest.approx(0.0)


def test_rest_of_the_baseband_follows_each_device_share():
    sensitivity = np.array([1.0, 1.0, -1.0, -1.0])
    transfer = np.array([1.0, 1.0, -1.0, -1.0])
    terms = jitter.oscillator_psd([1 / (2 * np.pi)], sensitivity, np.zeros(4), np.full((4, 1), 2.0),
                                  transfer, [0.0])
    assert terms["tail"][0] == pytest.approx(0.0)
    assert terms["pair"][0] == pytest.approx(1.0)


def test_oscillator_noise_fails_on_bad_shapes():
    with pytest.raises(BenchError, match="points by frequencies"):
        jitter.oscillator_psd([1e6], np.ones(4), np.zeros(4), np.ones((3, 1)), np.ones(4), [1.0])
    with pytest.raises(BenchError, match="no tail transfer"):
        jitter.oscillator_psd([1e6], np.ones(4), np.zeros(4), np.ones((4, 1)), np.zeros(4), [1.0])


# Integration and conversions

def test_integral_of_flat_l():
    freq = np.logspace(3, 9, 200)
    result = jitter.integrate_jitter(freq, np.full(200, 1e-12))
    assert result == pytest.approx(math.sqrt(2e-12 * (78e6 - 10e3)) / (2 * math.pi * 1e10), rel=1e-3, abs=0)
    assert result == pytest.approx(198.77e-15, rel=1e-3, abs=0)


def test_integral_of_falling_l():
    freq = np.logspace(3, 9, 200)
    level = 1e-8 * (1e4 / freq) ** 2
    expected = math.sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 78e6)) / (2 * math.pi * 1e10)
    assert jitter.integrate_jitter(freq, level) == pytest.approx(expected, rel=2e-3, abs=0)


def test_integration_fails_on_bad_curves():
    freq = np.logspace(3, 9, 5)
    with pytest.raises(BenchError, match="not finite"):
        jitter.integrate_jitter(freq, np.array([1e-12, np.nan, 1e-12, 1e-12, 1e-12]))
    with pytest.raises(BenchError, match="not the band"):
        jitter.integrate_jitter(np.logspace(5, 9, 5), np.full(5, 1e-12))
    with pytest.raises(BenchError, match="one length"):
        jitter.integrate_jitter(freq, np.full(4, 1e-12))


def test_time_psd_to_single_sideband():
    report("1e-30 s^2/Hz at 10 GHz: (2 pi 1e10)^2 x 1e-30 / 2 = 1.9739e-9 /Hz, -87.05 dBc/Hz")
    assert jitter.to_l(1e-30, 1e10) == pytest.approx(1.9739e-9, rel=1e-4, abs=0)
    # rms of a flat one-sided time PSD S over a band B is sqrt(S B)
    freq = np.logspace(3, 9, 200)
    level = jitter.to_l(np.full(200, 1e-30), 1e10)
    assert jitter.integrate_jitter(freq, level) == pytest.approx(
        math.sqrt(1e-30 * (78e6 - 10e3)), rel=1e-3, abs=0)


def test_doubling_adds_six_db():
    assert jitter.doubled_db(-100.0) == pytest.approx(-93.979, abs=1e-3)
    assert 10 * math.log10(jitter.to_l(4e-30, 1e10) / jitter.to_l(1e-30, 1e10)) == pytest.approx(6.0206, abs=1e-3)


def test_stage_noise_over_slope():
    report("two stages: 1e-16 V^2/Hz each of their own, slopes 2 and 8 V/ns")
    freq = np.logspace(3, 10, 701)
    flat = np.full(freq.size, 1e-16)
    spectra = [flat, 16 * flat + flat]
    gains = [np.full(freq.size, 2.0), np.full(freq.size, 8.0)]
    psd, sigmas = jitter.stage_psd(freq, spectra, gains, [2e9, 8e9], [1.0, 1.0], 156.25e6,
                                   np.array([1e5]))
    span = 1e10 - 1e3
    assert sigmas[0] == pytest.approx(math.sqrt(1e-16 / 4e18 * span), rel=1e-3, abs=0)
    assert sigmas[1] == pytest.approx(math.sqrt(1e-16 / 64e18 * span), rel=1e-3, abs=0)
    per_hz = 1e-16 / 4e18 + 1e-16 / 64e18
    folded = 2 * per_hz * (1e10 - 156.25e6 / 2) / 156.25e6
    assert psd[0] == pytest.approx(per_hz + folded, rel=0.01, abs=0)


def test_gain_below_the_crossing_frequency_is_limited():
    report("one stage with a 1 MHz pole and a crossing at 1 GHz")
    freq = np.logspace(3, 10, 701)
    gain = 100 / np.sqrt(1 + (freq / 1e6) ** 2)
    density = 1e-20 * gain ** 2
    _, sigmas = jitter.stage_psd(freq, [density], [gain], [2 * np.pi * 1e9], [1.0], 156.25e6, freq)
    at_crossing = 1e-20 * (100 / math.sqrt(1 + 1e6)) ** 2
    expected = at_crossing * (1e9 - 1e3) + 1e-20 * 1e4 * 1e12 * (1 / 1e9 - 1 / 1e10)
    assert sigmas[0] == pytest.approx(math.sqrt(expected) / (2 * np.pi * 1e9), rel=0.02, abs=0)


def test_stages_fail_on_mismatched_records():
    freq = np.logspace(3, 10, 11)
    with pytest.raises(BenchError, match="do not match"):
        jitter.stage_psd(freq, [np.ones(11)], [np.ones(11), np.ones(11)], [1e9], [1.0], 1e8, freq)
    with pytest.raises(BenchError, match="positive"):
        jitter.stage_psd(freq, [np.ones(11)], [np.zeros(11)], [1e9], [1.0], 1e8, freq)


def test_sampled_psd():
    assert jitter.sampled_psd(1e-12, 156.25e6) == pytest.approx(1.28e-32, rel=1e-9, abs=0)


def test_pump_white_noise_scales_with_duty():
    report("pump: flat 1e-22 A^2/Hz on for 5.7% of each cycle")
    freq = np.logspace(3, math.log10(2e10), 200)
    duty, icp, f_ref = 0.0573, 200e-6, 156.25e6
    psd = jitter.pump_psd([1e5], freq, np.full(200, 1e-22), duty, icp, f_ref)
    assert psd[0] == pytest.approx(duty * 1e-22 / (icp * f_ref) ** 2, rel=0.03, abs=0)
    assert jitter.pump_psd([1e5], freq, np.full(200, 1e-22), 2 * duty, icp, f_ref)[0] \
        == pytest.approx(2 * psd[0], rel=0.05, abs=0)


def test_pump_slow_noise_scales_with_duty_squared():
    freq = np.logspace(3, math.log10(2e10), 200)
    duty, icp, f_ref = 0.0573, 200e-6, 156.25e6
    slow = np.where(freq < 1e6, 1e-18, 1e-30)
    psd = jitter.pump_psd([1e4], freq, slow, duty, icp, f_ref)
    assert psd[0] == pytest.approx(duty ** 2 * 1e-18 / (icp * f_ref) ** 2, rel=0.01, abs=0)
    with pytest.raises(BenchError, match="duty"):
        jitter.pump_psd([1e4], freq, slow, 1.5, icp, f_ref)


# Loop shaping

LOOP = dict(icp=234e-6, kvco=200e6, r=12e3, c1=80e-12, c2=1.33e-12, n_div=32)


def test_low_pass_meets_the_closed_form_bandwidth():
    bandwidth, _ = blocks.closed_loop(LOOP["icp"], LOOP["kvco"], LOOP["r"], LOOP["c1"], LOOP["c2"])
    report(f"closed form {bandwidth / 1e6:.3f} MHz")
    gain = jitter.open_loop([bandwidth], **LOOP)
    assert abs(jitter.low_pass(gain)[0]) == pytest.approx(10 ** (-3 / 20), rel=1e-3, abs=0)
    assert abs(jitter.low_pass(jitter.open_loop([1e4], **LOOP))[0]) == pytest.approx(1.0, abs=1e-3)


def test_high_pass_rises_forty_db_a_decade():
    gain = jitter.open_loop([1e4, 2e4, 1e10], **LOOP)
    shaped = np.abs(jitter.high_pass(gain))
    assert shaped[1] / shaped[0] == pytest.approx(4.0, rel=0.02, abs=0)
    assert shaped[2] == pytest.approx(1.0, abs=1e-3)
    assert np.allclose(jitter.low_pass(gain) + jitter.high_pass(gain), 1.0)


def test_resistor_noise_is_band_pass():
    report("zero resistor to time error at 10 kHz, inside the loop, and at 1 GHz, outside it")
    r, c1, c2, f_vco = LOOP["r"], LOOP["c1"], LOOP["c2"], 5e9
    freq = np.array([1e4, 2e4, 1e9])
    gain = jitter.open_loop(freq, **LOOP)
    shaped = np.abs(jitter.resistor_to_time(freq, gain, LOOP["kvco"], r, c1, c2, f_vco))
    assert shaped[1] / shaped[0] == pytest.approx(2.0, rel=0.02, abs=0)

    # Outside the loop the pump is open, so the noise drives R, C1 and C2 in series,
    # vctrl = vn C1 / (C1 + C2 + s R C1 C2), and the VCO integrates it to a phase
    # 2 pi Kvco vctrl / s, a time error of that phase over 2 pi f_vco.
    pole = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    to_vctrl = c1 / (c1 + c2) / math.hypot(1, 1e9 / pole)
    outside = LOOP["kvco"] * to_vctrl / 1e9 / (2 * math.pi * f_vco)
    assert shaped[2] == pytest.approx(outside, rel=1e-3, abs=0)

    # Inside the loop vctrl is held, so the pump carries the current that the noise drives
    # through R and C1, s C1 vn / (1 + s R C1), at Icp f_ref for each second of edge error.
    zero = 1 / (2 * math.pi * r * c1)
    current = 2 * math.pi * 1e4 * c1 / math.hypot(1, 1e4 / zero)
    inside = current / (LOOP["icp"] * f_vco / LOOP["n_div"])
    assert shaped[0] == pytest.approx(inside, rel=1e-3, abs=0)


def test_injection_follows_inside_the_lock_range():
    assert abs(jitter.injection(1e6, 200e6)) == pytest.approx(1.0, abs=1e-4)
    assert abs(jitter.injection(200e6, 200e6)) == pytest.approx(1 / math.sqrt(2))


# Picks

def test_dominant_in_both_orders():
    assert jitter.dominant({"vco": 3e-13, "cp": 2e-13}) == "vco"
    assert jitter.dominant({"cp": 2e-13, "vco": 3e-13}) == "vco"
    assert jitter.dominant({"vco": 2e-13, "cp": 3e-13}) == "cp"
    with pytest.raises(BenchError):
        jitter.dominant({})


def test_slew_takes_the_crossing_slope():
    time = np.linspace(0, 1e-9, 2001)
    value = 0.3 * np.sin(2 * np.pi * 5e9 * time)
    assert jitter.slew_at(time, value, 0.0) == pytest.approx(2 * math.pi * 5e9 * 0.3, rel=1e-3, abs=0)
    with pytest.raises(BenchError, match="never crosses"):
        jitter.slew_at(time, value, 1.0)


# Records

def write(path, text):
    path.write_text(text)
    return path


def test_read_spectrum_squares_the_density(tmp_path):
    path = write(tmp_path / "good.txt", "frequency noise1.onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n1e5 5e-10\n")
    freq, density = jitter.read_spectrum(path)
    assert np.allclose(freq, [1e3, 1e4, 1e5])
    assert np.allclose(density, [4e-18, 1e-18, 2.5e-19], rtol=1e-9, atol=0)
    assert jitter.density_at(freq, density, 1e4) == pytest.approx(1e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    ("frequency noise1.onoise_spectrum\n1e3 2e-9\n1e4 abc\n1e5 1e-9\n", "non-numeric"),
    ("frequency noise1.onoise_spectrum\n1e3 2e-9\n1e4 nan\n1e5 1e-9\n", "not two finite"),
    ("frequency noise1.onoise_spectrum\n1e3 2e-9\n1e4\n1e5 1e-9\n", "not two finite"),
    ("time v(out)\n1e3 2e-9\n1e4 1e-9\n1e5 1e-9\n", "not a noise spectrum"),
    ("frequency noise1.onoise_spectrum\n1e3 2e-9\n", "not a noise spectrum"),
    ("frequency noise1.onoise_spectrum\n1e4 2e-9\n1e3 1e-9\n1e5 1e-9\n", "do not rise"),
])
def test_read_spectrum_fails_on_garbled(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        jitter.read_spectrum(write(tmp_path / "bad.txt", text))


def test_read_spectrum_fails_on_missing(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        jitter.read_spectrum(tmp_path / "absent.txt")


def test_density_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="outside"):
        jitter.density_at(np.array([1e3, 1e4]), np.array([1.0, 1.0]), 1e6)


def test_truncated_record_fails(tmp_path):
    path = write(tmp_path / "chain.txt", "time v(tank_p) v(tank_n)\n0 1 1\n1e-12 1 1\n2e-12 1 1\n")
    with pytest.raises(BenchError, match="short of the stop time"):
        benchparts.read_record(path, ["v(tank_p)", "v(tank_n)"], 1e-9)
    with pytest.raises(BenchError, match="no column"):
        benchparts.read_record(path, ["v(tail)"], 2e-12)


# Curves and figure

def test_curves_round_trip_and_plot(tmp_path):
    freq = np.logspace(3, 9, 7)
    curves = {name: np.full(7, 1e-14 * (index + 1)) for index, name in enumerate(jitter.SOURCES)}
    total = sum(curves.values())
    jitter.write_curves(tmp_path / "phase_noise.txt", freq, curves, total)
    back = jitter.read_curves(tmp_path / "phase_noise.txt")
    assert np.allclose(back["freq"], freq)
    assert np.allclose(back["curves"]["vco"], curves["vco"], rtol=1e-6, atol=0)
    assert np.allclose(back["total"], total, rtol=1e-6, atol=0)
    jitter.plot_noise(back, tmp_path / "noise.png", "test")
    assert 0 < (tmp_path / "noise.png").stat().st_size < 100_000


def test_curves_missing_a_source_fail(tmp_path):
    path = write(tmp_path / "phase_noise.txt", "frequency total vco\n1e3 1e-12 1e-12\n1e4 1e-13 1e-13\n")
    with pytest.raises(BenchError, match="no column"):
        jitter.read_curves(path)
