# ============================================================================
# receiver.py  whole-receiver testbench driven from Python
# ============================================================================

import math
import os
import time

import numpy as np

from . import manchester
from .ngspice import Session, SimulationError

PATTERN_START_S = 0.5e-3
PATTERN_RECORD_S = 9e-3

# Frames at large carriers carry the first eight bits only, to save run time.
SHORT_BITS = 8
SHORT_RECORD_S = 5e-3

# Overload: a 2 ms burst at 25 times the frame's carrier, then the short frame
# 1 ms after the burst ends.
BURST_START_S = 0.5e-3
BURST_S = 2e-3
BURST_LEVEL = 25.0
OVERLOAD_FRAME_START_S = BURST_START_S + BURST_S + 1e-3
OVERLOAD_RECORD_S = OVERLOAD_FRAME_START_S + SHORT_BITS * 2 * 250e-6 + 0.5e-3
# 50 points a carrier period. At tt_1v80_27c the threshold was 1.322 mV with
# 160 ns steps and 1.314 mV with 80 ns, and the run took 229 s against 408 s.
STEP_S = 160e-9
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

DECK = """\
* rouself whole-receiver testbench
.include {header}
.include {netlist}
.include {top}
.include {root}/benches/harness.spice

.param emf_amp = 0
{selectors}
.param t4 = 0 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* supply, reference and trim levels
vsupply  vdd 0 {{vdd}}
iref_src vdd iref 20n
rref     vdd iref 1g
vtrim4 trim4_src 0 {{t4 * vdd}}
vtrim3 trim3_src 0 {{t3 * vdd}}
vtrim2 trim2_src 0 {{t2 * vdd}}
vtrim1 trim1_src 0 {{t1 * vdd}}
vtrim0 trim0_src 0 {{t0 * vdd}}
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* carrier: steady, or keyed by one of the frames
{sources}
bemf   emf_b 0 v = {{emf_amp}} * ({envelope}) * sin(2 * pi * 125e3 * time)
vac    emf emf_b dc 0 ac 1
xcoil  emf lf_in 0 coil

* receiver and host load
xmacro vdd 0 lf_in iref trim4 trim3 trim2 trim1 trim0 data rouself
xload  data vdd 0 data_load
.end
"""


def _offset_top(path, folder, offset_mv):
    """A copy of the macro with an input offset in series with the comparator's inp.

    The source stands for a threshold shift of the comparator's input device
    and exists only in this testbench copy.
    """
    with open(path) as source:
        text = source.read()
    original = "xcomparator vdd vss det_main det_rep"
    if text.count(original) != 1:
        raise SimulationError(f"{path}: comparator instance not found for the offset run")
    text = text.replace(original, "xcomparator vdd vss det_main_offset det_rep")
    text = text.replace(".ends rouself",
                        f"voffset det_main_offset det_main {offset_mv * 1e-3:.6g}\n.ends rouself")
    copy = os.path.join(folder, "rouself_offset.spice")
    with open(copy, "w") as target:
        target.write(text)
    return copy


def _envelopes(pattern_bits):
    chips = manchester.chips(pattern_bits)
    short = manchester.chips(pattern_bits[:SHORT_BITS])
    return {
        "steady": [(0.0, 0.0), (1e-6, 1.0)],
        "pattern": manchester.envelope_points(chips, PATTERN_START_S),
        "short": manchester.envelope_points(short, PATTERN_START_S),
        "overload": manchester.overload_points(short, BURST_START_S, BURST_S, BURST_LEVEL,
                                               OVERLOAD_FRAME_START_S),
    }


class Receiver:
    """One ngspice session holding the whole receiver, so one mismatch draw."""

    def __init__(self, root, header, netlist, folder, pattern_bits, log_name="ngspice.log",
                 comparator_offset_mv=0.0):
        self.folder = folder
        self.pattern_bits = pattern_bits
        self.chips = manchester.chips(pattern_bits)
        self.envelopes = _envelopes(pattern_bits)
        top = os.path.join(root, "cells", "rouself.spice")
        if comparator_offset_mv:
            top = _offset_top(top, folder, comparator_offset_mv)
        names = list(self.envelopes)
        deck = DECK.format(
            header=header, netlist=netlist, root=root, top=top,
            selectors="\n".join(f".param use_{name} = 0" for name in names),
            sources="\n".join(f"venv_{name} env_{name} 0 {manchester.spice_pwl(points)}"
                              for name, points in self.envelopes.items()),
            envelope=" + ".join(f"v(env_{name}) * {{use_{name}}}" for name in names))
        self.deck_path = os.path.join(folder, "receiver.sp")
        with open(self.deck_path, "w") as target:
            target.write(deck)
        self.session = Session(os.path.join(folder, log_name))
        self.session.command("set num_threads=1")
        self.session.load(self.deck_path)
        self.temp = None
        self.vdd = None
        self.gain = None
        self.simulated_s = 0.0
        self.started = time.monotonic()

    # ------------------------------------------------------------------------
    # Conditions
    # ------------------------------------------------------------------------

    def _parameters(self, code, emf_amp, envelope):
        if not 0 <= code <= 31:
            raise ValueError(f"trim code {code} is outside 0..31")
        if envelope not in self.envelopes:
            raise ValueError(f"no envelope named {envelope}")
        settings = {f"t{bit}": (code >> bit) & 1 for bit in range(5)}
        settings.update({f"use_{name}": int(name == envelope) for name in self.envelopes})
        settings.update(emf_amp=emf_amp, vdd=self.vdd)
        for name, value in settings.items():
            self.session.command(f"alterparam {name} = {value:.9g}")
        self.session.command("reset")
        self.session.command(f"option temp = {self.temp:g}")

    def set_conditions(self, temp, vdd):
        self.temp, self.vdd = float(temp), float(vdd)
        self._parameters(0, 0.0, "steady")
        self.session.command("ac lin 1 125k 125k")
        self.gain = self._gain_from_ac()
        self.session.command("destroy all")

    def _gain_from_ac(self):
        self.session.command("let tank_gain = mag(v(lf_in))")
        gain = float(self.session.vector("tank_gain")[0])
        if not (gain > 0 and math.isfinite(gain)):
            raise SimulationError(f"tank gain {gain} from the AC run is not usable")
        return gain

    # ------------------------------------------------------------------------
    # Transients
    # ------------------------------------------------------------------------

    def _transient(self, code, carrier_mv, stop_s, envelope, extra=()):
        if self.gain is None:
            raise SimulationError("set_conditions must come before a transient")
        emf = carrier_mv * 1e-3 / self.gain
        self._parameters(code, emf, envelope)
        self.session.command("save v(data) " + " ".join(extra))
        self.session.command(f"tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g}")
        times = self.session.vector("time")
        data = self.session.vector("v(data)")
        traces = {name: self.session.vector(name) for name in extra}
        if times[-1] < stop_s * 0.999:
            raise SimulationError(f"transient stopped at {times[-1]} s of {stop_s} s")
        self.session.command("destroy all")
        self.simulated_s += stop_s
        return times, data, traces

    def read(self, code, carrier_mv, dwell_s, read_s):
        times, data, _ = self._transient(code, carrier_mv, dwell_s, "steady")
        return manchester.majority_high(times, data, self.vdd, dwell_s - read_s, dwell_s)

    def wakes(self, code, carrier_mv):
        """Data high within 1 ms of a steady carrier and for the whole next 1 ms."""
        times, data, _ = self._transient(code, carrier_mv, 2e-3, "steady")
        window = times >= 1e-3
        return bool(np.all(data[window] > self.vdd / 2))

    def pattern(self, code, carrier_mv, extra=()):
        return self._transient(code, carrier_mv, PATTERN_RECORD_S, "pattern", extra)

    def short_pattern(self, code, carrier_mv, extra=()):
        return self._transient(code, carrier_mv, SHORT_RECORD_S, "short", extra)

    def overload(self, code, carrier_mv, extra=()):
        """The short frame at carrier_mv after a burst at BURST_LEVEL times it."""
        return self._transient(code, carrier_mv, OVERLOAD_RECORD_S, "overload", extra)

    def close(self):
        self.session.close()

    def wall_s(self):
        return time.monotonic() - self.started


def threshold_search(receiver, code, start_mv=1.45, resolution_mv=0.01,
                     low_limit_mv=0.1, high_limit_mv=10.0):
    """Smallest steady carrier that wakes the receiver, by bracketing and bisection."""
    trials = []

    def wakes(carrier_mv):
        result = receiver.wakes(code, carrier_mv)
        trials.append((carrier_mv, result))
        return result

    if wakes(start_mv):
        high = start_mv
        low = high / 1.5
        while wakes(low):
            high, low = low, low / 1.5
            if low < low_limit_mv:
                return None, trials
    else:
        low = start_mv
        high = low * 1.5
        while not wakes(high):
            low, high = high, high * 1.5
            if high > high_limit_mv:
                return None, trials
    while high - low > resolution_mv:
        middle = (low + high) / 2
        if wakes(middle):
            high = middle
        else:
            low = middle
    return high, trials
