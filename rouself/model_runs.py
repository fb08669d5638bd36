# ============================================================================
# model_runs.py  model figures from the block runs at one corner
# ============================================================================

import math
import os

import numpy as np

from . import blocks, model
from .receiver import TRIM_TEMP, TRIM_VDD

FRAME_CARRIER_MV = 4.0
FRAME_BITS = 16


class Blocks:
    """Amplifier and detector runs at one temperature and supply."""

    def __init__(self, root, header, netlist, folder, temp, vdd):
        os.makedirs(folder, exist_ok=True)
        self.folder = folder
        self.temp, self.vdd = float(temp), float(vdd)
        self.amp = blocks.run_amplifier(root, header, netlist, folder, self.temp, self.vdd)
        self.detector = blocks.run_detector(header, netlist, folder, self.temp, self.vdd,
                                            self.amp["amp_rest_v"])
        law = self.detector
        self.gate_amplitudes_v = law["law_amplitudes_v"] * law["coupling"]
        self.slope_factor, self.law_error = model.fit_slope_factor(
            self.gate_amplitudes_v, law["law_rise_v"], self.temp)
        self.condition = model.Condition(
            temp=self.temp, vdd=self.vdd, gain=self.amp["gain_125k"], coupling=law["coupling"],
            slope_factor=self.slope_factor, offsets_mv=law["offsets_mv"],
            trip_mv=self.amp["comparator_trip_v"] * 1e3)


def trim_figures(root, header, netlist, folder, temp, vdd):
    """The model's trim step figures alone, from the detector's offsets at every code."""
    os.makedirs(folder, exist_ok=True)
    amp = blocks.run_amplifier(root, header, netlist, folder, temp, vdd)
    detector = blocks.run_detector(header, netlist, folder, temp, vdd, amp["amp_rest_v"],
                                   law=False)
    offsets = detector["offsets_mv"]
    return {
        "offset_code0_mv": float(offsets[0]),
        "offset_code15_mv": float(offsets[blocks.NOMINAL_CODE]),
        "offset_code31_mv": float(offsets[-1]),
        "trim_step_mv": model.mean_trim_step(offsets),
        "trim_dnl_lsb": model.trim_dnl_lsb(offsets),
    }


def run(root, header, netlist, folder, temp, vdd):
    """Blocks at the trim condition and at the corner; one run where they agree."""
    trim_blocks = Blocks(root, header, netlist, os.path.join(folder, "model_trim"),
                         TRIM_TEMP, TRIM_VDD)
    if math.isclose(temp, TRIM_TEMP) and math.isclose(vdd, TRIM_VDD):
        return trim_blocks, trim_blocks
    corner_blocks = Blocks(root, header, netlist, os.path.join(folder, "model_corner"), temp, vdd)
    return trim_blocks, corner_blocks


def record(corner_blocks, results):
    """What the datasheet's plots need from one corner, beside the run's tables."""
    corner = corner_blocks.condition
    return {
        "temp": corner.temp, "vdd": corner.vdd,
        "folder": os.path.basename(corner_blocks.folder),
        "gate_amplitudes_v": [float(value) for value in corner_blocks.gate_amplitudes_v],
        "law_rise_v": [float(value) for value in corner_blocks.detector["law_rise_v"]],
        "slope_factor": corner.slope_factor,
        "offsets_mv": [float(value) for value in corner.offsets_mv],
        "figures": {name: float(value) for name, value in results.items()},
    }


def figures(trim_blocks, corner_blocks):
    """Every figure of the model at the corner, by name."""
    corner = corner_blocks.condition
    amp, detector = corner_blocks.amp, corner_blocks.detector
    code, threshold_mv = model.trimmed_threshold(trim_blocks.condition, corner)
    result = {
        "model_code": code,
        "model_threshold_mv": threshold_mv,
        "gain_db": 20 * math.log10(corner.gain),
        "coupling": corner.coupling,
        "detector_gain_125k": detector["detector_gain_125k"],
        "slope_factor": corner.slope_factor,
        "law_fit_error_pct": corner_blocks.law_error * 100,
        "offset_code15_mv": float(corner.offsets_mv[blocks.NOMINAL_CODE]),
        "offset_at_code_mv": float(corner.offsets_mv[code]),
        "trip_mv": corner.trip_mv,
        "trim_step_mv": model.mean_trim_step(corner.offsets_mv),
        "trim_dnl_lsb": model.trim_dnl_lsb(corner.offsets_mv),
        "cin_pf": amp["cin_pf"],
        "bandwidth_khz": amp["bandwidth_hz"] / 1e3,
        "rf_cf_ms": 1e3 / (2 * math.pi * amp["corner_hz"]),
        "ci_pf": amp["ci_f"] * 1e12,
        "cf_ff": amp["cf_f"] * 1e15,
        "cg_ff": amp["cg_f"] * 1e15,
        "closed_loop_gain": model.closed_loop_gain(amp["ci_f"], amp["cf_f"]),
    }

    # input-referred noise, formula and .noise
    formula = model.input_noise(corner.temp, amp["ci_f"], amp["cf_f"], amp["cg_f"],
                                amp["current_a"], amp["gm_s"], amp["bandwidth_hz"],
                                amp["corner_hz"])
    for term, value in formula.items():
        result[f"noise_formula_{term}_uv"] = value * 1e6
    noise_frequency, noise_density = amp["noise"]
    result["noise_uv"] = model.integrated_noise(noise_frequency, noise_density, corner.gain) * 1e6

    # noise at the comparator input
    stage_frequency, stage_gain = amp["comparator_stage1"]
    terms = model.comparator_input_noise(
        corner.temp, amp["noise"], detector["detector_ac"], amp["comparator_stage1"],
        amp["comparator_noise"], detector["capacitors_f"])
    for term, value in terms.items():
        result[f"comparator_noise_{term}_uv"] = value * 1e6
    sigma_low = terms["total"]

    # envelope noise under the frame's carrier, through the detector's slope
    hold_pole = model.CARRIER_HZ * detector["detector_gain_125k"] / corner.coupling
    comparator_pole = model.first_pole_hz(stage_frequency, stage_gain)
    envelope_bandwidth, rms_frequency = model.two_pole_bandwidth(hold_pole, comparator_pole)
    carrier_density = float(np.interp(model.CARRIER_HZ, noise_frequency, noise_density))
    gate_amplitude = corner.gate_amplitude_v(FRAME_CARRIER_MV)
    slope = float(model.detector_slope(gate_amplitude, corner.slope_factor, corner.temp))
    envelope = corner.coupling * slope * math.sqrt(2 * carrier_density ** 2 * envelope_bandwidth)
    sigma_high = math.sqrt(sigma_low ** 2 + envelope ** 2)
    margin_low = corner.margin_mv(code) * 1e-3
    margin_high = (corner.rise_mv(FRAME_CARRIER_MV) - corner.margin_mv(code)) * 1e-3
    bit_error = model.bit_error_log10(margin_high, sigma_high, margin_low, sigma_low)
    result.update({
        "hold_pole_khz": hold_pole / 1e3,
        "comparator_pole_khz": comparator_pole / 1e3,
        "envelope_noise_4mv_uv": envelope * 1e6,
        "margin_low_mv": margin_low * 1e3,
        "margin_high_4mv_mv": margin_high * 1e3,
        "bit_error_rate_4mv_log10": bit_error,
        "frame_error_rate_4mv_log10": model.frame_error_log10(bit_error, FRAME_BITS),
        "false_wakes_per_s_log10": model.false_wake_log10(margin_low, sigma_low, rms_frequency),
    })
    return result
