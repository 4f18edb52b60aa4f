# ---------------------------------------------------------------------------
# layout.py  driver tile assembled from its primitives on the floorplan
# ---------------------------------------------------------------------------
#
# Every device is an instance of a primitive cell from netlist.generate;
# the assembly draws only pads, wires, via stacks, the guard ring round all
# blocks and the VSS plane. Coordinates are um on the frame of the pad
# centres in sizes.toml, blocks placed by the lower-left corner of their
# cell. The RF paths drawn are written out as segments in the schema of
# [[floorplan.path]], for the package include and the estimate study.
#
# Layers by job:
#   TopMetal2   pads and the RF lines (RFIN, SRC, RFOUT, RFLOAD)
#   TopMetal1   the slotted VSS plane, cmim top plates and their straps
#   Metal5      cmim bottom plates and their tabs
#   Metal3/4    bias wiring: Metal3 runs north-south, Metal4 east-west

import argparse
import math
import pathlib
import sys
import tomllib

import gdstk
import klayout.db as db

from mbark.driver import netlist, parasitics, source_name
from mbark.primitives import bond_pad, guard_ring
from mbark.primitives.draw import port, rect
from mbark.tech import GRID, LAYER

NAME = "driver"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# cut between METALS[i] and METALS[i + 1]: layer, size, space, enclosures
# (Layout Rules 5.19 to 5.24; V1.b1 and Vn.b1 spacing used in every array)
CUTS = (("Via1", 0.19, 0.29, 0.05),
        ("Via2", 0.19, 0.29, 0.05),
        ("Via3", 0.19, 0.29, 0.05),
        ("Via4", 0.19, 0.29, 0.05),
        ("TopVia1", 0.42, 0.42, 0.42),
        ("TopVia2", 0.90, 1.06, 0.50))

TM1_SPACE = 1.64          # TM1.b
MIM_SPACE = 0.60          # MIM.e
RF_CLEAR = 5.0            # plane kept this far from RF TopMetal2 and pads
PLANE = (40.0, 55.0, 660.0, 660.0)
SLIT = (20.0, 3.0)        # slit length and width, Layout Rules 7.3
SLIT_PITCH = (27.0, 24.0)
SLIT_MARGIN = 2.0
RING_INNER = (142.0, 58.0, 590.0, 305.0)
RING_WIDTH = 1.0
RING_PITCH = 0.68
TRACK = 0.4               # Metal4 bias track width
FINGER = 0.3              # Metal3 bias finger width
RF_NETS = ("RFIN", "RFOUT", "RFLOAD", "SRC")
DRAIN_WIDTH = 20.0        # TopMetal2 drain line from the stack to RFOUT


class LayoutError(ValueError):
    """The sizes cannot be assembled: a pad overlaps a block, a path is missing."""


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------------------
# 1 Drawing helpers
# ---------------------------------------------------------------------------

class Tile:
    def __init__(self):
        self.top = gdstk.Cell(NAME)
        self.cells = {}
        self.placed = {}
        self.tm1 = []            # (net, polygon) of TopMetal1 drawn here
        self.tm2_rf = []         # RF TopMetal2 boxes, kept clear of the plane
        self.vias = []           # TopVia boxes the slits keep away from
        self.segments = []
        self.plane = None        # the VSS plane's region, once drawn

    def box(self, layer, x0, y0, x1, y1, net=None):
        corners = rect(self.top, layer, x0, y0, x1, y1)
        if layer == "TopMetal1":
            self.tm1.append((net, corners))
        if layer == "TopMetal2" and net in RF_NETS:
            self.tm2_rf.append(corners)
        return corners

    def cuts(self, layer, box, size, space):
        x0, y0, x1, y1 = box
        nx = int(math.floor((x1 - x0 - size) / (size + space) + 1e-9)) + 1
        ny = int(math.floor((y1 - y0 - size) / (size + space) + 1e-9)) + 1
        if nx < 1 or ny < 1:
            raise LayoutError(f"{layer}: box {box} holds no cut")
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        left = snap(x0 + (x1 - x0 - span_x) / 2)
        bottom = snap(y0 + (y1 - y0 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                rect(self.top, layer, x, y, x + size, y + size)
        if layer in ("TopVia1", "TopVia2"):
            self.vias.append((x0, y0, x1, y1))

    def stack(self, box, low, high, net):
        """Metal on box from low to high, every cut level filled."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.box(METALS[index], *box, net=net)
        for index in range(first, last):
            layer, size, space, enclosure = CUTS[index]
            if index == 4:
                inner = shrink(box, 0.42)      # TV1.d on TopMetal1 over TV1.c
            else:
                inner = shrink(box, enclosure)
            self.cuts(layer, inner, size, space)

    def place(self, instance, cell, x, y):
        if cell.name not in self.cells:
            self.cells[cell.name] = cell
        (bx, by), _ = cell.bounding_box()
        origin = (snap(x - bx), snap(y - by))
        self.top.add(gdstk.Reference(cell, origin))
        self.placed[instance] = Placed(cell, origin)
        return self.placed[instance]

    def segment(self, **entry):
        entry["length"] = round(entry["length"], 3)
        entry["width"] = round(entry["width"], 3)
        self.segments.append(entry)


def shrink(box, by):
    return (box[0] + by, box[1] + by, box[2] - by, box[3] - by)


def grow(box, by):
    return shrink(box, -by)


class Placed:
    def __init__(self, cell, origin):
        self.cell = cell
        self.origin = origin
        self.pins = {}
        for polygon in cell.polygons:
            for name, (number, datatype) in LAYER.items():
                if name.endswith(".pin") and (number, datatype) == (polygon.layer,
                                                                    polygon.datatype):
                    for label in cell.labels:
                        if (label.layer, label.texttype) == (number, datatype) \
                                and polygon.contain(label.origin):
                            (x0, y0), (x1, y1) = polygon.bounding_box()
                            self.pins[label.text] = (name[:-4], (x0, y0, x1, y1))

    def pin(self, name):
        if name not in self.pins:
            raise LayoutError(f"{self.cell.name} has no pin {name}")
        metal, (x0, y0, x1, y1) = self.pins[name]
        ox, oy = self.origin
        return metal, (snap(x0 + ox), snap(y0 + oy), snap(x1 + ox), snap(y1 + oy))

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        ox, oy = self.origin
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)

    def at(self, x, y):
        return (snap(self.origin[0] + x), snap(self.origin[1] + y))


# ---------------------------------------------------------------------------
# 2 Floorplan checks
# ---------------------------------------------------------------------------

DRAWN_PATHS = ("src_drop", "src_bar1", "src_bar2", "src_bar3", "src_bar4",
               "drain_east", "drain_north", "rfin_line", "gate_bus", "cout_feed",
               "rfload_line", "cc_share1", "cc_share2", "cc_share3", "cc_share4")


def check_floorplan(sizes):
    """Refuse pads over blocks and a floorplan that misses a path drawn here."""
    plan = parasitics.floorplan(sizes)
    boxes = parasitics.block_boxes(sizes)
    side = sizes["pads"]["side"]
    pads = [(bond["pad"], bond["x"], bond["y"]) for bond in sizes["package"]["bond"]]
    pads += [(pad, x, y) for pad, _, x, y in plan.pads]
    for pad, x, y in pads:
        for name, x0, y0, x1, y1 in boxes:
            if (min(x + side / 2, x1) > max(x - side / 2, x0)
                    and min(y + side / 2, y1) > max(y - side / 2, y0)):
                raise LayoutError(f"pad {pad} at ({x}, {y}) overlaps block {name}")
    found = parasitics.overlaps(boxes)
    if found:
        raise LayoutError(f"blocks overlap: {found[0][0]} and {found[0][1]}")
    names = {segment.name for segment in plan.segments}
    missing = [name for name in DRAWN_PATHS if name not in names]
    if missing:
        raise LayoutError(f"[floorplan] has no path {', '.join(missing)}")
    return plan


# ---------------------------------------------------------------------------
# 3 Pads
# ---------------------------------------------------------------------------

def pad_list(sizes, plan):
    """(pad, net, x, y) of every pad, bonded and unbonded."""
    found = [(bond["pad"], bond["net"], bond["x"], bond["y"])
             for bond in sizes["package"]["bond"]]
    return found + [tuple(entry) for entry in plan.pads]


def draw_pads(tile, sizes, plan):
    side = sizes["pads"]["side"]
    cell, _ = bond_pad.generate("driver_pad", side)
    cell.remove(*cell.labels)          # the tile labels each pad with its net
    tile.cells[cell.name] = cell
    pads = {}
    for pad, net, x, y in pad_list(sizes, plan):
        x0, y0 = snap(x - side / 2), snap(y - side / 2)
        tile.top.add(gdstk.Reference(cell, (x0, y0)))
        box = (x0, y0, x0 + side, y0 + side)
        pads[pad] = (net, box)
        inset = 2.1
        port(tile.top, "TopMetal2", net, *shrink(box, inset))
        if net in RF_NETS:
            tile.tm2_rf.append(box)
    return pads


def ground_tabs(tile, pads):
    """TopMetal2 tab from each ground pad onto the plane, with TopVia2 outside dfpad."""
    x_low, y_low, x_high, y_high = PLANE
    for pad, (net, (x0, y0, x1, y1)) in pads.items():
        if net != "VSS":
            continue
        cy, cx = (y0 + y1) / 2, (x0 + x1) / 2
        if x1 <= x_low + 1e-6:
            tab, vias = (x1 - 2, cy - 30, x_low + 16, cy + 30), (x_low + 1, cy - 29, x_low + 14.5, cy + 29)
        elif x0 >= x_high - 1e-6:
            tab, vias = (x_high - 16, cy - 30, x0 + 2, cy + 30), (x_high - 14.5, cy - 29, x_high - 1, cy + 29)
        elif y0 >= y_high - 1e-6:
            tab, vias = (cx - 30, y_high - 16, cx + 30, y0 + 2), (cx - 29, y_high - 14.5, cx + 29, y_high - 1)
        else:
            raise LayoutError(f"ground pad {pad} is not beyond the plane's edge")
        tile.box("TopMetal2", *tab, net="VSS")
        tile.box("TopMetal1", *grow(vias, 0.5), net="VSS")
        tile.cuts("TopVia2", shrink(grow(vias, 0.5), 0.5), 0.90, 1.06)


# ---------------------------------------------------------------------------
# 4 Blocks and the guard ring
# ---------------------------------------------------------------------------

def draw_blocks(tile, sizes, plan):
    cells = {}
    for block in netlist.blocks(sizes):
        cell, _ = netlist.generate(block, sizes)
        cells[block.instance] = cell
    shares = netlist.cc_shares(sizes)
    for instance, x, y in plan.blocks:
        if instance.startswith("XCC") and shares > 1:
            cell = cells["XCC"]
        else:
            cell = cells[instance]
        tile.place(instance, cell, x, y)


def draw_ring(tile):
    x0, y0, x1, y1 = RING_INNER
    cell, _ = guard_ring.generate("driver_ring", x1 - x0, y1 - y0, width=RING_WIDTH,
                                  pitch=RING_PITCH)
    tile.cells[cell.name] = cell
    tile.top.add(gdstk.Reference(cell, (x0, y0)))
    # ties to the plane: 3 um stacks across the ring's sides
    w = RING_WIDTH
    for x in (200.0, 250.0, 350.0, 450.0):
        tile.stack((x - 1.5, y0 - w - 1, x + 1.5, y0 + 1), "Metal1", "TopMetal1", "VSS")
    for x in (200.0, 300.0, 400.0, 500.0):
        tile.stack((x - 1.5, y1 - 1, x + 1.5, y1 + w + 1), "Metal1", "TopMetal1", "VSS")
    for y in (150.0, 250.0):
        tile.stack((x0 - w - 1, y - 1.5, x0 + 1, y + 1.5), "Metal1", "TopMetal1", "VSS")
        tile.stack((x1 - 1, y - 1.5, x1 + w + 1, y + 1.5), "Metal1", "TopMetal1", "VSS")


def tie(tile, instance, side="west", reach=3.5, at=None):
    """A block's ring (pin B) to the plane: a Metal1 stub and a stack to TopMetal1.

    at is the tie's height on a west pin, its middle by default.
    """
    metal, (x0, y0, x1, y1) = tile.placed[instance].pin("B")
    if side == "west":
        cy = (y0 + y1) / 2 if at is None else at
        box = (x0 - reach, cy - 1.5, x0 - 0.5, cy + 1.5)
        tile.box("Metal1", box[0], cy - 1.5, x1, cy + 1.5)
    else:
        cx = (x0 + x1) / 2
        box = (cx - 1.5, y0 - reach, cx + 1.5, y0 - 0.5)
        tile.box("Metal1", cx - 1.5, box[1], cx + 1.5, y1)
    tile.stack(box, "Metal1", "TopMetal1", "VSS")


# ---------------------------------------------------------------------------
# 5 RF paths
# ---------------------------------------------------------------------------

def metal3_islands(tile, instance, x0, x1, y0, y1, space=0.3):
    """Parts of [y0, y1] free of the cell's own Metal3 over x0..x1."""
    placed = tile.placed[instance]
    ox, oy = placed.origin
    number, datatype = LAYER["Metal3"]
    taken = []
    for polygon in placed.cell.polygons:
        if (polygon.layer, polygon.datatype) != (number, datatype):
            continue
        (a, b), (c, d) = polygon.bounding_box()
        if a + ox < x1 + space and c + ox > x0 - space:
            taken.append((b + oy - space, d + oy + space))
    free, low = [], y0
    for bottom, top in sorted(taken):
        if bottom > low + 0.5:
            free.append((low, min(bottom, y1)))
        low = max(low, top)
    if y1 > low + 0.5:
        free.append((low, y1))
    return [(a, b) for a, b in free if b - a >= 0.5]


def column(tile, instance, box, net, upto):
    """A Metal2 column on a spine raised through Metal3 islands to Metal4 and up."""
    x0, y0, x1, y1 = box
    tile.box("Metal2", *box, net=net)
    for low, high in metal3_islands(tile, instance, x0, x1, y0, y1):
        part = (x0, low, x1, high)
        tile.box("Metal3", *part, net=net)
        tile.cuts("Via2", shrink(part, 0.05), 0.19, 0.29)
        tile.cuts("Via3", shrink(part, 0.05), 0.19, 0.29)
    tile.box("Metal4", *box, net=net)
    if upto != "Metal4":
        tile.stack(box, "Metal4", upto, net)


def draw_rf(tile, pads):
    stack = tile.placed["XM12"]
    _, s = stack.pin("S")
    _, d = stack.pin("D")
    _, g1 = stack.pin("G1")
    _, g2 = stack.pin("G2")

    # source: spine raised to TopMetal2, a drop to the bar over the SRC pads
    column(tile, "XM12", s, "SRC", "TopMetal2")
    src = [box for name, (net, box) in pads.items() if net == "SRC"]
    bar = (min(b[0] for b in src) + 35, 28.0, max(b[2] for b in src) - 35, 50.0)
    # the drop runs 20 um east of the spine: at 30 um wide it keeps the
    # source path near the floorplan's inductance; at 10 um it cost 0.06 dB
    # of S21 (sizing report, section 10.3). West of the spine lies CIN.
    drop = (s[0] - 2, bar[3] - 1, s[2] + 22, s[3])
    tile.box("TopMetal2", *drop, net="SRC")
    tile.box("TopMetal2", *bar, net="SRC")
    mid = (drop[0] + drop[2]) / 2
    tile.segment(name="src_drop", kind="port", net="SRC", start="SRC", end="src_mid",
                 metal="TopMetal2", length=(s[1] + s[3]) / 2 - (bar[1] + bar[3]) / 2,
                 width=drop[2] - drop[0])
    centres = sorted(((b[0] + b[2]) / 2, name) for name, (net, b) in pads.items()
                     if net == "SRC")
    left = [c for c in centres if c[0] < mid]
    right = [c for c in centres if c[0] >= mid]
    bar_w = bar[3] - bar[1]
    previous = ("src_mid", mid)
    for index, (x, name) in enumerate(reversed(left)):
        tile.segment(name=f"src_bar{len(left) - index}", kind="port", net="SRC",
                     start=previous[0], end=name, metal="TopMetal2",
                     length=abs(previous[1] - x), width=bar_w)
        previous = (name, x)
    previous = ("src_mid", mid)
    for index, (x, name) in enumerate(right):
        tile.segment(name=f"src_bar{len(left) + index + 1}", kind="port", net="SRC",
                     start=previous[0], end=name, metal="TopMetal2",
                     length=abs(previous[1] - x), width=bar_w)
        previous = (name, x)

    # drain: spine raised to TopMetal2, east along the stack, north, east to RFOUT
    column(tile, "XM12", d, "RFOUT", "TopMetal2")
    _, rfout = pads["RFOUT"]
    # 20 um wide: the drain adds to the choke's bond, and at 10 um the drawn
    # route (longer than the plan's) cost 0.08 dB of S21 (sizing report,
    # section 10.3)
    wide = DRAIN_WIDTH
    turn = 520.0 + wide / 2
    east = (d[0], d[1] + 10.0 - wide, 520.0 + wide, d[1] + 10.0)
    centre = (rfout[1] + rfout[3]) / 2
    north = (520.0, east[1], 520.0 + wide, centre + wide / 2)
    into = (520.0, centre - wide / 2, rfout[0] + 2.0, centre + wide / 2)
    for box in (east, north, into):
        tile.box("TopMetal2", *box, net="RFOUT")
    tile.segment(name="drain_east", kind="port", net="RFOUT", start="RFOUT",
                 end="drain_turn", metal="TopMetal2", length=turn - (d[0] + d[2]) / 2,
                 width=wide)
    tile.segment(name="drain_north", kind="port", net="RFOUT", start="drain_turn",
                 end="RFOUT", metal="TopMetal2",
                 length=centre - (east[1] + east[3]) / 2 + rfout[0] - turn, width=wide)

    # G2: spine through Metal3 islands to a Metal4 plate, raised to a
    # TopMetal1 strap that joins the CC top plates
    tile.cuts("Via1", shrink(g2, 0.05), 0.19, 0.29)
    column(tile, "XM12", g2, "VCG", "Metal4")
    cc = [tile.placed[f"XCC{index}"] for index in range(1, 5)]
    plates = [share.pin("PLUS")[1] for share in cc]
    strap = (400.0, d[1], 428.0, d[3])
    tile.box("Metal4", g2[0], strap[1], strap[2], strap[3], net="VCG")
    tile.stack(strap, "Metal4", "TopMetal1", "VCG")
    tile.box("TopMetal1", strap[0] + 1.6, strap[1], strap[2], plates[0][1] + 1.0, net="VCG")
    # bridges between the four top plates
    p1, p2, p3, p4 = plates
    tile.box("TopMetal1", p1[2] - 1, p1[1] + 5, p2[0] + 1, p1[3] - 5, net="VCG")
    tile.box("TopMetal1", p3[2] - 1, p3[1] + 5, p4[0] + 1, p3[3] - 5, net="VCG")
    tile.box("TopMetal1", p1[0] + 5, p1[3] - 1, p1[2] - 5, p3[1] + 1, net="VCG")
    tile.box("TopMetal1", p2[0] + 5, p2[3] - 1, p2[2] - 5, p4[1] + 1, net="VCG")
    spine_top = (g2[1] + g2[3]) / 2
    for index, plate in enumerate(plates, 1):
        reach = abs((plate[1] + plate[3]) / 2 - spine_top) + abs(
            (plate[0] + plate[2]) / 2 - (strap[0] + strap[2]) / 2)
        tile.segment(name=f"cc_share{index}", kind="inside", net="VCG",
                     block=f"XCC{index}", port="PLUS", metal="TopMetal1",
                     length=reach, width=strap[2] - strap[0])
    # CC bottom plates to the plane: Metal5 tabs beyond the block
    for index, share in enumerate(cc):
        _, minus = share.pin("MINUS")
        x0, y0, x1, y1 = share.bbox()
        if index in (0, 2):
            tab = (x0 - 8.0, y0 + 8.0, minus[0] + 1.0, y1 - 8.0)
            via = (x0 - 7.5, y0 + 8.5, x0 - 1.5, y1 - 8.5)
        else:
            tab = (minus[2] - 1.0, y0 + 8.0, x1 + 8.0, y1 - 8.0)
            via = (x1 + 1.5, y0 + 8.5, x1 + 7.5, y1 - 8.5)
        tile.box("Metal5", *tab, net="VSS")
        tile.stack(via, "Metal5", "TopMetal1", "VSS")

    # G1: Metal2 over the spine, the gate bus from the gate stopper
    tile.box("Metal2", *g1, net="G1")
    tile.cuts("Via1", shrink(g1, 0.05), 0.19, 0.29)
    rg = tile.placed["XRG"]
    _, minus = rg.pin("MINUS")
    _, plus = rg.pin("PLUS")
    bus = (minus[0] + 1.0, minus[1] - 0.05, g1[2], minus[1] + 2.4)
    tile.box("Metal2", *bus, net="G1")
    tile.cuts("Via1", (minus[0] + 1.0, minus[1], minus[2] - 1.0, minus[3]), 0.19, 0.29)
    tile.segment(name="gate_bus", kind="inside", net="G1", block="XRG", port="MINUS",
                 metal="Metal2", length=g1[0] - (minus[0] + minus[2]) / 2,
                 width=bus[3] - bus[1])

    # G1C: gate stopper PLUS to the CIN top plate
    cin = tile.placed["XCIN"]
    _, cplate = cin.pin("PLUS")
    g1c = (plus[0] + 1.0, plus[1] - 4.0, plus[2] - 1.0, plus[3])
    tile.box("Metal2", *g1c, net="G1C")
    tile.cuts("Via1", (plus[0] + 1.0, plus[1], plus[2] - 1.0, plus[3]), 0.19, 0.29)
    riser = (g1c[0], g1c[1], g1c[0] + 8.0, g1c[1] + 3.0)
    tile.stack(riser, "Metal2", "TopMetal1", "G1C")
    tile.box("TopMetal1", cplate[2] - 5.0, cplate[3] - 4.0, riser[2], riser[3], net="G1C")

    # RFIN: pad north, east to a Metal5 tab of the CIN bottom plate, RT on the way
    _, rfin = pads["RFIN"]
    _, cminus = cin.pin("MINUS")
    cx = (rfin[0] + rfin[2]) / 2
    up = (cx - 5, rfin[3] - 2, cx + 5, 80.0)
    line = (cx - 5, 70.0, cminus[0] - 4.0, 80.0)
    tile.box("TopMetal2", *up, net="RFIN")
    tile.box("TopMetal2", *line, net="RFIN")
    tab = (line[2] - 14.0, 66.0, cminus[0] + 1.0, 84.0)
    tile.box("Metal5", *tab, net="RFIN")
    island = (tab[0] + 1.0, 67.0, line[2], 83.0)
    tile.stack(island, "Metal5", "TopMetal1", "RFIN")
    tile.cuts("TopVia2", shrink((island[0], line[1], island[2], line[3]), 0.5), 0.90, 1.06)
    tile.segment(name="rfin_line", kind="inside", net="RFIN", block="XCIN", port="MINUS",
                 metal="TopMetal2", length=(80.0 - rfin[3]) + (line[2] - cx), width=10.0)
    rt = tile.placed["XRT"]
    _, rplus = rt.pin("PLUS")
    _, rminus = rt.pin("MINUS")
    feed = (rplus[0] + 1.0, 74.0, rplus[2] - 1.0, rplus[3])
    tile.box("Metal2", *feed, net="RFIN")
    tile.cuts("Via1", (rplus[0] + 1.0, rplus[1], rplus[2] - 1.0, rplus[3]), 0.19, 0.29)
    tile.stack((feed[0], 74.0, feed[2], 79.0), "Metal2", "TopMetal2", "RFIN")
    tile.segment(name="rfin_rt", kind="inside", net="RFIN", block="XRT", port="PLUS",
                 after="rfin_line", metal="Metal2", length=rplus[1] - 76.5,
                 width=feed[2] - feed[0])
    ret = (rminus[0] + 1.0, rminus[1], rminus[2] - 1.0, rminus[3] + 6.0)
    tile.box("Metal2", *ret, net="VSS")
    tile.cuts("Via1", (rminus[0] + 1.0, rminus[1], rminus[2] - 1.0, rminus[3]), 0.19, 0.29)
    tile.stack((ret[0], ret[3] - 3.5, ret[2], ret[3]), "Metal2", "TopMetal1", "VSS")
    tile.segment(name="rt_return", kind="inside", net="VSS", block="XRT", port="MINUS",
                 metal="Metal2", length=ret[3] - rminus[3], width=ret[2] - ret[0])

    # COUT: bottom plate tab under the drain line, top plate south to RFLOAD
    cout = tile.placed["XCOUT"]
    _, oplus = cout.pin("PLUS")
    _, ominus = cout.pin("MINUS")
    tab = (north[0] + 6.0, oplus[1] + 4.0, ominus[0] + 1.0, oplus[3] - 4.0)
    tile.box("Metal5", *tab, net="RFOUT")
    island = (tab[0] + 0.5, tab[1] + 0.5, oplus[0] - 2.0, tab[3] - 0.5)
    tile.stack(island, "Metal5", "TopMetal2", "RFOUT")
    tile.box("TopMetal2", north[2] - 1.0, island[1], island[2], island[3], net="RFOUT")
    tile.segment(name="cout_feed", kind="inside", net="RFOUT", block="XCOUT",
                 port="MINUS", metal="TopMetal2",
                 length=oplus[0] - (north[0] + north[2]) / 2, width=island[3] - island[1])
    _, rfload = pads["RFLOAD"]
    down = (oplus[0] + 4.0, 52.0, oplus[2] - 4.0, oplus[1] + 1.0)
    tile.box("TopMetal1", *down, net="RFLOAD")
    pad_feed = (down[0], rfload[3] - 10.0, max(down[2], rfload[0] + 20.0), 66.0)
    tile.box("TopMetal2", *pad_feed, net="RFLOAD")
    tile.cuts("TopVia2", (down[0] + 0.5, 52.5, down[2] - 0.5, 65.5), 0.90, 1.06)
    tile.segment(name="rfload_line", kind="inside", net="RFLOAD", block="XCOUT",
                 port="PLUS", metal="TopMetal1",
                 length=(oplus[1] + oplus[3]) / 2 - rfload[3], width=down[2] - down[0])

    # snubber: R from the drain line, C above it, its plate tab to the plane
    rsn = tile.placed["XRSN"]
    _, splus = rsn.pin("PLUS")
    _, sminus = rsn.pin("MINUS")
    feed = (splus[0] + 0.5, east[1] + 2.0, splus[2] - 0.5, splus[3])
    tile.box("Metal2", *feed, net="RFOUT")
    tile.cuts("Via1", (splus[0] + 0.5, splus[1], splus[2] - 0.5, splus[3]), 0.19, 0.29)
    tile.stack((feed[0], east[1] + 2.0, feed[2], east[3] - 2.0), "Metal2", "TopMetal2",
               "RFOUT")
    tile.segment(name="snubber_feed", kind="inside", net="RFOUT", block="XRSN",
                 port="PLUS", metal="Metal2", length=splus[1] - (east[1] + east[3]) / 2,
                 width=feed[2] - feed[0])
    csn = tile.placed["XCSN"]
    _, nplus = csn.pin("PLUS")
    _, nminus = csn.pin("MINUS")
    sn = (sminus[0] + 0.5, sminus[1], sminus[2] - 0.5, nplus[1] - 2.0)
    tile.box("Metal2", *sn, net="SN")
    tile.cuts("Via1", (sminus[0] + 0.5, sminus[1], sminus[2] - 0.5, sminus[3]), 0.19, 0.29)
    riser = (sn[0], sn[3] - 3.0, sn[2], sn[3])
    tile.stack(riser, "Metal2", "TopMetal1", "SN")
    tile.box("TopMetal1", riser[0], riser[1], riser[2], nplus[1] + 1.0, net="SN")
    x0, y0, x1, y1 = csn.bbox()
    tab = (nplus[0] + 1.0, nminus[1] + 2.0, nplus[2] - 1.0, y1 + 9.0)
    tile.box("Metal5", nplus[0] + 1.0, y1 - 2.0, nplus[2] - 1.0, y1 + 9.0, net="VSS")
    tile.box("Metal5", nplus[0] + 1.0, nplus[3], nplus[2] - 1.0, y1 - 2.0, net="VSS")
    tile.stack((tab[0], y1 + 2.5, tab[2], y1 + 9.0), "Metal5", "TopMetal1", "VSS")
    tile.segment(name="snubber_return", kind="inside", net="VSS", block="XCSN",
                 port="MINUS", metal="Metal5", length=y1 + 5.0 - (nplus[1] + nplus[3]) / 2,
                 width=tab[2] - tab[0])

    # stack ring to the plane along its top and bottom sides
    x0, y0, x1, y1 = stack.bbox()
    for x in (330.0, 350.0, 370.0):
        tile.stack((x - 1.5, y1 - 0.3, x + 1.5, y1 + 2.7), "Metal1", "TopMetal1", "VSS")
        tile.stack((x - 1.5, y0 - 2.7, x + 1.5, y0 + 0.3), "Metal1", "TopMetal1", "VSS")
    tile.segment(name="stack_body", kind="inside", net="VSS", block="XM12", port="B",
                 metal="TopMetal1", length=20.0, width=60.0)
    return {"east": east, "north": north}


# ---------------------------------------------------------------------------
# 6 Ties of the blocks' rings
# ---------------------------------------------------------------------------

def tie_box(tile, bridge, box):
    """A Metal1 bridge from a ring and a stack from it to the plane."""
    tile.box("Metal1", *bridge)
    tile.stack(box, "Metal1", "TopMetal1", "VSS")


def draw_ties(tile):
    for instance in ("XRT", "XCIN", "XRB", "XM3", "XVCN", "XRVC", "XCSN"):
        tie(tile, instance)
    # caps with a bottom-plate tab on the same side: the tie clear of the tab
    for instance in ("XCB", "XCC1", "XCC3"):
        tie(tile, instance, at=tile.placed[instance].bbox()[3] - 4.5)
    # gate stopper: above its ring's top-left corner, clear of the G1C strap
    x0, y0, x1, y1 = tile.placed["XRG"].bbox()
    tie_box(tile, (x0 - 4.5, y1 - 0.3, x0 + 1.0, y1 + 1.0), (x0 - 4.5, y1 + 0.5, x0 - 1.5, y1 + 3.5))
    # output cap: east of its ring
    x0, y0, x1, y1 = tile.placed["XCOUT"].bbox()
    cy = (y0 + y1) / 2
    tie_box(tile, (x1 - 0.3, cy - 1.5, x1 + 4.0, cy + 1.5), (x1 + 1.0, cy - 1.5, x1 + 4.0, cy + 1.5))
    # snubber resistor ring joined to the snubber cap's ring
    r = tile.placed["XRSN"].bbox()
    c = tile.placed["XCSN"].bbox()
    tile.box("Metal1", r[2] - 0.3, r[3] - 0.3, r[2], c[1] + 0.3)
    # CC shares' rings joined, tied through XCC1 and XCC3
    b = [tile.placed[f"XCC{index}"].bbox() for index in range(1, 5)]
    tile.box("Metal1", b[0][2] - 0.3, b[0][1] + 8, b[1][0] + 0.3, b[0][1] + 28)
    tile.box("Metal1", b[2][2] - 0.3, b[2][1] + 8, b[3][0] + 0.3, b[2][1] + 28)
    tile.box("Metal1", b[0][0] + 10, b[0][3] - 0.3, b[0][0] + 30, b[2][1] + 0.3)
    tile.box("Metal1", b[1][0] + 10, b[1][3] - 0.3, b[1][0] + 30, b[3][1] + 0.3)


# ---------------------------------------------------------------------------
# 7 Bias wiring
# ---------------------------------------------------------------------------

TRACKS = {            # Metal4 tracks, lower edge in um
    "T_VCG": 240.0, "T_IREF": 242.0, "T_VCN": 244.0, "T_VDD": 246.0, "T_VC": 248.0,
    "B_IREF": 227.0, "B_VCG": 225.0, "B_VC": 223.0,
}


def cut_at(tile, layer, x, y, size=0.19):
    rect(tile.top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad_at(tile, metal, x, y, wide=0.3, tall=0.5):
    tile.box(metal, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)


def rise(tile, x, y, metal2=(0.3, 0.5)):
    """Via1 and Via2 stacked at (x, y), with their Metal2 and Metal3 pads."""
    cut_at(tile, "Via1", x, y)
    pad_at(tile, "Metal2", x, y, *metal2)
    cut_at(tile, "Via2", x, y)
    pad_at(tile, "Metal3", x, y)


def land(tile, x, y, low, high, horizontal_m2=False):
    """Single cuts stacked at (x, y) from low to high, with pads of minimum area."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last):
        cut_at(tile, CUTS[index][0], x, y)
        upper = METALS[index + 1]
        if upper == "Metal2" and horizontal_m2:
            pad_at(tile, upper, x, y, 0.5, 0.3)
        else:
            pad_at(tile, upper, x, y)


def finger(tile, x, y_from, y_to, width=FINGER):
    low, high = sorted((y_from, y_to))
    tile.box("Metal3", x - width / 2, low - 0.25, x + width / 2, high + 0.25)


def track(tile, name, x_from, x_to):
    y = TRACKS[name]
    low, high = sorted((x_from, x_to))
    tile.box("Metal4", low - 0.25, y, high + 0.25, y + TRACK)


def drop(tile, x, y_pin, name, width=FINGER):
    """A Metal3 finger from a landing at y_pin to a track, with its Via3."""
    y = TRACKS[name] + TRACK / 2
    finger(tile, x, y_pin, y, width)
    cut_at(tile, "Via3", x, y)


def draw_bias(tile, rf):
    m3 = tile.placed["XM3"]
    vcn = tile.placed["XVCN"]
    vcd = tile.placed["XVCD"]
    su = tile.placed["XSU"]
    rvc = tile.placed["XRVC"]
    vcp = tile.placed["XVCP"]

    # XM3: G2 between the drain strips, D on its bar, G1 between the source strips
    x, y = m3.at(1.645, 2.51)
    rise(tile, x, y, (0.5, 0.3))
    drop(tile, x, y, "T_VCG")
    x, y = m3.at(3.6, 3.04)
    cut_at(tile, "Via2", x, y)
    pad_at(tile, "Metal3", x, y)
    drop(tile, x, y, "T_IREF")
    x, y = m3.at(0.845, -0.51)
    rise(tile, x, y, (0.5, 0.3))
    drop(tile, x, y, "B_IREF")
    x0, y0 = m3.at(2.0, -1.74)
    x1, y1 = m3.at(2.5, -0.94)
    tile.box("Metal2", x0, y0, x1, y1)
    cut_at(tile, "Via1", (x0 + x1) / 2, y0 + 0.15)

    # XVCN: G2 and G1 on Metal1 extensions, D on its strip, S to the ring
    x0, y0 = vcn.at(0.3, 2.38)
    x1, y1 = vcn.at(0.845, 2.64)
    tile.box("Metal1", x0, y0, x1, y1)
    x, y = vcn.at(0.45, 2.51)
    rise(tile, x, y)
    drop(tile, x, y, "T_VCG")
    x, y = vcn.at(0.97, 2.99)
    cut_at(tile, "Via2", x, y)
    pad_at(tile, "Metal3", x, y)
    drop(tile, x, y, "T_VCN")
    x0, y0 = vcn.at(0.275, -0.64)
    x1, y1 = vcn.at(1.2, -0.38)
    tile.box("Metal1", x0, y0, x1, y1)
    x, y = vcn.at(1.045, -0.51)
    rise(tile, x, y)
    drop(tile, x, y, "B_IREF")
    x0, y0 = vcn.at(0.05, -1.74)
    x1, y1 = vcn.at(0.25, -0.94)
    tile.box("Metal2", x0, y0, x1, y1)
    cut_at(tile, "Via1", (x0 + x1) / 2, y0 + 0.15)

    # XVCD: S to its tie strip; G raised and joined to D on Metal2
    x0, y0 = vcd.at(0.045, -0.52)
    x1, y1 = vcd.at(0.255, -0.18)
    tile.box("Metal1", x0, y0, x1, y1)
    x0, y0 = vcd.at(0.275, 2.18)
    x1, y1 = vcd.at(0.535, 3.3)
    tile.box("Metal1", x0, y0, x1, y1)
    x0, y0 = vcd.at(0.275, 2.74)
    x1, y1 = vcd.at(0.76, 3.3)
    tile.box("Metal2", x0, y0, x1, y1)
    x, y = vcd.at(0.405, 3.05)
    cut_at(tile, "Via1", x, y)
    cut_at(tile, "Via2", x, y)
    pad_at(tile, "Metal3", x, y)
    drop(tile, x, y, "T_VC")

    # XSU: S down to VCG, G up to IREF, D up to VDD
    x, y = su.at(0.15, 0.095)
    rise(tile, x, y)
    drop(tile, x, y, "B_VCG")
    x0, y0 = su.at(0.71, 0.68)
    x1, y1 = su.at(0.97, 1.3)
    tile.box("Metal1", x0, y0, x1, y1)
    x, y = su.at(0.84, 1.095)
    rise(tile, x, y)
    drop(tile, x, y, "T_IREF")
    x, y = su.at(1.53, 1.295)
    cut_at(tile, "Via2", x, y)
    pad_at(tile, "Metal3", x, y)
    drop(tile, x, y, "T_VDD")

    # XRVC: PLUS (VC) and MINUS (VCG) down to their tracks
    for name, net_track in (("PLUS", "B_VC"), ("MINUS", "B_VCG")):
        _, (x0, y0, x1, y1) = rvc.pin(name)
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        land(tile, x, y, "Metal1", "Metal3")
        drop(tile, x, y, net_track)

    # rings of the small cells joined along their lower sides
    row = [tile.placed[name].bbox() for name in ("XM3", "XVCN", "XVCD", "XSU", "XRVC")]
    bottom = min(box[1] for box in row)
    tile.box("Metal1", row[0][0], bottom - 0.4, row[-1][2], bottom + 0.3)

    # VCP: REF (VCN) and OUT1 (VC) from its top-left corner, S and B to VDD
    _, (x0, y0, x1, y1) = vcp.pin("REF")
    x, y = (x0 + x1) / 2 + 1.03, (y0 + y1) / 2      # along the gate bar, between strips
    cut_at(tile, "Via1", x, y)
    tile.box("Metal2", x - 0.15, y - 0.2, x + 0.15, y + 0.585)
    cut_at(tile, "Via2", x, y + 0.335)
    tile.box("Metal3", x - 0.15, y + 0.19, x + 0.15, y + 4.5)
    ref_x = 285.0
    cut_at(tile, "Via3", x, y + 4.3)
    tile.box("Metal4", ref_x - 0.25, y + 4.1, x + 0.25, y + 4.5)
    cut_at(tile, "Via3", ref_x, y + 4.3)
    finger(tile, ref_x, y + 4.3, TRACKS["T_VCN"] + TRACK / 2)
    cut_at(tile, "Via3", ref_x, TRACKS["T_VCN"] + TRACK / 2)
    _, (x0, y0, x1, y1) = vcp.pin("OUT1")
    x, y = (x0 + x1) / 2, y0 + 0.45
    out_x = 283.0
    cut_at(tile, "Via3", x, y)
    tile.box("Metal4", out_x - 0.25, y - 0.2, x + 0.25, y + 0.2)
    cut_at(tile, "Via3", out_x, y)
    finger(tile, out_x, y, TRACKS["T_VC"] + TRACK / 2)
    cut_at(tile, "Via3", out_x, TRACKS["T_VC"] + TRACK / 2)
    _, s = vcp.pin("S")
    box = vcp.bbox()
    tile.box("Metal1", s[0] + 8.0, box[1] + 0.3, s[2] - 8.0, s[1] + 0.3)
    vdd_x, join_x = 350.0, 380.0
    tile.stack((vdd_x - 5, s[1] + 0.2, vdd_x + 5, s[3] - 0.2), "Metal1", "Metal4", "VDD")
    tile.stack((join_x - 4, s[1] + 0.2, join_x + 4, s[3] - 0.2), "Metal1", "Metal4", "VDD")
    finger(tile, join_x, s[1] + 0.5, TRACKS["T_VDD"] + TRACK / 2)
    cut_at(tile, "Via3", join_x, TRACKS["T_VDD"] + TRACK / 2)
    tile.box("Metal4", vdd_x - 0.5, s[1] + 0.2, vdd_x + 0.5, 740.0)
    port(tile.top, "Metal4", "VDD", vdd_x - 0.5, 735.0, vdd_x + 0.5, 740.0)

    # joins of the upper and lower tracks east of the row
    for x, low, high in ((362.0, "B_VC", "T_VC"), (364.0, "B_VCG", "T_VCG"),
                         (366.0, "B_IREF", "T_IREF")):
        finger(tile, x, TRACKS[low] + TRACK / 2, TRACKS[high] + TRACK / 2)
        cut_at(tile, "Via3", x, TRACKS[low] + TRACK / 2)
        cut_at(tile, "Via3", x, TRACKS[high] + TRACK / 2)

    # tracks
    track(tile, "T_VCG", m3.at(1.645, 0)[0], 364.0)
    track(tile, "T_IREF", m3.at(3.6, 0)[0], 366.0)
    track(tile, "T_VCN", ref_x, vcn.at(0.97, 0)[0])
    track(tile, "T_VDD", su.at(1.53, 0)[0], join_x)
    track(tile, "T_VC", out_x, 362.0)
    track(tile, "B_IREF", 150.0, 366.0)
    track(tile, "B_VCG", su.at(0.15, 0)[0], 425.0)
    track(tile, "B_VC", rvc.pin("PLUS")[1][0], 362.0)

    # VCG from its lower track down to the CC plates
    _, p3 = tile.placed["XCC3"].pin("PLUS")
    riser = (420.0, p3[3] + 5.0, 430.0, p3[3] + 10.5)
    tile.box("Metal4", 424.5, riser[1], 425.5, TRACKS["B_VCG"] + TRACK)
    tile.stack(riser, "Metal4", "TopMetal1", "VCG")
    tile.box("TopMetal1", riser[0], p3[3] - 1.0, riser[2], riser[3], net="VCG")

    # IREF: bias resistor up a Metal3 line, CB's plate down a riser, port west
    rb = tile.placed["XRB"]
    _, (x0, y0, x1, y1) = rb.pin("PLUS")
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    land(tile, x, y, "Metal1", "Metal3")
    finger(tile, x, y, TRACKS["B_IREF"] + TRACK / 2, 0.6)
    cut_at(tile, "Via3", x, TRACKS["B_IREF"] + TRACK / 2)
    _, (x0, y0, x1, y1) = rb.pin("MINUS")
    tile.box("Metal2", x0, 99.0, x1, y1)
    cut_at(tile, "Via1", (x0 + x1) / 2, (y0 + y1) / 2)
    cb = tile.placed["XCB"]
    _, plate = cb.pin("PLUS")
    right = plate[2] + (plate[2] - plate[0]) + 2.0   # east column's plate edge
    riser = (right + 2.3, plate[1] + 6.0, right + 7.8, plate[1] + 20.0)
    tile.box("TopMetal1", right - 4.0, riser[1], riser[2], riser[3], net="IREF")
    tile.stack(riser, "Metal4", "TopMetal1", "IREF")
    x0, y0, x1, y1 = cb.bbox()
    _, minus = cb.pin("MINUS")
    tab = (x0 - 8.0, y0 + 10.0, minus[0] + 1.0, y1 - 10.0)
    tile.box("Metal5", *tab, net="VSS")
    tile.stack((x0 - 7.5, y0 + 10.5, x0 - 1.5, y1 - 10.5), "Metal5", "TopMetal1", "VSS")
    tile.box("Metal4", 149.5, TRACKS["B_IREF"], 150.5, 350.5)
    tile.box("Metal4", -40.0, 349.5, 150.5, 350.5)
    port(tile.top, "Metal4", "IREF", -40.0, 349.5, -35.0, 350.5)


# ---------------------------------------------------------------------------
# 8 VSS plane
# ---------------------------------------------------------------------------

def world_polygons(tile, layer):
    """Polygons of a layer in the placed blocks, in tile coordinates."""
    number, datatype = LAYER[layer]
    found = []
    for placed in tile.placed.values():
        for polygon in placed.cell.polygons:
            if (polygon.layer, polygon.datatype) == (number, datatype):
                found.append(polygon.copy().translate(*placed.origin))
    return found


# KLayout's regions keep holes as holes; gdstk's boolean returns keyholes,
# which its offset treats as edges, so the plane is built in database units.
DBU = 1000


def region_of(boxes=(), polygons=()):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*[round(value * DBU) for value in box]))
    for polygon in polygons:
        found.insert(db.Polygon([db.Point(round(x * DBU), round(y * DBU))
                                 for x, y in polygon.points]))
    return found.merged()


def sized(region, um):
    return region.sized(round(um * DBU), 3)       # mode 3: acute limit, as the deck


def wide_part(region):
    """What of a plate is wider than 30 um, as Slt.c reads it."""
    return sized(sized(sized(region, -3.0), -12.0), 15.0)


class Blocked:
    """Boxes a slit and its margin must not touch, on a 10 um grid for speed."""
    STEP = 10.0

    def __init__(self):
        self.cells = {}

    def _keys(self, box):
        x0, y0, x1, y1 = box
        for i in range(int(math.floor(x0 / self.STEP)), int(math.floor(x1 / self.STEP)) + 1):
            for j in range(int(math.floor(y0 / self.STEP)), int(math.floor(y1 / self.STEP)) + 1):
                yield i, j

    def add(self, box):
        for key in self._keys(box):
            self.cells.setdefault(key, []).append(box)

    def hits(self, box):
        x0, y0, x1, y1 = box
        for key in self._keys(box):
            for a, b, c, d in self.cells.get(key, ()):
                if a < x1 and c > x0 and b < y1 and d > y0:
                    return True
        return False


def blocked(plane, keep, frame):
    """Bounding boxes of what is not plane, and of the keep-outs (conservative)."""
    found = Blocked()
    outside = region_of([grow(frame, 5.0)]) - plane
    for polygon in (outside + keep).merged().each():
        if polygon.is_box():
            parts = [polygon.bbox()]
        else:
            parts = [part.bbox() for part in db.Region(polygon).decompose_convex()]
        for box in parts:
            found.add((box.left / DBU, box.bottom / DBU, box.right / DBU, box.top / DBU))
    return found


def draw_plane(tile):
    x0, y0, x1, y1 = PLANE
    plane = region_of([(x0, y0, x1, y1), (x1 - 15.0, 15.0, x1, y0)])
    holes = region_of([grow(box, RF_CLEAR) for box in tile.tm2_rf])
    holes += region_of([grow(box, TM1_SPACE + 0.01) for net, box in tile.tm1
                        if net != "VSS"])
    holes += sized(region_of(polygons=world_polygons(tile, "TopMetal1")), TM1_SPACE + 0.01)
    holes += sized(region_of(polygons=world_polygons(tile, "MIM")), MIM_SPACE + 0.01)
    plane = plane - holes
    plane = sized(sized(plane, -0.83), 0.83)        # slivers under TM1.a
    plane = (plane + region_of([box for net, box in tile.tm1 if net == "VSS"])).merged()

    # slits, Layout Rules 7.3, in rows where the plate is wide
    length, width = SLIT
    pitch_x, pitch_y = SLIT_PITCH
    keep = region_of([grow(box, 1.5) for box in tile.vias])
    taken = blocked(plane, keep, PLANE)
    slits = []

    def try_slit(slit):
        if taken.hits(grow(slit, SLIT_MARGIN)):
            return False
        slits.append(slit)
        taken.add(slit)
        return True

    row, y = 0, y0 + 6.0
    while y + width < y1:
        x = x0 + 4.0 + (pitch_x / 2 if row % 2 else 0.0)
        while x + length < x1:
            try_slit((x, y, x + length, y + width))
            x += pitch_x
        y += pitch_y
        row += 1
    # where a plate still holds 30 um, shorter slits near what is left
    for _ in range(40):
        wide = wide_part(plane - region_of(slits))
        if wide.is_empty():
            break
        for polygon in wide.each():
            box = polygon.bbox()
            a, b, c, d = (box.left / DBU, box.bottom / DBU, box.right / DBU, box.top / DBU)
            mx, my = (a + c) / 2, (b + d) / 2
            spots = sorted(((snap(a - 10 + 2 * i), snap(b - 10 + 2 * j))
                            for i in range(int((c - a + 20) / 2) + 1)
                            for j in range(int((d - b + 20) / 2) + 1)),
                           key=lambda spot: abs(spot[0] - mx) + abs(spot[1] - my))
            done = False
            for span in (12.0, 6.0):
                for cx, cy in spots:
                    for slit in ((cx - span / 2, cy - width / 2, cx + span / 2, cy + width / 2),
                                 (cx - width / 2, cy - span / 2, cx + width / 2, cy + span / 2)):
                        if try_slit(slit):
                            done = True
                            break
                    if done:
                        break
                if done:
                    break
            if not done:
                raise LayoutError(f"the VSS plane is wider than 30 um near ({mx:.1f}, "
                                  f"{my:.1f}) and no slit fits there")
    else:
        raise LayoutError("the VSS plane still holds wide plates after 40 passes of slits")
    plane = plane - region_of(slits)
    tile.plane = plane
    number, datatype = LAYER["TopMetal1"]
    for polygon in plane.each():
        points = [(point.x / DBU, point.y / DBU)
                  for point in polygon.to_simple_polygon().each_point()]
        tile.top.add(gdstk.Polygon(points, layer=number, datatype=datatype))
    return plane


# ---------------------------------------------------------------------------
# 9 Assembly
# ---------------------------------------------------------------------------

def vss_paths(tile, pads):
    """Each ground pad's path across the plane, by the floorplan's rule:
    a straight line from the stack's centre to the pad, 150 um wide."""
    x0, y0, x1, y1 = tile.placed["XM12"].bbox()
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    names = sorted((name for name, (net, _) in pads.items() if net == "VSS"),
                   key=lambda name: int(name[3:]))
    for name in names:
        _, box = pads[name]
        px = min(max(cx, box[0]), box[2])
        py = min(max(cy, box[1]), box[3])
        tile.segment(name=f"vss_{name[3:]}", kind="port", net="VSS", start="VSS",
                     end=name, metal="TopMetal1", length=math.hypot(px - cx, py - cy),
                     width=150.0)


def assemble(sizes):
    """(library, tile) of the driver at these sizes."""
    plan = check_floorplan(sizes)
    tile = Tile()
    pads = draw_pads(tile, sizes, plan)
    draw_blocks(tile, sizes, plan)
    draw_ring(tile)
    rf = draw_rf(tile, pads)
    draw_ties(tile)
    draw_bias(tile, rf)
    ground_tabs(tile, pads)
    draw_plane(tile)
    vss_paths(tile, pads)
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    for cell in tile.cells.values():
        library.add(cell)
    library.add(tile.top)
    return library, tile


def paths_text(tile, source):
    lines = ["# driver paths drawn by mbark.driver.layout from " + source,
             "# generated: the schema of [[floorplan.path]] in sizes.toml", ""]
    for entry in tile.segments:
        lines.append("[[path]]")
        for key in ("name", "kind", "net", "start", "end", "block", "port", "after",
                    "metal", "length", "width"):
            if key in entry:
                value = entry[key]
                lines.append(f"{key:6} = " + (f'"{value}"' if isinstance(value, str)
                                               else f"{value}"))
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="assemble the driver tile")
    parser.add_argument("--sizes", default=netlist.SIZES, type=pathlib.Path)
    parser.add_argument("--out", default="build", type=pathlib.Path)
    options = parser.parse_args(argv)
    try:
        sizes = netlist.load(options.sizes)
        library, tile = assemble(sizes)
    except (OSError, ValueError, TypeError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    (options.out / "gds").mkdir(parents=True, exist_ok=True)
    (options.out / "layout").mkdir(parents=True, exist_ok=True)
    library.write_gds(options.out / "gds" / f"{NAME}.gds")
    (options.out / "layout" / "driver_paths.toml").write_text(
        paths_text(tile, source_name(options.sizes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
