"""Block runs of the model bench"""

import os
import re
import shutil
from pathlib import Path

import pytest

from oursarcal import block_runs
from oursarcal.block_runs import BlockRunError

CASES = Path(__file__).parent / "cases" / "blocks"
ROOT = Path(__file__).parent.parent
# Cells of the noise deck, which holds the converter for its attenuation
NOISE_CELLS = ("input_switch", "reset_switch_top", "reset_switch_x", "plate_driver", "cal_driver", "cap_array",
               "preamp", "equaliser", "coupling_caps", "latch", "bias", "bias_amp")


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


def kit_header(folder, case="header_tt.spice", kit=None):
    """A header case with the kit's root in place of $PDK_ROOT."""
    kit = kit or os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / case
    header.write_text((CASES / case).read_text().replace("$PDK_ROOT", kit))
    return header


def older_library():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / block_runs.OLDER_LIBRARY
    assert library.is_file(), f"the kit's older model set is needed: {library} is missing"
    return library


# Logs that give their figures
def test_offset_log_gives_top_and_latch_offsets():
    print("reading the offsets of a good log")
    values = read("offset_good.log", ("top_offset_mv", "latch_offset_mv"))
    assert values == pytest.approx({"top_offset_mv": -0.1279, "latch_offset_mv": -1.339702})


def test_noise_log_gives_noise_and_attenuation():
    print("reading the noise and attenuation of a good log")
    values = read("noise_good.log", ("input_noise_mv", "attenuation"), "comparator_noise")
    assert values == pytest.approx({"input_noise_mv": 0.2, "attenuation": 0.85})


def test_unit_log_gives_mean_and_sigma():
    print("reading the unit match log")
    values = read("unit_good.log", ("unit_mean_ff", "unit_sigma_pct"), "unit_match")
    assert values == pytest.approx({"unit_mean_ff": 5.4459398241, "unit_sigma_pct": 0.29337041427})


# Logs that must fail, each naming its run and its log
@pytest.mark.parametrize("case, figure, message", [
    ("offset_failed.log", "top_offset_mv", "the deck reports a failed run"),
    ("offset_cut.log", "top_offset_mv", "no top_offset_mv in the log"),
    ("offset_measure_failed.log", "top_offset_mv", "ngspice reported 'Error: measure"),
    ("offset_garbled.log", "top_offset_mv", "top_offset_mv is not a number"),
    ("noise_nan.log", "input_noise_mv", "input_noise_mv is nan"),
    ("offset_good.log", "input_noise_mv", "no input_noise_mv in the log"),
    ("noise_no_attenuation.log", "attenuation", "no attenuation in the log"),
    ("noise_attenuation_garbled.log", "attenuation", "attenuation is not a number"),
])
def test_bad_log_fails_with_its_reason(case, figure, message):
    print(f"checking that {case} fails on {figure}")
    with pytest.raises(BlockRunError, match=message) as caught:
        read(case, (figure,))
    assert "comparator_offset_seed_1" in str(caught.value)
    assert case in str(caught.value)


# Printed attenuation
@pytest.mark.parametrize("value", [0.5, 1.0, 1.7, -0.85])
def test_attenuation_outside_its_range_fails(value):
    print(f"checking that an attenuation of {value} is refused")
    with pytest.raises(BlockRunError, match="outside 0.5 to 1"):
        block_runs.checked_attenuation(value)


def test_decks_carry_no_fixed_attenuation():
    print("checking that neither comparator deck divides by a typed-in attenuation")
    for deck in ("comparator_noise.sp", "comparator_offset.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert "let attenuation = 0." not in text, deck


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


# Older model set
def test_older_header_takes_the_mismatch_section_at_tt(tmp_path):
    print("choosing the older model set's section for the tt header")
    folder = older_library().parent
    header = block_runs.older_set_header(kit_header(tmp_path).read_text(), 4)
    lines = header.splitlines()
    assert lines[0].startswith("* older model set: section tt_mm of sky130.lib.spice")
    assert ".param mc_mm_switch=1" in lines
    assert [line for line in lines if line.startswith(".include")] == [
        f".include {folder}/corners/tt.spice",
        f".include {folder}/r+c/res_typical__cap_typical.spice",
        f".include {folder}/r+c/res_typical__cap_typical__lin.spice",
        f".include {folder}/corners/tt/specialized_cells.spice"]
    assert lines[-2:] == [".option seed=4", ".temp 27"]
    assert "combined" not in header and "MC_MM_SWITCH=0" not in header


def test_older_header_takes_the_slow_corner_resistors_and_capacitors(tmp_path):
    print("choosing the older model set's section for the slow header")
    folder = older_library().parent
    header = block_runs.older_set_header(kit_header(tmp_path, "header_slow.spice").read_text(), 1)
    includes = [line for line in header.splitlines() if line.startswith(".include")]
    assert includes == [
        f".include {folder}/corners/ss.spice",
        f".include {folder}/r+c/res_high__cap_high.spice",
        f".include {folder}/r+c/res_high__cap_high__lin.spice",
        f".include {folder}/corners/ss/specialized_cells.spice"]
    assert "section ss_mm" in header and ".temp -40\n" in header
    assert "typical" not in header


@pytest.mark.parametrize("old, new, message", [
    ("corners/tt.spice", "corners/xx.spice", "corner xx has no section xx_mm"),
    ("res_typical__cap_typical.spice", "res_medium__cap_medium.spice",
     "res_medium__cap_medium.spice, which is missing"),
    (".include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice\n", "",
     "0 combined-model corner includes"),
    ("rescap/res_typical__cap_typical.spice", "rescap/res.spice",
     "0 combined-model rescap includes"),
    (".temp 27\n", "", "0 .temp lines"),
    ("$PDK_ROOT", "/nokit",
     "the older model set /nokit/sky130A/libs.tech/ngspice/sky130.lib.spice is missing"),
])
def test_older_header_refuses_an_unknown_corner(old, new, message):
    print(f"checking that a header with {new or 'no ' + old.strip()} is refused")
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (CASES / "header_tt.spice").read_text()
    assert old in text
    text = text.replace(old, new).replace("$PDK_ROOT", kit)
    with pytest.raises(BlockRunError, match=re.escape(message)):
        block_runs.older_set_header(text, 1, "header_case")


def test_older_header_refuses_a_section_without_mismatch(tmp_path):
    print("checking a library whose tt_mm section leaves mismatch off")
    library = tmp_path / "sky130.lib.spice"
    library.write_text('.lib tt_mm\n.param mc_mm_switch=0\n.include "corners/tt.spice"\n'
                       '.endl tt_mm\n')
    text = kit_header(tmp_path).read_text()
    with pytest.raises(BlockRunError, match="does not switch mismatch on"):
        block_runs.older_set_header(text, 1, "header_case", library)


def test_older_unit_run_gives_its_sigma(tmp_path, monkeypatch):
    print("running the older model set's unit match through a stand-in ngspice")
    fake_ngspice(tmp_path, monkeypatch, "unit_older_good.log")
    runs = block_runs.Runner(tmp_path / "runs", kit_header(tmp_path), tmp_path / "header_tt.spice")
    assert block_runs.older_unit_match(runs, 2) == pytest.approx(0.018566808724, rel=1e-9)
    deck = (tmp_path / "runs" / "unit_match_older_set" / "run.sp").read_text()
    assert deck.splitlines()[0] == (ROOT / "benches" / "unit_match.sp").read_text().splitlines()[0]
    assert ".param mc_mm_switch=1\n" in deck and ".option seed=2\n" in deck
    assert "combined" not in deck and "header_tt.spice" not in deck
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1") == 200


@pytest.mark.parametrize("case, message", [
    ("unit_older_cut.log", "no unit_mean_ff, unit_sigma_pct in the log"),
    ("empty.log", "no unit_mean_ff, unit_sigma_pct in the log"),
    ("unit_older_garbled.log", "unit_sigma_pct is not a number"),
    ("unit_older_failed.log", "the deck reports a failed run"),
])
def test_older_unit_run_fails_on_a_bad_log(tmp_path, monkeypatch, case, message):
    print(f"checking that the older model set's unit match fails on {case}")
    fake_ngspice(tmp_path, monkeypatch, case)
    runs = block_runs.Runner(tmp_path / "runs", kit_header(tmp_path), tmp_path / "header_tt.spice")
    with pytest.raises(BlockRunError, match=f"unit_match_older_set: {message}"):
        block_runs.older_unit_match(runs, 1)


# Runs through a stand-in ngspice
def test_offset_run_writes_its_deck_and_gives_top(tmp_path, monkeypatch):
    print("running the offset deck at seed 3 through a stand-in ngspice")
    fake_ngspice(tmp_path, monkeypatch, "offset_good.log")
    offset = block_runs.comparator_offset(runner(tmp_path), 3)
    assert offset == pytest.approx(-0.1279e-3, rel=1e-9)
    run = tmp_path / "runs" / "comparator_offset_seed_3"
    deck = (run / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=1\n" in deck and ".option seed=3\n" in deck
    assert f".include {tmp_path / 'cells.spice'}\n" in deck
    assert "set num_threads=1" in (run / ".spiceinit").read_text()


def test_noise_run_multiplies_back_the_printed_attenuation(tmp_path, monkeypatch):
    print("running the noise deck through a stand-in ngspice: 0.2 mV at the input, a = 0.85")
    fake_ngspice(tmp_path, monkeypatch, "noise_good.log")
    noise = block_runs.comparator_noise(runner(tmp_path))
    assert noise == pytest.approx(0.17e-3, rel=1e-9)
    deck = (tmp_path / "runs" / "comparator_noise" / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=0\n" in deck


@pytest.mark.parametrize("case, message", [
    ("noise_no_attenuation.log", "comparator_noise: no attenuation in the log"),
    ("noise_attenuation_garbled.log", "comparator_noise: attenuation is not a number"),
    ("noise_attenuation_range.log", "comparator_noise: attenuation 1.7 is outside"),
])
def test_noise_run_without_a_good_attenuation_fails(tmp_path, monkeypatch, case, message):
    print(f"checking that a noise run fails on {case}")
    fake_ngspice(tmp_path, monkeypatch, case)
    with pytest.raises(BlockRunError, match=message):
        block_runs.comparator_noise(runner(tmp_path))


def test_offset_sample_refers_top_with_its_attenuation(tmp_path, monkeypatch):
    print("running one offset sample through a stand-in ngspice: -0.17 mV at TOP, a = 0.85")
    fake_ngspice(tmp_path, monkeypatch, "offset_sample.log")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_tt.spice").read_text().replace(".param MC_MM_SWITCH=0",
                                                                       ".param MC_MM_SWITCH=1"))
    figures = block_runs.offset_sample(tmp_path / "sample", header, netlist, 1.8, 1.2, 0.6)
    assert figures["attenuation"] == pytest.approx(0.85, rel=1e-9)
    assert figures["top_offset_mv"] == pytest.approx(-0.17, rel=1e-9)
    assert figures["latch_offset_mv"] == pytest.approx(-1.6, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(-0.2, rel=1e-9)

    # The sample keeps the mismatch that signoff switched on in its header
    deck = (tmp_path / "sample" / "comparator_offset" / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=1\n" in deck and ".option seed=1 \n" in deck
    assert f".include {header}" in (tmp_path / "sample" / "attenuation" / "attenuation.sp").read_text()


@pytest.mark.parametrize("case", ["offset_good.log", "noise_attenuation_garbled.log"])
def test_offset_sample_without_an_attenuation_fails(tmp_path, monkeypatch, case):
    print(f"checking that an offset sample fails when its AC run prints {case}")
    fake_ngspice(tmp_path, monkeypatch, case)
    with pytest.raises(BlockRunError, match="attenuation: expected one 'attenuation = number'"):
        block_runs.offset_sample(tmp_path / "sample", CASES / "header_tt.spice",
                                 CASES / "header_tt.spice", 1.8, 1.2, 0.6)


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


# Figures that signoff printed for the same decks at tt, seed 1, on the schematic cells
@pytest.mark.ngspice
def test_unit_match_and_noise_reproduce_signoff_at_tt(tmp_path):
    print("running unit_match and comparator_noise at tt")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = tmp_path / "header.spice"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header.write_text((CASES / "header_tt.spice").read_text().replace("$PDK_ROOT", pdk))
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in NOISE_CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, f"run make netlist first: {', '.join(missing)} missing"
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in netlists))

    runs = block_runs.Runner(tmp_path / "runs", header, cells)
    capacitance, sigma = block_runs.unit_match(runs, 1)
    assert capacitance == pytest.approx(5.4459398241e-15, rel=1e-9)
    assert sigma == pytest.approx(0.29337041427e-2, rel=1e-9)
    # signoff sim comparator_noise --corner tt --schematic printed 0.17391503102 mV and an
    # attenuation of 0.86983341702. The deck divides by the attenuation rounded to six digits.
    assert block_runs.comparator_noise(runs) == pytest.approx(0.17391503102e-3 * 0.86983341702,
                                                              rel=1e-6)


@pytest.mark.ngspice
def test_older_unit_match_at_tt(tmp_path):
    print("running the older model set's unit match at tt, seed 1")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runs = block_runs.Runner(tmp_path / "runs", kit_header(tmp_path), tmp_path / "header_tt.spice")
    # The same deck with .lib sky130.lib.spice tt_mm in place of the header printed this sigma
    assert block_runs.older_unit_match(runs, 1) == pytest.approx(1.8566808724e-2, rel=1e-9)
