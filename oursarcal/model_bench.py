"""Model bench"""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path
from time import monotonic

from . import attenuation, block_runs, model
from .converter_bench import BenchError, array_from_netlist, environment
from .netlist import NetlistError

INSTANCES = 200
RECORD = "model.json"
SEED = 1
# The residue searches start from 32 - c0, so the offset must stay within 15 steps
WINDOW_STEPS = 15
# Fine mode keeps the figure names that the rows read; coarse mode adds a suffix
MODES = (("fine", ""), ("coarse", "_coarse"))
OLDER_SET_MODE = "coarse"


def parameters_from(array, measured_attenuation, blocks, vref, temperature):
    """Model parameters from the array and the block runs of one corner, in coarse mode."""
    return model.Parameters(
        array=array,
        top_devices=attenuation.top_devices(array, measured_attenuation),
        vref=vref,
        temperature=temperature,
        unit_capacitance=blocks.unit_capacitance,
        unit_sigma=blocks.unit_sigma,
        offset_nominal=blocks.offset_nominal_top,
        offset_sigma=blocks.offset_sigma_top,
        noise=blocks.noise_top,
        tau_curve=tuple(blocks.tau_curve),
    ).check()


def in_mode(parameters, mode, vcm):
    """The converter with its calibration plates swinging to VCM (fine) or VREF (coarse)."""
    if mode == "fine":
        return model.fine_mode(parameters, vcm).check()
    if mode == "coarse":
        return model.coarse_mode(parameters).check()
    raise model.ModelError(f"unknown calibration mode {mode!r}")


def older_set(parameters, unit_sigma):
    """The same converter in coarse mode at the older model set's unit sigma."""
    return replace(in_mode(parameters, OLDER_SET_MODE, None), unit_sigma=unit_sigma).check()


def with_bridge(parameters, units):
    """The same converter with a bridge of another number of units."""
    array = parameters.array
    bridge = array.bridge * units / parameters.bridge_units
    resized = replace(array, bridge=bridge, x_total=array.x_total - array.bridge + bridge)
    return replace(parameters, array=resized, bridge_units=units)


def window_mv(parameters):
    """Offset at the input that moves the null code by 15 steps, in mV."""
    return WINDOW_STEPS * model.step_lsb(parameters) * parameters.lsb * 1e3


def lower_bits_error(array):
    """Capacitance per unit of C0..C4 against that of C5..C9, less one."""
    lower = sum(array.plates[k] for k in range(5)) / sum(2 ** k for k in range(5))
    upper = sum(array.plates[k] for k in range(5, 10)) / sum(2 ** k for k in range(5, 10))
    return lower / upper - 1


def mode_figures(figures, suffix, repeats):
    """Printed figures of one mode and repeat count, raw ones at the operating condition."""
    tag = suffix if repeats == 8 else f"_repeat{repeats}{suffix}"
    values = {
        f"dnl_p95{tag}_lsb": round(figures.dnl_p95, 4),
        f"inl_p95{tag}_lsb": round(figures.inl_p95, 4),
        f"sndr_median{tag}_db": round(figures.sndr_median, 3),
        f"cal_fault_count{tag}": figures.faults,
    }
    if repeats == 8:
        values[f"dnl_below_raw{suffix}_lsb"] = round(figures.raw_dnl_p95 - figures.dnl_p95, 4)
    return values


def raw_figures(figures):
    return {"raw_dnl_p95_lsb": round(figures.raw_dnl_p95, 4),
            "raw_inl_p95_lsb": round(figures.raw_inl_p95, 4),
            "raw_sndr_median_db": round(figures.raw_sndr_median, 3)}


def judge(parameters, vcm, count=INSTANCES, seed=SEED):
    """Figures of the same fixed-seed instances in both modes, at 8 repeats and at 1.

    With CAL_EN low the calibration plates stay at the mid code, so both modes must give the
    same raw figures. Anything else means that they were not the same instances.
    """
    values, raw = {}, {}
    for mode, suffix in MODES:
        converter = in_mode(parameters, mode, vcm)
        for repeats in (8, 1):
            print(f"model: {count} instances in {mode} mode at CAL_REPEAT = {repeats}", flush=True)
            figures = model.evaluate(converter, repeats, count, seed)
            values.update(mode_figures(figures, suffix, repeats))
            if repeats == 8:
                raw[mode] = raw_figures(figures)
    if raw["fine"] != raw["coarse"]:
        raise model.ModelError(f"raw figures differ between the modes: {raw}")
    values.update(raw["fine"])
    return values


def judge_older_set(parameters, unit_sigma, count=INSTANCES, seed=SEED):
    """Figures of the same instances in coarse mode at the older model set's unit sigma."""
    print(f"model: {count} instances in {OLDER_SET_MODE} mode at the older model set's "
          f"unit sigma of {unit_sigma * 100:.4f} %", flush=True)
    figures = model.evaluate(older_set(parameters, unit_sigma), 8, count, seed)
    return {"older_set_unit_sigma_pct": round(unit_sigma * 100, 4),
            "older_set_dnl_p95_lsb": round(figures.dnl_p95, 4),
            "older_set_raw_dnl_p95_lsb": round(figures.raw_dnl_p95, 4),
            "older_set_cal_fault_count": figures.faults}


def record_of(corner, vcm, parameters, blocks, values):
    """The run as JSON types, with the fine-mode parameters and each mode's swing."""
    fine = in_mode(parameters, "fine", vcm)
    return {"corner": corner, "repeats": 8, "instances": INSTANCES, "seed": SEED, "vcm": vcm,
            "parameters": model.to_record(fine),
            "modes": {mode: in_mode(parameters, mode, vcm).calibration_swing
                      for mode, _ in MODES},
            "older_set": {"mode": OLDER_SET_MODE, "unit_sigma": blocks.older_unit_sigma},
            "figures": values, "block_seconds": blocks.seconds,
            "offset_top": blocks.offset_top, "thd_dbc": blocks.thd_dbc}


def parameters_of(record, mode):
    """Parameters of one mode from a model bench record."""
    try:
        swing = record["modes"][mode]
    except (KeyError, TypeError):
        raise model.ModelError(f"the record has no {mode} mode; rerun the model bench") from None
    return replace(model.from_record(record["parameters"]), calibration_swing=swing).check()


def older_set_of(record):
    """Parameters of the older model set's case from a model bench record."""
    try:
        sigma = record["older_set"]["unit_sigma"]
    except (KeyError, TypeError):
        raise model.ModelError("the record has no older model set; rerun the model bench") from None
    return older_set(parameters_of(record, OLDER_SET_MODE), sigma)


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    temperature = float(environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)
    started = monotonic()
    print(f"model bench at {corner}", flush=True)

    # Read the array and measure its attenuation
    array = array_from_netlist(netlist, header, skewed=False)
    print(f"array: C_all = {array.total * 1e12:.4f} pF, lower five bits "
          f"{lower_bits_error(array) * 100:+.3f} % per unit against the upper five", flush=True)
    measured = attenuation.measure(folder / "attenuation", header, netlist, vdd, vref, vcm)
    print(f"attenuation {measured:.4f} from an AC run in {monotonic() - started:.0f} s", flush=True)

    # Simulate the blocks
    blocks = block_runs.measure(folder / "blocks", header, netlist)
    parameters = parameters_from(array, measured, blocks, vref, temperature)
    fine = in_mode(parameters, "fine", vcm)
    coarse = in_mode(parameters, "coarse", vcm)
    lsb_mv = parameters.lsb * 1e3
    values = {
        "c_all_pf": round(array.total * 1e12, 4),
        "lower_bits_error_pct": round(lower_bits_error(array) * 100, 4),
        "attenuation": round(measured, 4),
        "calibration_swing": round(fine.calibration_swing, 4),
        "step_lsb": round(model.step_lsb(fine), 4),
        "step_coarse_lsb": round(model.step_lsb(coarse), 4),
        "offset_window_mv": round(window_mv(fine), 4),
        "offset_window_coarse_mv": round(window_mv(coarse), 4),
        "unit_sigma_pct": round(blocks.unit_sigma * 100, 4),
        "offset_nominal_mv": round(blocks.offset_nominal_top / measured * 1e3, 4),
        "offset_sigma_mv": round(blocks.offset_sigma_top / measured * 1e3, 4),
        "noise_mv": round(blocks.noise_top / measured * 1e3, 4),
        "noise_lsb": round(blocks.noise_top / measured * 1e3 / lsb_mv, 4),
        "tau_worst_ns": round(blocks.tau_worst * 1e9, 4),
        "instances": INSTANCES,
        "sndr_record": model.RECORD,
        "sndr_bin": model.SINE_BIN,
        "sine_khz": round(model.SINE_BIN / model.RECORD * model.SAMPLE_RATE / 1e3, 3),
    }

    # Judge the same instances in both modes, then at the older model set's matching
    values.update(judge(parameters, vcm))
    values.update(judge_older_set(parameters, blocks.older_unit_sigma))
    values["bench_seconds"] = round(monotonic() - started, 1)

    # Record the run for the datasheet's plots
    record = record_of(corner, vcm, parameters, blocks, values)
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    for name, value in values.items():
        print(f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="converter model over mismatch instances")
    parser.parse_args(argv)
    try:
        run()
    except (BenchError, NetlistError, model.ModelError, attenuation.AttenuationError,
            block_runs.BlockRunError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
