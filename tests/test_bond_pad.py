# ---------------------------------------------------------------------------
# test_bond_pad.py  TopMetal2 bond pad generator
# ---------------------------------------------------------------------------

import gdstk
import pytest

from mbark.primitives import bond_pad
from mbark.tech import LAYER, RULE, RuleError


def read_back(cell, folder):
    """The cell written to GDS by gdstk and read back."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path)
    return gdstk.read_gds(path).cells[0]


def only_shape(cell, layer):
    """The one rectangle drawn on a layer."""
    found = [polygon for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == LAYER[layer]]
    assert len(found) == 1
    (x0, y0), (x1, y1) = found[0].bounding_box()
    assert found[0].area() == pytest.approx((x1 - x0) * (y1 - y0))
    return found[0]


@pytest.mark.parametrize("size", [34.2, 60.0, 80.0, 154.2])
def test_pad_opening_enclosed_by_pas_c(tmp_path, size):
    cell = read_back(bond_pad.generate("pad", size)[0], tmp_path)
    metal = only_shape(cell, "TopMetal2").bounding_box()
    (metal_left, metal_low), (metal_right, metal_high) = metal
    (left, low), (right, high) = only_shape(cell, "Passiv").bounding_box()
    assert metal_right - metal_left == pytest.approx(size)
    assert metal_high - metal_low == pytest.approx(size)

    # Pas.c on every side
    for enclosure in (left - metal_left, low - metal_low, metal_right - right,
                      metal_high - high):
        assert enclosure == pytest.approx(RULE["Pas.c"], abs=1e-9)


def test_pad_marker_inside_metal(tmp_path):
    cell = read_back(bond_pad.generate("pad", 60.0)[0], tmp_path)
    marker = only_shape(cell, "dfpad")
    metal = only_shape(cell, "TopMetal2")
    assert not gdstk.boolean(marker, metal, "not")


def test_pad_label_on_topmetal2(tmp_path):
    cell = read_back(bond_pad.generate("pad", 60.0)[0], tmp_path)
    labels = [label for label in cell.labels if label.text == "PAD"]
    assert {(label.layer, label.texttype) for label in labels} == {
        LAYER["TopMetal2.pin"], LAYER["TopMetal2.text"]}

    # pin and label on the metal
    pin = only_shape(cell, "TopMetal2.pin")
    assert not gdstk.boolean(pin, only_shape(cell, "TopMetal2"), "not")
    assert all(pin.contain(label.origin) for label in labels)


@pytest.mark.parametrize("size, rule, past", [(34.2, "Pad.aR", 34.195),
                                               (154.2, "Pad.a1", 154.205)])
def test_pad_opening_at_and_past_its_limits(tmp_path, size, rule, past):
    cell = read_back(bond_pad.generate("pad", size)[0], tmp_path)
    (left, _), (right, _) = only_shape(cell, "Passiv").bounding_box()
    assert right - left == pytest.approx(RULE[rule], abs=1e-9)
    with pytest.raises(RuleError, match=rule):
        bond_pad.generate("pad", past)


def test_pad_off_grid():
    bond_pad.generate("pad", 80.005)
    with pytest.raises(RuleError, match="grid"):
        bond_pad.generate("pad", 80.0025)


@pytest.mark.parametrize("size, error, match", [
    ("80u", TypeError, "number"),
    (True, TypeError, "number"),
    (None, TypeError, "number"),
    (float("nan"), ValueError, "finite"),
    (float("inf"), ValueError, "finite"),
])
def test_pad_garbled_size(size, error, match):
    with pytest.raises(error, match=match):
        bond_pad.generate("pad", size)


def test_pad_missing_size():
    with pytest.raises(TypeError):
        bond_pad.generate("pad")
