# ============================================================================
# test_trim.py  production trim procedure
# ============================================================================

import pytest

from rouself import trim
from rouself.trim import TrimRejected


class ModelPart:
    """Data is high when the detector's rise exceeds the replica offset."""

    def __init__(self, offset_mv=0.0, step_mv=0.32, top_mv=7.0, rise_per_mv2=0.9):
        self.offset_mv, self.step_mv, self.top_mv = offset_mv, step_mv, top_mv
        self.rise_per_mv2 = rise_per_mv2
        self.reads = 0

    def trip_mv(self, code):
        return self.top_mv - self.step_mv * code + self.offset_mv

    def read(self, code, carrier_mv, dwell_s, read_s):
        self.reads += 1
        assert dwell_s == pytest.approx(1e-3) and read_s == pytest.approx(0.2e-3)
        return self.rise_per_mv2 * carrier_mv ** 2 > self.trip_mv(code)


class StuckProbe:
    def __init__(self, level):
        self.level = level

    def read(self, code, carrier_mv, dwell_s, read_s):
        return self.level


def expected_code(part, target_mv=trim.TARGET_MV):
    return min(code for code in range(32)
               if part.read(code, target_mv, 1e-3, 0.2e-3))


@pytest.mark.parametrize("offset_mv", [-2.0, -0.5, 0.0, 0.7, 2.5])
def test_trim_finds_the_lowest_waking_code(offset_mv):
    part = ModelPart(offset_mv)
    result = trim.trim(part)
    assert result.code == expected_code(part)
    assert part.read(result.code, trim.TARGET_MV, 1e-3, 0.2e-3)
    assert not part.read(result.code - 1, trim.TARGET_MV, 1e-3, 0.2e-3)


def test_nominal_part_lands_near_code_15():
    assert trim.trim(ModelPart(0.0)).code == 15


def test_target_keeps_three_millivolt_parts_inside_the_window():
    # A trimmed threshold lands within one step below the target at 27 C. A
    # part with 3 mV of comparator offset then drifts by 0.52 mV from 0 to
    # 70 C, in proportion to absolute temperature, either way round.
    step_mv, drift_mv = 0.32, 0.52
    cold = drift_mv * (27 - 0) / 70
    hot = drift_mv * (70 - 27) / 70
    for low_mv, high_mv in ((-cold, hot), (-hot, cold)):
        assert trim.TARGET_MV - step_mv + low_mv > 1.0
        assert trim.TARGET_MV + high_mv < 2.0


def test_stuck_high_part_is_rejected():
    with pytest.raises(TrimRejected, match="code 0"):
        trim.trim(StuckProbe(True))


def test_stuck_low_part_is_rejected():
    with pytest.raises(TrimRejected, match="code 31"):
        trim.trim(StuckProbe(False))


def test_part_too_sensitive_at_code_zero_is_rejected():
    # A -6 mV outlier wakes at code 0 and code 1 alike; code 0 must be tried.
    part = ModelPart(offset_mv=-6.0)
    with pytest.raises(TrimRejected, match="too sensitive"):
        trim.trim(part)


def test_part_that_wakes_only_from_code_one_is_accepted():
    part = ModelPart(offset_mv=-6.9 + 0.9 * trim.TARGET_MV ** 2 + 0.1)
    assert part.read(1, trim.TARGET_MV, 1e-3, 0.2e-3)
    assert not part.read(0, trim.TARGET_MV, 1e-3, 0.2e-3)
    assert trim.trim(part).code == 1


def test_part_high_without_carrier_is_rejected():
    class QuietFault(ModelPart):
        def read(self, code, carrier_mv, dwell_s, read_s):
            if carrier_mv == 0.0:
                return True
            return super().read(code, carrier_mv, dwell_s, read_s)

    with pytest.raises(TrimRejected, match="no carrier"):
        trim.trim(QuietFault())


def test_probe_that_returns_no_level_is_rejected():
    with pytest.raises(TrimRejected, match="not a level"):
        trim.trim(StuckProbe(None))
