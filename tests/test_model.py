# ============================================================================
# test_model.py  known answers of the error and noise model
# ============================================================================

import math

import numpy as np
import pytest

from rouself import blocks, model, trim

# kT and kT/q at 27 C, written out so that a slip in the constants shows
KT_27 = 1.380649e-23 * 300.15
UT_27 = KT_27 / 1.602176634e-19


def condition(offsets_mv=None, trip_mv=0.0, gain=12.0, coupling=0.85, slope_factor=1.5):
    if offsets_mv is None:
        offsets_mv = 6.0 - 0.3 * np.arange(32)
    return model.Condition(temp=27.0, vdd=1.8, gain=gain, coupling=coupling,
                           slope_factor=slope_factor, offsets_mv=offsets_mv, trip_mv=trip_mv)


# ----------------------------------------------------------------------------
# Amplifier noise
# ----------------------------------------------------------------------------

def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert model.kt(27.0) == pytest.approx(KT_27, rel=1e-9)


def test_feedback_noise_is_kt_over_gain_squared_and_cf():
    # A = 4 pF / 0.25 pF = 16
    assert model.closed_loop_gain(4e-12, 0.25e-12) == 16.0
    assert model.feedback_noise_v2(27.0, 4e-12, 0.25e-12) == pytest.approx(
        KT_27 / (256 * 0.25e-12), rel=1e-9)


def test_pair_density_scales_with_the_capacitive_divider():
    # 4 q I / gm^2 times ((3 + 1 + 1) / 3)^2
    expected = 4 * 1.602176634e-19 * 1e-6 / (40e-6) ** 2 * (5 / 3) ** 2
    assert model.pair_density_v2(1e-6, 40e-6, 3e-12, 1e-12, 1e-12) == pytest.approx(
        expected, rel=1e-9)
    assert model.pair_density_v2(1e-6, 40e-6, 3e-12, 1e-12, 0.0) == pytest.approx(
        expected * (4 / 5) ** 2, rel=1e-9)


def test_single_pole_bandwidths():
    assert model.lowpass_bandwidth(1e3, 1e-6, 1e12) == pytest.approx(math.pi / 2 * 1e3, rel=1e-6)
    assert model.lowpass_bandwidth(1e3, 1e3, 1e12) == pytest.approx(math.pi / 4 * 1e3, rel=1e-6)
    assert model.lorentzian_share(1e3, 1e-6, 1e12) == pytest.approx(1.0, rel=1e-6)


def test_input_noise_terms_add_in_power():
    terms = model.input_noise(27.0, 4e-12, 0.25e-12, 1e-12, 1e-6, 40e-6,
                              bandwidth_hz=500e3, corner_hz=300.0)
    assert terms["coil"] == pytest.approx(math.sqrt(KT_27 / 225e-12), rel=1e-9)
    assert terms["total"] ** 2 == pytest.approx(
        terms["pair"] ** 2 + terms["feedback"] ** 2 + terms["coil"] ** 2, rel=1e-9)
    pair = math.sqrt(model.pair_density_v2(1e-6, 40e-6, 4e-12, 0.25e-12, 1e-12)
                     * 500e3 * (math.atan(2) - math.atan(0.02)))
    assert terms["pair"] == pytest.approx(pair, rel=1e-9)


def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(3, 7, 801)
    density = np.full_like(frequency, 20e-9)
    assert model.integrated_noise(frequency, density, gain=10.0) == pytest.approx(
        20e-9 * math.sqrt(1e6 - 10e3) / 10, rel=1e-3)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e7], [1e-9]),
    ([1e7, 1e3], [1e-9, 1e-9]),
    ([1e3, 1e7], [1e-9, float("nan")]),
    ([20e3, 1e7], [1e-9, 1e-9]),
])
def test_integrated_noise_rejects_a_garbled_spectrum(frequency, density):
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, gain=10.0)


@pytest.mark.parametrize("arguments", [
    (27.0, 0.0, 0.25e-12), (27.0, 4e-12, -1e-15), (float("nan"), 4e-12, 0.25e-12),
    (-300.0, 4e-12, 0.25e-12), (27.0, None, 0.25e-12)])
def test_feedback_noise_rejects_bad_inputs(arguments):
    with pytest.raises(model.ModelError):
        model.feedback_noise_v2(*arguments)


# ----------------------------------------------------------------------------
# Detector law
# ----------------------------------------------------------------------------

def test_detector_law_is_square_for_small_carriers():
    # ln I0(x) = x^2/4 - x^4/64 ..., so V = a^2 / (4 n UT) for a << n UT
    amplitude = 1e-3
    assert model.detector_rise(amplitude, 1.5, 27.0) == pytest.approx(
        amplitude ** 2 / (4 * 1.5 * UT_27), rel=1e-3)


def test_detector_law_follows_the_peak_for_large_carriers():
    # ln I0(x) -> x - ln(2 pi x) / 2 and I1/I0 -> 1 - 1/(2x)
    amplitude, scale = 0.5, 1.5 * UT_27
    expected = amplitude - scale / 2 * math.log(2 * math.pi * amplitude / scale)
    assert model.detector_rise(amplitude, 1.5, 27.0) == pytest.approx(expected, rel=1e-3)
    assert model.detector_slope(amplitude, 1.5, 27.0) == pytest.approx(
        1 - scale / (2 * amplitude), rel=1e-3)


def test_slope_factor_fit_recovers_the_law():
    amplitudes = np.array([6e-3, 10e-3, 15e-3, 22e-3])
    rises = model.detector_rise(amplitudes, 1.37, 27.0)
    slope_factor, residual = model.fit_slope_factor(amplitudes, rises, 27.0)
    assert slope_factor == pytest.approx(1.37, abs=1e-4)
    assert residual < 1e-4


@pytest.mark.parametrize("amplitudes, rises", [
    ([6e-3], [1e-3]),
    ([6e-3, 10e-3], [1e-3]),
    ([6e-3, 10e-3], [1e-3, -2e-3]),
    ([6e-3, float("inf")], [1e-3, 2e-3]),
])
def test_slope_factor_fit_rejects_garbled_points(amplitudes, rises):
    with pytest.raises(model.ModelError):
        model.fit_slope_factor(amplitudes, rises, 27.0)


def test_detector_law_rejects_a_negative_carrier():
    with pytest.raises(model.ModelError):
        model.detector_rise(-1e-3, 1.5, 27.0)


# ----------------------------------------------------------------------------
# Threshold and trim
# ----------------------------------------------------------------------------

def test_threshold_meets_the_margin_of_offset_and_trip():
    part = condition(trip_mv=0.2)
    threshold = part.threshold_mv(15)
    assert part.margin_mv(15) == pytest.approx(6.0 - 4.5 + 0.2)
    assert part.rise_mv(threshold) == pytest.approx(1.7, rel=1e-6)

    # gate amplitude is carrier times gain times coupling
    gate = threshold * 1e-3 * 12.0 * 0.85
    assert model.detector_rise(gate, 1.5, 27.0) * 1e3 == pytest.approx(1.7, rel=1e-6)


def test_threshold_rises_with_offset_and_falls_with_gain():
    part = condition()
    assert part.threshold_mv(10) > part.threshold_mv(15) > part.threshold_mv(20)
    doubled = condition(gain=24.0)
    assert doubled.threshold_mv(15) == pytest.approx(part.threshold_mv(15) / 2, rel=0.02)


def test_threshold_is_zero_when_data_is_high_without_carrier():
    assert condition(trip_mv=-7.0).threshold_mv(15) == 0.0


def test_condition_rejects_a_short_offset_table():
    with pytest.raises(model.ModelError):
        condition(offsets_mv=np.zeros(31))
    with pytest.raises(model.ModelError):
        condition(gain=0.0)


def test_model_trim_lands_in_the_window():
    at_trim = condition()
    code, threshold = model.trimmed_threshold(at_trim, at_trim)
    assert 0 <= code <= trim.TOP_CODE
    assert 1.0 <= threshold <= 2.0
    assert at_trim.wakes(code, threshold * 1.01)
    assert not at_trim.wakes(code, threshold * 0.99)


def test_trim_dnl_of_a_uniform_and_a_broken_dac():
    uniform = 6.0 - 0.3 * np.arange(32)
    assert model.mean_trim_step(uniform) == pytest.approx(0.3)
    assert model.trim_dnl_lsb(uniform) == pytest.approx(0.0, abs=1e-12)

    # one step of three LSB, the others shrunk so that the span holds
    broken = uniform.copy()
    broken[16:] -= 0.6
    mean = (broken[0] - broken[-1]) / 31
    assert model.trim_dnl_lsb(broken) == pytest.approx(0.9 / mean - 1, rel=1e-9)

    with pytest.raises(model.ModelError):
        model.trim_dnl_lsb(uniform[::-1])


# ----------------------------------------------------------------------------
# Noise at the comparator input and rates
# ----------------------------------------------------------------------------

def test_gaussian_tail():
    assert model.q_log10(0.0) == pytest.approx(math.log10(0.5))
    assert model.q_log10(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert model.q_log10(40.0) < -300


def test_bit_error_adds_both_chips():
    # Q(2) + Q(3)
    assert model.bit_error_log10(2e-3, 1e-3, 3e-3, 1e-3) == pytest.approx(
        math.log10(0.0227501 + 0.0013499), abs=1e-4)


def test_frame_error_counts_every_bit():
    assert model.frame_error_log10(-20.0, 16) == pytest.approx(-20 + math.log10(16))
    assert model.frame_error_log10(math.log10(0.1), 2) == pytest.approx(math.log10(0.19))
    with pytest.raises(model.ModelError):
        model.frame_error_log10(-20.0, 0)


def test_false_wakes_follow_rice():
    assert model.false_wake_log10(0.0, 1e-3, 1e3) == pytest.approx(3.0)
    assert model.false_wake_log10(2e-3, 1e-3, 1e3) == pytest.approx(3 - 2 / math.log(10))
    with pytest.raises(model.ModelError):
        model.false_wake_log10(2e-3, 0.0, 1e3)


def test_two_equal_poles():
    bandwidth, rms = model.two_pole_bandwidth(1e3, 1e3)
    assert bandwidth == pytest.approx(math.pi / 4 * 1e3)
    assert rms == pytest.approx(1e3)


def test_first_pole_of_a_single_pole_response():
    frequency = np.logspace(1, 6, 401)
    gain = 50 / np.sqrt(1 + (frequency / 6e3) ** 2)
    assert model.first_pole_hz(frequency, gain) == pytest.approx(6e3, rel=0.01)
    with pytest.raises(model.ModelError):
        model.first_pole_hz(frequency, np.full_like(frequency, 50.0))


def comparator_parts():
    frequency = np.logspace(0, 6, 601)
    amp_noise = (frequency, np.full_like(frequency, 1e-8))
    detector_gain = (frequency, np.full_like(frequency, 0.5))
    stage1 = (frequency, np.full_like(frequency, 10.0))
    comparator_noise = np.full_like(frequency, 1e-7)
    capacitors = {"coupling_main": 2e-12, "coupling_rep": 2e-12,
                  "hold_main": 10e-12, "hold_rep": 10e-12}
    return amp_noise, detector_gain, stage1, comparator_noise, capacitors


def test_comparator_input_noise_by_term():
    amp_noise, detector_gain, stage1, comparator_noise, capacitors = comparator_parts()
    terms = model.comparator_input_noise(27.0, amp_noise, detector_gain, stage1,
                                         comparator_noise, capacitors)
    band = 1e6 - 1
    assert terms["amplifier"] == pytest.approx(1e-8 * 0.5 * math.sqrt(band), rel=1e-3)
    assert terms["comparator"] == pytest.approx(1e-7 / 10 * math.sqrt(band), rel=1e-3)
    assert terms["gate_resistors"] == pytest.approx(math.sqrt(KT_27 * 1e12), rel=1e-9)
    assert terms["hold"] == pytest.approx(math.sqrt(KT_27 * 2e11), rel=1e-9)


def test_comparator_input_noise_needs_every_capacitor():
    amp_noise, detector_gain, stage1, comparator_noise, capacitors = comparator_parts()
    del capacitors["hold_rep"]
    with pytest.raises(model.ModelError):
        model.comparator_input_noise(27.0, amp_noise, detector_gain, stage1,
                                     comparator_noise, capacitors)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def test_figures_take_name_value_lines_only():
    text = ("gain_125k            =  2.184e+01\n"
            "Reference value :  1.00000e+00\n"
            "offset_code3_mv = -1.5\n"
            "gain_125k = 21.9\n"
            "bandwidth_hz = failed\n")
    assert blocks.figures(text) == {"gain_125k": 21.9, "offset_code3_mv": -1.5}


AMP_NETLIST = """\
* extracted amplifier, pins by name
.subckt amp vdd vss in out fb ibn ibaux hold
X1 out x tail vss sky130_fd_pr__nfet_01v8 w=8 l=1
X2 pgate_d pgate
+ out vdd sky130_fd_pr__pfet_01v8 w=8 l=1 $ continued line
X3 x in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X4 rfm x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X5 fb rfm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X6 x pgate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 x vss 1.5f
C2 vss x 0.5f
.ends
"""


def test_amplifier_parts_by_pin_nets(tmp_path):
    netlist = tmp_path / "amp.spice"
    netlist.write_text(AMP_NETLIST)
    parts, wires = blocks.amplifier_parts(str(netlist))
    assert parts == {"input_n": ["x1"], "input_p": ["x2"], "ci": ["x3"], "x_arm": ["x4"],
                     "fb_arm": ["x5"], "pgate": ["x6"]}
    assert wires[frozenset(("x", "vss"))] == pytest.approx(2.0)


def test_amplifier_parts_fail_without_the_input_capacitor(tmp_path):
    netlist = tmp_path / "amp.spice"
    netlist.write_text(AMP_NETLIST.replace("X3 x in", "X3 x in2"))
    with pytest.raises(Exception, match="no ci device"):
        blocks.amplifier_parts(str(netlist))
