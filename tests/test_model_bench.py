"""Model bench and TOP attenuation"""

import json

import pytest

from oursarcal import attenuation, block_runs, model, model_bench
from test_model import array, parameters


def blocks(**changes):
    values = dict(unit_capacitance=5.45e-15, unit_sigma=0.0029, noise_top=0.16e-3,
                  offset_nominal_top=-0.05e-3, offset_top=[0.9e-3, -1.1e-3],
                  offset_sigma_top=1.0e-3, tau_curve=[(0.0, 0.03e-9), (0.9, 0.4e-9)],
                  tau_worst=0.4e-9, thd_dbc=-66.0, seconds={})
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


def test_finer_step_is_about_a_third():
    coarse = parameters()
    finer = model_bench.finer_step(coarse, 0.85)
    step = model.build(coarse, 1, mismatch=False).step.sum() / 31
    fine = model.build(finer, 1, mismatch=False).step.sum() / 31
    # X loses 9 of its 47 units, so the step falls to 3/12 x 47/38 of its value
    assert 0.28 < fine / step < 0.34
    assert finer.offset_sigma == pytest.approx(0.3e-3 * 0.85)
    assert finer.bridge_units == 3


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
