# ============================================================================
# test_manchester.py  frame, edge and decoder measurements
# ============================================================================

import numpy as np
import pytest

from rouself import manchester
from rouself.manchester import CHIP_S, MeasurementError

VDD = 1.8


def record(chip_sequence, rise_delay_s=30e-6, fall_delay_s=60e-6, start_s=0.5e-3,
           stop_s=10e-3, step_s=1e-6):
    """Data pin for a frame, with fixed rising and falling delays."""
    times = np.arange(0.0, stop_s, step_s)
    volts = np.zeros_like(times)
    level, rise = 0, None
    for index, chip in enumerate(chip_sequence + [0]):
        edge = start_s + index * CHIP_S
        if chip and not level:
            rise = edge + rise_delay_s
        if not chip and level:
            volts[(times >= rise) & (times < edge + fall_delay_s)] = VDD
        level = chip
    return times, volts


# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

def test_chips_follow_ieee_convention():
    assert manchester.chips([1, 0]) == [0, 1, 1, 0]


def test_chips_refuse_a_bad_bit():
    with pytest.raises(MeasurementError):
        manchester.chips([1, 2])


def test_pattern_case_holds_single_and_double_chips():
    bits = manchester.load_pattern("tests/cases/pattern.txt")
    sequence = "".join(map(str, manchester.chips(bits)))
    assert len(bits) == 16 and bits[0] == 0
    assert "0110" in sequence and "1001" in sequence and "010" in sequence and "101" in sequence


def test_garbled_and_missing_pattern_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0101x\n")
    with pytest.raises(MeasurementError):
        manchester.load_pattern(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(MeasurementError):
        manchester.load_pattern(empty)
    with pytest.raises(FileNotFoundError):
        manchester.load_pattern(tmp_path / "absent.txt")


def test_envelope_edges_sit_on_chip_boundaries():
    points = manchester.envelope_points([1, 1, 0, 1], start_s=1e-3, edge_s=1e-6)
    assert points[1:] == [(1e-3, 0.0), (1e-3 + 1e-6, 1.0),
                          (1.5e-3, 1.0), (1.5e-3 + 1e-6, 0.0),
                          (1.75e-3, 0.0), (1.75e-3 + 1e-6, 1.0),
                          (2e-3, 1.0), (2e-3 + 1e-6, 0.0)]


# ----------------------------------------------------------------------------
# Edges and toggles
# ----------------------------------------------------------------------------

def test_edges_are_timed_at_half_supply():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.0, VDD, VDD, 0.0])
    level, rising, falling = manchester.edges(times, volts, VDD)
    assert level == 0
    assert rising == pytest.approx([1.5])
    assert falling == pytest.approx([3.5])


def test_edges_keep_rising_and_falling_apart():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([VDD, VDD, 0.0, 0.0, VDD])
    level, rising, falling = manchester.edges(times, volts, VDD)
    assert level == 1
    assert rising == pytest.approx([3.5])
    assert falling == pytest.approx([1.5])


def test_edges_ignore_a_glitch_inside_the_band():
    times = np.arange(6.0)
    volts = np.array([0.0, 0.0, 1.1, 0.2, 0.0, 0.0])
    assert len(manchester.edges(times, volts, VDD)[1]) == 0


def test_toggles_count_a_pin_high_from_the_start():
    times = np.linspace(0, 1e-3, 101)
    assert manchester.toggles(times, np.full_like(times, VDD), VDD, 0.0, 1e-3) == 1
    assert manchester.toggles(times, np.zeros_like(times), VDD, 0.0, 1e-3) == 0


def test_toggles_count_each_edge():
    times, volts = record([1, 0, 1, 1, 0])
    assert manchester.toggles(times, volts, VDD, 0.0, times[-1]) == 4


def test_garbled_records_fail():
    times = np.linspace(0, 1e-3, 11)
    volts = np.zeros_like(times)
    volts[3] = np.nan
    with pytest.raises(MeasurementError):
        manchester.toggles(times, volts, VDD, 0.0, 1e-3)
    with pytest.raises(MeasurementError):
        manchester.toggles(times, np.zeros(5), VDD, 0.0, 1e-3)
    with pytest.raises(MeasurementError):
        manchester.toggles(times, np.zeros_like(times), VDD, 0.0, 2e-3)
    with pytest.raises(MeasurementError):
        manchester.edges(times[::-1], volts, VDD)


def test_majority_reads_the_window_only():
    times = np.linspace(0, 1e-3, 1001)
    late_high = np.where(times > 0.92e-3, VDD, 0.0)
    early_high = np.where(times > 0.92e-3, 0.0, VDD)
    assert manchester.majority_high(times, late_high, VDD, 0.8e-3, 1e-3) is False
    assert manchester.majority_high(times, early_high, VDD, 0.8e-3, 1e-3) is True
    assert manchester.majority_high(times, late_high, VDD, 0.9e-3, 1e-3) is True
    with pytest.raises(MeasurementError):
        manchester.majority_high(times, late_high, VDD, 0.9e-3, 1.1e-3)


# ----------------------------------------------------------------------------
# Decoder
# ----------------------------------------------------------------------------

def test_decoder_reads_the_frame_with_late_falling_edges():
    bits = manchester.load_pattern("tests/cases/pattern.txt")
    times, volts = record(manchester.chips(bits), rise_delay_s=20e-6, fall_delay_s=160e-6)
    level, rising, _ = manchester.edges(times, volts, VDD)
    assert level == 0
    assert manchester.decode(rising, len(bits)) == bits
    assert manchester.bit_errors(bits, manchester.decode(rising, len(bits))) == 0


def test_decoder_counts_a_lost_pulse():
    bits = [0, 1, 0, 1, 1, 0]
    times, volts = record(manchester.chips(bits))
    level, rising, _ = manchester.edges(times, volts, VDD)
    received = manchester.decode(np.delete(rising, 2), len(bits))
    assert manchester.bit_errors(bits, received) == 1


def test_decoder_with_no_edge_loses_every_bit():
    assert manchester.decode([], 4) is None
    assert manchester.bit_errors([0, 1, 1, 0], None) == 4


def test_bit_errors_refuse_a_short_frame():
    with pytest.raises(MeasurementError):
        manchester.bit_errors([0, 1, 1], [0, 1])


def test_width_errors_have_their_sign():
    chip_sequence = [1, 0, 0, 1, 1, 0]
    times, volts = record(chip_sequence, rise_delay_s=20e-6, fall_delay_s=70e-6)
    errors = manchester.width_errors(times, volts, VDD, chip_sequence)
    assert errors == pytest.approx([50e-6, 50e-6], abs=2e-6)
    times, volts = record(chip_sequence, rise_delay_s=70e-6, fall_delay_s=20e-6)
    errors = manchester.width_errors(times, volts, VDD, chip_sequence)
    assert errors == pytest.approx([-50e-6, -50e-6], abs=2e-6)


def test_width_errors_refuse_a_merged_pulse():
    chip_sequence = [1, 0, 1, 0]
    times, volts = record(chip_sequence, fall_delay_s=300e-6)
    assert manchester.width_errors(times, volts, VDD, chip_sequence) is None


def test_worst_keeps_sign_in_either_order():
    assert manchester.worst([1.0, -3.0, 2.0]) == -3.0
    assert manchester.worst([-3.0, 2.0, 1.0]) == -3.0
    assert manchester.worst([3.0, -1.0]) == 3.0
    assert manchester.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(MeasurementError):
        manchester.worst([])


# ----------------------------------------------------------------------------
# Overload frame and window decoding
# ----------------------------------------------------------------------------

def test_overload_envelope_holds_burst_gap_and_frame():
    points = manchester.overload_points([1, 0, 0, 1], burst_start_s=0.5e-3, burst_s=2e-3,
                                        burst_level=25.0, frame_start_s=3.5e-3, edge_s=1e-6)
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    assert np.all(np.diff(times) > 0)
    assert np.interp(0.4e-3, times, levels) == 0.0
    assert np.interp(1.5e-3, times, levels) == 25.0
    assert np.interp(3.0e-3, times, levels) == 0.0
    assert np.interp(3.6e-3, times, levels) == 1.0
    assert np.interp(3.9e-3, times, levels) == 0.0
    assert np.interp(4.3e-3, times, levels) == 1.0
    assert np.interp(4.6e-3, times, levels) == 0.0


def test_overload_envelope_refuses_a_frame_inside_the_burst():
    with pytest.raises(MeasurementError):
        manchester.overload_points([1, 0], 0.5e-3, 2e-3, 25.0, 2.0e-3)


def test_frame_bits_read_from_the_window_start():
    bits = [0, 1, 0, 0]
    times, volts = record(manchester.chips(bits), start_s=3.5e-3, stop_s=6e-3)
    burst = (times > 0.5e-3) & (times < 2.6e-3)
    volts[burst] = VDD
    assert manchester.frame_bits(times, volts, VDD, len(bits), start_s=3.4e-3) == bits
    from_record_start = manchester.frame_bits(times, volts, VDD, len(bits))
    assert manchester.bit_errors(bits, from_record_start) > 0
    assert manchester.frame_bits(times, volts, VDD, len(bits), start_s=1.0e-3) is None


def test_frame_bits_lose_the_frame_to_a_late_burst_edge():
    bits = [0, 1, 0, 0]
    times, volts = record(manchester.chips(bits), start_s=3.5e-3, stop_s=6e-3)
    volts[(times > 3.3e-3) & (times < 3.45e-3)] = VDD
    received = manchester.frame_bits(times, volts, VDD, len(bits), start_s=3.2e-3)
    assert manchester.bit_errors(bits, received) > 0


def test_frame_bits_refuse_a_window_outside_the_record():
    times, volts = record([1, 0], stop_s=2e-3)
    with pytest.raises(MeasurementError):
        manchester.frame_bits(times, volts, VDD, 1, start_s=3e-3)
    with pytest.raises(MeasurementError):
        manchester.frame_bits(times, volts, VDD, 1, start_s=-1e-3)


def test_period_mean_takes_the_period_before_the_instant():
    times = np.linspace(0, 100e-6, 10001)
    volts = 0.5 + 0.1 * np.sin(2 * np.pi * 125e3 * times) + np.where(times > 50e-6, 0.02, 0.0)
    assert manchester.period_mean(times, volts, 40e-6) == pytest.approx(0.5, abs=1e-4)
    assert manchester.period_mean(times, volts, 96e-6) == pytest.approx(0.52, abs=1e-4)
    with pytest.raises(MeasurementError):
        manchester.period_mean(times, volts, 4e-6)
    volts[5000] = np.nan
    with pytest.raises(MeasurementError):
        manchester.period_mean(times, volts, 56e-6)


def test_recovery_time_follows_a_decaying_shift():
    times = np.linspace(0, 2e-3, 200001)
    decay = np.where(times > 0.5e-3, 0.05 * np.exp(-(times - 0.5e-3) / 100e-6), 0.05)
    volts = 0.5 + 0.1 * np.sin(2 * np.pi * 125e3 * times) + decay
    delay = manchester.recovery_time(times, volts, 0.5, 1e-3, 0.5e-3)
    assert delay == pytest.approx(100e-6 * np.log(50) + 4e-6, rel=0.03)
    assert manchester.recovery_time(times, volts, 0.5, 0.2, 0.5e-3) == 0.0


def test_recovery_time_is_none_when_the_shift_stays():
    times = np.linspace(0, 2e-3, 20001)
    volts = np.where(times > 1e-3, 0.52, 0.5)
    assert manchester.recovery_time(times, volts, 0.5, 1e-3, 0.5e-3) is None
    settled = 0.5e-3 + 0.95 * 8e-6
    assert manchester.recovery_time(times, volts, 0.52, 1e-3, 0.5e-3) == pytest.approx(
        settled, abs=0.2e-6)


def test_recovery_time_refuses_a_bad_window_or_record():
    times = np.linspace(0, 2e-3, 20001)
    volts = np.full_like(times, 0.5)
    with pytest.raises(MeasurementError):
        manchester.recovery_time(times, volts, 0.5, 1e-3, 3e-3)
    with pytest.raises(MeasurementError):
        manchester.recovery_time(times, volts, 0.5, 0.0, 1e-3)
    volts[100] = np.nan
    with pytest.raises(MeasurementError):
        manchester.recovery_time(times, volts, 0.5, 1e-3, 1e-3)


# ----------------------------------------------------------------------------
# Pin between a burst and the frame
# ----------------------------------------------------------------------------

def burst_record(fall_s, pulses=(), stop_s=5e-3, step_s=1e-6):
    """Pin high from 0.52 ms until fall_s, then high again over each pulse."""
    times = np.arange(0.0, stop_s, step_s)
    volts = np.where((times >= 0.52e-3) & (times < fall_s), VDD, 0.0)
    for start, stop in pulses:
        volts[(times >= start) & (times < stop)] = VDD
    return times, volts


def test_after_burst_times_the_fall_and_counts_no_wake():
    times, volts = burst_record(2.547e-3)
    level, fall_s, rises = manchester.after_burst(times, volts, VDD, 2.5e-3, 3.5e-3)
    assert level == 1
    assert fall_s == pytest.approx(47e-6, abs=1.5e-6)
    assert rises == 0


def test_after_burst_counts_each_wake_and_not_the_falls():
    times, volts = burst_record(2.547e-3, pulses=[(2.7e-3, 2.9e-3), (3.1e-3, 3.2e-3)])
    level, fall_s, rises = manchester.after_burst(times, volts, VDD, 2.5e-3, 3.5e-3)
    assert (level, rises) == (1, 2)
    assert fall_s == pytest.approx(47e-6, abs=1.5e-6)


def test_after_burst_keeps_rising_and_falling_apart():
    # A pin that dips once: one fall and one rise, never two rises
    times, volts = burst_record(2.6e-3, pulses=[(2.8e-3, 5e-3)])
    level, fall_s, rises = manchester.after_burst(times, volts, VDD, 2.5e-3, 3.5e-3)
    assert (level, rises) == (1, 1)
    assert fall_s == pytest.approx(100e-6, abs=1.5e-6)
    inverted = VDD - volts
    level, fall_s, rises = manchester.after_burst(times, inverted, VDD, 2.5e-3, 3.5e-3)
    assert (level, fall_s, rises) == (0, None, 1)


def test_after_burst_reports_a_pin_that_never_falls():
    times, volts = burst_record(4.0e-3)
    assert manchester.after_burst(times, volts, VDD, 2.5e-3, 3.5e-3) == (1, None, 0)


def test_after_burst_refuses_a_bad_window_or_record():
    times, volts = burst_record(2.6e-3)
    with pytest.raises(MeasurementError):
        manchester.after_burst(times, volts, VDD, 3.5e-3, 2.5e-3)
    with pytest.raises(MeasurementError):
        manchester.after_burst(times, volts, VDD, 2.5e-3, 6e-3)
    with pytest.raises(MeasurementError):
        manchester.after_burst(times, volts[:-1], VDD, 2.5e-3, 3.5e-3)
    garbled = volts.copy()
    garbled[2800] = np.nan
    with pytest.raises(MeasurementError):
        manchester.after_burst(times, garbled, VDD, 2.5e-3, 3.5e-3)


def test_weak_burst_envelope_holds_one_separation_bit():
    from rouself.receiver import BURST_S, BURST_START_S, WEAK_FRAME_START_S, _envelopes
    bits = manchester.load_pattern("tests/cases/pattern.txt")
    points = _envelopes(bits)["weak_burst"]
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    burst_end = BURST_START_S + BURST_S
    assert WEAK_FRAME_START_S - burst_end == pytest.approx(0.5e-3)
    assert np.interp(BURST_START_S + 1e-3, times, levels) == 1.0
    assert np.interp(burst_end + 2e-6, times, levels) == 0.0
    assert np.interp(WEAK_FRAME_START_S - 2e-6, times, levels) == 0.0
    assert np.interp(WEAK_FRAME_START_S + 0.1e-3, times, levels) == 1.0 - bits[0]
