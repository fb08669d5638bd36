# ============================================================================
# manchester.py  Manchester frames, carrier envelope and data-pin decoding
# ============================================================================

import numpy as np

CHIP_S = 250e-6
CARRIER_HZ = 125e3


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

def load_pattern(path):
    bits = None
    with open(path) as source:
        for line in source:
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            if bits is not None or set(text) - {"0", "1"}:
                raise MeasurementError(f"{path}: expected one line of 0 and 1, got '{text}'")
            bits = [int(character) for character in text]
    if not bits:
        raise MeasurementError(f"{path}: no pattern")
    return bits


def chips(bits):
    """IEEE 802.3 convention: a 1 is low then high, a 0 is high then low."""
    sequence = []
    for bit in bits:
        if bit not in (0, 1):
            raise MeasurementError(f"bit {bit!r} is not 0 or 1")
        sequence += [0, 1] if bit else [1, 0]
    return sequence


def envelope_points(chip_sequence, start_s, chip_s=CHIP_S, edge_s=1e-6):
    """Piecewise-linear carrier envelope, 1 while a chip is high."""
    points = [(0.0, 0.0)]
    level = 0
    for index, chip in enumerate(chip_sequence + [0]):
        if chip != level:
            edge = start_s + index * chip_s
            points += [(edge, float(level)), (edge + edge_s, float(chip))]
            level = chip
    return points


def overload_points(chip_sequence, burst_start_s, burst_s, burst_level, frame_start_s,
                    edge_s=1e-6):
    """A steady burst at burst_level, then the frame's envelope at level 1."""
    burst_end = burst_start_s + burst_s
    points = [(0.0, 0.0), (burst_start_s, 0.0), (burst_start_s + edge_s, float(burst_level)),
              (burst_end, float(burst_level)), (burst_end + edge_s, 0.0)]
    frame = envelope_points(chip_sequence, frame_start_s, edge_s=edge_s)[1:]
    if frame and frame[0][0] <= burst_end + edge_s:
        raise MeasurementError(f"frame at {frame_start_s} s starts inside the burst")
    return points + frame


def spice_pwl(points):
    body = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return f"pwl({body})"


# ----------------------------------------------------------------------------
# Data-pin measurements
# ----------------------------------------------------------------------------

def _checked(times, volts, vdd):
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 2:
        raise MeasurementError("times and volts must be equal 1-D records of two points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("times must not decrease")
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} must be positive")
    return times, volts


def edges(times, volts, vdd, low=0.3, high=0.7):
    """Rising and falling edge times, with hysteresis between 30% and 70% of vdd.

    Returns (level at the first sample, rising times, falling times). An edge
    is timed where the pin crosses vdd/2 on its way through the band.
    """
    times, volts = _checked(times, volts, vdd)
    level = 1 if volts[0] > vdd / 2 else 0
    start_level = level
    rising, falling = [], []
    last_middle = times[0]
    for index in range(1, volts.size):
        previous, value = volts[index - 1], volts[index]
        if (previous - vdd / 2) * (value - vdd / 2) <= 0 and previous != value:
            fraction = (vdd / 2 - previous) / (value - previous)
            last_middle = times[index - 1] + fraction * (times[index] - times[index - 1])
        if level == 0 and value > high * vdd:
            rising.append(last_middle)
            level = 1
        elif level == 1 and value < low * vdd:
            falling.append(last_middle)
            level = 0
    return start_level, np.array(rising), np.array(falling)


def toggles(times, volts, vdd, start_s, stop_s):
    """Edges of the pin inside a window; a pin high at the window's start counts as one."""
    times, volts = _checked(times, volts, vdd)
    if not (times[0] <= start_s < stop_s <= times[-1]):
        raise MeasurementError(f"window {start_s}..{stop_s} s lies outside the record "
                               f"{times[0]}..{times[-1]} s")
    inside = (times >= start_s) & (times <= stop_s)
    level, rising, falling = edges(times[inside], volts[inside], vdd)
    return level + len(rising) + len(falling)


def window_edges(times, volts, vdd, start_s, stop_s):
    """edges() of the part of the record from start_s to stop_s."""
    times, volts = _checked(times, volts, vdd)
    if not (times[0] <= start_s < stop_s <= times[-1]):
        raise MeasurementError(f"window {start_s}..{stop_s} s lies outside the record "
                               f"{times[0]}..{times[-1]} s")
    inside = (times >= start_s) & (times <= stop_s)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start_s}..{stop_s} s holds fewer than two points")
    return edges(times[inside], volts[inside], vdd)


def after_burst(times, volts, vdd, burst_end_s, frame_start_s):
    """The pin between a carrier burst's end and the next frame's start.

    Returns (level at the burst's end, delay from the burst's end to the first
    falling edge or None, count of rising edges in the window).
    """
    level, rising, falling = window_edges(times, volts, vdd, burst_end_s, frame_start_s)
    fall_s = float(falling[0] - burst_end_s) if level and falling.size else None
    return level, fall_s, len(rising)


def majority_high(times, volts, vdd, start_s, stop_s):
    """True when the pin spends more than half of the window above vdd/2."""
    times, volts = _checked(times, volts, vdd)
    if not (times[0] <= start_s < stop_s <= times[-1]):
        raise MeasurementError(f"window {start_s}..{stop_s} s lies outside the record")
    grid = np.linspace(start_s, stop_s, 2001)
    return bool(np.mean(np.interp(grid, times, volts) > vdd / 2) > 0.5)


def decode(rising_s, bit_count, chip_s=CHIP_S):
    """Bits from rising edges alone, aligned on the first rising edge.

    The first rising edge marks the first chip of the frame, whose first bit
    must be a 0. A bit is a 1 when a rising edge falls within half a chip of
    its middle. Falling edges are not used, because the detector's decay
    makes them late at large carriers.
    """
    rising_s = np.asarray(rising_s, dtype=float)
    if rising_s.size == 0:
        return None
    frame_start = rising_s[0]
    bits = []
    for index in range(bit_count):
        middle = frame_start + (2 * index + 1) * chip_s
        bits.append(int(np.any(np.abs(rising_s - middle) < chip_s / 2)))
    return bits


def frame_bits(times, volts, vdd, bit_count, start_s=None):
    """Bits decoded from the pin from start_s on, or None when it is high there."""
    times, volts = _checked(times, volts, vdd)
    if start_s is not None:
        if not times[0] <= start_s < times[-1]:
            raise MeasurementError(f"frame start {start_s} s lies outside the record "
                                   f"{times[0]}..{times[-1]} s")
        inside = times >= start_s
        times, volts = times[inside], volts[inside]
    level, rising, _ = edges(times, volts, vdd)
    return None if level else decode(rising, bit_count)


def period_mean(times, volts, instant_s, period_s=1 / CARRIER_HZ):
    """Mean of a trace over the carrier period that ends at instant_s."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.shape != volts.shape or not times[0] <= instant_s - period_s < instant_s <= times[-1]:
        raise MeasurementError(f"period before {instant_s} s lies outside the record")
    grid = np.linspace(instant_s - period_s, instant_s, 201)
    values = np.interp(grid, times, volts)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds a value that is not finite")
    return float(np.mean(values))


def recovery_time(times, volts, rest, tolerance, start_s, period_s=1 / CARRIER_HZ):
    """Delay after start_s from which the carrier-period mean stays within tolerance of rest.

    Returns None when the mean is still outside the band at the end of the record.
    """
    times, volts = _checked(times, volts, 1.0)
    if not tolerance > 0:
        raise MeasurementError(f"tolerance {tolerance} must be positive")
    if not times[0] <= start_s - period_s < start_s < times[-1]:
        raise MeasurementError(f"start {start_s} s lies outside the record")
    points = 50
    grid = np.arange(start_s - period_s, times[-1], period_s / points)
    values = np.interp(grid, times, volts)
    means = np.convolve(values, np.ones(points) / points, mode="valid")
    ends = grid[points - 1:]
    outside = np.nonzero(np.abs(means - rest) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == means.size - 1:
        return None
    return max(0.0, float(ends[outside[-1] + 1] - start_s))


def bit_errors(sent, received):
    if received is None:
        return len(sent)
    if len(received) != len(sent):
        raise MeasurementError(f"{len(received)} bits received for {len(sent)} sent")
    return int(sum(a != b for a, b in zip(sent, received)))


def width_errors(times, volts, vdd, chip_sequence, chip_s=CHIP_S):
    """Each high pulse's width less its nominal, in the order sent.

    Returns None when the pin shows a different count of high pulses than the
    frame holds.
    """
    level, rising, falling = edges(times, volts, vdd)
    if level:
        return None
    nominal = []
    run = 0
    for chip in chip_sequence + [0]:
        if chip:
            run += 1
        elif run:
            nominal.append(run * chip_s)
            run = 0
    if len(rising) != len(nominal) or len(falling) != len(nominal):
        return None
    widths = falling - rising
    if np.any(widths <= 0):
        return None
    return widths - np.array(nominal)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])
