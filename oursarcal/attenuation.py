"""TOP attenuation of the converter"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/cdac.spice", "spice/comparator.spice", "spice/sar_adc.spice")
FREQUENCY = 1e6


class AttenuationError(RuntimeError):
    pass


def write_deck(folder, header, netlist, vdd, vref, vcm):
    """AC deck of the converter with every plate on VREF and the reset switches open.

    TOP and X float once the reset switches open, and so do the latch inputs once the
    storage switches open, so 1 Gohm from each to VCM sets their operating point. At 1 MHz it
    loads about 7 pF by 3e-5.
    """
    plates = " ".join(["vdd"] * 11)
    lines = [
        "* converter attenuation at TOP",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / level}" for level in LEVELS],
        "",
        "* supplies, VREF carries the test signal",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref vref 0 dc {vref} ac 1",
        f"vcm vcm 0 {vcm}",
        "vin vin 0 0",
        "",
        "* plates high, calibration plates low in fine mode, switches open, latch in reset",
        "xdut vin vref vcm 0 0 " + plates + " 0 0 0 0 0 vdd 0 comp vdd vss sar_adc",
        "rtop xdut.top vcm 1g",
        "rx xdut.xcdac.x vcm 1g",
        "rlatp xdut.xcomparator.latp vcm 1g",
        "rlatn xdut.xcomparator.latn vcm 1g",
        "",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let attenuation = mag(v(xdut.top))",
        "print attenuation",
        ".endc",
        ".end",
    ]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "attenuation.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_attenuation(text):
    values = re.findall(r"^attenuation\s*=\s*([-+\d.eE]+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise AttenuationError(f"expected one 'attenuation = number' line, found {len(values)}")
    value = float(values[0])
    if not 0.5 < value < 1.0:
        raise AttenuationError(f"attenuation {value} is outside 0.5 to 1")
    return value


def measure(folder, header, netlist, vdd, vref, vcm):
    """a = C_all C_X / det at TOP, devices included, from one AC run."""
    deck = write_deck(folder, header, netlist, vdd, vref, vcm)
    log = Path(folder) / "attenuation.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if status.returncode != 0 or re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        raise AttenuationError(f"ngspice failed on {deck}; see {log}")
    return read_attenuation(text)


def top_devices(array, attenuation):
    """Capacitance on TOP beyond the array's capacitors that gives the measured a."""
    c_all = array.total
    c_x = array.x_total
    c_top = c_all / attenuation + array.bridge ** 2 / c_x
    return c_top - c_all - array.bridge - array.top_parasitic
