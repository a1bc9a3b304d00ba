"""Model bench and TOP attenuation"""

import json
from dataclasses import replace

import pytest

from oursarcal import attenuation, block_runs, model, model_bench
from test_model import array, parameters


def blocks(**changes):
    values = dict(unit_capacitance=5.45e-15, unit_sigma=0.0029, noise_top=0.16e-3,
                  offset_nominal_top=-0.05e-3, offset_top=[0.9e-3, -1.1e-3],
                  offset_sigma_top=1.0e-3, tau_curve=[(0.0, 0.03e-9), (0.9, 0.4e-9)],
                  tau_worst=0.4e-9, thd_dbc=-66.0, seconds={}, older_unit_sigma=0.0196)
    values.update(changes)
    return block_runs.BlockFigures(**values)


def test_top_devices_gives_back_the_attenuation():
    drawn = array()
    built = model.build(parameters(array=drawn, top_devices=0.7e-12), 1, mismatch=False)
    found = attenuation.top_devices(drawn, float(built.attenuation[0]))
    assert found == pytest.approx(0.7e-12, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("attenuation = 8.521110e-01\n", None),
    ("no figure here\n", "expected one"),
    ("attenuation = 8.5e-01\nattenuation = 8.5e-01\n", "expected one"),
    ("attenuation = 1.2\n", "outside"),
])
def test_attenuation_log(text, message):
    if message is None:
        assert attenuation.read_attenuation(text) == pytest.approx(0.852111)
    else:
        with pytest.raises(attenuation.AttenuationError, match=message):
            attenuation.read_attenuation(text)


def test_parameters_take_the_block_figures():
    found = model_bench.parameters_from(array(), 0.85, blocks(), 1.2, 27.0)
    assert found.noise == 0.16e-3
    assert found.offset_sigma == 1.0e-3
    assert found.tau_curve == ((0.0, 0.03e-9), (0.9, 0.4e-9))


def test_garbled_block_figures_fail():
    with pytest.raises(model.ModelError, match="noise"):
        model_bench.parameters_from(array(), 0.85, blocks(noise_top=float("nan")), 1.2, 27.0)


# Modes
def test_modes_set_the_swing_of_the_calibration_plates():
    print("putting the converter in each mode at VCM = 0.6 V and VREF = 1.2 V")
    assert model_bench.in_mode(parameters(), "fine", 0.6).calibration_swing == 0.5
    assert model_bench.in_mode(model.fine_mode(parameters(), 0.6), "coarse", 0.6) == parameters()
    with pytest.raises(model.ModelError, match="unknown calibration mode"):
        model_bench.in_mode(parameters(), "medium", 0.6)


def test_window_is_15_fine_steps():
    print("checking the offset window of the known array in both modes")
    fine = model_bench.in_mode(parameters(), "fine", 0.6)
    # 15 steps of 0.12856 LSB of 1.171875 mV
    assert model_bench.window_mv(fine) == pytest.approx(2.2599, abs=1e-3)
    assert model_bench.window_mv(parameters()) == pytest.approx(2 * 2.2599, abs=2e-3)


def test_older_set_runs_in_coarse_mode_at_its_sigma():
    print("building the older model set's case from fine-mode parameters")
    older = model_bench.older_set(model.fine_mode(parameters(), 0.6), 0.0196)
    assert older.calibration_swing == 1.0
    assert older.unit_sigma == 0.0196
    assert older.offset_sigma == parameters().offset_sigma


@pytest.mark.parametrize("changes, error", [
    ({9: 3.0}, -0.003015), ({9: 3.0, 5: -3.0}, 0.0), ({4: -0.31}, -0.01), ({0: 0.031}, 0.001),
])
def test_lower_bits_error(changes, error):
    print(f"checking the lower bits' error with {changes} units added")
    assert model_bench.lower_bits_error(array(changes)) == pytest.approx(error, abs=1e-6)


@pytest.fixture(scope="module")
def judged():
    print("judging 20 instances at seed 3 in both modes")
    return model_bench.judge(parameters(), 0.6, count=20, seed=3)


def test_judge_prints_every_figure_of_both_modes(judged):
    names = ["dnl_p95_lsb", "inl_p95_lsb", "sndr_median_db", "cal_fault_count",
             "dnl_below_raw_lsb", "dnl_p95_repeat1_lsb", "inl_p95_repeat1_lsb",
             "sndr_median_repeat1_db", "cal_fault_count_repeat1",
             "raw_dnl_p95_lsb", "raw_inl_p95_lsb", "raw_sndr_median_db"]
    names += [name.replace("_lsb", "_coarse_lsb").replace("_db", "_coarse_db")
              if name.endswith(("_lsb", "_db")) else f"{name}_coarse"
              for name in names[:9]]
    assert sorted(judged) == sorted(names)


def test_judge_takes_the_same_instances_in_both_modes(judged):
    print("judging fine and coarse mode apart from the bench on the same 20 instances")
    fine = model.evaluate(model.fine_mode(parameters(), 0.6), 8, 20, 3)
    coarse = model.evaluate(parameters(), 8, 20, 3)
    assert judged["dnl_p95_lsb"] == round(fine.dnl_p95, 4)
    assert judged["dnl_p95_coarse_lsb"] == round(coarse.dnl_p95, 4)
    assert judged["raw_dnl_p95_lsb"] == round(fine.raw_dnl_p95, 4) == round(coarse.raw_dnl_p95, 4)
    assert fine.dnl_p95 != coarse.dnl_p95
    assert judged["dnl_below_raw_lsb"] == round(fine.raw_dnl_p95 - fine.dnl_p95, 4)
    assert judged["dnl_below_raw_coarse_lsb"] == round(coarse.raw_dnl_p95 - coarse.dnl_p95, 4)


def test_judge_refuses_modes_on_other_instances(monkeypatch):
    print("judging a coarse mode whose instances are drawn at another sigma")
    plain = model_bench.in_mode

    def drifting(parameters, mode, vcm):
        found = plain(parameters, mode, vcm)
        return replace(found, unit_sigma=0.004) if mode == "coarse" else found

    monkeypatch.setattr(model_bench, "in_mode", drifting)
    with pytest.raises(model.ModelError, match="raw figures differ"):
        model_bench.judge(parameters(), 0.6, count=10, seed=3)


def test_older_set_judges_the_same_instances_in_coarse_mode():
    print("judging 20 instances at the older model set's sigma")
    values = model_bench.judge_older_set(model.fine_mode(parameters(), 0.6), 0.0196, 20, 3)
    alone = model.evaluate(replace(parameters(), unit_sigma=0.0196), 8, 20, 3)
    assert values == {"older_set_unit_sigma_pct": 1.96,
                      "older_set_dnl_p95_lsb": round(alone.dnl_p95, 4),
                      "older_set_raw_dnl_p95_lsb": round(alone.raw_dnl_p95, 4),
                      "older_set_cal_fault_count": alone.faults}
    assert alone.raw_dnl_p95 > 0.5


# Records
def test_record_holds_both_modes_and_the_older_set(tmp_path):
    print("writing a record and reading each mode back")
    record = model_bench.record_of("tt", 0.6, parameters(), blocks(), {"dnl_p95_lsb": 0.3})
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    back = json.loads(path.read_text())
    assert model_bench.parameters_of(back, "fine") == model.fine_mode(parameters(), 0.6)
    assert model_bench.parameters_of(back, "coarse") == parameters()
    assert model_bench.older_set_of(back) == replace(parameters(), unit_sigma=0.0196)


def test_record_without_modes_fails():
    print("reading a record of the coarse-only bench")
    record = {"parameters": model.to_record(parameters())}
    with pytest.raises(model.ModelError, match="no fine mode"):
        model_bench.parameters_of(record, "fine")
    with pytest.raises(model.ModelError, match="no older model set"):
        model_bench.older_set_of(record)


def test_record_round_trip(tmp_path):
    record = model.to_record(parameters())
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    assert model.from_record(json.loads(path.read_text())) == parameters()


def test_incomplete_record_fails():
    record = model.to_record(parameters())
    del record["array"]["plates"]
    with pytest.raises(model.ModelError, match="incomplete"):
        model.from_record(record)


def test_smaller_bridge_makes_the_step_finer():
    coarse = parameters()
    halved = model_bench.with_bridge(coarse, 6)
    step = model.build(coarse, 1, mismatch=False).step.sum() / 31
    fine = model.build(halved, 1, mismatch=False).step.sum() / 31
    # X loses 6 of its 47 units, so the step falls to 6/12 x 47/41 of its value
    assert 0.54 < fine / step < 0.61
    assert halved.bridge_units == 6
    assert halved.offset_sigma == coarse.offset_sigma
    assert halved.array.x_total == pytest.approx(coarse.array.x_total - coarse.array.bridge / 2)
