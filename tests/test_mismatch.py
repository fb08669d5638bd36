# ============================================================================
# test_mismatch.py  model over mismatch samples
# ============================================================================

import numpy as np
import pytest

from rouself import mismatch, model
from rouself.ngspice import SimulationError


def nominal_record(temp, offset_shift_mv=0.0):
    return {"temp": temp, "vdd": 1.8, "gain": 12.4, "coupling": 0.855, "slope_factor": 1.67,
            "offsets_mv": list(6.6 - 0.32 * np.arange(32) + offset_shift_mv), "trip_mv": 0.0}


def nominal():
    return {"0": nominal_record(0.0, -0.1), "27": nominal_record(27.0),
            "70": nominal_record(70.0, 0.2)}


def sample_from(records, shift_mv=0.0, trip_mv=0.0):
    return {"temps": {key: {"offsets_mv": [value + shift_mv for value in record["offsets_mv"]],
                            "trip_mv": trip_mv}
                      for key, record in records.items()}}


def test_nominal_sample_trims_like_the_nominal_model():
    records = nominal()
    code, thresholds = mismatch.sample_thresholds(records, sample_from(records))
    condition = mismatch.condition_from_record(records["27"])
    assert code == model.trimmed_threshold(condition, condition)[0]
    assert thresholds["27"] == pytest.approx(condition.threshold_mv(code))
    # a larger offset at 70 C needs a larger carrier at the same code
    assert thresholds["70"] > thresholds["27"] > thresholds["0"]


def test_trim_takes_out_most_of_an_offset():
    records = nominal()
    base_code, base = mismatch.sample_thresholds(records, sample_from(records))
    code, shifted = mismatch.sample_thresholds(records, sample_from(records, shift_mv=1.6))
    # 1.6 mV is five steps of 0.32 mV
    assert code == base_code + 5
    assert shifted["27"] == pytest.approx(base["27"], abs=0.02)


def test_trip_point_and_offset_add():
    records = nominal()
    by_offset = mismatch.sample_thresholds(records, sample_from(records, shift_mv=0.7))
    by_trip = mismatch.sample_thresholds(records, sample_from(records, trip_mv=0.7))
    assert by_offset == by_trip


def test_missing_temperature_fails():
    records = nominal()
    sample = sample_from(records)
    del sample["temps"]["70"]
    with pytest.raises(SimulationError):
        mismatch.sample_thresholds(records, sample)


def test_summary_and_count_outside():
    stats = mismatch.summary([1.0, 2.0, 3.0])
    assert stats == {"mean": 2.0, "sigma": 1.0, "least": 1.0, "greatest": 3.0}
    assert mismatch.outside([0.99, 1.0, 1.5, 2.0, 2.01, float("nan")]) == 3
