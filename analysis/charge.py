"""Pulse charge and charge gain."""

import numpy as np

# integration window around each pulse start
BEFORE = 50e-9
AFTER = 600e-9
BASELINE = 200e-9


class ChargeError(ValueError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise ChargeError("time and values must be equal one-dimensional arrays of four points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ChargeError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ChargeError("time does not rise monotonically")
    return time, values


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, with the ends interpolated."""
    time, values = _check(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ChargeError(f"window {start:.4g} s to {stop:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def baseline(time, values, start):
    """Mean level over the BASELINE before the window that opens at start."""
    return integral(time, values, start - BASELINE, start) / BASELINE


def output_charge(time, voltage, onset):
    """Integral of (baseline - output) over the pulse window, in V s: positive for a negative-going pulse."""
    start, stop = onset - BEFORE, onset + AFTER
    level = baseline(time, voltage, start)
    return level * (stop - start) - integral(time, voltage, start, stop)


def input_charge(time, current, onset):
    """Integral of the sensor's short-circuit current over the pulse window, in A s."""
    return integral(time, current, onset - BEFORE, onset + AFTER)


def gain(time, voltage, current, onset):
    """Charge gain in Ohm; a gain of zero or less means a wrong polarity or no pulse, and fails."""
    charge_in = input_charge(time, current, onset)
    if charge_in <= 0:
        raise ChargeError(f"the input charge of the pulse at {onset:.4g} s is {charge_in:.4g} C, not positive")
    value = output_charge(time, voltage, onset) / charge_in
    if value <= 0:
        raise ChargeError(f"the charge gain of the pulse at {onset:.4g} s is {value:.4g} Ohm, not positive")
    return value


def nonlinearity_pct(gains):
    """100 (max - min) / (max + min) over the gains of a pulse set."""
    gains = np.asarray(gains, dtype=float)
    if gains.size < 2:
        raise ChargeError("a nonlinearity needs two gains or more")
    if np.any(gains <= 0) or not np.all(np.isfinite(gains)):
        raise ChargeError("every gain must be positive and finite")
    return float(100 * (gains.max() - gains.min()) / (gains.max() + gains.min()))


def shift_pct(reference, gains):
    """Largest |g / g_reference - 1| over the gains, in percent."""
    gains = np.asarray(gains, dtype=float)
    if reference <= 0 or gains.size == 0 or np.any(gains <= 0):
        raise ChargeError("the reference and every gain must be positive")
    return float(100 * np.max(np.abs(gains / reference - 1)))
