# ---------------------------------------------------------------------------
# measure.py: levels, edges and settling of sampled waveforms
# ---------------------------------------------------------------------------

import numpy as np

CLEAR_LOW  = 0.1    # of VDD
CLEAR_HIGH = 0.9    # of VDD
EDGE_LOW   = 0.3    # CMOS input levels, of VDD
EDGE_HIGH  = 0.7


class MeasureError(ValueError):
    pass


class Undecided(MeasureError):
    """A level that is neither clearly high nor clearly low."""


def waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


# ---------------------------------------------------------------------------
# Logic level
# ---------------------------------------------------------------------------

def level(value, supply):
    """1 for a clear high, 0 for a clear low, else Undecided."""
    if not supply > 0:
        raise MeasureError(f"supply of {supply} V")
    if not np.isfinite(value):
        raise MeasureError("level of a value that is not finite")
    if value > CLEAR_HIGH * supply:
        return 1
    if value < CLEAR_LOW * supply:
        return 0
    raise Undecided(f"{value:.4g} V lies between {CLEAR_LOW:g} and {CLEAR_HIGH:g} of {supply:g} V")


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def crossing(time, signal, index, threshold):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    if v1 == v0:
        return t1
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges(time, signal, low, high, start=None, stop=None):
    """Edges as (time, +1 rising or -1 falling) between start and stop.

    A rising edge is counted when the signal passes high after being below
    low, and a falling edge the other way round, so a glitch that stays
    inside the band is no edge. The signal must be outside the band at
    start, because its state there would otherwise be a guess.
    """
    time, signal = waveform(time, signal)
    if not low < high:
        raise MeasureError("the low threshold must lie below the high threshold")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")

    # state at the window start
    first = np.searchsorted(time, start, side="left")
    value = np.interp(start, time, signal)
    if value <= low:
        state = 0
    elif value >= high:
        state = 1
    else:
        raise MeasureError(f"signal is inside the band ({value:.4g}) at {start:.4g} s")

    # walk the samples inside the window
    found = []
    last = np.searchsorted(time, stop, side="right")
    for index in range(max(first, 1), last):
        if state == 0 and signal[index] >= high:
            state = 1
            found.append((crossing(time, signal, index, high), +1))
        elif state == 1 and signal[index] <= low:
            state = 0
            found.append((crossing(time, signal, index, low), -1))
    return [(moment, direction) for moment, direction in found if start <= moment <= stop]


def count_edges(time, signal, supply, start=None, stop=None):
    return len(edges(time, signal, EDGE_LOW * supply, EDGE_HIGH * supply, start, stop))


# ---------------------------------------------------------------------------
# Ramp end and settling
# ---------------------------------------------------------------------------

def ramp_end(time, stimulus, tolerance=1e-3):
    """Time from which the stimulus stays within tolerance of its final value."""
    time, stimulus = waveform(time, stimulus)
    final = stimulus[-1]
    if final == 0:
        raise MeasureError("stimulus ends at zero, so it has no relative band")
    band = tolerance * abs(final)
    outside = np.nonzero(np.abs(stimulus - final) > band)[0]
    if outside.size == 0:
        raise MeasureError("stimulus never leaves its final value, so there is no ramp")
    index = outside[-1] + 1
    if index >= time.size - 1:
        raise MeasureError("stimulus is still ramping at the end of the record")
    edge = final - band if stimulus[index - 1] < final else final + band
    return crossing(time, stimulus, index, edge)


def settling_time(time, signal, start, tolerance):
    """Time after start at which the signal is last outside tolerance of its final value."""
    time, signal = waveform(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record")
    final = signal[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("signal ends at zero, so it has no relative band")
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1] + 1
    edge = final - band if signal[index - 1] < final else final + band
    return crossing(time, signal, index, edge) - start


def still_moving(time, signal, start, tolerance, tail=0.1):
    """True when the last part of the record after start drifts by half the band or more."""
    time, signal = waveform(time, signal)
    begin = time[-1] - tail * (time[-1] - start)
    window = signal[time >= begin]
    if window.size < 2:
        raise MeasureError("too few samples at the end of the record")
    return np.ptp(window) >= 0.5 * tolerance * abs(signal[-1])


def last_above(time, signal, threshold, start):
    """Time after start at which the signal last falls through threshold, 0 if never above."""
    time, signal = waveform(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record")
    above = np.nonzero((signal > threshold) & (time >= start))[0]
    if above.size == 0:
        return 0.0
    index = above[-1] + 1
    if index >= time.size:
        raise MeasureError("signal is above the threshold at the end of the record")
    return crossing(time, signal, index, threshold) - start


# ---------------------------------------------------------------------------
# Thermal shutdown cycle
# ---------------------------------------------------------------------------

def cycle_extremes(time, temperature, ots, supply):
    """Peaks, troughs and periods of a shutdown cycle driven by OTS.

    A peak is the highest die temperature between the edges either side of
    an OTS rise, and a trough the lowest between the edges either side of a
    fall, so an extreme a little before or after its edge is still found. A
    period is the time between two rises. OTS must start low and its edges
    alternate.
    """
    time, temperature = waveform(time, temperature)
    time, ots = waveform(time, ots)
    found = edges(time, ots, EDGE_LOW * supply, EDGE_HIGH * supply)
    if not found or found[0][1] != +1:
        raise MeasureError("OTS does not start low and rise, so no shutdown was seen")
    if any(first[1] == second[1] for first, second in zip(found, found[1:])):
        raise MeasureError("OTS edges do not alternate")
    rises = [moment for moment, direction in found if direction > 0]
    if len(rises) < 2:
        raise MeasureError("fewer than two shutdowns, so there is no whole cycle")

    def extreme(start, stop, pick):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no sample between {start:.4g} and {stop:.4g} s")
        return float(pick(temperature[inside]))

    # extremes between the neighbouring edges, whole cycles only
    peaks, troughs = [], []
    for index in range(len(found) - 1):
        moment, direction = found[index]
        before = found[index - 1][0] if index > 0 else time[0]
        after = found[index + 1][0]
        if direction > 0:
            peaks.append(extreme(before, after, np.max))
        else:
            troughs.append(extreme(before, after, np.min))
    return peaks, troughs, list(np.diff(rises))
