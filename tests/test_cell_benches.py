"""Measurements of the drawn cells' benches"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
KIT_HEADER = Path(__file__).parent / "cases" / "blocks" / "header_tt.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_control(tmp_path, deck, circuit):
    """Run a bench's .control block on a stand-in circuit and return what it prints."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (BENCHES / deck).read_text()
    start = text.index(".control") + len(".control")
    control = ".control\nset num_threads=1" + text[start:text.index(".endc") + len(".endc")]
    path = tmp_path / "stand_in.sp"
    path.write_text(f"* stand-in for {deck}\n{circuit}\n{control}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def kit_header(tmp_path):
    """The typical-corner header with the kit's root in place of $PDK_ROOT."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = tmp_path / "header.spice"
    header.write_text(KIT_HEADER.read_text().replace("$PDK_ROOT", kit))
    return header


# TOP reset bench: TOP steps by a known amount when RESET falls, then follows a plate step
def top_stand_in(step_mv, attenuation=0.8, plate_step=0.075, held=0.6):
    released = held + step_mv / 1000
    return "\n".join([
        "vvcm vcm 0 0.6",
        "vreset reset 0 pwl(0 1.8 300n 1.8 300.1n 0)",
        f"vplates plates 0 pwl(0 1.2 400n 1.2 401n {1.2 - plate_step})",
        f"vtop top 0 pwl(0 {held} 300n {held} 300.1n {released} 400n {released}"
        f" 401n {released - attenuation * plate_step})",
    ])


@pytest.mark.ngspice
def test_top_step_down_is_referred_through_the_attenuation(tmp_path):
    print("running the TOP reset measure on a 1 mV step down with attenuation 0.8")
    figures = run_control(tmp_path, "cell_reset_switch_top.sp", top_stand_in(-1.0))
    assert figures["injection_mv"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["attenuation"] == pytest.approx(0.8, rel=1e-3)
    assert figures["injection_in_mv"] == pytest.approx(1.25, rel=1e-3)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.ngspice
def test_top_step_up_keeps_its_sign(tmp_path):
    print("running the TOP reset measure on a 1 mV step up")
    figures = run_control(tmp_path, "cell_reset_switch_top.sp", top_stand_in(+1.0))
    assert figures["injection_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["injection_in_mv"] == pytest.approx(1.25, rel=1e-3)


@pytest.mark.ngspice
def test_top_left_away_from_vcm_shows_in_settling(tmp_path):
    print("running the TOP reset measure with TOP 0.5 mV above VCM at the release")
    figures = run_control(tmp_path, "cell_reset_switch_top.sp", top_stand_in(-1.0, held=0.6005))
    assert figures["settle_mv"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.ngspice
def test_top_without_a_plate_step_fails(tmp_path):
    print("running the TOP reset measure where the plates never step")
    figures = run_control(tmp_path, "cell_reset_switch_top.sp", top_stand_in(-1.0, plate_step=0))
    assert figures["injection_in_mv"] == -1


@pytest.mark.ngspice
def test_top_with_a_missing_node_fails(tmp_path):
    print("running the TOP reset measure without a plates node")
    circuit = top_stand_in(-1.0).replace("vplates plates", "vplates elsewhere")
    figures = run_control(tmp_path, "cell_reset_switch_top.sp", circuit)
    assert figures["injection_in_mv"] == -1


# X reset bench: X steps when RESET falls, a calibration plate step with TOP held gives X's
# share, one with TOP free gives TOP's, and the array's plates give the attenuation
def x_stand_in(step_mv, x_step=0.05, top_step=0.0005, attenuation=0.8, cal_step=0.075):
    released = 0.6 + step_mv / 1000
    top_low = 0.6
    top_high = top_low + top_step
    return "\n".join([
        "vvcm vcm 0 0.6",
        f"vcalplates calplates 0 pwl(0 1.2 345n 1.2 346n {1.2 - cal_step} 450n {1.2 - cal_step}"
        " 451n 1.2)",
        "vplates plates 0 pwl(0 1.2 500n 1.2 501n 1.125)",
        f"vx x 0 pwl(0 0.6 300n 0.6 300.1n {released} 345n {released} 346n {released - x_step})",
        f"vtop top 0 pwl(0 {top_low} 450n {top_low} 451n {top_high} 500n {top_high}"
        f" 501n {top_high - attenuation * 0.075})",
    ])


@pytest.mark.ngspice
def test_x_step_is_carried_to_top_and_the_input(tmp_path):
    print("running the X reset measure on a 2 mV step with a 1/100 transfer to TOP")
    figures = run_control(tmp_path, "cell_reset_switch_x.sp", x_stand_in(2.0))
    assert figures["injection_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["attenuation"] == pytest.approx(0.8, rel=1e-3)
    assert figures["injection_in_mv"] == pytest.approx(2.0 * 0.0005 / 0.05 / 0.8, rel=1e-3)


@pytest.mark.ngspice
def test_x_step_down_keeps_its_sign(tmp_path):
    print("running the X reset measure on a 2 mV step down")
    figures = run_control(tmp_path, "cell_reset_switch_x.sp", x_stand_in(-2.0))
    assert figures["injection_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["injection_in_mv"] == pytest.approx(0.025, rel=1e-3)


@pytest.mark.ngspice
def test_x_with_twice_the_transfer_reads_twice(tmp_path):
    print("running the X reset measure with twice the transfer to TOP")
    figures = run_control(tmp_path, "cell_reset_switch_x.sp", x_stand_in(2.0, top_step=0.001))
    assert figures["injection_in_mv"] == pytest.approx(0.05, rel=1e-3)


@pytest.mark.ngspice
def test_x_without_a_calibration_step_fails(tmp_path):
    print("running the X reset measure where the calibration plates never step")
    figures = run_control(tmp_path, "cell_reset_switch_x.sp", x_stand_in(2.0, cal_step=0))
    assert figures["injection_in_mv"] == -1


# Bias loop bench: an inverting two-pole loop of known margin
def loop_stand_in(gain):
    first = 1 / (2 * math.pi * 1e3 * 1e3)
    second = 1 / (2 * math.pi * 1e6 * 1e3)
    return "\n".join([
        "vref vref 0 1.2",
        "vbias bias 0 1.0",
        "lbreak sense amp_in 1e9",
        "cinject amp_in inject 1",
        "vinject inject 0 dc 0 ac 1",
        f"egain first_in 0 amp_in 0 {gain}",
        "rfirst first_in first 1k",
        f"cfirst first 0 {first}",
        "ebuffer second_in 0 first 0 1",
        "rsecond second_in sense 1k",
        f"csecond sense 0 {second}",
    ])


def expected_margin(gain):
    """Phase margin of gain / ((1 + s/w1)(1 + s/w2)) with poles at 1 kHz and 1 MHz."""
    first, second = 1e3, 1e6
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.ngspice
def test_loop_margin_of_a_two_pole_loop(tmp_path):
    print("running the loop measure on a two-pole loop of gain 1000")
    figures = run_control(tmp_path, "cell_bias_amp.sp", loop_stand_in(-1000))
    assert figures["loop_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin(1000), abs=0.5)


@pytest.mark.ngspice
def test_loop_margin_follows_the_gain(tmp_path):
    print("running the loop measure on a two-pole loop of gain 4000")
    figures = run_control(tmp_path, "cell_bias_amp.sp", loop_stand_in(-4000))
    assert figures["phase_margin_deg"] == pytest.approx(expected_margin(4000), abs=0.5)
    assert figures["phase_margin_deg"] < expected_margin(1000) - 10


@pytest.mark.ngspice
def test_positive_feedback_loop_fails(tmp_path):
    print("running the loop measure on a non-inverting loop")
    figures = run_control(tmp_path, "cell_bias_amp.sp", loop_stand_in(1000))
    assert figures["phase_margin_deg"] == -1


@pytest.mark.ngspice
def test_loop_below_unity_gain_fails(tmp_path):
    print("running the loop measure on a loop that never reaches unity gain")
    figures = run_control(tmp_path, "cell_bias_amp.sp", loop_stand_in(-0.5))
    assert figures["phase_margin_deg"] == -1


# Bias bench: a level 1 PMOS in place of the preamp tail, with a current known from its law
def tail_stand_in(device="msky130_fd_pr__pfet_01v8_lvt"):
    return "\n".join([
        "vsupply vdd 0 1.8",
        "vref vref 0 1.2",
        "vsense sense 0 1.2",
        "vbias bias 0 0.9",
        "vnbias nbias 0 0.5",
        "voutp outp 0 0.70",
        "voutn outn 0 0.72",
        "xpreamp vdd bias preamp",
        ".subckt preamp vdd bias",
        "vsource source 0 1.2",
        "xm3 source bias vdd vdd sky130_fd_pr__pfet_01v8_lvt",
        ".ends",
        ".subckt sky130_fd_pr__pfet_01v8_lvt d g s b",
        f"{device} d g s b stand_in w=10u l=1u",
        ".model stand_in pmos level=1 vto=-0.4 kp=100u",
        ".ends",
    ])


@pytest.mark.ngspice
def test_tail_current_of_a_known_device(tmp_path):
    print("running the tail measure on a level 1 PMOS of 125 uA")
    figures = run_control(tmp_path, "cell_bias.sp", tail_stand_in())
    # kp / 2 * W / L * (Vsg - |Vt|)^2 = 50 uA/V2 * 10 * 0.5^2, in saturation at 0.6 V
    assert figures["tail_current_ua"] == pytest.approx(125.0, rel=1e-3)
    assert figures["tail_vsd_v"] == pytest.approx(0.6, rel=1e-6)
    assert figures["load_drop_v"] == pytest.approx(0.71, rel=1e-6)


@pytest.mark.ngspice
def test_tail_without_its_device_fails(tmp_path):
    print("running the tail measure where the tail device has another name")
    figures = run_control(tmp_path, "cell_bias.sp", tail_stand_in("mother"))
    assert figures["tail_current_ua"] == -1


# Preamp bench: ideal outputs of a known gain about 0.7 V, with a bend that tilts one half of the sweep.
# Tighten reltol to read a bent sweep exactly, because at the default ngspice accepts each point
# 25 uV off the curve and the gain then reads 9.9875.
def preamp_stand_in(gain, bend=0.0, outputs="outp outn"):
    return "\n".join([
        ".options reltol=1e-6",
        "vsupply vdd 0 1.8",
        "vvcm vcm 0 0.6",
        "vstep inp vcm 0",
        f"xpreamp inp vcm {outputs} vdd 0 preamp",
        ".subckt preamp inp inn outp outn vdd vss",
        "isource vdd source 0.1m",
        "rsource source vss 1k",
        f"boutp outp vss v = 0.7 + {gain / 2} * v(inp, inn) + {bend} * v(inp, inn) * v(inp, inn)",
        f"boutn outn vss v = 0.7 - {gain / 2} * v(inp, inn)",
        ".ends",
    ])


@pytest.mark.ngspice
def test_preamp_gain_of_ten(tmp_path):
    print("running the preamp measure on a gain of 10")
    figures = run_control(tmp_path, "cell_preamp.sp", preamp_stand_in(10))
    assert figures["preamp_gain"] == pytest.approx(10.0, rel=1e-4)
    assert figures["tail_vsd_v"] == pytest.approx(1.7, rel=1e-6)
    assert figures["load_drop_v"] == pytest.approx(0.7, rel=1e-6)


@pytest.mark.ngspice
def test_preamp_gain_of_twenty_reads_twice(tmp_path):
    print("running the preamp measure on a gain of 20")
    figures = run_control(tmp_path, "cell_preamp.sp", preamp_stand_in(20))
    assert figures["preamp_gain"] == pytest.approx(20.0, rel=1e-4)


@pytest.mark.ngspice
def test_preamp_with_swapped_outputs_reads_negative(tmp_path):
    print("running the preamp measure with OUTP and OUTN swapped")
    figures = run_control(tmp_path, "cell_preamp.sp", preamp_stand_in(10, outputs="outn outp"))
    assert figures["preamp_gain"] == pytest.approx(-10.0, rel=1e-4)


# A bend of 100 leaves the two halves 0.2 apart, inside the deck's 5 % (0.5 at a gain of 10),
# and the gain across the whole sweep is still exactly 10. A bend of 300 leaves them 0.6 apart.
@pytest.mark.ngspice
@pytest.mark.parametrize("bend", [100, -100])
def test_preamp_with_a_slight_bend_reads_its_gain(tmp_path, bend):
    print(f"running the preamp measure on a gain of 10 with a bend of {bend}")
    figures = run_control(tmp_path, "cell_preamp.sp", preamp_stand_in(10, bend=bend))
    assert figures["preamp_gain"] == pytest.approx(10.0, rel=1e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("bend", [300, -300, 4000, -4000])
def test_preamp_with_unequal_halves_fails(tmp_path, bend):
    print(f"running the preamp measure on a gain of 10 with a bend of {bend}")
    figures = run_control(tmp_path, "cell_preamp.sp", preamp_stand_in(10, bend=bend))
    assert figures["preamp_gain"] == -1


@pytest.mark.ngspice
def test_preamp_without_devices_fails(tmp_path):
    print("running the preamp measure on an empty preamp")
    circuit = "\n".join([
        "vsupply vdd 0 1.8",
        "vvcm vcm 0 0.6",
        "vstep inp vcm 0",
        "xpreamp inp vcm outp outn vdd 0 preamp",
        "cwire_outp outp 0 10f",
        "cwire_outn outn 0 10f",
        ".subckt preamp inp inn outp outn vdd vss",
        ".ends",
    ])
    figures = run_control(tmp_path, "cell_preamp.sp", circuit)
    assert figures["preamp_gain"] == -1
    assert figures["tail_vsd_v"] == -1


# Coupling bench: kit MIM units of the drawn size into 50 fF of latch a side, driven by
# ideal sources, with the deck's own meter copy
def mim_ff(width, length=7.5):
    """Capacitance of one MIM unit from the kit's nominal 2 fF/um2 and 0.15 um bias."""
    return 2.0 * (width + 0.15) * (length + 0.15)


def coupling_stand_in(header, p_widths, n_widths):
    cell = [".subckt coupling_caps outp outn latp latn"]
    cell += [f"xcp{index} latp outp sky130_fd_pr__cap_mim_m3_1 W={width} L=7.5 MF=1 m=1"
             for index, width in enumerate(p_widths)]
    cell += [f"xcn{index} latn outn sky130_fd_pr__cap_mim_m3_1 W={width} L=7.5 MF=1 m=1"
             for index, width in enumerate(n_widths)]
    cell.append(".ends")
    return "\n".join([
        f".include {header}",
        "vvcm vcm 0 0.6",
        "vin_p outp vcm dc 0 ac 1",
        "vin_n outn vcm dc 0 ac 1",
        "xcoupling outp outn latp latn coupling_caps",
        "clatch_p latp 0 50f",
        "clatch_n latn 0 50f",
        "rlatch_p latp vcm 1e12",
        "rlatch_n latn vcm 1e12",
        "xmeter meter_outp meter_outn meter_latp meter_latn coupling_caps",
        "vmeter meter_src vcm dc 0 ac 1",
        "rmeter_p meter_src meter_outp 100",
        "rmeter_n meter_src meter_outn 100",
        "vhold_p meter_latp vcm 0",
        "vhold_n meter_latn vcm 0",
        *cell,
    ])


def coupling(side_ff):
    return side_ff / (side_ff + 50.0)


def expected_mismatch(p_widths, n_widths):
    p = coupling(sum(mim_ff(width) for width in p_widths))
    n = coupling(sum(mim_ff(width) for width in n_widths))
    return 100 * abs(p - n) / ((p + n) / 2)


@pytest.mark.ngspice
def test_coupling_of_equal_sides(tmp_path):
    print("running the coupling measure on four units a side")
    side = [7.5] * 4
    figures = run_control(tmp_path, "cell_coupling_caps.sp",
                          coupling_stand_in(kit_header(tmp_path), side, side))
    assert figures["c_p_ff"] == pytest.approx(4 * mim_ff(7.5), rel=1e-4)
    assert figures["c_n_ff"] == pytest.approx(4 * mim_ff(7.5), rel=1e-4)
    assert figures["k_p"] == pytest.approx(coupling(4 * mim_ff(7.5)), rel=1e-5)
    assert figures["k_n"] == pytest.approx(coupling(4 * mim_ff(7.5)), rel=1e-5)
    assert figures["ratio_mismatch_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("p_units, n_units", [(3, 4), (4, 3), (8, 4), (4, 8)])
def test_coupling_of_unequal_sides(tmp_path, p_units, n_units):
    print(f"running the coupling measure on {p_units} units on P and {n_units} on N")
    p_widths, n_widths = [7.5] * p_units, [7.5] * n_units
    figures = run_control(tmp_path, "cell_coupling_caps.sp",
                          coupling_stand_in(kit_header(tmp_path), p_widths, n_widths))
    assert figures["c_p_ff"] == pytest.approx(p_units * mim_ff(7.5), rel=1e-4)
    assert figures["c_n_ff"] == pytest.approx(n_units * mim_ff(7.5), rel=1e-4)
    assert figures["ratio_mismatch_pct"] == pytest.approx(expected_mismatch(p_widths, n_widths),
                                                           rel=1e-3)


# One unit 0.05 um wider leaves about 0.016 %, close to the 0.01 % limit
@pytest.mark.ngspice
@pytest.mark.parametrize("side", ["P", "N"])
def test_coupling_resolves_a_small_mismatch(tmp_path, side):
    print(f"running the coupling measure with one unit 0.05 um wider on {side}")
    wider = [7.55] + [7.5] * 3
    p_widths, n_widths = (wider, [7.5] * 4) if side == "P" else ([7.5] * 4, wider)
    figures = run_control(tmp_path, "cell_coupling_caps.sp",
                          coupling_stand_in(kit_header(tmp_path), p_widths, n_widths))
    assert figures["ratio_mismatch_pct"] == pytest.approx(expected_mismatch(p_widths, n_widths),
                                                           rel=1e-3)
    assert 0.01 < figures["ratio_mismatch_pct"] < 0.02


@pytest.mark.ngspice
@pytest.mark.parametrize("side", ["P", "N"])
def test_coupling_with_an_open_side_fails(tmp_path, side):
    print(f"running the coupling measure with no units on {side}")
    p_widths, n_widths = ([], [7.5] * 4) if side == "P" else ([7.5] * 4, [])
    figures = run_control(tmp_path, "cell_coupling_caps.sp",
                          coupling_stand_in(kit_header(tmp_path), p_widths, n_widths))
    assert figures["ratio_mismatch_pct"] == 100


# Equaliser bench: EQ pulses after LATCH falls at 375 ns, and the preamp outputs carry the
# decision's own swing plus a share that scales with the trial before it
def equaliser_stand_in(pulse_ns, residual_mv, alone_mv=-6.0, high=1.8):
    start = 375.1
    end = start + pulse_ns
    share = residual_mv / 1000 / 0.26
    decision = f"{{{alone_mv / 1000} + {share} * trial}}"
    return "\n".join([
        ".param trial=0.26",
        "vvdd vdd 0 1.8",
        ".subckt stand_in",
        f"veq eq 0 pwl(0 0 {start}n 0 {start + 0.1}n {high} {end}n {high} {end + 0.1}n 0)",
        ".ends",
        "xdut stand_in",
        "voutn outn 0 0.75",
        f"voutp outp 0 pwl(0 0.75 374n {{0.75 + trial}} 376n 0.75 400n {{0.75 + {decision}}})",
    ])


@pytest.mark.ngspice
@pytest.mark.parametrize("pulse_ns, residual_mv", [(5.0, 0.5), (10.0, 1.0)])
def test_equaliser_pulse_and_residual(tmp_path, pulse_ns, residual_mv):
    print(f"running the equaliser measure on a {pulse_ns} ns pulse and a {residual_mv} mV residual")
    figures = run_control(tmp_path, "cell_equaliser.sp", equaliser_stand_in(pulse_ns, residual_mv))
    assert figures["pulse_ns"] == pytest.approx(pulse_ns, abs=0.01)
    assert figures["residual_mv"] == pytest.approx(residual_mv, rel=1e-3)


@pytest.mark.ngspice
def test_equaliser_residual_of_the_other_sign_reads_its_size(tmp_path):
    print("running the equaliser measure on a residual against the decision's own swing")
    figures = run_control(tmp_path, "cell_equaliser.sp", equaliser_stand_in(5.0, -0.8))
    assert figures["residual_mv"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.ngspice
def test_equaliser_without_a_pulse_fails(tmp_path):
    print("running the equaliser measure where EQ never rises")
    figures = run_control(tmp_path, "cell_equaliser.sp", equaliser_stand_in(5.0, 0.5, high=0))
    assert figures["pulse_ns"] == -1


@pytest.mark.ngspice
def test_equaliser_without_an_output_fails(tmp_path):
    print("running the equaliser measure without an OUTP node")
    circuit = equaliser_stand_in(5.0, 0.5).replace("voutp outp", "voutp elsewhere")
    figures = run_control(tmp_path, "cell_equaliser.sp", circuit)
    assert figures.get("residual_mv", 100) > 1.0
