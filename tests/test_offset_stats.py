"""Comparator offset statistics"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oursarcal import offset_stats

CASES = Path(__file__).parent / "cases" / "offset"
ROOT = Path(__file__).parent.parent


def make_corner(folder, corner, values, latch=None):
    """Lay out sample logs as signoff sim --out leaves them, the latch alone at ten times."""
    latch = latch if latch is not None else [10 * value for value in values]
    for index, (value, alone) in enumerate(zip(values, latch), start=1):
        run = folder / "spec" / "comparator_offset" / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(
            f"attenuation = 0.85\ntop_offset_mv = {value * 0.85:.9e}\n"
            f"latch_offset_mv = {alone:.9e}\noffset_mv = {value:.9e}\n")
    return folder


# Known answers
def test_one_log_reads_its_last_value():
    print("reading a good sample log")
    assert offset_stats.read_sample(CASES / "run_good.log") == pytest.approx(1.5)


def test_one_log_reads_the_latch_alone():
    print("reading the latch offset of a good sample log, not the offset at TOP")
    assert offset_stats.read_sample(CASES / "run_good.log", offset_stats.LATCH) == pytest.approx(-12.0)


def test_statistics_of_known_values():
    print("checking mean and sample sigma of 1, 2, 3, 4 mV")
    mean, sigma, three_sigma = offset_stats.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
    assert three_sigma == pytest.approx(3 * 1.2909944, rel=1e-6)


def test_negative_mean_keeps_its_sign(tmp_path):
    print("checking a corner whose offsets are all negative")
    values = [-2.0, -1.0, -3.0]
    corner, read = offset_stats.read_corner(make_corner(tmp_path, "slow", values), 3)
    assert corner == "slow"
    assert list(read) == pytest.approx(values)
    assert offset_stats.statistics(read)[0] == pytest.approx(-2.0)


def test_table_from_two_corners(tmp_path):
    print("printing the table for two corners")
    make_corner(tmp_path / "tt", "tt", [0.5, -0.5, 1.5, -1.5])
    make_corner(tmp_path / "fast", "fast", [4.0, 2.0, 3.0, 3.0])
    result = subprocess.run([sys.executable, "-m", "oursarcal.offset_stats", str(tmp_path / "tt"),
                             str(tmp_path / "fast"), "--samples", "4"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| tt") or line.startswith("| fast")]
    sigma_tt = np.std([0.5, -0.5, 1.5, -1.5], ddof=1)
    assert rows[0] == (f"| tt | 4 | +0.000 | {sigma_tt:.3f} | {3 * sigma_tt:.3f} | {3 * sigma_tt:.3f} "
                       f"| {30 * sigma_tt:.3f} |")
    assert rows[1] == "| fast | 4 | +3.000 | 0.816 | 2.449 | 5.449 | 24.495 |"


# Missing or damaged input
@pytest.mark.parametrize("case, message", [
    ("run_garbled.log", "not a number"),
    ("run_failed.log", "search failed"),
    ("run_cut.log", "no offset_mv line"),
    ("run_missing.log", "no such file"),
])
def test_bad_sample_fails(case, message):
    print(f"checking that {case} is refused")
    with pytest.raises(offset_stats.OffsetDataError, match=message):
        offset_stats.read_sample(CASES / case)


def test_missing_sample_fails(tmp_path):
    print("checking a corner with sample 2 of 3 missing")
    make_corner(tmp_path, "tt", [1.0, 2.0, 3.0])
    shutil.rmtree(tmp_path / "spec" / "comparator_offset" / "tt_sample_2")
    with pytest.raises(offset_stats.OffsetDataError, match="expected samples 1 to 3"):
        offset_stats.read_corner(tmp_path, 3)


def test_wrong_sample_count_fails(tmp_path):
    print("checking a corner that ran 3 samples where 90 were asked")
    make_corner(tmp_path, "tt", [1.0, 2.0, 3.0])
    with pytest.raises(offset_stats.OffsetDataError, match="expected samples 1 to 90"):
        offset_stats.read_corner(tmp_path, 90)


def test_garbled_sample_fails_the_command(tmp_path):
    print("checking that the command exits with an error on a garbled sample")
    make_corner(tmp_path, "fast", [1.0, 2.0])
    shutil.copy(CASES / "run_garbled.log", tmp_path / "spec" / "comparator_offset" / "fast_sample_2" / "command.log")
    result = subprocess.run([sys.executable, "-m", "oursarcal.offset_stats", str(tmp_path), "--samples", "2"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert "| fast" not in result.stdout


def test_empty_folder_fails(tmp_path):
    print("checking a folder with no samples")
    with pytest.raises(offset_stats.OffsetDataError, match="no such folder"):
        offset_stats.read_corner(tmp_path, 30)
