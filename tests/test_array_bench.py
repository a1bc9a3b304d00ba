"""Bit weights of the extracted array"""

from pathlib import Path

import pytest

from oursarcal import array_bench
from oursarcal.array_terms import ArrayCapacitance, array_capacitance
from oursarcal.netlist import Netlist, NetlistError

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "cap_array_extracted.spice"
UNIT = 2e-15 * 1.65 ** 2


def write_header(folder):
    parameters = folder / "parameters_cap_case.spice"
    parameters.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16}\n"
                          ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08}\n")
    header = folder / "header.spice"
    header.write_text(f".param corner_factor=0\n.include {parameters}\n")
    return header


def run(capsys, *args):
    status = array_bench.main([str(arg) for arg in args])
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, output.err


def test_extracted_case_gives_known_terms(tmp_path, capsys):
    print("reading the extracted-style array with 3 Cu on C9 and 1 Cu on C6")
    status, values, _ = run(capsys, "--netlist", EXTRACTED, "--header", write_header(tmp_path))
    assert status == 0
    assert values["c_all_pf"] == pytest.approx(1028 * UNIT * 1e12, abs=1e-4)
    assert values["e9_lsb"] == pytest.approx(1024 * 515 / 1028 - 512, abs=1e-4)
    assert values["e8_lsb"] == pytest.approx(1024 * 256 / 1028 - 256, abs=1e-4)
    assert values["e6_lsb"] == pytest.approx(1024 * 65 / 1028 - 64, abs=1e-4)
    assert values["e5_lsb"] == pytest.approx(1024 * 32 / 1028 - 32, abs=1e-4)
    positive = (1024 * 515 / 1028 - 512) + (1024 * 65 / 1028 - 64)
    assert values["worst_subset_error_lsb"] == pytest.approx(positive, abs=1e-4)


def test_extracted_case_gives_parasitics(tmp_path, capsys):
    print("checking Cp of TOP and X and the calibration step")
    status, values, _ = run(capsys, "--netlist", EXTRACTED, "--header", write_header(tmp_path))
    assert status == 0
    assert values["top_cp_ff"] == pytest.approx(210.0)
    assert values["x_cp_ff"] == pytest.approx(20.0)
    bridge = 12 * UNIT + 10e-15
    x_total = 31 * UNIT + bridge + 20e-15 + 1e-15
    assert values["bridge_ff"] == pytest.approx(bridge * 1e15, abs=0.01)
    assert values["x_total_ff"] == pytest.approx(x_total * 1e15, abs=0.01)
    step = 1024 * bridge * UNIT / (x_total * 1028 * UNIT)
    assert values["step_lsb"] == pytest.approx(step, abs=1e-4)


def test_extracted_case_gives_lower_sum_error(tmp_path, capsys):
    print("reading the lower bits' sum against the upper bits with 4 Cu of wiring on them")
    status, values, _ = run(capsys, "--netlist", EXTRACTED, "--header", write_header(tmp_path))
    assert status == 0
    assert values["lower_sum_error_pct"] == pytest.approx(100 * (992 / 996 - 1), abs=1e-4)
    assert values["lower_sum_error_abs_pct"] == pytest.approx(100 * (1 - 992 / 996), abs=1e-4)


def test_heavy_lower_bits_give_a_positive_error(tmp_path, capsys):
    print("adding 0.64 Cu of wiring from TOP to B4, which outweighs the 4 Cu on the upper bits")
    heavy = tmp_path / "heavy.spice"
    heavy.write_text(EXTRACTED.read_text().replace(
        ".ends cap_array", f"Cw10 TOP B4 {0.64 * UNIT:.6e}\n.ends cap_array"))
    status, values, _ = run(capsys, "--netlist", heavy, "--header", write_header(tmp_path))
    assert status == 0
    expected = 100 * (32.64 / (32 * 996 / 992) - 1)
    assert expected > 0
    assert values["lower_sum_error_pct"] == pytest.approx(expected, abs=1e-4)
    assert values["lower_sum_error_abs_pct"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("bit, units, error", [(4, 0.32, 1.0), (0, -0.16, -0.5), ("CD", 0.16, 0.5),
                                               (9, 9.92, -0.990099)])
def test_lower_sum_error_scales_with_the_excess(bit, units, error):
    print(f"lower sum with {units:+} units on {bit}")
    plates = {b: float(2 ** b) for b in range(10)}
    dummy = 1.0
    if bit == "CD":
        dummy += units
    else:
        plates[bit] += units
    array = ArrayCapacitance(plates, dummy, 12.0, {b: float(2 ** b) for b in range(5)}, 43.0)
    assert array_bench.lower_sum_error_pct(array) == pytest.approx(error, abs=1e-5)


def test_lower_sum_error_without_a_plate_fails():
    print("leaving C2 out of the lower bits")
    plates = {b: float(2 ** b) for b in range(10) if b != 2}
    array = ArrayCapacitance(plates, 1.0, 12.0, {b: float(2 ** b) for b in range(5)}, 43.0)
    with pytest.raises(array_bench.BenchError, match="C2"):
        array_bench.lower_sum_error_pct(array)


@pytest.mark.parametrize("extra, worst", [({9: 3, 6: 1}, "positive"), ({8: 3, 5: 2}, "positive"),
                                          ({9: -3, 7: 1}, "negative"), ({6: -1, 9: -2}, "negative")])
def test_worst_subset_takes_the_larger_side(extra, worst):
    print(f"worst subset with {extra}")
    plates = {bit: float(2 ** bit) for bit in range(10)}
    for bit, units in extra.items():
        plates[bit] += units
    array = ArrayCapacitance(plates, 1.0, 12.0, {bit: float(2 ** bit) for bit in range(5)}, 43.0)
    terms = [array.term_lsb(bit) for bit in (9, 8, 7, 6, 5)]
    positive = sum(t for t in terms if t > 0)
    negative = -sum(t for t in terms if t < 0)
    assert (positive > negative) == (worst == "positive")
    assert array.worst_subset_lsb() == pytest.approx(max(positive, negative))


def test_inner_nets_keep_the_cell_prefix():
    netlist = Netlist().read(EXTRACTED)
    nets = {net for c in netlist.cell_capacitors("cap_array") for net in (c.plus, c.minus)}
    assert "cap_array.untied_substrate" in nets
    assert {"top", "x", "b9", "vss"} <= nets


def test_converter_hierarchy_reads_the_same_array(tmp_path):
    print("instantiating the extracted cell as the DAC does")
    netlist = Netlist().read(EXTRACTED)
    netlist.read_text(".subckt cdac TOP x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd k4 k3 k2 k1 k0 VSS\n"
                      "xarray TOP x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd k4 k3 k2 k1 k0 VSS cap_array\n"
                      ".ends cdac\n")
    ports = "top x " + " ".join(f"b{b}" for b in range(9, -1, -1)) + " bd " \
        + " ".join(f"k{b}" for b in range(4, -1, -1)) + " vss"
    capacitors = netlist.capacitors([f"xcdac {ports} cdac"])
    array = array_capacitance(capacitors, "top", "x", {b: f"b{b}" for b in range(10)}, "bd",
                              {b: f"k{b}" for b in range(5)}, 2e-15, 0.15)
    direct = array_bench.measure(EXTRACTED, write_header(tmp_path))
    assert array.term_lsb(9) == pytest.approx(direct.term_lsb(9))
    assert array.top_parasitic == pytest.approx(direct.top_parasitic)


def test_missing_netlist_fails(tmp_path, capsys):
    status, values, error = run(capsys, "--netlist", tmp_path / "none.spice",
                                "--header", write_header(tmp_path))
    assert status == 1 and not values
    assert "not found" in error


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    status, values, error = run(capsys)
    assert status == 1 and not values
    assert "no netlist" in error


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text(".subckt latch a b\nc1 a b 1f\n.ends latch\n")
    status, values, error = run(capsys, "--netlist", other, "--header", write_header(tmp_path))
    assert status == 1 and not values
    assert "no subcircuit cap_array" in error


def test_wrong_port_order_fails(tmp_path, capsys):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(EXTRACTED.read_text().replace("TOP X B9", "X TOP B9", 1))
    status, values, error = run(capsys, "--netlist", swapped, "--header", write_header(tmp_path))
    assert status == 1 and not values
    assert "ports" in error


def test_garbled_capacitor_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace("Cw3 TOP VSS 2e-13", "Cw3 TOP VSS two"))
    status, values, error = run(capsys, "--netlist", garbled, "--header", write_header(tmp_path))
    assert status == 1 and not values
    assert "not a number" in error


def test_missing_plate_fails(tmp_path, capsys):
    empty = tmp_path / "empty.spice"
    empty.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines()
                               if "TOP B5 " not in line) + "\n")
    status, values, error = run(capsys, "--netlist", empty, "--header", write_header(tmp_path))
    assert status == 1 and not values
    assert "C5" in error


def test_unclosed_cell_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        Netlist().read_text(EXTRACTED.read_text().replace(".ends cap_array", ""))
