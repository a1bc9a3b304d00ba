"""Comparator offset statistics over mismatch samples"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

BENCH = "comparator_offset"
LOG = "command.log"
OFFSET = "offset_mv"
LATCH = "latch_offset_mv"
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


class OffsetDataError(ValueError):
    """A sample is missing, failed or printed something unreadable."""


def read_sample(log, figure=OFFSET):
    """A figure in mV that one sample's log printed last, the offset at the input by default."""
    log = Path(log)
    if not log.is_file():
        raise OffsetDataError(f"{log}: no such file")
    found = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"),
                       re.MULTILINE)
    if not found:
        raise OffsetDataError(f"{log}: no {figure} line")
    try:
        value = float(found[-1])
    except ValueError:
        raise OffsetDataError(f"{log}: {figure} is not a number ({found[-1]!r})") from None
    if not np.isfinite(value):
        raise OffsetDataError(f"{log}: {figure} is {value}")

    # The bench leaves 1000 mV when its search failed
    if abs(value) >= 1000:
        raise OffsetDataError(f"{log}: the search failed ({figure} = {value})")
    return value


def read_corner(folder, samples, figure=OFFSET):
    """Corner name and one figure of every sample under one signoff sim --out folder."""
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
    values = [read_sample(indices[index] / LOG, figure) for index in sorted(indices)]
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
            _, latch = read_corner(folder, arguments.samples, LATCH)
            rows.append((corner, values.size, *statistics(values), statistics(latch)[2]))
    except OffsetDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print one table row a corner
    print("| Corner | Samples | Mean (mV) | Sigma (mV) | 3 sigma (mV) | abs(mean) + 3 sigma (mV) "
          "| Latch alone, 3 sigma at its inputs (mV) |")
    print("|---|---|---|---|---|---|---|")
    for corner, count, mean, sigma, three_sigma, latch in rows:
        print(f"| {corner} | {count} | {mean:+.3f} | {sigma:.3f} | {three_sigma:.3f} "
              f"| {abs(mean) + three_sigma:.3f} | {latch:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
