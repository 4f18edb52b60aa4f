# ---------------------------------------------------------------------------
# geometry_cases.py  written layouts for the ring and bypass checks
# ---------------------------------------------------------------------------

import gdstk

from mbark.primitives import cmim_array, guard_ring
from mbark.tech import LAYER


def write(path, *cells):
    library = gdstk.Library()
    library.add(*cells)
    library.write_gds(path)
    return path


def cut(cell, layers, box):
    """Remove a box from every shape of the named layers."""
    slot = gdstk.rectangle(*box)
    for name in layers:
        number, datatype = LAYER[name]
        shapes = [p for p in cell.polygons if p.layer == number and p.datatype == datatype]
        cell.remove(*shapes)
        cell.add(*gdstk.boolean(shapes, slot, "not", layer=number, datatype=datatype))
    return cell


def ring(name="ring"):
    cell, _ = guard_ring.generate(name, 5.0, 5.0)
    return cell


def ring_with_gap(layers=("Activ", "pSD", "Metal1", "Cont"), gap=0.21):
    """The ring cut across its right side by one Activ spacing step (Act.b)."""
    cell = ring()
    middle = 2.5
    return cut(cell, layers, ((4.9, middle - gap / 2), (5.6, middle + gap / 2)))


def ring_without(layer):
    cell = ring()
    number, datatype = LAYER[layer]
    cell.remove(*[p for p in cell.polygons if p.layer == number and p.datatype == datatype])
    return cell


def enclosing_top(inside=True):
    """A top cell with the ring and a small cell inside it, or beside it."""
    ring_cell = ring()
    device = gdstk.Cell("device")
    device.add(gdstk.rectangle((0, 0), (1, 1), *LAYER["Metal2"]))
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(ring_cell))
    top.add(gdstk.Reference(device, (2, 2) if inside else (8, 2)))
    return top, ring_cell, device


def array(units_missing=0):
    """cmim_2p4 with some MIM units, and their vias, taken out."""
    cell, spice = cmim_array.generate("array", 20.0, 20.0, 2, 2)
    for index in range(units_missing):
        x0 = index * (20.0 + 0.6 + 0.7)
        box = ((x0 - 0.01, -0.01), (x0 + 20.01, 20.01))
        cut(cell, ("MIM", "Vmim"), box)
    return cell, spice


def placed_arrays(count):
    """A top cell that places the array count times; its schematic places two."""
    cell, spice = cmim_array.generate("array", 20.0, 20.0, 2, 2)
    top = gdstk.Cell("tile")
    for index in range(count):
        top.add(gdstk.Reference(cell, (0, index * 60.0)))
    schematic = spice + (".subckt tile VB VSS\n"
                         "XCB VB VSS VSS array\n"
                         "XCC VB VSS VSS array\n"
                         ".ends tile\n")
    return top, cell, schematic
