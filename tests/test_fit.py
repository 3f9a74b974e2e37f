"""Model fit: parameters recovered from synthetic block results."""

import sys
from pathlib import Path

import numpy as np
import pytest

import rawwriter
from analysis import rawfile

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit  # noqa: E402


def test_transfer_recovers_share_mirror_and_clamp(tmp_path):
    print("input stage: LG share 0.0909 through a 1.002 mirror, HG clamp at 1.6 mA with sharpness 3")
    current = np.arange(0, 12.05e-3, 0.1e-3)
    share, mirror = 0.0909, 1.002
    collector = 45e-6 + share / mirror * current
    low = 45.1e-6 + share * current
    high = 455e-6 + 0.998 * fit.soft_clamp((1 - share) * current, 1.6e-3, 3.0)
    rawwriter.write(tmp_path / "transfer.raw", [("DC transfer characteristic", {
        "i-sweep": current, "i(vclg)": collector, "i(vohg)": high, "i(volg)": low})])
    found = fit.fit_transfer(tmp_path)
    assert found["k_lg"] == pytest.approx(share, rel=1e-3)
    assert found["mirror_lg"] == pytest.approx(mirror, rel=1e-3)
    assert found["hg_scale"] == pytest.approx(0.998, rel=1e-2)
    assert found["i_on"] == pytest.approx(1.6e-3, rel=1e-2)
    assert found["n_clamp"] == pytest.approx(3.0, rel=1e-2)


def test_transfer_with_a_short_sweep_fails(tmp_path):
    current = np.arange(0, 5e-3, 0.1e-3)
    rawwriter.write(tmp_path / "transfer.raw", [("DC transfer characteristic", {
        "i-sweep": current, "i(vclg)": current, "i(vohg)": current, "i(volg)": current})])
    with pytest.raises(fit.FitError):
        fit.fit_transfer(tmp_path)


def test_tia_recovers_poles_and_swing(tmp_path):
    print("TIA of 1600 Ohm with poles of 1 ns and 0.3 ns, swing 1.5 V with sharpness 6")
    freq = np.logspace(4, np.log10(2e9), 141)
    s = 2j * np.pi * freq
    response = -1600 / ((1 + s * 1e-9) * (1 + s * 0.3e-9))
    rawwriter.write(tmp_path / "tia_lg_ac.raw", [("AC Analysis", {"frequency": freq + 0j, "v(out)": response})])
    current = np.arange(0, 1.4e-3, 10e-6)
    linear = 1600 * current
    output = 2.25 - linear / (1 + (linear / 1.5) ** 6) ** (1 / 6)
    rawwriter.write(tmp_path / "tia_lg_dc.raw", [("DC transfer characteristic", {"i-sweep": current, "v(out)": output})])
    found = fit.fit_tia(tmp_path, "lg")
    assert found["r"] == pytest.approx(1600, rel=1e-3)
    assert found["tau1"] == pytest.approx(1e-9, rel=1e-2)
    assert found["tau2"] == pytest.approx(0.3e-9, rel=1e-2)
    assert found["v0"] == pytest.approx(2.25)
    assert found["vsw"] == pytest.approx(1.5, rel=1e-2)
    assert found["m"] == pytest.approx(6, rel=1e-2)


def curvature_raw(folder, fitted, resistance, linear, quadratic):
    scale = fitted["k_lg"] / fitted["mirror_lg"]
    time = np.arange(0, fit.stop_time(), 0.25e-9)
    second, third = fit.shape_moments()
    output = np.full_like(time, 2.2)
    for onset, peak in zip(fit.onsets(), fit.PEAKS):
        amplitude = peak / fit.SHAPE_PEAK
        low = amplitude * fitted["k_lg"]
        gain = fitted["mirror_lg"] * resistance * (1 + linear * low * second + quadratic * low ** 2 * third)
        shifted = np.clip(time - onset, 0, None)
        output -= gain * scale * amplitude * (np.exp(-shifted / fit.DECAY) - np.exp(-shifted / fit.RISE))
    rawwriter.write(folder / "curvature.raw", [("Transient Analysis", {"time": time, "v(out)": output})])


def test_curvature_recovers_gain_and_its_change(tmp_path, capsys):
    print("LG pulses whose charge gain rises by a 10/A term and falls by a 16000/A^2 term")
    fitted = {"k_lg": 0.0909, "mirror_lg": 1.002}
    curvature_raw(tmp_path, fitted, 1590.0, 10.0, -16000.0)
    found = fit.fit_curvature(tmp_path, fitted)
    assert found["r_lg"] == pytest.approx(1590.0, rel=1e-3)
    assert found["a_lg"] == pytest.approx(10.0, rel=1e-2)
    assert found["b_lg"] == pytest.approx(-16000.0, rel=1e-2)


def test_curvature_garbled_or_missing_fails(tmp_path):
    fitted = {"k_lg": 0.0909, "mirror_lg": 1.0}
    with pytest.raises(rawfile.RawFileError):
        fit.fit_curvature(tmp_path, fitted)
    (tmp_path / "curvature.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 5\n")
    with pytest.raises(rawfile.RawFileError):
        fit.fit_curvature(tmp_path, fitted)


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main([]) == 1
    assert "error" in capsys.readouterr().out
