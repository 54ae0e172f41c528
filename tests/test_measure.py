# ============================================================================
# test_measure.py   known answers of the bench extractors
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from lirlock import measure

CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Synthetic divider
# ----------------------------------------------------------------------------

def adler_error(detuning_hz, half_range_hz, start_cycles, run_s, step_s=5e-10):
    """Divider phase error in cycles under Adler's equation, sampled every step_s."""
    def slope(error):
        return detuning_hz - half_range_hz * math.sin(2 * math.pi * error)

    times = np.arange(0.0, run_s + step_s, step_s)
    error = np.empty_like(times)
    error[0] = start_cycles
    for index in range(1, len(times)):
        value = error[index - 1]
        k1 = slope(value)
        k2 = slope(value + 0.5 * step_s * k1)
        k3 = slope(value + 0.5 * step_s * k2)
        k4 = slope(value + step_s * k3)
        error[index] = value + step_s * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return times, error


def divider_wave(f_tone, error_times, error, run_s, sample_s):
    time = np.arange(0.0, run_s, sample_s)
    phase = 0.5 * f_tone * time + np.interp(time, error_times, error)
    return time, np.sin(2 * math.pi * phase)


def tone(f_tone):
    return lambda time: measure.tone_cycles(time, f_tone)


# ----------------------------------------------------------------------------
# Lock drift
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("detuning", case("slip.json")["slip_detuning"])
@pytest.mark.parametrize("start", case("slip.json")["start_cycles"])
def test_slow_slip_just_outside_lock_is_caught(detuning, start):
    spec = case("slip.json")
    times, error = adler_error(detuning * spec["half_range_hz"], spec["half_range_hz"], start, spec["run_s"])
    time, wave = divider_wave(spec["f_tone_hz"], times, error, spec["run_s"], spec["sample_s"])
    drift = measure.drift_cycles(time, wave, tone(spec["f_tone_hz"]))
    assert drift > 0.05


@pytest.mark.parametrize("detuning", case("slip.json")["lock_detuning"])
def test_divider_just_inside_lock_reads_locked(detuning):
    spec = case("slip.json")
    times, error = adler_error(detuning * spec["half_range_hz"], spec["half_range_hz"], 0.0, spec["run_s"])
    time, wave = divider_wave(spec["f_tone_hz"], times, error, spec["run_s"], spec["sample_s"])
    assert measure.drift_cycles(time, wave, tone(spec["f_tone_hz"])) < 0.02


def test_constant_beat_reads_its_drift():
    f_tone, beat = 2.44e9, 1e6
    time = np.arange(0.0, 1.6e-6, 5e-12)
    wave = np.sin(2 * math.pi * (0.5 * f_tone + beat) * time)
    drift = measure.drift_cycles(time, wave, tone(f_tone))
    assert drift == pytest.approx(beat * 200e-9, rel=0.02)


def test_divide_by_three_is_not_lock():
    f_tone = 2.44e9
    time = np.arange(0.0, 1.6e-6, 5e-12)
    wave = np.sin(2 * math.pi * f_tone / 3 * time)
    assert measure.drift_cycles(time, wave, tone(f_tone)) > 1


def test_drift_follows_the_stepped_tone():
    f_tone, step = 2.44e9, 1e6
    time = np.arange(0.0, 1.6e-6, 5e-12)
    reference = measure.tone_cycles(time, f_tone, step, 1.0e-6, 10e-9)
    wave = np.sin(2 * math.pi * 0.5 * reference)
    locked = lambda t: measure.tone_cycles(t, f_tone, step, 1.0e-6, 10e-9)
    assert measure.drift_cycles(time, wave, locked) < 1e-3
    assert measure.drift_cycles(time, wave, tone(f_tone)) > 0.05


def test_worst_window_either_order():
    times = np.arange(0.0, 1.0e-6, 1e-9)
    early = np.where(times < 300e-9, 0.3 * times / 300e-9, 0.3)
    late = np.where(times > 700e-9, 0.1 * (times - 700e-9) / 300e-9, 0.0)
    assert measure.worst_window_drift(times, early + late) == pytest.approx(0.2, rel=0.01)
    assert measure.worst_window_drift(times, early[::-1] + late[::-1]) == pytest.approx(0.2, rel=0.01)


def test_short_run_fails():
    time = np.arange(0.0, 1.0e-6, 5e-12)
    wave = np.sin(2 * math.pi * 1.22e9 * time)
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.drift_cycles(time, wave, tone(2.44e9))


def test_stopped_divider_fails():
    time = np.arange(0.0, 1.6e-6, 5e-12)
    wave = np.where(time < 0.9e-6, np.sin(2 * math.pi * 1.22e9 * time), -1.0)
    with pytest.raises(measure.MeasureError):
        measure.drift_cycles(time, wave, tone(2.44e9))


def test_tone_cycles_ramp():
    f0, step, at, ramp = 2.44e9, 1e6, 1e-6, 10e-9
    assert measure.tone_cycles(0.9e-6, f0, step, at, ramp) == pytest.approx(f0 * 0.9e-6)
    later = at + ramp + 100e-9
    expected = f0 * later + step * (ramp / 2 + 100e-9)
    assert measure.tone_cycles(later, f0, step, at, ramp) == pytest.approx(expected, abs=1e-9)


# ----------------------------------------------------------------------------
# Baseband step
# ----------------------------------------------------------------------------

def step_wave(spec, sign):
    time = np.arange(0.0, spec["after_s"][1] + spec["sample_s"], spec["sample_s"])
    tau = spec["tau_s"]
    settle = spec["settle_mv"] * 1e-3 * np.exp(-np.clip(time - spec["lock_s"], 0, None) / tau)
    late = np.clip(time - spec["step_s"], 0, None)
    step = sign * spec["step_mv"] * 1e-3 * (1 - np.exp(-late / tau))
    return time, settle + step


@pytest.mark.parametrize("sign", [1, -1])
def test_step_on_decaying_exponential(sign):
    spec = case("step.json")
    time, wave = step_wave(spec, sign)
    step = measure.baseband_step(time, wave, spec["before_s"], spec["after_s"])
    assert step == pytest.approx(sign * spec["step_mv"] * 1e-3, rel=0.05)


def test_overlapping_windows_fail():
    spec = case("step.json")
    time, wave = step_wave(spec, 1)
    with pytest.raises(measure.MeasureError):
        measure.baseband_step(time, wave, (1.0e-6, 1.6e-6), spec["after_s"])


def test_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5e-6, 1.5e-6)


# ----------------------------------------------------------------------------
# Tone amplitude and leakage
# ----------------------------------------------------------------------------

def test_leak_amplitude_beside_strong_fundamental():
    f_lo = 1.2207e9
    time = np.arange(0.0, 300e-9, 3e-12)
    wave = 0.2 * np.sin(2 * math.pi * f_lo * time) + 0.56e-3 * np.cos(2 * math.pi * 2 * f_lo * time + 0.7) + 0.01
    amplitude = measure.tone_amplitude(time, wave, 2 * f_lo, 100e-9, 300e-9)
    assert amplitude == pytest.approx(0.56e-3, rel=0.01)


def test_dbm_of_known_sine():
    assert measure.dbm_into(math.sqrt(2 * 50 * 1e-3 * 10 ** -5.5)) == pytest.approx(-55.0, abs=1e-9)
    assert measure.dbm_into(2 * 5.623e-4) == pytest.approx(-55.0 + 6.02, abs=0.01)


def test_ring_frequency():
    time = np.arange(0.0, 100e-9, 2e-12)
    wave = np.sin(2 * math.pi * 1.2345e9 * time)
    assert measure.ring_frequency(time, wave, 20e-9, 100e-9) == pytest.approx(1.2345e9, rel=1e-4)


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def test_centring_error_signed():
    assert measure.check_centring(64, 2.4430e9, 2.1e9, 2.8e9, 2.44e9) == pytest.approx(3.0e6)
    assert measure.check_centring(64, 2.4370e9, 2.8e9, 2.1e9, 2.44e9) == pytest.approx(-3.0e6)


@pytest.mark.parametrize("code", [0, 127])
def test_end_code_fails(code):
    with pytest.raises(measure.MeasureError, match="end code"):
        measure.check_centring(code, 2.44e9, 2.1e9, 2.8e9, 2.44e9)


def test_centre_beyond_one_lsb_fails():
    with pytest.raises(measure.MeasureError, match="LSB"):
        measure.check_centring(64, 2.4470e9, 2.1e9, 2.8e9, 2.44e9)


def test_missing_search_field_fails():
    with pytest.raises(measure.MeasureError, match="no f2_code"):
        measure.check_centring(64, math.nan, 2.1e9, 2.8e9, 2.44e9)


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt", "no_time_wave.txt", "backwards_wave.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "wave.txt")


def test_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_record(CASES / "garbled_record.txt")


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lock_at", [150e-9, 400e-9])
def test_lock_time_of_a_late_pull_in(lock_at):
    f_tone = 2.44e9
    time = np.arange(0.0, 1.1e-6, 5e-12)
    error = np.where(time < lock_at, 0.3 * (1 - time / lock_at), 0.0)
    wave = np.sin(2 * math.pi * (0.5 * f_tone * time + error))
    locked = measure.lock_time(time, wave, tone(f_tone), 1.03e-6)
    assert locked == pytest.approx(lock_at * (1 - 0.025 / 0.3), abs=2e-9)


def test_never_locked_reads_the_window_end():
    f_tone = 2.44e9
    time = np.arange(0.0, 1.1e-6, 5e-12)
    wave = np.sin(2 * math.pi * (0.5 * f_tone + 2e6) * time)
    assert measure.lock_time(time, wave, tone(f_tone), 1.03e-6) == pytest.approx(1.03e-6)


# ----------------------------------------------------------------------------
# Lock edge under a swept tone
# ----------------------------------------------------------------------------

def swept_divider(spec, direction, half_range_hz=None):
    """Divider wave and tone phase for a tone swept from the start offset at the given rate."""
    half_range = spec["half_range_hz"] if half_range_hz is None else half_range_hz
    start, rate = direction * spec["start_offset_hz"], direction * spec["rate_hz_per_s"]
    sweep_at, run_s = spec["sweep_start_s"], spec["run_s"]
    ramp_s = run_s - sweep_at
    f_start = 2 * spec["f_free_hz"] + start

    def offset(time):
        return start + rate * min(max(time - sweep_at, 0.0), ramp_s)

    # Input-side phase psi under Adler's equation, from its locked value
    step_s = 0.5e-9
    times = np.arange(0.0, run_s + step_s, step_s)
    psi = np.empty_like(times)
    psi[0] = math.asin(max(-1.0, min(1.0, start / half_range)))
    for index in range(1, len(times)):
        value, now = psi[index - 1], times[index - 1]
        def slope(phase, time):
            return 2 * math.pi * (offset(time) - half_range * math.sin(phase))
        k1 = slope(value, now)
        k2 = slope(value + 0.5 * step_s * k1, now + 0.5 * step_s)
        k3 = slope(value + 0.5 * step_s * k2, now + 0.5 * step_s)
        k4 = slope(value + step_s * k3, now + step_s)
        psi[index] = value + step_s * (k1 + 2 * k2 + 2 * k3 + k4) / 6

    def tone_phase(time):
        return measure.tone_cycles(time, f_start, rate * ramp_s, sweep_at, ramp_s)

    time = np.arange(0.0, run_s, spec["sample_s"])
    divider = 0.5 * tone_phase(time) - np.interp(time, times, psi) / (4 * math.pi)
    return time, np.sin(2 * math.pi * divider), tone_phase, f_start, rate * ramp_s, ramp_s


@pytest.mark.parametrize("direction", [1, -1])
def test_swept_edge_lies_just_past_the_lock_range(direction):
    spec = case("edge.json")
    time, wave, tone_phase, f_start, step_hz, ramp_s = swept_divider(spec, direction)
    slipped = measure.slip_time(time, wave, tone_phase, spec["sweep_start_s"])
    edge = measure.tone_frequency(slipped, f_start, step_hz, spec["sweep_start_s"], ramp_s) - 2 * spec["f_free_hz"]
    assert direction * edge >= spec["half_range_hz"]
    assert direction * edge <= spec["half_range_hz"] + spec["lag_allowed_hz"]


def test_swept_edge_follows_the_range():
    spec = case("edge.json")
    edges = []
    for half_range in (2 * spec["half_range_hz"] / 3, spec["half_range_hz"]):
        time, wave, tone_phase, f_start, step_hz, ramp_s = swept_divider(spec, 1, half_range)
        slipped = measure.slip_time(time, wave, tone_phase, spec["sweep_start_s"])
        edges.append(measure.tone_frequency(slipped, f_start, step_hz, spec["sweep_start_s"], ramp_s))
    narrow, wide = (edge - 2 * spec["f_free_hz"] for edge in edges)
    assert wide - narrow == pytest.approx(spec["half_range_hz"] / 3, abs=spec["lag_allowed_hz"])


def test_divider_that_never_slips_fails():
    spec = case("edge.json")
    time, wave, tone_phase, *_ = swept_divider(spec, 1, 10 * spec["half_range_hz"])
    with pytest.raises(measure.MeasureError, match="holds lock"):
        measure.slip_time(time, wave, tone_phase, spec["sweep_start_s"])


def test_divider_unlocked_before_the_sweep_fails():
    spec = case("edge.json")
    time, wave, tone_phase, *_ = swept_divider(spec, 1, 0.5 * spec["start_offset_hz"])
    with pytest.raises(measure.MeasureError, match="not locked"):
        measure.slip_time(time, wave, tone_phase, spec["sweep_start_s"])


def test_tone_frequency_along_the_ramp():
    assert measure.tone_frequency(1e-6, 2.44e9, 40e6, 1e-6, 2e-6) == 2.44e9
    assert measure.tone_frequency(2e-6, 2.44e9, 40e6, 1e-6, 2e-6) == pytest.approx(2.46e9)
    assert measure.tone_frequency(5e-6, 2.44e9, -40e6, 1e-6, 2e-6) == pytest.approx(2.40e9)


# ----------------------------------------------------------------------------
# Settled mean
# ----------------------------------------------------------------------------

def test_settled_mean_removes_an_exponential_tail():
    time = np.linspace(0, 1e-6, 100001)
    signal = 0.3 + 0.05 * np.exp(-time / 100e-9) + 1e-4 * np.sin(2 * math.pi * 2.44e9 * time)
    assert measure.settled_mean(time, signal, 0.2e-6, 0.3e-6) == pytest.approx(0.3, abs=1e-5)


def test_settled_mean_of_a_falling_tail_in_either_direction():
    time = np.linspace(0, 1e-6, 100001)
    for sign in (1, -1):
        signal = 0.1 + sign * 0.02 * np.exp(-time / 150e-9)
        assert measure.settled_mean(time, signal, 0.3e-6, 0.4e-6) == pytest.approx(0.1, abs=1e-6)


def test_settled_mean_of_a_flat_signal():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.settled_mean(time, np.full_like(time, 0.25), 0.2e-6, 0.5e-6) == pytest.approx(0.25)


# ----------------------------------------------------------------------------
# Settling before the step
# ----------------------------------------------------------------------------

def test_settling_of_an_exponential_tail():
    # 0.2 mV at 1.0 us with a 140 ns time constant leaves a mean of
    # 0.2 x 140 / 200 x (e^-2.143 - e^-3.571) mV = 0.01249 mV over 1.3 to 1.5 us, 1.561% of 0.8 mV
    time = np.linspace(0, 2e-6, 200001)
    for sign in (1, -1):
        signal = 0.02 + sign * 0.2e-3 * np.exp(-(time - 1e-6) / 140e-9)
        assert measure.settling_pct(time, signal, (1.3e-6, 1.5e-6), 0.8e-3) == pytest.approx(1.561, rel=1e-3)
        assert measure.settling_pct(time, signal, (1.3e-6, 1.5e-6), -0.8e-3) == pytest.approx(1.561, rel=1e-3)


def test_settling_of_a_settled_signal():
    time = np.linspace(0, 2e-6, 20001)
    assert measure.settling_pct(time, np.full_like(time, 0.02), (1.3e-6, 1.5e-6), 0.8e-3) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step, before", [(0.0, (1.3e-6, 1.5e-6)), (math.nan, (1.3e-6, 1.5e-6)),
                                          (0.8e-3, (1.9e-6, 2.1e-6))])
def test_settling_refuses_bad_input(step, before):
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settling_pct(time, np.zeros_like(time), before, step)
