"""Charge extraction on pulses with known answers."""

import numpy as np
import pytest

from analysis import charge

RISE, DECAY = 1e-9, 36e-9
OUTPUT_POLE = 5e-9


def pulse(time, onset, amplitude):
    shifted = np.clip(time - onset, 0, None)
    return amplitude * (np.exp(-shifted / DECAY) - np.exp(-shifted / RISE))


def signals(gain_ohm=145.0, amplitude=1e-3, onset=2e-6, baseline=2.2, step=0.2e-9):
    time = np.arange(0, 3e-6, step)
    current = pulse(time, onset, amplitude)
    # output through a 5 ns pole, with the charge of the input times the gain
    shifted = np.clip(time - onset, 0, None)
    scale = gain_ohm * amplitude * (DECAY - RISE) / (DECAY - OUTPUT_POLE)
    output = baseline - scale * (np.exp(-shifted / DECAY) - np.exp(-shifted / OUTPUT_POLE))
    return time, current, output


def test_input_charge_of_known_pulse():
    print("integrating a 1 mA pulse of known charge")
    time, current, _ = signals()
    expected = 1e-3 * (DECAY - RISE)
    assert charge.input_charge(time, current, 2e-6) == pytest.approx(expected, rel=1e-3)


def test_gain_of_known_pulse():
    print("charge gain of a 145 Ohm channel")
    time, current, output = signals()
    assert charge.gain(time, output, current, 2e-6) == pytest.approx(145.0, rel=1e-3)


def test_gain_ignores_baseline_level():
    time, current, output = signals(baseline=1.3)
    assert charge.gain(time, output, current, 2e-6) == pytest.approx(145.0, rel=1e-3)


def test_swapped_polarity_fails():
    print("a positive-going output must not pass")
    time, current, output = signals()
    with pytest.raises(charge.ChargeError, match="not positive"):
        charge.gain(time, 2 * 2.2 - output, current, 2e-6)


def test_swapped_current_sign_fails():
    time, current, output = signals()
    with pytest.raises(charge.ChargeError, match="not positive"):
        charge.gain(time, output, -current, 2e-6)


def test_window_on_wrong_edge_sees_no_pulse():
    print("a window placed after the pulse holds no charge")
    time, current, output = signals()
    with pytest.raises(charge.ChargeError):
        charge.gain(time, output, current, 2.7e-6 - charge.AFTER + 0.05e-6)


def test_window_outside_run_fails():
    time, current, output = signals()
    with pytest.raises(charge.ChargeError, match="outside the run"):
        charge.gain(time, output, current, 2.9e-6)


def test_garbled_waveform_fails():
    time, current, output = signals()
    output[100] = np.nan
    with pytest.raises(charge.ChargeError, match="not finite"):
        charge.gain(time, output, current, 2e-6)
    with pytest.raises(charge.ChargeError, match="monotonic"):
        charge.gain(time[::-1], output, current, 2e-6)


def test_nonlinearity_both_orders():
    print("nonlinearity of 145 and 148 Ohm, in both orders")
    expected = 100 * 3 / 293
    assert charge.nonlinearity_pct([145.0, 146.0, 148.0]) == pytest.approx(expected)
    assert charge.nonlinearity_pct([148.0, 146.0, 145.0]) == pytest.approx(expected)


def test_nonlinearity_rejects_negative_gain():
    with pytest.raises(charge.ChargeError):
        charge.nonlinearity_pct([145.0, -150.0])


def test_shift_picks_largest_both_orders():
    print("shift of 1% up and 2% down, in both orders")
    assert charge.shift_pct(100.0, [101.0, 98.0]) == pytest.approx(2.0)
    assert charge.shift_pct(100.0, [98.0, 101.0]) == pytest.approx(2.0)
