"""Merging the parallel fingers of an extracted cell"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).parent.parent / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

PFET = "sky130_fd_pr__pfet_01v8_lvt"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_in_either_orientation_become_one_device():
    print("merging two fingers of one device, drawn with drain and source swapped")
    text = "\n".join([
        ".subckt pair INP OUTN source VDD",
        f"X1 OUTN INP source VDD {PFET} ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=1",
        f"X5 source INP OUTN VDD {PFET} ad=14.5 pd=100.58 as=7.25 ps=50.29 w=50 l=1",
        "C0 OUTN source 1.4e-14",
        ".ends pair",
    ])
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (2, 1)
    [device] = devices(merged)
    assert device[:6] == ["X1", "OUTN", "INP", "source", "VDD", PFET]
    parameter = values(device)
    assert float(parameter["w"]) == 100
    assert parameter["nf"] == "2"
    assert float(parameter["ad"]) == pytest.approx(21.75)
    assert float(parameter["ps"]) == pytest.approx(150.87)
    assert "C0 OUTN source 1.4e-14" in merged


def test_devices_on_different_gates_or_lengths_stay_apart():
    print("keeping apart fingers of two gates and of two lengths")
    text = "\n".join([
        f"X1 OUTN INP source VDD {PFET} w=50 l=1",
        f"X2 OUTP INN source VDD {PFET} w=50 l=1",
        f"X3 source BIAS VDD VDD {PFET} w=50 l=2",
        f"X4 OUTN INP source VDD {PFET} w=50 l=2",
    ])
    _, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (4, 4)


def test_resistors_and_capacitors_are_kept_as_drawn():
    print("keeping resistor segments and wiring capacitors")
    text = "\n".join([
        "X7 OUTN mid VSS sky130_fd_pr__res_high_po w=1 l=40",
        "X8 mid VSS VSS sky130_fd_pr__res_high_po w=1 l=40",
        "C1 OUTN VSS 3e-15",
    ])
    merged, fingers, count = merge_fingers.merge(text)
    assert (fingers, count) == (0, 0)
    assert merged.splitlines() == text.splitlines()


def test_fingers_of_unequal_width_fail():
    print("refusing to merge fingers of 50 um and 25 um")
    text = "\n".join([f"X1 OUTN INP source VDD {PFET} w=50 l=1",
                      f"X2 OUTN INP source VDD {PFET} w=25 l=1"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)
    reversed_text = "\n".join(reversed(text.splitlines()))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(reversed_text)


@pytest.mark.parametrize("line", [
    f"X1 OUTN INP source VDD {PFET} w=50",
    f"X1 OUTN INP source VDD {PFET} w=50 l=1 ad",
    f"X1 OUTN INP source VDD {PFET} w=fifty l=1 ad=1",
])
def test_garbled_transistors_fail(line):
    print(f"refusing a garbled line: {line}")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(line + "\n" + line)


def test_missing_file_fails(tmp_path):
    print("failing on a missing extracted netlist")
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
