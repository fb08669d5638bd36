# ============================================================================
# mismatch.py  offsets before and after trim over mismatch samples
# ============================================================================

import json
import math
import os

import numpy as np

from . import model, trim
from .ngspice import SimulationError
from .receiver import TRIM_TEMP, Receiver

TEMPS = (27.0, 0.0, 70.0)
NOMINAL_CODE = 15
OFFSETS_FILE = "offsets.json"
CONDITION_FILE = "condition.json"

# Devices whose threshold voltage shows that the copy with the offset source
# and the plain receiver draw the same mismatch
DRAW_PROBES = {
    "comparator_input": "@m.xmacro.xcomparator.xmb1.msky130_fd_pr__pfet_01v8[vth]",
    "dac_diode": "@m.xmacro.xtrim_dac.xmr1.msky130_fd_pr__nfet_01v8[vth]",
}


# ----------------------------------------------------------------------------
# Sample bench
# ----------------------------------------------------------------------------

def sample_offsets(root, header, netlist, folder, vdd, pattern_bits):
    """Rest offsets at every code and the comparator's trip point at each temperature."""
    receiver = Receiver(root, header, netlist, folder, pattern_bits, log_name="offsets.log",
                        offset_source=True)
    result = {"temps": {}}
    try:
        for temp in TEMPS:
            receiver.set_conditions(temp, vdd)
            offsets = [receiver.rest_offset_mv(code) for code in range(trim.TOP_CODE + 1)]
            margin = receiver.comparator_margin_mv(NOMINAL_CODE)
            result["temps"][f"{temp:g}"] = {"offsets_mv": offsets,
                                            "trip_mv": margin - offsets[NOMINAL_CODE]}
        receiver.set_conditions(TRIM_TEMP, vdd)
        copy_draw = {name: receiver.device_value(path) for name, path in DRAW_PROBES.items()}
    finally:
        receiver.close()

    plain = Receiver(root, header, netlist, folder, pattern_bits, log_name="offsets_plain.log")
    try:
        plain.set_conditions(TRIM_TEMP, vdd)
        plain_draw = {name: plain.device_value(path) for name, path in DRAW_PROBES.items()}
        plain_offset = plain.rest_offset_mv(NOMINAL_CODE)
    finally:
        plain.close()

    nominal = result["temps"][f"{TRIM_TEMP:g}"]["offsets_mv"][NOMINAL_CODE]
    result["draw_difference_mv"] = max(
        [abs(plain_offset - nominal)]
        + [abs(plain_draw[name] - copy_draw[name]) * 1e3 for name in DRAW_PROBES])
    return result


# ----------------------------------------------------------------------------
# Nominal blocks at each temperature
# ----------------------------------------------------------------------------

def condition_record(blocks):
    condition = blocks.condition
    return {"temp": condition.temp, "vdd": condition.vdd, "gain": condition.gain,
            "coupling": condition.coupling, "slope_factor": condition.slope_factor,
            "offsets_mv": [float(value) for value in condition.offsets_mv],
            "trip_mv": condition.trip_mv}


def condition_from_record(record, offsets_mv=None, trip_mv=None):
    return model.Condition(
        temp=record["temp"], vdd=record["vdd"], gain=record["gain"],
        coupling=record["coupling"], slope_factor=record["slope_factor"],
        offsets_mv=record["offsets_mv"] if offsets_mv is None else offsets_mv,
        trip_mv=record["trip_mv"] if trip_mv is None else trip_mv)


# ----------------------------------------------------------------------------
# Model over the samples
# ----------------------------------------------------------------------------

def load_json(path):
    try:
        with open(path) as source:
            return json.load(source)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from error


def sample_thresholds(nominal, sample):
    """The product trim against the model of one sample, then its threshold at each temperature.

    nominal maps each temperature to the nominal blocks' record, and sample is
    one sample's offsets and trip points. The sample's own offsets stand in for
    the nominal ones, while gain, coupling and the detector law stay nominal.
    """
    conditions = {}
    for temp in TEMPS:
        key = f"{temp:g}"
        if key not in nominal or key not in sample["temps"]:
            raise SimulationError(f"no record at {key} C")
        measured = sample["temps"][key]
        conditions[key] = condition_from_record(nominal[key], measured["offsets_mv"],
                                                measured["trip_mv"])
    at_trim = conditions[f"{TRIM_TEMP:g}"]
    try:
        code = trim.trim(model.ModelProbe(at_trim)).code
    except trim.TrimRejected:
        return None, {}
    return code, {key: condition.threshold_mv(code) for key, condition in conditions.items()}


def summary(values):
    values = np.asarray(values, float)
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "least": float(np.min(values)), "greatest": float(np.max(values))}


def outside(values, low=1.0, high=2.0):
    return sum(1 for value in values if not (low <= value <= high) or math.isnan(value))


def write_json(path, record):
    with open(path, "w") as target:
        json.dump(record, target, indent=1)
    return os.path.abspath(path)
