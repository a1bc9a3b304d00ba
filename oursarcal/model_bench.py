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
# Finer calibration step of the next design: a 3 Cu bridge and an offset sigma of 0.3 mV at
# the input, which needs offset cancellation in the comparator
FINER_BRIDGE_UNITS = 3
FINER_OFFSET_SIGMA = 0.3e-3


def parameters_from(array, measured_attenuation, blocks, vref, temperature):
    """Model parameters from the array and the block runs of one corner."""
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


def with_bridge(parameters, units):
    """The same converter with a bridge of another number of units."""
    array = parameters.array
    bridge = array.bridge * units / parameters.bridge_units
    resized = replace(array, bridge=bridge, x_total=array.x_total - array.bridge + bridge)
    return replace(parameters, array=resized, bridge_units=units)


def finer_step(parameters, measured_attenuation):
    """The same converter with a 3 Cu bridge and a smaller comparator offset."""
    return replace(with_bridge(parameters, FINER_BRIDGE_UNITS),
                   offset_sigma=FINER_OFFSET_SIGMA * measured_attenuation)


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
    print(f"model bench at {corner}", flush=True)

    # Read the array and measure its attenuation
    array = array_from_netlist(netlist, header, skewed=False)
    started = monotonic()
    measured = attenuation.measure(folder / "attenuation", header, netlist, vdd, vref, vcm)
    print(f"attenuation {measured:.4f} from an AC run in {monotonic() - started:.0f} s", flush=True)

    # Simulate the blocks
    blocks = block_runs.measure(folder / "blocks", header, netlist)
    parameters = parameters_from(array, measured, blocks, vref, temperature)
    nominal = model.build(parameters, 1, mismatch=False)
    lsb_mv = parameters.lsb * 1e3
    values = {
        "attenuation": round(measured, 4),
        "step_lsb": round(float(nominal.step.sum() / 31), 4),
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

    # Judge 200 instances at the operating condition, then with one repeat
    for repeats, suffix in ((8, ""), (1, "_repeat1")):
        print(f"model: {INSTANCES} instances at CAL_REPEAT = {repeats}", flush=True)
        figures = model.evaluate(parameters, repeats, INSTANCES, SEED)
        values[f"dnl_p95{suffix}_lsb"] = round(figures.dnl_p95, 4)
        values[f"inl_p95{suffix}_lsb"] = round(figures.inl_p95, 4)
        values[f"sndr_median{suffix}_db"] = round(figures.sndr_median, 3)
        values[f"cal_fault_count{suffix}"] = figures.faults
        if repeats == 8:
            values["raw_dnl_p95_lsb"] = round(figures.raw_dnl_p95, 4)
            values["raw_inl_p95_lsb"] = round(figures.raw_inl_p95, 4)
            values["raw_sndr_median_db"] = round(figures.raw_sndr_median, 3)
            values["dnl_below_raw_lsb"] = round(figures.raw_dnl_p95 - figures.dnl_p95, 4)

    # Show what a finer step would give
    print("model: finer step, 3 Cu bridge and 0.3 mV offset sigma", flush=True)
    finer = model.evaluate(finer_step(parameters, measured), 8, INSTANCES, SEED)
    values["finer_step_dnl_p95_lsb"] = round(finer.dnl_p95, 4)
    values["finer_step_raw_dnl_p95_lsb"] = round(finer.raw_dnl_p95, 4)

    # Record the run for the datasheet's plots
    record = {"corner": corner, "repeats": 8, "instances": INSTANCES, "seed": SEED,
              "parameters": model.to_record(parameters), "figures": values,
              "block_seconds": blocks.seconds, "offset_top": blocks.offset_top,
              "thd_dbc": blocks.thd_dbc}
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
