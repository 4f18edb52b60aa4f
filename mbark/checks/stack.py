# ---------------------------------------------------------------------------
# stack.py  extracted stack diffusion against the kit's formula
# ---------------------------------------------------------------------------
#
# Magic extracts the strapped stack as single-finger devices, each with the
# diffusion area it was given of its source and drain. The kit models the
# joined schematic, two devices of ng fingers, and works out those areas
# itself when as and ad are not given; this sets the two side by side with
# the capacitance of the middle net.

import argparse
import math
import os
import pathlib
import sys

from mbark.checks import pcell, spice

MODEL = "sg13_lv_nmos"
MODEL_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
KIT_DEFAULTS = ("z1", "z2", "wmin")
LOWER, UPPER = "G1", "G2"
SOURCE, DRAIN = "S", "D"

FIGURES = (("area_um2", "bounding box area", "um2"),
           ("middle_c_ff", "middle net C", "fF"),
           ("g1_c_ff", "G1 net C", "fF"),
           ("g2_c_ff", "G2 net C", "fF"),
           ("source_c_ff", "source net C", "fF"),
           ("drain_c_ff", "drain net C", "fF"),
           ("source_area_um2", "source area, extracted", "um2"),
           ("drain_area_um2", "drain area, extracted", "um2"),
           ("middle_area_um2", "middle area, extracted", "um2"),
           ("kit_source_area_um2", "source area, kit", "um2"),
           ("kit_drain_area_um2", "drain area, kit", "um2"),
           ("kit_middle_area_um2", "middle area, kit", "um2"),
           ("source_area_ratio", "source extracted/kit", ""),
           ("drain_area_ratio", "drain extracted/kit", ""))


def kit_defaults(path):
    """z1, z2 and wmin (m) from the kit's .subckt sg13_lv_nmos line."""
    words = None
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.strip()
        if words is None:
            if line.split()[:2] == [".subckt", MODEL]:
                words = line.split()[2:]
        elif line.startswith("+"):
            words += line[1:].split()
        else:
            break
    if words is None:
        raise ValueError(f"{path}: no .subckt {MODEL}")
    pairs = dict(word.split("=", 1) for word in words if "=" in word)
    missing = [key for key in KIT_DEFAULTS if key not in pairs]
    if missing:
        raise ValueError(f"{path}: .subckt {MODEL} sets no {', '.join(missing)}")
    return {key: spice.value(pairs[key]) for key in KIT_DEFAULTS}


def kit_areas(width, fingers, z1, z2, wmin):
    """(as, ad) in m2 the kit gives a device of total width w and ng fingers.

    The branches are those of sg13g2_moslv_mod.lib for rfmode = 0, as = 0.
    """
    finger = max(width / fingers, wmin)
    # the kit's own test for odd ng
    if math.floor(math.floor(fingers / 2 + 0.501) * 2 + 0.001) != fingers:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        return area, area
    return (finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2),
            finger * z2 / 2 * fingers)


def by_gate(subcircuit):
    """The devices gated by G1 and by G2; any other device is an error."""
    found = {LOWER: [], UPPER: []}
    for device in subcircuit.devices:
        if device.model != MODEL:
            raise spice.NetlistError(f"{device.name}: {device.model}, not {MODEL}")
        if len(device.nodes) != 4:
            raise spice.NetlistError(f"{device.name}: {len(device.nodes)} nodes, "
                                     "not d g s b")
        if device.parameters.get("m", 1.0) != 1.0:
            raise spice.NetlistError(f"{device.name}: m is not 1")
        gate = device.nodes[1]
        if gate not in found:
            raise spice.NetlistError(f"{device.name}: gate on {gate}, not G1 or G2")
        found[gate].append(device)
    if not found[LOWER]:
        raise spice.NetlistError(f"{subcircuit.name}: no device gated by G1")
    if len(found[LOWER]) != len(found[UPPER]):
        raise spice.NetlistError(f"{subcircuit.name}: {len(found[LOWER])} G1 devices "
                                 f"but {len(found[UPPER])} G2 devices")
    return found


def middle_net(subcircuit, gated):
    """The one non-port net on which G1 and G2 devices both have a terminal."""
    terminals = {gate: {net for device in devices
                        for net in (device.nodes[0], device.nodes[2])}
                 for gate, devices in gated.items()}
    shared = terminals[LOWER] & terminals[UPPER]
    if len(shared) != 1 or shared & set(subcircuit.ports):
        raise spice.NetlistError(f"{subcircuit.name}: G1 and G2 devices share "
                                 f"{sorted(shared)}, not one net that is not a port")
    return shared.pop()


def finger_size(gated):
    """(width in m, count) of the fingers; all must have the one width."""
    widths = set()
    for device in gated[LOWER] + gated[UPPER]:
        if "w" not in device.parameters:
            raise spice.NetlistError(f"{device.name}: no w")
        widths.add(round(device.parameters["w"] * 1e6, 6))
    if len(widths) != 1:
        raise spice.NetlistError(f"finger widths differ: {sorted(widths)} um")
    return widths.pop() * 1e-6, len(gated[LOWER])


def extracted_areas(subcircuit, middle):
    """Diffusion area (m2) on the source, drain and middle nets."""
    names = {SOURCE: "source", DRAIN: "drain", middle: "middle"}
    areas = dict.fromkeys(names.values(), 0.0)
    for device in subcircuit.devices:
        drain, _, source, _ = device.nodes
        if drain == source:
            raise spice.NetlistError(f"{device.name}: both terminals on {drain}")
        for net, key in ((drain, "ad"), (source, "as")):
            if net not in names:
                raise spice.NetlistError(f"{device.name}: terminal on {net}, "
                                         f"not S, D or the middle net {middle}")
            if key not in device.parameters:
                raise spice.NetlistError(f"{device.name}: no {key}")
            areas[names[net]] += device.parameters[key]
    return areas


def net_capacitance(subcircuit, net):
    """Farads of every capacitor with exactly one terminal on net."""
    return sum(farads for _, a, b, farads in subcircuit.capacitors
               if (a == net) != (b == net))


def measure(netlist, gds, cell, library):
    """Every figure of FIGURES for the cell, from its netlist and GDS."""
    subcircuit = spice.read(pathlib.Path(netlist).read_text(), cell)
    if SOURCE not in subcircuit.ports or DRAIN not in subcircuit.ports:
        raise spice.NetlistError(f"{cell}: ports {subcircuit.ports} lack S or D")
    gated = by_gate(subcircuit)
    middle = middle_net(subcircuit, gated)
    width, fingers = finger_size(gated)
    extracted = extracted_areas(subcircuit, middle)

    # joined schematic: XL1 M G1 S B and XU1 D G2 M B, the same device
    source_side, drain_side = kit_areas(width * fingers, fingers, **kit_defaults(library))
    kit = {"source": source_side, "drain": drain_side, "middle": drain_side + source_side}
    if kit["source"] <= 0 or kit["drain"] <= 0:
        raise ValueError("the kit gives no source or drain area to divide by")

    figures = {"area_um2": pcell.bounding_area(pathlib.Path(gds) / f"{cell}.gds", cell)}
    for key, net in (("middle", middle), ("g1", LOWER), ("g2", UPPER),
                     ("source", SOURCE), ("drain", DRAIN)):
        figures[f"{key}_c_ff"] = net_capacitance(subcircuit, net) * 1e15
    for side in ("source", "drain", "middle"):
        figures[f"{side}_area_um2"] = extracted[side] * 1e12
    for side in ("source", "drain", "middle"):
        figures[f"kit_{side}_area_um2"] = kit[side] * 1e12
    for side in ("source", "drain"):
        figures[f"{side}_area_ratio"] = extracted[side] / kit[side]
    for name, number in figures.items():
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite")
    return figures


def table(cell, figures):
    rows = [(label, f"{figures[key]:.6g}", unit) for key, label, unit in FIGURES]
    widths = [max(len(row[column]) for row in rows) for column in range(2)]
    lines = [cell] + [f"{label.ljust(widths[0])}  {number.rjust(widths[1])}  "
                      f"{unit}".rstrip() for label, number, unit in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted stack diffusion against "
                                                 "the kit's formula")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--netlist", type=pathlib.Path,
                        default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--report", type=pathlib.Path, default=None)
    options = parser.parse_args(argv)
    try:
        if options.netlist is None:
            raise ValueError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set")
        library = pathlib.Path(os.environ["PDK_ROOT"]) / MODEL_LIBRARY
        figures = measure(options.netlist, options.gds, options.cell, library)
        if options.report is not None:
            options.report.parent.mkdir(parents=True, exist_ok=True)
            options.report.write_text(table(options.cell, figures))
    except (OSError, ValueError) as error:
        print(f"stack: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
