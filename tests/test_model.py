"""Converter model"""

import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from oursarcal import model
from oursarcal.array_terms import ArrayCapacitance

ROOT = Path(__file__).resolve().parents[1]
UNIT = 5.45e-15
STEP = 0.27


def array(extra_units=None, wiring=0.0):
    """Capacitances of a drawn array with extra units on some plates."""
    extra_units = extra_units or {}
    plates = {k: (2 ** k + extra_units.get(k, 0)) * UNIT for k in range(10)}
    calibration = {j: 2 ** j * UNIT for j in range(5)}
    bridge = 12 * UNIT
    x_parasitic = 20e-15
    return ArrayCapacitance(plates, UNIT, bridge, calibration,
                            sum(calibration.values()) + bridge + x_parasitic,
                            top_parasitic=200e-15 + wiring, x_parasitic=x_parasitic)


def parameters(**changes):
    values = dict(array=array(), top_devices=500e-15, vref=1.2, temperature=27.0,
                  unit_capacitance=UNIT, unit_sigma=0.0029, offset_nominal=0.0,
                  offset_sigma=0.85e-3, noise=0.16e-3,
                  tau_curve=((0.0, 0.1e-9), (0.9, 0.3e-9), (1.2, 0.2e-9)))
    values.update(changes)
    return model.Parameters(**values)


def behavioural(errors, offset_lsb=0.0, step=STEP):
    """One instance of the controller testbench's behavioural array, in LSB."""
    capacitor = np.array([2.0 ** k for k in range(10)])
    for bit, error in errors.items():
        capacitor[bit] += error
    total = capacitor.sum() + 1.0
    weight = 1024 * capacitor / total
    zeros = np.zeros(1)
    return model.Instances(
        weight=weight[None, :], dummy=np.array([1024 / total]),
        step=step * 2.0 ** np.arange(5)[None, :], offset=np.array([offset_lsb]),
        attenuation=np.ones(1), noise=zeros, reset_noise=zeros, sampling_noise=zeros,
        terms_exact=(weight[[9, 8, 7, 6, 5]] - 2.0 ** np.array([9, 8, 7, 6, 5]))[None, :])


# Nominal array
def test_ideal_array_converts_exactly():
    instances = model.build(parameters(array=array(), top_devices=0.0), 1, mismatch=False)
    calibration = model.calibrate(replace(instances, noise=np.zeros(1), reset_noise=np.zeros(1)), 1, 0)
    assert np.all(calibration.terms == 0)
    converter = model.Converter(instances, calibration)
    levels = np.array([[0.5, 51.5, 511.5, 512.5, 972.5, 1023.5]])
    assert converter.convert(levels).tolist() == [[0, 51, 511, 512, 972, 1023]]
    lines = model.linearity(converter.transitions())
    assert lines.worst_dnl[0] < 1e-6 and lines.worst_inl[0] < 1e-6


def test_noise_is_referred_through_the_attenuation():
    heavy = parameters(top_devices=2.5e-12, noise=0.2e-3, offset_nominal=0.1e-3)
    instances = model.build(heavy, 1, mismatch=False)
    attenuation = instances.attenuation[0]
    assert attenuation < 0.75
    assert instances.noise[0] == pytest.approx(0.2e-3 / attenuation / heavy.lsb, rel=1e-9)
    assert instances.offset[0] == pytest.approx(0.1e-3 / attenuation / heavy.lsb, rel=1e-9)

    # Decide one input-referred sigma above the offset, which passes 84.1% of the draws
    comparator = model.Comparator(instances, np.random.default_rng(5))
    difference = np.full((1, 200000), instances.offset[0] + instances.noise[0])
    share = comparator.decide(difference).mean()
    assert share == pytest.approx(0.8413, abs=0.005)


def test_attenuation_follows_top_capacitance():
    light = model.build(parameters(top_devices=0.0), 1, mismatch=False).attenuation[0]
    heavy = model.build(parameters(top_devices=1e-12), 1, mismatch=False).attenuation[0]
    assert 0.9 < light < 1.0
    assert heavy < light - 0.1


# Calibration step in both modes
def test_fine_step_is_vcm_over_vref_of_the_coarse_one():
    print("building the known array with its calibration plates swinging to VREF and to VCM")
    coarse = parameters()
    fine = model.fine_mode(coarse, 0.6)
    assert coarse.calibration_swing == 1.0 and fine.calibration_swing == 0.5

    # 1024 s Cb K / (C_X C_all) with Cb = 12 Cu, C_X = 43 Cu + 20 fF and C_all = 1024 Cu
    assert model.step_lsb(coarse) == pytest.approx(0.25712, abs=1e-5)
    assert model.step_lsb(fine) == pytest.approx(0.12856, abs=1e-5)
    steps = [model.build(p, 1, mismatch=False).step[0] for p in (coarse, fine)]
    assert np.allclose(steps[1] / steps[0], 0.5, rtol=1e-12, atol=0)
    assert np.allclose(steps[0] / steps[0][0], 2.0 ** np.arange(5), rtol=1e-12, atol=0)


def test_default_mode_is_coarse():
    print("checking that parameters without a swing keep the coarse step")
    values = dict(array=array(), top_devices=500e-15, vref=1.2, temperature=27.0,
                  unit_capacitance=UNIT, unit_sigma=0.0029, offset_nominal=0.0,
                  offset_sigma=0.85e-3, noise=0.16e-3)
    assert model.Parameters(**values).calibration_swing == 1.0
    assert model.coarse_mode(model.fine_mode(parameters(), 0.6)) == parameters()


def test_both_modes_draw_the_same_instances():
    print("drawing 20 instances at seed 5 in both modes")
    coarse = model.build(parameters(), 20, seed=5)
    fine = model.build(model.fine_mode(parameters(), 0.6), 20, seed=5)
    for name in ("weight", "dummy", "offset", "attenuation", "noise", "reset_noise",
                 "sampling_noise", "terms_exact"):
        assert np.array_equal(getattr(coarse, name), getattr(fine, name)), name
    assert np.allclose(fine.step / coarse.step, 0.5, rtol=1e-12, atol=0)


@pytest.mark.parametrize("swing", [1.0, 0.5])
def test_read_terms_match_the_array_in_each_mode(swing):
    print(f"calibrating the array with 1 Cu on C9 at a swing of {swing} VREF")
    known = model.fine_mode(parameters(array=array({9: 1.0}), noise=0.0, offset_sigma=0.0),
                            swing * 1.2)
    instances = model.build(known, 1, mismatch=False)
    instances = replace(instances, reset_noise=np.zeros(1), sampling_noise=np.zeros(1))
    calibration = model.calibrate(instances, 8, 0)
    step = model.step_lsb(known)
    read = calibration.read_term_steps()[0] * step
    exact = instances.terms_exact[0][::-1]
    assert exact[4] == pytest.approx(0.5, abs=0.01)
    assert np.all(np.abs(read - exact) <= step / 2 + step / 32)


def test_terms_read_at_twice_the_fine_step_fail():
    print("reading fine-mode terms of a known array at the fine step and at twice it")
    instances = behavioural({9: 1.0, 7: -0.5, 5: 0.5}, step=STEP / 2)
    calibration = model.calibrate(instances, 8, 0)
    assert not calibration.fault[0]
    exact = instances.terms_exact[0][::-1]
    tolerance = STEP / 4 + STEP / 64
    right = calibration.term_steps()[0] * STEP / 2
    doubled = calibration.term_steps()[0] * STEP
    assert np.abs(right - exact).max() <= tolerance
    assert np.abs(doubled - exact).max() > 2 * tolerance


def test_fine_calibration_applied_at_the_coarse_step_fails():
    print("converting with fine-mode corrections and the drivers at VREF")
    instances = behavioural({9: 1.0, 7: -0.5, 5: 0.5}, step=STEP / 2)
    calibration = model.calibrate(instances, 8, 0)
    right = model.linearity(model.Converter(instances, calibration).transitions())
    coarse = replace(instances, step=instances.step * 2)
    spoiled = model.linearity(model.Converter(coarse, calibration).transitions())
    raw = model.linearity(model.Converter(instances, calibration, enabled=False).transitions())
    assert right.worst_inl[0] < 0.2
    assert spoiled.worst_inl[0] > 0.6
    assert raw.worst_inl[0] > 0.6


def test_fine_reach_is_half_the_coarse_one():
    print("calibrating 3 Cu on C9 in both modes: within the coarse reach, beyond the fine one")
    errors = {9: 3.0}
    coarse = model.calibrate(behavioural(errors), 8, 0)
    fine = model.calibrate(behavioural(errors, step=STEP / 2), 8, 0)
    assert not coarse.fault[0]
    assert fine.fault[0]


# Known terms
@pytest.mark.parametrize("errors", [{9: 3.0, 6: 1.0}, {9: 3.0, 6: 1.0, 5: 3.0}, {8: -2.0, 7: 1.5}])
def test_terms_match_the_array(errors):
    instances = behavioural(errors)
    calibration = model.calibrate(instances, 8, 0)
    read = calibration.term_steps()[0] * STEP
    assert np.all(np.abs(read - instances.terms_exact[0][::-1]) <= STEP / 2 + STEP / 32)


def test_calibration_removes_known_errors():
    instances = behavioural({9: 3.0, 6: 1.0, 5: 3.0})
    levels = np.array([[112.5, 511.5, 512.5, 912.5]])
    raw = model.Converter(instances, model.calibrate(instances, 1, 0), enabled=False)
    fixed = model.Converter(instances, model.calibrate(instances, 1, 0))
    assert np.abs(raw.convert(levels) - [112, 511, 512, 912]).max() >= 3
    assert np.abs(fixed.convert(levels) - [112, 511, 512, 912]).max() <= 1


@pytest.mark.parametrize("scale", [-1, 2])
def test_wrong_sign_or_factor_of_two_is_caught(scale):
    instances = behavioural({9: 3.0, 6: 1.0, 5: 3.0})
    calibration = model.calibrate(instances, 1, 0)
    right = model.linearity(model.Converter(instances, calibration).transitions())
    wrong = replace(calibration, terms=calibration.terms * scale)
    spoiled = model.linearity(model.Converter(instances, wrong).transitions())
    assert right.worst_dnl[0] < 0.6
    assert spoiled.worst_dnl[0] > 2


def test_base_is_limited_to_31():
    instances = behavioural({9: 3.0, 6: 1.0}, offset_lsb=-4.2)
    calibration = model.calibrate(instances, 1, 0)
    assert calibration.offset_code[0] == 0
    assert calibration.base[0] == 31
    assert calibration.fault[0]


def test_correction_saturates_and_faults():
    instances = behavioural({9: 23.77, 8: 7.92, 7: 7.92, 5: 3.96})
    converter = model.Converter(instances, model.calibrate(instances, 1, 0))
    assert converter.fault[0]
    assert converter.cal_codes.min() == 0


def test_unknown_repeat_count_fails():
    with pytest.raises(model.ModelError, match="CAL_REPEAT"):
        model.calibrate(behavioural({}), 3, 0)


# Against the controller itself
CASES = [
    ({9: 3.0, 6: 1.0}, 0.0, 0),
    ({9: 3.0, 6: 1.0}, 0.1, 3),
    ({9: 3.0, 6: 1.0, 5: 3.0}, -1.3, 1),
    ({9: -2.5, 8: 1.2, 7: -0.7}, 2.6, 2),
    ({9: 3.0, 6: 1.0}, -4.2, 0),
    ({9: 23.77, 8: 7.92, 7: 7.92, 5: 3.96}, 0.0, 0),
]
LEVELS = (51.5, 112.5, 511.5, 512.5, 912.5, 972.5)


@pytest.fixture(scope="module")
def readout_program(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to compare the model with the controller")
    program = tmp_path_factory.mktemp("readout") / "readout.vvp"
    sources = ["tb/sar_ctrl_readout_tb.sv", "tb/array_model.sv", "rtl/sar_ctrl.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], cwd=ROOT, check=True)
    return program


def controller_readout(program, errors, offset, repeat_log):
    arguments = [f"+e{bit}={value}" for bit, value in errors.items()]
    arguments += [f"+offset={offset}", f"+repeat_log={repeat_log}"]
    arguments += [f"+level{index}={level}" for index, level in enumerate(LEVELS)]
    output = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    values = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", output, re.M)}
    assert len(values) == 12 + 1 + len(LEVELS), output
    return values


@pytest.mark.parametrize("errors, offset, repeat_log", CASES)
def test_model_calibrates_as_the_controller(readout_program, errors, offset, repeat_log):
    print(f"controller and model: errors {errors}, offset {offset} LSB, CAL_REPEAT {2 ** repeat_log}")
    read = controller_readout(readout_program, errors, offset, repeat_log)
    instances = behavioural(errors, offset)
    calibration = model.calibrate(instances, 2 ** repeat_log, 0)
    converter = model.Converter(instances, calibration)
    sixteenths = (calibration.terms[0] + 8) >> 4
    assert [read[f"item_{slot}"] for slot in range(5)] == sixteenths.tolist()
    assert [read[f"item_{5 + slot}"] for slot in range(5)] == calibration.residue_sums[0].tolist()
    assert read["item_10"] == calibration.offset_code[0]
    assert read["item_11"] == calibration.base[0]
    codes = converter.convert(np.array([LEVELS]))[0]
    assert [read[f"code_{index}"] for index in range(len(LEVELS))] == codes.tolist()
    if read["cal_fault"]:
        assert converter.fault[0]


# Parameters
@pytest.mark.parametrize("change, message", [
    ({"noise": float("nan")}, "noise"),
    ({"unit_sigma": 0.29}, "fraction"),
    ({"offset_sigma": -1e-3}, "negative"),
    ({"vref": 0.0}, "positive"),
    ({"unit_capacitance": None}, "unit_capacitance"),
    ({"tau_curve": ((0.0, 1e-10),)}, "tau_curve"),
    ({"tau_curve": ((0.0, -1e-10), (1.2, 1e-10))}, "tau_curve"),
    ({"calibration_swing": 0.0}, "calibration_swing"),
    ({"calibration_swing": 2.0}, "calibration_swing"),
    ({"calibration_swing": float("nan")}, "calibration_swing"),
])
def test_garbled_parameters_fail(change, message):
    with pytest.raises(model.ModelError, match=message):
        parameters(**change).check()


def test_array_without_parasitics_fails():
    bare = replace(array(), top_parasitic=None)
    with pytest.raises(model.ModelError, match="parasitic"):
        parameters(array=bare).check()


def test_x_total_below_its_capacitors_fails():
    short = replace(array(), x_total=array().bridge)
    with pytest.raises(model.ModelError, match="x_total"):
        parameters(array=short).check()


def test_x_coupling_to_the_plates_counts_in_the_step():
    print("adding 10 fF from X to the plates, which the step must include")
    coupled = replace(array(), x_total=array().x_total + 10e-15)
    plain = model.step_lsb(parameters())
    assert model.step_lsb(parameters(array=coupled)) == pytest.approx(
        plain * array().x_total / coupled.x_total, rel=1e-9)


# Figures over instances
def test_evaluate_is_repeatable_and_plausible():
    first = model.evaluate(parameters(), 8, 20, seed=3)
    second = model.evaluate(parameters(), 8, 20, seed=3)
    assert first == second
    assert 0.05 < first.raw_dnl_p95 < 0.6
    assert 50 < first.sndr_median < 62
    assert first.faults == 0


def test_noise_costs_dnl_at_one_repeat():
    noisy = parameters(noise=0.6e-3)
    one = model.evaluate(noisy, 1, 40, seed=2)
    eight = model.evaluate(noisy, 8, 40, seed=2)
    assert one.dnl_p95 > eight.dnl_p95


def test_slow_switch_costs_sndr():
    quick = model.evaluate(parameters(), 8, 10, seed=4)
    slow = model.evaluate(parameters(tau_curve=((0.0, 0.2e-9), (0.9, 2.0e-9), (1.2, 0.8e-9))),
                          8, 10, seed=4)
    assert slow.sndr_median < quick.sndr_median - 3


def test_sine_is_coherent():
    held, frequency = model.sine_record(parameters(tau_curve=((0.0, 0.0), (1.2, 0.0))), 1)
    spectrum = np.abs(np.fft.rfft(held[0] - held[0].mean()))
    assert np.argmax(spectrum) == model.SINE_BIN
    assert spectrum[model.SINE_BIN] ** 2 / (spectrum ** 2).sum() > 1 - 1e-9
    assert abs(frequency - 490.97e3) < 10
