#!/usr/bin/env python3
"""Parallel fingers of an extracted cell merged into one device each"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oursarcal.netlist import NetlistError, spice_number  # noqa: E402

# Kit transistors whose fingers are merged; resistors, capacitors and other devices are kept
MERGED_MODELS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(RuntimeError):
    """The extracted netlist cannot be read."""


def parameters(words, line):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise MergeError(f"parameter without a value in: {line}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def number(text, line):
    try:
        return spice_number(text)
    except NetlistError as error:
        raise MergeError(f"{error} in: {line}") from None


def merge(text):
    """Return the netlist with every set of parallel fingers as one device, and a summary."""
    lines = text.replace("\n+", " ").splitlines()
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            kept.append(("line", line))
            continue
        model = words[5]
        if not MERGED_MODELS.match(model):
            kept.append(("line", line))
            continue
        drain, gate, source, body = words[1:5]
        values = parameters(words[6:], line)
        if "w" not in values or "l" not in values:
            raise MergeError(f"transistor without w or l: {line}")
        # Drain and source swap freely in a symmetric device
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, body, values["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "fingers": []}
            kept.append(("group", key))
        groups[key]["fingers"].append(values)

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        model, _, gate, body, length = item
        fingers = group["fingers"]
        totals = {name: sum(number(finger.get(name, "0"), group["name"]) for finger in fingers)
                  for name in SUMMED}
        widths = {finger["w"] for finger in fingers}
        if len(widths) != 1:
            raise MergeError(f"fingers of {group['name']} differ in width: {sorted(widths)}")
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                   f"w={totals['w']:.6g} l={length} nf={len(fingers)} ad={totals['ad']:.6g} "
                   f"as={totals['as']:.6g} pd={totals['pd']:.6g} ps={totals['ps']:.6g}")
    fingers = sum(len(group["fingers"]) for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="netlist that Magic extracted")
    parser.add_argument("merged", type=Path, help="netlist to write")
    arguments = parser.parse_args(argv)

    print(f"merging the parallel fingers of {arguments.extracted}")
    try:
        text = arguments.extracted.read_text()
        merged, fingers, devices = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(merged)
    print(f"wrote {arguments.merged}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
