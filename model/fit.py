"""Fit the channel's Verilog-A model at one corner and compare it with the transistors."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import charge, rawfile  # noqa: E402

OSDI = ROOT / "build" / "model" / "sipm_fe.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# lin pulse set extended past 9 mA, one pulse every 2 us
PEAKS = list(50e-6 * 180 ** (np.arange(12) / 11)) + [10.5e-3, 12e-3]
FIRST, PERIOD = 2e-6, 2e-6
RISE, DECAY = 1e-9, 36e-9
SHAPE_PEAK = 0.87761
TIN_LEVEL = 2.2
HG_FIT_LIMIT = 2e-3

# TIA input currents swept for each core, A
TIA_SWEEP = {"hg": 1.6e-3, "lg": 1.4e-3}


class FitError(RuntimeError):
    pass


def pulse_sources(node, ground, scale=1.0, prefix="ifire"):
    lines = []
    for index, peak in enumerate(PEAKS):
        onset = FIRST + index * PERIOD
        lines.append(f"{prefix}{index} {node} {ground} EXP(0 {scale * peak / SHAPE_PEAK:.6g} {onset:.6g} {RISE} {onset:.6g} {DECAY})")
    return "\n".join(lines)


def stop_time():
    return FIRST + len(PEAKS) * PERIOD + 0.8e-6


def onsets():
    return [FIRST + index * PERIOD for index in range(len(PEAKS))]


def write_spiceinit(folder):
    """Load the kit's compiled models and run ngspice on one thread in this folder."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{kit / name}'" for name in KIT_OSDI]
    lines += ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


class Runner:
    """Writes decks around the corner's header and netlist, and runs ngspice on each."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)

    def run(self, name, body, control, model=False, transistors=True):
        includes = []
        if transistors:
            includes += [f".include {self.header}", f".include {self.netlist}", f".include {ROOT / 'cells' / 'sipm_fe.sp'}"]
        includes.append(f".include {ROOT / 'bench' / 'sipm.sp'}")
        load = f"pre_osdi '{OSDI}'\n" if model else ""
        text = (f"{name} block of the model fit\n" + "\n".join(includes) + f"\n.param vdd={self.vdd}\n{body}\n"
                f".control\n{load}set num_threads=1\n{control}\n.endc\n.end\n")
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        print(f"running {name}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "rror" in result.stderr:
            raise FitError(f"ngspice failed on {name}; see {self.folder / (name + '.log')}")

        # A misspelled model parameter is only a warning in ngspice.
        if model and "warning" in (result.stdout + result.stderr).lower():
            raise FitError(f"ngspice warned on the model in {name}; see {self.folder / (name + '.log')}")


BIAS = """vdd VDD 0 {vdd}
ibias VDD IBIAS 20u
cbias IBIAS 0 1p
vref VREFS 0 0.55
rref VREFS VREF 1k
cref VREF 0 1p
xbias VDD 0 IBIAS VREF IN NB PB VCAS VCLAMP SERVO SERVO HGSUP fe_bias
"""

INPUT_STAGE = BIAS + f"""vhgsup HGSUP CHG 0
xcb IN BASE VCAS CHGC CLGC COLHG COLLG NB 0 fe_cb
vchg CHG CHGC 0
vclg CLG CLGC 0
xcfa VDD 0 IN CTRL BASE NB PB fe_cfa
xlf VDD 0 VREF IN CTRL NB PB fe_lf
xmhg VDD 0 CHG OHG VCLAMP VDD NB PB fe_mirror_hg
xmlg VDD 0 CLG OLG NB PB fe_mirror_lg
vohg OHG 0 {TIN_LEVEL}
volg OLG 0 {TIN_LEVEL}
xsensor K F 0 sipm_array
vsense K IN 0
cpad IN 0 2p
"""


def transfer(runner):
    """DC transfer of the input stage with both mirrors into the TIA input level, 0 to 12 mA."""
    runner.run("transfer", INPUT_STAGE + "idc K F dc 0\n",
               "dc idc 0 12m 0.1m\nwrite transfer.raw i(vclg) i(vohg) i(volg)")
    return fit_transfer(runner.folder)


def soft_clamp(values, onset, sharpness):
    return values / (1 + (np.abs(values) / onset) ** sharpness) ** (1 / sharpness)


def fit_transfer(folder):
    """LG share, LG mirror ratio and the HG soft clamp from the input stage's DC transfer."""
    data = rawfile.plot(Path(folder) / "transfer.raw", "DC")
    current = np.real(data.scale)
    collector_lg = np.real(data["i(vclg)"])
    output_hg, output_lg = np.real(data["i(vohg)"]), np.real(data["i(volg)"])
    small = (current > 0) & (current <= 1e-3)
    if small.sum() < 3 or current.max() < 9e-3:
        raise FitError("the transfer sweep must hold three points under 1 mA and reach 9 mA")
    share = np.polyfit(current[small], output_lg[small] - output_lg[0], 1)[0]
    mirror = np.polyfit(collector_lg[small] - collector_lg[0], output_lg[small] - output_lg[0], 1)[0]
    if not 0 < share < 1 or not 0 < mirror:
        raise FitError(f"the LG share {share:.4g} is not between 0 and 1, or the LG mirror ratio {mirror:.4g} is not positive")

    # Fit the HG mirror output up to 2 mA of input, past the HG full scale.
    # Above it the mirror still rises slowly, but the HG TIA has clipped.
    def high(values, scale, onset, sharpness):
        return scale * soft_clamp(values * (1 - share), onset, sharpness)

    clamp_range = current <= HG_FIT_LIMIT
    (scale, onset, sharpness), _ = optimize.curve_fit(high, current[clamp_range], (output_hg - output_hg[0])[clamp_range],
                                                      p0=(1.0, 1.5e-3, 3.0), bounds=([0.5, 1e-4, 1.0], [1.5, 20e-3, 20.0]))
    return {"k_lg": share, "mirror_lg": mirror, "hg_scale": scale, "i_on": onset, "n_clamp": sharpness,
            "quiet_hg": output_hg[0], "quiet_lg": output_lg[0], "collector_lg": collector_lg[0]}


def input_impedance(runner):
    """R and L of the input node from the input stage's impedance between 1 and 50 MHz."""
    runner.run("zin", INPUT_STAGE + "iac K F dc 0 ac 1\n", "ac dec 20 1meg 50meg\nwrite zin.raw v(in) i(vsense)")
    return fit_input_impedance(runner.folder)


def fit_input_impedance(folder):
    """Series R and L that match the input impedance between 1 and 50 MHz."""
    data = rawfile.plot(Path(folder) / "zin.raw", "AC")
    freq = np.real(data.scale)
    impedance = data["v(in)"] / data["i(vsense)"]
    omega = 2 * np.pi * freq
    resistance = float(np.mean(np.real(impedance)))
    inductance = float(np.sum(np.imag(impedance) * omega) / np.sum(omega ** 2))
    return {"r_in": max(resistance, 0.1), "l_in": max(inductance, 1e-12)}


def tia(runner, branch, quiet):
    """Transimpedance, two poles, baseline and swing of one TIA with its feedback network."""
    core = f"fe_tia_{branch}"
    body = BIAS + f"""vin IN 0 0.55
vhgsup HGSUP VDD 0
xcore VDD 0 TIN OUT NB PB {core}
xfb TIN OUT 0 fe_tia_fb
iquiet 0 TIN {quiet:.6g}
isig 0 TIN dc 0 ac 1
ctin TIN 0 0.3p
cload OUT 0 2p
"""
    runner.run(f"tia_{branch}", body, f"ac dec 20 10k 2g\nwrite tia_{branch}_ac.raw v(out)\n"
               f"dc isig 0 {TIA_SWEEP[branch]} 10u\nwrite tia_{branch}_dc.raw v(out)")
    return fit_tia(runner.folder, branch)


def fit_tia(folder, branch):
    """Transimpedance and two poles from the AC run, baseline and soft swing limit from the DC sweep."""
    response = rawfile.plot(Path(folder) / f"tia_{branch}_ac.raw", "AC")
    freq, gain = np.real(response.scale), response["v(out)"]
    resistance = float(np.abs(gain[0]))
    s = 2j * np.pi * freq

    # fit the poles in decades of seconds, which keeps the steps well scaled
    def residual(logs):
        taus = 10.0 ** logs
        model = -resistance / ((1 + s * taus[0]) * (1 + s * taus[1]))
        error = (gain - model) / np.abs(gain[0])
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, x0=(-9.0, -9.7), bounds=([-13.0, -13.0], [-6.0, -6.0]))
    tau1, tau2 = sorted(10.0 ** fit.x, reverse=True)
    sweep = rawfile.plot(Path(folder) / f"tia_{branch}_dc.raw", "DC")
    current, output = np.real(sweep.scale), np.real(sweep["v(out)"])
    baseline = float(output[0])
    drop = baseline - output

    def limit(values, swing, sharpness):
        linear = resistance * values
        return linear / (1 + (np.abs(linear) / swing) ** sharpness) ** (1 / sharpness)

    (swing, sharpness), _ = optimize.curve_fit(limit, current, drop, p0=(1.6, 6.0), bounds=([0.2, 1.0], [3.0, 40.0]))
    return {"r": resistance, "tau1": tau1, "tau2": tau2, "v0": baseline, "vsw": swing, "m": sharpness}


def curvature(runner, fitted):
    """LG mirror and TIA on the LG share of the lin pulses: charge gain against amplitude."""
    scale = fitted["k_lg"] / fitted["mirror_lg"]
    body = BIAS + f"""vin IN 0 0.55
vhgsup HGSUP VDD 0
xmlg VDD 0 CLG TLG NB PB fe_mirror_lg
xcore VDD 0 TLG OUT NB PB fe_tia_lg
xfb TLG OUT 0 fe_tia_fb
iquiet CLG 0 {fitted['collector_lg']:.6g}
cdrain CLG 0 0.3p
cload OUT 0 2p
{pulse_sources('CLG', '0', scale)}
"""
    runner.run("curvature", body, f"tran 0.1n {stop_time():.6g} 0 1n\nwrite curvature.raw v(out)")
    return fit_curvature(runner.folder, fitted)


def fit_curvature(folder, fitted):
    """LG transimpedance and its linear and quadratic change with the LG current, from pulses up to 9 mA."""
    scale = fitted["k_lg"] / fitted["mirror_lg"]
    data = rawfile.plot(Path(folder) / "curvature.raw", "Transient")
    time, output = np.real(data.scale), np.real(data["v(out)"])
    current = np.zeros_like(time)
    for onset, peak in zip(onsets(), PEAKS):
        shifted = np.clip(time - onset, 0, None)
        current += peak / SHAPE_PEAK * (np.exp(-shifted / DECAY) - np.exp(-shifted / RISE))
    gains = np.array([charge.gain(time, output, current * scale, onset) for onset in onsets()]) / fitted["mirror_lg"]
    print("curvature block gains: " + " ".join(f"{gain:.3f}" for gain in gains))
    amplitudes = np.array(PEAKS) / SHAPE_PEAK * scale * fitted["mirror_lg"]
    second, third = shape_moments()
    inside = np.array(PEAKS) <= 9.001e-3
    design = np.stack([np.ones(inside.sum()), amplitudes[inside] * second, amplitudes[inside] ** 2 * third], axis=1)
    solution, *_ = np.linalg.lstsq(design, gains[inside], rcond=None)
    resistance = solution[0]
    return {"r_lg": resistance, "a_lg": solution[1] / resistance, "b_lg": solution[2] / resistance}


def shape_moments():
    """Integrals of i^2 and i^3 over the integral of i, for a pulse of unit amplitude."""
    time = np.linspace(0, 2e-6, 400001)
    shape = np.exp(-time / DECAY) - np.exp(-time / RISE)
    first = np.trapezoid(shape, time)
    return np.trapezoid(shape ** 2, time) / first, np.trapezoid(shape ** 3, time) / first


def model_parameters(fitted, high, low, vdd, supply):
    values = {
        "r_in": fitted["r_in"], "l_in": fitted["l_in"], "k_lg": fitted["k_lg"], "i_on": fitted["i_on"], "n_clamp": fitted["n_clamp"],
        "r_hg": high["r"] * fitted["hg_scale"], "tau1_hg": high["tau1"], "tau2_hg": high["tau2"], "v0_hg": high["v0"],
        "vsw_hg": high["vsw"], "m_hg": high["m"],
        "r_lg": fitted["r_lg"], "tau1_lg": low["tau1"], "tau2_lg": low["tau2"], "v0_lg": low["v0"], "vsw_lg": low["vsw"],
        "m_lg": low["m"], "a_lg": fitted["a_lg"], "b_lg": fitted["b_lg"], "i_q": supply,
    }
    return values


FIXTURE = """vdd VDD 0 {vdd}
ibias VDD IBIAS 20u
vref VREFS 0 0.55
rref VREFS VREF 1k
cref VREF 0 1p
cbias IBIAS 0 1p
rbias VDD IBIAS 100meg
cpad IN 0 2p
cloadhg OUT_HG 0 2p
cloadlg OUT_LG 0 2p
xsensor K F 0 sipm_array
vsense K IN 0
vfire FIRE F 0
"""


def compare(runner, parameters):
    """LG charge gains of the model and of the whole channel on the extended lin pulse set."""
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    control = f"tran 0.1n {stop_time():.6g} 0 1n\nwrite {{name}}.raw v(out_lg) i(vfire)"
    body = FIXTURE + pulse_sources("K", "FIRE") + "\n"
    runner.run("model", body + f"N1 VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe_model\n.model sipm_fe_model sipm_fe {card}\n",
               control.format(name="model"), model=True, transistors=False)
    runner.run("channel", body + "xdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe\n", control.format(name="channel"))
    gains = {}
    for name in ("model", "channel"):
        data = rawfile.plot(runner.folder / f"{name}.raw", "Transient")
        time, current, output = np.real(data.scale), np.real(data["i(vfire)"]), np.real(data["v(out_lg)"])
        gains[name] = np.array([charge.gain(time, output, current, onset) for onset in onsets()])
    return gains["model"], gains["channel"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the model at the corner that signoff sets, and compare it with the transistors.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="file for the fitted parameters (default: params.txt in the run folder)")
    arguments = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (arguments.folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        return 1
    if not OSDI.exists():
        print(f"error: {OSDI} is missing; run make build/model/sipm_fe.osdi (or make model) first")
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    runner = Runner(arguments.folder, header, netlist, vdd)
    try:
        fitted = transfer(runner)
        fitted.update(input_impedance(runner))
        high = tia(runner, "hg", fitted["quiet_hg"])
        low = tia(runner, "lg", fitted["quiet_lg"])
        fitted.update(curvature(runner, fitted))
        parameters = model_parameters(fitted, high, low, vdd, 2.9e-3)
        model, channel = compare(runner, parameters)
    except (FitError, rawfile.RawFileError, charge.ChargeError, RuntimeError, ValueError) as error:
        print(f"error: {error}")
        return 1

    # report the agreement and the fitted parameters
    error = 100 * (model / channel - 1)
    for peak, ours, theirs, difference in zip(PEAKS, model, channel, error):
        print(f"pulse {peak * 1e3:7.4f} mA  model {ours:8.3f} Ohm  transistors {theirs:8.3f} Ohm  error {difference:+.3f}%")
    inside = np.array(PEAKS) <= 9.001e-3
    print(f"lg_err_pct = {np.max(np.abs(error[inside])):.6g}")
    print(f"lg_err_high_pct = {np.max(np.abs(error[~inside])):.6g}")
    model_nonlin = charge.nonlinearity_pct(list(model[inside]))
    channel_nonlin = charge.nonlinearity_pct(list(channel[inside]))
    print(f"lg_nonlin_model_pct = {model_nonlin:.6g}")
    print(f"lg_nonlin_transistors_pct = {channel_nonlin:.6g}")
    print(f"lg_nonlin_diff_pct = {abs(model_nonlin - channel_nonlin):.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    lines = [f"* Generated by model/fit.py at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}: parameters of model/sipm_fe.va"]
    lines += [f"{name} = {value:.6g}" for name, value in parameters.items()]
    Path(arguments.params or Path(arguments.folder) / "params.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
