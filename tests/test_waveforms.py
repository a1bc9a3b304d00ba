"""Waveform reading and sampling"""

from pathlib import Path

import numpy as np
import pytest

from oursarcal import waveforms
from oursarcal.array_terms import ArrayCapacitance
from oursarcal.converter_bench import term_errors

CASES = Path(__file__).parent / "cases"


def test_read_table():
    print("reading a wrdata table")
    table = waveforms.read_table(CASES / "wrdata_good.txt", required=["v(clk)"])
    assert list(table) == ["time", "v(clk)", "q_vdd"]
    assert table["q_vdd"][2] == pytest.approx(2e-13)


@pytest.mark.parametrize("name, message", [
    ("wrdata_short_row.txt", "fields"),
    ("wrdata_nan.txt", "finite"),
    ("absent.txt", "not found"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(waveforms.WaveformError, match=message):
        waveforms.read_table(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(waveforms.WaveformError, match="v\\(valid\\)"):
        waveforms.read_table(CASES / "wrdata_good.txt", required=["v(valid)"])


def test_crossings_direction():
    time = np.linspace(0, 10e-9, 1001)
    clock = np.where((time % 4e-9) < 2e-9, 0.0, 1.8)
    rising = waveforms.crossings(time, clock, 0.9, rising=True)
    falling = waveforms.crossings(time, clock, 0.9, rising=False)
    assert rising == pytest.approx([2.005e-9, 6.005e-9], abs=1e-11)
    assert falling == pytest.approx([4.005e-9, 8.005e-9], abs=1e-11)


def test_bus_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert waveforms.bus_value(time, [high, low, low], [0.5], 1.8)[0] == 4
    assert waveforms.bus_value(time, [low, low, high], [0.5], 1.8)[0] == 1


def test_signed():
    assert waveforms.signed(1023, 10) == -1
    assert waveforms.signed(511, 10) == 511
    assert waveforms.signed(512, 10) == -512
    with pytest.raises(waveforms.WaveformError):
        waveforms.signed(1024, 10)


def test_mean_current():
    time = np.linspace(0, 1e-6, 101)
    charge = 100e-6 * time + 5e-12
    assert waveforms.mean_current(time, charge, 0.2e-6, 0.7e-6) == pytest.approx(100e-6)
    with pytest.raises(waveforms.WaveformError):
        waveforms.mean_current(time, charge, 0.7e-6, 0.2e-6)


def test_term_errors_sign_and_scale():
    print("comparing read terms with netlist terms")
    unit = 1.0
    plates = {bit: 2 ** bit * unit for bit in range(10)}
    plates[9] += 3
    array = ArrayCapacitance(plates, unit, 12.0, {bit: 2 ** bit for bit in range(5)}, 43.0)
    step = array.step_lsb()
    assert step == pytest.approx(1024 * 12 / (43 * 1027))
    exact = {bit: array.term_lsb(bit) / step for bit in range(5, 10)}
    assert max(abs(e) for e in term_errors(exact, array).values()) == pytest.approx(0, abs=1e-12)
    flipped = {bit: -value for bit, value in exact.items()}
    assert term_errors(flipped, array)[9] == pytest.approx(-2 * array.term_lsb(9))
    doubled = {bit: 2 * value for bit, value in exact.items()}
    assert term_errors(doubled, array)[9] == pytest.approx(array.term_lsb(9))
