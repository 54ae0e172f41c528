# ============================================================================
# model.py   chain model: Adler lock, baseband step, noise and BER
# ============================================================================

import json
import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
SOURCE_OHMS = 50.0
STAGES = 3
F_INPUT = 2.44e9
BIT_RATE = 1e6
MOD_INDEX = 0.5
BT = 0.5
TARGET_BER = 1e-3
DEVIATION_HZ = MOD_INDEX * BIT_RATE / 2
GAUSSIAN_LOSS = 0.8
SNR_POLE_HZ = 2.5e6
SLICER_POLE_HZ = 0.7e6
STEPS_PER_BIT = 32
PRBS_TAPS = (7, 6)


class ModelError(ValueError):
    """A parameter file or a request that the model cannot answer."""


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    f_ring_hz: float            # ring free-running frequency in the ring lock run
    ring_lock_range_hz: float   # lock range at the input in that run, from both edges
    ring_slope_range_hz: float  # Adler range that the locked phase's slope at the centre gives
    ring_tone_v: float          # tone amplitude at the injection pin in that run
    emf_to_rf: float            # |v(rf) / source EMF| at 2.44 GHz, AC
    nf_db: float                # LNA and balun, .noise
    a_per_volt: float           # phase-detector amplitude per volt of tone at rf, shm run
    psi_peak_deg: float         # RF phase at the LO's rising edge that gives peak output
    psi_deg: float              # RF phase at the LO's rising edge in the core run
    core_offset_hz: float       # tone less twice the free-running frequency, core run
    core_dbm: float             # available input power of the core run
    noise_rms_v: float          # mixer noise at OUTP - OUTN through the low-pass (estimate)
    noise_density_v_rthz: float # mixer noise density at OUTP - OUTN, 100 kHz to 1 MHz (estimate)
    pole_hz: float              # baseband low-pass pole


def read_parameters(path):
    """Parameters from a JSON file; every field must be there and finite."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: not a table of parameters")
    values = {}
    for field in fields(Parameters):
        if field.name not in raw:
            raise ModelError(f"{path}: no {field.name}")
        value = raw[field.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {field.name} is not a finite number")
        values[field.name] = float(value)
    unknown = sorted(set(raw) - set(values))
    if unknown:
        raise ModelError(f"{path}: unknown parameters {', '.join(unknown)}")
    for name in ("f_ring_hz", "ring_lock_range_hz", "ring_slope_range_hz", "ring_tone_v", "emf_to_rf", "a_per_volt", "pole_hz"):
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    for name in ("noise_rms_v", "noise_density_v_rthz"):
        if values[name] < 0:
            raise ModelError(f"{path}: {name} is negative")
    return Parameters(**values)


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        json.dump({field.name: getattr(parameters, field.name) for field in fields(Parameters)}, handle, indent=2)
        handle.write("\n")


# ----------------------------------------------------------------------------
# Adler's lock range
# ----------------------------------------------------------------------------

def adler_half_range(f_ring, injection_ratio, stages=STAGES):
    """One side of the lock range at the ring, f0 i_inj / (n sin(2 pi / n) I_bias)."""
    return f_ring * injection_ratio / (stages * math.sin(2 * math.pi / stages))


def injection_ratio(lock_range_input, f_ring, stages=STAGES):
    """Effective i_inj / I_bias of a divide-by-two ring from its lock range at the input.

    The range at the input is twice the range at the ring, which is twice one side.
    """
    return (lock_range_input / 4) * stages * math.sin(2 * math.pi / stages) / f_ring


def emf_amplitude(power_dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source of available power power_dbm."""
    return 2 * math.sqrt(2 * ohms * 1e-3 * 10 ** (power_dbm / 10))


def tone_at_rf(parameters, power_dbm):
    return parameters.emf_to_rf * emf_amplitude(power_dbm)


def lock_range(parameters, power_dbm):
    """Lock range at the input in Hz; the injection scales with the tone at rf."""
    ratio_per_volt = injection_ratio(
        parameters.ring_lock_range_hz, parameters.f_ring_hz) / parameters.ring_tone_v
    ratio = ratio_per_volt * tone_at_rf(parameters, power_dbm)
    return 4 * adler_half_range(F_INPUT / 2, ratio)


def phase_division(parameters):
    """Adler's phase asin(2 offset / range) over the divider's locked phase.

    The mixer sees twice the divider's phase, so an ideal divide-by-two Adler ring
    reads exactly 2. The drawn ring's tail injection acts only near one stage's
    falling edge, so its phase is steep at the centre and saturates early.
    """
    return parameters.ring_slope_range_hz / parameters.ring_lock_range_hz


def sweep_reading(half_range_hz, slope_range_hz, rate_hz_per_s, threshold_cycles=0.25, step_s=20e-12):
    """Offset at which a ring of this side's half range reads as slipped under a ramp.

    The ring follows d phi / dt = 2 pi (offset / 2 - half range / 2 sin(k phi)), whose
    slope at the centre gives slope_range_hz. The reading is taken where phi has
    moved threshold_cycles from the centre, as the ring run's slip detector does.
    """
    if half_range_hz <= 0 or slope_range_hz <= 0 or rate_hz_per_s <= 0:
        raise ModelError("sweep reading needs positive ranges and rate")
    division = slope_range_hz / (2 * half_range_hz)
    limit = 2 * math.pi * threshold_cycles
    phase, time = 0.0, 0.0
    for _ in range(10_000_000):
        offset = rate_hz_per_s * time
        phase += step_s * 2 * math.pi * (offset / 2 - half_range_hz / 2 * math.sin(division * phase))
        time += step_s
        if phase > limit:
            return offset
    raise ModelError("the swept ring never slips")


def half_range_from_reading(reading_hz, slope_range_hz, rate_hz_per_s, threshold_cycles=0.25):
    """Half range whose sweep reading is reading_hz, by bisection."""
    low, high = reading_hz / 4, reading_hz
    if sweep_reading(high, slope_range_hz, rate_hz_per_s, threshold_cycles) < reading_hz:
        raise ModelError("the reading lies below any half range that the sweep can give")
    for _ in range(40):
        middle = (low + high) / 2
        if sweep_reading(middle, slope_range_hz, rate_hz_per_s, threshold_cycles) < reading_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Phase detector and baseband step
# ----------------------------------------------------------------------------

def locked_phase(offset_hz, lock_range_hz, division=1.0):
    """Locked phase at the ring for an input offset from the lock centre.

    Adler's asin(2 offset / range), divided by the ring's phase division.
    """
    ratio = 2 * offset_hz / lock_range_hz
    if abs(ratio) >= 1:
        raise ModelError(f"{offset_hz / 1e6:+.2f} MHz lies outside the {lock_range_hz / 1e6:.1f} MHz lock range")
    return math.asin(ratio) / division


def tracking_corner(parameters, power_dbm, offset_hz):
    """Corner of the ring's phase tracking, the slope of its locking characteristic."""
    range_hz = lock_range(parameters, power_dbm)
    return phase_division(parameters) * range_hz / 4 * math.sqrt(1 - (2 * offset_hz / range_hz)**2)


def centre_theta(parameters):
    """Mixer phase theta at the lock centre, from the core run's phase and offset."""
    measured = math.radians(parameters.psi_deg - parameters.psi_peak_deg)
    range_hz = lock_range(parameters, parameters.core_dbm)
    return measured - 2 * locked_phase(parameters.core_offset_hz, range_hz, phase_division(parameters))


def baseband(parameters, power_dbm, offset_hz):
    """Settled OUTP - OUTN less its offset, A cos(theta + 2 phi), in volts."""
    amplitude = parameters.a_per_volt * tone_at_rf(parameters, power_dbm)
    phase = locked_phase(offset_hz, lock_range(parameters, power_dbm), phase_division(parameters))
    return amplitude * math.cos(centre_theta(parameters) + 2 * phase)


def step(parameters, power_dbm, step_hz, offset_hz=None):
    """Baseband step for an input step of step_hz from offset_hz (the core run's by default)."""
    if offset_hz is None:
        offset_hz = parameters.core_offset_hz
    return baseband(parameters, power_dbm, offset_hz + step_hz) - baseband(parameters, power_dbm, offset_hz)


def adler_gain(parameters, power_dbm):
    """FM-to-AM gain in V/Hz of an ideal divide-by-two ring at the lock centre, -2 A sin(theta) / L.

    At -55 dBm this is 3.56 A sin(theta) / L with L the -50 dBm range, because L
    grows with the tone. A positive gain rises with the input frequency.
    """
    amplitude = parameters.a_per_volt * tone_at_rf(parameters, power_dbm)
    return -2 * amplitude * math.sin(centre_theta(parameters)) / lock_range(parameters, power_dbm)


def step_error_db(model_v, transistor_v):
    """Magnitude of the model's error in dB; opposite signs are no agreement at all."""
    if transistor_v == 0 or model_v == 0:
        raise ModelError("a step of zero cannot be compared")
    if (model_v > 0) != (transistor_v > 0):
        return math.inf
    return abs(20 * math.log10(model_v / transistor_v))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def input_noise_rms(parameters, power_dbm, offset_hz, slicer_hz=None):
    """Input noise carried through the lock to OUTP - OUTN, through the low-pass.

    The tone's phase noise, N0 / P per side, passes the ring's tracking as a high-pass
    at the Adler corner and the mixer's sine slope; its amplitude noise passes the
    cosine. Both then pass the single-pole low-pass, and the slicer's pole if given.
    """
    density = BOLTZMANN * T_REFERENCE * 10 ** (parameters.nf_db / 10)
    power = 1e-3 * 10 ** (power_dbm / 10)
    amplitude = parameters.a_per_volt * tone_at_rf(parameters, power_dbm)
    phase = locked_phase(offset_hz, lock_range(parameters, power_dbm), phase_division(parameters))
    angle = centre_theta(parameters) + 2 * phase
    corner = tracking_corner(parameters, power_dbm, offset_hz)
    pole = parameters.pole_hz
    phase_band = math.pi * pole**2 / (2 * (corner + pole))
    amplitude_band = math.pi * pole / 2
    if slicer_hz is not None:
        phase_band = noise_bandwidth([pole, slicer_hz], corner)
        amplitude_band = noise_bandwidth([pole, slicer_hz])
    variance = (amplitude * math.sin(angle))**2 * density / power * phase_band
    variance += (amplitude * math.cos(angle))**2 * density / power * amplitude_band
    return math.sqrt(variance)


def noise_bandwidth(low_passes_hz, high_pass_hz=None, points=200_001):
    """Noise bandwidth in Hz of single-pole low-passes in cascade, with an optional single-pole high-pass."""
    corners = list(low_passes_hz) + ([high_pass_hz] if high_pass_hz is not None else [])
    if not low_passes_hz or any(not math.isfinite(corner) or corner <= 0 for corner in corners):
        raise ModelError("noise bandwidth needs positive, finite corners")

    # Log grid far beyond every corner; the tails left out are under 1e-6
    frequency = np.logspace(math.log10(min(corners)) - 7, math.log10(max(corners)) + 7, points)
    response = np.ones_like(frequency)
    for corner in low_passes_hz:
        response /= 1 + (frequency / corner)**2
    if high_pass_hz is not None:
        response *= (frequency / high_pass_hz)**2 / (1 + (frequency / high_pass_hz)**2)
    return float(np.trapezoid(response, frequency))


def front_end_snr(gain_v_per_hz, density_v_rthz):
    """SNR of the front end alone, 0.8 G x 0.25 MHz over the noise through its highest pole, 2.5 MHz."""
    if not math.isfinite(gain_v_per_hz) or not math.isfinite(density_v_rthz) or density_v_rthz <= 0:
        raise ModelError("the SNR needs a finite gain and a positive noise density")
    signal = GAUSSIAN_LOSS * gain_v_per_hz * DEVIATION_HZ
    return signal / (density_v_rthz * math.sqrt(noise_bandwidth([SNR_POLE_HZ])))


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def ber_of_snr(snr):
    """Error rate of a binary decision with the signal snr noise deviations from the threshold."""
    return q_function(snr)


# ----------------------------------------------------------------------------
# GFSK detector
# ----------------------------------------------------------------------------

def prbs(length, taps=PRBS_TAPS):
    """Maximal-length sequence of +1 and -1 from a Fibonacci register."""
    state = [1] * taps[0]
    bits = []
    for _ in range(length):
        new = state[taps[0] - 1] ^ state[taps[1] - 1]
        bits.append(1 if state[-1] else -1)
        state = [new] + state[:-1]
    return np.array(bits, dtype=float)


def gfsk_deviation(bits, steps_per_bit=STEPS_PER_BIT, bit_rate=BIT_RATE, bt=BT, mod_index=MOD_INDEX):
    """Instantaneous frequency deviation of Gaussian-filtered NRZ in Hz, with its time step."""
    period = 1 / bit_rate
    dt = period / steps_per_bit
    sigma = math.sqrt(math.log(2)) / (2 * math.pi * bt * bit_rate)
    scale = math.sqrt(2) * sigma
    erf = np.vectorize(math.erf)

    # One bit's pulse over four periods either side, convolved with the bits
    offsets = (np.arange(-4 * steps_per_bit, 4 * steps_per_bit + 1)) * dt
    pulse = 0.5 * (erf((offsets + period / 2) / scale) - erf((offsets - period / 2) / scale))
    impulses = np.zeros(len(bits) * steps_per_bit)
    impulses[steps_per_bit // 2::steps_per_bit] = bits
    # Centred slice of the full convolution, whose "same" mode returns the pulse's
    # length when the pattern is shorter than the pulse
    span = 4 * steps_per_bit
    deviation = mod_index * bit_rate / 2 * np.convolve(impulses, pulse)[span:span + len(impulses)]
    time = (np.arange(len(impulses)) + 0.5) * dt
    return time, deviation, dt


def lag(signal, corner_hz, dt):
    """Single-pole low-pass, exact for a signal held over each step."""
    decay = math.exp(-2 * math.pi * corner_hz * dt)
    out = np.empty_like(signal)
    state = signal[0]
    for index, value in enumerate(signal):
        state = value + (state - value) * decay
        out[index] = state
    return out


def front_end_output(parameters, power_dbm, offset_hz, deviation, dt):
    """Filtered OUTP - OUTN for a deviation sequence, and the ring's tracking corner.

    The ring's phase follows its locked phase through a lag at the tracking
    corner, the mixer takes A cos(theta + 2 phi), and the low-pass follows.
    None where the deviation leaves the lock range.
    """
    range_hz = lock_range(parameters, power_dbm)
    amplitude = parameters.a_per_volt * tone_at_rf(parameters, power_dbm)
    ratio = 2 * (offset_hz + deviation) / range_hz
    if np.max(np.abs(ratio)) >= 1:
        return None, None
    settled = np.arcsin(ratio) / phase_division(parameters)
    corner = tracking_corner(parameters, power_dbm, offset_hz)
    phase = lag(settled, corner, dt)
    raw = amplitude * np.cos(centre_theta(parameters) + 2 * phase)
    return lag(raw, parameters.pole_hz, dt), corner


def demodulate(parameters, power_dbm, offset_hz, bits, slicer_hz=None):
    """Filtered OUTP - OUTN at each bit centre for a bit sequence.

    The slicer's pole follows the front end's if given. Each bit is sampled at
    its centre plus the lags' delay.
    """
    time, deviation, dt = gfsk_deviation(bits)
    filtered, corner = front_end_output(parameters, power_dbm, offset_hz, deviation, dt)
    if filtered is None:
        return None
    delay = 1 / (2 * math.pi * parameters.pole_hz) + 1 / (2 * math.pi * corner)
    if slicer_hz is not None:
        filtered = lag(filtered, slicer_hz, dt)
        delay += 1 / (2 * math.pi * slicer_hz)
    centres = (np.arange(len(bits)) + 0.5) / BIT_RATE + delay
    inside = centres < time[-1]
    return np.interp(centres[inside], time, filtered), bits[inside]


def mixer_noise_rms(parameters, slicer_hz=None):
    """Mixer noise at the decision, through the front end's low-pass alone or behind the slicer's pole.

    Behind the slicer it is the density from 100 kHz to 1 MHz over both poles' noise
    bandwidth, because the slicer's servo removes the flicker below a few kHz.
    """
    if slicer_hz is None:
        return parameters.noise_rms_v
    return parameters.noise_density_v_rthz * math.sqrt(noise_bandwidth([parameters.pole_hz, slicer_hz]))


def gfsk_output(parameters, power_dbm, offset_hz, bits, steps_per_bit=STEPS_PER_BIT):
    """Noiseless filtered OUTP - OUTN for a bit sequence, at the end of each frequency step.

    The same chain as demodulate, returned whole so that an eye can be read at any phase.
    Time runs from the first bit's start, and the front end starts settled at offset_hz.
    """
    _, deviation, dt = gfsk_deviation(bits, steps_per_bit=steps_per_bit)

    # The lags start from the unmodulated tone, held over one step before the first bit
    deviation = np.concatenate(([0.0], deviation))
    filtered, _ = front_end_output(parameters, power_dbm, offset_hz, deviation, dt)
    if filtered is None:
        raise ModelError(f"the deviation leaves the {lock_range(parameters, power_dbm) / 1e6:.1f} MHz lock range")
    return np.arange(len(filtered)) * dt, filtered


def bit_error_rate(parameters, power_dbm, offset_hz, slicer_hz=None):
    """BER of 1 Mb/s GFSK sampled at the bit centre against the mean, PRBS7 twice.

    The output must rise with the input frequency, so a mixer phase of the wrong
    sign reads as errors, and a deviation beyond the lock range reads as 0.5.
    slicer_hz puts the planned slicer's post-detection pole before the decision.
    """
    if abs(offset_hz) + MOD_INDEX * BIT_RATE / 2 >= lock_range(parameters, power_dbm) / 2:
        return 0.5
    bits = np.tile(prbs(127), 2)
    result = demodulate(parameters, power_dbm, offset_hz, bits, slicer_hz)
    if result is None:
        return 0.5
    samples, sent = result
    settled = np.arange(len(samples)) >= 127
    samples, sent = samples[settled], sent[settled]
    distance = sent * (samples - samples.mean())
    sigma = math.hypot(mixer_noise_rms(parameters, slicer_hz),
                       input_noise_rms(parameters, power_dbm, offset_hz, slicer_hz))
    if sigma == 0:
        return float(np.mean(distance <= 0))
    return float(np.mean([q_function(value / sigma) for value in distance]))


def sensitivity(powers_dbm, ber, target=TARGET_BER):
    """Lowest power from which the BER stays at or under target, interpolated in log BER.

    Returns None where no power of the sweep reaches the target.
    """
    powers_dbm = np.asarray(powers_dbm, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if np.any(np.diff(powers_dbm) <= 0):
        raise ModelError("powers must rise")
    good = ber <= target
    if not good[-1]:
        return None
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    if first == 0:
        return float(powers_dbm[0])
    low, high = first - 1, first
    top, bottom = math.log10(max(ber[low], 1e-300)), math.log10(max(ber[high], 1e-300))
    fraction = (top - math.log10(target)) / (top - bottom)
    return float(powers_dbm[low] + fraction * (powers_dbm[high] - powers_dbm[low]))
