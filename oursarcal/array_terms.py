"""Correction terms from array capacitances"""

from dataclasses import dataclass

from .netlist import NetlistError, capacitance

UPPER_BITS = (9, 8, 7, 6, 5)


@dataclass
class ArrayCapacitance:
    plates: dict          # bit -> capacitance from TOP to its plate, farads
    dummy: float          # TOP to the dummy plate
    bridge: float         # X to TOP
    calibration: dict     # bit -> capacitance from X to calibration plate
    x_total: float        # everything on X
    top_parasitic: float = None   # TOP to every net that is not a plate of the array
    x_parasitic: float = None     # X to every net that is not a plate of the array

    @property
    def total(self):
        return sum(self.plates.values()) + self.dummy

    def term_lsb(self, bit):
        """Bit-weight error 1024 C_k / C_all - 2^k."""
        return 1024 * self.plates[bit] / self.total - 2 ** bit

    def worst_subset_lsb(self):
        """Largest absolute sum of the upper bit-weight errors over any set of upper bits."""
        terms = [self.term_lsb(bit) for bit in UPPER_BITS]
        return max(sum(t for t in terms if t > 0), -sum(t for t in terms if t < 0))

    def step_lsb(self):
        """Converter-input change per calibration code, in LSB."""
        unit = sum(self.calibration.values()) / 31
        return 1024 * self.bridge * unit / (self.x_total * self.total)


def pair(capacitor, a, b):
    return {capacitor.plus, capacitor.minus} == {a, b}


def array_capacitance(capacitors, top, x, plate_net, dummy_net, calibration_net,
                      mim_area_cap, mim_width_offset_um):
    """Sum the capacitors of a flattened netlist onto the array's nodes.

    plate_net and calibration_net map a bit to its node name.
    """
    def between(a, b):
        return sum(capacitance(c, mim_area_cap, mim_width_offset_um)
                   for c in capacitors if pair(c, a, b))

    plates = {bit: between(top, net) for bit, net in plate_net.items()}
    calibration = {bit: between(x, net) for bit, net in calibration_net.items()}
    def to_others(node):
        array_nets = {top, x, dummy_net, *plate_net.values(), *calibration_net.values()}
        return sum(capacitance(c, mim_area_cap, mim_width_offset_um) for c in capacitors
                   if node in (c.plus, c.minus) and not {c.plus, c.minus} <= array_nets)

    x_total = sum(capacitance(c, mim_area_cap, mim_width_offset_um)
                  for c in capacitors if x in (c.plus, c.minus) and c.plus != c.minus)
    result = ArrayCapacitance(plates, between(top, dummy_net), between(x, top),
                              calibration, x_total, to_others(top), to_others(x))
    empty = [f"C{bit}" for bit, value in plates.items() if value <= 0]
    empty += [f"K{bit}" for bit, value in calibration.items() if value <= 0]
    if result.bridge <= 0:
        empty.append("bridge")
    if result.dummy <= 0:
        empty.append("CD")
    if empty:
        raise NetlistError(f"no capacitance found for {', '.join(empty)}")
    return result
