"""Datasheet from a small fake signoff run."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rawwriter
from analysis import datasheet

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("tt", 3.3, 27), "slow": ("ss", 3.0, 85), "fast": ("ff", 3.6, -40)}

# gain row: tt, slow and fast give typ, min and max
GAINS = {"tt": 2.0, "slow": 1.0, "fast": 3.0}
# impedance row at two VREF settings
IMPEDANCES = {("tt", "0.3"): 12.0, ("slow", "0.3"): 16.0, ("fast", "0.3"): 9.0,
              ("tt", "0.8"): 11.0, ("slow", "0.8"): 15.0, ("fast", "0.8"): 8.5}

CONFIG = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain_spread"
figure = "lin.lg_nonlin_pct"
max = 4

[[spec]]
name = "impedance"
figure = "zin.zin_max_ohm"
max = 20

[[spec]]
name = "bandwidth_stretch"
figure = "bw.hg_bw_mhz"
min = 150
stretch = true

[[spec]]
name = "model_error"
figure = "model.lg_err_pct"
max = 2
"""


def pulses(time, onsets, peak=1e-3):
    current = np.zeros_like(time)
    for onset in onsets:
        shifted = np.clip(time - onset, 0, None)
        current += peak / 0.87761 * (np.exp(-shifted / 36e-9) - np.exp(-shifted / 1e-9))
    return current


def write_raws(run, corner, folder_names, with_model=False):
    time = np.arange(0, 4e-6, 1e-9)
    current = pulses(time, [1e-6, 3e-6])
    freq = np.logspace(4, 9, 101)
    for bench, name in (("lin", corner), ("bw", corner), ("noise", corner), ("startup", corner)):
        (run / "spec" / bench / name).mkdir(parents=True, exist_ok=True)
    for name in folder_names:
        (run / "spec" / "zin" / name).mkdir(parents=True, exist_ok=True)

    lin = run / "spec" / "lin" / corner
    rawwriter.write(lin / "lin.raw", [("Transient Analysis", {"time": time, "v(out_lg)": 2.2 - 145 * current, "i(vfire)": current})])
    rawwriter.write(run / "spec" / "bw" / corner / "bw.raw", [("AC Analysis", {"frequency": freq + 0j, "v(out_hg)": 1450 / (1 + 1j * freq / 2e8)})])
    noise = run / "spec" / "noise" / corner
    rawwriter.write(noise / "noise.raw", [("Noise Spectral Density Curves", {"frequency": freq, "onoise_spectrum": np.full_like(freq, 1e-7)})])
    rawwriter.write(noise / "noise_ac.raw", [("AC Analysis", {"frequency": freq + 0j, "v(out_hg)": 1450 / (1 + 1j * freq / 2e8)})])
    ramp = np.linspace(0, 40e-6, 400)
    rawwriter.write(run / "spec" / "startup" / corner / "startup.raw",
                    [("Transient Analysis", {"time": ramp, "v(vdd)": np.minimum(ramp / 10e-6, 1) * 3.3, "v(in)": np.minimum(ramp / 20e-6, 1) * 0.55})])
    for name in folder_names:
        rawwriter.write(run / "spec" / "zin" / name / "zin.raw",
                        [("AC Analysis", {"frequency": freq + 0j, "v(in)": 10 * (1 + 1j * freq / 1e7), "i(vsense)": np.ones_like(freq) + 0j})])
    for folder in [lin, noise, *(run / "spec" / "zin" / name for name in folder_names)]:
        (folder / "cells.spice").write_text("* The cells of a bench\n* fe_cb, extracted by the project\n* fe_bias\n")
    if with_model:
        model = run / "spec" / "model" / corner
        model.mkdir(parents=True, exist_ok=True)
        for name, gain in (("model", 146), ("channel", 145)):
            rawwriter.write(model / f"{name}.raw", [("Transient Analysis", {"time": time, "v(out_lg)": 2.2 - gain * current, "i(vfire)": current})])
        (model / "cells.spice").write_text("* The cells of the model testbench\n* fe_cb, extracted by the project\n")


def fake_run(folder, order, with_model=False):
    """A run folder of signoff's layout with three measured rows and one open row, its corners in the given order."""
    run = folder / "run"
    (run / "spec").mkdir(parents=True)
    values = [("gain_spread", corner, GAINS[corner], "%") for corner in order]
    values += [("impedance", f"{corner} vref={vref}", IMPEDANCES[corner, vref], "Ohm") for corner in order for vref in ("0.3", "0.8")]
    values += [("bandwidth_stretch", corner, 180.0 + 10 * index, "MHz") for index, corner in enumerate(order)]
    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},{unit},schematic" for name, where, value, unit in values]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    worst_impedance = max(IMPEDANCES.items(), key=lambda pair: pair[1])
    table = [
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
        "|---|---|---|---|---|---|---|---|",
        "| Spread of the gain | at most 4 | 3 | % | fast | 1 | 3 | met on the schematic |",
        f"| Input impedance | at most 20 | {worst_impedance[1]:.5g} | Ohm | {worst_impedance[0][0]} vref={worst_impedance[0][1]} | 8.5 | 16 | met on the schematic |",
        "| HG bandwidth, stretch | at least 150 | 180 | MHz | " + order[0] + " | 180 | 200 | met on the schematic (stretch) |",
        "| Model against transistors | at most 2 |  | % |  |  |  | not measured |",
    ]
    (run / "spec" / "table.md").write_text("\n".join(table) + "\n")
    report = {"version": "1.6c", "name": "fake", "verdict": "OPEN", "release": False, "not_run": [], "figures": {},
              "checks": {"spec": {"status": "open", "items": [
                  {"name": "gain_spread", "status": "pass", "text": "3 % (at most 4) at fast"},
                  {"name": "impedance", "status": "pass", "text": "16 Ohm (at most 20) at slow vref=0.3"},
                  {"name": "model_error", "status": "fail", "text": "there is no [[bench]] named model yet",
                   "pending": "the model testbench is not built yet"}],
                  "notes": ["fe_bias: simulated from the SPICE netlist, with no layout extracted",
                            "stretch row bandwidth_stretch, met on the schematic: 180 MHz (at least 150)"]}},
              "inputs": {}}
    (run / "report.json").write_text(json.dumps(report))
    for corner in order:
        write_raws(run, corner, [f"{corner}_vref_0.3", f"{corner}_vref_0.8"], with_model)
    config = folder / "fake.toml"
    config.write_text(CONFIG)
    return run, config


def generate(folder, run, config):
    output = folder / "doc" / "datasheet.md"
    code = datasheet.main([str(run), "--config", str(config), "--output", str(output)])
    return code, output


def table_row(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| `{name}` |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [["tt", "slow", "fast"], ["fast", "slow", "tt"]])
def test_table_min_typ_max(tmp_path, order):
    print(f"gain 2, 1 and 3 at tt, slow and fast, written in the order {', '.join(order)}")
    run, config = fake_run(tmp_path, order)
    code, output = generate(tmp_path, run, config)
    assert code == 0
    text = output.read_text()
    cells = table_row(text, "gain_spread")
    assert cells[4:7] == ["1", "2", "3"]
    assert cells[8] == "extracted core" and cells[9] == "met"

    print("impedance at VREF 0.3 and 0.8 V, one line each")
    first = text.splitlines().index("| " + " | ".join(table_row(text, "impedance")) + " |")
    following = [cell.strip() for cell in text.splitlines()[first + 1].strip("|").split("|")]
    assert table_row(text, "impedance")[2] == "VREF 0.3 V" and table_row(text, "impedance")[4:7] == ["9", "12", "16"]
    assert following[2] == "VREF 0.8 V" and following[4:7] == ["8.5", "11", "15"]

    print("stretch row marked, open model row said plainly")
    assert table_row(text, "bandwidth_stretch")[9] == "stretch, met"
    assert table_row(text, "model_error")[8] == "model" and table_row(text, "model_error")[9] == "open"
    assert "`model_error` is open" in text and "the model testbench is not built yet" in text
    for name in ("lg_linearity", "hg_response", "zin", "noise", "startup"):
        image = output.parent / "datasheet" / f"{name}.png"
        assert image.exists() and image.stat().st_size < 60e3
        assert f"datasheet/{name}.png" in text
    assert not (output.parent / "datasheet" / "model_lg.png").exists()
    assert "the curve of the model against the transistors is not there" in text


def test_first_lines_name_configuration_and_commit(tmp_path):
    print("the title, then the configuration, the verdict and the commit, then the warning")
    run, config = fake_run(tmp_path, ["tt", "slow", "fast"])
    code, output = generate(tmp_path, run, config)
    assert code == 0
    lines = [line for line in output.read_text().splitlines() if line.strip()]
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    assert lines[0].startswith("# ")
    assert f"signoff run {config}" in lines[1] and f"commit {commit}" in lines[1] and "SIGNOFF OPEN" in lines[1]
    assert "tree" in lines[1]
    assert "generated by analysis/datasheet.py" in lines[2] and "must not be edited by hand" in lines[2]


def test_model_curve_drawn_when_the_model_ran(tmp_path):
    print("model.raw and channel.raw at tt: the model curve is drawn")
    run, config = fake_run(tmp_path, ["tt", "slow", "fast"], with_model=True)
    code, output = generate(tmp_path, run, config)
    assert code == 0
    text = output.read_text()
    assert (output.parent / "datasheet" / "model_lg.png").exists()
    assert "datasheet/model_lg.png" in text and "against the transistors (extracted core)" in text


def test_missing_raw_file_fails(tmp_path, capsys):
    print("bw.raw of the slow corner removed")
    run, config = fake_run(tmp_path, ["tt", "slow", "fast"])
    (run / "spec" / "bw" / "slow" / "bw.raw").unlink()
    code, output = generate(tmp_path, run, config)
    assert code == 1 and "bw.raw" in capsys.readouterr().err
    assert not output.exists()


def test_missing_corner_run_fails(tmp_path, capsys):
    print("no startup run at all at the fast corner")
    run, config = fake_run(tmp_path, ["tt", "slow", "fast"])
    for path in (run / "spec" / "startup" / "fast").iterdir():
        path.unlink()
    (run / "spec" / "startup" / "fast").rmdir()
    code, _ = generate(tmp_path, run, config)
    assert code == 1 and "startup" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["report", "report_fields", "values", "table"])
def test_garbled_run_fails(tmp_path, capsys, damage):
    print(f"garbled {damage}")
    run, config = fake_run(tmp_path, ["tt", "slow", "fast"])
    if damage == "report":
        (run / "report.json").write_text('{"name": "fake", "verdict": ')
    elif damage == "report_fields":
        (run / "report.json").write_text(json.dumps({"name": "fake", "verdict": "PASS"}))
    elif damage == "values":
        path = run / "spec" / "values.csv"
        path.write_text(path.read_text().replace(",2.0,", ",two,"))
    else:
        path = run / "spec" / "table.md"
        path.write_text(path.read_text().replace("| 1 | 3 |", "| 1 | 4 |"))
    code, output = generate(tmp_path, run, config)
    assert code == 1 and "error:" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_report_fails_as_a_command(tmp_path):
    print("the script itself exits non-zero on a report that is no JSON")
    run, config = fake_run(tmp_path, ["tt", "slow", "fast"])
    (run / "report.json").write_text("not json")
    done = subprocess.run([sys.executable, str(ROOT / "analysis" / "datasheet.py"), str(run), "--config", str(config),
                           "--output", str(tmp_path / "doc" / "datasheet.md")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "not JSON" in done.stderr
