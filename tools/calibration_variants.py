#!/usr/bin/env python3
"""Calibrated and raw DNL of design variants, from model runs"""

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oursarcal import model, model_bench  # noqa: E402


def equal_wiring(parameters):
    """The array with C0..C4 and CD at the upper plates' capacitance per unit."""
    array = parameters.array
    upper = sum(array.plates[k] for k in range(5, 10)) / sum(2 ** k for k in range(5, 10))
    plates = dict(array.plates)
    for bit in range(5):
        plates[bit] = 2 ** bit * upper
    return replace(parameters, array=replace(array, plates=plates, dummy=upper))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="model bench run folders")
    args = parser.parse_args()

    print("corner  variant                          repeats  calibrated  raw     faults")
    for folder in args.runs:
        record_path = folder / model_bench.RECORD
        if not record_path.is_file():
            print(f"no {record_path}", file=sys.stderr)
            return 1
        record = json.loads(record_path.read_text())
        drawn = model.from_record(record["parameters"])
        attenuation = record["figures"]["attenuation"]
        variants = [
            ("as drawn, 12 Cu bridge", drawn, 8),
            ("as drawn, one repeat", drawn, 1),
            ("lower plates' wiring equalised", equal_wiring(drawn), 8),
            ("3 Cu bridge, 0.3 mV offset sigma", model_bench.finer_step(drawn, attenuation), 8),
        ]
        print(f"{folder}: {record['instances']} instances, seed {record['seed']}")
        for name, parameters, repeats in variants:
            figures = model.evaluate(parameters, repeats, record["instances"], record["seed"])
            print(f"{record['corner']:<7} {name:<32} {repeats:>7}  {figures.dnl_p95:>10.4f}  "
                  f"{figures.raw_dnl_p95:.4f}  {figures.faults:>6}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
