# ============================================================================
# receiver.py  whole-receiver testbench driven from Python
# ============================================================================

import math
import os
import time

import numpy as np

from . import manchester
from .trim import TARGET_MV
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

# Weak burst: a 2 ms carrier at the frame's own level, then one separation bit
# with no carrier (0.5 ms at 2 kbps) ahead of the short frame.
WEAK_GAP_S = 0.5e-3
WEAK_FRAME_START_S = BURST_START_S + BURST_S + WEAK_GAP_S
WEAK_RECORD_S = WEAK_FRAME_START_S + SHORT_BITS * 2 * 250e-6 + 0.5e-3

# Wake trials take about 17 points a carrier period, because the amplifier's
# rectification, which needs fine steps, grows with the square of the
# carrier and these runs sit near 1.5 mV. At tt_1v80_27c the threshold read
# 1.55 mV at 320, 400 and 480 ns. The 16-bit frames at 0.4 to 20 mV and the
# weak burst take 25 points a period, where against 160 ns the width errors
# moved by 2.2 us or less (design note 4.9). Trapezoidal steps warp the tank,
# whose amplitude then reads 2 % low at 320 ns and 8.8 % at 480 ns, so each
# step's tank gain is measured by a transient at that step rather than taken
# from the AC run.
STEADY_STEP_S = 480e-9
STEP_S = 320e-9

# Trim reads keep 50 points a period. A part of threshold_mismatch whose
# code 24 sits at the edge of waking with no carrier read low there at 320
# and 480 ns and high at 160 ns, so the coarser search went on upwards and
# rejected the part (design note 4.13).
READ_STEP_S = 160e-9

# Frames at 50 mV and above and the strong burst keep 50 points a period,
# because the clipped amplifier's drift and the recovery need the finer step.
STRONG_STEP_S = 160e-9
CARRIER_HZ = 125e3
CALIBRATION_MV = 1.65
CALIBRATION_RECORD_S = 0.45e-3
CALIBRATION_WINDOW_S = (0.37e-3, 0.45e-3)
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# Wake-up: data high by WAKE_S of a steady carrier and for the rest of WAKE_RECORD_S.
WAKE_S = 1e-3
WAKE_RECORD_S = 2e-3

# ngspice turns a stop clause on time alone into a timestep breakpoint, which
# moves the steps near the pause. The leading clause always holds and hides it,
# so a paused and resumed run keeps the steps of one uninterrupted transient.
PAUSE = "stop when time ge 0 when time ge {time_s:g}"
FALL = "stop when time ge {time_s:g} when v(data) lt {level_v:g}"

# Threshold search grid. The first bracket step is a power of two of grid points,
# so the bisection after it ends exactly at the resolution.
FIRST_REACH = 8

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
        "weak_burst": manchester.overload_points(short, BURST_START_S, BURST_S, 1.0,
                                                 WEAK_FRAME_START_S),
    }


class Receiver:
    """One ngspice session holding the whole receiver, so one mismatch draw."""

    def __init__(self, root, header, netlist, folder, pattern_bits, log_name="ngspice.log",
                 comparator_offset_mv=0.0, offset_source=False):
        self.folder = folder
        self.pattern_bits = pattern_bits
        self.chips = manchester.chips(pattern_bits)
        self.envelopes = _envelopes(pattern_bits)
        top = os.path.join(root, "cells", "rouself.spice")
        if comparator_offset_mv or offset_source:
            top = _offset_top(top, folder, comparator_offset_mv)
        self.offset_source = bool(comparator_offset_mv or offset_source)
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
        self.step_gains = {}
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
        self.step_gains = {}

    def _gain_from_ac(self):
        self.session.command("let tank_gain = mag(v(lf_in))")
        gain = float(self.session.vector("tank_gain")[0])
        if not (gain > 0 and math.isfinite(gain)):
            raise SimulationError(f"tank gain {gain} from the AC run is not usable")
        return gain

    def step_gain(self, step_s):
        """lf_in over EMF at 125 kHz in a transient at step_s, once per condition."""
        if self.gain is None:
            raise SimulationError("set_conditions must come before a transient")
        if step_s not in self.step_gains:
            emf = CALIBRATION_MV * 1e-3 / self.gain
            self._parameters(0, emf, "steady")
            self.session.command("save v(lf_in)")
            self.session.command(f"tran {step_s:g} {CALIBRATION_RECORD_S:g} 0 {step_s:g}")
            times = self.session.vector("time")
            lf_in = self.session.vector("v(lf_in)")
            self.session.command("destroy all")
            if times[-1] < CALIBRATION_RECORD_S * 0.999:
                raise SimulationError(f"calibration stopped at {times[-1]} s")
            self.simulated_s += CALIBRATION_RECORD_S
            window = (times >= CALIBRATION_WINDOW_S[0]) & (times <= CALIBRATION_WINDOW_S[1])
            amplitude = tank_amplitude(times[window], lf_in[window])
            gain = amplitude / emf
            if not (0.5 * self.gain < gain < 1.5 * self.gain):
                raise SimulationError(f"tank gain {gain:.4g} at {step_s:g} s steps is far from "
                                      f"{self.gain:.4g} of the AC run")
            self.step_gains[step_s] = gain
        return self.step_gains[step_s]

    # ------------------------------------------------------------------------
    # Rest levels
    # ------------------------------------------------------------------------

    def rest_offset_mv(self, code):
        """det_rep less det_main with no carrier, from the operating point."""
        self._parameters(code, 0.0, "steady")
        self.session.command("op")
        rep = self.session.vector("v(xmacro.det_rep)")
        main = self.session.vector("v(xmacro.det_main)")
        self.session.command("destroy all")
        return float(rep[0] - main[0]) * 1e3

    def device_value(self, path):
        """One operating-point value of a device, such as its threshold voltage."""
        self._parameters(0, 0.0, "steady")
        self.session.command("op")
        self.session.command(f"let probe_value = {path}")
        value = float(self.session.vector("probe_value")[0])
        self.session.command("destroy all")
        return value

    def comparator_margin_mv(self, code, low_mv=-10.0, high_mv=10.0, step_mv=0.01):
        """Offset source value at which data rises with no carrier.

        It is the replica's offset plus the comparator's trip point, the rise
        that the detector must make before data goes high.
        """
        if not self.offset_source:
            raise SimulationError("the margin needs the receiver copy with the offset source")
        self._parameters(code, 0.0, "steady")
        self.session.command(f"dc v.xmacro.voffset {low_mv * 1e-3:g} {high_mv * 1e-3:g} "
                             f"{step_mv * 1e-3:g}")
        sweep = self.session.vector("v-sweep")
        data = self.session.vector("v(data)")
        self.session.command("destroy all")
        high = data > self.vdd / 2
        if high[0] or not high[-1]:
            raise SimulationError(f"data does not rise between {low_mv} and {high_mv} mV "
                                  f"of comparator offset")
        index = int(np.argmax(high))
        fraction = (self.vdd / 2 - data[index - 1]) / (data[index] - data[index - 1])
        return float(sweep[index - 1] + fraction * (sweep[index] - sweep[index - 1])) * 1e3

    # ------------------------------------------------------------------------
    # Transients
    # ------------------------------------------------------------------------

    def _prepare(self, code, carrier_mv, envelope, step_s, extra=()):
        emf = carrier_mv * 1e-3 / self.step_gain(step_s)
        self._parameters(code, emf, envelope)
        self.session.command("save v(data) " + " ".join(extra))

    def _transient(self, code, carrier_mv, stop_s, envelope, step_s, extra=()):
        self._prepare(code, carrier_mv, envelope, step_s, extra)
        self.session.command(f"tran {step_s:g} {stop_s:g} 0 {step_s:g}")
        times = self.session.vector("time")
        data = self.session.vector("v(data)")
        traces = {name: self.session.vector(name) for name in extra}
        if times[-1] < stop_s * 0.999:
            raise SimulationError(f"transient stopped at {times[-1]} s of {stop_s} s")
        self.session.command("destroy all")
        self.simulated_s += stop_s
        return times, data, traces

    def read(self, code, carrier_mv, dwell_s, read_s):
        times, data, _ = self._transient(code, carrier_mv, dwell_s, "steady", READ_STEP_S)
        return manchester.majority_high(times, data, self.vdd, dwell_s - read_s, dwell_s)

    def wakes(self, code, carrier_mv):
        """Data high within WAKE_S of a steady carrier and until WAKE_RECORD_S.

        The transient pauses at WAKE_S and goes on only while data is still
        high, and it stops at the first point after WAKE_S where data is low,
        so a quiet trial, or one whose data chatters on the carrier's ripple,
        costs about half a run.
        """
        self._prepare(code, carrier_mv, "steady", STEADY_STEP_S)

        # Pause at WAKE_S
        self.session.command(PAUSE.format(time_s=WAKE_S))
        self.session.command(f"tran {STEADY_STEP_S:g} {WAKE_RECORD_S:g} 0 {STEADY_STEP_S:g}")
        # The stop goes before any resume, or it fires again at the next point
        self.session.command("delete all")
        times = self.session.vector("time")
        data = self.session.vector("v(data)")
        if times[-1] < WAKE_S:
            raise SimulationError(f"transient paused at {times[-1]} s, before {WAKE_S} s")
        high = bool(np.all(data[times >= WAKE_S] > self.vdd / 2))

        # Rest of the record, up to the first low point
        if high and times[-1] < WAKE_RECORD_S * 0.999:
            self.session.command(FALL.format(time_s=WAKE_S, level_v=self.vdd / 2))
            self.session.command("resume")
            self.session.command("delete all")
            times = self.session.vector("time")
            data = self.session.vector("v(data)")
            high = bool(np.all(data[times >= WAKE_S] > self.vdd / 2))
            if high and times[-1] < WAKE_RECORD_S * 0.999:
                raise SimulationError(f"transient stopped at {times[-1]} s of {WAKE_RECORD_S} s "
                                      "with data still high")

        self.session.command("destroy all")
        self.simulated_s += times[-1]
        return high

    def pattern(self, code, carrier_mv, extra=()):
        return self._transient(code, carrier_mv, PATTERN_RECORD_S, "pattern", STEP_S, extra)

    def short_pattern(self, code, carrier_mv, extra=()):
        return self._transient(code, carrier_mv, SHORT_RECORD_S, "short", STRONG_STEP_S, extra)

    def overload(self, code, carrier_mv, extra=()):
        """The short frame at carrier_mv after a burst at BURST_LEVEL times it."""
        return self._transient(code, carrier_mv, OVERLOAD_RECORD_S, "overload", STRONG_STEP_S,
                               extra)

    def weak_burst(self, code, carrier_mv, extra=()):
        """The short frame at carrier_mv after a burst at the same level."""
        return self._transient(code, carrier_mv, WEAK_RECORD_S, "weak_burst", STEP_S, extra)

    def close(self):
        self.session.close()

    def wall_s(self):
        return time.monotonic() - self.started


def tank_amplitude(times, samples, frequency_hz=CARRIER_HZ):
    """Peak amplitude of a steady carrier, by a least-squares fit of a sine.

    A fit rather than the extremes, because 25 points a period can miss the
    peak by up to 0.8 %.
    """
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8 or samples.shape != times.shape or not np.all(np.isfinite(samples)):
        raise SimulationError("no usable carrier record for the tank gain")
    phase = 2 * np.pi * frequency_hz * times
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = float(np.hypot(sine, cosine))
    if not amplitude > 1e-9:
        raise SimulationError("the carrier record is flat")
    return amplitude


def threshold_search(receiver, code, start_mv=TARGET_MV, resolution_mv=0.01,
                     low_limit_mv=0.1, high_limit_mv=10.0):
    """Smallest steady carrier that wakes the receiver, by bracketing and bisection.

    Carriers lie on a grid of resolution_mv from start_mv. The far end of the
    bracket moves FIRST_REACH grid points from the start, then twice as far at
    every step. None means the receiver wakes at low_limit_mv or stays quiet at
    high_limit_mv.
    """
    trials = []

    def carrier(index):
        return round(start_mv + index * resolution_mv, 9)

    def wakes(index):
        carrier_mv = carrier(index)
        result = receiver.wakes(code, carrier_mv)
        trials.append((carrier_mv, result))
        return result

    lowest = math.ceil(round((low_limit_mv - start_mv) / resolution_mv, 6))
    highest = math.floor(round((high_limit_mv - start_mv) / resolution_mv, 6))
    if not lowest <= 0 <= highest:
        raise ValueError(f"start {start_mv} mV is outside {low_limit_mv}..{high_limit_mv} mV")

    # Bracket
    reach = FIRST_REACH
    if wakes(0):
        high = 0
        while True:
            if high == lowest:
                return None, trials
            low = max(-reach, lowest)
            if not wakes(low):
                break
            high, reach = low, reach * 2
    else:
        low = 0
        while True:
            if low == highest:
                return None, trials
            high = min(reach, highest)
            if wakes(high):
                break
            low, reach = high, reach * 2

    # Bisection
    while high - low > 1:
        middle = (low + high) // 2
        if wakes(middle):
            high = middle
        else:
            low = middle
    return carrier(high), trials
