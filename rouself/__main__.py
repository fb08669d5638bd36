# ============================================================================
# __main__.py  command testbenches and generators
# ============================================================================

import argparse
import os
import re
import resource
import sys

import numpy as np

from . import blocks, manchester, mismatch, model, model_runs, trim
from .ngspice import SimulationError
from .receiver import (BURST_LEVEL, BURST_S, BURST_START_S, OVERLOAD_FRAME_START_S,
                       PATTERN_START_S, SHORT_BITS, TRIM_TEMP, TRIM_VDD, WEAK_FRAME_START_S,
                       Receiver, threshold_search)

PATTERN = "tests/cases/pattern.txt"


def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing environment: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def _open_receiver(comparator_offset_mv=0.0):
    environment = _environment()
    root = os.getcwd()
    receiver = Receiver(root, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                        environment["SIGNOFF_DIR"], manchester.load_pattern(PATTERN),
                        comparator_offset_mv=comparator_offset_mv)
    return receiver, float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])


def _trimmed(receiver):
    receiver.set_conditions(TRIM_TEMP, TRIM_VDD)
    try:
        result = trim.trim(receiver)
    except trim.TrimRejected as rejection:
        print(f"trim: part rejected: {rejection}")
        print("trim_rejected = 1")
        return None
    for code, carrier_mv, level in result.reads:
        print(f"trim read: code {code:2d}, {carrier_mv:.2f} mV, data {'high' if level else 'low'}")
    print(f"code = {result.code}")
    return result.code


def _report_time(receiver):
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"time: {receiver.wall_s():.0f} s of wall clock and "
          f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU for "
          f"{receiver.simulated_s * 1e3:.1f} ms simulated")


# ----------------------------------------------------------------------------
# Threshold bench
# ----------------------------------------------------------------------------

def _transistor_threshold(comparator_offset_mv=0.0):
    """Trim search at 27 C and 1.8 V, then the threshold at the corner with the code held."""
    receiver, temp, vdd = _open_receiver(comparator_offset_mv)
    code = _trimmed(receiver)
    if code is None:
        return None, None
    receiver.set_conditions(temp, vdd)
    threshold_mv, trials = threshold_search(receiver, code)
    for carrier_mv, woke in trials:
        print(f"trial: {carrier_mv:.3f} mV, {'wakes' if woke else 'quiet'}")
    _report_time(receiver)
    if threshold_mv is None:
        print("threshold: no wake-up level inside the search range")
    return code, threshold_mv


def threshold(comparator_offset_mv=0.0):
    _, threshold_mv = _transistor_threshold(comparator_offset_mv)
    if threshold_mv is not None:
        print(f"threshold_mv = {threshold_mv:.3f}")
    return 0


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def model_trim_bench():
    environment = _environment()
    temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    results = model_runs.trim_figures(
        os.getcwd(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
        environment["SIGNOFF_DIR"], temp, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def model_bench():
    environment = _environment()
    temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    print(f"model: block runs on the {netlist_words(environment['SIGNOFF_NETLIST'])} netlist "
          f"at {temp:g} C, {vdd:g} V and at the trim condition")
    trim_blocks, corner_blocks = model_runs.run(
        os.getcwd(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
        environment["SIGNOFF_DIR"], temp, vdd)
    results = model_runs.figures(trim_blocks, corner_blocks)
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    mismatch.write_json(os.path.join(environment["SIGNOFF_DIR"], "model.json"),
                        model_runs.record(corner_blocks, results))

    print("transistors: trim search and threshold on the whole receiver")
    code, threshold_mv = _transistor_threshold()
    if threshold_mv is None:
        return 0
    print(f"transistor_code = {code}")
    print(f"transistor_threshold_mv = {threshold_mv:.3f}")
    print(f"threshold_error_mv = {abs(results['model_threshold_mv'] - threshold_mv):.3f}")
    return 0


# ----------------------------------------------------------------------------
# Mismatch benches, outside CI
# ----------------------------------------------------------------------------

def offsets_bench():
    environment = _environment()
    record = mismatch.sample_offsets(
        os.getcwd(), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
        environment["SIGNOFF_DIR"], float(environment["SIGNOFF_VDD"]),
        manchester.load_pattern(PATTERN))
    record["seed"] = os.environ.get("SIGNOFF_SEED", "")
    mismatch.write_json(os.path.join(environment["SIGNOFF_DIR"], mismatch.OFFSETS_FILE), record)
    for temp, measured in record["temps"].items():
        print(f"offset_code15_{temp}c_mv = {measured['offsets_mv'][mismatch.NOMINAL_CODE]:.4f}")
        print(f"trip_{temp}c_mv = {measured['trip_mv']:.4f}")
    print(f"draw_difference_mv = {record['draw_difference_mv']:.6f}")
    return 0


def condition_bench():
    environment = _environment()
    temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    blocks = model_runs.Blocks(os.getcwd(), environment["SIGNOFF_HEADER"],
                               environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"],
                               temp, vdd)
    record = mismatch.condition_record(blocks)
    mismatch.write_json(os.path.join(environment["SIGNOFF_DIR"], mismatch.CONDITION_FILE), record)
    print(f"slope_factor = {record['slope_factor']:.5f}")
    print(f"offset_code15_mv = {record['offsets_mv'][mismatch.NOMINAL_CODE]:.4f}")
    print(f"trip_mv = {record['trip_mv']:.4f}")
    return 0


# ----------------------------------------------------------------------------
# Chain bench
# ----------------------------------------------------------------------------

CHAIN_CARRIERS_MV = (4.0, 0.4, 10.0, 20.0)
SHORT_CARRIERS_MV = (50.0, 100.0, 300.0)
OVERLOAD_FRAME_MV = 4.0
WEAK_BURST_MV = 4.0
DIAGNOSTIC_TRACES = ("v(xmacro.amp_out)", "v(xmacro.det_main)", "v(xmacro.det_rep)")


def _label(carrier_mv):
    return f"{carrier_mv:g}".replace(".", "v") + "mv"


def _frame_figures(label, times, data, vdd, bits, chip_sequence, start_s=None):
    received = manchester.frame_bits(times, data, vdd, len(bits), start_s)
    print(f"decoded_{label}: {''.join(map(str, received)) if received else 'nothing'}")
    print(f"bit_errors_{label} = {manchester.bit_errors(bits, received)}")
    if start_s is not None:
        return
    errors = manchester.width_errors(times, data, vdd, chip_sequence)
    if errors is None:
        print(f"width_{label}: pulse count differs from the frame")
        _, rising, falling = manchester.edges(times, data, vdd)
        print(f"edges_{label}: rising at {_microseconds(rising)}; "
              f"falling at {_microseconds(falling)} us")
    else:
        print(f"width_error_{label}_us = {manchester.worst(errors) * 1e6:.1f}")


def _microseconds(instants):
    return " ".join(f"{value * 1e6:.0f}" for value in instants) or "none"


def _burst_figures(label, times, data, vdd, burst_end_s, frame_start_s):
    """Fall of the burst's own pulse, and wake-ups between the burst and the frame."""
    level, fall_s, rises = manchester.after_burst(times, data, vdd, burst_end_s, frame_start_s)
    if not level:
        print(f"{label}: data already low at the burst's end")
    elif fall_s is None:
        print(f"{label}: data still high at the frame's start")
    else:
        print(f"{label}: data fell {fall_s * 1e6:.0f} us after the burst's end")
    print(f"wakes_after_burst_{label} = {rises}")


RECOVERY_BAND_V = {"amp_out": 2e-3, "det_main - det_rep": 0.5e-3}


def _diagnostics(label, times, traces, instants, recovery=None):
    """amp_out and det_main less det_rep, each averaged over the period before an instant."""
    amp_out = traces["v(xmacro.amp_out)"]
    difference = traces["v(xmacro.det_main)"] - traces["v(xmacro.det_rep)"]
    rest = manchester.period_mean(times, amp_out, instants["rest"])
    for name, instant in instants.items():
        shift = (manchester.period_mean(times, amp_out, instant) - rest) * 1e3
        detector = manchester.period_mean(times, difference, instant) * 1e3
        print(f"{label} at {instant * 1e3:.2f} ms ({name}): amp_out {shift:+.1f} mV from rest, "
              f"det_main - det_rep {detector:+.2f} mV")
    print(f"{label}: det_main - det_rep peaks at {np.max(difference) * 1e3:.1f} mV")
    if recovery is None:
        return

    # recovery between the burst and the frame
    start_s, stop_s = recovery
    window = times <= stop_s
    signals = {"amp_out": amp_out, "det_main - det_rep": difference}
    for name, trace in signals.items():
        level = manchester.period_mean(times, trace, instants["rest"])
        band = RECOVERY_BAND_V[name]
        delay = manchester.recovery_time(times[window], trace[window], level, band, start_s)
        if delay is None:
            print(f"{label}: {name} not back within {band * 1e3:g} mV of rest in the "
                  f"{(stop_s - start_s) * 1e6:.0f} us before the frame")
        else:
            print(f"{label}: {name} back within {band * 1e3:g} mV of rest "
                  f"{delay * 1e6:.0f} us after the burst")


def chain(plot_path=None):
    """The 16-bit frame at 4, 0.4, 10 and 20 mV on a trimmed part."""
    receiver, temp, vdd = _open_receiver()
    code = _trimmed(receiver)
    if code is None:
        return 0
    receiver.set_conditions(temp, vdd)
    bits = receiver.pattern_bits
    traces = ("v(lf_in)", "v(xmacro.det_main)", "v(xmacro.det_rep)") if plot_path else ()
    records = {}
    for carrier_mv in CHAIN_CARRIERS_MV:
        times, data, extra = receiver.pattern(code, carrier_mv, traces)
        records[carrier_mv] = (times, data, extra)
        if carrier_mv < 1.0:
            count = manchester.toggles(times, data, vdd, times[0], times[-1])
            print(f"toggles_{_quiet_label(carrier_mv)} = {count}")
            continue
        _frame_figures(_label(carrier_mv), times, data, vdd, bits, receiver.chips)
    _report_time(receiver)
    if plot_path:
        _plot_chain(plot_path, records, vdd)
    return 0


def chain_strong():
    """Short frames at strong carriers, and a weak frame after a strong or a weak burst."""
    receiver, temp, vdd = _open_receiver()
    code = _trimmed(receiver)
    if code is None:
        return 0
    receiver.set_conditions(temp, vdd)
    short_bits = receiver.pattern_bits[:SHORT_BITS]
    burst_end = BURST_START_S + BURST_S

    for carrier_mv in SHORT_CARRIERS_MV:
        times, data, extra = receiver.short_pattern(code, carrier_mv, DIAGNOSTIC_TRACES)
        label = _label(carrier_mv)
        _frame_figures(label, times, data, vdd, short_bits, manchester.chips(short_bits))
        first_gap_end = PATTERN_START_S + 3 * manchester.CHIP_S
        _diagnostics(label, times, extra,
                     {"rest": PATTERN_START_S, "end of first gap": first_gap_end})

    # strong burst, then the weak frame
    times, data, extra = receiver.overload(code, OVERLOAD_FRAME_MV, DIAGNOSTIC_TRACES)
    print(f"overload: {OVERLOAD_FRAME_MV * BURST_LEVEL:g} mV for {BURST_S * 1e3:g} ms, then "
          f"the first {SHORT_BITS} bits at {OVERLOAD_FRAME_MV:g} mV from "
          f"{OVERLOAD_FRAME_START_S * 1e3:g} ms")
    _frame_figures("overload", times, data, vdd, short_bits, None,
                   start_s=OVERLOAD_FRAME_START_S - manchester.CHIP_S / 2)
    _burst_figures("overload", times, data, vdd, burst_end, OVERLOAD_FRAME_START_S)
    _diagnostics("overload", times, extra, {"rest": BURST_START_S, "burst end": burst_end,
                                            "frame start": OVERLOAD_FRAME_START_S},
                 recovery=(burst_end, OVERLOAD_FRAME_START_S))

    # weak burst and one separation bit, then the frame
    times, data, extra = receiver.weak_burst(code, WEAK_BURST_MV, DIAGNOSTIC_TRACES)
    print(f"weak burst: {WEAK_BURST_MV:g} mV for {BURST_S * 1e3:g} ms, then the first "
          f"{SHORT_BITS} bits at {WEAK_BURST_MV:g} mV from {WEAK_FRAME_START_S * 1e3:g} ms")
    _frame_figures("weak_burst", times, data, vdd, short_bits, None,
                   start_s=WEAK_FRAME_START_S - manchester.CHIP_S / 2)
    _burst_figures("weak_burst", times, data, vdd, burst_end, WEAK_FRAME_START_S)
    _diagnostics("weak_burst", times, extra, {"rest": BURST_START_S, "burst end": burst_end,
                                              "frame start": WEAK_FRAME_START_S})
    _report_time(receiver)
    return 0


def _quiet_label(carrier_mv):
    return "0mv4" if abs(carrier_mv - 0.4) < 1e-9 else _label(carrier_mv)


def netlist_words(netlist_path):
    """'amp extracted' and the like, from the header lines that signoff writes
    above each extracted cell in the netlist it supplies; 'schematic' if none."""
    extracted = []
    with open(netlist_path) as source:
        for line in source:
            match = re.match(r"^\* (\w+), extracted by Magic\s*$", line)
            if match:
                extracted.append(match.group(1))
    return " and ".join(extracted) + " extracted" if extracted else "schematic"


def _plot_chain(path, records, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, data, extra = records[4.0]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    axes[0].plot(times * 1e3, extra["v(lf_in)"] * 1e3, linewidth=0.3)
    axes[0].set_ylabel("lf_in (mV)")
    axes[1].plot(times * 1e3, extra["v(xmacro.det_main)"] * 1e3, label="det_main")
    axes[1].plot(times * 1e3, extra["v(xmacro.det_rep)"] * 1e3, label="det_rep")
    axes[1].set_ylabel("detector (mV)")
    axes[1].legend(loc="upper right")
    axes[2].plot(times * 1e3, data, color="black")
    axes[2].set_ylabel("data (V)")
    axes[2].set_xlabel("time (ms)")
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    axes[0].set_title(f"4 mV peak frame at {corner}, "
                      f"{netlist_words(os.environ['SIGNOFF_NETLIST'])}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ----------------------------------------------------------------------------
# Function bench post-processing and generators
# ----------------------------------------------------------------------------

def function_post(record_path):
    """Decode the data pin written by the function deck."""
    if not os.path.exists(record_path):
        raise SystemExit(f"{record_path} was not written by the deck")
    table = np.loadtxt(record_path, ndmin=2)
    if table.shape[1] < 4:
        raise SystemExit(f"{record_path}: expected columns time, data, time, vdd")
    times, data, vdd = table[:, 0], table[:, 1], float(np.median(table[:, 3]))
    bits = manchester.load_pattern(PATTERN)
    level, rising, falling = manchester.edges(times, data, vdd)
    received = manchester.decode(rising, len(bits)) if not level else None
    print(f"decoded: {''.join(map(str, received)) if received else 'nothing'}")
    print(f"bit_errors = {manchester.bit_errors(bits, received)}")
    errors = manchester.width_errors(times, data, vdd, manchester.chips(bits))
    if errors is not None:
        print(f"width_error_us = {manchester.worst(errors) * 1e6:.1f}")
    return 0


def pattern_spice():
    bits = manchester.load_pattern(PATTERN)
    points = manchester.envelope_points(manchester.chips(bits), PATTERN_START_S)
    print("* " + "=" * 76)
    print("* pattern.spice  carrier envelope of the test frame")
    print("* " + "=" * 76)
    print(f"* Generated by 'python3 -m rouself pattern-spice' from {PATTERN}.")
    print("venv_pattern env_pattern 0 " + manchester.spice_pwl(points))


# ----------------------------------------------------------------------------
# Start-up bench post-processing
# ----------------------------------------------------------------------------

CODE_CHANGE_S = 60e-3
SETTLE_TOLERANCE_V = {"amp_out": 2e-3, "det_main": 0.5e-3, "det_rep": 0.5e-3}


def settle_time(times, traces, targets, tolerances, stop_s):
    """Last time inside [0, stop_s] at which any trace lies outside its band."""
    inside = times <= stop_s
    last = 0.0
    for name, trace in traces.items():
        outside = np.abs(trace[inside] - targets[name]) > tolerances[name]
        if np.any(outside):
            last = max(last, float(times[inside][np.nonzero(outside)[0][-1]]))
    return last


def startup_post(folder):
    _, operating = blocks.read_columns(os.path.join(folder, "startup_op.dat"), 4)
    targets = dict(zip(("amp_out", "det_main", "det_rep"), (float(v[-1]) for v in operating)))
    vdd = float(operating[3][-1])
    worst_settle, total_toggles = 0.0, 0
    for ramp in ("10us", "10ms"):
        times, (data, supply, amp_out, det_main, det_rep, hold) = blocks.read_columns(
            os.path.join(folder, f"startup_{ramp}.dat"), 6)
        traces = {"amp_out": amp_out, "det_main": det_main, "det_rep": det_rep}
        settle = settle_time(times, traces, targets, SETTLE_TOLERANCE_V, CODE_CHANGE_S)
        if settle >= times[times <= CODE_CHANGE_S][-1]:
            print(f"settle_{ramp}: not settled within {CODE_CHANGE_S * 1e3:.0f} ms; "
                  "the figure below is a lower bound")
        count = manchester.toggles(times, data, vdd, times[0], times[-1])
        _, _, hold_falling = manchester.edges(times, hold, vdd)
        release = hold_falling[0] if hold_falling.size else times[-1]
        released = (times >= release) & (times <= CODE_CHANGE_S)
        peak = float(np.max(det_main[released] - det_rep[released])) if np.any(released) else 0.0
        print(f"settle_{ramp}_ms = {settle * 1e3:.2f}")
        print(f"toggles_{ramp} = {count}")
        if hold_falling.size:
            print(f"release_{ramp}_ms = {hold_falling[0] * 1e3:.2f}")
        else:
            print(f"release_{ramp}: hold never fell")
        print(f"det_diff_peak_{ramp}_mv = {peak * 1e3:.3f}")
        worst_settle = max(worst_settle, settle)
        total_toggles += count
    print(f"settle_ms = {worst_settle * 1e3:.2f}")
    print(f"toggles = {total_toggles}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rouself")
    commands = parser.add_subparsers(dest="command", required=True)
    threshold_parser = commands.add_parser("threshold")
    threshold_parser.add_argument("--comparator-offset-mv", type=float, default=0.0)
    commands.add_parser("model")
    commands.add_parser("model-trim")
    chain_parser = commands.add_parser("chain")
    chain_parser.add_argument("--plot")
    commands.add_parser("chain-strong")
    post_parser = commands.add_parser("function-post")
    post_parser.add_argument("record", nargs="?", default=None)
    commands.add_parser("pattern-spice")
    commands.add_parser("startup-post")
    commands.add_parser("offsets")
    commands.add_parser("condition")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "threshold":
            return threshold(arguments.comparator_offset_mv)
        if arguments.command == "model":
            return model_bench()
        if arguments.command == "model-trim":
            return model_trim_bench()
        if arguments.command == "chain":
            return chain(arguments.plot or os.environ.get("ROUSELF_PLOT"))
        if arguments.command == "chain-strong":
            return chain_strong()
        if arguments.command == "function-post":
            record = arguments.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                      "function.dat")
            return function_post(record)
        if arguments.command == "offsets":
            return offsets_bench()
        if arguments.command == "condition":
            return condition_bench()
        if arguments.command == "startup-post":
            return startup_post(os.environ.get("SIGNOFF_DIR", "."))
        return pattern_spice()
    except (SimulationError, manchester.MeasurementError, model.ModelError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
