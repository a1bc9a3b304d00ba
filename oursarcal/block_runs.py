"""Block runs for the converter model"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from . import attenuation, sampling

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
UNIT_DECK = BENCHES / "unit_match.sp"
NOISE_DECK = BENCHES / "comparator_noise.sp"
OFFSET_DECK = BENCHES / "comparator_offset.sp"
SAMPLING_DECK = BENCHES / "sampling.sp"

DECK = "run.sp"
# The model bench runs this many decks at once, each on one ngspice thread, so that its block
# runs do not hold a fault's three corners back one after another.
BLOCK_JOBS = 4
LOG = "run.log"
# Print figures to ten digits, as the deck runs of signoff do, where ngspice would print six
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

# Values that the decks print when their simulation or search failed
FAILED = {"unit_sigma_pct": 100.0, "unit_mean_ff": -1.0, "input_noise_mv": 1000.0,
          "top_offset_mv": 1000.0, "latch_offset_mv": 1000.0}

# Attenuation that a run may print, from C_T over C_T plus Cp
ATTENUATION_RANGE = (0.5, 1.0)

MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+[ \t]*$", re.I | re.M)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+[ \t]*$", re.I | re.M)
TEMPERATURE = re.compile(r"^\.temp\s+\S+[ \t]*$", re.I | re.M)

# The combined models' corner, as signoff writes it into the header
COMBINED_PROCESS = re.compile(r"^\.include\s+(\S+)/libs\.tech/combined/corners/"
                              r"([a-z]+)\.spice[ \t]*$", re.I | re.M)
COMBINED_RESCAP = re.compile(r"^\.include\s+\S+/libs\.tech/combined/rescap/"
                             r"res_([a-z]+)__cap_([a-z]+)\.spice[ \t]*$", re.I | re.M)
OLDER_LIBRARY = Path("libs.tech/ngspice/sky130.lib.spice")
OLDER_RESCAP = re.compile(r"r\+c/res_[a-z]+__cap_[a-z]+(__lin)?\.spice")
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
    older_unit_sigma: float                 # sigma over mean of one unit, older model set


# Deck preparation
def corner_header(text, mismatch, seed=None, origin="header"):
    """The corner header with mismatch switched on or off and, if given, another seed.

    With mismatch None the header keeps its own switch, as signoff set it for a sample.
    """
    for pattern, what in ((MISMATCH, "MC_MM_SWITCH"), (SEED, ".option seed")):
        count = len(pattern.findall(text))
        if count != 1:
            raise BlockRunError(f"{origin}: {count} {what} lines, expected exactly one")
    if mismatch is not None:
        text = MISMATCH.sub(f".param MC_MM_SWITCH={1 if mismatch else 0}", text)
    if seed is not None:
        text = SEED.sub(f".option seed={int(seed)}", text)
    return text


def prepare(deck_text, header_text, netlist, origin="deck"):
    """A runnable deck: title line, corner header, cells, then the deck's own lines.

    A deck of kit devices alone takes netlist None and includes no cells.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockRunError(f"{origin}: no title line")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    cells = [] if netlist is None else [f".include {netlist}"]
    return "\n".join([lines[0], header_text.rstrip("\n"), *cells, *body]) + "\n"


# The older model set switches mismatch on through the _mm sections of sky130.lib.spice
# (tt_mm, ss_mm, ff_mm and the others), which set mc_mm_switch=1 ahead of the same includes
# as the plain section. Its MIM multiplies an AGAUSS draw by that switch, so a plain
# section gives no mismatch at all. A section pairs one MOS corner with typical resistors and
# capacitors, or tt with one resistor and capacitor corner, so none holds ss with high r+c as
# the slow corner does. The header therefore takes the process's _mm section and puts the
# r+c files of the combined header's corner in place of its own.
def older_set_header(combined_text, seed, origin="header", library=None):
    """A header of the older model set at the corner of a combined-model header, mismatch on."""
    def fail(message):
        raise BlockRunError(f"{origin}: {message}")

    processes = COMBINED_PROCESS.findall(combined_text)
    rescaps = COMBINED_RESCAP.findall(combined_text)
    temperatures = TEMPERATURE.findall(combined_text)
    if len(processes) != 1:
        fail(f"{len(processes)} combined-model corner includes, expected exactly one")
    if len(rescaps) != 1:
        fail(f"{len(rescaps)} combined-model rescap includes, expected exactly one")
    if len(temperatures) != 1:
        fail(f"{len(temperatures)} .temp lines, expected exactly one")
    (kit, process), (resistor, capacitor) = processes[0], rescaps[0]

    # Find the process's mismatch section
    library = Path(library) if library is not None else Path(kit) / OLDER_LIBRARY
    if not library.is_file():
        fail(f"the older model set {library} is missing")
    section = f"{process.lower()}_mm"
    found = re.findall(rf"^\.lib\s+{section}[ \t]*\n(.*?)^\.endl\s+{section}[ \t]*$",
                       library.read_text(errors="replace"), re.I | re.M | re.S)
    if len(found) != 1:
        fail(f"corner {process} has no section {section} in {library}")
    lines = found[0].splitlines()
    switch = re.compile(r"\.param\s+mc_mm_switch\s*=\s*1\s*$", re.I)
    switches = [line for line in lines if switch.match(line)]
    if len(switches) != 1:
        fail(f"section {section} of {library} does not switch mismatch on")

    # Put the corner's resistors and capacitors in, with paths from the library's folder
    rescap = f"r+c/res_{resistor.lower()}__cap_{capacitor.lower()}"
    body, replaced = [], 0
    for line in lines:
        include = re.match(r'\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if include is None:
            body.append(line)
            continue
        path = include.group(1)
        if OLDER_RESCAP.fullmatch(path):
            path = OLDER_RESCAP.sub(lambda match: rescap + (match.group(1) or "") + ".spice", path)
            replaced += 1
        target = library.parent / path
        if not target.is_file():
            fail(f"section {section} of {library} needs {target}, which is missing")
        body.append(f".include {target}")
    if replaced != 2:
        fail(f"section {section} of {library} holds {replaced} r+c includes, expected two")

    title = (f"* older model set: section {section} of {library.name}, resistors {resistor}, "
             f"capacitors {capacitor}")
    return "\n".join([title, *body, f".option seed={int(seed)}", temperatures[0]]) + "\n"


def checked_attenuation(value, origin="run"):
    """The attenuation that a run printed, refused outside its plausible range."""
    low, high = ATTENUATION_RANGE
    if not low < value < high:
        raise BlockRunError(f"{origin}: attenuation {value:g} is outside {low:g} to {high:g}")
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
    """Runs decks, each in its own folder on one ngspice thread."""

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

    def run(self, name, deck, mismatch, seed=None, figures=(), header=None):
        """Run one deck and return its run folder and the figures that it printed.

        A header of its own replaces the corner header, and the deck then takes no cells.
        """
        if header is None:
            header = corner_header(self.header, mismatch, seed, self.header_origin)
            netlist = self.netlist
        else:
            netlist = None
        text = prepare(Path(deck).read_text(), header, netlist, str(deck))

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


def older_unit_match(runner, seed):
    """Relative sigma of the same 200 units on the older model set at the header's corner."""
    name = "unit_match_older_set"
    header = older_set_header(runner.header, seed, runner.header_origin)
    _, values = runner.run(name, UNIT_DECK, mismatch=True, seed=seed, header=header,
                           figures=("unit_mean_ff", "unit_sigma_pct"))
    runner.done(name, f"mean {values['unit_mean_ff']:.4f} fF, "
                      f"sigma {values['unit_sigma_pct']:.4f} % at seed {seed}")
    return values["unit_sigma_pct"] / 100


# The noise deck refers TOP to the converter input with the attenuation that it measures on
# the converter's DAC and prints. Its judged figure is multiplied back by that printed value,
# because that figure carries the deck's own failure checks, where the TOP lines that the
# deck echoes are rounded and unchecked. The offset deck prints its figure at TOP itself.
def comparator_noise(runner):
    """Input noise at TOP, volts rms, without mismatch."""
    name = "comparator_noise"
    _, values = runner.run(name, NOISE_DECK, mismatch=False,
                           figures=("input_noise_mv", "attenuation"))
    measured = checked_attenuation(values["attenuation"], name)
    noise = values["input_noise_mv"] * measured * 1e-3
    runner.done(name, f"{noise * 1e3:.4f} mV rms at TOP, attenuation {measured:.4f}")
    return noise


def comparator_offset(runner, seed=None):
    """Offset at TOP in volts, without mismatch when seed is None."""
    name = "comparator_offset_nominal" if seed is None else f"comparator_offset_seed_{seed}"
    _, values = runner.run(name, OFFSET_DECK, mismatch=seed is not None, seed=seed,
                           figures=("top_offset_mv", "latch_offset_mv"))
    offset = values["top_offset_mv"] * 1e-3
    runner.done(name, f"{offset * 1e3:+.4f} mV at TOP, latch alone "
                      f"{values['latch_offset_mv']:+.4f} mV at its inputs")
    return offset


def offset_sample(folder, header, netlist, vdd, vref, vcm):
    """Offset of one sample, at TOP and at the converter input, with its attenuation.

    The attenuation comes from an AC run of the converter on the same header, so the array
    and the comparator carry the sample's own mismatch.
    """
    runner = Runner(folder, header, netlist)
    started = monotonic()
    try:
        measured = attenuation.measure(Path(folder) / "attenuation", header, netlist,
                                       vdd, vref, vcm)
    except (attenuation.AttenuationError, OSError) as error:
        raise BlockRunError(f"attenuation: {error}") from None
    measured = checked_attenuation(measured, "attenuation")
    print(f"attenuation: {measured:.5f} from an AC run in {monotonic() - started:.1f} s", flush=True)
    _, values = runner.run("comparator_offset", OFFSET_DECK, mismatch=None,
                           figures=("top_offset_mv", "latch_offset_mv"))
    runner.done("comparator_offset", f"{values['top_offset_mv']:+.4f} mV at TOP")
    return {"attenuation": measured, "top_offset_mv": values["top_offset_mv"],
            "latch_offset_mv": values["latch_offset_mv"],
            "offset_mv": values["top_offset_mv"] / measured}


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
    seeds = range(first_offset_seed, first_offset_seed + offset_samples)

    # Start the longest run first
    with ThreadPoolExecutor(max_workers=BLOCK_JOBS) as pool:
        sampling_job = pool.submit(sampling_run, runner)
        unit_job = pool.submit(unit_match, runner, unit_seed)
        older_job = pool.submit(older_unit_match, runner, unit_seed)
        noise_job = pool.submit(comparator_noise, runner)
        nominal_job = pool.submit(comparator_offset, runner)
        offset_jobs = [pool.submit(comparator_offset, runner, seed) for seed in seeds]

        capacitance, sigma = unit_job.result()
        older_sigma = older_job.result()
        noise = noise_job.result()
        nominal = nominal_job.result()
        offsets = [job.result() for job in offset_jobs]
        curve, worst, thd = sampling_job.result()

    offset_sigma = float(np.std(offsets, ddof=1))
    print(f"comparator_offset: sigma {offset_sigma * 1e3:.4f} mV at TOP over "
          f"{offset_samples} seeds", flush=True)

    return BlockFigures(unit_capacitance=capacitance, unit_sigma=sigma, noise_top=noise,
                        offset_nominal_top=nominal, offset_top=offsets,
                        offset_sigma_top=offset_sigma, tau_curve=curve, tau_worst=worst,
                        thd_dbc=thd, seconds=dict(runner.seconds), older_unit_sigma=older_sigma)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockRunError(f"{name} is not set; run the block runs through signoff")
    return value


def offset_main():
    """One sample of the comparator_offset bench, run by signoff."""
    started = monotonic()
    figures = offset_sample(Path(environment("SIGNOFF_DIR")), Path(environment("SIGNOFF_HEADER")),
                            Path(environment("SIGNOFF_NETLIST")), environment("SIGNOFF_VDD"),
                            environment("SIGNOFF_VREF"), environment("SIGNOFF_VCM"))
    print(f"comparator_offset: done in {monotonic() - started:.1f} s", flush=True)
    for name in ("attenuation", "top_offset_mv", "latch_offset_mv", "offset_mv"):
        print(f"{name} = {figures[name]:.6g}")


def blocks_main(offset_samples):
    """Every block run of the model bench at the header's corner."""
    started = monotonic()
    figures = measure(Path(environment("SIGNOFF_DIR")), Path(environment("SIGNOFF_HEADER")),
                      Path(environment("SIGNOFF_NETLIST")), offset_samples)
    print(f"block runs: {len(figures.seconds)} runs in {monotonic() - started:.1f} s", flush=True)

    # Print the figures with their units in their names
    print(f"unit_sigma_pct = {figures.unit_sigma * 100:.6g}")
    print(f"unit_capacitance_ff = {figures.unit_capacitance * 1e15:.6g}")
    print(f"older_set_unit_sigma_pct = {figures.older_unit_sigma * 100:.6g}")
    print(f"noise_top_mv = {figures.noise_top * 1e3:.6g}")
    print(f"offset_nominal_top_mv = {figures.offset_nominal_top * 1e3:.6g}")
    print(f"offset_sigma_top_mv = {figures.offset_sigma_top * 1e3:.6g}")
    print(f"tau_worst_ns = {figures.tau_worst * 1e9:.6g}")
    print(f"thd_dbc = {figures.thd_dbc:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs for the converter model")
    parser.add_argument("runs", nargs="?", choices=("all", "offset"), default="all",
                        help="every block run (default), or one comparator offset sample")
    parser.add_argument("--offset-samples", type=int, default=10,
                        help="mismatch samples of the comparator offset (default 10)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.runs == "offset":
            offset_main()
        else:
            blocks_main(arguments.offset_samples)
    except BlockRunError as error:
        print(f"block runs failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
