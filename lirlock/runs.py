# ============================================================================
# runs.py   block runs behind the model and ber command benches
# ============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from lirlock import gfsk, measure, model, post

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
POWERS_DBM = np.arange(-80.0, -39.5, 1.0)
LOCK_DBM = -50.0
STEP_DBM = -55.0
STEP_HZ = 1e6
MODEL_STEP_S = 1.2e-6
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class RunError(RuntimeError):
    """A block run that failed or left a figure undefined."""


def emit(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# ngspice through the sign-off header and netlist
# ----------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this through signoff")
    return value


def simulate(name, deck, values=None):
    """Runs deck with the corner's header and cells in its own folder; returns its figures.

    values replaces the deck's own .param lines by name. Any ngspice error voids the run.
    """
    root = os.getcwd()
    folder = os.path.join(setting("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(root, deck)) as handle:
        title, _, body = handle.read().partition("\n")
    for parameter, value in (values or {}).items():
        pattern = re.compile(rf"^\.param\s+{parameter}\s*=.*$", re.MULTILINE)
        body, count = pattern.subn(f".param {parameter} = {value:.12g}", body)
        if count != 1:
            raise RunError(f"{deck} has {count} .param lines for {parameter}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=root))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n.include {setting('SIGNOFF_HEADER')}\n.include {setting('SIGNOFF_NETLIST')}\n{body}")
    with open(os.path.join(folder, "run.log"), "w") as log:
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit(f"cpu_{name}_s", end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime)
    with open(os.path.join(folder, "run.log")) as handle:
        lines = handle.read().splitlines()
    errors = [line.strip() for line in lines if ERROR.match(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise RunError(f"{name} run: {reason} (see {folder}/run.log)")
    return folder, figures_in(lines)


def figures_in(lines):
    """name = number lines of a log; other lines are left alone."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, run):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise RunError(f"{run} run printed no {name}")
    return value


# ----------------------------------------------------------------------------
# Phase of the RF against the LO
# ----------------------------------------------------------------------------

def rf_phase_at_lo(time, lo, rf, f_rf, start, stop):
    """RF phase in degrees at the LO's rising crossings between start and stop.

    The RF is taken as sin(2 pi f_rf t + phase), so 0 means a rising RF crossing.
    """
    # The LO's mean is taken over whole periods, or its crossings shift
    inside = (time >= start) & (time <= stop)
    edges = measure.rising_crossings(time, lo - lo[inside].mean())
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) >= 2:
        level = measure.window_mean(time, lo, edges[0], edges[-1])
        edges = measure.rising_crossings(time, lo - level)
        edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 8:
        raise RunError(f"only {len(edges)} LO edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    cycles = math.floor((stop - start) * f_rf)
    grid = np.linspace(start, start + cycles / f_rf, max(64 * cycles, 4096), endpoint=False)
    values = np.interp(grid, time, rf)
    values = values - values.mean()
    phasor = 2 * np.mean(values * np.exp(-2j * math.pi * f_rf * grid))
    # sin(w t + p) = Re(-j e^{j p} e^{j w t}), so p is the phasor's angle plus 90 degrees
    offset = np.angle(phasor) + math.pi / 2
    phases = np.exp(1j * (2 * math.pi * f_rf * edges + offset))
    spread = 1 - abs(phases.mean())
    if spread > 0.01:
        raise RunError(f"the RF phase at the LO edges spreads ({spread:.3f}); the LO is not locked to the RF")
    return math.degrees(np.angle(phases.mean())) % 360, abs(phasor)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def front_run():
    _, figures = simulate("front", "bench/model/front.spice")
    for name in ("lna_gain_db", "balun_gain_db"):
        emit(name, need(figures, name, "front"))
    return (need(figures, "emf_to_rf", "front"), need(figures, "emf_to_rf_deg", "front"),
            need(figures, "nf_db", "front"))


def tone_phase_at_lo(time, lo, f_tone, start, stop, lag_deg):
    """Phase at rf of the source's tone, at the LO's rising crossings.

    The source is sin(2 pi f_tone t) before any step, and the front end shifts it
    by lag_deg. The balun and mixer kick the LO back onto rf, locked to the LO, so
    the tone's phase is read from the source and the AC run rather than from rf.
    """
    source = np.sin(2 * math.pi * f_tone * time)
    phase, _ = rf_phase_at_lo(time, lo, source, f_tone, start, stop)
    return (phase + lag_deg) % 360


def baseband_run():
    _, figures = simulate("baseband", "bench/model/baseband.spice")
    return (need(figures, "noise_rms_v", "baseband"), need(figures, "pole_hz", "baseband"),
            need(figures, "noise_density_v_rthz", "baseband"))


def ring_shape(time, ring, start, stop):
    """Levels, 0 to 100% edge times and duty of the ring node, for the mixer run's drive.

    The trapezoid's full edges are the 10 to 90% times over 0.8.
    """
    inside = (time >= start) & (time <= stop)
    low, high = float(ring[inside].min()), float(ring[inside].max())
    levels = [low + fraction * (high - low) for fraction in (0.1, 0.5, 0.9)]
    rising = [measure.rising_crossings(time, ring - level) for level in levels]
    falling = [measure.rising_crossings(time, level - ring) for level in levels]
    rising = [edges[(edges >= start) & (edges <= stop)] for edges in rising]
    falling = [edges[(edges >= start) & (edges <= stop)] for edges in falling]

    def spans(first, second):
        times = [second[np.searchsorted(second, edge)] - edge for edge in first[:-1] if edge < second[-1]]
        if len(times) < 4:
            raise RunError("ring run: too few ring edges for its shape")
        return float(np.mean(times))

    rise = spans(rising[0], rising[2]) / 0.8
    fall = spans(falling[2], falling[0]) / 0.8
    period = float(np.mean(np.diff(rising[1])))
    duty = spans(rising[1], falling[1]) / period
    return {"low": low, "high": high, "rise": rise, "fall": fall, "duty": duty}


def mixer_run(pole_hz, drive, amplitude):
    """A per volt at rf and the RF phase of peak output, from three RF phases."""
    settle = 2 / (2 * math.pi * pole_hz)
    values = {"settle": settle, "first": 500e-9 + 1.5 * settle, "arf": amplitude, **drive}
    folder, _ = simulate("mixer", "bench/model/mixer.spice", values)
    record = measure.read_record(os.path.join(folder, "record.txt"))
    wave = measure.read_wrdata(os.path.join(folder, "wave.txt"))
    for column in ("lo", "rf", "vout"):
        if column not in wave:
            raise RunError(f"mixer wave has no column {column}")
    time, window = wave["time"], record["window_s"]

    # The mixer kicks the LO back onto rf at twice its frequency, locked to the
    # LO. That part is the same in the three windows, so the tone's own phasor is
    # the mean of the rf phasors turned back by each window's shift.
    shifts = np.radians([0.0, 120.0, 240.0])
    phasors, means = [], []
    for shift in (0, 120, 240):
        stop = record[f"stop_{shift}_s"]
        phase, size = rf_phase_at_lo(time, wave["lo"], wave["rf"], record["frf_hz"], stop - window, stop)
        phasors.append(size * np.exp(1j * math.radians(phase)))
        means.append(measure.settled_mean(time, wave["vout"], stop - window, stop))
    phasors, means = np.array(phasors), np.array(means)
    tone = np.mean(phasors * np.exp(-1j * shifts))
    kick = np.mean(phasors)
    angles = np.angle(tone) + shifts
    cosine = 2 * np.mean(means * np.cos(angles))
    sine = 2 * np.mean(means * np.sin(angles))
    amplitude = math.hypot(cosine, sine)
    rf_amplitude = abs(tone)
    emit("mixer_a_mv", amplitude * 1e3)
    emit("mixer_tone_mv", rf_amplitude * 1e3)
    emit("mixer_kickback_mv", abs(kick) * 1e3)
    emit("mixer_offset_mv", means.mean() * 1e3)
    return amplitude / rf_amplitude, math.degrees(math.atan2(sine, cosine)) % 360


def ring_run(code, amplitude):
    """Injection strength from Adler's phase at three offsets, and both lock edges."""
    folder, _ = simulate("ring", "bench/model/ring.spice", {"code": code, "amp": amplitude})
    record = measure.read_record(os.path.join(folder, "record.txt"))
    wave = measure.read_wrdata(os.path.join(folder, "wave.txt"))
    if "ring" not in wave:
        raise RunError("ring wave has no column ring")
    edges = measure.rising_crossings(wave["time"], wave["ring"])
    phases = {}
    for segment in ("centre", "high", "low"):
        f_tone = record[f"{segment}_hz"]
        inside = edges[(edges >= record[f"{segment}_start_s"]) & (edges <= record[f"{segment}_stop_s"])]
        if len(inside) < 20:
            raise RunError(f"ring run: only {len(inside)} edges in the {segment} window")
        turns = np.exp(2j * math.pi * (f_tone / 2) * inside)
        if 1 - abs(turns.mean()) > 0.01:
            raise RunError(f"ring run: the divider is not locked in the {segment} window")
        phases[segment] = float(np.angle(turns.mean()))
    slope_range = adler_fit(phases, record["high_hz"] - record["centre_hz"])

    # Lock edges under the two ramps, each read where the phase has moved half a
    # cycle of slip and taken back to the static edge through the ramp's lag
    sweep = measure.read_wrdata(os.path.join(folder, "sweep.txt"))
    rate, centre = record["rate_hz_per_s"], record["centre_hz"]
    up, back, down = record["up_start_s"], record["up_stop_s"], record["down_start_s"]

    def tone(time):
        time = np.asarray(time, dtype=float)
        cycles = centre * time
        cycles = cycles + np.where((time > up) & (time < back), rate / 2 * (time - up)**2, 0.0)
        return cycles - np.where(time > down, rate / 2 * (time - down)**2, 0.0)

    halves = []
    for start, stop, side in ((up, back, "above"), (down, sweep["time"][-1], "below")):
        slipped = measure.slip_time(sweep["time"], sweep["ring"], tone, start, settled_s=60e-9)
        if slipped >= stop:
            raise RunError(f"ring run: no slip {side} the centre within the ramp")
        reading = rate * (slipped - start)
        halves.append(model.half_range_from_reading(reading, slope_range, rate))
        emit(f"ring_read_{side}_mhz", reading / 1e6)
        emit(f"ring_edge_{side}_mhz", halves[-1] / 1e6)
    shape = ring_shape(wave["time"], wave["ring"] + record["half_v"], 120e-9, 170e-9)
    emit("ring_f2_free_mhz", record["f2_free_hz"] / 1e6)
    emit("ring_lock_range_mhz", sum(halves) / 1e6)
    emit("ring_slope_range_mhz", slope_range / 1e6)
    emit("ring_rise_ps", shape["rise"] * 1e12)
    emit("ring_fall_ps", shape["fall"] * 1e12)
    emit("ring_duty", shape["duty"])
    return record["f2_free_hz"] / 2, sum(halves), slope_range, record["tone_v"], shape


def adler_fit(phases, offset_hz):
    """Slope range at the input from the divider's locked phase at the centre and at +-offset.

    A divide-by-two ring locks with sin(2 phase - beta) linear in the offset, so beta
    makes the three sines evenly spaced, with a spacing of 4 offset / range. The
    slope range is twice that range, so an ideal ring reads a phase division of 2.
    """
    centre = phases["centre"]
    high = centre + math.remainder(phases["high"] - centre, 2 * math.pi)
    low = centre + math.remainder(phases["low"] - centre, 2 * math.pi)
    if not low < centre < high:
        raise RunError("ring run: the locked phase does not rise with the offset")

    def curvature(beta):
        return math.sin(2 * high - beta) - 2 * math.sin(2 * centre - beta) + math.sin(2 * low - beta)

    below, above = 2 * centre - math.pi / 2, 2 * centre + math.pi / 2
    if curvature(below) * curvature(above) > 0:
        raise RunError("ring run: no sine fits the three locked phases")
    for _ in range(60):
        middle = (below + above) / 2
        if curvature(below) * curvature(middle) <= 0:
            above = middle
        else:
            below = middle
    beta = (below + above) / 2
    spread = math.sin(2 * high - beta) - math.sin(2 * low - beta)
    return 8 * offset_hz / spread


# ----------------------------------------------------------------------------
# Command benches
# ----------------------------------------------------------------------------

def parameters_from(core, code):
    """Runs the blocks at this corner and writes the model's parameter file.

    core holds the core run's LO edges and tone, from which the mixer phase is read.
    """
    emf_to_rf, lag_deg, nf_db = front_run()
    psi = tone_phase_at_lo(*core.pop("edges"), lag_deg)
    amplitude = emf_to_rf * model.emf_amplitude(core["core_dbm"])
    noise_rms_v, pole_hz, density = baseband_run()
    f_ring, ring_range, slope_range, ring_tone, shape = ring_run(code, amplitude)
    a_per_volt, psi_peak = mixer_run(pole_hz, shape, amplitude)
    parameters = model.Parameters(
        f_ring_hz=f_ring, ring_lock_range_hz=ring_range, ring_slope_range_hz=slope_range, ring_tone_v=ring_tone,
        emf_to_rf=emf_to_rf, nf_db=nf_db, a_per_volt=a_per_volt, psi_peak_deg=psi_peak,
        noise_rms_v=noise_rms_v, noise_density_v_rthz=density, pole_hz=pole_hz, psi_deg=psi, **core)
    path = os.path.join(setting("SIGNOFF_DIR"), "parameters.json")
    model.write_parameters(path, parameters)
    parameters = model.read_parameters(path)
    emit("nf_db", nf_db)
    emit("emf_to_rf", emf_to_rf)
    emit("mixer_gain", a_per_volt)
    emit("psi_peak_deg", psi_peak)
    emit("psi_deg", parameters.psi_deg)
    emit("theta_deg", math.degrees(model.centre_theta(parameters)) % 360)
    emit("phase_division", model.phase_division(parameters))
    emit("noise_rms_uv", noise_rms_v * 1e6)
    emit("noise_nv_rthz", density * 1e9)
    emit("pole_mhz", pole_hz / 1e6)
    emit("model_lock_range_mhz", model.lock_range(parameters, LOCK_DBM) / 1e6)
    return parameters


def model_bench():
    """Transistor step from the whole circuit against the model's, at the same corner.

    The whole circuit steps at MODEL_STEP_S, earlier than the chain bench, because
    the typical corner settles sooner than the slow ones.
    """
    folder, _ = simulate("chain", "bench/chain.spice", {"step_time": MODEL_STEP_S})
    record, wave = post.load(folder)
    for column in ("rf", "vout"):
        if column not in wave:
            raise RunError(f"chain wave has no column {column}")
    time = wave["time"]
    post.centring(record)
    drift = measure.drift_cycles(time, wave["lo"], post.tone_of(record))
    if drift > 0.05:
        raise RunError(f"the whole circuit drifts {drift:.3f} cycles, so it has no step to compare")
    before = (record["before_start_s"], record["before_stop_s"])
    after = (record["after_start_s"], record["after_stop_s"])
    locked = measure.lock_time(time, wave["lo"], post.tone_of(record), before[1])
    if before[1] - locked < post.SETTLE_S:
        raise RunError(f"the window before the step ends {(before[1] - locked) * 1e9:.0f} ns after lock, "
                       f"under the {post.SETTLE_S * 1e9:.0f} ns that the slow filter needs")
    transistor = measure.baseband_step(time, wave["vout"], before, after)
    core = {"edges": (time, wave["lo"], record["f_tone_hz"], *before), "core_offset_hz": 0.0, "core_dbm": STEP_DBM}
    parameters = parameters_from(core, int(record["code"]))
    predicted = model.step(parameters, STEP_DBM, record["step_hz"])
    emit("chain_drift_cycles", drift)
    emit("chain_lock_time_ns", locked * 1e9)
    emit("chain_settling_pct", measure.settling_pct(time, wave["vout"], before, transistor))
    emit("step_transistor_mv", transistor * 1e3)
    emit("step_model_mv", predicted * 1e3)
    emit("step_error_db", model.step_error_db(predicted, transistor))

    # Eye of the gfsk bench's pattern, whose tone sits at the code's centre as the chain's does
    eye = gfsk.model_eye(parameters, gfsk.POWER_DBM, parameters.core_offset_hz)
    emit("model_eye_mv", eye["eye"] * 1e3)
    emit("model_swing_mv", eye["swing"] * 1e3)
    emit("model_polarity", eye["polarity"])
    emit("model_sample_ns", eye["phase"] * 1e9)


def ber_bench():
    """Lock range, SNR and BER against input power at the search's own centring error.

    The BER is given for the front end alone and behind the planned slicer's pole.
    """
    folder, _ = simulate("core", "bench/model/core.spice")
    record, wave = post.load(folder)
    error_hz = post.centring(record)
    core = {"edges": (wave["time"], wave["lo"], record["f_tone_hz"], record["window_start_s"],
                      record["window_stop_s"]), "core_offset_hz": 0.0, "core_dbm": record["power_dbm"]}
    parameters = parameters_from(core, int(record["code"]))

    # The carrier sits at 2.44 GHz, so it lies the centring error below the lock centre
    carrier = -error_hz
    rows = []
    for power in POWERS_DBM:
        rows.append((power, model.lock_range(parameters, power), model.bit_error_rate(parameters, power, carrier),
                     model.bit_error_rate(parameters, power, carrier, model.SLICER_POLE_HZ)))
    with open(os.path.join(setting("SIGNOFF_DIR"), "ber.csv"), "w") as handle:
        handle.write("power_dbm,lock_range_mhz,ber,ber_planned_slicer\n")
        for power, span, ber, planned in rows:
            handle.write(f"{power:.1f},{span / 1e6:.4f},{ber:.6e},{planned:.6e}\n")
    powers = [row[0] for row in rows]

    # Gain and SNR at the chain bench's own conditions, the code's centre
    centre_step = model.step(parameters, STEP_DBM, STEP_HZ, 0.0)
    emit("lock_range_mhz", model.lock_range(parameters, LOCK_DBM) / 1e6)
    emit("gain_mv_per_mhz", model.step(parameters, STEP_DBM, STEP_HZ, carrier) * 1e3 / (STEP_HZ / 1e6))
    emit("step_model_mv", centre_step * 1e3)
    emit("gain_adler_mv_per_mhz", model.adler_gain(parameters, STEP_DBM) * 1e9)
    emit("snr", model.front_end_snr(centre_step / STEP_HZ, parameters.noise_density_v_rthz))
    emit("slicer_noise_bandwidth_mhz", model.noise_bandwidth([parameters.pole_hz, model.SLICER_POLE_HZ]) / 1e6)

    # Front end alone, then behind the slicer's planned post-detection pole
    for column, label in ((2, ""), (3, "_planned_slicer")):
        rates = [row[column] for row in rows]
        for power in (-60, -50, -40):
            emit(f"ber{label}_{-power}dbm", rates[powers.index(power)])
        emit(f"ber{label}_best", min(rates))
        sens = model.sensitivity(powers, rates)
        if sens is None:
            where = " behind the planned slicer" if label else ""
            print(f"ber: no input level from -80 to -40 dBm reaches a BER of 1e-3{where}", file=sys.stderr)
            emit(f"sens{label}_dbm", math.inf)
        else:
            emit(f"sens{label}_dbm", sens)


BENCHES = {"model": model_bench, "ber": ber_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command benches of the chain model.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench]()
    except (RunError, measure.MeasureError, model.ModelError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
