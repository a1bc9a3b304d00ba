#!/usr/bin/env python3
"""Datasheet plots from a model run"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oursarcal import model, model_bench  # noqa: E402

DEFAULT_RUN = ROOT / "build/signoff/oursarcal/spec/model/tt"
COLOURS = {"raw": "tab:gray", "fine": "tab:blue", "coarse": "tab:orange"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN,
                        help="model bench run folder holding model.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--name", help="name of the run, printed on the plots (default: the folder)")
    parser.add_argument("--coarse", action="store_true",
                        help="draw the coarse mode beside the fine one on the DNL and INL plot")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Rebuild the instances of the run in each mode
    record_path = args.run / model_bench.RECORD
    if not record_path.is_file():
        print(f"no {record_path}; run the model bench first", file=sys.stderr)
        return 1
    record = json.loads(record_path.read_text())
    modes = ["fine", "coarse"] if args.coarse else ["fine"]
    try:
        parameters = {mode: model_bench.parameters_of(record, mode) for mode in modes}
    except model.ModelError as error:
        print(f"{record_path}: {error}", file=sys.stderr)
        return 1
    folder = args.run.relative_to(ROOT) if args.run.is_relative_to(ROOT) else args.run
    run_name = f"{args.name}, model bench at {folder.name}" if args.name else f"{folder}"
    print(f"plots from {run_name}: corner {record['corner']}, {record['instances']} instances, "
          f"seed {record['seed']}, CAL_REPEAT = {record['repeats']}, modes {', '.join(modes)}")
    results = {}
    for mode in modes:
        print(f"simulating {record['instances']} instances in {mode} mode", flush=True)
        results[mode] = model.simulate(parameters[mode], record["repeats"], record["instances"],
                                       record["seed"])

    # Pick the instance at the median calibrated DNL in fine mode
    worst = results["fine"].linearity[True].worst_dnl
    index = int(np.argsort(worst)[len(worst) // 2])
    summary = ", ".join(f"{mode} {results[mode].linearity[True].worst_dnl[index]:.3f}"
                        for mode in modes)
    print(f"instance {index}: calibrated DNL {summary} LSB, "
          f"raw {results['fine'].linearity[False].worst_dnl[index]:.3f} LSB")

    # Draw DNL and INL before and after calibration, fine mode on top
    traces = [("raw", results["fine"].linearity[False])]
    traces += [(mode, results[mode].linearity[True]) for mode in reversed(modes)]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    codes = np.arange(1, model.CODES - 1)
    for mode, lines in traces:
        label = "raw" if mode == "raw" else f"calibrated, {mode} step"
        axes[0].plot(codes, lines.dnl[index], lw=0.6, color=COLOURS[mode], label=label)
        axes[1].plot(np.arange(1, model.CODES), lines.inl[index], lw=0.8, color=COLOURS[mode],
                     label=label)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"Model at {record['corner']}, instance {index} of {record['instances']}",
                      fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.005, f"run {run_name}", fontsize=6)
    figure.tight_layout()
    args.out.mkdir(parents=True, exist_ok=True)
    linearity_png = args.out / "model_linearity.png"
    figure.savefig(linearity_png, dpi=90)
    print(f"wrote {linearity_png}")

    # Draw the calibrated spectrum of the same instance in fine mode
    codes_fine = results["fine"].codes[True]
    samples = codes_fine[index].astype(float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    full_scale = (model.CODES / 2) ** 2 * (model.RECORD / 2) ** 2
    power_db = 10 * np.log10(np.maximum(spectrum, 1e-30) / full_scale)
    frequency = np.arange(spectrum.size) / model.RECORD * model.SAMPLE_RATE / 1e3
    sndr = float(model.sndr_db(codes_fine[index:index + 1])[0])
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(frequency[1:], power_db[1:], lw=0.5, color=COLOURS["fine"])
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model at {record['corner']}, fine step, instance {index}: {model.RECORD} "
                   f"samples, bin {model.SINE_BIN}, SNDR {sndr:.1f} dB", fontsize=9)
    figure.text(0.01, 0.005, f"run {run_name}", fontsize=6)
    figure.tight_layout()
    spectrum_png = args.out / "model_spectrum.png"
    figure.savefig(spectrum_png, dpi=90)
    print(f"wrote {spectrum_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
