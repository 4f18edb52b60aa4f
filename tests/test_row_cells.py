# ---------------------------------------------------------------------------
# test_row_cells.py  cascode, mirror and pair generators
# ---------------------------------------------------------------------------

import gdstk
import klayout.db as db
import pytest

from mbark import build
from mbark.checks import geometry, spice
from mbark.primitives import cascode, centroid_pair, guard_ring, mirror, row
from mbark.tech import LAYER, RuleError


def devices(text, name):
    return {device.name: device for device in spice.read(text, name).devices}


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == LAYER[layer]]


def port_box(cell, metal, name):
    """Bounding box of the pin shape under the port label name."""
    label = next(label for label in cell.labels
                 if label.text == name and (label.layer, label.texttype) == LAYER[f"{metal}.pin"])
    pin = next(polygon for polygon in shapes(cell, f"{metal}.pin")
               if polygon.contain(label.origin))
    return pin.bounding_box()


def bus_extent(cell, metal, name):
    """Box of the merged metal in the band of port name, around its label."""
    (_, low), (_, high) = port_box(cell, metal, name)
    (left, _), (right, _) = cell.bounding_box()
    band = gdstk.rectangle((left - 1, low), (right + 1, high))
    merged = gdstk.boolean(shapes(cell, metal), band, "and")
    label = next(label for label in cell.labels if label.text == name)
    found = [polygon for polygon in merged if polygon.contain(label.origin)]
    assert len(found) == 1
    return found[0].bounding_box()


# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------

def make_mirror(**changes):
    arguments = dict(name="dut", kind="nmos", width=2.0, length=0.13, unit_fingers=2,
                     reference_units=2, output_units=[8], reference_ma=0.15)
    arguments.update(changes)
    return mirror.generate(**arguments)


@pytest.mark.parametrize("reference, outputs", [(2, [8]), (1, [1]), (2, [2, 4]), (3, [1])])
def test_mirror_ratio_in_netlist(reference, outputs):
    _, text = make_mirror(reference_units=reference, output_units=outputs)
    found = devices(text, "dut")
    base = found["XREF"].parameters
    for index, count in enumerate(outputs, 1):
        out = found[f"XOUT{index}"].parameters
        assert out["w"] / base["w"] == pytest.approx(count / reference)
        assert out["ng"] / base["ng"] == pytest.approx(count / reference)
        assert found[f"XOUT{index}"].nodes[1] == "REF"
    assert found["XREF"].nodes[:2] == ["REF", "REF"]


def test_mirror_dummies_tied_to_bulk():
    _, text = make_mirror()
    found = devices(text, "dut")
    dummies = [device for name, device in found.items() if name.startswith("XDUMMY")]
    assert len(dummies) == 2
    for device in dummies:
        drain, gate, source, bulk = device.nodes
        assert (gate, source, bulk) == ("B", "B", "B")
        assert drain == "S"


def test_mirror_pattern_keeps_reference_central():
    assert mirror.pattern(1, [4]) == ["OUT1", "OUT1", "REF", "OUT1", "OUT1"]
    assert mirror.pattern(2, [1, 2]) == ["OUT2", "OUT1", "REF", "REF", "OUT2"]


def test_mirror_current_past_contact_limit():
    # a 0.3 um finger holds one contact, 0.3 mA; a unit's drain column takes
    # both of its fingers, so the whole reference current
    make_mirror(width=0.3, reference_units=1, output_units=[1], reference_ma=0.3)
    with pytest.raises(RuleError, match="JMAXCNT"):
        make_mirror(width=0.3, reference_units=1, output_units=[1], reference_ma=0.301)


@pytest.mark.parametrize("width, run, rule", [
    (0.815, 0.8, "Mn.b"),        # 0.205 um left against 0.21 on a short run
    (0.785, 5.0, "Mn.e"),        # 0.235 um left against 0.24 beside a wide line
])
def test_riser_space_just_past_the_limit(width, run, rule):
    pitch = 0.51                 # 0.13 um gate, the row's closest pitch
    row.check_riser_space(pitch, width - 0.005, run)
    with pytest.raises(RuleError, match=rule):
        row.check_riser_space(pitch, width, run)


@pytest.mark.parametrize("changes, error", [
    ({"kind": "nfet"}, ValueError),
    ({"unit_fingers": 3}, ValueError),
    ({"unit_fingers": 2.0}, TypeError),
    ({"reference_units": 0}, ValueError),
    ({"output_units": []}, TypeError),
    ({"output_units": [1.5]}, TypeError),
    ({"reference_ma": "150u"}, TypeError),
    ({"width": 0.295}, RuleError),
    ({"length": 0.125}, RuleError),
])
def test_mirror_garbled_argument(changes, error):
    with pytest.raises(error):
        make_mirror(**changes)


def test_mirror_missing_argument():
    with pytest.raises(TypeError):
        mirror.generate("dut", "nmos", 2.0, 0.13, 2, 2, [8])


@pytest.mark.parametrize("outputs", [[1], [8], [2, 4]])
def test_mirror_source_bus_ends_at_the_outer_source_strips(outputs):
    cell, _ = make_mirror(reference_units=1, output_units=outputs)
    (left, low), (right, high) = bus_extent(cell, "Metal1", "S")

    # source strips reach down through the bus, one each side of every unit
    boxes = [polygon.bounding_box() for polygon in shapes(cell, "Metal1")]
    strips = [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1) in boxes
              if x1 - x0 == pytest.approx(row.STRIP) and y0 <= low + 1e-9
              and y1 >= high - 1e-9]
    assert len(strips) == 2 + sum(outputs)
    assert left == pytest.approx(min(box[0][0] for box in strips))
    assert right == pytest.approx(max(box[1][0] for box in strips))


# ---------------------------------------------------------------------------
# Common-centroid pair
# ---------------------------------------------------------------------------

def test_pair_netlist():
    _, text = centroid_pair.generate("dut", "nmos", 2.0, 0.5, 2, 2, 0.1)
    found = devices(text, "dut")
    assert found["XDA"].nodes == ["DA", "GA", "S", "B"]
    assert found["XDB"].nodes == ["DB", "GB", "S", "B"]
    assert found["XDA"].parameters["ng"] == found["XDB"].parameters["ng"] == 8


@pytest.mark.parametrize("changes, error", [
    ({"repeats": 0}, ValueError),
    ({"repeats": "two"}, TypeError),
    ({"current_ma": None}, TypeError),
    ({"kind": "nokit"}, ValueError),
])
def test_pair_garbled_argument(changes, error):
    arguments = dict(name="dut", kind="nmos", width=2.0, length=0.5, unit_fingers=2,
                     repeats=1, current_ma=0.1)
    arguments.update(changes)
    with pytest.raises(error):
        centroid_pair.generate(**arguments)


# ---------------------------------------------------------------------------
# Cascode
# ---------------------------------------------------------------------------

def test_cascode_netlist_has_a_middle_node_a_finger():
    _, text = cascode.generate("dut", 2.0, 0.13, 4, 0.2)
    found = devices(text, "dut")
    assert len(found) == 8
    for index in range(1, 5):
        lower, upper = found[f"XL{index}"], found[f"XU{index}"]
        assert lower.nodes == [f"M{index}", "G1", "S", "B"]
        assert upper.nodes == ["D", "G2", f"M{index}", "B"]
    assert " m=" not in text


def test_cascode_largest_size_covers_the_driver():
    sizes = [entry for entry in build.load() if entry["generator"] == "cascode"]
    largest = max(sizes, key=lambda entry: entry["fingers"] * entry["width"])
    assert largest["fingers"] >= 240 and largest["width"] >= 2.0


def test_cascode_middle_diffusion_limit():
    cascode.generate("dut", 1.0, 0.13, 2, 0.1, middle_width=0.18)
    with pytest.raises(RuleError, match="Gat.b"):
        cascode.generate("dut", 1.0, 0.13, 2, 0.1, middle_width=0.175)


def test_cascode_current_past_contact_limit():
    cascode.generate("dut", 0.3, 0.13, 2, 0.3)
    with pytest.raises(RuleError, match="JMAXCNT"):
        cascode.generate("dut", 0.3, 0.13, 2, 0.301)


@pytest.mark.parametrize("fingers", [1, 2, 4, 16])
def test_cascode_drain_bus_ends_at_the_outer_drain_risers(fingers):
    cell, _ = cascode.generate("dut", 2.0, 0.13, fingers, 0.2)
    (left, _), (right, _) = bus_extent(cell, "Metal2", "D")

    # drain risers hold the Via1 cuts of the odd columns
    centres = [((x0 + x1) / 2, (y0 + y1) / 2)
               for (x0, y0), (x1, y1) in (via.bounding_box() for via in shapes(cell, "Via1"))]
    columns = sorted({round(x, 4) for x, _ in centres})
    drains = [centre for centre in centres if round(centre[0], 4) in columns[1::2]]
    risers = [polygon.bounding_box() for polygon in shapes(cell, "Metal2")
              if any(polygon.contain(centre) for centre in drains)]
    assert len(risers) == len(columns[1::2]) == (fingers + 1) // 2
    assert left == pytest.approx(min(box[0][0] for box in risers))
    assert right == pytest.approx(max(box[1][0] for box in risers))


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_cascode_draws_no_shape_without_area(fingers):
    # one or two fingers have one drain column, whose bus is as wide as its riser
    cell, _ = cascode.generate("dut", 2.0, 0.13, fingers, 0.2)
    assert min(polygon.area() for polygon in cell.polygons) > 0


@pytest.mark.parametrize("arguments, error", [
    (("dut", "2u", 0.13, 4, 0.2), TypeError),
    (("dut", 2.0, 0.13, 0, 0.2), ValueError),
    (("dut", 2.0, 0.13, 4, -0.2), ValueError),
    (("dut", 0.25, 0.13, 4, 0.2), RuleError),
    (("dut", 2.0, 0.13, 4), TypeError),
])
def test_cascode_garbled_or_missing_argument(arguments, error):
    with pytest.raises(error):
        cascode.generate(*arguments)


def make_cascode(**changes):
    arguments = dict(name="dut", width=2.0, length=0.13, fingers=8, current_ma=0.4,
                     rows=2)
    arguments.update(changes)
    return cascode.generate(**arguments)


def read_back(cell, folder):
    """Merged regions of the drawn layers and the Metal1 port points, from GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    layout = geometry.load(path)
    top = geometry.find_cell(layout, cell.name)
    layers = {name: geometry.region(layout, top, name).merged()
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2",
                           "Metal3")}
    return layers, dict(geometry.labels(layout, top, "Metal1"))


def gate_combs(layers):
    """The rows' diffusion and their lower (G1) and upper (G2) gate combs."""
    poly = layers["GatPoly"]
    activ = layers["Activ"].interacting(poly)
    lower, upper = db.Region(), db.Region()
    for diffusion in activ.each():
        low, high = sorted(poly.interacting(db.Region(diffusion)).each(),
                           key=lambda comb: comb.bbox().bottom)
        lower.insert(low)
        upper.insert(high)
    return activ, lower, upper


def middle_diffusions(layers):
    """Diffusion between a G1 gate and a G2 gate, the middle nodes."""
    activ, lower, upper = gate_combs(layers)
    return (activ - layers["GatPoly"]).interacting(lower).interacting(upper)


@pytest.mark.parametrize("changes, error, match", [
    ({"fingers": 10, "rows": 3}, ValueError, "evenly"),
    ({"rows": 0}, ValueError, "at least 1"),
    ({"fingers": 4, "rows": 5}, ValueError, "more than"),
    ({"middle": "shared"}, ValueError, "middle must"),
    ({"rows": 2.0}, TypeError, "whole number"),
    ({"rows": "2"}, TypeError, "whole number"),
    ({"middle": "strapped", "middle_width": 0.38}, ValueError, "middle_width"),
])
def test_cascode_refuses_rows_or_middle(changes, error, match):
    with pytest.raises(error, match=match):
        make_cascode(**changes)


@pytest.mark.parametrize("changes", [
    {"fingers": 9, "rows": 3},                          # even split
    {"fingers": 4, "rows": 4},                          # a finger pair a row
    {"fingers": 4, "rows": 4, "middle": "strapped"},
    {"rows": 1, "middle": "strapped"},                  # one row
])
def test_cascode_rows_at_the_limit(changes):
    cell, _ = make_cascode(**changes)

    # gates plus two bars a row
    fingers, rows = changes.get("fingers", 8), changes["rows"]
    assert len(shapes(cell, "GatPoly")) == 2 * fingers + 2 * rows


@pytest.mark.parametrize("width, fingers, rows, current_ma", [
    (1.0, 8, 2, 0.4),
    (2.0, 48, 3, 2.0),
    (2.0, 4, 1, 0.2),
])
def test_cascode_strapped_middles_join_on_metal3(tmp_path, width, fingers, rows,
                                                 current_ma):
    cell, _ = make_cascode(width=width, fingers=fingers, rows=rows,
                           current_ma=current_ma, middle="strapped")
    layers, _ = read_back(cell, tmp_path)
    middles = middle_diffusions(layers)

    # one contact a finger pair
    assert middles.count() == fingers
    for middle in middles.each():
        assert layers["Cont"].inside(db.Region(middle)).count() == 1

    # stacked up to one Metal3
    metal3 = layers["Metal3"]
    assert metal3.count() == 1
    for contact in layers["Cont"].inside(middles).each():
        cuts = db.Region(contact)
        for metal, via in (("Metal1", "Via1"), ("Metal2", "Via2")):
            cover = layers[metal].covering(cuts)
            cuts = layers[via].inside(cover)
            assert cover.count() == 1 and not cuts.is_empty()
        assert cuts.inside(metal3).count() == cuts.count()


def test_cascode_private_middles_have_no_contact(tmp_path):
    cell, _ = make_cascode(fingers=16, rows=2)
    layers, _ = read_back(cell, tmp_path)
    middles = middle_diffusions(layers)
    assert middles.count() == 16
    assert layers["Cont"].inside(middles).is_empty()


@pytest.mark.parametrize("width, fingers, rows, middle, current_ma", [
    (1.0, 8, 2, "strapped", 0.4),
    (2.0, 48, 3, "strapped", 2.0),
    (2.0, 16, 1, "private", 1.0),
    (2.0, 16, 4, "private", 1.0),
])
def test_cascode_gate_ports_reach_every_finger(tmp_path, width, fingers, rows, middle,
                                               current_ma):
    cell, _ = make_cascode(width=width, fingers=fingers, rows=rows, middle=middle,
                           current_ma=current_ma)
    layers, ports = read_back(cell, tmp_path)
    activ, lower, upper = gate_combs(layers)
    gate_contacts = layers["Cont"].inside(layers["GatPoly"]).not_interacting(activ)
    assert gate_contacts.count() == 2 * fingers

    # each port holds its gates
    for name, comb in (("G1", lower), ("G2", upper)):
        net = db.Region([polygon for polygon in layers["Metal1"].each()
                         if polygon.inside(ports[name])])
        held = gate_contacts.inside(net)
        assert held.count() == fingers
        assert held.inside(comb).count() == fingers


@pytest.mark.parametrize("rows", [1, 4])
def test_cascode_private_netlist_has_a_device_a_gate(rows):
    _, text = cascode.generate("dut", 2.0, 0.13, 16, 1.0, rows=rows)
    found = devices(text, "dut")
    assert len(found) == 32
    for index in range(1, 17):
        assert found[f"XL{index}"].nodes == [f"M{index}", "G1", "S", "B"]
        assert found[f"XU{index}"].nodes == ["D", "G2", f"M{index}", "B"]


@pytest.mark.parametrize("rows", [1, 4])
def test_cascode_strapped_netlist_has_two_devices(rows):
    _, text = cascode.generate("dut", 2.0, 0.13, 16, 1.0, rows=rows, middle="strapped")
    found = devices(text, "dut")
    assert set(found) == {"XL1", "XU1"}
    assert found["XL1"].nodes == ["M", "G1", "S", "B"]
    assert found["XU1"].nodes == ["D", "G2", "M", "B"]
    for device in found.values():
        assert device.parameters["w"] == pytest.approx(16 * 2.0e-6)
        assert device.parameters["ng"] == 16


# ---------------------------------------------------------------------------
# Tie reach of a ring
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("activ, reach", [
    ((1, 0.5, 2, 9.5), 2.0),     # x reach 2 below y reach 5
    ((0.5, 1, 9.5, 2), 2.0),     # y reach 2 below x reach 5
    ((8, 0.5, 9, 9.5), 2.0),     # near the right side instead of the left
    ((0.5, 8, 9.5, 9), 2.0),     # near the top instead of the bottom
])
def test_tie_reach_in_both_orders(activ, reach):
    assert guard_ring.tie_reach(activ, (0, 0, 10, 10)) == pytest.approx(reach)


def test_tie_reach_wide_cell():
    # a 44 um square leaves its centre 22 um from every side
    assert guard_ring.tie_reach((0, 0, 44, 44), (0, 0, 44, 44)) == pytest.approx(22)
    guard_ring.check_reach((0, 0, 40, 40), (0, 0, 40, 40), "ptap")
    with pytest.raises(RuleError, match="LU.b"):
        guard_ring.check_reach((0, 0, 40.02, 40.02), (0, 0, 40.02, 40.02), "ptap")
    with pytest.raises(RuleError, match="LU.a"):
        guard_ring.check_reach((0, 0, 40.02, 40.02), (0, 0, 40.02, 40.02), "ntap")


def test_tie_reach_outside_ring():
    with pytest.raises(ValueError):
        guard_ring.tie_reach((0, 0, 11, 2), (0, 0, 10, 3))
