# ============================================================================
# test_benches.py  threshold search and start-up measurements
# ============================================================================

import numpy as np
import pytest

from rouself import __main__ as benches
from rouself.ngspice import SimulationError
from rouself.receiver import threshold_search


class FakeReceiver:
    def __init__(self, threshold_mv):
        self.threshold_mv = threshold_mv

    def wakes(self, code, carrier_mv):
        return carrier_mv >= self.threshold_mv


@pytest.mark.parametrize("threshold_mv", [0.37, 1.234, 1.45, 1.92, 6.3])
def test_threshold_search_lands_within_resolution(threshold_mv):
    found, trials = threshold_search(FakeReceiver(threshold_mv), code=15)
    assert threshold_mv <= found <= threshold_mv + 0.01
    assert len(trials) < 20


def test_threshold_search_gives_up_outside_its_range():
    assert threshold_search(FakeReceiver(50.0), code=15)[0] is None
    assert threshold_search(FakeReceiver(0.0), code=15)[0] is None


@pytest.mark.parametrize("threshold_mv, expected_mv, most_trials", [
    (1.322, 1.33, 6), (1.251, 1.26, 8), (1.45, 1.45, 5),
    (1.587, 1.59, 6), (0.105, 0.11, 9), (9.995, 10.0, 18)])
def test_threshold_search_finds_the_grid_point_above_the_threshold(threshold_mv, expected_mv,
                                                                    most_trials):
    found, trials = threshold_search(FakeReceiver(threshold_mv), code=15, start_mv=1.45)
    assert found == expected_mv
    assert (round(expected_mv - 0.01, 9), False) in trials
    assert (expected_mv, True) in trials
    assert len(trials) <= most_trials


def test_threshold_search_starts_at_the_trim_target():
    from rouself.trim import TARGET_MV
    found, trials = threshold_search(FakeReceiver(1.587), code=15)
    assert trials[0] == (TARGET_MV, True)
    assert found == 1.59


def test_threshold_search_gives_up_at_its_limits():
    assert threshold_search(FakeReceiver(0.1), code=15)[0] is None
    assert threshold_search(FakeReceiver(10.001), code=15)[0] is None


def test_paused_transient_keeps_the_steps_of_one_run(tmp_path):
    from rouself.ngspice import Session
    from rouself.receiver import PAUSE

    deck = tmp_path / "pause.sp"
    deck.write_text("* pause check\n"
                    "vin in 0 sin(0 1 125k)\n"
                    "d1 in out rect\n"
                    "c1 out 0 1n\n"
                    "r1 out 0 100k\n"
                    ".model rect d\n"
                    ".end\n")
    session = Session(str(tmp_path / "pause.log"))
    session.load(str(deck))
    session.command("tran 160n 2m 0 160n")
    times, level = session.vector("time"), session.vector("v(out)")
    session.command("destroy all")

    session.command("reset")
    session.command(PAUSE.format(time_s=1e-3))
    session.command("tran 160n 2m 0 160n")
    session.command("delete all")
    paused = session.vector("time")
    session.command("resume")
    resumed_times, resumed_level = session.vector("time"), session.vector("v(out)")
    session.close()

    assert 1e-3 <= paused[-1] < 1.01e-3
    assert np.array_equal(resumed_times, times)
    assert np.array_equal(resumed_level, level)


def test_fall_stop_ends_the_second_half_at_the_first_low_point(tmp_path):
    from rouself.ngspice import Session
    from rouself.receiver import FALL, PAUSE

    deck = tmp_path / "fall.sp"
    deck.write_text("* fall check\n"
                    "vdata data 0 pwl(0 0 0.2m 0 0.21m 1.8 0.4m 1.8 0.41m 0 0.6m 0 "
                    "0.61m 1.8 1.4m 1.8 1.41m 0)\n"
                    "r1 data 0 1k\n"
                    ".end\n")
    session = Session(str(tmp_path / "fall.log"))
    session.load(str(deck))
    session.command(PAUSE.format(time_s=1e-3))
    session.command("tran 1u 2m 0 1u")
    session.command("delete all")
    assert 1e-3 <= session.vector("time")[-1] < 1.01e-3
    session.command(FALL.format(time_s=1e-3, level_v=0.9))
    session.command("resume")
    session.command("delete all")
    times, data = session.vector("time"), session.vector("v(data)")
    session.close()

    assert 1.4e-3 < times[-1] < 1.42e-3
    assert data[-1] < 0.9
    assert np.all(data[(times >= 1e-3) & (times < 1.4e-3)] > 0.9)


def test_settle_time_takes_the_latest_trace_in_either_order():
    times = np.linspace(0, 10e-3, 1001)
    early = np.where(times < 2e-3, 1.0, 0.0)
    late = np.where(times < 7e-3, 1.0, 0.0)
    targets = {"a": 0.0, "b": 0.0}
    tolerances = {"a": 0.1, "b": 0.1}
    forward = benches.settle_time(times, {"a": early, "b": late}, targets, tolerances, 10e-3)
    backward = benches.settle_time(times, {"a": late, "b": early}, targets, tolerances, 10e-3)
    assert forward == pytest.approx(6.99e-3, abs=2e-5)
    assert backward == forward


def test_settle_time_stops_at_its_window():
    times = np.linspace(0, 10e-3, 1001)
    trace = np.where(times > 8e-3, 1.0, 0.0)
    assert benches.settle_time(times, {"a": trace}, {"a": 0.0}, {"a": 0.1}, 5e-3) == 0.0


def test_posts_fail_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(SystemExit):
        benches.function_post(str(tmp_path / "absent.dat"))
    garbled = tmp_path / "function.dat"
    garbled.write_text("0 0\n1 1\n")
    with pytest.raises(SystemExit):
        benches.function_post(str(garbled))
    with pytest.raises(SimulationError):
        benches.startup_post(str(tmp_path))


def test_function_post_decodes_a_clean_record(tmp_path, capsys):
    from rouself import manchester
    from tests.test_manchester import record
    bits = manchester.load_pattern("tests/cases/pattern.txt")
    times, volts = record(manchester.chips(bits))
    table = np.column_stack([times, volts, times, np.full_like(times, 1.8)])
    path = tmp_path / "function.dat"
    np.savetxt(path, table)
    benches.function_post(str(path))
    assert "bit_errors = 0" in capsys.readouterr().out


def test_committed_pattern_envelope_matches_its_case(capsys):
    benches.pattern_spice()
    generated = capsys.readouterr().out
    with open("benches/pattern.spice") as committed:
        assert committed.read() == generated


def test_offset_copy_moves_only_the_comparator_input(tmp_path):
    from rouself.receiver import _offset_top
    text = open(_offset_top("cells/rouself.spice", str(tmp_path), -3.0)).read()
    assert "xcomparator vdd vss det_main_offset det_rep" in text
    assert "voffset det_main_offset det_main -0.003\n.ends rouself" in text
    assert text.count("det_main_offset") == 2


def test_offset_copy_refuses_a_macro_without_the_comparator(tmp_path):
    from rouself.ngspice import SimulationError
    from rouself.receiver import _offset_top
    other = tmp_path / "other.spice"
    other.write_text(".subckt rouself a b\n.ends rouself\n")
    with pytest.raises(SimulationError):
        _offset_top(str(other), str(tmp_path), 3.0)


def test_plot_title_names_the_extracted_cells(tmp_path):
    from rouself.__main__ import netlist_words
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench chain\n* amp, extracted by Magic\n.subckt amp a\n.ends amp\n* bias\n")
    assert netlist_words(str(netlist)) == "amp extracted"
    netlist.write_text("* The cells of bench chain\n* bias\n")
    assert netlist_words(str(netlist)) == "schematic"


def test_short_frame_prints_its_width_error(capsys):
    from rouself import manchester
    from tests.test_manchester import VDD, record
    bits = manchester.load_pattern("tests/cases/pattern.txt")[:8]
    times, volts = record(manchester.chips(bits), rise_delay_s=20e-6, fall_delay_s=65e-6,
                          stop_s=5e-3)
    benches._frame_figures("300mv", times, volts, VDD, bits, manchester.chips(bits))
    out = capsys.readouterr().out
    assert "bit_errors_300mv = 0" in out
    width = float(out.split("width_error_300mv_us = ")[1].split()[0])
    assert width == pytest.approx(45.0, abs=1.5)


def test_burst_figures_print_the_fall_and_the_wakes(capsys):
    from tests.test_manchester import VDD, burst_record
    times, volts = burst_record(2.547e-3, pulses=[(2.7e-3, 2.9e-3)])
    benches._burst_figures("overload", times, volts, VDD, 2.5e-3, 3.5e-3)
    out = capsys.readouterr().out
    assert "overload: data fell 47 us after the burst's end" in out
    assert "wakes_after_burst_overload = 1" in out
    times, volts = burst_record(4.0e-3)
    benches._burst_figures("overload", times, volts, VDD, 2.5e-3, 3.5e-3)
    out = capsys.readouterr().out
    assert "data still high at the frame's start" in out
    assert "wakes_after_burst_overload = 0" in out


def test_tank_amplitude_reads_a_sine_with_an_offset():
    from rouself.receiver import tank_amplitude
    times = np.arange(0, 100e-6, 320e-9)
    assert tank_amplitude(times, 0.4 + 1.65e-3 * np.sin(2 * np.pi * 125e3 * times)) == \
        pytest.approx(1.65e-3, rel=1e-6)
    assert tank_amplitude(times, -3e-3 * np.cos(2 * np.pi * 125e3 * times + 0.3)) == \
        pytest.approx(3e-3, rel=1e-6)
    assert tank_amplitude(times, 2e-3 * np.sin(2 * np.pi * 250e3 * times)) < 1e-4


@pytest.mark.parametrize("samples", [[], [0.4] * 10, [0.1, np.nan, 0.2, 0.3, 0.1, 0.2, 0.1, 0.3]])
def test_tank_amplitude_refuses_a_record_without_a_carrier(samples):
    from rouself.receiver import tank_amplitude
    times = np.arange(len(samples)) * 320e-9
    with pytest.raises(SimulationError):
        tank_amplitude(times, samples)
