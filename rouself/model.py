# ============================================================================
# model.py  error and noise model of the receiver chain
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, special

from . import trim

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
CARRIER_HZ = 125e3
BAND_HZ = (10e3, 1e6)
TANK_F = 225e-12


class ModelError(ValueError):
    pass


def _positive(name, *values):
    for value in values:
        number = isinstance(value, (int, float, np.floating))
        if not (number and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be a positive number, not {value!r}")


def thermal_voltage(temp_c):
    if not math.isfinite(temp_c) or temp_c <= -KELVIN:
        raise ModelError(f"temperature {temp_c!r} C is not physical")
    return BOLTZMANN * (temp_c + KELVIN) / ELECTRON


def kt(temp_c):
    return thermal_voltage(temp_c) * ELECTRON


# ----------------------------------------------------------------------------
# Amplifier noise
# ----------------------------------------------------------------------------

def closed_loop_gain(ci, cf):
    _positive("Ci and Cf", ci, cf)
    return ci / cf


def feedback_noise_v2(temp_c, ci, cf):
    """kT/(A^2 Cf): Rf's whole noise, referred to the input."""
    return kt(temp_c) / (closed_loop_gain(ci, cf) ** 2 * cf)


def pair_density_v2(current_a, gm_s, ci, cf, cg):
    """Input pair in weak inversion, both devices carrying the current, so
    2qI each, over the sum of their gm, then scaled by (Ci+Cf+Cg)/Ci."""
    _positive("current and gm", current_a, gm_s)
    _positive("Ci and Cf", ci, cf)
    if not (math.isfinite(cg) and cg >= 0):
        raise ModelError(f"Cg must be zero or positive, not {cg!r}")
    return 4 * ELECTRON * current_a / gm_s ** 2 * ((ci + cf + cg) / ci) ** 2


def lowpass_bandwidth(pole_hz, low_hz, high_hz):
    """Noise bandwidth of a single pole between two frequencies."""
    _positive("pole and band", pole_hz, low_hz, high_hz)
    return pole_hz * (math.atan(high_hz / pole_hz) - math.atan(low_hz / pole_hz))


def lorentzian_share(corner_hz, low_hz, high_hz):
    """Share of a single-pole noise power (kT/C) that falls between two frequencies."""
    return lowpass_bandwidth(corner_hz, low_hz, high_hz) / (math.pi / 2 * corner_hz)


def input_noise(temp_c, ci, cf, cg, current_a, gm_s, bandwidth_hz, corner_hz, band=BAND_HZ):
    """Input-referred noise over the band, by term, in V rms.

    The pair's density is flat up to the closed-loop bandwidth that the load
    sets. Rf's kT/(A^2 Cf) is shaped by the Rf Cf corner, so only its tail
    reaches the band. The tank adds its own kT/C.
    """
    low, high = band
    terms = {
        "pair": math.sqrt(pair_density_v2(current_a, gm_s, ci, cf, cg)
                          * lowpass_bandwidth(bandwidth_hz, low, high)),
        "feedback": math.sqrt(feedback_noise_v2(temp_c, ci, cf)
                              * lorentzian_share(corner_hz, low, high)),
        "coil": math.sqrt(kt(temp_c) / TANK_F),
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def integrated_noise(frequency, density, gain, band=BAND_HZ):
    """rms of a noise density over the band, divided by a gain."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("noise spectrum must be two equal vectors of two or more points")
    if not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise spectrum must rise in frequency and hold finite values")
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ModelError(f"noise spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")
    _positive("gain", gain)
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return math.sqrt(integrate.trapezoid(density[inside] ** 2, frequency[inside])) / gain


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------

def detector_rise(amplitude_v, slope_factor, temp_c):
    """V = n UT ln I0(a / (n UT)), the rise of a subthreshold follower's source
    under a carrier of amplitude a at its gate."""
    _positive("slope factor", slope_factor)
    amplitude = np.asarray(amplitude_v, float)
    if np.any(amplitude < 0) or not np.all(np.isfinite(amplitude)):
        raise ModelError("carrier amplitude must be finite and not negative")
    scale = slope_factor * thermal_voltage(temp_c)
    x = amplitude / scale
    # ln I0(x) = ln(i0e(x)) + x keeps large carriers finite
    return scale * (np.log(special.i0e(x)) + x)


def detector_slope(amplitude_v, slope_factor, temp_c):
    """dV/da of the detector law: I1/I0 of a / (n UT)."""
    x = amplitude_v / (slope_factor * thermal_voltage(temp_c))
    return special.i1e(x) / special.i0e(x)


def fit_slope_factor(gate_amplitudes_v, rises_v, temp_c):
    """Least-squares n of the detector law, on the relative error of each rise."""
    amplitudes, rises = np.asarray(gate_amplitudes_v, float), np.asarray(rises_v, float)
    if amplitudes.size < 2 or amplitudes.shape != rises.shape:
        raise ModelError("the law needs two or more amplitudes, each with its rise")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(rises))):
        raise ModelError("law points must be finite")
    if np.any(amplitudes <= 0) or np.any(rises <= 0):
        raise ModelError("law points must be positive: a carrier must raise the detector")

    def cost(n):
        return float(np.sum((detector_rise(amplitudes, n, temp_c) / rises - 1) ** 2))

    result = optimize.minimize_scalar(cost, bounds=(0.5, 5.0), method="bounded",
                                      options={"xatol": 1e-6})
    if not result.success or not 0.51 < result.x < 4.99:
        raise ModelError(f"detector law fit failed at n = {result.x:.3f}")
    residual = detector_rise(amplitudes, result.x, temp_c) / rises - 1
    return float(result.x), float(np.max(np.abs(residual)))


# ----------------------------------------------------------------------------
# Threshold and trim
# ----------------------------------------------------------------------------

@dataclass
class Condition:
    """The chain at one temperature and supply, from its block runs."""
    temp: float
    vdd: float
    gain: float             # lf_in to amp_out at the carrier
    coupling: float         # amp_out to the follower gate at the carrier
    slope_factor: float     # n of the detector law
    offsets_mv: np.ndarray  # det_rep less det_main at each code, no carrier
    trip_mv: float          # comparator input at which data flips

    def __post_init__(self):
        _positive("gain, coupling and slope factor", self.gain, self.coupling, self.slope_factor)
        self.offsets_mv = np.asarray(self.offsets_mv, float)
        shape = (trim.TOP_CODE + 1,)
        if self.offsets_mv.shape != shape or not np.all(np.isfinite(self.offsets_mv)):
            raise ModelError(f"offsets must hold one finite value for each of the "
                             f"{trim.TOP_CODE + 1} codes")
        if not math.isfinite(self.trip_mv):
            raise ModelError("comparator trip point must be finite")

    def gate_amplitude_v(self, carrier_mv):
        return carrier_mv * 1e-3 * self.gain * self.coupling

    def rise_mv(self, carrier_mv):
        return float(detector_rise(self.gate_amplitude_v(carrier_mv), self.slope_factor,
                                   self.temp)) * 1e3

    def margin_mv(self, code):
        """Rise that data needs at this code: the replica offset and the trip point."""
        return float(self.offsets_mv[code]) + self.trip_mv

    def wakes(self, code, carrier_mv):
        return self.rise_mv(carrier_mv) > self.margin_mv(code)

    def threshold_mv(self, code, high_mv=100.0):
        """Carrier at which the rise meets the margin; 0 when data is high with none."""
        margin = self.margin_mv(code)
        if margin <= 0:
            return 0.0
        if self.rise_mv(high_mv) <= margin:
            raise ModelError(f"no carrier up to {high_mv} mV wakes the part at code {code}")
        return optimize.brentq(lambda carrier: self.rise_mv(carrier) - margin, 0.0, high_mv,
                               xtol=1e-6)

    def trim_steps_mv(self):
        return -np.diff(self.offsets_mv)


class ModelProbe:
    """The trim procedure's probe, answered by the model."""

    def __init__(self, condition):
        self.condition = condition

    def read(self, code, carrier_mv, dwell_s, read_s):
        return self.condition.wakes(code, carrier_mv)


def trimmed_threshold(at_trim, at_corner):
    """The product trim at the trim condition, then the threshold at the corner."""
    code = trim.trim(ModelProbe(at_trim)).code
    return code, at_corner.threshold_mv(code)


def mean_trim_step(offsets_mv):
    """Offset span from code 0 to the top code over the number of steps."""
    return float((offsets_mv[0] - offsets_mv[-1]) / (len(offsets_mv) - 1))


def trim_dnl_lsb(offsets_mv):
    """Worst departure of one code's step from the mean step, in mean steps."""
    steps = -np.diff(np.asarray(offsets_mv, float))
    mean = mean_trim_step(offsets_mv)
    if not mean > 0:
        raise ModelError("the offset must fall from code 0 to the top code")
    return float(np.max(np.abs(steps / mean - 1)))


# ----------------------------------------------------------------------------
# Noise at the comparator input and rates
# ----------------------------------------------------------------------------

def two_pole_bandwidth(first_hz, second_hz):
    """Noise bandwidth of two real poles, and the rms frequency of such noise."""
    _positive("poles", first_hz, second_hz)
    bandwidth = math.pi / 2 * first_hz * second_hz / (first_hz + second_hz)
    return bandwidth, math.sqrt(first_hz * second_hz)


def q_log10(x):
    """log10 of the Gaussian tail Q(x), finite far beyond where Q underflows."""
    return float(special.log_ndtr(-x)) / math.log(10)


def bit_error_log10(margin_high, sigma_high, margin_low, sigma_low):
    """A bit is lost when its high chip falls short or its low chip trips:
    Q(margin/sigma) of each, summed."""
    _positive("noise", sigma_high, sigma_low)
    terms = [special.log_ndtr(-margin_high / sigma_high), special.log_ndtr(-margin_low / sigma_low)]
    return float(np.logaddexp(*terms)) / math.log(10)


def frame_error_log10(bit_error_log10_value, bits):
    """A frame is lost when any of its bits is: 1 - (1 - p)^bits."""
    if bits < 1:
        raise ModelError(f"a frame needs one bit or more, not {bits}")
    probability = 10.0 ** bit_error_log10_value
    if probability < 1e-9:
        return bit_error_log10_value + math.log10(bits)
    return math.log10(-math.expm1(bits * math.log1p(-min(probability, 1.0 - 1e-16))))


def false_wake_log10(margin, sigma, rms_frequency_hz):
    """Rice's rate of upward crossings of a level by Gaussian noise,
    f_rms exp(-m^2 / 2 sigma^2), per second."""
    _positive("noise and its frequency", sigma, rms_frequency_hz)
    return (math.log(rms_frequency_hz) - margin ** 2 / (2 * sigma ** 2)) / math.log(10)


def _loglog(frequency, values, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def comparator_input_noise(temp_c, amp_noise, detector_gain, stage1, comparator_noise, capacitors):
    """Noise at the comparator's input with no carrier, V rms, by term.

    amp_noise and comparator_noise are .noise output densities (V/rtHz) at
    amp_out and at the comparator's first stage, each as (frequency, density);
    detector_gain is |det_main - det_rep| per volt at the detector input and
    stage1 the first stage's gain, each as (frequency, magnitude). The first
    stage's response bounds every term's bandwidth. The gate resistors make
    no noise in .noise, so their kT/C is added by hand, and so is the hold
    capacitors' kT/C.
    """
    frequency, density = (np.asarray(part, float) for part in amp_noise)
    stage_frequency, stage_gain = (np.asarray(part, float) for part in stage1)
    if stage_gain.size < 2 or not stage_gain[0] > 0:
        raise ModelError("the comparator's first-stage gain is missing")
    relative = _loglog(stage_frequency, stage_gain / stage_gain[0], frequency)
    detector = _loglog(*(np.asarray(part, float) for part in detector_gain), frequency)
    amplifier = integrate.trapezoid((density * detector * relative) ** 2, frequency)

    comparator_frequency = stage_frequency
    comparator_density = np.asarray(comparator_noise, float)
    if comparator_density.shape != comparator_frequency.shape:
        raise ModelError("comparator noise and gain must share one frequency vector")
    comparator = integrate.trapezoid((comparator_density / stage_gain[0]) ** 2,
                                     comparator_frequency)

    for name in ("coupling_main", "coupling_rep", "hold_main", "hold_rep"):
        if name not in capacitors:
            raise ModelError(f"no capacitance for {name}")
        _positive(name, capacitors[name])
    terms = {
        "amplifier": math.sqrt(amplifier),
        "gate_resistors": math.sqrt(kt(temp_c) * (1 / capacitors["coupling_main"]
                                                  + 1 / capacitors["coupling_rep"])),
        "hold": math.sqrt(kt(temp_c) * (1 / capacitors["hold_main"] + 1 / capacitors["hold_rep"])),
        "comparator": math.sqrt(comparator),
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def first_pole_hz(frequency, gain):
    """Frequency at which a low-pass gain has fallen 3 dB below its first value."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the gain never falls 3 dB inside the sweep")
    index = below[0]
    return float(_loglog(gain[index - 1:index + 1][::-1], frequency[index - 1:index + 1][::-1],
                         gain[0] / math.sqrt(2)))
