"""Block runs of the model bench"""

import os
import shutil
from pathlib import Path

import pytest

from oursarcal import block_runs
from oursarcal.block_runs import BlockRunError

CASES = Path(__file__).parent / "cases" / "blocks"
ROOT = Path(__file__).parent.parent
COMPARATOR_CELLS = ("bias_amp", "bias", "preamp", "latch")


def read(name, figures, run="comparator_offset_seed_1"):
    path = CASES / name
    return block_runs.read_figures(path.read_text(), figures, run, path)


def fake_ngspice(folder, monkeypatch, log, status=0):
    """Put an ngspice on PATH that prints a typed-in log and exits with a given status."""
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def runner(folder, header="header_tt.spice"):
    netlist = folder / "cells.spice"
    netlist.write_text("* no cells\n")
    return block_runs.Runner(folder / "runs", CASES / header, netlist)


# Logs that give their figures
def test_offset_log_gives_its_last_value():
    print("reading the offset of a good log")
    assert read("offset_good.log", ("offset_mv",))["offset_mv"] == pytest.approx(-3.093012048)


def test_unit_log_gives_mean_and_sigma():
    print("reading the unit match log")
    values = read("unit_good.log", ("unit_mean_ff", "unit_sigma_pct"), "unit_match")
    assert values == pytest.approx({"unit_mean_ff": 5.4459398241, "unit_sigma_pct": 0.29337041427})


# Logs that must fail, each naming its run and its log
@pytest.mark.parametrize("case, figure, message", [
    ("offset_failed.log", "offset_mv", "the deck reports a failed run"),
    ("offset_cut.log", "offset_mv", "no offset_mv in the log"),
    ("offset_measure_failed.log", "offset_mv", "ngspice reported 'Error: measure"),
    ("offset_garbled.log", "offset_mv", "offset_mv is not a number"),
    ("noise_nan.log", "input_noise_mv", "input_noise_mv is nan"),
    ("offset_good.log", "input_noise_mv", "no input_noise_mv in the log"),
])
def test_bad_log_fails_with_its_reason(case, figure, message):
    print(f"checking that {case} fails on {figure}")
    with pytest.raises(BlockRunError, match=message) as caught:
        read(case, (figure,))
    assert "comparator_offset_seed_1" in str(caught.value)
    assert case in str(caught.value)


# Deck attenuation
@pytest.mark.parametrize("deck", ["comparator_noise.sp", "comparator_offset.sp"])
def test_attenuation_read_from_each_comparator_deck(deck):
    print(f"reading the attenuation of {deck}")
    assert block_runs.deck_attenuation((ROOT / "benches" / deck).read_text()) == 0.83


def test_deck_without_attenuation_fails():
    print("checking a deck without its attenuation line")
    with pytest.raises(BlockRunError, match="attenuation"):
        block_runs.deck_attenuation((CASES / "comparator_no_attenuation.sp").read_text())


# Header and deck preparation
def test_header_takes_mismatch_and_seed():
    print("switching mismatch on at seed 7")
    header = block_runs.corner_header((CASES / "header_tt.spice").read_text(), True, 7)
    assert ".param MC_MM_SWITCH=1\n" in header
    assert ".option seed=7\n" in header
    assert "MC_MM_SWITCH=0" not in header and "seed=1" not in header


def test_header_keeps_its_seed_without_one():
    print("switching mismatch off and keeping the seed")
    header = block_runs.corner_header((CASES / "header_tt.spice").read_text(), False)
    assert ".param MC_MM_SWITCH=0\n" in header
    assert ".option seed=1 \n" in header


def test_header_without_mismatch_switch_fails():
    print("checking a header without MC_MM_SWITCH")
    with pytest.raises(BlockRunError, match="0 MC_MM_SWITCH lines"):
        block_runs.corner_header((CASES / "header_no_mismatch.spice").read_text(), True, 1)


def test_deck_keeps_its_lines_after_header_and_cells():
    print("preparing the offset deck")
    deck = (ROOT / "benches" / "comparator_offset.sp").read_text()
    text = block_runs.prepare(deck, "* tt\n.temp 27\n", Path("/cells/cells.spice"))
    lines = text.splitlines()
    assert lines[:4] == [deck.splitlines()[0], "* tt", ".temp 27", ".include /cells/cells.spice"]
    assert "$ROOT" not in text
    assert f".include {ROOT}/spice/comparator.spice" in lines
    assert lines[4:] == [line.replace("$ROOT", str(ROOT)) for line in deck.splitlines()[1:]]


# Runs through a stand-in ngspice
def test_offset_run_writes_its_deck_and_refers_to_top(tmp_path, monkeypatch):
    print("running the offset deck at seed 3 through a stand-in ngspice")
    fake_ngspice(tmp_path, monkeypatch, "offset_good.log")
    offset = block_runs.comparator_offset(runner(tmp_path), 3)
    assert offset == pytest.approx(-3.093012048e-3 * 0.83)
    run = tmp_path / "runs" / "comparator_offset_seed_3"
    deck = (run / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=1\n" in deck and ".option seed=3\n" in deck
    assert f".include {tmp_path / 'cells.spice'}\n" in deck
    assert "set num_threads=1" in (run / ".spiceinit").read_text()


def test_failed_search_names_the_run(tmp_path, monkeypatch):
    print("checking a failed offset search through a stand-in ngspice")
    fake_ngspice(tmp_path, monkeypatch, "offset_failed.log")
    with pytest.raises(BlockRunError, match="comparator_offset_seed_5: the deck reports") as caught:
        block_runs.comparator_offset(runner(tmp_path), 5)
    assert str(tmp_path / "runs" / "comparator_offset_seed_5" / "run.log") in str(caught.value)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    print("checking an ngspice that exits with 1")
    fake_ngspice(tmp_path, monkeypatch, "offset_good.log", status=1)
    with pytest.raises(BlockRunError, match="comparator_offset_nominal: ngspice exited with 1"):
        block_runs.comparator_offset(runner(tmp_path))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("checking a PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockRunError, match="ngspice did not start"):
        block_runs.comparator_noise(runner(tmp_path))


def test_one_offset_sample_is_refused(tmp_path):
    print("checking that one offset sample is refused")
    with pytest.raises(ValueError, match="at least 2"):
        block_runs.measure(tmp_path, CASES / "header_tt.spice", tmp_path, offset_samples=1)


# Figures that signoff printed for the same decks at tt, seed 1
@pytest.mark.ngspice
def test_unit_match_and_noise_reproduce_signoff_at_tt(tmp_path):
    print("running unit_match and comparator_noise at tt")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header.write_text((CASES / "header_tt.spice").read_text().replace("$PDK_ROOT", pdk))
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in COMPARATOR_CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, f"run make netlist first: {', '.join(missing)} missing"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in netlists))

    runs = block_runs.Runner(tmp_path / "runs", header, cells)
    capacitance, sigma = block_runs.unit_match(runs, 1)
    assert capacitance == pytest.approx(5.4459398241e-15, rel=1e-9)
    assert sigma == pytest.approx(0.29337041427e-2, rel=1e-9)
    assert block_runs.comparator_noise(runs) == pytest.approx(0.19690360697e-3 * 0.83, rel=1e-9)
