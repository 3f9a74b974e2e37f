"""Bandwidth, loop gain and phase margin on responses with known answers."""

import numpy as np
import pytest

import loopmodel
from analysis import response

FREQ = np.logspace(3, 10, 701)


def single_pole(pole, gain=1450.0):
    return gain / (1 + 1j * FREQ / pole)


def test_bandwidth_of_single_pole():
    print("bandwidth of a 150 MHz pole")
    assert response.bandwidth_3db(FREQ, single_pole(150e6)) == pytest.approx(150e6, rel=2e-3)


def test_bandwidth_not_fooled_by_factor_of_two_gain():
    assert response.bandwidth_3db(FREQ, 2 * single_pole(150e6)) == pytest.approx(150e6, rel=2e-3)


def test_bandwidth_of_two_poles():
    poles = single_pole(200e6) / (1 + 1j * FREQ / 200e6)
    # two equal poles fall 3 dB at p * sqrt(sqrt(2) - 1)
    assert response.bandwidth_3db(FREQ, poles) == pytest.approx(200e6 * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


def test_bandwidth_needs_a_roll_off():
    with pytest.raises(response.ResponseError, match="never falls"):
        response.bandwidth_3db(FREQ[:400], single_pole(150e6)[:400])


def test_bandwidth_rejects_garbled_sweep():
    data = single_pole(150e6)
    data[10] = np.nan
    with pytest.raises(response.ResponseError):
        response.bandwidth_3db(FREQ, data)
    with pytest.raises(response.ResponseError):
        response.bandwidth_3db(FREQ[::-1], single_pole(150e6))


def two_pole_loop(gain, first, second):
    return gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second))


def test_phase_margin_of_two_pole_loop():
    print("phase margin of a loop of gain 100 with poles at 1 MHz and 100 MHz")
    loop = two_pole_loop(100, 1e6, 100e6)
    margin, crossing = response.phase_margin(FREQ, loop)
    # exact crossing from |T| = 1
    x = np.sqrt((-(1 + 1e4) + np.sqrt((1 + 1e4) ** 2 + 4 * (100 ** 2 - 1) * 1e4)) / 2)
    expected_crossing = x * 1e6
    expected = 180 - np.degrees(np.arctan(x) + np.arctan(x / 100))
    assert crossing == pytest.approx(expected_crossing, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.3)


def test_inverted_loop_fails():
    print("a loop with positive feedback at low frequency has no margin to report")
    with pytest.raises(response.ResponseError, match="not negative"):
        response.phase_margin(FREQ, -two_pole_loop(100, 1e6, 100e6))


def test_delay_lowers_margin():
    loop = two_pole_loop(100, 1e6, 100e6)
    good, crossing = response.phase_margin(FREQ, loop)
    delayed, _ = response.phase_margin(FREQ, loop * np.exp(-2j * np.pi * FREQ * 1e-9))
    assert delayed == pytest.approx(good - 360 * crossing * 1e-9, abs=0.5)


def shaped_loop(dip_at):
    """|T| passes 1 at log f = 4.538, 5.5 and 7.273; the phase is -120 degrees but -160 near dip_at."""
    level = np.interp(np.log10(FREQ), [3, 5, 6, 7, 10], [20, -6, 6, 6, -60])
    phase = -120 - 40 * np.exp(-((np.log10(FREQ) - dip_at) / 0.1) ** 2)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_worst_crossing_both_orders():
    print("three crossings, the worst one first and then last")
    early, late = shaped_loop(3 + 2 * 20 / 26), shaped_loop(7 + 3 * 6 / 66)
    assert len(response.phase_margins(FREQ, early)) == 3
    margin, crossing = response.phase_margin(FREQ, early)
    assert margin == pytest.approx(20, abs=1) and crossing == pytest.approx(10 ** (3 + 2 * 20 / 26), rel=0.02)
    margin, crossing = response.phase_margin(FREQ, late)
    assert margin == pytest.approx(20, abs=1) and crossing == pytest.approx(10 ** (7 + 3 * 6 / 66), rel=0.02)


def test_phase_margin_needs_gain_above_one():
    with pytest.raises(response.ResponseError):
        response.phase_margin(FREQ, two_pole_loop(0.5, 1e6, 1e8))


def test_tian_recovers_known_loop():
    print("Tian's probe on a loaded loop of known gain")
    s = 2j * np.pi * FREQ
    forward = 5 / (1 + s / 2e8)
    left = 30 + s * 1e-9
    right = 1 / (1 / 1e3 + s * 1e-12)
    v1, i1, v2, i2 = loopmodel.probe_readings(forward, left, right)
    loop = response.tian_loop_gain(v1, i1, v2, i2)
    assert np.allclose(loop, forward * right / (right + left), rtol=1e-9)


def test_tian_rejects_unequal_vectors():
    with pytest.raises(response.ResponseError):
        response.tian_loop_gain(np.ones(3), np.ones(3), np.ones(2), np.ones(3))


def test_largest_magnitude_both_orders():
    data = np.array([3.0, 12.0, 7.0])
    freq = np.array([1.0, 2.0, 3.0])
    assert response.largest_magnitude(freq, data) == (12.0, 2.0)
    assert response.largest_magnitude(freq, data[::-1].copy()) == (12.0, 2.0)


def test_integrated_noise_of_flat_density():
    freq = np.linspace(1e3, 1e8 + 1e3, 1001)
    assert response.integrated_rms(freq, np.full(freq.size, 1e-9)) == pytest.approx(1e-9 * np.sqrt(1e8))
