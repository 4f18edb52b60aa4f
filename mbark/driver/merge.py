# ---------------------------------------------------------------------------
# merge.py  parallel fingers of Magic's extracted tile merged into one device
# ---------------------------------------------------------------------------
#
# Magic writes every finger of the stack as its own transistor, and a bench
# on 640 fingers does not fit CI. Transistors that share their four nets
# (drain and source in either order), model, length, finger width and every
# other parameter are written as one instance with the summed width, finger
# count, and diffusion areas and perimeters, which the kit's model takes as
# totals when they are given. Capacitors, resistors and every other device
# are written as Magic gave them. Netlist lines are read with the project's
# reader of Magic's netlists (mbark/checks/spice.py).
#
# With the schematic, each merged transistor is named after its schematic
# device (the stack's M1, xm12.xl1, becomes xm12_xl1), so that the benches
# can probe it in the flat netlist.
#
# python -m mbark.driver.merge build/extracted/driver.spice \
#        --schematic build/spice/driver.spice \
#        --out build/extracted/driver_merged.spice

import argparse
import pathlib
import sys

from mbark.checks import spice
from mbark.driver import reduce

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Outer fringe capacitance of one gate edge, F per um of finger width: the
# kit's cfrw of sg13g2_moslv_parm.lib (rfmode 0), which the kit divides by
# the finger count, so that a device of ng fingers carries the fringe of one
# finger. Magic's netlist, one device a finger, carries it on every finger;
# the merged device gets the rest back as capacitors from gate to drain and
# from gate to source (sizing report, section 11).
FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PLACES = 9                # significant digits of a key's lengths


class MergeError(ValueError):
    """The netlist holds a transistor that cannot be merged as read."""


def _round(number):
    return float(f"{number:.{PLACES}g}")


def key(device):
    """What parallel fingers share: model, gate, bulk, the drain-source pair,
    length, finger width and every other parameter."""
    drain, gate, source, bulk = device.nodes
    parameters = device.parameters
    if "m" in parameters and parameters["m"] != 1:
        raise MergeError(f"{device.name} has m={parameters['m']:g}; it is not merged")
    for name in ("w", "l"):
        if name not in parameters:
            raise MergeError(f"{device.name} has no {name}")
    fingers = parameters.get("ng", 1)
    others = tuple(sorted((name, _round(number)) for name, number in parameters.items()
                          if name not in SUMMED + ("l", "m")))
    return (device.model.lower(), gate, bulk, tuple(sorted((drain, source))),
            _round(parameters["l"]), _round(parameters["w"] / fingers), others)


def fringe(device, members):
    """Farads from gate to drain, and again from gate to source, that the
    merged device lacks against its members simulated one by one."""
    if members < 2:
        return 0.0
    per_um = FRINGE.get(device.model.lower())
    if per_um is None:
        raise MergeError(f"{device.name}: no fringe value for {device.model}")
    finger_um = device.parameters["w"] / device.parameters.get("ng", 1) * 1e6
    return per_um * finger_um * (members - 1)


def merge_devices(devices, members_out=None):
    """(merged devices, groups): one Device a set of parallel fingers, in the
    order of each set's first finger; groups counts the fingers of each.
    members_out, a list, receives each set's devices."""
    sets = {}
    for device in devices:
        if device.model.lower() not in MOS:
            sets[("kept", device.name)] = [device]
            continue
        sets.setdefault(key(device), []).append(device)
    merged, groups = [], []
    for members in sets.values():
        if members_out is not None:
            members_out.append(members)
        first = members[0]
        if len(members) == 1:
            merged.append(first)
            groups.append(1)
            continue
        drain = first.nodes[0]
        totals = {name: 0.0 for name in SUMMED}
        for device in members:
            turned = device.nodes[0] != drain
            for name in SUMMED:
                taken = SWAPPED.get(name, name) if turned else name
                default = 1.0 if name == "ng" else 0.0
                totals[name] += device.parameters.get(taken, default)
        parameters = dict(first.parameters)
        parameters.pop("m", None)
        for name in SUMMED:
            if name in first.parameters or name == "ng":
                parameters[name] = totals[name]
        merged.append(spice.Device(first.name, list(first.nodes), first.model, parameters))
        groups.append(len(members))
    return merged, groups


# ---------------------------------------------------------------------------
# Names from the schematic
# ---------------------------------------------------------------------------

def flatten(text, top):
    """(path, model, nets, l) of every kit transistor under top in a
    hierarchical netlist, nets named as signoff names them in the extracted
    one: a port by its top-level net, an inner net by its path joined with
    underscores (x1/n becomes x1_n), in lower case."""
    cells = {name.lower(): spice.read(text, name) for name in spice.subcircuit_names(text)}
    if top.lower() not in cells:
        raise MergeError(f"the schematic has no subcircuit {top}")
    found = []

    def walk(cell, path, nets):
        for device in cell.devices:
            mapped = [nets.get(node, "_".join([*path, node]).lower())
                      for node in device.nodes]
            here = [*path, device.name.lower()]
            inner = cells.get(device.model.lower())
            if inner is not None:
                if len(inner.ports) != len(mapped):
                    raise MergeError(f"{'.'.join(here)} has {len(mapped)} nodes, "
                                     f"{inner.name} {len(inner.ports)} ports")
                walk(inner, here, dict(zip(inner.ports, mapped)))
            elif device.model.lower() in MOS:
                found.append(("_".join(here), device.model.lower(), mapped,
                              device.parameters["l"]))

    walk(cells[top.lower()], [], {port: port for port in cells[top.lower()].ports})
    return found


def schematic_names(merged, flat):
    """Each merged transistor named after the first schematic transistor on
    the same model, nets (drain and source in either order) and length."""
    index = {}
    for path, model, nets, length in flat:
        drain, gate, source, bulk = (net.lower() for net in nets)
        index.setdefault((model, gate, bulk, tuple(sorted((drain, source))),
                          _round(length)), []).append(path)
    taken, named = set(), []
    for device in merged:
        name = device.name
        if device.model.lower() in MOS:
            # a node of a reduced net (NET__rK) is matched by its net
            drain, gate, source, bulk = (reduce.base(net).lower() for net in device.nodes)
            paths = index.get((device.model.lower(), gate, bulk,
                               tuple(sorted((drain, source))),
                               _round(device.parameters["l"])))
            if paths:
                name = paths[0]
        base, count = name, 1
        while name.lower() in taken:
            count += 1
            name = f"{base}_{count}"
        taken.add(name.lower())
        named.append(spice.Device(name, device.nodes, device.model, device.parameters))
    return named


def _number(value):
    return repr(float(value))         # reads back to the same float


def _instance(device):
    words = [device.name, *device.nodes, device.model]
    for name, value in device.parameters.items():
        if name == "ng":
            words.append(f"ng={int(round(value))}")
        else:
            words.append(f"{name}={value:.12g}")
    return " ".join(words)


def merge_text(text, cell="driver", source="Magic's netlist", schematic=None):
    """The merged netlist of cell, and (transistors read, written, capacitors).

    With the schematic's text, each merged transistor takes the name of its
    schematic device, path joined with underscores, so that a bench can
    probe it (xm12_xl1 for the stack's M1)."""
    sub = spice.read(text, cell)
    if not any(device.model.lower() in MOS for device in sub.devices):
        raise MergeError(f"{cell} holds no transistor")
    capacitors, resistors = sub.capacitors, sub.resistors
    if any(reduce.base(a) == reduce.base(b) and a != b for _, a, b, _ in sub.resistors):
        # wire resistance: fingers are keyed by their nets, and each net's
        # network is reduced onto the merged terminals
        original = {device.name: device.nodes for device in sub.devices}
        based = [spice.Device(device.name, [reduce.base(node) for node in device.nodes],
                              device.model, device.parameters) for device in sub.devices]
        members = []
        merged, groups = merge_devices(based, members)
        terminals, pins = [], []
        for device, group in zip(merged, members):
            sets = [[] for _ in device.nodes]
            for member in group:
                nodes = list(original[member.name])
                if device.model.lower() in MOS and member.nodes[0] != device.nodes[0]:
                    nodes[0], nodes[2] = nodes[2], nodes[0]
                for pin, node in enumerate(nodes):
                    sets[pin].append(node)
            terminals += sets
            pins.append([nodes[0] for nodes in sets])
        written, resistors, capacitors = reduce.reduce(terminals, sub.ports, sub.resistors,
                                                       sub.capacitors)
        merged = [spice.Device(device.name, [written[node] for node in nodes],
                               device.model, device.parameters)
                  for device, nodes in zip(merged, pins)]
    else:
        merged, groups = merge_devices(sub.devices)
    if schematic is not None:
        merged = schematic_names(merged, flatten(schematic, cell))
    read = sum(1 for device in sub.devices if device.model.lower() in MOS)
    count = sum(1 for device in merged if device.model.lower() in MOS)
    kept = ("kept" if resistors is sub.resistors else
            f"read, {len(capacitors)} and {len(resistors)} written on the reduced nets")
    lines = [f"* {cell}: {source} with parallel fingers merged",
             "* generated by mbark.driver.merge; do not edit",
             f"* {read} transistors read, {count} written; "
             f"{len(sub.capacitors)} capacitors and {len(sub.resistors)} resistors {kept}",
             f".subckt {cell} {' '.join(sub.ports)}"]
    fringes = []
    for device, fingers in zip(merged, groups):
        if fingers > 1:
            lines.append(f"* {fingers} fingers")
        lines.append(_instance(device))
        farads = fringe(device, fingers)
        if farads:
            drain, gate, source, _ = device.nodes
            fringes += [(f"Cfr_{device.name}_{side}", gate, node, farads)
                        for side, node in (("d", drain), ("s", source)) if node != gate]
    if fringes:
        lines.append("* gate fringe of the merged fingers, one finger's at each")
    for name, a, b, farads in fringes:
        lines.append(f"{name} {a} {b} {farads:.12g}")
    for name, a, b, farads in capacitors:
        lines.append(f"{name} {a} {b} {_number(farads)}")
    for name, a, b, ohms in resistors:
        lines.append(f"{name} {a} {b} {_number(ohms)}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", (read, count, len(sub.capacitors))


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an "
                                                 "extracted netlist")
    parser.add_argument("netlist", type=pathlib.Path, help="Magic's netlist, from "
                                                           "signoff extract")
    parser.add_argument("--cell", default="driver")
    parser.add_argument("--schematic", type=pathlib.Path,
                        help="the hierarchical schematic whose device names the merged "
                             "transistors take")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    options = parser.parse_args(argv)
    try:
        schematic = options.schematic.read_text() if options.schematic else None
        text, (read, written, capacitors) = merge_text(
            options.netlist.read_text(), options.cell, f"Magic's netlist {options.netlist}",
            schematic)
    except (OSError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(f"merge: {read} transistors into {written}, {capacitors} capacitors kept, "
          f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
