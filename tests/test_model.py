"""Verilog-A model of the channel against known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from analysis import charge, rawfile

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "sipm_fe.va"
DECK = Path(__file__).parent / "cases" / "model_pulse.sp"

ONSET = 0.5e-6
RISE, DECAY = 1e-9, 36e-9
PEAK_RATIO = 0.87761

# model defaults, as in the deck
R_IN, L_IN, C_SENSOR = 8.0, 30e-9, 40e-12
K_LG, R_LG, R_HG, I_ON, N_CLAMP = 0.0909, 1600.0, 1600.0, 1.2e-3, 4.0


class SimulationError(RuntimeError):
    pass


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    compiler = shutil.which("openvaf")
    if compiler is None:
        pytest.fail("openvaf is not on the PATH")
    target = tmp_path_factory.mktemp("model") / "sipm_fe.osdi"
    print(f"compiling {SOURCE.name} with openvaf")
    result = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def deck_text(osdi_path, **changes):
    """The pulse deck with some .param or model values replaced."""
    text = DECK.read_text()
    for name, value in changes.items():
        pattern = rf"(?m)(^(?:\.param|\+) .*\b{name}=)\S+"
        text, count = re.subn(pattern, rf"\g<1>{value}", text)
        if count != 1:
            raise KeyError(f"the deck sets no {name}")
    return text.replace("pre_osdi sipm_fe.osdi", f"pre_osdi {osdi_path}")


def simulate(folder, osdi_path, **changes):
    """Run the deck in folder and return its transient plot; any error or warning fails."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model_pulse.sp"
    deck.write_text(deck_text(osdi_path, **changes))
    raw = folder / "model_pulse.raw"
    raw.unlink(missing_ok=True)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    complaints = [line for line in log.splitlines() if re.search(r"error|warning", line, re.IGNORECASE)]
    if result.returncode != 0 or complaints or not raw.is_file():
        raise SimulationError(f"ngspice exit {result.returncode}: " + "; ".join(complaints or ["no raw file"]))
    return rawfile.plot(raw, "Transient")


def gain(plot, output):
    return charge.gain(plot.scale, plot[output], plot["i(vfire)"], ONSET)


def signal_current(ipk):
    """The sensor pulse as it reaches the model's input branch, on a fine grid from its onset."""
    time = np.arange(0, 1e-6, 0.01e-9)
    amplitude = ipk / PEAK_RATIO
    pulse = amplitude * (np.exp(-time / DECAY) - np.exp(-time / RISE))
    # filter through the sensor capacitance against the input branch
    branch = signal.lti([1.0], [L_IN * C_SENSOR, R_IN * C_SENSOR, 1.0])
    _, current, _ = signal.lsim(branch, pulse, time)
    return time, current, amplitude * (DECAY - RISE)


def soft_limit(value, limit, sharpness):
    return value / (1 + np.abs(value / limit) ** sharpness) ** (1 / sharpness)


def test_model_compiles(osdi):
    print(f"openvaf wrote {osdi.stat().st_size} bytes")
    assert osdi.stat().st_size > 0


def test_small_pulse_charge_gains(osdi, tmp_path):
    print("charge gain of a 0.1 mA pulse: k_lg r_lg on LG, (1 - k_lg) r_hg on HG")
    plot = simulate(tmp_path, osdi)
    assert gain(plot, "v(out_lg)") == pytest.approx(K_LG * R_LG, rel=0.01)
    assert gain(plot, "v(out_hg)") == pytest.approx((1 - K_LG) * R_HG, rel=0.01)


@pytest.mark.parametrize("changes", [{"r_lg": 2 * R_LG}, {"k_lg": 2 * K_LG}], ids=["r_lg", "k_lg"])
def test_factor_of_two_is_caught(osdi, tmp_path, changes):
    print(f"LG charge gain with {changes} follows it and misses the default")
    plot = simulate(tmp_path, osdi, **changes)
    measured = gain(plot, "v(out_lg)")
    assert measured == pytest.approx(2 * K_LG * R_LG, rel=0.01)
    assert measured != pytest.approx(K_LG * R_LG, rel=0.01)


@pytest.mark.parametrize("changes", [{"a_lg": 400}, {"b_lg": 1e6}, {"a_lg": -400}], ids=["a_lg", "b_lg", "a_lg_negative"])
def test_curvature_changes_large_pulse_gain(osdi, tmp_path, changes):
    ipk = 5e-3
    print(f"LG charge gain of a {ipk * 1e3:g} mA pulse with {changes} against the same pulse without")
    reference = gain(simulate(tmp_path / "reference", osdi, ipk=ipk), "v(out_lg)")
    bent = gain(simulate(tmp_path / "bent", osdi, ipk=ipk, **changes), "v(out_lg)")

    # predict the change from the moments of the LG current
    time, current, _ = signal_current(ipk)
    lg = K_LG * current
    first = np.trapezoid(lg, time)
    rise = (changes.get("a_lg", 0) * np.trapezoid(lg**2, time) + changes.get("b_lg", 0) * np.trapezoid(lg**3, time)) / first
    print(f"expected change {100 * rise:.2f}%, measured {100 * (bent / reference - 1):.2f}%")
    assert abs(rise) > 0.05
    assert bent / reference - 1 == pytest.approx(rise, rel=0.03)


def test_hg_clamp_limits_large_pulse(osdi, tmp_path):
    ipk = 20e-3
    print(f"HG charge gain of a {ipk * 1e3:g} mA pulse, far above i_on, with the swing limit out of the way")
    clamped = gain(simulate(tmp_path / "clamped", osdi, ipk=ipk, vsw_hg=100), "v(out_hg)")
    linear = (1 - K_LG) * R_HG

    # integrate the clamped HG current
    time, current, charge_in = signal_current(ipk)
    expected = R_HG * np.trapezoid(soft_limit((1 - K_LG) * current, I_ON, N_CLAMP), time) / charge_in
    print(f"clamped gain {clamped:.1f} Ohm, expected {expected:.1f} Ohm, linear {linear:.1f} Ohm")
    assert clamped < 0.3 * linear
    assert clamped == pytest.approx(expected, rel=0.02)

    print("the same pulse with i_on moved to 1 A stays linear")
    unclamped = gain(simulate(tmp_path / "unclamped", osdi, ipk=ipk, vsw_hg=100, i_on=1), "v(out_hg)")
    assert unclamped == pytest.approx(linear, rel=0.01)


def test_swing_limit_holds_huge_pulse(osdi, tmp_path):
    print("a 9 mA pulse swings each output by less than vsw below its baseline")
    plot = simulate(tmp_path, osdi, ipk=9e-3)
    for output in ("v(out_hg)", "v(out_lg)"):
        swing = 2.2 - plot[output].min()
        print(f"{output} swings {swing:.3f} V")
        assert 0.5 < swing < 1.6


def test_current_pushed_into_input_goes_positive(osdi, tmp_path):
    print("a pulse pushed into IN gives positive-going outputs")
    plot = simulate(tmp_path, osdi, polarity=-1)
    for output, share in (("v(out_hg)", 1 - K_LG), ("v(out_lg)", K_LG)):
        excursion = plot[output] - 2.2
        assert excursion.max() > 0.5 * share * R_LG * 0.1e-3
        assert excursion.min() > -1e-6
        assert charge.output_charge(plot.scale, plot[output], ONSET) < 0
        with pytest.raises(charge.ChargeError, match="not positive"):
            gain(plot, output)


def test_supply_and_bias_loads(osdi, tmp_path):
    print("quiescent current of 2.9 mA, IBIAS at 20 uA into 50 kOhm, baselines at 2.2 V")
    plot = simulate(tmp_path, osdi)
    assert -plot["i(vdd)"][0] == pytest.approx(2.9e-3 + 20e-6, rel=1e-6)
    assert plot["v(ibias)"][0] == pytest.approx(1.0, rel=1e-6)
    assert plot["v(out_hg)"][0] == pytest.approx(2.2, abs=1e-9)
    assert plot["v(out_lg)"][0] == pytest.approx(2.2, abs=1e-9)
    assert plot["v(in)"][0] == pytest.approx(0.55, abs=1e-9)


def test_output_resistance_divides_baseline(osdi, tmp_path):
    print("a 1 kOhm load pulls each baseline down through r_out")
    plot = simulate(tmp_path, osdi, rload=1000)
    for output in ("v(out_hg)", "v(out_lg)"):
        assert plot[output][0] == pytest.approx(2.2 * 1000 / 1020, rel=1e-6)


@pytest.mark.parametrize("value", ["abc", "-5", "1600 r_lgx=1600"], ids=["string", "out_of_range", "unknown_name"])
def test_garbled_parameter_fails(osdi, tmp_path, value):
    print(f"r_lg={value} must stop ngspice")
    with pytest.raises(SimulationError):
        simulate(tmp_path, osdi, r_lg=value)


def test_missing_osdi_fails(tmp_path):
    print("a deck pointing to no .osdi must stop ngspice")
    with pytest.raises(SimulationError):
        simulate(tmp_path, tmp_path / "none.osdi")


def test_unknown_deck_value_is_refused(tmp_path):
    print("a value the deck does not set is refused before ngspice runs")
    with pytest.raises(KeyError):
        deck_text(tmp_path / "sipm_fe.osdi", r_lgg=1600)
