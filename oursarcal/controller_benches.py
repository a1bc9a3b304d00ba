"""Controller testbenches in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .controller_flow import ROUTED_NETLIST

ROOT = Path(__file__).resolve().parents[1]

# Sources and the figure each bench prints
BENCHES = {
    "bench": (["tb/sar_ctrl_tb.sv", "tb/array_model.sv", "rtl/sar_ctrl.sv"], "failures"),
    "gate": (["tb/sar_ctrl_tb.sv", "tb/array_model.sv", str(ROUTED_NETLIST.relative_to(ROOT))], "failures"),
    "reset": (["tb/sar_ctrl_reset_tb.sv", "tb/array_model.sv", "rtl/sar_ctrl.sv"], "unknown_outputs"),
    "stimulus": (["tb/sar_ctrl_stimulus_tb.sv", "tb/array_model.sv", "rtl/sar_ctrl.sv"], None),
}


def cell_models() -> list[str]:
    """Functional models of sky130_fd_sc_hd with unit delays."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


class BenchError(RuntimeError):
    """A testbench that did not build, run or report."""


def figure(text: str, name: str) -> int:
    """Return the value of the single line `name = N` in a simulation log."""
    values = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N' in the simulation output, found {len(values)}")
    return int(values[0])


def run_command(command: list[str], what: str) -> str:
    """Run a tool, echo its output to stderr and raise if it fails."""
    print(f"running {what}", file=sys.stderr)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}") from error
    sys.stderr.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


def compile_bench(name: str, folder: Path) -> Path:
    """Compile one testbench with the controller into folder."""
    sources, _ = BENCHES[name]
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"missing source {source}")
    if name == "gate":
        sources = sources + cell_models()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"sar_ctrl_{name}.vvp"
    run_command(["iverilog", "-g2012", "-o", str(program), *sources], f"iverilog for {name}")
    return program


def run_bench(name: str, folder: Path, arguments: list[str] | None = None) -> int | None:
    """Compile and run a testbench and return its figure."""
    program = compile_bench(name, folder)
    output = run_command(["vvp", "-n", str(program), *(arguments or [])], f"vvp for {name}")
    if "$finish" not in output:
        raise BenchError(f"{name} did not reach $finish")
    figure_name = BENCHES[name][1]
    if figure_name is None:
        return None
    return figure(output, figure_name)


def default_folder() -> Path:
    """Use the sign-off run folder if there is one, otherwise build/tb."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "tb"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", type=Path, help="build and run folder (default $SIGNOFF_DIR or build/tb)")
    parser.add_argument("--output", type=Path, default=ROOT / "tb" / "controller_typical.txt",
                        help="stimulus file written by the stimulus bench")
    options = parser.parse_args(argv)
    folder = (options.folder or default_folder()).resolve()

    try:
        if options.bench == "stimulus":
            output = options.output.resolve()
            output.unlink(missing_ok=True)
            run_bench("stimulus", folder, [f"+stimulus={output}"])
            if not output.is_file():
                raise BenchError(f"the stimulus bench wrote no {output}")
            print(f"wrote {output}", file=sys.stderr)
            return 0
        value = run_bench(options.bench, folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{BENCHES[options.bench][1]} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
