# ---------------------------------------------------------------------------
# spice.py  reader for Magic's extracted subcircuits
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$",
                    re.IGNORECASE)


class NetlistError(ValueError):
    """The netlist has a line or value that this reader does not know."""


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIX.get(suffix, 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)   # (name, a, b, farads)
    resistors: list = field(default_factory=list)    # (name, a, b, ohms)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read(text, name):
    """Return the named subcircuit; any line not understood is an error."""
    found = None
    current = None
    for number, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: nested .subckt")
            current = Subcircuit(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            if current.name == name:
                found = current
            current = None
        elif current is None:
            raise NetlistError(f"line {number}: {line!r} outside a subcircuit")
        elif head[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise NetlistError(f"line {number}: instance without nodes")
            parameters = {}
            for key, text_value in pairs:
                parameters[key.lower()] = value(text_value)
            current.devices.append(Device(words[0], positional[:-1],
                                          positional[-1], parameters))
        elif head[0] == "c" and len(words) == 4:
            current.capacitors.append((words[0], words[1], words[2], value(words[3])))
        elif head[0] == "r" and len(words) == 4:
            current.resistors.append((words[0], words[1], words[2], value(words[3])))
        else:
            raise NetlistError(f"line {number}: not understood: {line!r}")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"no subcircuit {name}")
    return found


def subcircuit_names(text):
    """Names of the subcircuits a text defines, in their order."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            names.append(words[1])
    return names
