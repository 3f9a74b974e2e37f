"""Figures of the channel's testbenches, from the raw files that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import charge, rawfile, response

# clamp current under which a pulse counts as unclamped
CLAMP_MIN_UA = 10.0
# settling band of the input node after power-up
SETTLE_BAND_V = 0.020
# time after the largest pulse's onset at which OUT_HG's return is read
RECOVERY_S = 400e-9


class FigureError(ValueError):
    pass


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  ({unit})" if unit else ""))


def onsets(first, period, count):
    return [first + index * period for index in range(count)]


def transient(folder, name):
    return rawfile.plot(Path(folder, name), "Transient")


def lin(folder, first, period, count, **_):
    data = transient(folder, "lin.raw")
    time, current, output = data.scale, data["i(vfire)"], data["v(out_lg)"]
    gains = []
    for index, onset in enumerate(onsets(first, period, count)):
        gains.append(charge.gain(time, output, current, onset))
        peak = np.max(current[(time >= onset) & (time <= onset + 50e-9)])
        print(f"pulse {index + 1:2d}  peak {peak * 1e3:7.4f} mA  low-gain charge gain {gains[-1]:.4f} Ohm")
    report("lg_nonlin_pct", charge.nonlinearity_pct(gains), "%")


def clamp_peak(time, clamp, onset):
    window = (time >= onset - charge.BEFORE) & (time <= onset + charge.AFTER)
    return float(np.max(clamp[window]))


def shift(folder, first, period, count, **_):
    data = transient(folder, "shift.raw")
    time, current = data.scale, data["i(vfire)"]
    clamp = data["i(clamp)"]
    starts = onsets(first, period, count)
    low = [charge.gain(time, data["v(out_lg)"], current, onset) for onset in starts]
    reference_high = charge.gain(time, data["v(out_hg)"], current, starts[0])
    peaks = [clamp_peak(time, clamp, onset) * 1e6 for onset in starts]
    for index, onset in enumerate(starts):
        print(f"pulse {index + 1}  low-gain charge gain {low[index]:.4f} Ohm  clamp peak {peaks[index]:.1f} uA")
    report("lg_rt_ohm", low[0], "Ohm")
    report("division_ratio", reference_high / low[0])
    clamped = peaks[1:]
    report("clamp_peak_ua", min(clamped), "uA")
    if min(clamped) < CLAMP_MIN_UA:
        print(f"no lg_shift_pct: a clamped pulse carried under {CLAMP_MIN_UA:g} uA of clamp current, so the clamp was not tested")
    else:
        report("lg_shift_pct", charge.shift_pct(low[0], low[1:]), "%")
    vce = collector_swing(data)
    report("vce_min_v", vce.min(), "V")
    report("vce_max_v", vce.max(), "V")

    # rest levels before the first pulse, and OUT_HG's return after the last
    for name, output in (("rest_hg_v", data["v(out_hg)"]), ("rest_lg_v", data["v(out_lg)"])):
        report(name, charge.baseline(time, output, starts[0] - charge.BEFORE), "V")
    report("hg_recovery_mv", 1e3 * recovery(time, data["v(out_hg)"], starts[-1]), "mV")


def recovery(time, output, onset):
    """Output RECOVERY_S after a pulse's onset, less its rest level before the pulse."""
    if onset + RECOVERY_S > time[-1]:
        raise FigureError(f"the run ends at {time[-1]:.4g} s, before {RECOVERY_S:g} s after the pulse at {onset:.4g} s")
    rest = charge.baseline(time, output, onset - charge.BEFORE)
    return float(np.interp(onset + RECOVERY_S, time, output)) - rest


def collector_swing(data):
    emitter = data["v(in)"]
    return np.concatenate([data["v(colhg)"] - emitter, data["v(collg)"] - emitter])


def ac(folder, name):
    return rawfile.plot(Path(folder, name), "AC")


def zin(folder, **_):
    data = ac(folder, "zin.raw")
    impedance = data["v(in)"] / data["i(vsense)"]
    value, where = response.largest_magnitude(data.scale, impedance)
    print(f"largest |Zin| at {where / 1e6:.4g} MHz")
    report("zin_max_ohm", value, "Ohm")


def bw(folder, **_):
    data = ac(folder, "bw.raw")
    report("hg_bw_mhz", response.bandwidth_3db(data.scale, data["v(out_hg)"]) / 1e6, "MHz")


def loop_margin(folder, loop):
    """Phase margin of one probe, from the runs loop_v.raw (series source) and loop_i.raw (current source)."""
    voltage_run, current_run = ac(folder, f"{loop}_v.raw"), ac(folder, f"{loop}_i.raw")
    if not np.array_equal(voltage_run.scale, current_run.scale):
        raise FigureError(f"the two runs of probe {loop} have different frequencies")
    gain = response.tian_loop_gain(voltage_run["v(r)"], voltage_run["i(probe)"], current_run["v(r)"], current_run["i(probe)"])
    margin, crossing = response.phase_margin(voltage_run.scale, gain)
    print(f"loop {loop}: low-frequency gain {abs(gain[0]):.4g}, crossover {crossing / 1e6:.4g} MHz")
    return margin


def loops(folder, **_):
    for loop in ("cf", "lf", "tia_hg", "tia_lg", "vcas", "cf_cable", "cf_peak", "tia_lg_peak"):
        report(f"pm_{loop}_deg", loop_margin(folder, loop), "deg")


def noise(folder, **_):
    spectrum = rawfile.plot(Path(folder, "noise.raw"), "Noise Spectral")
    transfer = ac(folder, "noise_ac.raw")
    gain = np.interp(6.0, np.log10(transfer.scale), np.abs(transfer["v(out_hg)"]))
    output = response.integrated_rms(spectrum.scale, spectrum["onoise_spectrum"])
    print(f"output noise {output * 1e3:.4g} mV rms over {spectrum.scale[0]:.3g} to {spectrum.scale[-1]:.3g} Hz, transimpedance {gain:.4g} Ohm at 1 MHz")
    report("in_rms_ua", output / gain * 1e6, "uA")


def startup(folder, **_):
    data = transient(folder, "startup.raw")
    time, supply, node, vref = data.scale, data["v(vdd)"], data["v(in)"], data["v(vrefs)"][-1]
    final = supply[-1]
    reached = np.flatnonzero(supply >= 0.9 * final)
    if reached.size == 0:
        raise FigureError("the supply never reaches 90% of its final value")
    error = np.abs(node - vref)
    outside = np.flatnonzero(error > SETTLE_BAND_V)
    if outside.size and outside[-1] == time.size - 1:
        raise FigureError(f"the input node is still {error[-1] * 1e3:.1f} mV from VREF at the end of the run")
    settled = time[outside[-1] + 1] if outside.size else time[0]
    report("in_err_mv", error[-1] * 1e3, "mV")
    report("settle_us", max(settled - time[reached[0]], 0.0) * 1e6, "us")
    report("vce_max_v", collector_swing(data).max(), "V")


def cable(folder, first, **_):
    data = transient(folder, "cable.raw")
    time, output = data.scale, data["v(out_hg)"]
    before = (time >= first - charge.BASELINE) & (time < first)
    after = time >= first
    if not before.any() or time[-1] < first + 300e-9:
        raise FigureError("the run does not cover the baseline and 300 ns of the step")
    baseline = output[before].mean()
    final = baseline - output[time >= time[-1] - 50e-9].mean()
    if final <= 0:
        raise FigureError(f"the step moved the output by {final:.4g} V, not downward")
    overshoot = (baseline - output[after]).max() - final
    report("overshoot_pct", 100 * max(overshoot, 0.0) / final, "%")


def dc(folder, name):
    return rawfile.plot(Path(folder, name), "DC")


def mirror(folder, start, **_):
    """Signal ratio of a mirror over a DC sweep of its input signal, from the quiescent point up."""
    data = dc(folder, "mirror.raw")
    signal, output = np.real(data.scale), np.real(data["i(vtia)"])
    if signal.size < 3 or signal[0] != 0 or np.any(np.diff(signal) <= 0):
        raise FigureError("the sweep must rise from zero signal")
    if not signal[-1] > start > 0:
        raise FigureError(f"the sweep ends at {signal[-1]:g} A, not above the start of the range, {start:g} A")
    ratio = (output[1:] - output[0]) / signal[1:]
    if np.any(ratio <= 0):
        raise FigureError("the mirror output moves against its input")
    inside = signal[1:] >= start
    reference = np.interp(start, signal[1:], ratio)
    change = np.abs(ratio[inside] / reference - 1)
    print(f"signal ratio {ratio[inside][0]:.5f} at {signal[1:][inside][0] * 1e6:.4g} uA, {ratio[-1]:.5f} at {signal[-1] * 1e6:.4g} uA")
    report("ratio", ratio[-1])
    report("ratio_change_pct", 100 * change.max(), "%")


def split(folder, **_):
    """LG share of the collector currents at 100 MHz against its low-frequency value."""
    data = ac(folder, "split.raw")
    freq, high, low = np.real(data.scale), data["i(ihg)"], data["i(ilg)"]
    if not (freq[0] <= 1e3 and freq[-1] >= 100e6):
        raise FigureError("the sweep must reach from 1 kHz or less to 100 MHz")
    share = low / (low + high)
    reference = share[0]
    if not 0 < np.real(reference) < 1:
        raise FigureError(f"the low-frequency LG share is {np.real(reference):.4g}, not between 0 and 1")
    at = np.interp(np.log10(100e6), np.log10(freq), np.abs(share))
    print(f"LG share {abs(reference):.5f} at {freq[0]:.3g} Hz, {at:.5f} at 100 MHz")
    report("lg_share", abs(reference))
    report("share_change_pct", 100 * abs(at / abs(reference) - 1), "%")


BENCHES = {"lin": lin, "shift": shift, "zin": zin, "bw": bw, "loops": loops, "noise": noise, "startup": startup, "cable": cable,
           "mirror": mirror, "split": split}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one testbench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--first", type=float, default=2e-6, help="onset of the first pulse or step, s")
    parser.add_argument("--period", type=float, default=2e-6, help="spacing of the pulses, s")
    parser.add_argument("--count", type=int, default=1)
    parser.add_argument("--start", type=float, default=50e-6, help="signal where a mirror's range begins, A")
    arguments = parser.parse_args(argv)
    print(f"reading the {arguments.bench} run in {arguments.folder}")
    try:
        BENCHES[arguments.bench](**vars(arguments))
    except (rawfile.RawFileError, charge.ChargeError, response.ResponseError, FigureError) as error:
        print(f"error: {arguments.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
