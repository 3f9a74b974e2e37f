"""Testbench figures from synthetic raw files with known answers."""

import re

import numpy as np
import pytest

import loopmodel
import rawwriter
from analysis import post

RISE, DECAY, OUTPUT_POLE = 1e-9, 36e-9, 5e-9


def pulse_train(time, onsets, peaks, gains, baseline=2.2):
    current = np.zeros_like(time)
    output = np.full_like(time, baseline)
    for onset, peak, gain in zip(onsets, peaks, gains):
        shifted = np.clip(time - onset, 0, None)
        amplitude = peak / 0.877606
        current += amplitude * (np.exp(-shifted / DECAY) - np.exp(-shifted / RISE))
        scale = gain * amplitude * (DECAY - RISE) / (DECAY - OUTPUT_POLE)
        output -= scale * (np.exp(-shifted / DECAY) - np.exp(-shifted / OUTPUT_POLE))
    return current, output


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", text)}


def run(bench, folder, capsys, *extra):
    code = post.main([bench, "--folder", str(folder), *extra])
    return code, figures(capsys.readouterr().out)


def test_lin_nonlinearity(tmp_path, capsys):
    print("twelve pulses whose gains spread from 145 to 147 Ohm")
    time = np.arange(0, 24.8e-6, 0.25e-9)
    onsets = [2e-6 + 2e-6 * index for index in range(12)]
    gains = np.linspace(145, 147, 12)[::-1]
    current, output = pulse_train(time, onsets, 50e-6 * 180 ** (np.arange(12) / 11), gains)
    rawwriter.write(tmp_path / "lin.raw", [("Transient Analysis", {"time": time, "v(out_lg)": output, "v(out_hg)": output, "i(vfire)": current})])
    code, found = run("lin", tmp_path, capsys, "--count", "12")
    assert code == 0
    assert found["lg_nonlin_pct"] == pytest.approx(100 * 2 / 292, rel=5e-3)


def test_lin_swapped_polarity_fails(tmp_path, capsys):
    time = np.arange(0, 4e-6, 0.25e-9)
    current, output = pulse_train(time, [2e-6], [1e-3], [145])
    rawwriter.write(tmp_path / "lin.raw", [("Transient Analysis", {"time": time, "v(out_lg)": 4.4 - output, "i(vfire)": current})])
    code, found = run("lin", tmp_path, capsys, "--count", "1")
    assert code == 1 and "lg_nonlin_pct" not in found


def test_lin_garbled_raw_fails(tmp_path, capsys):
    (tmp_path / "lin.raw").write_text("Title: lin\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: x\n")
    code, found = run("lin", tmp_path, capsys)
    assert code == 1 and not found


def shift_raw(folder, clamp_peak):
    time = np.arange(0, 6.8e-6, 0.25e-9)
    onsets = [2e-6, 4e-6, 6e-6]
    current, low = pulse_train(time, onsets, [0.5e-3, 3e-3, 9e-3], [145, 146.45, 143.55], baseline=2.25)
    _, high = pulse_train(time, onsets, [0.5e-3, 3e-3, 9e-3], [1450, 1450, 1450], baseline=2.3)

    # OUT_HG holds 1.5 mV under rest once the largest pulse has peaked
    high -= 1.5e-3 * (time > onsets[-1] + 100e-9)
    clamp = np.zeros_like(time)
    for onset in onsets[1:]:
        clamp += clamp_peak * np.exp(-np.clip(time - onset - 5e-9, 0, None) / DECAY) * (time > onset)
    emitter = np.full_like(time, 0.55)
    rawwriter.write(folder / "shift.raw", [("Transient Analysis", {
        "time": time, "v(out_lg)": low, "v(out_hg)": high, "v(in)": emitter, "i(vfire)": current,
        "v(colhg)": emitter + 0.9 - 0.2 * (current / 9e-3), "v(collg)": emitter + 0.95, "i(clamp)": clamp})])


def test_shift_figures(tmp_path, capsys):
    print("shift of +1% and -1%, in that order, with the clamp conducting")
    shift_raw(tmp_path, 2e-3)
    code, found = run("shift", tmp_path, capsys, "--count", "3")
    assert code == 0
    assert found["lg_shift_pct"] == pytest.approx(1.0, rel=5e-3)
    assert found["lg_rt_ohm"] == pytest.approx(145, rel=1e-3)
    assert found["division_ratio"] == pytest.approx(10, rel=1e-3)
    assert found["vce_min_v"] == pytest.approx(0.7, abs=2e-3)
    assert found["vce_max_v"] == pytest.approx(0.95, abs=1e-6)
    assert found["rest_hg_v"] == pytest.approx(2.3, abs=1e-6)
    assert found["rest_lg_v"] == pytest.approx(2.25, abs=1e-6)

    # the 9 mA pulse's own tail adds 14.91 V e^(-400/36) = 0.22 mV under rest at 400 ns
    tail = 1450 * 9e-3 / 0.877606 * (36e-9 - 1e-9) / (36e-9 - 5e-9) * (np.exp(-400 / 36) - np.exp(-400 / 5))
    assert found["hg_recovery_mv"] == pytest.approx(-1.5 - 1e3 * tail, abs=0.01)


def test_shift_without_clamp_current_reports_no_shift(tmp_path, capsys):
    shift_raw(tmp_path, 0.0)
    code, found = run("shift", tmp_path, capsys, "--count", "3")
    assert code == 0
    assert "lg_shift_pct" not in found and found["clamp_peak_ua"] == pytest.approx(0)


def test_zin_largest(tmp_path, capsys):
    freq = np.logspace(0, np.log10(50e6), 200)
    impedance = 3 + 9 * (1j * freq / 50e6) / (1 + 1j * freq / 50e6)
    current = np.full(freq.size, 1e-3 + 0j)
    rawwriter.write(tmp_path / "zin.raw", [("AC Analysis", {"frequency": freq + 0j, "v(in)": impedance * current, "i(vsense)": current})])
    code, found = run("zin", tmp_path, capsys)
    assert code == 0
    assert found["zin_max_ohm"] == pytest.approx(abs(impedance[-1]), rel=1e-6)


def test_startup_settling(tmp_path, capsys):
    print("input node that settles 6 us after the supply reaches 90%")
    time = np.linspace(0, 40e-6, 4001)
    supply = np.clip(time / 10e-6, 0, 1) * 3.3
    node = 0.8 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 2e-6))
    settle = 5e-6 + 2e-6 * np.log(0.8 / 0.02)
    rawwriter.write(tmp_path / "startup.raw", [("Transient Analysis", {
        "time": time, "v(vdd)": supply, "v(in)": node, "v(vrefs)": np.full(time.size, 0.8),
        "v(colhg)": node + 1.2, "v(collg)": node + 1.3})])
    code, found = run("startup", tmp_path, capsys)
    assert code == 0
    assert found["settle_us"] == pytest.approx((settle - 9e-6) * 1e6, abs=0.02)
    assert found["in_err_mv"] == pytest.approx(0.8e3 * np.exp(-35 / 2), abs=1e-3)
    assert found["vce_max_v"] == pytest.approx(1.3)


def test_cable_overshoot(tmp_path, capsys):
    print("step of 0.7 V down with a 20% overshoot")
    time = np.arange(0, 2.6e-6, 0.1e-9)
    shifted = np.clip(time - 2e-6, 0, None)
    step = 0.7 * (1 - np.exp(-shifted / 5e-9)) + 0.14 * np.sin(2 * np.pi * shifted / 12.5e-9) * np.exp(-shifted / 30e-9) * (time > 2e-6)
    rawwriter.write(tmp_path / "cable.raw", [("Transient Analysis", {"time": time, "v(out_hg)": 2.2 - step})])
    code, found = run("cable", tmp_path, capsys, "--first", "2e-6")
    assert code == 0
    peak = step.max()
    assert found["overshoot_pct"] == pytest.approx(100 * (peak - 0.7) / 0.7, rel=2e-2)


def test_missing_raw_fails(tmp_path, capsys):
    for bench in ("lin", "shift", "zin", "bw", "loops", "noise", "startup", "cable", "mirror", "split"):
        code, found = run(bench, tmp_path, capsys)
        assert code == 1 and not found, bench


def probe_runs(folder, loop, forward, left, right, freq):
    """Write the two probe runs of a loop whose gain with loading is forward * right / (right + left)."""
    v1, i1, v2, i2 = loopmodel.probe_readings(forward, left, right)
    rawwriter.write(folder / f"{loop}_v.raw", [("AC Analysis", {"frequency": freq + 0j, "v(r)": v1, "i(probe)": i1})])
    rawwriter.write(folder / f"{loop}_i.raw", [("AC Analysis", {"frequency": freq + 0j, "v(r)": v2, "i(probe)": i2})])


def test_loops_margins(tmp_path, capsys):
    print("eight probes, two-pole loops with known margins")
    freq = np.logspace(1, 10, 901)
    s = 2j * np.pi * freq
    left, right = 10 + 0 * s, 1e6 + 0 * s
    expected = {}
    for index, loop in enumerate(("cf", "lf", "tia_hg", "tia_lg", "vcas", "cf_cable", "cf_peak", "tia_lg_peak")):
        second = 1e8 * (1 + index)
        forward = 1000 / ((1 + s / 1e5) * (1 + s / second))
        probe_runs(tmp_path, loop, forward, left, right, freq)
        loaded = forward * right / (right + left)
        magnitude = np.abs(loaded)
        crossing = np.flatnonzero(magnitude < 1)[0]
        expected[loop] = 180 + np.degrees(np.angle(loaded[crossing]))
    code, found = run("loops", tmp_path, capsys)
    assert code == 0
    for loop, margin in expected.items():
        assert found[f"pm_{loop}_deg"] == pytest.approx(margin, abs=0.5), loop


def test_noise_referred_to_input(tmp_path, capsys):
    print("flat 1 nV/sqrt(Hz) at the output over 1 GHz through 1450 Ohm")
    freq = np.linspace(1e4, 1e9, 20001)
    rawwriter.write(tmp_path / "noise.raw", [("Noise Spectral Density Curves", {"frequency": freq, "onoise_spectrum": np.full(freq.size, 1e-9)})])
    ac_freq = np.logspace(4, 9, 101)
    rawwriter.write(tmp_path / "noise_ac.raw", [("AC Analysis", {"frequency": ac_freq + 0j, "v(out_hg)": 1450 / (1 + 1j * ac_freq / 2e8)})])
    code, found = run("noise", tmp_path, capsys)
    assert code == 0
    assert found["in_rms_ua"] == pytest.approx(1e-9 * np.sqrt(1e9 - 1e4) / 1450 * 1e6, rel=2e-3)


def mirror_raw(folder, signal, output):
    rawwriter.write(folder / "mirror.raw", [("DC transfer characteristic", {"i-sweep": signal, "i(vtia)": output})])


def test_mirror_ratio_and_change(tmp_path, capsys):
    print("mirror of signal ratio 0.98 at 50 uA that falls linearly by 0.5% to 0.86 mA")
    signal = np.linspace(0, 0.86e-3, 87)
    ratio = 0.98 * (1 - 0.005 * (signal - 50e-6) / (0.86e-3 - 50e-6))
    mirror_raw(tmp_path, signal, 45e-6 + ratio * signal)
    code, found = run("mirror", tmp_path, capsys, "--start", "50e-6")
    assert code == 0
    assert found["ratio"] == pytest.approx(0.98 * 0.995, rel=1e-6)
    assert found["ratio_change_pct"] == pytest.approx(0.5, rel=1e-3)


def test_mirror_change_picks_the_worst_in_both_orders(tmp_path, capsys):
    print("a dip of 0.3% and a rise of 0.1%, then the same mirrored")
    signal = np.linspace(0, 1e-3, 101)
    bump = 0.003 * np.exp(-((signal - 0.3e-3) / 0.05e-3) ** 2) - 0.001 * np.exp(-((signal - 0.8e-3) / 0.05e-3) ** 2)
    for shape in (bump, -bump[::-1]):
        ratio = 1 - shape
        mirror_raw(tmp_path, signal, ratio * signal)
        code, found = run("mirror", tmp_path, capsys, "--start", "0.1e-3")
        assert code == 0
        assert found["ratio_change_pct"] == pytest.approx(0.3, rel=2e-2)


def test_mirror_swapped_sign_fails(tmp_path, capsys):
    signal = np.linspace(0, 1e-3, 101)
    mirror_raw(tmp_path, signal, 1e-3 - signal)
    code, found = run("mirror", tmp_path, capsys)
    assert code == 1 and not found


def test_mirror_range_beyond_sweep_fails(tmp_path, capsys):
    signal = np.linspace(0, 0.4e-3, 41)
    mirror_raw(tmp_path, signal, signal)
    code, found = run("mirror", tmp_path, capsys, "--start", "0.5e-3")
    assert code == 1 and not found


def test_mirror_garbled_raw_fails(tmp_path, capsys):
    (tmp_path / "mirror.raw").write_bytes(b"Title: x\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\ti-sweep\tcurrent\nBinary:\n\x00\x01")
    code, found = run("mirror", tmp_path, capsys)
    assert code == 1 and not found


def split_raw(folder, freq, high, low):
    rawwriter.write(folder / "split.raw", [("AC Analysis", {"frequency": freq + 0j, "i(ihg)": high, "i(ilg)": low})])


def test_split_share_change(tmp_path, capsys):
    print("LG current with a pole at 1 GHz, HG ten times larger and flat")
    freq = np.logspace(3, np.log10(200e6), 121)
    low = 1 / (1 + 1j * freq / 1e9) + 0j
    high = np.full(freq.size, 10 + 0j)
    split_raw(tmp_path, freq, high, low)
    code, found = run("split", tmp_path, capsys)
    assert code == 0
    assert found["lg_share"] == pytest.approx(1 / 11, rel=1e-6)
    assert found["share_change_pct"] == pytest.approx(100 * (1 - 11 / np.sqrt(122)), rel=5e-3)


def test_split_swapped_currents_fail(tmp_path, capsys):
    freq = np.logspace(3, np.log10(200e6), 121)
    split_raw(tmp_path, freq, np.full(freq.size, -10 + 0j), np.full(freq.size, 1 + 0j))
    code, found = run("split", tmp_path, capsys)
    assert code == 1 and not found


def test_split_short_sweep_fails(tmp_path, capsys):
    freq = np.logspace(3, 7, 41)
    split_raw(tmp_path, freq, np.full(freq.size, 10 + 0j), np.full(freq.size, 1 + 0j))
    code, found = run("split", tmp_path, capsys)
    assert code == 1 and not found
