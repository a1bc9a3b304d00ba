"""Latch resolve time of the latch cell bench"""

import numpy as np
import pytest

from oursarcal import latch_resolve
from oursarcal.latch_resolve import FAILED_NS, LatchDataError

SUPPLY = 1.8
# LATCH pulses in ns: one idle pulse, then +large, -small, -large, +small
PULSES = [(20, 40, 0.0), (60, 80, 0.2), (100, 120, -0.004), (140, 160, -0.2), (180, 200, 0.004)]


def ramp(time, at, low, high, width=0.1e-9):
    """A level that moves from low to high across a ramp centred on at."""
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def write_bench(path, delays, flip=False, stuck=None, pulses=PULSES):
    """Write a bench table whose COMP follows each drive after the given delay in ns."""
    print(f"writing a bench table with delays {delays}")
    time = np.arange(0, 220e-9, 0.02e-9)
    latch = np.zeros_like(time)
    drive = np.zeros_like(time)
    comp = np.zeros_like(time)
    level = 0
    for (start, end, swing), delay in zip(pulses, [None] + list(delays)):
        latch += ramp(time, start * 1e-9, 0, SUPPLY) - ramp(time, end * 1e-9, 0, SUPPLY)
        drive = np.where(time >= (start - 10) * 1e-9, swing, drive)
        if swing == 0:
            continue
        decision = int(swing > 0) ^ int(flip)
        if stuck is not None and start == stuck:
            continue
        if decision != level:
            at = (start + delay) * 1e-9
            comp += ramp(time, at, 0, SUPPLY) if decision else -ramp(time, at, 0, SUPPLY)
            level = decision
    lines = ["time v(latch) v(comp) drive"]
    lines += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, latch, comp, drive)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figure(path):
    return latch_resolve.worst_resolve_ns(latch_resolve.trials(latch_resolve.load(path), SUPPLY))


@pytest.mark.parametrize("delays", [(3, 7, 2, 9), (3, 9, 2, 7)])
def test_worst_of_both_signs(tmp_path, delays):
    path = write_bench(tmp_path / "bench.txt", delays)
    assert figure(path) == pytest.approx(9.0, abs=0.02)


def test_timed_pulses_are_the_sign_changes(tmp_path):
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9))
    records = latch_resolve.trials(latch_resolve.load(path), SUPPLY)
    print("judged pulses:", [(round(r["drive"], 3), r["resolve_ns"]) for r in records])
    assert [r["drive"] for r in records] == pytest.approx([0.2, -0.004, -0.2, 0.004])
    assert [r["timed"] for r in records] == [False, True, False, True]
    assert records[1]["resolve_ns"] == pytest.approx(7.0, abs=0.02)


def test_swapped_sign_fails(tmp_path):
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9), flip=True)
    assert figure(path) == FAILED_NS


def test_decision_that_never_comes_fails(tmp_path):
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9), stuck=180)
    assert figure(path) == FAILED_NS


def test_no_change_of_sign_cannot_be_timed(tmp_path):
    positive = [(start, end, abs(swing)) for start, end, swing in PULSES]
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9), pulses=positive)
    with pytest.raises(LatchDataError, match="no decision changed sign"):
        figure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LatchDataError, match="not found"):
        figure(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LatchDataError):
        figure(path)


def test_missing_column_fails(tmp_path):
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9))
    lines = [" ".join(line.split()[:3]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LatchDataError, match="drive"):
        figure(path)


def test_main_prints_the_figure(tmp_path, capsys):
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9))
    assert latch_resolve.main(["--data", str(path), "--supply", str(SUPPLY)]) == 0
    assert "resolve_ns = 9" in capsys.readouterr().out


def test_main_without_data_or_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write_bench(tmp_path / "bench.txt", (3, 7, 2, 9))
    assert latch_resolve.main(["--data", str(tmp_path / "absent.txt"), "--supply", "1.8"]) == 1
    assert latch_resolve.main(["--data", str(path)]) == 1
