# ---------------------------------------------------------------------------
# kit_reference.py  kit PCell devices wired like mbark cells
# ---------------------------------------------------------------------------
#
# The kit's nmos PCell draws diffusion, gate fingers and contact columns but
# joins nothing. Its shapes are kept as drawn and the same strap, bus and tie
# wiring as mos.py is added around them, so that the two cells differ only in
# the device that each generator draws. The cmim PCell is kept as drawn and
# given the ring and port labels of cmim_array.py.

import gdstk

from mbark.primitives import cmim_array, mos
from mbark.tech import LAYER

KEEP_DATATYPE = 0
DROPPED_LAYERS = {LAYER["TEXT"][0]}


def read_core(path):
    """Read a flattened kit PCell and return its shapes and mos.Core."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if top.references:
        raise ValueError(f"{path}: the PCell is not flattened")

    def boxes(name):
        layer, datatype = LAYER[name]
        return [polygon.bounding_box() for polygon in top.polygons
                if polygon.layer == layer and polygon.datatype == datatype]

    activ = boxes("Activ")
    if not activ:
        raise ValueError(f"{path}: no Activ")
    (left, bottom), (right, top_edge) = max(
        activ, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise ValueError(f"{path}: Activ does not start at the origin")
    gates = sorted(boxes("GatPoly"), key=lambda box: box[0][0])
    if not gates:
        raise ValueError(f"{path}: no gate fingers")
    lengths = {round(box[1][0] - box[0][0], 4) for box in gates}
    if len(lengths) != 1:
        raise ValueError(f"{path}: gate fingers differ in length: {sorted(lengths)}")
    strips = sorted(boxes("Metal1"), key=lambda box: box[0][0])
    if len(strips) != len(gates) + 1:
        raise ValueError(f"{path}: {len(strips)} Metal1 columns for "
                         f"{len(gates)} gates")
    core = mos.Core(width=round(top_edge, 4), length=lengths.pop(),
                    activ_right=round(right, 4),
                    strip_x=[round((box[0][0] + box[1][0]) / 2, 4) for box in strips],
                    gate_x=[round(box[0][0], 4) for box in gates])
    kept = [polygon.copy() for polygon in top.polygons
            if polygon.datatype == KEEP_DATATYPE
            and polygon.layer not in DROPPED_LAYERS]
    return kept, core


def generate(name, raw, kind, current_ma):
    """Wire the kit device read from raw; return (cell, subcircuit text)."""
    shapes, core = read_core(raw)
    size = mos.check_size(mos.MosSize(kind, core.width, core.length,
                                      len(core.gate_x), current_ma))
    cell = gdstk.Cell(name)
    cell.add(*shapes)
    mos.wire(cell, size, core)
    return cell, mos.subcircuit(name, size)


def read_cmim(path):
    """Read a flattened kit cmim PCell; return its shapes and cmim_array.Units."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    layer, datatype = LAYER["MIM"]
    mims = [polygon.bounding_box() for polygon in tops[0].polygons
            if polygon.layer == layer and polygon.datatype == datatype]
    if len(mims) != 1:
        raise ValueError(f"{path}: expected one MIM, found {len(mims)}")
    (x0, y0), (x1, y1) = mims[0]
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise ValueError(f"{path}: the MIM does not start at the origin")
    units = cmim_array.Units(round(x1, 4), round(y1, 4), 1, 1, [(0.0, 0.0)])
    kept = [polygon.copy() for polygon in tops[0].polygons
            if polygon.datatype == KEEP_DATATYPE and polygon.layer not in DROPPED_LAYERS]
    return kept, units


def generate_cmim(name, raw):
    """Ring and label the kit cmim read from raw; return (cell, subcircuit text)."""
    shapes, units = read_cmim(raw)
    cell = gdstk.Cell(name)
    cell.add(*shapes)
    cmim_array.wire(cell, units)
    return cell, cmim_array.subcircuit(name, units)
