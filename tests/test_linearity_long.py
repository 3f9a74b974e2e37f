"""Pile-up analysis of the long records."""

import sys
from pathlib import Path

import numpy as np
import pytest

import rawwriter
from analysis import rawfile

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import linearity_long  # noqa: E402

RESISTANCE = 145.0


def pulses(time, onsets, peaks):
    total = np.zeros_like(time)
    for onset, peak in zip(onsets, peaks):
        shifted = np.clip(time - onset, 0, None)
        total += peak / linearity_long.SHAPE_PEAK * (np.exp(-shifted / linearity_long.DECAY) - np.exp(-shifted / linearity_long.RISE))
    return total


def linear_run(onsets, peaks, stop):
    time = np.arange(0, stop, 0.1e-9)
    current = pulses(time, onsets, peaks)
    return time, current, 2.2 - RESISTANCE * current


def expected_tail(first_peak, second_peak, spacing):
    """Charge of the first pulse inside the second one's window over the second pulse's own."""
    grid = np.linspace(-50e-9, 600e-9, 200001)
    own = pulses(grid, [0.0], [second_peak])
    earlier = pulses(grid, [-spacing], [first_peak])
    return 100 * np.trapezoid(earlier, grid) / np.trapezoid(own, grid)


@pytest.mark.parametrize("peaks", [(1e-3, 5e-3), (5e-3, 1e-3)])
def test_pileup_of_two_pulses_in_both_orders(peaks):
    print(f"pulses of {peaks[0] * 1e3:g} and {peaks[1] * 1e3:g} mA, 250 ns apart, against the same pulses 2 us apart")
    onsets = [1e-6, 1.25e-6]
    alone_onsets = [1e-6, 3e-6]
    train = linear_run(onsets, peaks, 2.5e-6)
    alone = linear_run(alone_onsets, peaks, 3.8e-6)
    errors, baselines = linearity_long.pileup_errors(train, alone, onsets, alone_onsets)
    assert errors[0] == pytest.approx(0.0, abs=1e-3)
    assert errors[1] == pytest.approx(expected_tail(peaks[0], peaks[1], 0.25e-6), rel=1e-2)
    assert errors[1] > 0.01
    assert baselines[1] < 0


def test_close_pulses_give_the_larger_error_to_the_smaller_follower():
    print("a 5 mA pulse 150 ns before a 1 mA pulse, and the reverse")
    onsets, alone_onsets = [1e-6, 1.15e-6], [1e-6, 3e-6]
    results = []
    for peaks in ((5e-3, 1e-3), (1e-3, 5e-3)):
        train = linear_run(onsets, peaks, 2e-6)
        alone = linear_run(alone_onsets, peaks, 3.8e-6)
        results.append(linearity_long.pileup_errors(train, alone, onsets, alone_onsets)[0][1])
    assert results[0] > 5 * results[1] > 0
    assert results[0] == pytest.approx(expected_tail(5e-3, 1e-3, 0.15e-6), rel=2e-2)


def test_run_that_ends_early_fails():
    onsets = [1e-6, 1.7e-6]
    train = linear_run(onsets, (1e-3, 1e-3), 1.9e-6)
    alone = linear_run([1e-6, 3e-6], (1e-3, 1e-3), 3.8e-6)
    with pytest.raises(linearity_long.RecordError):
        linearity_long.pileup_errors(train, alone, onsets, [1e-6, 3e-6])


def test_garbled_raw_and_parameters_fail(tmp_path):
    (tmp_path / "train.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n")
    with pytest.raises(rawfile.RawFileError):
        linearity_long.read_run(tmp_path, "train")
    with pytest.raises(rawfile.RawFileError):
        linearity_long.read_run(tmp_path, "missing")
    params = tmp_path / "tt.txt"
    params.write_text("* generated\nk_lg = 0.09\nr_lg = fifteen\n")
    with pytest.raises(linearity_long.RecordError):
        linearity_long.read_parameters(params)
    params.write_text("* generated\nr_hg = 1600\n")
    with pytest.raises(linearity_long.RecordError):
        linearity_long.read_parameters(params)


def test_run_of_written_raw_reads_back(tmp_path):
    time, current, output = linear_run([1e-6], [2e-3], 2e-6)
    rawwriter.write(tmp_path / "dense.raw", [("Transient Analysis", {"time": time, "v(out_lg)": output, "i(vfire)": current})])
    read = linearity_long.read_run(tmp_path, "dense")
    assert np.allclose(read[2], output)
