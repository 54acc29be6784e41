# ============================================================================
# judge.py    dynamic read and write margins of one sample
# ============================================================================
"""Read and write judgement of a mismatch sample from its waveforms.

A read is judged on the read bitline at the fall of LE, where the output
latch closes, and never later. The word line and the precharge act after
that instant, so a bitline that falls further or recovers afterwards does
not change the verdict. A write is judged on both latch nodes at the end of
the cycle. Every input is checked first, so that garbled waveforms raise
instead of passing.
"""

from dataclasses import dataclass

import numpy as np

READ_MARGIN_MIN_MV = 100.0
WRITE_HIGH_MIN_PCT = 80.0
WRITE_LOW_MAX_PCT  = 20.0


class JudgeError(ValueError):
    pass


@dataclass(frozen=True)
class ReadResult:
    margin_mv: float
    t_le_fall: float
    v_rbl: float
    v_trip: float
    stored: int
    passed: bool

    @property
    def margin(self):
        return self.margin_mv


@dataclass(frozen=True)
class WriteResult:
    high_pct: float
    low_pct: float
    margin_pct: float
    value: int
    passed: bool

    @property
    def margin(self):
        return self.margin_pct


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise JudgeError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise JudgeError(f"{name} is not finite: {value!r}")
    return number


def _bit(name, value):
    if isinstance(value, (bool, np.bool_)) or (isinstance(value, (int, np.integer)) and value in (0, 1)):
        return int(value)
    raise JudgeError(f"{name} must be 0 or 1, not {value!r}")


def _traces(time, **traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise JudgeError("time must be a one-dimensional array of two points at least")
    if not np.all(np.isfinite(time)):
        raise JudgeError("time holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise JudgeError("time does not increase")
    arrays = []
    for name, trace in traces.items():
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise JudgeError(f"{name} has {trace.size} points where time has {time.size}")
        if not np.all(np.isfinite(trace)):
            raise JudgeError(f"{name} holds a value that is not finite")
        arrays.append(trace)
    return time, arrays


def _supply(vdd):
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise JudgeError(f"vdd must be positive, not {vdd}")
    return vdd


# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

def le_fall(time, le, vdd, window=None):
    """Time at which LE falls through VDD/2, by linear interpolation.

    Exactly one fall must lie in the window (start, stop), which defaults to
    the whole trace, so that no other cycle's fall is judged by mistake.
    """
    vdd = _supply(vdd)
    time, (le,) = _traces(time, le=le)
    half = vdd / 2

    index = np.flatnonzero((le[:-1] > half) & (le[1:] <= half))
    fraction = (le[index] - half) / (le[index] - le[index + 1])
    falls = time[index] + fraction * (time[index + 1] - time[index])

    if window is not None:
        start, stop = (_scalar("window", bound) for bound in window)
        if not start < stop:
            raise JudgeError(f"window {window!r} is empty")
        falls = falls[(falls >= start) & (falls <= stop)]
    if falls.size == 0:
        raise JudgeError("LE does not fall through VDD/2 in the window")
    if falls.size > 1:
        raise JudgeError(f"LE falls {falls.size} times in the window, give a window around one read")
    return float(falls[0])


def read_margin(time, rbl, le, v_trip, vdd, stored, window=None):
    """Margin of one read at the fall of LE, in mV.

    A stored 0 discharges RBL, which must then lie at least 100 mV below the
    sample's own sense trip point. A stored 1 must keep RBL at least 100 mV
    above it.
    """
    vdd = _supply(vdd)
    v_trip = _scalar("v_trip", v_trip)
    if not 0 <= v_trip < vdd:
        raise JudgeError(f"trip point {v_trip} V lies outside the supply range")
    stored = _bit("stored", stored)
    time, (rbl, le) = _traces(time, rbl=rbl, le=le)

    t_fall = le_fall(time, le, vdd, window)
    v_rbl = float(np.interp(t_fall, time, rbl))
    margin = (v_rbl - v_trip) if stored else (v_trip - v_rbl)
    margin_mv = margin * 1e3
    return ReadResult(margin_mv, t_fall, v_rbl, v_trip, stored, margin_mv >= READ_MARGIN_MIN_MV)


def trip_point(v_in, v_out):
    """Sense inverter trip point from a DC sweep, where the output equals the input."""
    v_in, (v_out,) = _traces(v_in, v_out=v_out)
    gap = v_out - v_in
    index = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    if index.size != 1:
        raise JudgeError(f"the transfer curve crosses its input {index.size} times, not once")
    i = index[0]
    return float(v_in[i] + gap[i] / (gap[i] - gap[i + 1]) * (v_in[i + 1] - v_in[i]))


def switching_point(time, rbl, so, vdd, window):
    """Read bitline level at which the sense output rises through VDD/2 in the window.

    At 0.9 V and the slow corner the sense inverter answers far below its DC
    trip, so a read is also judged against the level at which its own output
    actually switched. A sense that never switches in the window has switched
    for no level reached, and 0 V is returned.
    """
    vdd = _supply(vdd)
    time, (rbl, so) = _traces(time, rbl=rbl, so=so)
    start, stop = (_scalar("window", bound) for bound in window)
    if not start < stop:
        raise JudgeError(f"window {window!r} is empty")
    half = vdd / 2
    index = np.flatnonzero((so[:-1] < half) & (so[1:] >= half))
    fraction = (half - so[index]) / (so[index + 1] - so[index])
    rises = time[index] + fraction * (time[index + 1] - time[index])
    inside = (rises >= start) & (rises <= stop)
    if not inside.any():
        return 0.0
    return float(np.interp(rises[inside][0], time, rbl))


def latch_slack(time, x, le, vdd, expected, window):
    """Time from the latch node's last crossing to its read value until LE falls, in s.

    LE must rise and fall once in the window. A node that already holds the
    read value when LE rises has all of the open time as slack. A node that
    crosses only after LE has fallen gives a negative slack, measured to that
    crossing, and one that never reaches the value gives the fall less the
    end of the window.
    """
    vdd = _supply(vdd)
    expected = _bit("expected", expected)
    time, (x, le) = _traces(time, x=x, le=le)
    start, stop = (_scalar("window", bound) for bound in window)
    t_fall = le_fall(time, le, vdd, (start, stop))
    half = vdd / 2

    index = np.flatnonzero((le[:-1] <= half) & (le[1:] > half))
    fraction = (half - le[index]) / (le[index + 1] - le[index])
    rises = time[index] + fraction * (time[index + 1] - time[index])
    rises = rises[(rises >= start) & (rises < t_fall)]
    if rises.size != 1:
        raise JudgeError(f"LE rises {rises.size} times before its fall in the window, not once")
    t_rise = float(rises[0])

    inside = (time >= t_rise) & (time <= stop)
    if not inside.any():
        raise JudgeError("the window holds no point after LE rises")
    side = x > half if expected else x < half
    if not side[inside][-1]:
        return t_fall - stop
    index = np.flatnonzero(side[:-1] != side[1:])
    index = index[(time[index + 1] > t_rise) & (time[index] < stop)]
    if not index.size:
        return t_fall - t_rise
    i = index[-1]
    t_cross = float(time[i] + (half - x[i]) / (x[i + 1] - x[i]) * (time[i + 1] - time[i]))
    return t_fall - max(t_cross, t_rise)


# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

def write_levels(time, q, qb, value, t_end, vdd):
    """Latch node levels at the end of a write cycle, in % of VDD.

    The node written high must end at 80% of VDD or above and the node
    written low at 20% or below. margin_pct is the smaller of the two
    distances to their limits, negative on a failure.
    """
    vdd = _supply(vdd)
    value = _bit("value", value)
    t_end = _scalar("t_end", t_end)
    time, (q, qb) = _traces(time, q=q, qb=qb)
    if not time[0] <= t_end <= time[-1]:
        raise JudgeError(f"end of cycle {t_end} s lies outside the trace")

    high, low = (q, qb) if value else (qb, q)
    high_pct = float(np.interp(t_end, time, high)) / vdd * 100
    low_pct = float(np.interp(t_end, time, low)) / vdd * 100
    margin_pct = min(high_pct - WRITE_HIGH_MIN_PCT, WRITE_LOW_MAX_PCT - low_pct)
    passed = high_pct >= WRITE_HIGH_MIN_PCT and low_pct <= WRITE_LOW_MAX_PCT
    return WriteResult(high_pct, low_pct, margin_pct, value, passed)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def worst(results):
    """The result with the smallest margin. Reads and writes are not mixed."""
    results = list(results)
    if not results:
        raise JudgeError("no results to pick the worst of")
    kinds = {type(result) for result in results}
    if len(kinds) != 1 or not kinds <= {ReadResult, WriteResult}:
        raise JudgeError("worst() takes only read results or only write results")
    if any(not np.isfinite(result.margin) for result in results):
        raise JudgeError("a result has a margin that is not finite")
    return min(results, key=lambda result: result.margin)
