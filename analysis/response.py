"""Frequency-response figures: bandwidth, loop gain, phase margin, noise."""

import numpy as np


class ResponseError(ValueError):
    pass


def _frequencies(freq, values):
    freq = np.real(np.asarray(freq))
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 3:
        raise ResponseError("frequency and response must be equal one-dimensional arrays of three points or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ResponseError("frequencies must be positive and rising")
    if not np.all(np.isfinite(values)):
        raise ResponseError("the response holds values that are not finite")
    return freq, values


def _log_crossing(freq, level, index, target):
    """Frequency where level passes target between index and index + 1, interpolated in log f."""
    low, high = np.log10(freq[index]), np.log10(freq[index + 1])
    fraction = (target - level[index]) / (level[index + 1] - level[index])
    return float(10 ** (low + fraction * (high - low)))


def bandwidth_3db(freq, response, reference=1e6):
    """First frequency above the reference where |response| falls 3 dB under its value there."""
    freq, response = _frequencies(freq, response)
    if not freq[0] <= reference <= freq[-1]:
        raise ResponseError(f"the reference {reference:g} Hz lies outside the sweep")
    decibels = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    level = np.interp(np.log10(reference), np.log10(freq), decibels)
    target = level - 20 * np.log10(np.sqrt(2))
    for index in np.flatnonzero(freq >= reference)[:-1]:
        if decibels[index] > target >= decibels[index + 1]:
            return _log_crossing(freq, decibels, index, target)
    raise ResponseError("the response never falls 3 dB within the sweep")


def tian_loop_gain(voltage_1, current_1, voltage_2, current_2):
    """Loop gain T from a probe's two runs (Tian's method).

    Run 1 drives the series source 'vprobe R L' (ac 1), run 2 the current source 'iprobe 0 R' (ac 1).
    The voltages are V(R), the currents i(vprobe), which ngspice counts from R through the source to L.
    T is positive at low frequency for a negative-feedback loop.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (voltage_1, current_1, voltage_2, current_2)]
    if len({array.shape for array in arrays}) != 1:
        raise ResponseError("the four probe vectors must have equal lengths")
    v1, i1, v2, i2 = arrays
    determinant = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1 / (1 - 1 / determinant)
    if not np.all(np.isfinite(loop)):
        raise ResponseError("the probe runs give no finite loop gain")
    return loop


def phase_margins(freq, loop):
    """(margin in degrees, frequency) at every frequency where |T| passes 1."""
    freq, loop = _frequencies(freq, loop)
    start = np.degrees(np.angle(loop[0]))
    if not -135 <= start <= 45:
        raise ResponseError(f"the loop gain starts at {start:.0f} degrees, so the feedback is not negative there")
    magnitude = 20 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += start - phase[0]
    above = magnitude > 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        crossing = _log_crossing(freq, magnitude, index, 0.0)
        at = np.interp(np.log10(crossing), np.log10(freq[index:index + 2]), phase[index:index + 2])
        found.append((float(180 + at), crossing))
    return found


def phase_margin(freq, loop):
    """The smallest phase margin over every unity crossing of |T|, and its frequency."""
    if np.abs(np.asarray(loop)[0]) <= 1:
        raise ResponseError("the loop gain is under 1 at the start of the sweep, so the loop has no crossover to judge")
    found = phase_margins(freq, loop)
    if not found:
        raise ResponseError("the loop gain never falls to 1 within the sweep")
    return min(found)


def largest_magnitude(freq, response):
    """The largest |response| over the sweep and its frequency."""
    freq, response = _frequencies(freq, response)
    index = int(np.argmax(np.abs(response)))
    return float(np.abs(response[index])), float(freq[index])


def integrated_rms(freq, density):
    """sqrt of the integral of density squared over the sweep (density per sqrt(Hz))."""
    freq, density = _frequencies(freq, density)
    if np.any(np.real(density) < 0):
        raise ResponseError("a noise density is negative")
    return float(np.sqrt(np.trapezoid(np.abs(density) ** 2, freq)))
