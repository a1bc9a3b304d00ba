"""Converter bench analysis"""

import numpy as np
import pytest

from oursarcal import converter_bench as bench
from oursarcal.converter_bench import PERIOD, Plan

VDD = 1.8
STEP = 0.05e-9


def square(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def synthetic(plan, codes, readout, currents):
    """Waveforms of an ideal controller that reports the given codes and readout."""
    time = np.arange(0.0, plan.stop_time() + 5e-9, STEP)
    table = {"time": time}
    phase = (time - (bench.FIRST_EDGE + 0.5e-9)) % PERIOD
    table["clk"] = np.where(phase < PERIOD / 2, VDD, 0.0)
    ready_at = plan.sampling_instant(0) - bench.SAMPLING_CYCLE * PERIOD
    table["ready"] = np.where(time >= ready_at, VDD, 0.0)
    reset = np.full_like(time, VDD)
    valid = np.zeros_like(time)
    data = {b: np.zeros_like(time) for b in range(10)}
    for index in range(plan.conversions):
        instant = plan.sampling_instant(index)
        valid_start = instant + (bench.VALID_CYCLE - bench.SAMPLING_CYCLE) * PERIOD
        reset[(time >= instant) & (time < valid_start)] = 0.0
        valid += square(time, valid_start, valid_start + PERIOD)
        for b in range(10):
            if (codes[index] >> b) & 1:
                data[b] += square(time, valid_start, valid_start + 16 * PERIOD)
    table["reset"] = reset
    table["valid"] = valid
    for b in range(10):
        table[f"data{b}"] = np.minimum(data[b], VDD)
    read = {b: np.zeros_like(time) for b in range(10)}
    for item, value in enumerate(readout):
        start, stop = plan.read_window(item)
        for b in range(10):
            if (value % 1024 >> b) & 1:
                read[b] += square(time, start, stop)
    for b in range(10):
        table[f"rd{b}"] = read[b]
    for name, current in currents.items():
        table[f"q_{name}"] = current * time
    for name in ("rst_n", "cal_en", "cal_fine"):
        table[name] = np.full_like(time, VDD)
    for name in ("calibrate", "cal_repeat1", "cal_repeat0", "comp") + tuple(
            f"read_sel{b}" for b in range(4)):
        table[name] = np.zeros_like(time)
    return table


@pytest.fixture
def plan():
    return Plan("drawn", VDD, 1.2, 0.6)


READOUT = [-2, 12, -8, -16, 16, -4, 3, -5, 9, 33, 14, 18, 1]
CURRENTS = {"vdd": 150e-6, "vref": 12e-6, "vcm": 1e-6}


def test_codes_errors_and_readout(plan):
    print("reading codes from ideal controller waveforms")
    result = bench.analyse(synthetic(plan, [51, 513, 510, 972], READOUT, CURRENTS), plan)
    assert result.codes == [51, 513, 510, 972]
    assert result.errors == [0, 2, -2, 0]
    assert result.terms == {5: -2 / 16, 6: 12 / 16, 7: -0.5, 8: -1.0, 9: 1.0}
    assert result.residue_sums == {5: -4, 6: 3, 7: -5, 8: 9, 9: 33}
    assert (result.offset_code, result.base_code, result.mode) == (14, 18, 1)


def test_supply_known_currents(plan):
    result = bench.analyse(synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS), plan)
    assert result.supply["vdd"] == pytest.approx(150e-6, rel=1e-6)
    assert result.supply["vref"] == pytest.approx(12e-6, rel=1e-6)
    assert result.supply["vcm"] == pytest.approx(1e-6, rel=1e-6)


def test_stimulus_window(plan):
    result = bench.analyse(synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS), plan)
    first, stop = result.window
    assert stop - first == 64
    assert result.stimulus[first] == (1, 0, 1, 1, 0, 0, 0)


def test_missing_vector_fails(plan):
    table = synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS)
    del table["valid"]
    with pytest.raises(bench.BenchError, match="valid"):
        bench.analyse(table, plan)


def test_short_record_fails(plan):
    table = synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS)
    keep = table["time"] < plan.stop_time() - 100e-9
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.analyse({name: values[keep] for name, values in table.items()}, plan)


def test_late_sampling_fails(plan):
    table = synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS)
    table["reset"] = np.roll(table["reset"], int(PERIOD / STEP))
    with pytest.raises(bench.BenchError, match="sampling instant"):
        bench.analyse(table, plan)


def test_comparator_ignored_in_reset(plan):
    table = synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS)
    table["rst_n"] = np.where(table["time"] < 1e-6, 0.0, VDD)
    table["comp"] = np.where(table["time"] < 0.5e-6, VDD / 2, 0.0)
    result = bench.analyse(table, plan)
    assert result.stimulus[0] == (0, 0, 1, 1, 0, 0, 0)
    table["comp"] = np.where(table["time"] < 1.5e-6, VDD / 2, 0.0)
    with pytest.raises(bench.waveforms.WaveformError, match="undecided"):
        bench.analyse(table, plan)


def test_undecided_logic_fails(plan):
    table = synthetic(plan, [51, 511, 512, 972], READOUT, CURRENTS)
    table["data3"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(bench.waveforms.WaveformError, match="undecided"):
        bench.analyse(table, plan)


def make_result(errors, terms, plan=None):
    levels = bench.SKEWED_CODES if plan is not None and plan.skewed else bench.CODES
    codes = [code + error for code, error in zip(levels * 2, errors)]
    mode = 0 if plan is not None and not plan.fine else 1
    return bench.Result(codes, errors, terms, {}, 16, 16, mode, {}, [], (0, 64))


def skewed_array():
    from oursarcal.array_terms import ArrayCapacitance
    plates = {bit: float(2 ** bit) for bit in range(10)}
    plates[9] += 3
    plates[6] += 1
    plates[5] += 3
    return ArrayCapacitance(plates, 1.0, 12.0, {bit: float(2 ** bit) for bit in range(5)}, 43.0)


@pytest.mark.parametrize("errors, worst", [([0, -2, 1, 0], 2), ([0, 1, -2, 0], 2),
                                           ([3, 0, 0, -1], 3), ([-1, 0, 0, 3], 3)])
def test_worst_error_both_orders(plan, errors, worst):
    array = skewed_array()
    terms = {bit: array.term_lsb(bit) / (array.step_lsb() * plan.swing) for bit in range(5, 10)}
    values = bench.figures(make_result(errors, terms), array, plan)
    assert values["worst_error_lsb"] == worst
    assert values["worst_term_error_lsb"] == pytest.approx(0, abs=1e-4)


def test_worst_term_error_both_orders(plan):
    array = skewed_array()
    step = array.step_lsb() * plan.swing
    exact = {bit: array.term_lsb(bit) / step for bit in range(5, 10)}
    first = {**exact, 9: exact[9] + 0.5 / step, 5: exact[5] - 0.2 / step}
    second = {**exact, 9: exact[9] + 0.2 / step, 5: exact[5] - 0.5 / step}
    for terms in (first, second):
        values = bench.figures(make_result([0, 0, 0, 0], terms), array, plan)
        assert values["worst_term_error_lsb"] == pytest.approx(0.5, abs=1e-4)


def test_fine_terms_at_the_coarse_step_fail(plan):
    print("judging fine-step terms that were counted in coarse steps")
    array = skewed_array()
    coarse = {bit: array.term_lsb(bit) / array.step_lsb() for bit in range(5, 10)}
    values = bench.figures(make_result([0, 0, 0, 0], coarse), array, plan)
    assert plan.swing == pytest.approx(0.5)
    assert values["step_lsb"] == pytest.approx(round(array.step_lsb() / 2, 4))
    worst = max(abs(array.term_lsb(bit)) for bit in range(5, 10)) / 2
    assert values["worst_term_error_lsb"] == pytest.approx(worst, abs=1e-4)


def test_plan_kinds():
    assert Plan("skewed", VDD, 1.2, 0.6).swing == 1.0
    assert Plan("fine_skewed", VDD, 1.2, 0.6).skew == bench.FINE_SKEW
    assert Plan("drawn", VDD, 1.2, 0.6).conversions == 4
    assert Plan("skewed", VDD, 1.2, 0.6).conversions == 8
    with pytest.raises(bench.BenchError, match="kind"):
        Plan("nokind", VDD, 1.2, 0.6)


def test_read_order_changes_one_bit():
    order = bench.READ_ORDER
    assert sorted(order) == list(range(bench.READ_ITEMS))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_raw_error_from_second_half():
    skewed = Plan("skewed", VDD, 1.2, 0.6)
    array = skewed_array()
    terms = {bit: array.term_lsb(bit) / array.step_lsb() for bit in range(5, 10)}
    values = bench.figures(make_result([0, 0, 1, 0, 2, 0, -1, -2], terms, skewed), array, skewed)
    assert values["worst_error_lsb"] == 1
    assert values["raw_error_lsb"] == 2
    assert values["raw_code_112"] == 114
    assert values["raw_code_912"] == 910
    assert values["code_512"] == 513


def raw_record(plan, spikes):
    """VIN at 0.6 V with triangular spikes given as (time, height), RESET as the controller drives it."""
    time = np.arange(0.0, plan.stop_time() + 5e-9, STEP)
    reset = np.full_like(time, VDD)
    for index in range(plan.conversions):
        instant = plan.sampling_instant(index)
        reset[(time >= instant) & (time < instant + (bench.VALID_CYCLE - bench.SAMPLING_CYCLE) * PERIOD)] = 0.0
    vin = np.full_like(time, 0.6)
    for at, height in spikes:
        vin += height * np.clip(1 - np.abs(time - at) / 1e-9, 0, None)
    return {"time": time, "v(vin)": vin, "v(reset)": reset}


@pytest.mark.parametrize("first, second", [(-0.3, -0.1), (-0.1, -0.3)])
def test_input_kick_lowest_in_either_conversion(plan, first, second):
    print("finding the input kick inside the conversions")
    spikes = [(plan.sampling_instant(0) + 20e-9, first),
              (plan.sampling_instant(2) + 20e-9, second),
              (plan.sampling_instant(3) + 200e-9, 0.45)]
    lowest, highest = bench.input_kick(raw_record(plan, spikes), plan)
    assert lowest == pytest.approx(0.3, abs=1e-6)
    assert highest == pytest.approx(1.05, abs=1e-6)


def test_input_kick_ignores_tracking(plan):
    # Spikes while tracking, before the sampling instant and after RESET rises
    spikes = [(plan.sampling_instant(1) - 30e-9, -0.5),
              (plan.sampling_instant(1) + (bench.VALID_CYCLE - bench.SAMPLING_CYCLE + 1) * PERIOD, 0.9)]
    lowest, highest = bench.input_kick(raw_record(plan, spikes), plan)
    assert (lowest, highest) == (pytest.approx(0.6), pytest.approx(0.6))


def test_input_kick_needs_every_conversion(plan):
    record = raw_record(plan, [])
    record["v(reset)"] = np.full_like(record["time"], VDD)
    with pytest.raises(bench.BenchError, match="sampling instant 0"):
        bench.input_kick(record, plan)
    del record["v(vin)"]
    with pytest.raises(bench.BenchError, match="vin"):
        bench.input_kick(record, plan)


def test_decision_levels(plan):
    time = np.arange(0.0, 200e-9, STEP)
    latch = np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    record = {"time": time, "v(latch)": latch, "v(xdut.top)": 0.6 + 1e-3 * time / 1e-9,
              "v(vcm)": np.full_like(time, 0.6)}
    edges, levels = bench.decision_levels(record, plan)
    assert edges[:2] * 1e9 == pytest.approx([31.225, 93.725], abs=1e-3)
    assert levels[:2] == pytest.approx([30.975e-3, 93.475e-3], abs=1e-6)


SIMULATOR_LOG = """Transient timepoints = 23456
Accepted timepoints = 22000
Rejected timepoints = 1456
Total analysis time (seconds) = 301.5
"""


def test_simulator_statistics():
    found = bench.simulator_statistics("Total iterations = 5\n" + SIMULATOR_LOG)
    assert found == {"time_points": 22000, "rejected_points": 1456, "analysis_s": 301.5}
    with pytest.raises(bench.BenchError, match="Accepted timepoints"):
        bench.simulator_statistics(SIMULATOR_LOG.replace("Accepted", "Taken"))


def write_run(folder, codes, levels):
    folder.mkdir()
    lines = [f"code_{ideal} = {code}" for ideal, code in zip(bench.CODES, codes)]
    lines += ["term_9_lsb = 0.25", "offset_code = 15", "vin_min_v = 0.04", "simulation_s = 300"]
    (folder / bench.FIGURES).write_text("\n".join(lines) + "\n")
    (folder / bench.DECISIONS).write_text("".join(f"{31.25 + 62.5 * i:.4f} {v:.5f}\n"
                                                  for i, v in enumerate(levels)))


def test_compare_runs(tmp_path):
    print("comparing a run with its tight-tolerance twin")
    write_run(tmp_path / "a", [51, 511, 512, 972], [10.0, -3.0, 0.5])
    write_run(tmp_path / "b", [51, 511, 512, 972], [10.02, -3.05, 0.5])
    differ, change = bench.compare_runs(tmp_path / "a", tmp_path / "b")
    assert differ == [] and change == pytest.approx(0.05, abs=1e-9)
    write_run(tmp_path / "c", [51, 512, 512, 972], [10.0, -3.0, 0.5])
    differ, change = bench.compare_runs(tmp_path / "a", tmp_path / "c")
    assert differ == ["code_511"] and change == 0


def test_compare_runs_bad_input(tmp_path):
    write_run(tmp_path / "a", [51, 511, 512, 972], [10.0, -3.0, 0.5])
    write_run(tmp_path / "b", [51, 511, 512, 972], [10.0, -3.0])
    with pytest.raises(bench.BenchError, match="decisions"):
        bench.compare_runs(tmp_path / "a", tmp_path / "b")
    (tmp_path / "b" / bench.FIGURES).write_text("code_51 is 51\n")
    with pytest.raises(bench.BenchError, match="not a figure"):
        bench.compare_runs(tmp_path / "a", tmp_path / "b")
    with pytest.raises(bench.BenchError, match="not found"):
        bench.compare_runs(tmp_path / "a", tmp_path / "missing")
