# ============================================================================
# test_gfsk.py   GFSK stimulus, eye extractor and the model's eye
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lirlock import gfsk, measure, model, post

import test_model

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BIT = 1e-6
PATTERN = (1, 0, 1, 1, 1, 0, 0, 0, 1, 0)
JUDGED = slice(1, 9)


def windowed(levels, start=0.0, delay=0.1 * BIT, offset=30e-3, step=1e-9, window=None):
    """Each bit's level times a window of its own bit, peaking at 0.5 bit plus delay."""
    if window is None:
        def window(phase):
            return np.sin(math.pi * phase) ** 2
    time = np.arange(start - BIT, start + (len(levels) + 1) * BIT, step)
    signal = np.full_like(time, offset)
    for index, level in enumerate(levels):
        phase = (time - start - index * BIT - delay) / BIT
        inside = (phase >= 0) & (phase < 1)
        signal[inside] += level * window(phase[inside])
    return time, signal


def levels_of(ones, zeros, pattern=PATTERN):
    """Levels in pattern order, ones and zeros taken in turn from their lists."""
    ones, zeros = iter(ones), iter(zeros)
    return [next(ones) if bit else next(zeros) for bit in pattern]


# ----------------------------------------------------------------------------
# Eye extractor
# ----------------------------------------------------------------------------

ONES = [1.0e-3, 0.7e-3, 1.2e-3, 1.1e-3, 0.9e-3]
ZEROS = [-0.8e-3, -1.0e-3, -0.6e-3, -1.1e-3, -0.9e-3]


def test_eye_of_known_levels():
    levels = levels_of(ONES, ZEROS)
    judged_ones = [level for level, bit in zip(levels[JUDGED], PATTERN[JUDGED]) if bit]
    judged_zeros = [level for level, bit in zip(levels[JUDGED], PATTERN[JUDGED]) if not bit]
    time, signal = windowed(levels, start=2e-6)
    result = gfsk.eye(time, signal, PATTERN, JUDGED, 2e-6)
    assert result["eye"] == pytest.approx(min(judged_ones) - max(judged_zeros), rel=1e-3)
    assert result["swing"] == pytest.approx(np.mean(judged_ones) - np.mean(judged_zeros), rel=1e-3)
    assert result["polarity"] == 1
    assert result["phase"] == pytest.approx(0.6 * BIT, abs=5e-9)


def test_unjudged_bits_are_left_out():
    # The first and last bits carry the smallest one and the largest zero
    levels = levels_of(ONES, ZEROS)
    levels[0], levels[-1] = 0.1e-3, -0.1e-3
    time, signal = windowed(levels)
    assert gfsk.eye(time, signal, PATTERN, JUDGED, 0.0)["eye"] == pytest.approx(1.3e-3, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_one_and_zero_in_either_order(order):
    ones = [1.0e-3, 0.5e-3, 1.2e-3, 1.0e-3, 1.0e-3][::order]
    zeros = [-1.0e-3, -0.3e-3, -1.0e-3, -1.0e-3, -1.0e-3][::order]
    time, signal = windowed(levels_of(ones, zeros, (1, 0) * 5), delay=0.0)
    result = gfsk.eye(time, signal, (1, 0) * 5, slice(0, 10), 0.0)
    assert result["eye"] == pytest.approx(0.8e-3, rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.5, 1.0), (1.0, 0.5)])
def test_best_phase_in_either_order(early, late):
    def window(phase):
        return early * np.exp(-((phase - 0.3) / 0.05) ** 2) + late * np.exp(-((phase - 0.7) / 0.05) ** 2)

    time, signal = windowed(levels_of([1e-3] * 5, [-1e-3] * 5), delay=0.0, window=window)
    result = gfsk.eye(time, signal, PATTERN, JUDGED, 0.0)
    assert result["eye"] == pytest.approx(2e-3, rel=1e-3)
    assert result["phase"] == pytest.approx((0.7 if late > early else 0.3) * BIT, abs=5e-9)


def test_filtered_bits_open_to_their_levels():
    # 1 mV NRZ through a 16 ns pole has settled to 0.9999 of its level by the bit's end
    step = 1e-9
    time = np.arange(0.0, len(PATTERN) * BIT, step)
    nrz = np.repeat([1e-3 if bit else -1e-3 for bit in PATTERN], round(BIT / step))
    filtered = model.lag(nrz, 10e6, step)
    result = gfsk.eye(time, filtered, PATTERN, JUDGED, 0.0)
    assert result["eye"] == pytest.approx(2e-3, rel=1e-3)
    assert result["swing"] == pytest.approx(2e-3, rel=1e-3)
    assert result["polarity"] == 1


def test_inverted_output_prints_a_negative_eye():
    time, signal = windowed(levels_of(ONES, ZEROS))
    result = gfsk.eye(time, -signal, PATTERN, JUDGED, 0.0)
    # Read as a rising frequency for a one, the largest one sits below the smallest zero
    assert result["polarity"] == -1
    assert result["eye"] == pytest.approx(-(1.2e-3 + 1.1e-3), rel=1e-3)
    assert result["swing"] < -1.5e-3


def test_average_over_whole_periods_removes_a_carrier_ripple():
    # 1 mV at the LO and 0.5 mV at twice it on the levels, as the RC leaves them.
    # The LO is no multiple of the bit rate, so each bit sees the ripple at another phase.
    period = 1 / 1.2203e9

    def carrier(time):
        return 1e-3 * np.sin(2 * math.pi * time / period + 0.3) + 0.5e-3 * np.sin(4 * math.pi * time / period)

    time, signal = windowed(levels_of(ONES, ZEROS), step=25e-12)
    point = gfsk.eye(time, signal + carrier(time), PATTERN, JUDGED, 0.0)
    averaged = gfsk.eye(time, signal + carrier(time), PATTERN, JUDGED, 0.0, average_s=16 * period)
    assert averaged["eye"] == pytest.approx(1.3e-3, rel=5e-3)
    assert point["eye"] < 0.5 * averaged["eye"]
    expected = np.ptp(carrier(np.linspace(0.0, period, 10001)))
    assert gfsk.ripple(time, signal + carrier(time), 1e-6, 9e-6, 16 * period) == pytest.approx(expected, rel=0.05)


def test_average_longer_than_a_tenth_of_a_bit_fails():
    time, signal = windowed(levels_of(ONES, ZEROS))
    with pytest.raises(measure.MeasureError, match="average"):
        gfsk.eye(time, signal, PATTERN, JUDGED, 0.0, average_s=0.2 * BIT)


def test_short_run_fails():
    time, signal = windowed(levels_of(ONES, ZEROS))
    inside = time < 8.5 * BIT
    with pytest.raises(measure.MeasureError, match="judged bits"):
        gfsk.eye(time[inside], signal[inside], PATTERN, JUDGED, 0.0)


@pytest.mark.parametrize("damage", ["nan", "length", "time"])
def test_garbled_signal_fails(damage):
    time, signal = windowed(levels_of(ONES, ZEROS))
    if damage == "nan":
        signal[len(signal) // 2] = math.nan
    elif damage == "length":
        signal = signal[:-1]
    else:
        time = time[::-1]
    with pytest.raises(measure.MeasureError):
        gfsk.eye(time, signal, PATTERN, JUDGED, 0.0)


@pytest.mark.parametrize("pattern", [(1,) * 10, (1, 0, 2, 1, 0, 1, 0, 1, 0, 1)])
def test_pattern_without_both_bits_fails(pattern):
    time, signal = windowed([1e-3] * 10)
    with pytest.raises(measure.MeasureError):
        gfsk.eye(time, signal, pattern, JUDGED, 0.0)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_committed_stimulus_is_the_generators():
    assert (ROOT / gfsk.STIMULUS).read_text() == gfsk.stimulus_text()


def test_pattern_holds_runs_and_alternations():
    judged = "".join(str(bit) for bit in gfsk.PATTERN[gfsk.JUDGED])
    assert len(judged) >= 12
    assert "111" in judged and "000" in judged
    assert "0101" in judged or "1010" in judged


@pytest.mark.parametrize("bit, sign", [(5, 1), (8, -1)])
def test_phase_slope_is_the_peak_deviation(bit, sign):
    # Bits 5 and 8 sit in the middle of a run of three, where h 0.5 gives 250 kHz
    centre = gfsk.START_S + (bit + 0.5) * BIT
    slope = (gfsk.phase_cycles(centre + 4e-9) - gfsk.phase_cycles(centre - 4e-9)) / 8e-9
    assert slope == pytest.approx(sign * 250e3, rel=0.01)


def test_phase_is_flat_before_the_pattern():
    assert gfsk.phase_cycles(np.array([0.0, 0.5e-6, gfsk.START_S])) == pytest.approx([0.0, 0.0, 0.0])


# ----------------------------------------------------------------------------
# Model eye
# ----------------------------------------------------------------------------

def hand_worked(**changes):
    """22.5 MHz of lock range and 16.9 mV of A at -55 dBm, theta of 270 degrees, no low-pass to speak of."""
    return test_model.hand_worked(**{"pole_hz": 1e9, **changes})


def level(parameters, deviation_hz):
    """Settled output less its offset for a deviation, with no low-pass."""
    range_hz = model.lock_range(parameters, -55)
    amplitude = parameters.a_per_volt * model.tone_at_rf(parameters, -55)
    return amplitude * math.sin(2 * math.asin(2 * deviation_hz / range_hz))


def peak_deviation(bit):
    """Deviation of the bench's pattern at a bit's centre."""
    _, deviation, _ = model.gfsk_deviation(gfsk.symbols(), steps_per_bit=gfsk.STEPS_PER_BIT)
    return deviation[bit * gfsk.STEPS_PER_BIT + gfsk.STEPS_PER_BIT // 2]


def test_model_eye_of_a_wide_pole():
    # Bit 2 is an isolated one, 220 kHz at its centre, and bit 3 the mirrored zero
    parameters = hand_worked()
    assert peak_deviation(2) == pytest.approx(-peak_deviation(3), rel=1e-6)
    result = gfsk.model_eye(parameters, -55, 0.0)
    assert result["eye"] == pytest.approx(2 * level(parameters, peak_deviation(2)), rel=0.01)
    assert result["polarity"] == 1


def test_model_eye_closes_behind_a_narrow_pole():
    wide = gfsk.model_eye(hand_worked(), -55, 0.0)
    narrow = gfsk.model_eye(hand_worked(pole_hz=0.5e6), -55, 0.0)
    assert narrow["eye"] < 0.8 * wide["eye"]
    assert narrow["phase"] > wide["phase"] + 100e-9


def test_model_eye_with_the_wrong_mixer_phase_inverts():
    # Read as a rising frequency for a one, the eye runs from a run of three ones to one of zeros
    parameters = hand_worked(psi_deg=90.0)
    result = gfsk.model_eye(parameters, -55, 0.0)
    assert result["polarity"] == -1
    assert result["eye"] == pytest.approx(-2 * level(parameters, peak_deviation(5)), rel=0.01)


def test_model_eye_outside_the_lock_range_fails():
    with pytest.raises(model.ModelError):
        gfsk.model_eye(hand_worked(), -55, 11.2e6)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def write_gfsk(directory, levels_mv, start=gfsk.START_S, sample=40e-12):
    f_tone = 2.4412e9
    lines = {
        "code": 29, "f2_code_hz": f_tone, "f2_code0_hz": 2.19e9, "f2_code127_hz": 3.12e9,
        "target_hz": 2.44e9, "f_tone_hz": f_tone, "power_dbm": -55, "start_s": start, "bit_s": BIT,
        "max_step_s": 8e-12,
    }
    (directory / post.RECORD).write_text("".join(f"{name} = {value!r}\n" for name, value in lines.items()))
    stop = gfsk.judged_span()[1]
    time = np.arange(0.0, stop + sample / 2, sample)
    lo = np.sin(math.pi * (f_tone * time + gfsk.phase_cycles(time)))
    coarse, vout = windowed(np.array(levels_mv) * 1e-3, start=start)
    rows = np.column_stack([time, lo, np.interp(time, coarse, vout)])
    np.savetxt(directory / post.WAVE, rows, header="time lo vout", comments=" ", fmt="%.12e")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


BENCH_LEVELS = levels_of([0.2, 0.25, 0.3, 0.22, 0.28, 0.3, 0.3], [-0.2, -0.26, -0.3, -0.24, -0.3, -0.3, -0.3],
                         gfsk.PATTERN)


def test_bench_figures(tmp_path, capsys):
    write_gfsk(tmp_path, BENCH_LEVELS)
    assert post.main(["gfsk", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    judged = list(zip(BENCH_LEVELS[gfsk.JUDGED], gfsk.PATTERN[gfsk.JUDGED]))
    ones = [level for level, bit in judged if bit]
    zeros = [level for level, bit in judged if not bit]
    assert result["eye_mv"] == pytest.approx(min(ones) - max(zeros), rel=1e-3)
    assert result["swing_mv"] == pytest.approx(np.mean(ones) - np.mean(zeros), rel=1e-3)
    assert result["polarity"] == 1
    assert result["drift_cycles"] < 1e-3


def test_bench_inverted_output(tmp_path, capsys):
    write_gfsk(tmp_path, [-level for level in BENCH_LEVELS])
    assert post.main(["gfsk", "--dir", str(tmp_path)]) == 0
    result = figures(capsys.readouterr().out)
    assert result["polarity"] == -1
    assert result["eye_mv"] < -0.3


def test_bench_with_another_start_fails(tmp_path, capsys):
    write_gfsk(tmp_path, BENCH_LEVELS)
    text = (tmp_path / post.RECORD).read_text().replace("start_s = 1.2e-06", "start_s = 1.0e-06")
    (tmp_path / post.RECORD).write_text(text)
    assert post.main(["gfsk", "--dir", str(tmp_path)]) == 1
    assert "stimulus" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["missing_record", "garbled_record", "garbled_wave", "no_vout"])
def test_bench_with_a_bad_record_fails(tmp_path, capsys, case):
    write_gfsk(tmp_path, BENCH_LEVELS, sample=200e-12)
    if case == "missing_record":
        (tmp_path / post.RECORD).unlink()
    elif case == "garbled_record":
        shutil.copy(CASES / "garbled_record.txt", tmp_path / post.RECORD)
    elif case == "garbled_wave":
        shutil.copy(CASES / "garbled_wave.txt", tmp_path / post.WAVE)
    else:
        rows = np.loadtxt(tmp_path / post.WAVE, skiprows=1)
        np.savetxt(tmp_path / post.WAVE, rows[:, :2], header="time lo", comments=" ")
    assert post.main(["gfsk", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err
