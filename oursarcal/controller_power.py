"""Controller supply current from gate-level activity."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .controller_flow import ROUTED_NETLIST, ROUTED_PARASITICS

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROUTED_NETLIST
PARASITICS = ROUTED_PARASITICS
TESTBENCH = ROOT / "tb" / "sar_ctrl_power_tb.sv"
TYPICAL_STIMULUS = ROOT / "tb" / "controller_typical.txt"
COLUMNS = ["rst_n", "calibrate", "cal_en", "cal_fine", "cal_repeat", "read_sel", "comp"]
LIMITS = [1, 1, 1, 1, 3, 15, 1]
SUPPLY_V = 1.8
PERIOD_NS = 62.5

# Each output drives one gate of a local buffer in the analog blocks plus its wire.
OUTPUT_LOAD_PF = 0.005


class PowerError(RuntimeError):
    """A stimulus, run or report that cannot give a current."""


@dataclass
class Stimulus:
    rows: list[list[int]]
    window: tuple[int, int] | None


@dataclass
class Estimate:
    power_w: float
    current_ua: float
    window: tuple[int, int]
    codes: list[int] = field(default_factory=list)


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def liberty() -> Path:
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def cell_models() -> list[Path]:
    folder = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def read_stimulus(path: Path) -> Stimulus:
    """Read a per-cycle stimulus: a header line, an optional `# window A B` line and seven integers a line."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"no stimulus file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise PowerError(f"{path}: the first line must be '{' '.join(COLUMNS)}'")

    rows = []
    window = None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) == 4 and words[1] == "window":
                window = (int(words[2]), int(words[3]))
            continue
        if len(words) != len(COLUMNS) or not all(word.isdigit() for word in words):
            raise PowerError(f"{path}:{number}: expected {len(COLUMNS)} non-negative integers, got '{line}'")
        values = [int(word) for word in words]
        for name, value, limit in zip(COLUMNS, values, LIMITS):
            if value > limit:
                raise PowerError(f"{path}:{number}: {name} = {value} is above {limit}")
        rows.append(values)

    if not rows:
        raise PowerError(f"{path} has no cycles")
    return Stimulus(rows, window)


def parse_power_report(text: str) -> float:
    """Return the total power in watts from an OpenSTA report_power listing."""
    if "(Watts)" not in text:
        raise PowerError("the power report gives no unit line with '(Watts)'")
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    match = re.search(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}", text, re.MULTILINE)
    if match is None:
        raise PowerError("the power report has no Total row with four figures")
    total = float(match.group(4))
    if not math.isfinite(total) or total <= 0.0:
        raise PowerError(f"the power report gives a total of {total} W")
    return total


def current_ua(power_w: float, supply_v: float = SUPPLY_V) -> float:
    """Mean supply current in uA for a power in watts."""
    return power_w / supply_v * 1e6


def run(command: list[str], folder: Path, what: str) -> str:
    print(f"running {what}", file=sys.stderr)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise PowerError(f"{what}: {error}") from error
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise PowerError(f"{what} exited with {result.returncode}")
    return result.stdout + result.stderr


def estimate(stimulus_path: Path, window: tuple[int, int] | None = None,
             folder: Path | None = None) -> Estimate:
    """Simulate the routed controller on a stimulus and return its mean current over the window."""
    stimulus = read_stimulus(stimulus_path)
    window = window or stimulus.window
    if window is None:
        raise PowerError(f"{stimulus_path} names no window and none was given")
    first, last = window
    if not 0 <= first < last <= len(stimulus.rows):
        raise PowerError(f"window {first} to {last} is outside the {len(stimulus.rows)} cycles")

    # Check the inputs
    for path in [NETLIST, PARASITICS, TESTBENCH, liberty(), *cell_models()]:
        if not path.is_file():
            raise PowerError(f"missing {path}")

    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "power").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plain = folder / "stimulus.txt"
    plain.write_text("".join(" ".join(map(str, row)) + "\n" for row in stimulus.rows))
    vcd = folder / "sar_ctrl_power.vcd"
    vcd.unlink(missing_ok=True)

    # Gate-level activity
    program = folder / "sar_ctrl_power.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program),
         str(TESTBENCH), str(NETLIST), *map(str, cell_models())], folder, "iverilog on the routed netlist")
    log = run(["vvp", "-n", str(program), f"+stimulus={plain}", f"+vcd={vcd}",
               f"+first={first}", f"+last={last}"], folder, f"vvp over cycles {first} to {last}")
    if "run complete" not in log or not vcd.is_file():
        raise PowerError("the gate-level run did not complete")
    codes = [int(code) for code in re.findall(r"^data (\d+)$", log, re.MULTILINE)]

    # Power from OpenSTA
    script = folder / "sar_ctrl_power.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty()}",
        f"read_verilog {NETLIST}",
        "link_design sar_ctrl",
        f"read_spef {PARASITICS}",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
        "set_propagated_clock [all_clocks]",
        f"set_load {OUTPUT_LOAD_PF} [all_outputs]",
        f"read_vcd -scope sar_ctrl_power_tb/dut {vcd}",
        "report_power -digits 6",
        "",
    ]))
    report = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "OpenSTA report_power")
    (folder / "sar_ctrl_power.rpt").write_text(report)
    annotated = re.search(r"Annotated (\d+) pin activities", report)
    if annotated is None or int(annotated.group(1)) == 0:
        raise PowerError("OpenSTA annotated no activity from the VCD")
    power = parse_power_report(report)
    return Estimate(power, current_ua(power), (first, last), codes)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", nargs="?", type=Path, default=TYPICAL_STIMULUS)
    parser.add_argument("--window", nargs=2, type=int, metavar=("FIRST", "LAST"),
                        help="measured cycles, last excluded (default: the file's window line)")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/power)")
    options = parser.parse_args(argv)

    try:
        result = estimate(options.stimulus, tuple(options.window) if options.window else None, options.folder)
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"window {result.window[0]} to {result.window[1]}, codes {result.codes}", file=sys.stderr)
    print(f"controller_power_uw = {result.power_w * 1e6:.2f}")
    print(f"controller_current_ua = {result.current_ua:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
