"""Figures of the channel from simulated values."""

import cmath
import math

import numpy as np


class MeasureError(ValueError):
    """An input that can't give a figure."""


def _finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"not a finite number: {value!r}")


def correlation_gain(v0, v90, amplitude):
    """|V(0) + jV(90)| / A from the two windows with the template 90 degrees apart."""
    _finite(v0, v90, amplitude)
    if amplitude <= 0:
        raise MeasureError(f"amplitude must be positive, not {amplitude}")
    return math.hypot(v0, v90) / amplitude


def phase_deg(v0, v90):
    """Echo phase at which the window output peaks, from the same two windows."""
    _finite(v0, v90)
    if v0 == 0 and v90 == 0:
        raise MeasureError("both windows are zero, so there is no phase")
    return math.degrees(math.atan2(v90, v0))


def flatness_db(gain_high, gain_low):
    """Gain at the high frequency relative to the low one, in dB."""
    _finite(gain_high, gain_low)
    if gain_high <= 0 or gain_low <= 0:
        raise MeasureError("gains must be positive")
    return 20 * math.log10(gain_high / gain_low)


def gain_error_pct(first, settled):
    """Error of the first window's gain against the settled gain, in percent (signed)."""
    _finite(first, settled)
    if settled <= 0:
        raise MeasureError("the settled gain must be positive")
    return 100 * (first / settled - 1)


def windows_agree_pct(earlier, later):
    """How far two successive settled windows differ, in percent of the later one."""
    return abs(gain_error_pct(earlier, later))


def _waveform(times, values):
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise MeasureError("time must not run backwards")
    return times, values


def settle_time(times, values, tolerance, start=0.0, final=None):
    """Time from start until the value stays within tolerance of its final value.

    The final value is the last sample unless given. A waveform that is still outside the band at its
    last sample has not settled, which is an error rather than a figure.
    """
    times, values = _waveform(times, values)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    final = values[-1] if final is None else final
    outside = np.nonzero((np.abs(values - final) > tolerance) & (times >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError("the waveform never settles within the run")
    return float(times[last + 1] - start)


def crossing(times, values, level, rising=True, after=0.0):
    """First time after 'after' at which the waveform crosses level in the given direction, interpolated."""
    times, values = _waveform(times, values)
    above = values >= level
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        if (rising and above[index] and not above[index - 1]) or (not rising and above[index - 1] and not above[index]):
            step = values[index] - values[index - 1]
            share = (level - values[index - 1]) / step
            time = float(times[index - 1] + share * (times[index] - times[index - 1]))
            if time >= after:
                return time
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def compression_point(gain_at, low, high, small_gain, steps=5, drop_db=1.0):
    """Input amplitude at which gain_at(amplitude) falls drop_db below small_gain.

    small_gain is the gain at low. The search assumes the gain falls with amplitude between low and
    high. It bisects in log amplitude, then interpolates the drop in dB linearly in log amplitude between
    the ends of the last bracket, and returns that point with the list of (amplitude, gain) points tried.
    If the gain at high is still above the target, high is returned as a lower bound (the flag says so).
    """
    _finite(low, high, small_gain)
    if not 0 < low < high:
        raise MeasureError("need 0 < low < high")
    if small_gain <= 0 or steps < 1:
        raise MeasureError("small_gain must be positive and steps at least 1")
    target = small_gain * 10 ** (-drop_db / 20)
    tried = []
    top = gain_at(high)
    _finite(top)
    tried.append((high, top))
    if top > target:
        return high, tried, True
    bottom = small_gain
    for _ in range(steps):
        middle = math.sqrt(low * high)
        gain = gain_at(middle)
        _finite(gain)
        tried.append((middle, gain))
        if gain > target:
            low, bottom = middle, gain
        else:
            high, top = middle, gain
    if top <= 0:
        raise MeasureError(f"the gain at {high} is not positive")
    share = math.log(bottom / target) / math.log(bottom / top)
    return math.exp(math.log(low) + share * math.log(high / low)), tried, False


def branch_current(*halves):
    """A branch's current from the meters of its halves, each of which must carry current."""
    _finite(*halves)
    if not halves or min(halves) <= 0:
        raise MeasureError(f"every half of a branch carries current, not {halves}")
    return sum(halves)


def _response(value):
    if not isinstance(value, complex):
        raise MeasureError(f"a path's response is complex, not {value!r}")
    _finite(value.real, value.imag)
    if value == 0:
        raise MeasureError("a path's response is zero, so it has no gain or phase")
    return value


def path_response(v0, v90, zero):
    """One path's V(0) + jV(90), each window less the zero-input window of the same template setting."""
    _finite(v0, v90, zero)
    return _response(complex(v0 - zero, v90 - zero))


def wrap_deg(angle):
    """An angle in degrees brought into (-180, 180]."""
    _finite(angle)
    return -((180 - angle) % 360 - 180)


def path_match(reference, other):
    """The other path's complex gain over the reference path's, as (dB, degrees)."""
    ratio = _response(other) / _response(reference)
    return 20 * math.log10(abs(ratio)), wrap_deg(math.degrees(cmath.phase(ratio)))


def quadrature_error_deg(in_phase, quadrature):
    """phase(I) - phase(Q) - 90 degrees, so a Q template exactly a quarter period late reads 0."""
    difference = cmath.phase(_response(in_phase)) - cmath.phase(_response(quadrature))
    return wrap_deg(math.degrees(difference) - 90)


def one_window_error_pct(first, settled, settled_90):
    """First window against settled, from one window each with the echo near the settled peak.

    first and settled have the echo at the same phase, settled_90 at 90 degrees on. Returns the error in
    percent (signed) and how far the settled peak lies from that phase, in degrees. Near the peak the
    ratio of the two windows is the gain ratio to second order in any phase the first window moved by.
    """
    _finite(first, settled, settled_90)
    alignment = phase_deg(settled, settled_90)
    if abs(alignment) > 45:
        raise MeasureError(f"the echo is {alignment:.1f} degrees from the settled peak")
    return 100 * (first / settled - 1), alignment
