# ---------------------------------------------------------------------------
# test_geometry.py  ring closure and bypass presence from the GDS
# ---------------------------------------------------------------------------

import sys

import pytest

from mbark.checks import geometry

sys.path.insert(0, str(__import__("pathlib").Path(__file__).parent / "cases"))
import geometry_cases as cases  # noqa: E402


def test_closed_ring_passes(tmp_path):
    path = cases.write(tmp_path / "ring.gds", cases.ring())
    assert geometry.ring_closed(path, "ring")[0] == 1


def test_ring_cut_by_one_spacing_step_fails(tmp_path):
    path = cases.write(tmp_path / "ring.gds", cases.ring_with_gap())
    value, reason = geometry.ring_closed(path, "ring")
    assert value == 0
    assert "Activ" in reason


def test_gap_in_metal1_only_fails(tmp_path):
    path = cases.write(tmp_path / "ring.gds", cases.ring_with_gap(("Metal1", "Cont")))
    value, reason = geometry.ring_closed(path, "ring")
    assert value == 0
    assert "Metal1" in reason


def test_gap_in_psd_only_fails(tmp_path):
    path = cases.write(tmp_path / "ring.gds", cases.ring_with_gap(("pSD",), gap=0.31))
    assert geometry.ring_closed(path, "ring")[0] == 0


def test_missing_layer_raises(tmp_path):
    path = cases.write(tmp_path / "ring.gds", cases.ring_without("pSD"))
    with pytest.raises(geometry.GeometryError, match="pSD"):
        geometry.ring_closed(path, "ring")
    assert geometry.main(["--gds", str(path), "--top", "ring", "--ring", "ring"]) == 1


@pytest.mark.parametrize("inside, expected", [(True, 1), (False, 0)])
def test_enclosed_cell(tmp_path, inside, expected):
    top, ring_cell, device = cases.enclosing_top(inside)
    path = cases.write(tmp_path / "top.gds", top, ring_cell, device)
    assert geometry.ring_closed(path, "top", "ring", ["device"])[0] == expected


def test_missing_and_garbled_gds(tmp_path):
    assert geometry.main(["--gds", str(tmp_path / "absent.gds"), "--top", "ring",
                          "--ring", "ring"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    assert geometry.main(["--gds", str(garbled), "--top", "ring", "--ring", "ring"]) == 1
    path = cases.write(tmp_path / "ring.gds", cases.ring())
    assert geometry.main(["--gds", str(path), "--top", "other", "--ring", "other"]) == 1


# ---------------------------------------------------------------------------
# Bypass arrays
# ---------------------------------------------------------------------------

def write_array(tmp_path, missing):
    cell, spice = cases.array(missing)
    gds = cases.write(tmp_path / "array.gds", cell)
    schematic = tmp_path / "array.spice"
    schematic.write_text(spice)
    return gds, schematic


def test_full_array_present(tmp_path):
    gds, schematic = write_array(tmp_path, 0)
    assert geometry.bypass_present(gds, "array", schematic)[0] == 1


def test_array_with_a_unit_missing_fails(tmp_path):
    gds, schematic = write_array(tmp_path, 1)
    value, reason = geometry.bypass_present(gds, "array", schematic)
    assert value == 0
    assert "3 MIM units" in reason


@pytest.mark.parametrize("count, expected", [(2, 1), (1, 0), (3, 0)])
def test_arrays_placed_in_a_tile(tmp_path, count, expected):
    top, cell, schematic = cases.placed_arrays(count)
    gds = cases.write(tmp_path / "tile.gds", top, cell)
    path = tmp_path / "tile.spice"
    path.write_text(schematic)
    assert geometry.bypass_present(gds, "tile", path)[0] == expected


def test_schematic_without_arrays_raises(tmp_path):
    gds, _ = write_array(tmp_path, 0)
    schematic = tmp_path / "none.spice"
    schematic.write_text(".subckt array A B\nR1 A B 1k\n.ends array\n")
    with pytest.raises(geometry.GeometryError):
        geometry.bypass_present(gds, "array", schematic)


def test_ring_netlist_stand_in(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt ring B\nCw0 B B 1f\n.ends ring\n")
    assert geometry.ring_netlist_ok(good, "ring") is None
    split = tmp_path / "split.spice"
    split.write_text(".subckt ring B\nCw0 B net_1 1f\n.ends ring\n")
    assert "net_1" in geometry.ring_netlist_ok(split, "ring")
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt ring B C\n.ends ring\n")
    assert "ports" in geometry.ring_netlist_ok(ports, "ring")


# ---------------------------------------------------------------------------
# Extracted MIM units of a tile
# ---------------------------------------------------------------------------

def flat_tile(units, size="20u"):
    lines = [f"X{index} VB VSS cap_cmim l={size} w={size}" for index in range(units)]
    return ".subckt tile VB VSS\n" + "\n".join(lines) + "\n.ends tile\n"


@pytest.mark.parametrize("units, size, ok", [(8, "20u", True), (7, "20u", False),
                                             (9, "20u", False), (8, "19u", False)])
def test_extracted_units(tmp_path, units, size, ok):
    # the schematic places the four-unit array twice: eight 20 um units
    _, _, schematic = cases.placed_arrays(2)
    spice_path = tmp_path / "tile.spice"
    spice_path.write_text(schematic)
    flat = tmp_path / "flat.spice"
    flat.write_text(flat_tile(units, size))
    problem = geometry.extracted_units_ok(spice_path, flat, "tile")
    assert (problem is None) == ok


def test_extracted_units_missing_and_garbled(tmp_path):
    _, _, schematic = cases.placed_arrays(2)
    spice_path = tmp_path / "tile.spice"
    spice_path.write_text(schematic)
    with pytest.raises(OSError):
        geometry.extracted_units_ok(spice_path, tmp_path / "none.spice", "tile")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt tile VB VSS\nR1 VB VSS 1k\n.ends tile\n")
    with pytest.raises(geometry.GeometryError):
        geometry.extracted_units_ok(spice_path, empty, "tile")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X1 VB VSS cap_cmim l=20u w=20u\n")
    with pytest.raises(ValueError):
        geometry.extracted_units_ok(spice_path, garbled, "tile")
