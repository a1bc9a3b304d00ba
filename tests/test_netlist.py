"""Netlist reading and array capacitances"""

import pytest

from oursarcal.array_terms import array_capacitance
from oursarcal.netlist import Netlist, NetlistError, capacitance, spice_number

CASES = __import__("pathlib").Path(__file__).parent / "cases"
UNIT_AREA_CAP = 2e-15
WIDTH_OFFSET = 0.15
UNIT = UNIT_AREA_CAP * 1.65 ** 2


def test_numbers():
    print("reading SPICE numbers")
    assert spice_number("5.445f") == pytest.approx(5.445e-15)
    assert spice_number("2MEG") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("1e-12") == pytest.approx(1e-12)
    assert spice_number("10fF") == pytest.approx(10e-15)
    with pytest.raises(NetlistError):
        spice_number("five")


def array(extra=()):
    netlist = Netlist().read(CASES / "array_small.spice")
    top = ["xdut top b9 b6 wrapper"] + list(extra)
    capacitors = netlist.capacitors(top)
    plates = {bit: f"xdut.b{bit}" for bit in range(10)}
    plates.update({9: "b9", 6: "b6"})
    return array_capacitance(
        capacitors, "top", "xdut.x", plates, "xdut.bd", {bit: f"xdut.k{bit}" for bit in range(5)}, UNIT_AREA_CAP, WIDTH_OFFSET)


def test_ideal_array_has_no_terms():
    result = array()
    assert result.total == pytest.approx(1024 * UNIT)
    for bit in range(5, 10):
        assert result.term_lsb(bit) == pytest.approx(0.0, abs=1e-9)
    # 12 Cu bridge, 31 Cu calibration DAC and 10 fF on X
    expected = 1024 * 12 * UNIT * UNIT / ((12 + 31) * UNIT + 10e-15) / (1024 * UNIT)
    assert result.step_lsb() == pytest.approx(expected, rel=1e-9)
    assert 0.25 < result.step_lsb() < 0.28


def test_skewed_array_terms():
    print("adding 3 Cu to C9 and 1 Cu to C6")
    extra = [f"xs9_{n} top b9 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1" for n in range(3)]
    extra.append("xs6 b6 top sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1")
    result = array(extra)
    assert result.total == pytest.approx(1028 * UNIT)
    assert result.term_lsb(9) == pytest.approx(1024 * 515 / 1028 - 512)
    assert result.term_lsb(9) == pytest.approx(1.0, abs=0.01)
    assert result.term_lsb(8) == pytest.approx(-1.0, abs=0.01)
    assert result.term_lsb(7) == pytest.approx(-0.5, abs=0.01)
    assert result.term_lsb(6) == pytest.approx(1024 * 65 / 1028 - 64)
    assert result.term_lsb(5) == pytest.approx(-0.125, abs=0.01)


def test_capacitance_of_entries():
    netlist = Netlist().read_text("c1 a b 10f m=2\nxc a b sky130_fd_pr__cap_mim_m3_1 w=1 l=2 m=3\n")
    plain, mim = netlist.capacitors()
    assert capacitance(plain, UNIT_AREA_CAP, WIDTH_OFFSET) == pytest.approx(20e-15)
    assert capacitance(mim, UNIT_AREA_CAP, WIDTH_OFFSET) == pytest.approx(
        3 * UNIT_AREA_CAP * 1.15 * 2.15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        Netlist().read(tmp_path / "none.spice")


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        Netlist().read_text(".subckt a p q\nc1 p q 1f\n")


def test_port_count_mismatch_fails():
    netlist = Netlist().read(CASES / "array_small.spice")
    with pytest.raises(NetlistError, match="ports"):
        netlist.capacitors(["xdut top b9 wrapper"])


def test_missing_plate_fails():
    netlist = Netlist().read_text("xc top b9 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=512\n")
    with pytest.raises(NetlistError, match="no capacitance"):
        array_capacitance(netlist.capacitors(), "top", "x", {9: "b9", 8: "b8"}, "bd",
                          {0: "k0"}, UNIT_AREA_CAP, WIDTH_OFFSET)


def write_header(folder, corner_factor, ca_line):
    parameters = folder / "parameters_cap_case.spice"
    parameters.write_text(ca_line + "\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} "
                          "+ process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    header = folder / "header.spice"
    header.write_text(f".param corner_factor={corner_factor}\n.include {parameters}\n")
    return header


def test_mim_parameters_follow_corner(tmp_path):
    from oursarcal.netlist import mim_parameters
    line = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH"
    area, offset = mim_parameters(write_header(tmp_path, 1, line))
    assert area == pytest.approx(2.23e-15)
    assert offset == pytest.approx(0.245)
    area, offset = mim_parameters(write_header(tmp_path, 0, line))
    assert (area, offset) == (pytest.approx(2e-15), pytest.approx(0.15))


def test_mim_parameters_missing_fails(tmp_path):
    from oursarcal.netlist import mim_parameters
    with pytest.raises(NetlistError, match="no MIM parameters"):
        mim_parameters(write_header(tmp_path, 1, "* no area line"))


def test_quoted_expressions_stay_whole():
    from oursarcal.netlist import parse_params, split_tokens
    line = ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as = {W * 0.29} m=1")
    positional, params = parse_params(split_tokens(line)[1:])
    assert positional == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert params["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert params["as"] == "{W * 0.29}"
