# ---------------------------------------------------------------------------
# parasitics.py  pre-layout inductance, resistance and capacitance estimates
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
from dataclasses import dataclass

import gdstk

from mbark.checks import spice
from mbark.checks import stack as stack_check
from mbark.driver import check_keys, netlist
from mbark.primitives import cmim_array
from mbark.tech import KIT, LAYER

EXTRACTION_RULES = "libs.tech/magic/ihp-sg13g2-extract.tech"


# ---------------------------------------------------------------------------
# Metal stack
# ---------------------------------------------------------------------------

# Thickness and typical sheet resistance from the SG13G2 Process
# Specification (Rev. 1.2), sections 2.16 and 2.13 (TMET1..5, TTM1, TTM2;
# RSMET1..5, RSTM1, RSTM2). The plane is the metal's name in the kit's
# Magic extraction rules.

METALS = {
    # drawn       plane     um     ohm/sq
    "Metal1":    ("metal1", 0.42,  0.110),
    "Metal2":    ("metal2", 0.49,  0.088),
    "Metal3":    ("metal3", 0.49,  0.088),
    "Metal4":    ("metal4", 0.49,  0.088),
    "Metal5":    ("metal5", 0.49,  0.088),
    "TopMetal1": ("metal6", 2.0,   0.018),
    "TopMetal2": ("metal7", 3.0,   0.011),
}

PLANES = tuple(plane for plane, _, _ in METALS.values())


def _metal(metal):
    if metal not in METALS:
        raise ValueError(f"metal {metal!r} is not one of {', '.join(METALS)}")
    return METALS[metal]


def _size(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not value > 0:
        raise ValueError(f"{name} = {value} um must be above 0")
    return float(value)


# ---------------------------------------------------------------------------
# Inductance
# ---------------------------------------------------------------------------

def bar_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance of a rectangular bar, H.

    Grover: L = 2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) nH, with
    l, w and t in cm.
    """
    length = _size(length_um, "length") * 1e-4
    width = _size(width_um, "width") * 1e-4
    thickness = _size(thickness_um, "thickness") * 1e-4
    section = width + thickness
    nanohenry = 2 * length * (math.log(2 * length / section) + 0.5
                              + 0.2235 * section / length)
    return nanohenry * 1e-9


def segment_inductance(metal, length_um, width_um):
    """Partial self-inductance of a straight wire of the metal, H."""
    _, thickness, _ = _metal(metal)
    return bar_inductance(length_um, width_um, thickness)


# ---------------------------------------------------------------------------
# Resistance
# ---------------------------------------------------------------------------

def segment_resistance(metal, length_um, width_um):
    """DC resistance of a straight wire of the metal, ohm."""
    _, _, sheet = _metal(metal)
    return sheet * _size(length_um, "length") / _size(width_um, "width")


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

KINDS = ("defaultareacap", "defaultperimeter")


def default_rules():
    """Path of the kit's Magic extraction rules under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return pathlib.Path(root) / KIT / EXTRACTION_RULES


def coefficients(path):
    """Area (aF/um^2) and perimeter (aF/um) capacitance to substrate by plane.

    In the kit's file the nominal variant comes first and the corner variants
    follow, so only the first line of each kind for a plane is kept.
    """
    # read by hand, as no dependency of the project reads Magic technology files
    found = {kind: {} for kind in KINDS}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) < 3 or fields[0] not in KINDS or fields[2] not in PLANES:
                continue
            where = f"{path}:{number}"

            # kind, types, plane, value
            if len(fields) != 4:
                raise ValueError(f"{where}: {fields[0]} line has {len(fields)} "
                                 f"fields, not 4")
            try:
                value = float(fields[3])
            except ValueError:
                raise ValueError(f"{where}: {fields[3]!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{where}: {fields[3]!r} is not a capacitance")
            found[fields[0]].setdefault(fields[2], value)

    # every plane, both kinds
    for kind in KINDS:
        missing = [plane for plane in PLANES if plane not in found[kind]]
        if missing:
            raise ValueError(f"{path}: no {kind} line for {', '.join(missing)}")
    return {plane: (found["defaultareacap"][plane], found["defaultperimeter"][plane])
            for plane in PLANES}


def plate_capacitance(metal, width_um, length_um, rules):
    """Capacitance of a metal rectangle to substrate, F."""
    plane, _, _ = _metal(metal)
    width = _size(width_um, "width")
    length = _size(length_um, "length")
    if plane not in rules:
        raise ValueError(f"rules hold no coefficients for {plane}")
    area, perimeter = rules[plane]
    attofarad = width * length * area + 2 * (width + length) * perimeter
    return attofarad * 1e-18


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

FLOORPLAN_KEYS = ("cc_shares", "pad", "block", "path")
PAD_KEYS = ("pad", "net", "x", "y")
BLOCK_KEYS = ("instance", "x", "y")
PATH_KEYS = ("name", "kind", "net", "start", "end", "block", "port", "after", "metal",
             "length", "width")
PORT_NETS = ("SRC", "VSS", "RFOUT")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Segment:
    name: str
    kind: str            # "port": package include; "inside": study include
    net: str
    start: str           # port: the net or an earlier segment's end
    end: str             # port: a bonded pad of the net or a node name
    block: str           # inside: the instance whose port the segment feeds
    port: str
    metal: str
    length: float        # um
    width: float         # um
    after: str = ""      # inside: an earlier inside path whose end it starts at

    @property
    def inductance(self):
        return segment_inductance(self.metal, self.length, self.width)

    @property
    def resistance(self):
        return segment_resistance(self.metal, self.length, self.width)

    def capacitance(self, rules):
        return plate_capacitance(self.metal, self.width, self.length, rules)


@dataclass(frozen=True)
class Floorplan:
    cc_shares: int
    pads: tuple          # (pad, net, x, y) of the unbonded pads
    blocks: tuple        # (instance, x, y), lower-left corners in um
    segments: tuple

    def kind(self, kind):
        return [segment for segment in self.segments if segment.kind == kind]


def _text(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not NAME.match(value):
        raise ValueError(f"{where}: {key} = {value!r} is not a name")
    return value


def _place(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ValueError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def _segment(entry, where, bonded, instances):
    check_keys(entry, PATH_KEYS, where)
    name = _text(entry, "name", where)
    where = f"{where} ({name})"
    kind = entry.get("kind")
    if kind not in ("port", "inside"):
        raise ValueError(f"{where}: kind = {kind!r} is not 'port' or 'inside'")
    net = _text(entry, "net", where)
    metal = entry.get("metal")
    _metal(metal)
    length = _size(entry.get("length"), f"{where}: length")
    width = _size(entry.get("width"), f"{where}: width")
    if kind == "port":
        if net not in PORT_NETS:
            raise ValueError(f"{where}: a port path is on {', '.join(PORT_NETS)}, "
                             f"not {net}")
        if "block" in entry or "port" in entry or "after" in entry:
            raise ValueError(f"{where}: a port path names no block, port or after")
        start, end = _text(entry, "start", where), _text(entry, "end", where)
        if end.upper() in bonded:
            pad, pad_net = bonded[end.upper()]
            if pad_net != net:
                raise ValueError(f"{where}: pad {end} is on {pad_net}, not {net}")
            end = pad
        if start != net and start.upper() in bonded:
            start = bonded[start.upper()][0]
        return Segment(name, kind, net, start, end, "", "", metal, length, width)
    if "start" in entry or "end" in entry:
        raise ValueError(f"{where}: an inside path names a block and port, not ends")
    block, port = _text(entry, "block", where), _text(entry, "port", where)
    if block not in instances:
        raise ValueError(f"{where}: no block {block}")
    after = _text(entry, "after", where) if "after" in entry else ""
    return Segment(name, kind, net, "", "", block, port, metal, length, width, after)


def instances(sizes, shares):
    """Instance names of the tile, with CC split into its shares."""
    if shares != netlist.cc_shares(sizes):
        raise ValueError(f"{shares} shares, but the floorplan has {netlist.cc_shares(sizes)}")
    return [name for block in netlist.blocks(sizes) for name in netlist.instances(block, sizes)]


def floorplan(sizes):
    """Checked floorplan of the sizes; ValueError on a bad entry."""
    if "floorplan" not in sizes:
        raise ValueError("[floorplan] is missing")
    table = sizes["floorplan"]
    check_keys(table, FLOORPLAN_KEYS, "[floorplan]")
    shares = table.get("cc_shares", 1)
    if isinstance(shares, bool) or not isinstance(shares, int) or shares < 1:
        raise ValueError(f"[floorplan]: cc_shares = {shares!r} is not a whole number "
                         "of 1 or more")
    cc = sizes["cc"]
    units = cc["rows"] * cc["columns"]
    if units % shares:
        raise ValueError(f"[floorplan]: {units} CC units do not split into {shares} shares")

    bonded = {bond["pad"].upper(): (bond["pad"], bond["net"])
              for bond in sizes["package"]["bond"]}
    pads = []
    for index, entry in enumerate(table.get("pad", []), 1):
        where = f"[[floorplan.pad]] {index}"
        check_keys(entry, PAD_KEYS, where)
        pad = _text(entry, "pad", where)
        if pad.upper() in bonded:
            raise ValueError(f"{where}: pad {pad} is bonded in [package]")
        pads.append((pad, _text(entry, "net", where), _place(entry, "x", where),
                     _place(entry, "y", where)))

    names = instances(sizes, shares)
    blocks = []
    for index, entry in enumerate(table.get("block", []), 1):
        where = f"[[floorplan.block]] {index}"
        check_keys(entry, BLOCK_KEYS, where)
        instance = _text(entry, "instance", where)
        if instance not in names:
            raise ValueError(f"{where}: no block {instance}")
        blocks.append((instance, _place(entry, "x", where), _place(entry, "y", where)))
    placed = [block[0] for block in blocks]
    if sorted(placed) != sorted(names):
        missing = sorted(set(names) - set(placed))
        raise ValueError(f"[floorplan]: blocks placed twice or not at all: "
                         f"{', '.join(missing) or 'repeated'}")

    segments = tuple(_segment(entry, f"[[floorplan.path]] {index}", bonded, names)
                     for index, entry in enumerate(table.get("path", []), 1))
    _check_tree(segments)
    return Floorplan(shares, tuple(pads), tuple(blocks), segments)


def _check_tree(segments):
    """Port paths form a tree from their net; every name is used once.

    Nodes are compared without case, as SPICE reads them.
    """
    names = [segment.name.upper() for segment in segments]
    if len(set(names)) != len(names):
        raise ValueError("a path name is repeated")
    ends = {}
    for segment in (segment for segment in segments if segment.kind == "port"):
        start, end = segment.start.upper(), segment.end.upper()
        if start != segment.net and start not in ends:
            raise ValueError(f"path {segment.name} starts at {segment.start}, which "
                             f"is neither {segment.net} nor an earlier path's end")
        if start in ends and ends[start] != segment.net:
            raise ValueError(f"path {segment.name} starts on another net's node")
        if end in ends or (end in PORT_NETS and segment.end != segment.net):
            raise ValueError(f"path {segment.name} ends at {segment.end}, which is "
                             "already a node")
        ends[end] = segment.net
    earlier = {}
    for segment in (segment for segment in segments if segment.kind == "inside"):
        if segment.after and earlier.get(segment.after) != segment.net:
            raise ValueError(f"path {segment.name} starts after {segment.after}, which "
                             f"is not an earlier inside path on {segment.net}")
        earlier[segment.name] = segment.net
        if any(other.kind == "inside" and other is not segment
               and (other.block, other.port) == (segment.block, segment.port)
               for other in segments):
            raise ValueError(f"{segment.block} {segment.port} has two paths")


def pad_node(name, bonded_pads):
    return f"pad_{name}" if name.upper() in bonded_pads else f"n_{name}"


# ---------------------------------------------------------------------------
# Port paths, for the package include
# ---------------------------------------------------------------------------

def port_paths(sizes, rules=None):
    """(name, start, end, henry, ohm, farad) of every port path, nodes named.

    A path's capacitance to the substrate is lumped at its end.
    """
    plan = floorplan(sizes)
    rules = coefficients(default_rules()) if rules is None else rules
    bonded = {bond["pad"].upper() for bond in sizes["package"]["bond"]}

    # a start named as the net is the net, an end named as a pad is the pad
    def start(segment):
        return segment.net if segment.start == segment.net else pad_node(segment.start,
                                                                          bonded)

    return [(segment.name, start(segment), pad_node(segment.end, bonded),
             segment.inductance, segment.resistance, segment.capacitance(rules))
            for segment in plan.kind("port")]


# ---------------------------------------------------------------------------
# Estimate netlist, for the study include
# ---------------------------------------------------------------------------

CMIM_TABLES = ("cin", "cout", "snubber_c", "cb", "cc")


def bottom_plate(cell, rules):
    """Capacitance of a cmim cell's Metal5 plates to the substrate, F."""
    number, datatype = LAYER["Metal5"]
    plates = gdstk.boolean([polygon for polygon in cell.polygons
                            if (polygon.layer, polygon.datatype) == (number, datatype)],
                           [], "or")
    if not plates:
        raise ValueError(f"{cell.name} has no Metal5 plate")
    area_coefficient, edge_coefficient = rules[METALS["Metal5"][0]]
    attofarad = sum(plate.area() * area_coefficient + plate.perimeter() * edge_coefficient
                    for plate in plates)
    return attofarad * 1e-18


def ports_of(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no subcircuit {cell}")


def block_boxes(sizes):
    """(instance, x0, y0, x1, y1) of every placed block, from its generator's cell."""
    plan = floorplan(sizes)
    dimensions = {}
    for block in netlist.blocks(sizes):
        if block.table == "cc" and plan.cc_shares > 1:
            cell, _ = share_cell(sizes, plan.cc_shares)
            names = [f"XCC{index}" for index in range(1, plan.cc_shares + 1)]
        else:
            cell, _ = netlist.generate(block, sizes)
            names = [block.instance]
        (x0, y0), (x1, y1) = cell.bounding_box()
        for name in names:
            dimensions[name] = (x1 - x0, y1 - y0)
    return [(instance, x, y, x + dimensions[instance][0], y + dimensions[instance][1])
            for instance, x, y in plan.blocks]


def overlaps(boxes):
    """Pairs of named boxes (name, x0, y0, x1, y1) whose insides overlap."""
    found = []
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            if (min(first[3], second[3]) > max(first[1], second[1])
                    and min(first[4], second[4]) > max(first[2], second[2])):
                found.append((first[0], second[0]))
    return found


def share_cell(sizes, shares):
    """Cell and subcircuit of one CC share, as the schematic draws it."""
    if shares != netlist.cc_shares(sizes):
        raise ValueError(f"{shares} shares, but the floorplan has "
                         f"{netlist.cc_shares(sizes)}")
    block = next(block for block in netlist.BLOCKS if block.table == "cc")
    return netlist.generate(block, sizes)


def stack_wiring(path, cell):
    """(a, b, farads) of every capacitor in an extracted stack, on its own nets.

    The middle net, whatever Magic named it, becomes M, as in the stack's
    subcircuit.
    """
    subcircuit = spice.read(pathlib.Path(path).read_text(), cell)
    middle = stack_check.middle_net(subcircuit, stack_check.by_gate(subcircuit))
    known = set(subcircuit.ports) | {middle}
    found = []
    for name, a, b, farads in subcircuit.capacitors:
        if a not in known or b not in known:
            raise ValueError(f"{path}: {name} is on {a} and {b}, not the stack's nets")
        found.append(tuple("M" if node == middle else node for node in (a, b)) + (farads,))
    if not found:
        raise ValueError(f"{path}: {cell} holds no wiring capacitance")
    return found


def estimate_netlist(sizes, scale=1.0, rules=None, source="mbark/driver/sizes.toml",
                     wiring=()):
    """The tile's netlist with the inside paths and plate capacitances.

    The inside paths' inductance is multiplied by scale. CC is split into
    the floorplan's shares, each its own instance on the same nets. wiring,
    where given, is the stack's own extracted capacitance, written into the
    stack's subcircuit.
    """
    if isinstance(scale, bool) or not isinstance(scale, (int, float)) \
            or not math.isfinite(scale) or scale <= 0:
        raise ValueError(f"scale = {scale!r} must be a number above 0")
    plan = floorplan(sizes)
    rules = coefficients(default_rules()) if rules is None else rules

    # blocks, CC in shares
    parts = [f"* {netlist.NAME}: estimate netlist written by mbark.driver.parasitics "
             f"from {source}\n"]
    instances, cells = [], {}
    for block in netlist.blocks(sizes):
        cell, text = netlist.generate(block, sizes)
        name = block.cell
        if block.table == "cc" and plan.cc_shares > 1:
            cell, text = share_cell(sizes, plan.cc_shares)
            name = cell.name
            for index in range(1, plan.cc_shares + 1):
                instances.append((f"XCC{index}", block.nodes.split(), name, block.table))
        else:
            instances.append((block.instance, block.nodes.split(), name, block.table))
        if block.table == "stack" and wiring:
            lines = [f"CW{index} {a} {b} {farads:.6g}"
                     for index, (a, b, farads) in enumerate(wiring)]
            text = text.replace(f".ends {name}", "\n".join(lines) + f"\n.ends {name}")
        cells[name] = (cell, ports_of(text, name))
        parts.append(text)

    # inside paths
    lines = [f".subckt {netlist.NAME} {' '.join(netlist.PORTS)}"]
    extra = []
    for segment in plan.kind("inside"):
        found = [entry for entry in instances if entry[0] == segment.block]
        instance, nodes, name, _ = found[0]
        ports = cells[name][1]
        if segment.port not in ports:
            raise ValueError(f"path {segment.name}: {name} has no port {segment.port}")
        index = ports.index(segment.port)
        if nodes[index] != segment.net:
            raise ValueError(f"path {segment.name}: {instance} {segment.port} is on "
                             f"{nodes[index]}, not {segment.net}")
        node = f"{segment.net}_{segment.name}"
        nodes[index] = node
        start = f"{segment.net}_{segment.after}" if segment.after else segment.net
        extra += [f"LP_{segment.name} {start} m_{segment.name} "
                  f"{segment.inductance * scale:.6g}",
                  f"RP_{segment.name} m_{segment.name} {node} {segment.resistance:.6g}",
                  f"CP_{segment.name} {node} VSS {segment.capacitance(rules):.6g}"]

    # cmim bottom plates, where they are not on VSS
    for instance, nodes, name, table in instances:
        if table in CMIM_TABLES:
            cell, ports = cells[name]
            minus = nodes[ports.index("MINUS")]
            if minus != "VSS":
                extra.append(f"CB_{instance} {minus} VSS {bottom_plate(cell, rules):.6g}")

    lines += [f"{instance} {' '.join(nodes)} {name}" for instance, nodes, name, _ in instances]
    lines += ["* floorplan estimate"] + extra
    lines.append(f".ends {netlist.NAME}")
    parts.append("\n".join(lines) + "\n")
    return "\n".join(parts)
