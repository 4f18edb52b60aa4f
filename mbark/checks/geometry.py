# ---------------------------------------------------------------------------
# geometry.py  guard ring closure and bypass array presence
# ---------------------------------------------------------------------------
#
# Extraction sees neither an open ring nor a missing bypass unit, so both are
# proved here from the GDS with KLayout's region operations.

import argparse
import os
import pathlib
import sys

import klayout.db as db

from mbark.checks import extracted, spice
from mbark.tech import LAYER

RING_LAYERS = ("Activ", "pSD", "Metal1")
GRID = 0.005


class GeometryError(ValueError):
    """The layout cannot be judged: a file, cell, layer or label is missing."""


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: unreadable: {error}") from None
    return layout


def find_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise GeometryError(f"no cell {name}")
    return cell


def region(layout, cell, name, transform=None):
    number, datatype = LAYER[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    return found.transformed(transform) if transform is not None else found


def labels(layout, cell, name):
    """(text, point) of every label on a metal's pin and text layers."""
    found = []
    for purpose in (".pin", ".text"):
        number, datatype = LAYER[name + purpose]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shape.text.transformed(shapes.trans()).position()
                found.append((shape.text_string, point))
            shapes.next()
    return found


def children(top, name):
    """Transformations of the direct instances of a cell in top."""
    found = []
    for instance in top.each_inst():
        if instance.cell.name == name:
            if instance.is_regular_array():
                raise GeometryError(f"{name} is placed as an array")
            found.append(instance.trans)
    return found


# ---------------------------------------------------------------------------
# Ring closure
# ---------------------------------------------------------------------------

def ring_loops(layout, top, ring):
    """Per layer: the merged ring, which must be one polygon with one hole."""
    if ring == top.name:
        source, transform = top, None
    else:
        placed = children(top, ring)
        if len(placed) != 1:
            raise GeometryError(f"{top.name} places {ring} {len(placed)} times, not once")
        source, transform = find_cell(layout, ring), placed[0]
    loops = {}
    for name in RING_LAYERS:
        merged = region(layout, source, name, transform).merged()
        if merged.is_empty():
            raise GeometryError(f"ring {ring} has no {name}")
        loops[name] = merged
    return loops


def closed(loop):
    polygons = list(loop.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def hole(loop):
    polygon = next(iter(loop.each()))
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def ring_closed(path, top_name, ring=None, enclosed=()):
    """1 when Activ, pSD and Metal1 each close one loop round the enclosed cells."""
    layout = load(path)
    top = find_cell(layout, top_name)
    loops = ring_loops(layout, top, ring or top_name)
    for name, loop in loops.items():
        if not closed(loop):
            return 0, f"{name} is not one closed loop"
        inside = hole(loop)
        for cell_name in enclosed:
            placed = children(top, cell_name)
            if not placed:
                raise GeometryError(f"{top_name} places no {cell_name}")
            for transform in placed:
                box = db.Region(find_cell(layout, cell_name).bbox().transformed(transform))
                if not (box - inside).is_empty():
                    return 0, f"{cell_name} is not inside the {name} loop"
    return 1, "closed"


# ---------------------------------------------------------------------------
# Bypass arrays
# ---------------------------------------------------------------------------

def arrays_in(text, top_name):
    """Array subcircuits placed in top_name, and the cap_cmim units of each."""
    definitions = {}
    for name in spice.subcircuit_names(text):
        definitions[name] = spice.read(text, name)
    units = {name: [device for device in sub.devices if device.model == "cap_cmim"]
             for name, sub in definitions.items()}
    if top_name not in definitions:
        raise GeometryError(f"the schematic has no subcircuit {top_name}")
    if units[top_name]:
        return {top_name: (1, units[top_name])}
    wanted = {}
    for device in definitions[top_name].devices:
        if units.get(device.model):
            count, found = wanted.get(device.model, (0, units[device.model]))
            wanted[device.model] = (count + 1, found)
    return wanted


def array_ok(layout, cell, devices, transform=None):
    """Unit count, unit size and plate connections of one placed array."""
    mims = list(region(layout, cell, "MIM", transform).merged().each())
    if len(mims) != len(devices):
        return f"{cell.name} has {len(mims)} MIM units, the schematic {len(devices)}"
    sizes = sorted(sorted((round(d.parameters["w"] * 1e6 / GRID),
                           round(d.parameters["l"] * 1e6 / GRID))) for d in devices)
    drawn = sorted(sorted((round(m.bbox().width() * layout.dbu / GRID),
                           round(m.bbox().height() * layout.dbu / GRID))) for m in mims)
    if sizes != drawn:
        return f"{cell.name} units differ in size from the schematic"
    top_metal = region(layout, cell, "TopMetal1", transform).merged()
    bottom = region(layout, cell, "Metal5", transform).merged()
    vias = region(layout, cell, "Vmim", transform)
    texts = labels(layout, cell, "TopMetal1") + labels(layout, cell, "Metal5")
    if transform is not None:
        texts = [(text, transform * point) for text, point in texts]
    plus = [point for text, point in texts if text == "PLUS"]
    minus = [point for text, point in texts if text == "MINUS"]
    if not plus or not minus:
        raise GeometryError(f"{cell.name} has no PLUS or no MINUS label")
    plate = db.Region([polygon for polygon in top_metal.each()
                       if any(polygon.inside(point) for point in plus)])
    base = db.Region([polygon for polygon in bottom.each()
                      if any(polygon.inside(point) for point in minus)])
    for mim in mims:
        unit = db.Region(mim)
        if (unit & plate & vias).is_empty():
            return f"{cell.name}: a unit at {mim.bbox()} has no via to the PLUS plate"
        if not (unit - base).is_empty():
            return f"{cell.name}: a unit at {mim.bbox()} is not on the MINUS plate"
    return None


def bypass_present(path, top_name, schematic):
    """1 when every bypass array of the schematic is drawn with its units."""
    layout = load(path)
    top = find_cell(layout, top_name)
    wanted = arrays_in(pathlib.Path(schematic).read_text(), top_name)
    if not wanted:
        raise GeometryError(f"the schematic places no bypass array in {top_name}")
    for name, (count, devices) in wanted.items():
        if name == top_name:
            placements = [(top, None)]
        else:
            array = layout.cell(name)
            if array is None:
                return 0, f"no cell {name} in the layout"
            placements = [(array, transform) for transform in children(top, name)]
        if len(placements) != count:
            return 0, f"{name} is placed {len(placements)} times, the schematic {count}"
        for cell, transform in placements:
            problem = array_ok(layout, cell, devices, transform)
            if problem:
                return 0, problem
    return 1, "present"


def extracted_units_ok(schematic, extracted, top_name):
    """The extracted tile holds the schematic's cap_cmim units, size for size."""
    wanted = arrays_in(pathlib.Path(schematic).read_text(), top_name)
    sizes = sorted((d.parameters["w"], d.parameters["l"])
                   for count, devices in wanted.values()
                   for d in devices * count)
    flat = spice.read(pathlib.Path(extracted).read_text(), top_name)
    found = sorted((d.parameters["w"], d.parameters["l"])
                   for d in flat.devices if d.model == "cap_cmim")
    if not found:
        raise GeometryError(f"the extracted {top_name} holds no cap_cmim unit")
    if found != sizes:
        return (f"the extracted {top_name} holds {len(found)} MIM units, "
                f"the schematic {len(sizes)}, or their sizes differ")
    return None


def ring_netlist_ok(path, name):
    """The extracted ring is one net, its port B, with no device."""
    text = pathlib.Path(path).read_text()
    sub = spice.read(text, name)
    if sub.ports != ["B"]:
        return f"{name} extracts with ports {sub.ports}, not B alone"
    if sub.devices or sub.resistors:
        return f"{name} extracts with devices"
    nets = {node for _, a, b, _ in sub.capacitors for node in (a, b)}
    if nets - {"B"}:
        return f"{name} extracts with nets {sorted(nets - {'B'})} besides B"
    return None


def library(rings, arrays, gds, spice_folder, netlists):
    """rings_closed and arrays_present over cells that stand alone."""
    results = {"rings_closed": 1, "arrays_present": 1}
    for name in rings:
        value, reason = ring_closed(gds / f"{name}.gds", name, name)
        problem = None if value else reason
        problem = problem or ring_netlist_ok(netlists[name], name)
        if problem:
            print(f"geometry: {name}: {problem}", file=sys.stderr)
            results["rings_closed"] = 0
    for name in arrays:
        value, reason = bypass_present(gds / f"{name}.gds", name,
                                       spice_folder / f"{name}.spice")
        if not value:
            print(f"geometry: {name}: {reason}", file=sys.stderr)
            results["arrays_present"] = 0
    return results


def ring_netlists(config, rings):
    """Extracted netlists of the ring cells: $SIGNOFF_NETLIST for the bench's
    own cell, signoff extract for the others."""
    found = {}
    own = os.environ.get("SIGNOFF_NETLIST")
    if own:
        names = spice.subcircuit_names(pathlib.Path(own).read_text())
        for name in rings:
            if name in names:
                found[name] = pathlib.Path(own)
    missing = [name for name in rings if name not in found]
    if missing:
        found.update(extracted.extract(config, missing, extracted.run_folder()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring closure and bypass presence")
    parser.add_argument("--gds", required=True, help="a GDS, or with --library its folder")
    parser.add_argument("--top", help="top cell of the GDS")
    parser.add_argument("--ring", help="ring cell, placed once in top, or top itself")
    parser.add_argument("--enclosed", default="", help="cells the ring must enclose")
    parser.add_argument("--schematic", help="SPICE that names the bypass arrays")
    parser.add_argument("--extracted",
                        help="the tile's extracted SPICE, whose MIM units must match")
    parser.add_argument("--library", action="store_true",
                        help="judge standalone ring and array cells of a library")
    parser.add_argument("--rings", default="", help="ring cells, with --library")
    parser.add_argument("--arrays", default="", help="array cells, with --library")
    parser.add_argument("--spice", default="build/spice", help="schematics, with --library")
    parser.add_argument("--config", default="signoff/primitives.toml")
    options = parser.parse_args(argv)
    try:
        if options.library:
            rings = [name for name in options.rings.split(",") if name]
            arrays = [name for name in options.arrays.split(",") if name]
            if not rings or not arrays:
                parser.error("--library needs --rings and --arrays")
            netlists = ring_netlists(options.config, rings)
            results = library(rings, arrays, pathlib.Path(options.gds),
                              pathlib.Path(options.spice), netlists)
            for name, value in results.items():
                print(f"{name} = {value}")
            return 0
        if not options.top or not (options.ring or options.schematic):
            parser.error("give --top and --ring, --schematic or both")
        results = []
        if options.ring:
            enclosed = [name for name in options.enclosed.split(",") if name]
            results.append(("ring_closed", *ring_closed(options.gds, options.top,
                                                         options.ring, enclosed)))
        if options.schematic:
            value, reason = bypass_present(options.gds, options.top, options.schematic)
            if value and options.extracted:
                problem = extracted_units_ok(options.schematic, options.extracted,
                                             options.top)
                if problem:
                    value, reason = 0, problem
            results.append(("bypass_present", value, reason))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 1
    for name, value, reason in results:
        if not value:
            print(f"geometry: {name}: {reason}", file=sys.stderr)
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
