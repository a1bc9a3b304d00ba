"""Controller supply estimate tests."""

from pathlib import Path

import pytest

from oursarcal import controller_power
from oursarcal.controller_power import PowerError

CASES = Path(__file__).parent / "cases"


def test_report_total_gives_current():
    text = (CASES / "controller_power_report.txt").read_text()
    power = controller_power.parse_power_report(text)
    assert power == pytest.approx(1.8e-4, rel=1e-6)
    assert controller_power.current_ua(power) == pytest.approx(100.0, rel=1e-6)


def test_report_takes_total_column():
    # Internal, switching and leakage come first on the row and must not be taken.
    text = (CASES / "controller_power_report.txt").read_text()
    assert controller_power.parse_power_report(text) != pytest.approx(1.4e-4)


def test_garbled_report_raises():
    text = (CASES / "controller_power_garbled.txt").read_text()
    with pytest.raises(PowerError, match="Total"):
        controller_power.parse_power_report(text)


def test_report_in_other_unit_raises():
    text = (CASES / "controller_power_report.txt").read_text().replace("(Watts)", "(mW)")
    with pytest.raises(PowerError, match="Watts"):
        controller_power.parse_power_report(text)


def test_empty_report_raises():
    with pytest.raises(PowerError):
        controller_power.parse_power_report("")


def test_stimulus_reads_window_and_rows():
    stimulus = controller_power.read_stimulus(CASES / "controller_stimulus_reset.txt")
    assert stimulus.window == (4, 36)
    assert len(stimulus.rows) == 40
    assert stimulus.rows[0] == [0, 0, 1, 1, 0, 0, 0]


def test_garbled_stimulus_raises():
    with pytest.raises(PowerError, match=":4:"):
        controller_power.read_stimulus(CASES / "controller_stimulus_garbled.txt")


def test_missing_stimulus_raises(tmp_path):
    with pytest.raises(PowerError, match="no stimulus"):
        controller_power.read_stimulus(tmp_path / "absent.txt")


def test_window_outside_stimulus_raises(tmp_path):
    with pytest.raises(PowerError, match="outside"):
        controller_power.estimate(CASES / "controller_stimulus_reset.txt", (30, 50), tmp_path)


def test_typical_sequence_end_to_end(tmp_path):
    print("running the typical sequence and a reset-only sequence")
    typical = controller_power.estimate(controller_power.TYPICAL_STIMULUS, folder=tmp_path / "typical")
    idle = controller_power.estimate(CASES / "controller_stimulus_reset.txt", folder=tmp_path / "idle")
    print(f"typical {typical.current_ua:.1f} uA, held in reset {idle.current_ua:.1f} uA")

    # The gate-level netlist converts the four levels of the recorded run
    assert typical.codes == [51, 511, 512, 972]
    assert typical.current_ua == pytest.approx(typical.power_w / 1.8 * 1e6)
    assert 0 < idle.current_ua < typical.current_ua
