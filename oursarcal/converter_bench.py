"""Converter testbench on transistors"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

import numpy as np

from . import waveforms
from .array_terms import UPPER_BITS, array_capacitance
from .netlist import Netlist, NetlistError, mim_parameters

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build" / "rtl" / "sar_ctrl.vvp"
LEVELS = ("spice/cdac.spice", "spice/comparator.spice", "spice/sar_adc.spice")

PERIOD = 62.5e-9
FIRST_EDGE = 31.25e-9
RESET_RELEASE = 1.0e-6
CODES = (51, 511, 512, 972)
# Levels where the added capacitors move the raw code most, in both directions: 112 sets C6
# and C5 (raw code 3 low), 912 sets C9, C8 and C7, whose terms the larger total makes negative
# (3 high). 511 and 512 keep the major carry.
SKEWED_CODES = (112, 511, 512, 912)
# The fine skew keeps every residue within about 12 fine steps. 1 Cu on C9 and 1 Cu on C7 add
# about +0.75 LSB to e7 and -0.5 LSB to e8 (residues of about +7 and -7 fine steps), so terms
# counted in coarse steps but read as fine ones are off by about 0.35 LSB on e7. 640 sets C9 and
# C7, whose corrections add up most.
FINE_SKEWED_CODES = (51, 511, 640, 972)
FINE_SKEW = {9: 1, 7: 1}
READ_ITEMS = 13
KICK_GUARD = 0.25e-9
INPUT_DELAY = 4e-9
READ_WINDOW = 5
# READ_SEL steps through the items in an order where each step changes one bit. When two
# inputs of d_cosim change about 5 ps apart, output changes caused by the first are lost, so
# a step that changes several select bits could read a stale item.
READ_ORDER = (0, 1, 3, 2, 6, 7, 5, 4, 12, 8, 9, 11, 10)
SKEW = {9: 3, 6: 1, 5: 3}
MODE_ITEM = 12


@dataclass(frozen=True)
class Settings:
    """Transient settings of the converter deck."""
    max_step: float
    reltol: float = None
    method: str = None


# The step ceiling is 5 ns, not the 0.5 ns output step, so the quiet stretches between clock
# edges take few points. Tolerances stay at ngspice's defaults. Against a run at reltol 1e-4
# and a 0.2 ns ceiling (--tight, then --compare), TOP near the threshold moves by at most
# 12 uV at any decision, and codes and terms agree at tt and fast. At slow the identical
# schematic units leave some residue searches within 5 uV of the comparator threshold, so
# ceilings of 0.5, 1, 2 and 5 ns each settle a different tie: one residue count, a quarter step.
NORMAL = Settings(max_step=5e-9)
# At reltol 1e-4, trapezoidal integration, and Gear with a 0.1 ns ceiling, stop with a timestep
# too small at the clock edge at 2.03 us, so the tight run uses Gear and 0.2 ns.
TIGHT = Settings(max_step=0.2e-9, reltol=1e-4, method="gear")

# Controller timing in clock cycles, counted from the first rising edge after RST_N rises.
# A frame's edges count from the one that starts its tracking, so RESET falls at edge 3, the
# trial for bit k <= 8 is applied at edge 14 - k and VALID rises at edge 15.
CALIBRATION_CYCLES = 93
FRAME = 16
SAMPLING_CYCLE = 3
TRACK_CYCLES = 4
VALID_CYCLE = 15


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def edge_time(cycle):
    """Rising clock edge of a cycle, cycle 0 being the first after reset release."""
    first = int(np.ceil((RESET_RELEASE - FIRST_EDGE) / PERIOD))
    return FIRST_EDGE + 0.5e-9 + (first + cycle) * PERIOD


@dataclass
class Plan:
    """Levels, skews and timing of one bench.

    kind is "drawn" (the array as drawn, fine step), "skewed" (SKEW added, coarse step, CAL_EN
    high and then low) or "fine_skewed" (FINE_SKEW added, fine step).
    """
    kind: str
    vdd: float
    vref: float
    vcm: float
    conversions: int = field(init=False)

    def __post_init__(self):
        if self.kind not in ("drawn", "skewed", "fine_skewed"):
            raise BenchError(f"unknown bench kind {self.kind!r}")
        self.conversions = 8 if self.skewed else 4

    @property
    def skewed(self):
        return self.kind == "skewed"

    @property
    def fine(self):
        return self.kind != "skewed"

    @property
    def skew(self):
        return {"drawn": {}, "skewed": SKEW, "fine_skewed": FINE_SKEW}[self.kind]

    @property
    def swing(self):
        """High level of the calibration plates over VREF."""
        return self.vcm / self.vref if self.fine else 1.0

    def sampling_instant(self, index):
        return edge_time(CALIBRATION_CYCLES + SAMPLING_CYCLE + FRAME * index)

    def input_change(self, index):
        # Change the input 4 ns after the previous conversion applies its trial for bit 4.
        # A 1 ns step couples a few millivolts into TOP through the open input switches for a
        # few nanoseconds, which would move a decision that it met. While tracking, a full-scale
        # step would lift TOP by several hundred millivolts until the reset switch settles it.
        trial = self.sampling_instant(index - 1) + (14 - 4 - SAMPLING_CYCLE) * PERIOD
        return trial + INPUT_DELAY

    def level(self, index):
        codes = {"drawn": CODES, "skewed": SKEWED_CODES, "fine_skewed": FINE_SKEWED_CODES}[self.kind]
        code = codes[index % len(codes)]
        return code, (code + 0.5) * self.vref / 1024

    def stop_time(self):
        return self.sampling_instant(self.conversions - 1) + (VALID_CYCLE - SAMPLING_CYCLE + 2) * PERIOD

    def cal_enable_change(self):
        # Between the fourth conversion's last trial and the fifth's first
        if not self.skewed:
            return None
        return self.sampling_instant(3) + (FRAME - SAMPLING_CYCLE + 0.5) * PERIOD

    def read_change(self, slot):
        """Time at which READ_SEL steps to the item of a slot of READ_ORDER.

        A quarter cycle after a rising edge, when the controller's outputs have settled and
        COMP is held, so no other input of d_cosim changes near it.
        """
        start = self.sampling_instant(0) - (TRACK_CYCLES - 0.25) * PERIOD
        return start + slot * READ_WINDOW * PERIOD

    def read_window(self, item):
        slot = READ_ORDER.index(item)
        return self.read_change(slot), self.read_change(slot + 1)

    def read_time(self, item):
        return self.read_window(item)[1] - PERIOD


def pwl(points, vdd_scale=None):
    text = " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in points)
    return f"pwl({text})"


def step_points(changes, initial, edge=1e-9):
    """PWL points of a stepped signal: changes is a list of (time, value)."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        points.append((time, level))
        points.append((time + edge, value))
        level = value
    return points


def write_deck(plan, folder, header, netlist, settings=NORMAL):
    vdd = plan.vdd
    input_points = step_points(
        [(plan.input_change(i), plan.level(i)[1]) for i in range(plan.conversions)],
        plan.vcm)
    select_changes = []
    for slot, item in enumerate(READ_ORDER):
        select_changes.append((plan.read_change(slot), item))
    select = []
    for bit in (3, 2, 1, 0):
        changes = [(t, vdd * ((item >> bit) & 1)) for t, item in select_changes]
        select.append(f"vsel{bit} read_sel{bit} 0 {pwl(step_points(changes, 0.0))}")
    if plan.skewed:
        cal_enable = f"vcalen cal_en 0 {pwl(step_points([(plan.cal_enable_change(), 0.0)], vdd))}"
    else:
        cal_enable = f"vcalen cal_en 0 {vdd}"
    reset_points = [(0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + 1e-9, vdd)]

    skew = skew_lines(plan.skew)

    analog_out = "sample reset " + " ".join(f"d{b}" for b in range(9, -1, -1)) + " dd " \
        + " ".join(f"cal{b}" for b in range(4, -1, -1)) + " fine latch"
    user_out = " ".join(f"data{b}" for b in range(9, -1, -1)) + " valid ready cal_fault " \
        + " ".join(f"rd{b}" for b in range(9, -1, -1))
    inputs = "clk rst_n calibrate cal_en cal_fine cal_repeat1 cal_repeat0 " \
        + " ".join(f"read_sel{b}" for b in (3, 2, 1, 0)) + " comp"

    def digital(names):
        return " ".join(f"{name}_d" for name in names.split())

    saved = ["time", "clk", "comp", "reset", "latch", "valid", "ready", "cal_fault", "rst_n",
             "calibrate", "cal_en", "cal_fine", "fine", "cal_repeat1", "cal_repeat0", "vin"] \
        + [f"read_sel{b}" for b in range(4)] \
        + [f"data{b}" for b in range(10)] + [f"rd{b}" for b in range(10)] \
        + [f"cal{b}" for b in range(5)]
    raw = ["vin", "reset", "latch", "xdut.top", "vcm"]
    tstop = plan.stop_time()
    options = [f".options reltol={settings.reltol:g}"] if settings.reltol else []
    options += [f".options method={settings.method}"] if settings.method else []
    lines = [
        "* oursarcal converter",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [
        "",
        "* supplies and references",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vrefsource vref_source 0 {plan.vref}",
        "rref vref_source vref_wire 2",
        "lref vref_wire vref 1n",
        f"vcmsource vcm_source 0 {plan.vcm}",
        "rcm vcm_source vcm_wire 2",
        "lcm vcm_wire vcm 1n",
        "",
        "* input behind 200 ohm",
        f"vinsource vin_source 0 {pwl(input_points)}",
        "rin vin_source vin 200",
        "",
        "* clock and user controls",
        f"vclk clk 0 pulse(0 {vdd} {FIRST_EDGE * 1e9}n 1n 1n {PERIOD * 0.5e9 - 1}n {PERIOD * 1e9}n)",
        f"vrst rst_n 0 {pwl(reset_points)}",
        "vcalibrate calibrate 0 0",
        cal_enable,
        f"vcalfine cal_fine 0 {vdd if plan.fine else 0}",
        "vrepeat1 cal_repeat1 0 0",
        "vrepeat0 cal_repeat0 0 0",
        *select,
        "",
        "* controller through d_cosim",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
        "rise_delay=1e-10 fall_delay=1e-10)",
        f".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "input_load=1e-15 t_rise=1e-10 t_fall=1e-10)",
        f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"{CONTROLLER}\"]",
        f"ainputs [{inputs}] [{digital(inputs)}] to_logic",
        f"acontroller [{digital(inputs)}] [{digital(analog_out)} {digital(user_out)}] controller",
        f"aanalog [{digital(analog_out)}] [{analog_out}] to_analog",
        f"auser [{digital(user_out)}] [{user_out}] to_analog",
        "",
        "* converter",
        "xdut vin vref vcm sample reset " + " ".join(f"d{b}" for b in range(9, -1, -1))
        + " dd " + " ".join(f"cal{b}" for b in range(4, -1, -1)) + " fine latch comp vdd vss sar_adc",
        *skew,
        "",
        *options,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(dict.fromkeys(saved[1:] + raw))
        + " vdd#branch vrefsource#branch vcmsource#branch",
        f"tran 0.5n {tstop * 1e9:.3f}n 0 {settings.max_step * 1e9:g}n",
        "rusage all",
        "wrdata converter_raw.txt " + " ".join(f"v({name})" for name in raw),
        "let q_vdd = integ(-i(vdd))",
        "let q_vref = integ(-i(vrefsource))",
        "let q_vcm = integ(-i(vcmsource))",
        "linearize " + " ".join(f"v({name})" for name in saved[1:]) + " q_vdd q_vref q_vcm",
        "wrdata converter.txt " + " ".join(f"v({name})" for name in saved[1:])
        + " q_vdd q_vref q_vcm",
        ".endc",
        ".end",
    ]
    deck = Path(folder) / "converter.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def normalise(table):
    """Strip v(...) from column names."""
    named = {}
    for name, values in table.items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        named[name] = values
    return named


@dataclass
class Result:
    codes: list
    errors: list
    terms: dict
    residue_sums: dict
    offset_code: int
    base_code: int
    mode: int             # taken calibration mode in the readout, 1 for fine
    supply: dict
    stimulus: list        # per rising edge: rst_n calibrate cal_en cal_fine cal_repeat read_sel comp
    window: tuple         # first and last-plus-one edge of the four conversions


def analyse(table, plan):
    """Codes, readout and currents from the converter's waveforms."""
    table = normalise(table)
    required = ["time", "clk", "valid", "ready", "reset", "comp", "q_vdd", "q_vref", "q_vcm"] \
        + [f"data{b}" for b in range(10)] + [f"rd{b}" for b in range(10)]
    missing = [name for name in required if name not in table]
    if missing:
        raise BenchError(f"waveforms lack {', '.join(missing)}")
    time = table["time"]
    vdd = plan.vdd
    if time[-1] < plan.stop_time() - 1e-9:
        raise BenchError(f"simulation stopped at {time[-1] * 1e9:.1f} ns, "
                         f"before {plan.stop_time() * 1e9:.1f} ns")

    rising = waveforms.crossings(time, table["clk"], vdd / 2, rising=True)
    falling = waveforms.crossings(time, table["clk"], vdd / 2, rising=False)
    if len(rising) < 10:
        raise BenchError("clock has too few edges")

    # Check the input schedule against the sampling instants
    instants = waveforms.crossings(time, table["reset"], vdd / 2, rising=False)
    ready_at = waveforms.crossings(time, table["ready"], vdd / 2, rising=True)
    if len(ready_at) != 1:
        raise BenchError(f"READY rose {len(ready_at)} times, expected once")
    instants = instants[instants > ready_at[0]]
    if len(instants) < plan.conversions:
        raise BenchError(f"{len(instants)} sampling instants after READY, "
                         f"expected {plan.conversions}")
    for index in range(plan.conversions):
        expected = plan.sampling_instant(index)
        if abs(instants[index] - expected) > 0.25 * PERIOD:
            raise BenchError(f"sampling instant {index} at {instants[index] * 1e9:.1f} ns, "
                             f"the input plan expects {expected * 1e9:.1f} ns")

    # Read each conversion at VALID
    mids = falling[(falling > ready_at[0]) & (falling < time[-1])]
    valid = waveforms.logic(time, table["valid"], mids, vdd)
    data_bits = [table[f"data{b}"] for b in range(9, -1, -1)]
    valid_times = mids[valid == 1]
    if len(valid_times) < plan.conversions:
        raise BenchError(f"{len(valid_times)} VALID pulses, expected {plan.conversions}")
    codes = [int(c) for c in
             waveforms.bus_value(time, data_bits, valid_times[:plan.conversions], vdd)]
    errors = [code - plan.level(i)[0] for i, code in enumerate(codes)]

    # Read the terms, residue sums and codes through READ_SEL
    read_bits = [table[f"rd{b}"] for b in range(9, -1, -1)]
    readout = [int(waveforms.bus_value(time, read_bits, [plan.read_time(item)], vdd)[0])
               for item in range(READ_ITEMS)]
    terms = {bit: waveforms.signed(readout[bit - 5], 10) / 16 for bit in UPPER_BITS}
    residue_sums = {bit: waveforms.signed(readout[bit], 10) for bit in UPPER_BITS}

    # Supply over the four conversions, from the first one's cycle 0 to its last VALID
    start = plan.sampling_instant(0) - (TRACK_CYCLES - 1) * PERIOD
    stop = start + 4 * FRAME * PERIOD
    supply = {name: abs(waveforms.mean_current(time, table[f"q_{name}"], start, stop))
              for name in ("vdd", "vref", "vcm")}

    # Record what the controller saw at each rising edge
    edges = rising[rising < time[-1] - 1e-9]
    probe = edges - 1e-9
    names = ("rst_n", "calibrate", "cal_en", "cal_fine", "cal_repeat1", "cal_repeat0",
             "read_sel3", "read_sel2", "read_sel1", "read_sel0", "comp")
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"waveforms lack {', '.join(missing)}")
    levels = {name: waveforms.logic(time, table[name], probe, vdd)
              for name in names if name != "comp"}

    # Read COMP only out of reset. The comparator's output latch starts from a transient
    # operating point and may still sit between the rails during reset, which the controller
    # ignores.
    running = levels["rst_n"] == 1
    levels["comp"] = np.zeros(len(probe), dtype=int)
    levels["comp"][running] = waveforms.logic(time, table["comp"], probe[running], vdd)
    stimulus = []
    for index in range(len(probe)):
        repeat = 2 * levels["cal_repeat1"][index] + levels["cal_repeat0"][index]
        select = sum(levels[f"read_sel{b}"][index] << b for b in range(4))
        stimulus.append((levels["rst_n"][index], levels["calibrate"][index],
                         levels["cal_en"][index], levels["cal_fine"][index], repeat, select,
                         levels["comp"][index]))
    first = int(np.argmin(np.abs(edges - start)))
    window = (first, first + 4 * FRAME)
    return Result(codes, errors, terms, residue_sums, readout[10], readout[11], readout[MODE_ITEM], supply,
                  stimulus, window)


def input_kick(raw, plan):
    """Lowest and highest VIN from each sampling instant to the end of its conversion."""
    raw = normalise(raw)
    missing = [name for name in ("time", "vin", "reset") if name not in raw]
    if missing:
        raise BenchError(f"raw waveforms lack {', '.join(missing)}")
    time, vin = raw["time"], raw["vin"]
    falls = waveforms.crossings(time, raw["reset"], plan.vdd / 2, rising=False)
    rises = waveforms.crossings(time, raw["reset"], plan.vdd / 2, rising=True)
    lowest, highest = [], []
    for index in range(plan.conversions):
        expected = plan.sampling_instant(index)
        near = falls[np.abs(falls - expected) < 0.25 * PERIOD]
        if near.size != 1:
            raise BenchError(f"no single RESET fall near sampling instant {index} "
                             f"({expected * 1e9:.1f} ns)")
        ends = rises[rises > near[0]]
        if ends.size == 0:
            raise BenchError(f"conversion {index} does not end before the record does")
        inside = (time >= near[0]) & (time <= ends[0])
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"conversion {index} has no time points")
        lowest.append(vin[inside].min())
        highest.append(vin[inside].max())
    return min(lowest), max(highest)


def decision_levels(raw, plan):
    """TOP - VCM just before every rising LATCH edge, as (time, volts) arrays.

    TOP is read 0.25 ns ahead of the edge, before the latch kicks it back.
    """
    raw = normalise(raw)
    missing = [name for name in ("time", "latch", "xdut.top", "vcm") if name not in raw]
    if missing:
        raise BenchError(f"raw waveforms lack {', '.join(missing)}")
    time = raw["time"]
    edges = waveforms.crossings(time, raw["latch"], plan.vdd / 2, rising=True)
    if edges.size == 0:
        raise BenchError("LATCH never rose")
    edges = edges[edges > time[0] + KICK_GUARD]
    level = waveforms.sample(time, raw["xdut.top"] - raw["vcm"], edges - KICK_GUARD)
    return edges, level


def simulator_statistics(log_text):
    """Accepted and rejected time points and analysis seconds from ngspice's rusage report."""
    found = {}
    for name, key in (("Accepted timepoints", "time_points"),
                      ("Rejected timepoints", "rejected_points"),
                      ("Total analysis time (seconds)", "analysis_s")):
        match = re.search(re.escape(name) + r"\s*=\s*([-+\d.eE]+)", log_text)
        if not match:
            raise BenchError(f"ngspice reported no '{name}'")
        found[key] = float(match.group(1))
    return found


def skew_lines(skew):
    """Kit MIM units added in the bench between TOP and the given plates, one instance a unit."""
    lines = []
    for bit, units in skew.items():
        for copy in range(units):
            lines.append(f"xskew{bit}_{copy} xdut.top xdut.xcdac.b{bit} "
                         "sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1")
    return lines


def array_from_netlist(netlist_path, header_path, skewed):
    """Array capacitances as the bench sees them; skewed is False, True (SKEW) or a skew."""
    netlist = Netlist()
    netlist.read(netlist_path)
    for level in LEVELS:
        netlist.read(ROOT / level)
    adc = netlist.subckts.get("sar_adc")
    if adc is None:
        raise BenchError("no subcircuit sar_adc in the converter's netlists")

    # Connect each port of the converter to the node of its own name, as the deck does
    top = ["xdut " + " ".join(port.lower() for port in adc.ports) + " sar_adc"]
    skew = SKEW if skewed is True else (skewed or {})
    top += skew_lines(skew)
    capacitors = netlist.capacitors(top)
    area_cap, width_offset = mim_parameters(header_path)
    return array_capacitance(
        capacitors, "xdut.top", "xdut.xcdac.x",
        {bit: f"xdut.xcdac.b{bit}" for bit in range(10)}, "xdut.xcdac.bd",
        {bit: f"xdut.xcdac.k{bit}" for bit in range(5)}, area_cap, width_offset)


def term_errors(terms_steps, array, swing=1.0):
    """Read terms in LSB against the netlist's bit-weight errors, at a step of swing VREF."""
    step = array.step_lsb() * swing
    return {bit: terms_steps[bit] * step - array.term_lsb(bit) for bit in UPPER_BITS}


def controller_current(result, folder):
    """Replay the bench's controller inputs on the routed netlist and return its current."""
    from . import controller_power
    Path(folder).mkdir(parents=True, exist_ok=True)
    stimulus = Path(folder) / "controller_stimulus.txt"
    lines = [" ".join(controller_power.COLUMNS), "# window %d %d" % result.window]
    lines += [" ".join(str(int(value)) for value in row) for row in result.stimulus]
    stimulus.write_text("\n".join(lines) + "\n")
    print(f"replaying {len(result.stimulus)} cycles on the routed controller", flush=True)
    try:
        estimate = controller_power.estimate(stimulus, result.window, Path(folder) / "controller")
    except controller_power.PowerError as error:
        raise BenchError(f"controller power: {error}") from None
    if estimate.codes[:len(result.codes)] != result.codes:
        raise BenchError(f"the gate-level replay gave codes {estimate.codes}, "
                         f"the converter {result.codes}")
    return estimate.current_ua


def model_agreement(result, array, plan, folder, header, netlist):
    """Model codes of the bench's levels on the same array, noise off, nominal offset.

    The transistor run has one measurement per direction, so the model does too.
    """
    from . import attenuation, block_runs, model
    measured = attenuation.measure(Path(folder) / "attenuation", header, netlist,
                                   plan.vdd, plan.vref, plan.vcm)
    offset = block_runs.comparator_offset(block_runs.Runner(Path(folder) / "blocks", header,
                                                            netlist))
    parameters = model.Parameters(
        array=array, top_devices=attenuation.top_devices(array, measured), vref=plan.vref,
        temperature=float(environment("SIGNOFF_TEMP")), unit_capacitance=array.plates[0],
        unit_sigma=0.0, offset_nominal=offset, offset_sigma=0.0, noise=0.0,
        calibration_swing=plan.swing)
    lsb = plan.vref / 1024
    levels = [plan.level(index)[1] / lsb for index in range(plan.conversions)]
    calibrated, calibration = model.agreement_codes(parameters, levels[:4])
    values = {"attenuation": round(measured, 4), "offset_nominal_mv": round(offset / measured * 1e3, 4)}
    for index, code in enumerate(calibrated):
        values[f"model_code_{plan.level(index)[0]}"] = code
    values["model_error_lsb"] = max(abs(a - b) for a, b in zip(calibrated, result.codes[:4]))
    values["model_offset_code"] = int(calibration.offset_code[0])
    step = array.step_lsb() * plan.swing
    model_terms = ((calibration.terms[0] + 8) >> 4) / 16
    values["model_term_error_lsb"] = round(max(
        abs(model_terms[bit - 5] - result.terms[bit]) * step for bit in UPPER_BITS), 4)
    if plan.conversions > 4:
        raw, _ = model.agreement_codes(parameters, levels[4:], enabled=False)
        values["model_raw_error_lsb"] = max(abs(a - b) for a, b in zip(raw, result.codes[4:]))
    return values


def figures(result, array, plan):
    """Printed figures: codes, errors, terms and the worst of each."""
    values = {}
    for index, (code, error) in enumerate(zip(result.codes, result.errors)):
        phase = "raw_" if index >= 4 else ""
        ideal = plan.level(index)[0]
        values[f"{phase}code_{ideal}"] = code
        values[f"{phase}error_{ideal}_lsb"] = error
    values["offset_code"] = result.offset_code
    values["base_code"] = result.base_code
    values["fine_mode"] = result.mode
    step = array.step_lsb() * plan.swing
    values["step_lsb"] = round(step, 4)
    for bit in UPPER_BITS:
        values[f"term_{bit}_lsb"] = round(result.terms[bit] * step, 4)
        values[f"term_{bit}_netlist_lsb"] = round(array.term_lsb(bit), 4)
    deviations = term_errors(result.terms, array, plan.swing)
    values["worst_error_lsb"] = max(abs(e) for e in result.errors[:4])
    values["worst_term_error_lsb"] = round(max(abs(d) for d in deviations.values()), 4)
    if len(result.errors) > 4:
        values["raw_error_lsb"] = max(abs(e) for e in result.errors[4:])
    return values


DECISIONS = "decisions.txt"
FIGURES = "figures.txt"
# Figures that a run at other simulator settings must reproduce exactly
EXACT = re.compile(r"(raw_)?code_\d+|offset_code|base_code|term_\d_lsb")


def run(kind, settings):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    plan = Plan(kind, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VREF")),
                float(environment("SIGNOFF_VCM")))
    if not CONTROLLER.is_file():
        raise BenchError(f"{CONTROLLER} is missing; run make rtl")

    described = {"drawn": "array as drawn", "skewed": "coarse skew", "fine_skewed": "fine skew"}
    print(f"converter bench at {environment('SIGNOFF_CORNER')}, {described[kind]}, "
          f"{'fine' if plan.fine else 'coarse'} step", flush=True)
    array = array_from_netlist(netlist, header, plan.skew)
    print(f"array: C_all = {array.total * 1e12:.4f} pF, "
          f"calibration step = {array.step_lsb() * plan.swing:.4f} LSB", flush=True)

    # Simulate on one thread
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = write_deck(plan, folder, header, netlist, settings)
    print(f"running ngspice on {deck}", flush=True)
    log = folder / "converter.log"
    started = monotonic()
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    elapsed = monotonic() - started
    if status.returncode != 0:
        raise BenchError(f"ngspice failed (exit {status.returncode}); see {log}")
    statistics = simulator_statistics(log.read_text(errors="replace"))

    table = waveforms.read_table(folder / "converter.txt")
    result = analyse(table, plan)
    if result.mode != int(plan.fine):
        raise BenchError(f"the readout shows mode {result.mode} after a calibration with "
                         f"CAL_FINE {'high' if plan.fine else 'low'}")
    raw = waveforms.read_table(folder / "converter_raw.txt")
    lowest, highest = input_kick(raw, plan)
    edges, levels = decision_levels(raw, plan)
    (folder / DECISIONS).write_text("".join(f"{t * 1e9:.4f} {v * 1e3:.5f}\n"
                                            for t, v in zip(edges, levels)))

    # Report codes, terms, input kick and run cost
    values = figures(result, array, plan)
    values["vin_min_v"] = round(lowest, 4)
    values["vin_max_v"] = round(highest, 4)
    values["time_points"] = int(statistics["time_points"])
    values["rejected_points"] = int(statistics["rejected_points"])
    values["simulation_s"] = round(elapsed)
    (folder / FIGURES).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))

    # Run the model on the same array
    values.update(model_agreement(result, array, plan, folder, header, netlist))
    for name, value in values.items():
        print(f"{name} = {value}")
    if kind != "drawn":
        return

    # Supply with the controller's share
    analog = sum(result.supply.values()) * 1e6
    for name, current in result.supply.items():
        print(f"{name}_ua = {current * 1e6:.2f}")
    controller = controller_current(result, folder)
    print(f"controller_ua = {controller:.2f}")
    print(f"supply_ua = {analog + controller:.2f}")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"{path}:{number}: not a figure: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def read_decisions(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns of decisions")
    return data[:, 0], data[:, 1]


def compare_runs(first, second):
    """Differences between two runs of the same deck at different settings.

    Returns the exact figures that differ and the largest change of TOP - VCM at a decision
    (mV). Decisions are paired in order, and must fall within 1 ns of each other.
    """
    figures_a = read_figures(Path(first) / FIGURES)
    figures_b = read_figures(Path(second) / FIGURES)
    exact = sorted(name for name in figures_a if EXACT.fullmatch(name))
    if not exact:
        raise BenchError(f"{first}: no codes or terms among the figures")
    differ = [name for name in exact if figures_b.get(name) != figures_a[name]]
    times_a, levels_a = read_decisions(Path(first) / DECISIONS)
    times_b, levels_b = read_decisions(Path(second) / DECISIONS)
    if times_a.size != times_b.size:
        raise BenchError(f"{times_a.size} decisions against {times_b.size}")
    shift = np.abs(times_a - times_b).max()
    if shift > 1.0:
        raise BenchError(f"decision instants differ by {shift:.3f} ns")
    return differ, float(np.abs(levels_a - levels_b).max())


def main(argv=None):
    parser = argparse.ArgumentParser(description="converter on transistors")
    kinds = parser.add_mutually_exclusive_group()
    kinds.add_argument("--skewed", action="store_true",
                       help="add 3 Cu to C9, 1 Cu to C6 and 3 Cu to C5, coarse step, "
                            "run with CAL_EN high then low")
    kinds.add_argument("--fine-skewed", action="store_true",
                       help="add 1 Cu to C9 and 1 Cu to C7, fine step")
    parser.add_argument("--tight", action="store_true",
                        help="run at reltol 1e-4 with a 0.2 ns step ceiling and Gear integration")
    parser.add_argument("--compare", nargs=2, metavar="FOLDER",
                        help="compare the codes, terms and decision levels of two runs")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            differ, change = compare_runs(*args.compare)
            print(f"largest change of TOP at a decision: {change:.4f} mV")
            if differ:
                print(f"figures that differ: {', '.join(differ)}")
                return 1
            print("codes and terms agree")
            return 0
        kind = "skewed" if args.skewed else "fine_skewed" if args.fine_skewed else "drawn"
        run(kind, TIGHT if args.tight else NORMAL)
    except (BenchError, NetlistError, waveforms.WaveformError, RuntimeError, ValueError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
