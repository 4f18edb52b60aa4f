# ---------------------------------------------------------------------------
# stress.py  terminal voltages of the tile's transistors over a record
# ---------------------------------------------------------------------------
#
# signoff does not judge device voltages, so the p1db bench finds every MOS
# transistor inside the tile's instance from the cells of the run, names its
# drain, gate and source as ngspice names the flattened nets, and takes the
# largest |Vds| or |Vgd| over the record. The cells are parsed here: spicelib
# edits netlists but has no flattening into ngspice's hierarchical net names.

import re
from dataclasses import dataclass

import numpy as np

from mbark.measure.coherent import RecordError

# kit transistors, judged; other kit cells, passed over
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_OTHER = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "ptap1", "ntap1",
             "dantenna", "dpantenna")
NO_TRANSISTOR = "rclkdbefghvi"  # element letters that hold no transistor
GROUND = ("0",)


@dataclass(frozen=True)
class Device:
    name: str                 # flattened instance name, as ngspice prints it
    drain: str                # flattened net names
    gate: str
    source: str


@dataclass(frozen=True)
class Stress:
    volts: float              # largest |Vds| or |Vgd|
    device: str
    pair: str                 # "vds" or "vgd"
    time: float               # s, where it occurs


# ---------------------------------------------------------------------------
# 1 Netlist
# ---------------------------------------------------------------------------

def lines(text):
    """Logical lines in lower case: continuations joined, comments dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise RecordError(f"a continuation line opens the netlist: {raw!r}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in found]


def subcircuits(text):
    """Ports and body lines of each .subckt of a netlist."""
    found, current = {}, None
    for line in lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise RecordError(f"subcircuit {tokens[1:2]} opens inside {current}")
            if len(tokens) < 2:
                raise RecordError("a .subckt line names no cell")
            current = tokens[1]
            if current in found:
                raise RecordError(f"subcircuit {current} is defined twice")
            found[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise RecordError(".ends without a .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise RecordError(f"subcircuit {current} is not closed")
    return found


def instance(line):
    """Name, nets and cell of an X line."""
    tokens = [t for t in line.split() if "=" not in t]
    if len(tokens) < 3:
        raise RecordError(f"unreadable instance {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def top_instance(deck, cell):
    """Name and nets of the one X line of the deck that places cell."""
    found = [instance(line) for line in lines(deck)
             if line.startswith("x") and instance(line)[2] == cell.lower()]
    if len(found) != 1:
        raise RecordError(f"the deck places {cell} {len(found)} times, not once")
    name, nets, _ = found[0]
    return name, nets


def devices(cells, cell, name, nets):
    """Every transistor inside instance name of cell, whose ports meet nets."""
    table = subcircuits(cells)
    if cell.lower() not in table:
        raise RecordError(f"the cells hold no subcircuit {cell}")
    found = []

    def walk(model, path, mapping, depth):
        if depth > 20:
            raise RecordError(f"the hierarchy under {path} is deeper than 20")
        ports, body = table[model]
        if len(ports) != len(mapping):
            raise RecordError(f"{path} meets {len(mapping)} nets, {model} has {len(ports)} ports")
        local = dict(zip(ports, mapping))

        def net(node):
            return node if node in GROUND else local.get(node, f"{path}.{node}")

        for line in body:
            kind = line[0]
            if kind == "x":
                child, child_nets, child_model = instance(line)
                here = f"{path}.{child}"
                if child_model in KIT_MOS:
                    if len(child_nets) != 4:
                        raise RecordError(f"transistor {here} has {len(child_nets)} nets, not 4")
                    found.append(Device(here, *(net(n) for n in child_nets[:3])))
                elif child_model in table:
                    walk(child_model, here, [net(n) for n in child_nets], depth + 1)
                elif child_model not in KIT_OTHER:
                    raise RecordError(f"{here} places {child_model}, which is neither "
                                      f"a cell of the run nor a known kit cell")
            elif kind == "m":
                tokens = line.split()
                if len(tokens) < 6:
                    raise RecordError(f"unreadable transistor {line!r}")
                found.append(Device(f"{path}.{tokens[0]}", *(net(n) for n in tokens[1:4])))
            elif kind not in NO_TRANSISTOR and not line.startswith("."):
                raise RecordError(f"element {line.split()[0]} in {path} is not understood")

    walk(cell.lower(), name.lower(), [n.lower() for n in nets], 0)
    if not found:
        raise RecordError(f"{cell} holds no transistor")
    return found


# ---------------------------------------------------------------------------
# 2 Voltages
# ---------------------------------------------------------------------------

def largest(waves, devices, mask):
    """Largest |Vds| or |Vgd| of any device at the points of mask.

    waves maps ngspice trace names, v(net), to voltages at the simulator's
    points, and time. Where two devices reach the same value the first
    listed is named.
    """
    time = np.asarray(waves["time"])[mask]

    def volts(node):
        if node in GROUND:
            return np.zeros_like(time)
        trace = f"v({node})"
        if trace not in waves:
            raise RecordError(f"the record lacks {trace}")
        return np.asarray(waves[trace])[mask]

    best = None
    for device in devices:
        drain, gate, source = (volts(n) for n in (device.drain, device.gate, device.source))
        for pair, values in (("vds", np.abs(drain - source)), ("vgd", np.abs(gate - drain))):
            index = int(np.argmax(values))
            if best is None or values[index] > best.volts:
                best = Stress(float(values[index]), device.name, pair, float(time[index]))
    if best is None:
        raise RecordError("no device to judge")
    return best
