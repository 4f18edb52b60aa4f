# ---------------------------------------------------------------------------
# test_mos.py  MOS generator limits, netlist and port labels
# ---------------------------------------------------------------------------

import re

import gdstk
import pytest

from mbark import build
from mbark.primitives import mos
from mbark.tech import LAYER, RULE, RuleError


def make(**changes):
    arguments = dict(name="dut", kind="nmos", width=1.0, length=0.13, fingers=2,
                     current_ma=0.1)
    arguments.update(changes)
    return mos.generate(**arguments)


# ---------------------------------------------------------------------------
# Limits, each at the limit and just past it
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind, rule", [("nmos", "LU.b"), ("pmos", "LU.a")])
def test_finger_width_tie_reach(kind, rule):
    make(kind=kind, width=19.48)
    with pytest.raises(RuleError, match=rule):
        make(kind=kind, width=19.485)


def test_finger_width_holds_a_contact():
    make(width=0.30)
    with pytest.raises(RuleError, match="Cnt.a"):
        make(width=0.295)


def test_gate_length_minimum():
    make(length=0.13)
    with pytest.raises(RuleError, match="Gat.a"):
        make(length=0.125)


def test_off_grid_width():
    with pytest.raises(RuleError, match="grid"):
        make(width=1.001)


def test_current_past_contacts():
    make(width=0.30, current_ma=0.30)
    with pytest.raises(RuleError, match="JMAXCNT"):
        make(width=0.30, current_ma=0.301)


def test_current_past_contact_count_given():
    make(current_ma=0.30, contacts=1)
    with pytest.raises(RuleError, match="JMAXCNT"):
        make(current_ma=0.301, contacts=1)


def test_current_past_strip_metal():
    make(current_ma=0.36)
    with pytest.raises(RuleError, match="IMAXM1"):
        make(current_ma=0.361)


def test_source_bus_given_too_narrow():
    make(fingers=8, current_ma=0.5, source_bus=0.5)
    with pytest.raises(RuleError, match="source bus.*JMAXM1"):
        make(fingers=8, current_ma=0.501, source_bus=0.5)


def test_narrow_source_bus():
    make(fingers=8, current_ma=0.36, source_bus=0.3)
    with pytest.raises(RuleError, match="source bus.*IMAXM1"):
        make(fingers=8, current_ma=0.361, source_bus=0.3)


def test_drain_bus_given_too_narrow():
    make(fingers=200, current_ma=0.8, drain_bus=0.4)
    with pytest.raises(RuleError, match="drain bus.*JMAXM2"):
        make(fingers=200, current_ma=0.801, drain_bus=0.4)


def test_bus_below_minimum_width():
    with pytest.raises(RuleError, match="M1.a"):
        make(source_bus=0.15)


# ---------------------------------------------------------------------------
# Garbled and missing arguments
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("changes, error", [
    ({"kind": "nfet"}, ValueError),
    ({"width": "2u"}, TypeError),
    ({"width": float("nan")}, ValueError),
    ({"fingers": 2.5}, TypeError),
    ({"fingers": 0}, ValueError),
    ({"current_ma": -1.0}, ValueError),
    ({"contacts": "many"}, TypeError),
    ({"width": True}, TypeError),
    ({"current_ma": False}, TypeError),
])
def test_garbled_argument(changes, error):
    with pytest.raises(error):
        make(**changes)


def test_missing_argument():
    with pytest.raises(TypeError):
        mos.generate("dut", "nmos", 1.0, 0.13, 2)


def test_library_entry_without_a_field(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[[cell]]\nname = "dut"\ngenerator = "mos"\nkind = "nmos"\n')
    entry = build.load(path)[0]
    with pytest.raises(TypeError):
        build.build_cell(entry, tmp_path)


# ---------------------------------------------------------------------------
# Tie
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_tie_is_one_contact_row(kind):
    # a taller tie passes DRC but adds its excess to every device's height
    cell, _ = make(kind=kind)
    ties = [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == LAYER["Activ"]
            and polygon.bounding_box()[1][1] < 0]
    assert len(ties) == 1
    (_, low), (_, high) = ties[0]
    assert high - low == pytest.approx(RULE["Cnt.a"] + 2 * RULE["Cnt.c"])
    rows = {round(polygon.bounding_box()[0][1], 4) for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == LAYER["Cont"]
            and low <= polygon.bounding_box()[0][1] < high}
    assert rows == {round(low + RULE["Cnt.c"], 4)}


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_netlist_width_is_fingers_times_finger_width():
    # 16 fingers of 2 um make 32 um
    _, text = make(width=2.0, fingers=16, current_ma=1.0)
    assert re.search(r"\bw=32u\b", text)
    assert re.search(r"\bl=0\.13u\b", text)
    assert re.search(r"\bng=16\b", text)
    assert " m=" not in text


def test_netlist_models():
    assert "sg13_lv_nmos" in make(kind="nmos")[1]
    assert "sg13_lv_pmos" in make(kind="pmos")[1]


# ---------------------------------------------------------------------------
# Port labels, on every cell of the library
# ---------------------------------------------------------------------------

METALS = {metal: (LAYER[f"{metal}.pin"], LAYER[f"{metal}.text"])
          for metal in ("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1", "TopMetal2")}


def labels_on_metal(cell):
    """Port names whose label lies inside drawn metal of its own layer."""
    found = set()
    for label in cell.labels:
        for metal, layers in METALS.items():
            if (label.layer, label.texttype) not in layers:
                continue
            number, datatype = LAYER[metal]
            shapes = [polygon for polygon in cell.polygons
                      if polygon.layer == number and polygon.datatype == datatype]
            if any(polygon.contain(label.origin) for polygon in shapes):
                found.add(label.text)
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    entries = build.load()
    for entry in entries:
        build.build_cell(entry, out)
    return out, entries


def subcircuit_ports(out, name):
    text = (out / "spice" / f"{name}.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def test_every_port_labelled_on_metal(built):
    out, entries = built
    for entry in entries:
        library = gdstk.read_gds(str(out / "gds" / f"{entry['name']}.gds"))
        cell = library.top_level()[0]
        assert cell.name == entry["name"]
        assert labels_on_metal(cell) == set(subcircuit_ports(out, entry["name"])), \
            entry["name"]


def test_label_check_sees_a_missing_label():
    cell, _ = make()
    cell.remove(*[label for label in cell.labels if label.text == "G"])
    assert labels_on_metal(cell) == {"D", "S", "B"}


def test_mos_subcircuit_ports(built):
    out, entries = built
    for entry in entries:
        if entry["generator"] in ("mos", "kit_reference"):
            assert subcircuit_ports(out, entry["name"]) == ["D", "G", "S", "B"]


def test_library_and_signoff_list_agree():
    import tomllib
    with open(build.ROOT / "signoff" / "primitives.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    assert sorted(listed) == sorted(entry["name"] for entry in build.load())
