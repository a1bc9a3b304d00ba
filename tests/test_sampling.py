"""Sampling post script"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oursarcal import sampling

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_post(path):
    return subprocess.run([sys.executable, "-m", "oursarcal.sampling", "--data", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


# Known answers
def test_rising_staircase_gives_each_time_constant():
    print("checking time constants of the rising staircase")
    steps = sampling.time_constants(sampling.load(CASES / "sampling_rising.txt"))
    taus = [tau * 1e9 for _, tau in steps]
    assert taus == pytest.approx([0.1, 0.2, 0.3, 0.4], rel=0.01)


def test_falling_staircase_gives_each_time_constant():
    print("checking time constants of the falling staircase")
    steps = sampling.time_constants(sampling.load(CASES / "sampling_falling.txt"))
    taus = [tau * 1e9 for _, tau in steps]
    assert taus == pytest.approx([0.45, 0.15, 0.25, 0.05], rel=0.01)
    assert steps[0][0] == pytest.approx(1.19, abs=0.01)


def test_third_harmonic_at_minus_70_dbc():
    print("checking distortion of a sine with a -70 dBc third harmonic")
    assert sampling.distortion_dbc(sampling.load(CASES / "sampling_rising.txt")) == pytest.approx(-70.0, abs=0.2)


def test_second_and_fourth_harmonics_add_in_power():
    print("checking distortion of a sine with -62 and -70 dBc harmonics")
    expected = 10 * np.log10(10 ** -6.2 + 10 ** -7.0)
    assert sampling.distortion_dbc(sampling.load(CASES / "sampling_falling.txt")) == pytest.approx(expected, abs=0.2)


# Worst picked in both orders
@pytest.mark.parametrize("case, tau_ns, thd_dbc", [
    ("sampling_rising.txt", 0.400, -70.0),
    ("sampling_falling.txt", 0.450, -61.36),
])
def test_post_script_prints_worst(case, tau_ns, thd_dbc):
    print(f"running the post script on {case}")
    result = run_post(CASES / case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tau_ns"] == pytest.approx(tau_ns, rel=0.01)
    assert values["thd_dbc"] == pytest.approx(thd_dbc, abs=0.2)


# Swapped columns
def test_swapped_input_and_plate_are_refused():
    print("checking that a plate leading its input is refused")
    data = sampling.load(CASES / "sampling_rising.txt")
    data["vin"], data["plate"] = data["plate"], data["vin"]
    with pytest.raises(sampling.SamplingDataError, match="negative"):
        sampling.time_constants(data)


# Damaged input
@pytest.mark.parametrize("case", ["sampling_garbled.txt", "sampling_short_row.txt", "sampling_missing.txt"])
def test_damaged_file_fails(case):
    print(f"checking that {case} fails")
    with pytest.raises(sampling.SamplingDataError):
        sampling.load(CASES / case)
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert "sampling:" in result.stderr
    assert "tau_ns" not in result.stdout


def test_nan_fails(tmp_path):
    print("checking that NaN values fail")
    lines = (CASES / "sampling_rising.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[7] = "nan"
    lines[10] = " ".join(fields)
    path = tmp_path / "sampling.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sampling.SamplingDataError, match="NaN"):
        sampling.load(path)


def test_missing_folder_setting_fails(monkeypatch):
    print("checking that a run without SIGNOFF_DIR fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sampling.main([]) != 0
