# ============================================================================
# post.py   figures of the whole-circuit benches from their records
# ============================================================================

import argparse
import math
import os
import sys

import numpy as np

from lirlock import gfsk
from lirlock import measure

RECORD = "record.txt"
SETTLE_S = 830e-9
WAVE = "wave.txt"


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------

def load(directory):
    record = measure.read_record(os.path.join(directory, RECORD))
    wave = measure.read_wrdata(os.path.join(directory, WAVE))
    if "lo" not in wave:
        raise measure.MeasureError(f"{WAVE} has no column lo")

    # The LO balun's outputs sit at different DC levels, so the LO is crossed at its late mean
    late = wave["time"] >= wave["time"][-1] - measure.DRIFT_SPAN_S
    wave["lo"] = wave["lo"] - wave["lo"][late].mean()
    return record, wave


def field(record, name):
    if name not in record:
        raise measure.MeasureError(f"{RECORD} has no {name}")
    return record[name]


def centring(record):
    error = measure.check_centring(
        field(record, "code"),
        field(record, "f2_code_hz"),
        field(record, "f2_code0_hz"),
        field(record, "f2_code127_hz"),
        field(record, "target_hz"),
    )
    emit("code", field(record, "code"))
    emit("centre_error_mhz", error / 1e6)
    emit("lsb_mhz", measure.lsb_hz(field(record, "f2_code0_hz"), field(record, "f2_code127_hz")) / 1e6)
    return error


def tone_of(record):
    f_tone = field(record, "f_tone_hz")
    step_hz = record.get("step_hz", 0.0)
    step_time = record.get("step_time_s", math.inf)
    ramp = record.get("ramp_s", 0.0)
    return lambda time: measure.tone_cycles(time, f_tone, step_hz, step_time, ramp)


def budget_inputs(record, wave, start, stop):
    """Tone amplitudes along the path, beside the row figures."""
    f_tone = field(record, "f_tone_hz")
    time = wave["time"]
    amplitude = {}
    for column in ("port", "rf", "inj"):
        if column in wave:
            amplitude[column] = measure.tone_amplitude(time, wave[column], f_tone, start, stop)
            emit(f"{column}_mv", amplitude[column] * 1e3)
    if amplitude.get("port", 0) > 0 and "rf" in amplitude:
        emit("lna_gain_db", 20 * math.log10(amplitude["rf"] / amplitude["port"]))
    emit("f_lo_mhz", measure.ring_frequency(time, wave["lo"], start, stop) / 1e6)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def chain(directory):
    record, wave = load(directory)
    centring(record)
    time = wave["time"]
    tone = tone_of(record)
    emit("drift_cycles", measure.drift_cycles(time, wave["lo"], tone))

    before = (field(record, "before_start_s"), field(record, "before_stop_s"))
    after = (field(record, "after_start_s"), field(record, "after_stop_s"))
    locked = measure.lock_time(time, wave["lo"], tone, before[1])
    emit("lock_time_ns", locked * 1e9)
    if before[1] - locked < SETTLE_S:
        raise measure.MeasureError(
            f"the window before the step ends {(before[1] - locked) * 1e9:.0f} ns after lock, "
            f"under the {SETTLE_S * 1e9:.0f} ns that the slow filter needs")
    if "vout" not in wave:
        raise measure.MeasureError(f"{WAVE} has no column vout")
    step = measure.baseband_step(time, wave["vout"], before, after)
    emit("step_mv", step * 1e3)
    emit("settling_pct", measure.settling_pct(time, wave["vout"], before, step))
    emit("gain_mv_per_mhz", step * 1e3 / (field(record, "step_hz") / 1e6))
    emit("vout_before_mv", measure.window_mean(time, wave["vout"], *before) * 1e3)
    budget_inputs(record, wave, *before)


def lock(directory):
    record, wave = load(directory)
    centring(record)
    emit("drift_cycles", measure.drift_cycles(wave["time"], wave["lo"], tone_of(record)))
    emit("offset_mhz", (field(record, "f_tone_hz") - field(record, "f2_code_hz")) / 1e6)
    stop = wave["time"][-1]
    if "vout" in wave:
        emit("vout_mv", measure.window_mean(wave["time"], wave["vout"], stop - 200e-9, stop) * 1e3)
    budget_inputs(record, wave, stop - 200e-9, stop)


def leak(directory):
    record, wave = load(directory)
    centring(record)
    if "port" not in wave:
        raise measure.MeasureError(f"{WAVE} has no column port")
    time = wave["time"]
    start, stop = field(record, "window_start_s"), time[-1]
    f_lo = measure.ring_frequency(time, wave["lo"], start, stop)
    amplitude = measure.tone_amplitude(time, wave["port"], 2 * f_lo, start, stop)
    emit("f_lo_mhz", f_lo / 1e6)
    emit("lo_dbm", measure.dbm_into(amplitude))


def edge(directory):
    record, wave = load(directory)
    centring(record)
    start = field(record, "step_time_s")
    if start >= wave["time"][-1]:
        raise measure.MeasureError("the sweep starts after the run ends")
    slipped = measure.slip_time(wave["time"], wave["lo"], tone_of(record), start)
    f_in = measure.tone_frequency(
        slipped, field(record, "f_tone_hz"), field(record, "step_hz"), start, field(record, "ramp_s"))
    emit("start_offset_mhz", (field(record, "f_tone_hz") - field(record, "f2_code_hz")) / 1e6)
    emit("sweep_mhz_per_us", field(record, "step_hz") / field(record, "ramp_s") / 1e12)
    emit("edge_mhz", (f_in - field(record, "f2_code_hz")) / 1e6)


def gfsk_eye(directory):
    record, wave = load(directory)
    centring(record)
    if "vout" not in wave:
        raise measure.MeasureError(f"{WAVE} has no column vout")
    start, bit = field(record, "start_s"), field(record, "bit_s")
    if not (math.isclose(start, gfsk.START_S, rel_tol=1e-9) and math.isclose(bit, gfsk.BIT_S, rel_tol=1e-9)):
        raise measure.MeasureError(
            f"the deck's pattern from {start * 1e6:g} us at {bit * 1e6:g} us a bit is not the stimulus file's")
    if field(record, "power_dbm") != gfsk.POWER_DBM:
        raise measure.MeasureError(f"the deck's tone of {field(record, 'power_dbm'):g} dBm is not the model's")
    time = wave["time"]
    f_tone = field(record, "f_tone_hz")

    def tone(moment):
        return f_tone * np.asarray(moment, dtype=float) + gfsk.phase_cycles(moment, start=start)

    locked = measure.lock_time(time, wave["lo"], tone, start)
    emit("lock_time_ns", locked * 1e9)
    if start - locked < SETTLE_S:
        raise measure.MeasureError(
            f"the pattern starts {(start - locked) * 1e9:.0f} ns after lock, "
            f"under the {SETTLE_S * 1e9:.0f} ns that the slow filter needs")
    emit("drift_cycles", measure.drift_cycles(time, wave["lo"], tone))

    # The RC low-pass leaves the LO and its harmonics at OUTP - OUTN at a few tenths
    # of a mV, which point samples alias into the eye, so each sample is a mean over
    # whole LO periods. The point-sampled eye and the ripple are printed beside it.
    average = gfsk.AVERAGE_LO_PERIODS / (f_tone / 2)
    result = gfsk.eye(time, wave["vout"], gfsk.PATTERN, gfsk.JUDGED, start, bit, average_s=average)
    point = gfsk.eye(time, wave["vout"], gfsk.PATTERN, gfsk.JUDGED, start, bit)
    emit("eye_mv", result["eye"] * 1e3)
    emit("swing_mv", result["swing"] * 1e3)
    emit("polarity", result["polarity"])
    emit("sample_ns", result["phase"] * 1e9)
    emit("eye_point_mv", point["eye"] * 1e3)
    emit("ripple_mv", gfsk.ripple(time, wave["vout"], *gfsk.judged_span(start=start), average) * 1e3)
    emit("max_step_ps", field(record, "max_step_s") * 1e12)


BENCHES = {"chain": chain, "lock": lock, "leak": leak, "edge": edge, "gfsk": gfsk_eye}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-circuit bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args.dir)
    except measure.MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
