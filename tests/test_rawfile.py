"""Raw file reading, real ngspice output and damaged files."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import rawwriter
from analysis import rawfile, response

CASES = Path(__file__).resolve().parent / "cases"


def test_round_trip_real_and_complex(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    freq = np.logspace(3, 6, 4)
    rawwriter.write(tmp_path / "two.raw", [("Transient Analysis", {"time": time, "v(out)": 2 * time}),
                                          ("AC Analysis", {"frequency": freq, "v(out)": 1 / (1 + 1j * freq / 1e5)})])
    transient, ac = rawfile.read(tmp_path / "two.raw")
    assert np.array_equal(transient["V(OUT)"], 2 * time)
    assert ac.complex and ac["v(out)"][2] == pytest.approx(1 / (1 + 1j))
    assert rawfile.plot(tmp_path / "two.raw", "AC").name == "AC Analysis"


def test_missing_vector_fails(tmp_path):
    rawwriter.write(tmp_path / "one.raw", [("Transient Analysis", {"time": np.arange(3.0), "v(a)": np.arange(3.0)})])
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.plot(tmp_path / "one.raw")["v(b)"]


def test_garbled_file_fails():
    print("reading a raw file with a damaged value")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "garbled.raw")


def test_truncated_binary_fails(tmp_path):
    rawwriter.write(tmp_path / "cut.raw", [("Transient Analysis", {"time": np.arange(100.0), "v(a)": np.arange(100.0)})])
    blob = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-8])
    with pytest.raises(rawfile.RawFileError, match="cut short"):
        rawfile.read(tmp_path / "cut.raw")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="can't read"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="no plot"):
        rawfile.read(tmp_path / "empty.raw")


def test_ngspice_output_of_known_circuit(tmp_path):
    print("running ngspice on an RC low-pass of known bandwidth")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(CASES / "rc_lowpass.sp", tmp_path)
    subprocess.run([ngspice, "-b", "rc_lowpass.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    data = rawfile.plot(tmp_path / "rc_lowpass.raw", "AC")
    assert abs(data["v(a)"][0]) == pytest.approx(1.0, rel=1e-3)
    bandwidth = response.bandwidth_3db(data.scale, data["v(a)"], reference=1e3)
    assert bandwidth == pytest.approx(1 / (2 * np.pi * 1e3 * 1e-9), rel=5e-3)
