"""Comparator offset statistics over mismatch samples"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

BENCH = "comparator_offset"
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


class OffsetDataError(ValueError):
    """A sample is missing, failed or printed something unreadable."""


def read_sample(log):
    """Offset in mV that one sample's run.log printed last."""
    log = Path(log)
    if not log.is_file():
        raise OffsetDataError(f"{log}: no such file")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if not found:
        raise OffsetDataError(f"{log}: no offset_mv line")
    try:
        value = float(found[-1])
    except ValueError:
        raise OffsetDataError(f"{log}: offset_mv is not a number ({found[-1]!r})") from None
    if not np.isfinite(value):
        raise OffsetDataError(f"{log}: offset_mv is {value}")

    # The bench leaves 1000 mV when its search failed
    if abs(value) >= 1000:
        raise OffsetDataError(f"{log}: the search failed (offset_mv = {value})")
    return value


def read_corner(folder, samples):
    """Corner name and the offsets of every sample under one signoff sim --out folder."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise OffsetDataError(f"{runs}: no such folder")

    # Collect the sample folders, one corner each
    indices = {}
    corners = set()
    for path in runs.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match:
            corners.add(match["corner"])
            indices[int(match["index"])] = path
    if len(corners) != 1:
        raise OffsetDataError(f"{runs}: expected the samples of one corner, found {sorted(corners) or 'none'}")
    if sorted(indices) != list(range(1, samples + 1)):
        raise OffsetDataError(f"{runs}: expected samples 1 to {samples}, found {len(indices)}")
    values = [read_sample(indices[index] / "run.log") for index in sorted(indices)]
    return corners.pop(), np.array(values)


def statistics(values):
    """Mean, sigma (sample standard deviation) and 3 sigma, in mV."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise OffsetDataError(f"{values.size} samples, at least 2 are needed")
    sigma = values.std(ddof=1)
    return values.mean(), sigma, 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders of comparator_offset")
    parser.add_argument("--samples", type=int, required=True, help="samples expected at each corner")
    arguments = parser.parse_args(argv)

    rows = []
    try:
        for folder in arguments.folders:
            print(f"reading {arguments.samples} samples in {folder}", file=sys.stderr)
            corner, values = read_corner(folder, arguments.samples)
            rows.append((corner, values.size, *statistics(values)))
    except OffsetDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print one table row a corner
    print("| Corner | Samples | Mean (mV) | Sigma (mV) | 3 sigma (mV) | abs(mean) + 3 sigma (mV) |")
    print("|---|---|---|---|---|---|")
    for corner, count, mean, sigma, three_sigma in rows:
        print(f"| {corner} | {count} | {mean:+.3f} | {sigma:.3f} | {three_sigma:.3f} | {abs(mean) + three_sigma:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
