"""SPICE netlist reading"""

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


class NetlistError(ValueError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 5.4f, 1.5, 2meg or 3e-15F."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Capacitor:
    name: str
    plus: str
    minus: str
    value: float = 0.0
    mim_area_um: tuple = None
    count: float = 1.0


def logical_lines(text):
    """Join continuation lines, drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_params(tokens):
    params = {}
    positional = []
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(token)
    return positional, params


def split_tokens(line):
    # Keep "key = value" together, and quoted or braced expressions whole
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"[^\s=]+='[^']*'|[^\s=]+=\{[^}]*\}|'[^']*'|\{[^}]*\}|\S+", line)


class Netlist:
    """Subcircuits and top-level lines of one or more SPICE files."""

    def __init__(self):
        self.subckts = {}
        self.top = []

    def read(self, path):
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"netlist not found: {path}")
        self.read_text(path.read_text(), str(path))
        return self

    def read_text(self, text, origin="text"):
        current = None
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = split_tokens(line)
                if len(tokens) < 2:
                    raise NetlistError(f"{origin}: .subckt without a name")
                ports, _ = parse_params(tokens[2:])
                current = Subckt(tokens[1].lower(), [p.lower() for p in ports])
                self.subckts[current.name] = current
            elif word == ".ends":
                if current is None:
                    raise NetlistError(f"{origin}: .ends outside a subcircuit")
                current = None
            elif current is not None:
                current.lines.append(line)
            else:
                self.top.append(line)
        if current is not None:
            raise NetlistError(f"{origin}: subcircuit {current.name} has no .ends")
        return self

    def capacitors(self, top_lines=None):
        """Every capacitor of the flattened circuit, nets named by their full path."""
        found = []
        lines = self.top if top_lines is None else top_lines
        self._flatten(lines, {}, "", found, depth=0)
        return found

    def cell_capacitors(self, name):
        """Every capacitor of one subcircuit, its ports named as in its .subckt line.

        Inner nets, such as the substrate node of an extracted cell, are prefixed with the
        cell's name.
        """
        cell = self.subckts.get(name.lower())
        if cell is None:
            raise NetlistError(f"no subcircuit {name} in the netlist")
        found = []
        self._flatten(cell.lines, {port: port for port in cell.ports}, f"{cell.name}.", found,
                      depth=0)
        return found

    def _flatten(self, lines, netmap, prefix, found, depth):
        if depth > 20:
            raise NetlistError("subcircuit nesting too deep")

        def net(name):
            name = name.lower()
            if name in ("0", "gnd"):
                return "0"
            return netmap.get(name, prefix + name)

        for line in lines:
            tokens = split_tokens(line)
            kind = tokens[0][0].lower()
            if kind == "c":
                if len(tokens) < 4:
                    raise NetlistError(f"capacitor without a value: {line!r}")
                positional, params = parse_params(tokens[3:])
                text = positional[0] if positional else params.get("c")
                if text is None:
                    raise NetlistError(f"capacitor without a value: {line!r}")
                value = spice_number(text.strip("{}'"))
                count = spice_number(params["m"]) if "m" in params else 1.0
                found.append(Capacitor(prefix + tokens[0].lower(), net(tokens[1]), net(tokens[2]),
                                       value=value, count=count))
            elif kind == "x":
                positional, params = parse_params(tokens[1:])
                if not positional:
                    raise NetlistError(f"instance without a subcircuit: {line!r}")
                model = positional[-1].lower()
                nodes = positional[:-1]
                name = prefix + tokens[0].lower()
                if model in MIM_MODELS:
                    if len(nodes) != 2:
                        raise NetlistError(f"MIM capacitor needs two nodes: {line!r}")
                    width = spice_number(params.get("w", "1"))
                    length = spice_number(params.get("l", "1"))
                    count = spice_number(params.get("m", "1"))
                    found.append(Capacitor(name, net(nodes[0]), net(nodes[1]),
                                           mim_area_um=(width, length), count=count))
                elif model in self.subckts:
                    sub = self.subckts[model]
                    if len(nodes) != len(sub.ports):
                        raise NetlistError(
                            f"{name}: {len(nodes)} nodes for {model} with {len(sub.ports)} ports")
                    if "m" in params and spice_number(params["m"]) != 1:
                        raise NetlistError(f"{name}: m= on an own subcircuit")
                    inner = {port: net(node) for port, node in zip(sub.ports, nodes)}
                    self._flatten(sub.lines, inner, name + ".", found, depth + 1)


def mim_parameters(header_path):
    """Area capacitance (F/um2) and width offset (um) of the MIM model at the header's corner."""
    header = Path(header_path)
    if not header.is_file():
        raise NetlistError(f"model header not found: {header}")
    corner_factor = 1.0
    values = {}
    files = [header]
    for line in header.read_text().splitlines():
        match = re.match(r"\.param\s+corner_factor\s*=\s*(\S+)", line.strip(), re.I)
        if match:
            corner_factor = float(match.group(1))
        match = re.match(r"\.include\s+(\S+)", line.strip(), re.I)
        if match and "parameters_cap" in match.group(1):
            files.append(Path(match.group(1).strip("'\"")))
    for path in files:
        if not path.is_file():
            raise NetlistError(f"model file not found: {path}")
        for line in path.read_text().splitlines():
            match = re.match(r"\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([-\d.e+]+)\s*\+\s*"
                             r"corner_factor\s*\*\s*([-\d.e+]+)\s*\}", line.strip(), re.I)
            if match:
                values[match.group(1).lower()] = (float(match.group(2))
                                                  + corner_factor * float(match.group(3)))
    if "sw_cap_mim_ca" not in values or "sw_cap_mim_dw" not in values:
        raise NetlistError(f"no MIM parameters reached from {header}")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def capacitance(capacitor, mim_area_cap, mim_width_offset_um):
    """Capacitance of one entry in farads, copies included."""
    if capacitor.mim_area_um is None:
        return capacitor.value * capacitor.count
    width, length = capacitor.mim_area_um
    return (mim_area_cap * (width + mim_width_offset_um) * (length + mim_width_offset_um)
            * capacitor.count)
