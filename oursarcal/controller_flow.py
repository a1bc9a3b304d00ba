"""Controller through the stock OpenROAD flow."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sar_ctrl"
PLATFORM = "sky130hd"

FIGURES = ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns"]
FAILED = {"route_violations": 1000000, **{name: -999.0 for name in FIGURES[1:]}}


class FlowError(RuntimeError):
    """A flow step or report that gives no figure."""


@dataclass
class Folders:
    """Where the stock flow leaves its results, logs and reports under a work folder."""

    work: Path

    @property
    def results(self) -> Path:
        return self.work / "results" / PLATFORM / DESIGN / "base"

    @property
    def logs(self) -> Path:
        return self.work / "logs" / PLATFORM / DESIGN / "base"

    @property
    def reports(self) -> Path:
        return self.work / "reports" / PLATFORM / DESIGN / "base"


# Routed controller left by `make flow`
BUILT = Folders(ROOT / "build" / "flow")
ROUTED_NETLIST = BUILT.results / "6_final.v"
ROUTED_PARASITICS = BUILT.results / "6_final.spef"


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def liberty(corner: str) -> Path:
    """The Liberty file that the flow configuration gives for a corner."""
    name = corner.upper()
    found = re.findall(rf"^export {name}_LIB_FILES = \$\(LIBERTY\)/(\S+)\s*$", read(CONFIG), re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{CONFIG.name} gives no single {name}_LIB_FILES in the kit's Liberty folder")
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / found[0]


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def count_drc_report(text: str) -> int:
    """Number of violations in a detailed-route DRC report (empty when clean)."""
    entries = re.findall(r"^\s*violation type:", text, re.MULTILINE)
    other = [line for line in text.splitlines()
             if line.strip() and not re.match(r"^\s*(violation type|srcs|bbox|\w+\s*:)", line)]
    if other:
        raise FlowError(f"unparsed line in the DRC report: {other[0]!r}")
    return len(entries)


def route_log_violations(text: str) -> tuple[int, int]:
    """DRC and antenna violations after the detailed router's last pass, from its log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("the detailed router did not complete")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not drc:
        raise FlowError("the route log gives no violation count (DRT-0199)")

    # check_antennas runs last in the step, so its report follows the last routing pass.
    tail = text[text.rindex("[INFO DRT-0198]"):]
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", tail)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", tail)
    if not nets or not pins:
        raise FlowError("the route log gives no antenna check after routing (ANT-0001, ANT-0002)")
    return int(drc[-1]), int(nets[-1])


def parse_slacks(text: str) -> tuple[float, float]:
    """Worst setup and hold slack in ns from an OpenSTA log."""
    values = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one line 'worst slack {side} N' in the timing report, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unparsed slack 'worst slack {side} {found[0]}'") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst slack {side} is {found[0]}, so no path was timed")
        values[side] = value
    return values["max"], values["min"]


def parse_annotation(text: str) -> None:
    """Check that the SPEF annotated every driver that has a load."""
    found = re.findall(r"^unannotated loaded drivers = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the timing report gives no count of unannotated loaded drivers")
    if int(found[0]) > 0:
        raise FlowError(f"{found[0]} loaded drivers have no parasitics from the SPEF")


# Count unannotated drivers that reach a load
# Unused full-adder outputs and the tree's dummy loads drive nothing, so the SPEF has no net for them.
ANNOTATION_CHECK = r"""
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set loaded 0
foreach line [split $listing "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { incr loaded; continue }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} continue
    set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
    if {[llength $loads] || [llength [get_ports -quiet -of_objects $net]]} { incr loaded }
}
puts $listing
puts "unannotated loaded drivers = $loaded"
"""


def run_flow(work: Path) -> None:
    log = work / "flow.log"
    print(f"running {FLOW_SCRIPT.relative_to(ROOT)} into {work}", file=sys.stderr, flush=True)
    with open(log, "w") as output:
        try:
            # Keep to one core, since the other benches of a sign-off run share the machine.
            result = subprocess.run(["sh", str(FLOW_SCRIPT), str(work)], cwd=ROOT,
                                    env={**os.environ, "NUM_CORES": "1"},
                                    stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise FlowError(f"flow: {error}") from error
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
        raise FlowError(f"the flow exited with {result.returncode}, see {log}")


def route_violations(folders: Folders) -> int:
    """Detailed-route DRC plus antenna violations of the routed design."""
    drc_log, antenna = route_log_violations(read(folders.logs / "5_2_route.log"))
    drc = count_drc_report(read(folders.reports / "5_route_drc.rpt"))
    if drc != drc_log:
        raise FlowError(f"the DRC report lists {drc} violations, the route log {drc_log}")
    print(f"detailed route: {drc} DRC, {antenna} antenna violations", file=sys.stderr)
    return drc + antenna


def time_corner(folders: Folders, corner: str) -> tuple[float, float]:
    """Setup and hold slack of the routed netlist with its SPEF at one corner."""
    netlist = folders.results / "6_final.v"
    spef = folders.results / "6_final.spef"
    library = liberty(corner)
    for path in (netlist, spef, library, CONSTRAINTS):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    script = folders.work / f"timing_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {library}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_spef {spef}",
        "set ::clock_tree_built 1",
        f"read_sdc {CONSTRAINTS}",
        ANNOTATION_CHECK,
        "report_checks -path_delay max -format full_clock_expanded -fields {slew cap}",
        "report_checks -path_delay min -format full_clock_expanded -fields {slew cap}",
        "report_worst_slack -max -digits 3",
        "report_worst_slack -min -digits 3",
        "",
    ]))
    print(f"running OpenSTA at {corner} ({library.name})", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=folders.work, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise FlowError(f"sta: {error}") from error
    report = result.stdout + result.stderr
    (folders.work / f"timing_{corner}.rpt").write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.MULTILINE):
        raise FlowError(f"OpenSTA at {corner} failed, see timing_{corner}.rpt")
    parse_annotation(report)
    return parse_slacks(report)


def measure(work: Path, flow: bool = True) -> dict:
    folders = Folders(work)
    if flow:
        run_flow(work)
    if not (folders.logs / "6_report.log").is_file():
        raise FlowError("the flow's final report step did not run")
    values = {"route_violations": route_violations(folders)}
    for corner in ("slow", "fast"):
        setup, hold = time_corner(folders, corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    return values


def default_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="flow work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--no-flow", action="store_true", help="read an earlier run in the folder")
    options = parser.parse_args(argv)
    work = (options.folder or default_folder()).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        values = measure(work, flow=not options.no_flow)
        status = 0
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        values = FAILED
        status = 1

    for name in FIGURES:
        value = values[name]
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
