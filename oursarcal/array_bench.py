"""Bit weights of the extracted capacitor array"""

import argparse
import os
import sys

from .array_terms import UPPER_BITS, array_capacitance
from .netlist import Netlist, NetlistError, mim_parameters

CELL = "cap_array"
PORTS = ("top", "x", *(f"b{bit}" for bit in range(9, -1, -1)), "bd",
         *(f"k{bit}" for bit in range(4, -1, -1)), "vss")
LOWER_BITS = (4, 3, 2, 1, 0)


class BenchError(RuntimeError):
    pass


def measure(netlist_path, header_path):
    """Array capacitances of the cap_array subcircuit in a netlist."""
    netlist = Netlist().read(netlist_path)
    cell = netlist.subckts.get(CELL)
    if cell is None:
        raise BenchError(f"{netlist_path} holds no subcircuit {CELL}")
    if tuple(cell.ports) != PORTS:
        raise BenchError(f"{CELL} has ports {' '.join(cell.ports)}, expected {' '.join(PORTS)}")
    capacitors = netlist.cell_capacitors(CELL)
    area_cap, width_offset = mim_parameters(header_path)
    return array_capacitance(
        capacitors, "top", "x", {bit: f"b{bit}" for bit in range(10)}, "bd",
        {bit: f"k{bit}" for bit in range(5)}, area_cap, width_offset)


def lower_sum_error_pct(array):
    """Error of C4 + ... + C0 + CD against 32 units of the upper bits, in percent.

    The unit is the mean capacitance per unit of C9 to C5, so a negative figure means the
    lower bits are light against the bits that the calibration measures.
    """
    missing = [f"C{bit}" for bit in UPPER_BITS + LOWER_BITS if bit not in array.plates]
    if missing:
        raise BenchError(f"no capacitance for {', '.join(missing)}")
    upper = sum(array.plates[bit] for bit in UPPER_BITS)
    lower = sum(array.plates[bit] for bit in LOWER_BITS) + array.dummy
    if upper <= 0 or lower <= 0:
        raise BenchError("the upper or the lower bits hold no capacitance")
    unit = upper / sum(2 ** bit for bit in UPPER_BITS)
    return 100 * (lower / (2 ** min(UPPER_BITS) * unit) - 1)


def figures(array):
    """Printed figures: the upper bit-weight errors, their worst subset sum, the lower bits' sum
    and the parasitics."""
    values = {f"e{bit}_lsb": round(array.term_lsb(bit), 4) for bit in UPPER_BITS}
    values["worst_subset_error_lsb"] = round(array.worst_subset_lsb(), 4)
    lower = lower_sum_error_pct(array)
    values["lower_sum_error_pct"] = round(lower, 4)
    values["lower_sum_error_abs_pct"] = round(abs(lower), 4)
    values["step_lsb"] = round(array.step_lsb(), 4)
    values["c_all_pf"] = round(array.total * 1e12, 4)
    values["bridge_ff"] = round(array.bridge * 1e15, 2)
    values["x_total_ff"] = round(array.x_total * 1e15, 2)
    values["top_cp_ff"] = round(array.top_parasitic * 1e15, 2)
    values["x_cp_ff"] = round(array.x_parasitic * 1e15, 2)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit weights of the extracted capacitor array")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding cap_array (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="model header of the corner (default: $SIGNOFF_HEADER)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist or not args.header:
            raise BenchError("no netlist or model header; run through signoff or give both")
        print(f"reading {CELL} from {args.netlist}", flush=True)
        values = figures(measure(args.netlist, args.header))
    except (BenchError, NetlistError) as error:
        print(f"array bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
