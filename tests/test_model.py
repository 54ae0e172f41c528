# ============================================================================
# test_model.py   known answers of the chain model and its block runs
# ============================================================================

import dataclasses
import math
import os

import numpy as np
import pytest

from lirlock import model, runs

CASES = os.path.join(os.path.dirname(__file__), "cases")


def hand_worked(**changes):
    """10 mV at rf for -50 dBm, a 40 MHz range at that drive and A of 30 mV."""
    values = dict(
        f_ring_hz=1.22e9, ring_lock_range_hz=40e6, ring_slope_range_hz=40e6, ring_tone_v=10e-3,
        emf_to_rf=5.0, nf_db=3.0, a_per_volt=3.0, psi_peak_deg=0.0, psi_deg=270.0,
        core_offset_hz=0.0, core_dbm=-50.0, noise_rms_v=0.1e-3, noise_density_v_rthz=50e-9, pole_hz=2e6)
    values.update(changes)
    return model.Parameters(**values)


# ----------------------------------------------------------------------------
# Adler's lock range
# ----------------------------------------------------------------------------

def test_adler_half_range_at_a_hand_worked_point():
    # 1.22 GHz x 0.05 / (3 sin 120 deg) = 23.479 MHz
    assert model.adler_half_range(1.22e9, 0.05) == pytest.approx(23.479e6, rel=1e-4)


def test_injection_ratio_inverts_the_range():
    full = 4 * model.adler_half_range(1.22e9, 0.05)
    assert model.injection_ratio(full, 1.22e9) == pytest.approx(0.05, rel=1e-12)


def test_emf_of_minus_50_dbm():
    # 10 nW into 50 ohm is 1 mV peak, so 2 mV of EMF
    assert model.emf_amplitude(-50) == pytest.approx(2e-3, rel=1e-9)


def test_lock_range_at_the_ring_runs_own_drive():
    assert model.lock_range(hand_worked(), -50) == pytest.approx(40e6, rel=1e-9)


def test_lock_range_doubles_with_the_tones_amplitude():
    parameters = hand_worked()
    doubled = -50 + 20 * math.log10(2)
    assert model.lock_range(parameters, doubled) == pytest.approx(2 * model.lock_range(parameters, -50), rel=1e-9)
    assert model.lock_range(parameters, -56.0206) == pytest.approx(20e6, rel=1e-4)


def test_lock_range_scales_with_the_ring_frequency():
    # The same injection ratio at half the ring frequency gives twice the range at 1.22 GHz
    assert model.lock_range(hand_worked(f_ring_hz=0.61e9), -50) == pytest.approx(80e6, rel=1e-9)


# ----------------------------------------------------------------------------
# Baseband step
# ----------------------------------------------------------------------------

def test_step_at_theta_270_rises_by_4_a_delta_over_range():
    # 30 mV x sin(2 asin(2 x 0.1 / 40)) = 0.29999 mV
    assert model.step(hand_worked(), -50, 0.1e6) == pytest.approx(0.29999e-3, rel=1e-4)


def test_step_sign_follows_theta():
    assert model.step(hand_worked(psi_deg=90.0), -50, 0.1e6) == pytest.approx(-0.29999e-3, rel=1e-4)


def test_phase_division_of_2_halves_the_step():
    parameters = hand_worked(ring_slope_range_hz=80e6)
    assert model.phase_division(parameters) == pytest.approx(2.0)
    assert model.step(parameters, -50, 0.1e6) == pytest.approx(0.15e-3, rel=1e-3)


def ideal_divider_phase(offset_hz, half_range_hz, step_s=50e-12, steps=40_000):
    """Settled divider phase of an ideal divide-by-two Adler ring, by integration.

    The divider moves at half the input offset, and the injection at twice its
    frequency pulls it with a pure sine of twice its phase.
    """
    phase = 0.0
    for _ in range(steps):
        phase += step_s * 2 * math.pi * (offset_hz / 2 - half_range_hz / 2 * math.sin(2 * phase))
    return phase


def test_ideal_divide_by_two_ring_reads_a_phase_division_of_2():
    # Edges at +-20 MHz, phases read at the centre and +-8 MHz as the ring run does
    half_range = 20e6
    phases = {name: 0.3 + ideal_divider_phase(sign * 8e6, half_range)
              for name, sign in (("centre", 0), ("high", 1), ("low", -1))}
    slope_range = runs.adler_fit(phases, 8e6)
    parameters = hand_worked(ring_lock_range_hz=2 * half_range, ring_slope_range_hz=slope_range)
    assert model.phase_division(parameters) == pytest.approx(2.0, rel=1e-6)


def test_ideal_ring_step_is_adlers():
    # With a division of 2 the mixer phase is asin(2 offset / range): 2 A / range at the centre
    parameters = hand_worked(ring_slope_range_hz=80e6)
    assert model.adler_gain(parameters, -50) == pytest.approx(2 * 30e-3 / 40e6, rel=1e-12)
    assert model.step(parameters, -50, 0.1e6) == pytest.approx(model.adler_gain(parameters, -50) * 0.1e6, rel=1e-3)


def test_adler_gain_at_minus_55_dbm_is_3_56_a_over_the_minus_50_range():
    parameters = hand_worked()
    amplitude = 30e-3 * 10 ** (-5 / 20)
    assert model.adler_gain(parameters, -55) == pytest.approx(3.557 * amplitude / 40e6, rel=1e-3)
    assert model.adler_gain(hand_worked(psi_deg=90.0), -55) == pytest.approx(-3.557 * amplitude / 40e6, rel=1e-3)


def test_core_offset_is_taken_out_of_theta():
    # A core run 10 MHz above the centre of a 40 MHz range reads theta + 2 asin(0.5)
    parameters = hand_worked(core_offset_hz=10e6, psi_deg=270.0 + 60.0)
    assert math.degrees(model.centre_theta(parameters)) % 360 == pytest.approx(270.0, abs=1e-9)


def test_offset_outside_the_range_is_refused():
    with pytest.raises(model.ModelError):
        model.step(hand_worked(), -50, 1e6, offset_hz=19.5e6)


def test_step_error_db():
    assert model.step_error_db(1e-3, 1e-3) == 0
    assert model.step_error_db(2e-3, 1e-3) == pytest.approx(6.0206, rel=1e-4)
    assert model.step_error_db(1e-3, 2e-3) == pytest.approx(6.0206, rel=1e-4)
    assert model.step_error_db(-1e-3, 1e-3) == math.inf
    with pytest.raises(model.ModelError):
        model.step_error_db(1e-3, 0.0)


# ----------------------------------------------------------------------------
# BER
# ----------------------------------------------------------------------------

def test_noise_bandwidth_of_one_pole():
    # pi / 2 x 2.5 MHz
    assert model.noise_bandwidth([2.5e6]) == pytest.approx(3.92699e6, rel=1e-5)


@pytest.mark.parametrize("poles", [[2.5e6, 0.7e6], [0.7e6, 2.5e6]])
def test_noise_bandwidth_of_the_slicer_behind_the_front_end(poles):
    # pi / 2 x 0.7 x 2.5 / 3.2 MHz
    assert model.noise_bandwidth(poles) == pytest.approx(0.85903e6, rel=1e-5)


def test_noise_bandwidth_with_a_high_pass():
    # pi / 2 x p^2 / (c + p) with p 2 MHz and c 100 kHz
    assert model.noise_bandwidth([2e6], 0.1e6) == pytest.approx(2.99199e6, rel=1e-5)


@pytest.mark.parametrize("poles", [[], [0.0], [-1e6], [math.nan]])
def test_noise_bandwidth_refuses_bad_poles(poles):
    with pytest.raises(model.ModelError):
        model.noise_bandwidth(poles)


def test_front_end_snr_at_a_hand_worked_point():
    # 0.8 x 1.0 mV/MHz x 0.25 MHz over 0.05 uV/rtHz x sqrt(3.927 MHz) = 0.2 mV / 99.08 uV
    assert model.front_end_snr(1e-9, 0.05e-6) == pytest.approx(2.0185, rel=1e-4)
    assert model.front_end_snr(-1e-9, 0.05e-6) == pytest.approx(-2.0185, rel=1e-4)
    assert model.front_end_snr(1e-9, 0.1e-6) == pytest.approx(1.00925, rel=1e-4)


@pytest.mark.parametrize("gain, density", [(1e-9, 0.0), (1e-9, -0.05e-6), (math.nan, 0.05e-6), (1e-9, math.inf)])
def test_front_end_snr_refuses_bad_inputs(gain, density):
    with pytest.raises(model.ModelError):
        model.front_end_snr(gain, density)


def test_mixer_noise_behind_the_slicer():
    # 50 nV/rtHz over pi / 2 x 0.7 x 2 / 2.7 MHz = 45.11 uV; alone it is the measured rms
    parameters = hand_worked()
    assert model.mixer_noise_rms(parameters) == 0.1e-3
    assert model.mixer_noise_rms(parameters, 0.7e6) == pytest.approx(45.11e-6, rel=1e-3)


def test_ber_of_a_known_snr():
    assert model.ber_of_snr(3.4) == pytest.approx(3.369e-4, rel=1e-3)
    assert model.ber_of_snr(0.0) == pytest.approx(0.5)


def test_prbs7_is_maximal():
    bits = model.prbs(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert abs(bits[:127].sum()) == 1


def test_gfsk_deviation_peaks_at_250_khz():
    time, deviation, _ = model.gfsk_deviation(np.ones(12))
    assert deviation[len(time) // 2] == pytest.approx(250e3, rel=1e-3)


def test_gfsk_deviation_of_a_pattern_shorter_than_the_pulse():
    long_time, long_deviation, _ = model.gfsk_deviation(np.array([0, 0, 0, 0, 1, -1, 1, 0, 0, 0, 0]))
    time, deviation, _ = model.gfsk_deviation(np.array([1, -1, 1]))
    assert len(deviation) == len(time) == 3 * model.STEPS_PER_BIT
    middle = slice(4 * model.STEPS_PER_BIT, 7 * model.STEPS_PER_BIT)
    assert np.allclose(deviation, long_deviation[middle])
    assert deviation[len(time) // 2] < 0 < deviation[model.STEPS_PER_BIT // 2]


def test_detector_with_little_noise_makes_no_errors():
    assert model.bit_error_rate(hand_worked(noise_rms_v=1e-9), -50, 0.0) < 1e-12


def test_detector_of_the_wrong_sign_makes_errors():
    assert model.bit_error_rate(hand_worked(noise_rms_v=1e-9, psi_deg=90.0), -50, 0.0) > 0.9


def test_detector_loses_lock_outside_the_range():
    assert model.bit_error_rate(hand_worked(), -50, 19.9e6) == 0.5


def test_planned_slicer_lowers_the_error_rate():
    # 50 nV/rtHz is 70 uV over the front end's 2 MHz pole, under the 0.1 mV it carries
    parameters = hand_worked(noise_rms_v=70e-6, noise_density_v_rthz=50e-9, ring_lock_range_hz=200e6)
    alone = model.bit_error_rate(parameters, -50, 0.0)
    behind = model.bit_error_rate(parameters, -50, 0.0, slicer_hz=model.SLICER_POLE_HZ)
    assert 0 < behind < alone < 0.5


def test_planned_slicer_keeps_the_wrong_sign():
    parameters = hand_worked(noise_rms_v=1e-9, noise_density_v_rthz=1e-12, psi_deg=90.0)
    assert model.bit_error_rate(parameters, -50, 0.0, slicer_hz=model.SLICER_POLE_HZ) > 0.9


def test_detector_error_rate_falls_as_noise_falls():
    noisy = model.bit_error_rate(hand_worked(noise_rms_v=2e-3), -50, 0.0)
    quiet = model.bit_error_rate(hand_worked(noise_rms_v=0.5e-3), -50, 0.0)
    assert 0 < quiet < noisy < 0.5


def test_sensitivity_interpolates_in_log_ber():
    assert model.sensitivity([-62, -60], [1e-2, 1e-4]) == pytest.approx(-61.0)


def test_sensitivity_takes_the_region_that_holds_to_the_top():
    powers = [-70, -69, -68, -67, -66]
    assert model.sensitivity(powers, [1e-2, 1e-4, 1e-2, 1e-4, 1e-5]) == pytest.approx(-67.5)
    assert model.sensitivity(powers, [1e-4, 1e-5, 1e-2, 1e-4, 1e-5]) == pytest.approx(-67.5)


def test_sensitivity_none_when_never_reached():
    assert model.sensitivity([-60, -50, -40], [0.3, 0.3, 0.3]) is None


def test_sensitivity_refuses_falling_powers():
    with pytest.raises(model.ModelError):
        model.sensitivity([-50, -60], [1e-2, 1e-4])


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, hand_worked())
    assert model.read_parameters(path) == hand_worked()


def test_case_parameter_file_reads():
    parameters = model.read_parameters(os.path.join(CASES, "model_parameters.json"))
    assert parameters.ring_lock_range_hz == 40e6


@pytest.mark.parametrize("name", ["model_parameters_garbled.json", "model_parameters_missing.json",
                                  "model_parameters_text.json", "model_parameters_no_density.json",
                                  "no_such_file.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(model.ModelError):
        model.read_parameters(os.path.join(CASES, name))


def test_negative_range_fails(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, dataclasses.replace(hand_worked(), ring_lock_range_hz=-1.0))
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


# ----------------------------------------------------------------------------
# Block-run extractors
# ----------------------------------------------------------------------------

def adler_phases(range_hz, offset_hz, beta, shift_hz, division=2.0):
    return {name: beta + math.asin(2 * (sign * offset_hz + shift_hz) / range_hz) / division
            for name, sign in (("centre", 0), ("high", 1), ("low", -1))}


def test_adler_fit_of_an_ideal_ring_is_twice_its_range():
    phases = adler_phases(50e6, 8e6, 1.0, 2e6)
    assert runs.adler_fit(phases, 8e6) == pytest.approx(100e6, rel=1e-9)


def test_adler_fit_of_a_steeper_ring():
    # A phase that moves 2 / 1.5 times as far at the centre reads 1.5 times the range
    phases = adler_phases(50e6, 1e6, 1.0, 0.0, division=1.5)
    assert runs.adler_fit(phases, 1e6) == pytest.approx(75e6, rel=1e-3)


def test_adler_fit_across_the_phase_wrap():
    phases = adler_phases(30e6, 8e6, math.pi - 0.05, -1e6)
    phases = {name: math.remainder(value, 2 * math.pi) for name, value in phases.items()}
    assert runs.adler_fit(phases, 8e6) == pytest.approx(60e6, rel=1e-9)


def test_adler_fit_refuses_a_falling_phase():
    phases = adler_phases(50e6, 8e6, 1.0, 0.0)
    phases["high"], phases["low"] = phases["low"], phases["high"]
    with pytest.raises(runs.RunError):
        runs.adler_fit(phases, 8e6)


@pytest.mark.parametrize("phase_deg", [30.0, 300.0])
def test_rf_phase_at_lo_edges(phase_deg):
    f_lo = 1.22e9
    time = np.linspace(0, 60e-9, 60001)
    lo = np.sin(2 * math.pi * f_lo * time)
    rf = 0.01 * np.sin(2 * math.pi * 2 * f_lo * time + math.radians(phase_deg))
    psi, amplitude = runs.rf_phase_at_lo(time, lo, rf, 2 * f_lo, 10e-9, 50e-9)
    assert psi == pytest.approx(phase_deg, abs=0.05)
    assert amplitude == pytest.approx(0.01, rel=1e-3)


def test_rf_phase_needs_a_locked_lo():
    time = np.linspace(0, 60e-9, 60001)
    lo = np.sin(2 * math.pi * 1.25e9 * time)
    rf = np.sin(2 * math.pi * 2.44e9 * time)
    with pytest.raises(runs.RunError):
        runs.rf_phase_at_lo(time, lo, rf, 2.44e9, 10e-9, 50e-9)


def test_block_runs_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runs.RunError):
        runs.setting("SIGNOFF_DIR")


def test_figures_in_keeps_name_number_lines():
    lines = ["nf_db = 4.0161", "Note: no compatibility mode", "pole_hz = 1.62e+06", "code = none", "x=3"]
    assert runs.figures_in(lines) == {"nf_db": 4.0161, "pole_hz": 1.62e6, "x": 3.0}


# ----------------------------------------------------------------------------
# Swept lock edges and the ring's shape
# ----------------------------------------------------------------------------

def test_slow_sweep_reads_the_static_edge():
    reading = model.sweep_reading(20e6, 40e6, 1e12)
    assert 20e6 <= reading < 20.5e6


def test_faster_sweep_reads_later():
    slow = model.sweep_reading(17e6, 65e6, 50e12)
    fast = model.sweep_reading(17e6, 65e6, 200e12)
    assert 17e6 < slow < fast


def test_half_range_from_reading_inverts_the_sweep():
    reading = model.sweep_reading(17e6, 65e6, 200e12)
    assert model.half_range_from_reading(reading, 65e6, 200e12) == pytest.approx(17e6, rel=1e-3)


def test_ring_shape_of_a_trapezoid():
    period, rise, fall, duty = 820e-12, 300e-12, 250e-12, 0.53
    time = np.arange(0, 40 * period, 1e-12)
    phase = np.mod(time, period)
    high_end = rise / 2 + duty * period - fall / 2
    wave = np.interp(phase, [0, rise, high_end, high_end + fall, period], [0.0, 1.8, 1.8, 0.0, 0.0])
    shape = runs.ring_shape(time, wave, 5 * period, 35 * period)
    assert shape["low"] == pytest.approx(0.0, abs=1e-6)
    assert shape["high"] == pytest.approx(1.8, rel=1e-6)
    assert shape["rise"] == pytest.approx(rise, rel=0.01)
    assert shape["fall"] == pytest.approx(fall, rel=0.01)
    assert shape["duty"] == pytest.approx(duty, rel=0.01)


def test_tone_phase_at_lo_adds_the_front_ends_lag():
    f_tone = 2.44e9
    time = np.linspace(0, 60e-9, 60001)
    lo = np.sin(2 * math.pi * f_tone / 2 * time)
    assert runs.tone_phase_at_lo(time, lo, f_tone, 10e-9, 50e-9, 30.0) == pytest.approx(30.0, abs=0.05)
    assert runs.tone_phase_at_lo(time, -lo, f_tone, 10e-9, 50e-9, 30.0) == pytest.approx(30.0, abs=0.05)
