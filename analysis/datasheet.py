"""Datasheet of the channel from one signoff run."""

import argparse
import csv
import datetime
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if __package__ in (None, ""):
    sys.path.insert(0, str(ROOT))

from analysis import charge, rawfile, response  # noqa: E402

GENERATOR = "analysis/datasheet.py"
TYPICAL = "tt"
CHANGES = ROOT / "doc" / "datasheet_changes.md"
DRAWN_CORE = ROOT / "doc" / "drawn_core.png"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SETTING_UNITS = {"vref": "V", "vdd": "V", "temp": "C"}
PNG_BUDGET = 60e3
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by ")

# one colour a corner, in the run's order, repeated past ten
COLOURS = ["#1f77b4", "#d62728", "#ff7f0e", "#2ca02c", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f", "#bcbd22", "#17becf"]
SETTING_STYLES = ["-", "--", ":", "-."]


class DatasheetError(ValueError):
    pass


def say(text):
    print(text, flush=True)


# ---- the run's own files ----

def read_report(run):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    try:
        spec = report["checks"]["spec"]
        items = [item for item in spec["items"] if "/" not in item["name"] and item["name"] != "corners"]
        if not all(isinstance(item["status"], str) for item in items):
            raise TypeError
        notes = [str(note) for note in spec["notes"]]
        name, verdict = str(report["name"]), str(report["verdict"])
    except (KeyError, TypeError):
        raise DatasheetError(f"{path} lacks the name, verdict or spec items of a signoff report") from None
    return {"name": name, "verdict": verdict, "items": items, "notes": notes,
            "inputs": report.get("inputs", {}), "path": path}


def read_values(run):
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: the value {line[2]!r} is no number") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: the value is not finite")
        values.setdefault(line[0], []).append((line[1], value))
    return values


def read_table(run):
    path = run / "spec" / "table.md"
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    rows = [split_cells(line) for line in lines]
    if len(rows) < 2 or rows[0] != TABLE_HEADER:
        raise DatasheetError(f"{path} does not begin with the header of signoff's table")
    found = []
    for line, cells in zip(lines[2:], rows[2:]):
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        found.append(dict(zip(TABLE_HEADER, cells)))
    return found


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_config(path):
    """Rows (name to figure) and corners of a configuration, with its includes."""
    try:
        settings = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is no TOML: {error}") from None
    figures, corners = {}, {}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = read_config(ROOT / name)
        figures.update(more["figures"])
        corners.update(more["corners"])
    for entry in settings.get("spec", []):
        figures[entry["name"]] = entry.get("figure", "")
    for entry in settings.get("corner", []):
        corners[entry["name"]] = entry
    return {"figures": figures, "corners": corners}


# ---- rows ----

def name_rows(report, values, table):
    """Give each line of spec/table.md its row name.

    The table names no row, but it lists the rows in the configuration's
    order, as do the report's items (binding rows) and its notes (stretch
    rows), so each line takes the next name of its kind.
    """
    binding = [item["name"] for item in report["items"]]
    stretch = [match.group(1) for note in report["notes"] if (match := re.match(r"stretch row (\S+), ", note))]
    measured = list(values)
    rows = []
    for line in table:
        is_stretch = line["Status"].endswith("(stretch)")
        names = stretch if is_stretch else binding
        if not names:
            raise DatasheetError(f"spec/table.md has more rows than the report names: {line['Row']!r}")
        name = names.pop(0)
        if line["Worst"]:
            if not measured or measured[0] != name:
                raise DatasheetError(f"spec/table.md and spec/values.csv disagree at row {name}")
            measured.pop(0)
            check_spread(name, line, values[name])
        elif name in values:
            raise DatasheetError(f"row {name} has values but spec/table.md shows none")
        item = next((item for item in report["items"] if item["name"] == name), None)
        rows.append({"name": name, "about": line["Row"], "limit": line["Limit"], "unit": line["Unit"],
                     "worst": line["Worst"], "where": line["Where"], "status": line["Status"],
                     "stretch": is_stretch, "item": item, "values": values.get(name, [])})
    if binding or stretch or measured:
        raise DatasheetError(f"the report names rows that spec/table.md lacks: {', '.join(binding + stretch + measured)}")
    return rows


def check_spread(name, line, values):
    numbers = [value for _, value in values]
    if (line["Least"], line["Greatest"]) != (f"{min(numbers):.5g}", f"{max(numbers):.5g}"):
        raise DatasheetError(f"row {name}: spec/table.md gives {line['Least']} to {line['Greatest']}, "
                             f"spec/values.csv {min(numbers):.5g} to {max(numbers):.5g}")


def split_where(where):
    """(corner, settings, sample, statistic) of a value's place, such as 'tt vref=0.3' or 'tt sample 3'."""
    match = re.match(r"([^\s,]+)(.*)$", where.strip())
    if not match:
        raise DatasheetError(f"unreadable place of a value: {where!r}")
    corner, rest = match.groups()
    statistic = rest.split(",", 1)[1].strip() if "," in rest else ""
    rest = rest.split(",", 1)[0]
    settings = tuple(re.findall(r"(\w+)=(\S+)", rest))
    sample = re.search(r"\bsample (\d+)", rest)
    return corner, settings, int(sample.group(1)) if sample else None, statistic


def run_corners(values):
    corners = []
    for places in values.values():
        for where, _ in places:
            corner = split_where(where)[0]
            if corner not in corners:
                corners.append(corner)
    return corners


def setting_text(settings):
    return ", ".join(f"{name.upper()} {value}" + (f" {SETTING_UNITS[name.lower()]}" if name.lower() in SETTING_UNITS else "")
                     for name, value in settings)


def formatted(value):
    return f"{value:.4g}"


def value_lines(row, run_corners):
    """(conditions, min, typ, max) for each setting of a row."""
    groups = {}
    for where, value in row["values"]:
        corner, settings, sample, statistic = split_where(where)
        groups.setdefault((settings, statistic), []).append((corner, sample, value))
    lines = []
    for (settings, statistic), found in groups.items():
        words = [setting_text(settings)] if settings else []
        corners = list(dict.fromkeys(corner for corner, _, _ in found))
        numbers = [value for _, _, value in found]
        typical = [value for corner, _, value in found if corner == TYPICAL]
        if statistic:
            words.append(f"{statistic} at {', '.join(corners)}")
            if corners == [TYPICAL]:
                lines.append((", ".join(words), "", formatted(numbers[0]), ""))
            else:
                lines.append((", ".join(words), formatted(min(numbers)), "", formatted(max(numbers))))
        elif any(sample is not None for _, sample, _ in found):
            words.append(f"{len(found)} mismatch samples at {', '.join(corners)}")
            mean = formatted(float(np.mean(typical))) if corners == [TYPICAL] else ""
            lines.append((", ".join(words) + (", typ is their mean" if mean else ""), formatted(min(numbers)), mean, formatted(max(numbers))))
        elif len(found) == 1 and corners == [TYPICAL]:
            lines.append((", ".join(words + [f"{TYPICAL} only"]), "", formatted(numbers[0]), ""))
        else:
            if set(corners) != set(run_corners):
                words.append(f"at {', '.join(corners)} only")
            typ = formatted(typical[0]) if len(typical) == 1 else ""
            lines.append((", ".join(words), formatted(min(numbers)), typ, formatted(max(numbers))))
    return lines or [("", "", "", "")]


def row_status(row):
    status = row["status"]
    if row["stretch"]:
        word = "met" if status.startswith("met") else "unmet" if status.startswith("missed") else "not measured"
        return f"stretch, {word}"
    item = row["item"]
    if item and item.get("pending"):
        return "open"
    if not row["values"]:
        return "not measured"
    if item and item["status"] == "fail":
        return "unmet"
    return "met" if status.startswith("met") else "unmet" if status.startswith("missed") else "measured"


def row_notes(rows):
    """A plain sentence for every row that is unmet, open or not measured."""
    notes = []
    for row in rows:
        status = row_status(row)
        if status in ("met", "stretch, met", "measured"):
            continue
        if row["values"]:
            found = f"its worst value is {row['worst']} {row['unit']}".rstrip() + f" at {row['where']}, against a limit of {row['limit']}"
        else:
            found = "it has no value"
        item = row["item"] or {}
        kind = " (a stretch row, which gates nothing)" if row["stretch"] else ""
        sentence = f"`{row['name']}` is {status.replace('stretch, ', '')}{kind}. {found[0].upper()}{found[1:]}."
        if item.get("text") and not row["values"]:
            sentence += f" Signoff reports that {item['text'].rstrip('.')}."
        if item.get("pending"):
            sentence += f" Its entry in signoff/pending reads \"{item['pending'].rstrip('.')}\"."
        notes.append(sentence)
    return notes


# ---- views ----

def extracted_cells(folder):
    path = folder / "cells.spice"
    return EXTRACTED.findall(path.read_text()) if path.exists() else None


def folder_view(folders):
    """'extracted core' when every run took drawn leaves from their extraction."""
    found = [cells for folder in folders if (cells := extracted_cells(folder)) is not None]
    if not found:
        return "not run"
    if all(found):
        return "extracted core"
    return "schematic" if not any(found) else "partly extracted"


def bench_view(run, bench):
    if bench == "model":
        return "model"
    return folder_view(sorted((run / "spec" / bench).glob("*")))


def row_view(run, row, figures):
    figure = figures.get(row["name"])
    if figure is None:
        raise DatasheetError(f"row {row['name']} of the run is not in the configuration, which has changed since the run")
    return bench_view(run, figure.split(".", 1)[0])


def core_cells(run):
    """The leaves that the run took from their extraction."""
    drawn = []
    for path in sorted((run / "spec").glob("*/*/cells.spice")):
        drawn += [name for name in EXTRACTED.findall(path.read_text()) if name not in drawn]
    return drawn


def schematic_cells(report):
    for note in report["notes"]:
        match = re.match(r"(.*): simulated from the SPICE netlist, with no layout extracted", note)
        if match:
            return [name.strip() for name in match.group(1).split(",")]
    return []


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1] if names else "none"


# ---- curves ----

def corner_folders(run, bench, corner):
    """[(setting, folder)]: the corner's plain run, or else every setting of it."""
    base = run / "spec" / bench
    if (base / corner).is_dir():
        return [("", base / corner)]
    found = sorted(base.glob(f"{corner}_*_*"), key=lambda path: path.name)
    settings = []
    for folder in found:
        match = re.fullmatch(rf"{re.escape(corner)}_([a-z]\w*?)_([-\d.]+)", folder.name)
        if match:
            settings.append((setting_text([match.groups()]), folder))
    if not settings:
        raise DatasheetError(f"the run has no {bench} run at {corner} (no {base / corner})")
    return settings


def raw_plot(folder, name, kind):
    path = folder / name
    if not path.exists():
        raise DatasheetError(f"{path} is missing, so its curve can't be drawn")
    return rawfile.plot(path, kind)


def pulse_onsets(time, current):
    """Start of every pulse of a sensor current that rests at zero between pulses."""
    peak = float(np.max(current))
    if peak <= 0:
        raise DatasheetError("the sensor current holds no pulse")
    above = current > 1e-3 * peak
    onsets = []
    for start in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        index = start - 1
        while index > 0 and current[index] > 1e-6 * peak:
            index -= 1
        onsets.append(float(time[index]))
    if len(onsets) < 2:
        raise DatasheetError(f"the sensor current holds {len(onsets)} pulse, not a pulse set")
    return onsets


def pulse_gains(data, output="v(out_lg)"):
    """(peak current, charge gain) of each pulse of a transient plot."""
    time, current, voltage = np.real(data.scale), np.real(data["i(vfire)"]), np.real(data[output])
    peaks, gains = [], []
    for onset in pulse_onsets(time, current):
        peaks.append(float(np.max(current[(time >= onset) & (time <= onset + charge.BEFORE)])))
        gains.append(charge.gain(time, voltage, current, onset))
    return np.array(peaks), np.array(gains)


def new_figure(rows=1, height=3.4):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    pyplot.close(figure)

    # Reduce to a palette of 128 colours, which keeps each curve under the
    # budget with no visible loss on line art.
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    say(f"wrote {path} ({size / 1e3:.0f} kB)" + (", over the 60 kB budget" if size > PNG_BUDGET else ""))
    return path


def lg_linearity(run, corners, folder):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for _, where in corner_folders(run, "lin", corner):
            peaks, gains = pulse_gains(raw_plot(where, "lin.raw", "Transient"))
            middle = (gains.max() + gains.min()) / 2
            axis.semilogx(peaks * 1e3, 100 * (gains / middle - 1), "o-", color=colour, markersize=3,
                          label=f"{corner}, {middle:.1f} Ohm")
    axis.set_xlabel("peak sensor current (mA)")
    axis.set_ylabel("LG charge gain from its mid-range (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    return save(figure, folder, "lg_linearity.png")


def model_runs(run, corners):
    base = run / "spec" / "model"
    return [corner for corner in corners if (base / corner / "model.raw").exists() or (base / corner / "channel.raw").exists()]


def model_against_transistors(run, corners, folder):
    figure, (gain_axis, error_axis) = new_figure(2, 5.0)
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        where = run / "spec" / "model" / corner
        model_peaks, model = pulse_gains(raw_plot(where, "model.raw", "Transient"))
        peaks, transistors = pulse_gains(raw_plot(where, "channel.raw", "Transient"))
        if model.size != transistors.size:
            raise DatasheetError(f"{where}: the model ran {model.size} pulses, the transistors {transistors.size}")
        gain_axis.semilogx(peaks * 1e3, transistors, "o-", color=colour, markersize=3, label=f"{corner}, transistors")
        gain_axis.semilogx(model_peaks * 1e3, model, "x--", color=colour, markersize=4, label=f"{corner}, model")
        error_axis.semilogx(peaks * 1e3, 100 * (model / transistors - 1), "o-", color=colour, markersize=3, label=corner)
    gain_axis.set_ylabel("LG charge gain (Ohm)")
    error_axis.set_ylabel("model error (%)")
    error_axis.set_xlabel("peak sensor current (mA)")
    for axis in (gain_axis, error_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=7, ncol=2)
    return save(figure, folder, "model_lg.png")


def hg_response(run, corners, folder):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for _, where in corner_folders(run, "bw", corner):
            data = raw_plot(where, "bw.raw", "AC")
            freq, magnitude = np.real(data.scale), np.abs(data["v(out_hg)"])
            reference = float(np.interp(6.0, np.log10(freq), magnitude))
            bandwidth = response.bandwidth_3db(freq, magnitude)
            axis.semilogx(freq, 20 * np.log10(magnitude / reference), color=colour,
                          label=f"{corner}, {reference / 1e3:.3g} kOhm, {bandwidth / 1e6:.0f} MHz")
    axis.axhline(-3, color="black", linewidth=0.6, linestyle=":")
    axis.set_ylim(-20, 6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT_HG over sensor current,\nfrom its 1 MHz value (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    return save(figure, folder, "hg_response.png")


def input_impedance(run, corners, folder):
    figure, (axis,) = new_figure()
    styles = {}
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for setting, where in corner_folders(run, "zin", corner):
            style = styles.setdefault(setting, SETTING_STYLES[len(styles) % len(SETTING_STYLES)])
            data = raw_plot(where, "zin.raw", "AC")
            impedance = np.abs(data["v(in)"] / data["i(vsense)"])
            first = setting == next(iter(styles))
            axis.semilogx(np.real(data.scale), impedance, style, color=colour, linewidth=1, label=corner if first else None)
    for setting, style in styles.items():
        if setting:
            axis.plot([], [], style, color="black", linewidth=1, label=setting)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zin| (Ohm)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    return save(figure, folder, "zin.png"), [setting for setting in styles if setting]


def noise_density(run, corners, folder):
    figure, (axis,) = new_figure()
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for _, where in corner_folders(run, "noise", corner):
            spectrum = raw_plot(where, "noise.raw", "Noise Spectral")
            transfer = raw_plot(where, "noise_ac.raw", "AC")
            freq = np.real(spectrum.scale)
            gain_freq = np.real(transfer.scale)
            if freq[0] < gain_freq[0] or freq[-1] > gain_freq[-1]:
                raise DatasheetError(f"{where}: the AC run does not cover the noise run's frequencies")
            gain = np.interp(np.log10(freq), np.log10(gain_freq), np.abs(transfer["v(out_hg)"]))
            density = np.real(spectrum["onoise_spectrum"]) / gain
            axis.loglog(freq, density * 1e12, color=colour, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    return save(figure, folder, "noise.png")


def startup(run, corners, folder):
    figure, (supply_axis, input_axis) = new_figure(2, 4.6)
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for _, where in corner_folders(run, "startup", corner):
            data = raw_plot(where, "startup.raw", "Transient")
            time = np.real(data.scale) * 1e6
            supply_axis.plot(time, np.real(data["v(vdd)"]), color=colour, linewidth=1, label=corner)
            input_axis.plot(time, np.real(data["v(in)"]), color=colour, linewidth=1)
    supply_axis.set_ylabel("VDD (V)")
    input_axis.set_ylabel("IN (V)")
    input_axis.set_xlabel("time (us)")
    for axis in (supply_axis, input_axis):
        axis.grid(True, alpha=0.3)
    supply_axis.legend(fontsize=7, ncol=3, loc="lower right")
    return save(figure, folder, "startup.png")


# ---- provenance ----

def git(*arguments):
    try:
        done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {getattr(error, 'stderr', '') or error}") from None
    return done.stdout.strip()


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def changed_inputs(report):
    changed = []
    for name, digest in report["inputs"].items():
        path = ROOT / name
        found = hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None
        if found != digest:
            changed.append(os.path.normpath(name))
    return changed


def provenance(report, config, output):
    finished = datetime.datetime.fromtimestamp(report["path"].stat().st_mtime, datetime.timezone.utc)
    commit = git("rev-parse", "--short", "HEAD")

    # Leave the datasheet's own files out, so that a first datasheet on a
    # clean tree does not call the tree changed.
    own = [output, output.parent / output.stem]
    excluded = [f":(exclude){path.resolve().relative_to(ROOT)}" for path in own if path.resolve().is_relative_to(ROOT)]
    tree = "clean tree" if not git("status", "--porcelain", "--", ".", *excluded) else "tree with uncommitted changes"
    return (f"From `signoff run {shown(config)}`, finished {finished:%Y-%m-%d %H:%M} UTC with the verdict SIGNOFF {report['verdict']}, "
            f"at commit {commit} on a {tree}.")


# ---- the document ----

DESCRIPTION = """\
## Description

The channel reads one SiPM array at its cathode and turns the sensor current into two voltage pulses. The high-gain (HG) output serves timing and small signals, and the low-gain (LG) output keeps its charge linear up to a 9 mA peak pulse. The channel is drawn as IP in IHP SG13G2 for an industrial scintillation gamma spectrometer, and it runs from one supply and one bias current.

The sensor current leaves IN through the emitters of an npn13G2 common-base stage. A current-feedback amplifier drives the common bases so that the input impedance stays low, and a slow loop holds IN at VREF. The common-base devices are split 80 to 8, so 10/11 of the current goes to the HG branch and 1/11 to the LG branch. Each branch passes sg13_hv NMOS cascodes and an sg13_hv PMOS cascode mirror into a shunt-feedback transimpedance amplifier (TIA). A clamp on the HG mirror input takes over the HG current above about 1.3 mA of input, so the HG devices keep their share and the split stays exact after the HG mirror saturates. Both outputs are negative-going pulses from a baseline near 2.2 V. The TIAs are compensated for 2 pF on each output, and a lighter or heavier load lowers their phase margin.

## Features

- Current-mode input for one SiPM array, read at its cathode, with a low input impedance from DC to 50 MHz
- Two outputs from one current split, HG with 10/11 of the current for timing and LG with 1/11 for charge up to a 9 mA peak pulse
- Saturation clamp on the HG mirror with its level referred to VDD, so the split holds while the HG output saturates
- Input node set by VREF anywhere from 0.3 to 0.8 V
- One 3.0 to 3.6 V supply and one 20 uA bias current, with no trim and no control bits
- Input stage and both mirrors drawn, checked and simulated after extraction, with kit devices only

## Block diagram

```
  VDD --+-----------------------------+------------------------------
        |                             |
  fe_mirror_hg + clamp            fe_mirror_lg
    ^ CHG      | THG                ^ CLG      | TLG
    |          v                    |          v
    |     fe_tia_hg + fe_tia_fb     |     fe_tia_lg + fe_tia_fb
    |          |                    |          |
    |          +--> OUT_HG          |          +--> OUT_LG
    |                               |
  fe_cb: 10 HG cascodes           1 LG cascode          gates on VCAS
         80 HG npn13G2            8 LG npn13G2          bases on BASE
    |                               |
    +-------- emitters on IN -------+
                    |
          IN <-- pad <-- SiPM cathode

  fe_cfa:  senses IN at a PMOS gate and drives BASE
  fe_lf:   compares VREF with IN and sets fe_cfa through CTRL
  fe_bias: IBIAS to NB and PB, VCAS servoed on IN, VCLAMP referred to VDD,
           most of the HG standing current into CHG
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| IN | analog input | SiPM cathode. The signal current flows out of the pin, 50 uA to 9 mA peak, and the pin sits at VREF. |
| VREF | analog input | input-node setting, 0.3 to 0.8 V. It drives MOS gates only. |
| IBIAS | current input | 20 uA pushed into the pin, the only reference of the channel |
| OUT_HG | analog output | HG pulse, negative-going from a baseline of 2.0 to 2.4 V (row rest_hg) with up to 1.5 V of swing |
| OUT_LG | analog output | LG pulse, likewise |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage, VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 85 | C |
| Input-node setting, VREF | 0.3 | 0.55 | 0.8 | V |
| Bias current into IBIAS | | 20 | | uA |
| Load on each output, the load that the TIAs are compensated for | 2 | 2 | 2 | pF |
| Peak sensor current | 0.05 | | 9 | mA |

Every figure of this datasheet is taken with the testbench SiPM on IN. It has 40 pF of array capacitance, and each fired cell adds a quench resistance Rq of 200 kOhm with Cq+Cd of 90 fF. Its pulses rise in 1 ns and decay in 36 ns, and its bias return is an AC ground through 2 Ohm. A further 2 pF of pad and protection capacitance sits on IN.
"""


def corner_table(corners, config):
    lines = ["| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors, HBTs |", "|---|---|---|---|---|"]
    for corner in corners:
        entry = config["corners"].get(corner)
        if entry is None:
            raise DatasheetError(f"the run's corner {corner} is not in the configuration")
        passives = ", ".join(str(entry.get(part, "typical")) for part in ("res", "cap", "hbt"))
        passives = "typical" if passives == "typical, typical, typical" else passives
        lines.append(f"| {corner} | {entry.get('process', '')} | {entry.get('vdd', '')} | {entry.get('temp', '')} | {passives} |")
    return lines


def results_table(run, rows, figures, corners):
    lines = ["| Row | Description | Conditions | Limit | Min | Typ | Max | Unit | From | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        view = row_view(run, row, figures)
        for index, (conditions, low, typical, high) in enumerate(value_lines(row, corners)):
            first = index == 0
            cells = [f"`{row['name']}`" if first else "", row["about"] if first else "", conditions,
                     row["limit"] if first else "", low, typical, high, row["unit"], view if first else "",
                     row_status(row) if first else ""]
            lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return lines


def changes_section():
    try:
        text = CHANGES.read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {CHANGES}: {error.strerror}") from None
    return [("#" + line) if line.startswith("#") else line for line in text.rstrip().splitlines()]


def write_datasheet(run, config_path, output):
    say(f"reading the run in {run}")
    report = read_report(run)
    values = read_values(run)
    rows = name_rows(report, values, read_table(run))
    config = read_config(config_path)
    corners = run_corners(values)
    if TYPICAL not in corners:
        raise DatasheetError(f"the run has no value at {TYPICAL}")
    say(f"{len(rows)} rows over the corners {', '.join(corners)}")
    heading = provenance(report, config_path, output)
    drawn, schematic = core_cells(run), schematic_cells(report)
    changed = changed_inputs(report)

    # draw the curves
    images = output.parent / output.stem
    run_name = f"{report['name']} run"
    figures = []
    path = lg_linearity(run, corners, images)
    figures.append((path, f"LG charge gain against the peak sensor current, each corner's gain from its mid-range value "
                          f"(named in the legend), on the lin pulses. From the {run_name}, {bench_view(run, 'lin')} view."))
    modelled = model_runs(run, corners)
    if modelled:
        path = model_against_transistors(run, modelled, images)
        transistors = folder_view([run / "spec" / "model" / corner for corner in modelled])
        figures.append((path, f"LG charge gain of the Verilog-A model against the transistors ({transistors}) on the "
                              f"model testbench's pulses at {listed(modelled)}. From the {run_name}, model view."))
    else:
        stale = images / "model_lg.png"
        if stale.exists():
            stale.unlink()
        say("the model testbench has not run, so its curve is left out")
    path = hg_response(run, corners, images)
    figures.append((path, f"HG frequency response, OUT_HG over the sensor current from its 1 MHz value, with that value and the "
                          f"-3 dB bandwidth in the legend. From the {run_name}, {bench_view(run, 'bw')} view."))
    path, settings = input_impedance(run, corners, images)
    figures.append((path, f"|Zin| against frequency with the sensor attached" + (f", at {listed(settings)}" if settings else "")
                          + f". From the {run_name}, {bench_view(run, 'zin')} view."))
    path = noise_density(run, corners, images)
    figures.append((path, f"Input-referred noise density, the output noise density of OUT_HG divided by the HG transimpedance "
                          f"at each frequency. From the {run_name}, {bench_view(run, 'noise')} view."))
    path = startup(run, corners, images)
    figures.append((path, f"Start-up, VDD and IN while the supply ramps up from zero. From the {run_name}, {bench_view(run, 'startup')} view."))

    # write the text
    lines = ["# Dual-gain SiPM input channel: datasheet", "", heading, "",
             f"This file is generated by {GENERATOR} from the run folder {shown(run)} and must not be edited by hand.", ""]
    lines += DESCRIPTION.splitlines()
    lines += ["", "## Results", ""]
    lines += [f"The {run_name} covers the corners below. A blank Conditions cell means every one of them.", ""]
    lines += corner_table(corners, config)
    lines += ["", f"Rows marked extracted core were simulated on the whole channel with {listed(drawn)} taken from their "
                  f"extraction and {listed(schematic)} from their schematics. Rows marked model come from the Verilog-A "
                  f"model testbench. Min and Max are the least and greatest values over the corners, Typ the value at "
                  f"{TYPICAL}. Stretch rows are printed and gate nothing. Note that signoff's own table (spec/table.md) "
                  f"calls every simulated row \"on the schematic\", because some leaves are simulated as schematics.", ""]
    if changed:
        lines += [f"These inputs of the run have changed in the working tree since the run: {', '.join(changed)}.", ""]
    else:
        lines += ["Every input of the run matches the working tree.", ""]
    lines += results_table(run, rows, config["figures"], corners)
    notes = row_notes(rows)
    if notes:
        lines += ["", "Rows that are not met:", ""] + [f"- {note}" for note in notes]
    lines += ["", "## Curves", ""]
    if not modelled:
        lines += ["The model testbench is not part of this run, so the curve of the model against the transistors is not there.", ""]
    for index, (path, caption) in enumerate(figures, start=1):
        link = os.path.relpath(path, output.parent)
        lines += [f"![Figure {index}]({link})", "", f"*Figure {index}. {caption}*", ""]
    if not DRAWN_CORE.exists():
        raise DatasheetError(f"{DRAWN_CORE} is missing; make picture draws it")
    lines += [f"![Drawn core]({os.path.relpath(DRAWN_CORE, output.parent)})", "",
              f"*Figure {len(figures) + 1}. The drawn core ({listed(drawn) if drawn else 'the drawn leaves'}), layout view, "
              f"as make picture renders it from the leaves' GDS. It is not redrawn for this run.*", ""]
    lines += changes_section()
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the folder of one signoff run.")
    parser.add_argument("run", type=Path, help="folder of a signoff run, such as build/signoff/frontend")
    parser.add_argument("--config", type=Path, help="configuration of the run (default: signoff/NAME.toml, NAME from its report)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md",
                        help="the datasheet; its PNGs go to the folder of the same name")
    arguments = parser.parse_args(argv)
    try:
        config = arguments.config or ROOT / "signoff" / f"{read_report(arguments.run)['name']}.toml"
        write_datasheet(arguments.run, config, arguments.output)
    except (DatasheetError, rawfile.RawFileError, charge.ChargeError, response.ResponseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
