"""Block runs for the converter model"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from . import sampling

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
UNIT_DECK = BENCHES / "unit_match.sp"
NOISE_DECK = BENCHES / "comparator_noise.sp"
OFFSET_DECK = BENCHES / "comparator_offset.sp"
SAMPLING_DECK = BENCHES / "sampling.sp"

DECK = "run.sp"
LOG = "run.log"
# Print figures to ten digits, as the deck runs of signoff do, where ngspice would print six
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

# Values that the decks print when their simulation or search failed
FAILED = {"unit_sigma_pct": 100.0, "unit_mean_ff": -1.0, "input_noise_mv": 1000.0,
          "offset_mv": 1000.0}

MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+[ \t]*$", re.I | re.M)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+[ \t]*$", re.I | re.M)
ATTENUATION = re.compile(r"^\s*let\s+attenuation\s*=\s*(\S+)\s*$", re.M)
# ngspice exits 0 after most errors, so its log is searched as well
NGSPICE_ERROR = re.compile(r"error|failed|fatal|abort|timestep too small|singular matrix"
                           r"|not available|no such", re.I)


class BlockRunError(RuntimeError):
    """A block run failed or left a figure that cannot be used."""


@dataclass
class BlockFigures:
    unit_capacitance: float                 # F, mean of the 200 units
    unit_sigma: float                       # sigma over mean of one unit, a fraction
    noise_top: float                        # V rms at TOP
    offset_nominal_top: float               # V at TOP, no mismatch
    offset_top: list[float]                 # V at TOP, one a seed
    offset_sigma_top: float                 # V, sample standard deviation
    tau_curve: list[tuple[float, float]]    # plate level (V) and time constant (s)
    tau_worst: float                        # s
    thd_dbc: float                          # dBc
    seconds: dict[str, float]               # wall time by run folder


# Deck preparation
def corner_header(text, mismatch, seed=None, origin="header"):
    """The corner header with mismatch switched on or off and, if given, another seed."""
    for pattern, what in ((MISMATCH, "MC_MM_SWITCH"), (SEED, ".option seed")):
        count = len(pattern.findall(text))
        if count != 1:
            raise BlockRunError(f"{origin}: {count} {what} lines, expected exactly one")
    text = MISMATCH.sub(f".param MC_MM_SWITCH={1 if mismatch else 0}", text)
    if seed is not None:
        text = SEED.sub(f".option seed={int(seed)}", text)
    return text


def prepare(deck_text, header_text, netlist, origin="deck"):
    """A runnable deck: title line, corner header, cells, then the deck's own lines."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockRunError(f"{origin}: no title line")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], header_text.rstrip("\n"), f".include {netlist}", *body]) + "\n"


def deck_attenuation(deck_text, origin="deck"):
    """The attenuation from TOP to the converter input that a deck divides by."""
    found = set(ATTENUATION.findall(deck_text))
    if len(found) != 1:
        raise BlockRunError(f"{origin}: expected one 'let attenuation = ...' line, "
                            f"found {len(found)} values")
    word = found.pop()
    try:
        value = float(word)
    except ValueError:
        raise BlockRunError(f"{origin}: attenuation is not a number ({word!r})") from None
    if not 0 < value <= 1:
        raise BlockRunError(f"{origin}: attenuation {value} is outside 0 to 1")
    return value


# Log reading
def read_figures(text, names, run, log):
    """The last value printed under each name, after the log has been checked."""
    def fail(message):
        raise BlockRunError(f"{run}: {message} (see {log})")

    printed = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if found:
            printed[name] = found[-1]
    values = {}
    for name, word in printed.items():
        try:
            values[name] = float(word)
        except ValueError:
            fail(f"{name} is not a number ({word!r})")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]

    # Report the deck's own failure first, since its echo also reads as an error line
    for name, value in values.items():
        if value == FAILED.get(name):
            detail = f", after '{errors[0]}'" if errors else ""
            fail(f"the deck reports a failed run ({name} = {value:g}{detail})")
    if errors:
        more = f" and {len(errors) - 1} more" if len(errors) > 1 else ""
        fail(f"ngspice reported '{errors[0]}'{more}")
    missing = [name for name in names if name not in values]
    if missing:
        fail(f"no {', '.join(missing)} in the log")
    for name, value in values.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
    return values


# Runs
class Runner:
    """Runs decks one after another, each in its own folder on one ngspice thread."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        header = Path(header)
        self.netlist = Path(netlist).resolve()
        if not header.is_file():
            raise BlockRunError(f"model header not found: {header}")
        if not self.netlist.is_file():
            raise BlockRunError(f"cell netlist not found: {self.netlist}")
        self.header_origin = str(header)
        self.header = header.read_text()
        self.seconds = {}

    def run(self, name, deck, mismatch, seed=None, figures=()):
        """Run one deck and return its run folder and the figures that it printed."""
        header = corner_header(self.header, mismatch, seed, self.header_origin)
        text = prepare(Path(deck).read_text(), header, self.netlist, str(deck))

        # Start from an empty folder, so no output of an earlier run is read
        run = self.folder / name
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        (run / ".spiceinit").write_text(SPICE_INIT)
        (run / DECK).write_text(text)
        log = run / LOG

        print(f"{name}: running {Path(deck).name} in {run}", flush=True)
        started = monotonic()
        try:
            with open(log, "w") as output:
                status = subprocess.run(["ngspice", "-b", DECK], cwd=run, stdout=output,
                                        stderr=subprocess.STDOUT)
        except OSError as error:
            raise BlockRunError(f"{name}: ngspice did not start ({error})") from None
        self.seconds[name] = monotonic() - started
        if status.returncode != 0:
            raise BlockRunError(f"{name}: ngspice exited with {status.returncode} (see {log})")
        return run, read_figures(log.read_text(errors="replace"), figures, name, log)

    def done(self, name, summary):
        print(f"{name}: {summary}, {self.seconds[name]:.1f} s", flush=True)


def unit_match(runner, seed):
    """Mean capacitance (F) and relative sigma of 200 separate units at one seed."""
    name = "unit_match"
    _, values = runner.run(name, UNIT_DECK, mismatch=True, seed=seed,
                           figures=("unit_mean_ff", "unit_sigma_pct"))
    runner.done(name, f"mean {values['unit_mean_ff']:.4f} fF, "
                      f"sigma {values['unit_sigma_pct']:.4f} % at seed {seed}")
    return values["unit_mean_ff"] * 1e-15, values["unit_sigma_pct"] / 100


# The comparator decks refer TOP to the converter input by dividing by the attenuation that
# they write out. Their judged figure is multiplied back by that value, read from the deck,
# because that figure carries the deck's own failure checks, where the TOP lines that the
# decks echo are rounded and unchecked.
def comparator_noise(runner):
    """Input noise at TOP, volts rms, without mismatch."""
    name = "comparator_noise"
    attenuation = deck_attenuation(NOISE_DECK.read_text(), str(NOISE_DECK))
    _, values = runner.run(name, NOISE_DECK, mismatch=False, figures=("input_noise_mv",))
    noise = values["input_noise_mv"] * attenuation * 1e-3
    runner.done(name, f"{noise * 1e3:.4f} mV rms at TOP")
    return noise


def comparator_offset(runner, seed=None):
    """Offset at TOP in volts, without mismatch when seed is None."""
    name = "comparator_offset_nominal" if seed is None else f"comparator_offset_seed_{seed}"
    attenuation = deck_attenuation(OFFSET_DECK.read_text(), str(OFFSET_DECK))
    _, values = runner.run(name, OFFSET_DECK, mismatch=seed is not None, seed=seed,
                           figures=("offset_mv",))
    offset = values["offset_mv"] * attenuation * 1e-3
    runner.done(name, f"{offset * 1e3:+.4f} mV at TOP")
    return offset


def sampling_run(runner):
    """Time constants along the staircase and the tracked plate distortion, without mismatch."""
    name = "sampling"
    run, _ = runner.run(name, SAMPLING_DECK, mismatch=False)
    data_file = run / sampling.DATA_FILE
    try:
        data = sampling.load(data_file)
        curve = [(float(level), float(tau)) for level, tau in sampling.time_constants(data)]
        thd = float(sampling.distortion_dbc(data))
    except sampling.SamplingDataError as error:
        raise BlockRunError(f"{name}: {error} (see {run / LOG})") from None
    worst = max(tau for _, tau in curve)
    if not all(math.isfinite(value) for pair in curve for value in pair) \
            or not math.isfinite(thd):
        raise BlockRunError(f"{name}: NaN in the time constants or distortion of {data_file}")
    runner.done(name, f"{len(curve)} steps, worst tau {worst * 1e9:.4f} ns, {thd:.2f} dBc")
    return curve, worst, thd


def measure(folder: Path, header: Path, netlist: Path, offset_samples: int = 10,
            unit_seed: int = 1, first_offset_seed: int = 1) -> BlockFigures:
    """Simulate the blocks at the header's corner and return the model's figures."""
    if offset_samples < 2:
        raise ValueError(f"offset_samples is {offset_samples}, a sigma needs at least 2")
    runner = Runner(folder, header, netlist)

    capacitance, sigma = unit_match(runner, unit_seed)
    noise = comparator_noise(runner)
    nominal = comparator_offset(runner)
    offsets = [comparator_offset(runner, seed)
               for seed in range(first_offset_seed, first_offset_seed + offset_samples)]
    offset_sigma = float(np.std(offsets, ddof=1))
    print(f"comparator_offset: sigma {offset_sigma * 1e3:.4f} mV at TOP over "
          f"{offset_samples} seeds", flush=True)
    curve, worst, thd = sampling_run(runner)

    return BlockFigures(unit_capacitance=capacitance, unit_sigma=sigma, noise_top=noise,
                        offset_nominal_top=nominal, offset_top=offsets,
                        offset_sigma_top=offset_sigma, tau_curve=curve, tau_worst=worst,
                        thd_dbc=thd, seconds=dict(runner.seconds))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockRunError(f"{name} is not set; run the block runs through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs for the converter model")
    parser.add_argument("--offset-samples", type=int, default=10,
                        help="mismatch samples of the comparator offset (default 10)")
    arguments = parser.parse_args(argv)

    started = monotonic()
    try:
        figures = measure(Path(environment("SIGNOFF_DIR")), Path(environment("SIGNOFF_HEADER")),
                          Path(environment("SIGNOFF_NETLIST")), arguments.offset_samples)
    except BlockRunError as error:
        print(f"block runs failed: {error}", file=sys.stderr)
        return 1
    print(f"block runs: {len(figures.seconds)} runs in {monotonic() - started:.1f} s", flush=True)

    # Print the figures with their units in their names
    print(f"unit_sigma_pct = {figures.unit_sigma * 100:.6g}")
    print(f"unit_capacitance_ff = {figures.unit_capacitance * 1e15:.6g}")
    print(f"noise_top_mv = {figures.noise_top * 1e3:.6g}")
    print(f"offset_nominal_top_mv = {figures.offset_nominal_top * 1e3:.6g}")
    print(f"offset_sigma_top_mv = {figures.offset_sigma_top * 1e3:.6g}")
    print(f"tau_worst_ns = {figures.tau_worst * 1e9:.6g}")
    print(f"thd_dbc = {figures.thd_dbc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
