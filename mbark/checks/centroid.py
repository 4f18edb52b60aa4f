# ---------------------------------------------------------------------------
# centroid.py  gate centroids of a drawn pair, read from the GDS
# ---------------------------------------------------------------------------
#
# Each channel (GatPoly over Activ) is traced through its poly, a contact
# and the Metal1 it lands on to the port label there, so the owner of every
# finger comes from the drawing and not from the generator's own lists.

import argparse
import sys

import gdstk

from mbark.tech import LAYER

TOLERANCE = 0.001     # um, distances are rounded to 1e-9 um first


class TraceError(ValueError):
    """The drawing does not give every finger one labelled gate net."""


def _shapes(cell, name):
    layer, datatype = LAYER[name]
    return [polygon for polygon in cell.polygons
            if polygon.layer == layer and polygon.datatype == datatype]


def _centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def _owner(regions, point):
    for index, region in enumerate(regions):
        if region.contain(point):
            return index
    return None


def channels(cell):
    """(centre x, centre y, area, gate net) of every channel of the cell."""
    poly = gdstk.boolean(_shapes(cell, "GatPoly"), [], "or")
    metal = gdstk.boolean(_shapes(cell, "Metal1"), [], "or")
    if not poly or not metal:
        raise TraceError(f"{cell.name}: no GatPoly or no Metal1")
    gates = gdstk.boolean(_shapes(cell, "GatPoly"), _shapes(cell, "Activ"), "and")
    if not gates:
        raise TraceError(f"{cell.name}: no channel")

    metal_net = {}
    text_layers = {LAYER["Metal1.pin"], LAYER["Metal1.text"]}
    for label in cell.labels:
        if (label.layer, label.texttype) in text_layers:
            index = _owner(metal, label.origin)
            if index is not None:
                metal_net.setdefault(index, set()).add(label.text)

    poly_nets = {}
    for contact in _shapes(cell, "Cont"):
        centre = _centre(contact)
        poly_index = _owner(poly, centre)
        if poly_index is None:
            continue
        metal_index = _owner(metal, centre)
        if metal_index is None:
            raise TraceError(f"{cell.name}: a poly contact at {centre} has no Metal1")
        poly_nets.setdefault(poly_index, set()).update(metal_net.get(metal_index, set()))

    found = []
    for gate in gates:
        centre = _centre(gate)
        nets = set(poly_nets.get(_owner(poly, centre), set()))
        if len(nets) != 1:
            raise TraceError(f"{cell.name}: the channel at ({centre[0]:.3f}, "
                             f"{centre[1]:.3f}) reaches labels {sorted(nets) or 'none'}")
        found.append((centre[0], centre[1], gate.area(), nets.pop()))
    return found


def centroid(found, net):
    chosen = [entry for entry in found if entry[3] == net]
    if not chosen:
        raise TraceError(f"no channel has gate {net}")
    area = sum(entry[2] for entry in chosen)
    return (sum(entry[0] * entry[2] for entry in chosen) / area,
            sum(entry[1] * entry[2] for entry in chosen) / area)


def offset(found, first, second):
    """Distance between the centroids of two gate nets, in um."""
    (x0, y0), (x1, y1) = centroid(found, first), centroid(found, second)
    return ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5


def check(path, cell_name, first="GA", second="GB", tolerance=TOLERANCE):
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if not cells:
        raise TraceError(f"{path}: no cell {cell_name}")
    cell = cells[0].copy(cell_name).flatten()
    distance = round(offset(channels(cell), first, second), 9)
    return distance, int(distance <= tolerance + 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="centroids of a pair, from its GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--first", default="GA")
    parser.add_argument("--second", default="GB")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    options = parser.parse_args(argv)
    try:
        distance, match = check(options.gds, options.cell, options.first,
                                options.second, options.tolerance)
    except (OSError, ValueError) as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    print(f"centroid_offset_um = {distance:.6f}")
    print(f"centroid_match = {match}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
