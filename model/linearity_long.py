"""Long linearity records on the Verilog-A model: dense amplitudes and a 1 MHz pile-up train."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import charge, rawfile  # noqa: E402
from fit import DECAY, FIXTURE, OSDI, RISE, SHAPE_PEAK, write_spiceinit  # noqa: E402

DENSE_COUNT, DENSE_LOW, DENSE_HIGH, DENSE_PERIOD = 200, 50e-6, 12e-3, 2e-6
TRAIN_COUNT, TRAIN_RATE, TRAIN_SEED = 1000, 1e6, 20261221
SPEED_COUNT = 8
# A pulse alone has decayed by e^-26 after 950 ns, so 1 us spacing isolates it.
ALONE_PERIOD = 1e-6
# a pulse whose window holds none of the previous pulse's window
ISOLATED = 650e-9
CORNER_LIBS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27, 3.3)}
DRAWN = ("fe_cb", "fe_cfa", "fe_mirror_hg", "fe_mirror_lg")
SCHEMATIC = ("fe_bias", "fe_lf", "fe_tia_hg", "fe_tia_lg", "fe_tia_fb")


class RecordError(RuntimeError):
    pass


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{path}: not a parameter line: {line}") from None
    if "k_lg" not in values or "r_lg" not in values:
        raise RecordError(f"{path} holds no fitted LG parameters")
    return values


def spectrum(generator, count):
    """Peak currents of a scintillation spectrum: a photopeak at 6 mA on a Compton shelf and a low-energy tail."""
    kind = generator.random(count)
    peaks = np.where(kind < 0.35, generator.normal(6e-3, 0.25e-3, count),
                     np.where(kind < 0.85, generator.uniform(0.2e-3, 4.3e-3, count), generator.exponential(0.6e-3, count)))
    return np.clip(peaks, DENSE_LOW, DENSE_HIGH)


def pulse_file(path, onsets, peaks):
    """Write the fired-cell current, one EXP source from K to FIRE a pulse, for the deck to include."""
    with open(path, "w") as handle:
        for index, (onset, peak) in enumerate(zip(onsets, peaks)):
            handle.write(f"ifire{index} K FIRE EXP(0 {peak / SHAPE_PEAK:.9g} {onset:.12g} {RISE} {onset:.12g} {DECAY})\n")
    return onsets[-1] + charge.AFTER




def run(folder, name, body, stop, model_card=None, kit=False):
    lines = [f"{name} record", f".include {ROOT / 'bench' / 'sipm.sp'}", ".param vdd=3.3"]
    if kit:
        lines += kit_header() + [f".include {ROOT / 'cells' / 'sipm_fe.sp'}"]
    lines.append(FIXTURE + body)
    if model_card:
        lines.append(f"N1 VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe_model\n.model sipm_fe_model sipm_fe {model_card}")
    load = f"pre_osdi '{OSDI}'\n" if model_card else ""
    lines.append(f".control\n{load}set num_threads=1\ntran 0.25n {stop:.9g} 0 0.5n\nrusage time\nwrite {name}.raw v(out_lg) i(vfire)\n.endc\n.end\n")
    (folder / f"{name}.sp").write_text("\n".join(lines))
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "error" in output or (model_card and "warning" in output):
        raise RecordError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return (*read_run(folder, name), seconds(folder / f"{name}.log"))


def seconds(log):
    """ngspice's own count of the analysis time of the run, from its log."""
    for line in Path(log).read_text().splitlines():
        if "total analysis time" in line.lower():
            try:
                return float(line.split()[-1])
            except ValueError:
                pass
    raise RecordError(f"{log} reports no CPU time")


def kit_header():
    mos, res, cap, hbt, dio, temp, vdd = CORNER_LIBS["tt"]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / 'cornerMOShv.lib'} {mos}", f".lib {models / 'cornerRES.lib'} {res}",
             f".lib {models / 'cornerCAP.lib'} {cap}", f".lib {models / 'cornerHBT.lib'} {hbt}",
             f".lib {models / 'cornerDIO.lib'} {dio}", f".temp {temp}", ".option method=gear reltol=1e-4"]
    for cell in DRAWN:
        netlist = ROOT / "build" / "pex" / f"{cell}.spice"
        if not netlist.exists():
            raise RecordError(f"{netlist} is missing; run make layout extract first")
        lines.append(f".include {netlist}")
    lines += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in SCHEMATIC]
    return lines


def pileup_errors(train, alone, onsets, alone_onsets):
    """Output charge of each pulse of the train against the same pulse alone, over the same window, in %.

    The window runs from 50 ns before the pulse to 600 ns after it, or to 50 ns before the next pulse.
    Both runs are integrated against the output's level before their first pulse, so the tail of an
    earlier pulse that falls into a window counts as the pile-up error that it is.
    """
    errors, baselines = [], []
    quiet = {name: rest_level(run[0], run[2]) for name, run in (("train", train), ("alone", alone))}
    for index, onset in enumerate(onsets):
        stop = onsets[index + 1] - charge.BEFORE if index + 1 < len(onsets) else onset + charge.AFTER
        length = min(stop - onset, charge.AFTER)
        piled = window_charge(train[0], train[2], onset, length, quiet["train"])
        single = window_charge(alone[0], alone[2], alone_onsets[index], length, quiet["alone"])
        errors.append(100 * (piled / single - 1))
        baselines.append(np.interp(onset - charge.BEFORE, train[0], train[2]) - quiet["train"])
    return np.array(errors), np.array(baselines)


def rest_level(time, output):
    before = time < 0.9e-6
    if before.sum() < 3:
        raise RecordError("the run has no rest samples before its first pulse")
    return float(np.mean(output[before]))


def window_charge(time, output, onset, length, baseline):
    """Integral of baseline minus output from 50 ns before the onset to length after it."""
    if time[-1] < onset + length:
        raise RecordError(f"the run ends before the window of the pulse at {onset * 1e6:.3f} us")
    grid = np.linspace(onset - charge.BEFORE, onset + length, 4001)
    value = np.trapezoid(baseline - np.interp(grid, time, output), grid)
    if value <= 0:
        raise RecordError(f"the pulse at {onset * 1e6:.3f} us has no positive charge")
    return value


def read_run(folder, name):
    data = rawfile.plot(Path(folder) / f"{name}.raw", "Transient")
    return np.real(data.scale), np.real(data["i(vfire)"]), np.real(data["v(out_lg)"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record dense linearity and pile-up on the model, and its speed against the transistors.")
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.txt"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "linearity-long"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "linearity-long.md"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not OSDI.exists():
            raise RecordError(f"{OSDI} is missing; run make {OSDI.relative_to(ROOT)} first")
        parameters = read_parameters(arguments.params)
        card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
        write_spiceinit(folder)
        results = record(folder, card)
    except (RecordError, OSError, rawfile.RawFileError, charge.ChargeError) as error:
        print(f"error: {error}")
        return 1
    write_report(Path(arguments.report), arguments.params, results)
    return 0


def record(folder, card):
    generator = np.random.default_rng(TRAIN_SEED)

    # dense amplitudes, one pulse every 2 us
    dense_peaks = DENSE_LOW * (DENSE_HIGH / DENSE_LOW) ** (np.arange(DENSE_COUNT) / (DENSE_COUNT - 1))
    dense_onsets = 1e-6 + DENSE_PERIOD * np.arange(DENSE_COUNT)
    stop = pulse_file(folder / "dense.pulses", dense_onsets, dense_peaks) + 0.1e-6
    time, wave, output, dense_seconds = run(folder, "dense", ".include dense.pulses\n", stop, card)
    dense_gains = np.array([charge.gain(time, output, wave, onset) for onset in dense_onsets])

    # pile-up train: Poisson arrivals at 1 MHz, amplitudes from the spectrum
    spacing = generator.exponential(1 / TRAIN_RATE, TRAIN_COUNT)
    spacing = np.maximum(spacing, 60e-9)
    train_onsets = 1e-6 + np.cumsum(spacing)
    train_peaks = spectrum(generator, TRAIN_COUNT)
    stop = pulse_file(folder / "train.pulses", train_onsets, train_peaks) + 0.7e-6
    train = run(folder, "train", ".include train.pulses\n", stop, card)
    alone_onsets = 1e-6 + ALONE_PERIOD * np.arange(TRAIN_COUNT)
    stop = pulse_file(folder / "alone.pulses", alone_onsets, train_peaks) + 0.7e-6
    alone = run(folder, "alone", ".include alone.pulses\n", stop, card)
    errors, baselines = pileup_errors(train, alone, train_onsets, alone_onsets)

    # speed: the same first pulses on the model and on the transistors
    speed_onsets, speed_peaks = alone_onsets[:SPEED_COUNT], train_peaks[:SPEED_COUNT]
    stop = pulse_file(folder / "speed.pulses", speed_onsets, speed_peaks) + 0.7e-6
    model_seconds = run(folder, "speed_model", ".include speed.pulses\n", stop, card)[3]
    transistor_seconds = run(folder, "speed_channel", ".include speed.pulses\nxdut VDD 0 IN VREF IBIAS OUT_HG OUT_LG sipm_fe\n",
                             stop, kit=True)[3]
    return {"dense_peaks": dense_peaks, "dense_gains": dense_gains, "train_onsets": train_onsets, "train_peaks": train_peaks,
            "errors": errors, "baselines": baselines, "spacing": spacing,
            "model_per_pulse": model_seconds / SPEED_COUNT, "transistor_per_pulse": transistor_seconds / SPEED_COUNT}


def scatter(path, x, y, xlabel, ylabel, title, symlog=False):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogx(x, y, ".", markersize=3)
    if symlog:
        axis.set_yscale("symlog", linthresh=0.1)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def write_report(path, params, results):
    figures = path.parent / "linearity-long"
    figures.mkdir(parents=True, exist_ok=True)
    gains, peaks = results["dense_gains"], results["dense_peaks"]
    upto9 = peaks <= 9e-3
    nonlin = charge.nonlinearity_pct(list(gains[upto9]))
    nonlin_all = charge.nonlinearity_pct(list(gains))
    errors = results["errors"]
    worst = int(np.argmax(np.abs(errors)))
    previous = np.concatenate([[np.inf], np.diff(results["train_onsets"])])
    isolated = previous >= ISOLATED
    ratio = results["transistor_per_pulse"] / results["model_per_pulse"]

    scatter(figures / "dense.png", peaks * 1e3, 100 * (gains / np.median(gains[upto9]) - 1),
            "peak current (mA)", "LG charge gain change (%)", "Model, 200 amplitudes")
    scatter(figures / "pileup.png", previous * 1e9, errors,
            "time since the previous pulse (ns)", "LG charge error (%)", "Model, 1000 pulses at 1 MHz", symlog=True)

    lines = [
        "# Long linearity records",
        "",
        f"Generated by `make linearity-long` (model/linearity_long.py) from the Verilog-A model with the parameters of {Path(params).name}"
        " (model/params), fitted by the model testbench at that corner. Do not edit by hand.",
        "",
        "## Dense amplitudes",
        "",
        f"{len(peaks)} pulses, log-spaced from {peaks[0] * 1e6:.0f} uA to {peaks[-1] * 1e3:.0f} mA peak, one every 2 us. "
        f"The LG charge nonlinearity of the model is {nonlin:.3f}% from 50 uA to 9 mA and {nonlin_all:.3f}% up to 12 mA, "
        f"against the specification's 1.5%.",
        "",
        "![LG charge gain against amplitude](linearity-long/dense.png)",
        "",
        "## Pile-up at 1 MHz",
        "",
        f"{len(errors)} pulses with exponential spacing at a mean rate of 1 MHz (seed {TRAIN_SEED}, at least 60 ns apart) and peak "
        "currents drawn from a fixed spectrum (a 6 mA photopeak on a Compton shelf with a low-energy tail). Each pulse's LG charge is "
        "integrated from 50 ns before it to 600 ns after it, or to 50 ns before the next pulse, and compared with the same pulse alone "
        "over the same window. A pulse that follows another closely carries the other's tail, which is the pile-up error.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| pulses within 1% of the same pulse alone | {np.mean(np.abs(errors) <= 1) * 100:.1f}% |",
        f"| median charge error | {np.median(errors):+.3f}% |",
        f"| largest charge error | {errors[worst]:+.1f}% (pulse {worst + 1}, {previous[worst] * 1e9:.0f} ns after the one before) |",
        f"| pulses {ISOLATED * 1e9:.0f} ns or more after the one before | {isolated.sum()} |",
        f"| their largest charge error | {np.max(np.abs(errors[isolated])):.3f}% |",
        f"| largest baseline shift before them | {1e3 * np.max(np.abs(results['baselines'][isolated])):.3f} mV |",
        "",
        "![LG charge error against pulse spacing](linearity-long/pileup.png)",
        "",
        "## Speed",
        "",
        f"The first {SPEED_COUNT} pulses of the train, {ALONE_PERIOD * 1e6:g} us apart, took {results['model_per_pulse'] * 1e3:.1f} ms of ngspice's analysis time per pulse on the "
        f"model and {results['transistor_per_pulse']:.2f} s per pulse on the whole channel at tt (the drawn leaves from their extraction, "
        f"the others as schematics), in the same run: the model is {ratio:.0f} times faster.",
        "",
    ]
    path.write_text("\n".join(lines))
    print(f"wrote {path}")
    for line in lines[5:]:
        if line.startswith("|") or "nonlinearity" in line:
            print(line)


if __name__ == "__main__":
    sys.exit(main())
