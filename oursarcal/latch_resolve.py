"""Latch resolve time from the latch cell bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from oursarcal import waveforms

DATA_FILE = "latch_resolve.txt"
COLUMNS = ("v(latch)", "v(comp)", "drive")
# Printed in place of a resolve time when a decision is wrong, as the comparator bench does
FAILED_NS = 1000.0
# A LATCH pulse with less drive than this only conditions the latch and is not judged
IDLE_DRIVE_V = 1e-6


class LatchDataError(ValueError):
    """The bench output is missing, damaged or not what the bench writes."""


def trials(table, supply):
    """One record per judged LATCH pulse: start, end, drive, decision and resolve time in ns.

    A pulse is judged when the drive differs from zero. Its decision must follow the sign of
    the drive (COMP high for INP above INN) by the end of the pulse. A pulse whose decision
    differs from the judged one before it is timed from the LATCH edge to the COMP edge.
    """
    time = table["time"]
    latch, comp, drive = table["v(latch)"], table["v(comp)"], table["drive"]
    threshold = supply / 2
    rises = waveforms.crossings(time, latch, threshold, rising=True)
    falls = waveforms.crossings(time, latch, threshold, rising=False)
    if rises.size == 0:
        raise LatchDataError("LATCH never rises")

    records = []
    previous = None
    for start in rises:
        later = falls[falls > start]
        end = later[0] if later.size else time[-1]
        level = float(waveforms.sample(time, drive, start)[0])
        if abs(level) < IDLE_DRIVE_V:
            continue
        expected = int(level > 0)
        try:
            decided = int(waveforms.logic(time, comp, end - 0.1e-9, supply)[0])
        except waveforms.WaveformError:
            decided = None
        timed = previous is not None and expected != previous
        record = {"start": start, "end": end, "drive": level, "expected": expected,
                  "decided": decided, "timed": timed, "resolve_ns": None}
        if timed and decided == expected:
            edges = waveforms.crossings(time, comp, threshold, rising=bool(expected))
            edges = edges[(edges > start) & (edges <= end)]
            if edges.size:
                record["resolve_ns"] = (edges[0] - start) * 1e9
        records.append(record)
        previous = expected
    return records


def worst_resolve_ns(records):
    """Longest resolve time over the timed pulses, or FAILED_NS after a wrong decision."""
    if any(record["decided"] != record["expected"] for record in records):
        return FAILED_NS
    times = [record["resolve_ns"] for record in records if record["timed"]]
    if not times:
        raise LatchDataError("no decision changed sign, so no resolve time was measured")
    if any(value is None for value in times):
        return FAILED_NS
    return max(times)


def load(path):
    try:
        return waveforms.read_table(path, required=COLUMNS)
    except waveforms.WaveformError as error:
        raise LatchDataError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / DATA_FILE)
    parser.add_argument("--supply", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if args.supply is None:
            raise LatchDataError("no supply given: set SIGNOFF_VDD or --supply")
        print(f"reading {args.data} at {float(args.supply):.3f} V")
        records = trials(load(args.data), float(args.supply))
        for number, record in enumerate(records, start=1):
            timed = "" if record["resolve_ns"] is None else f", resolved in {record['resolve_ns']:.3f} ns"
            print(f"trial {number}: drive {record['drive'] * 1e3:+.3f} mV, expected {record['expected']}, "
                  f"decided {record['decided']}{timed}")
        value = worst_resolve_ns(records)
    except LatchDataError as error:
        print(f"latch_resolve: {error}", file=sys.stderr)
        return 1
    if value == FAILED_NS:
        print("a decision is wrong or missing, so the resolve time fails")
    print(f"resolve_ns = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
