# ---------------------------------------------------------------------------
# test_floorplan.py  floorplan refusals, port paths and the estimate netlist
# ---------------------------------------------------------------------------

import copy
import math
import pathlib
import subprocess
import sys
import tomllib

import gdstk
import numpy as np
import pytest

from mbark import ngspice
from mbark.driver import benches, netlist, package, parasitics
from mbark.primitives import cmim_array
from mbark.tech import LAYER

REAL = netlist.load()

# start sizes, for hand values
START = pathlib.Path(__file__).parent / "cases" / "package" / "start_sizes.toml"
with open(START, "rb") as handle:
    WRITTEN = tomllib.load(handle)


@pytest.fixture(scope="module")
def rules():
    return parasitics.coefficients(parasitics.default_rules())


def path(data, name):
    """The [[floorplan.path]] entry of that name."""
    return next(entry for entry in data["floorplan"]["path"] if entry["name"] == name)


def fields(text, subckt):
    """Element lines of one subcircuit of a text, split, by element name."""
    body = text[text.index(f".subckt {subckt} "):]
    body = body[:body.index(f".ends {subckt}")]
    return {line.split()[0]: line.split() for line in body.splitlines()
            if line and not line.startswith(("*", "."))}


# ---------------------------------------------------------------------------
# The committed floorplan
# ---------------------------------------------------------------------------

def test_committed_floorplan():
    plan = parasitics.floorplan(REAL)
    assert plan.cc_shares == 4
    assert [pad[:2] for pad in plan.pads] == [("RFIN", "RFIN"), ("RFLOAD", "RFLOAD")]

    # every instance placed once, the gate stopper too
    expected = [block.instance for block in netlist.blocks(REAL) if block.instance != "XCC"]
    assert "XRG" in expected
    expected += ["XCC1", "XCC2", "XCC3", "XCC4"]
    assert sorted(block[0] for block in plan.blocks) == sorted(expected)

    # port paths by net
    ports = plan.kind("port")
    assert [segment.net for segment in ports] == ["SRC"] * 5 + ["RFOUT"] * 2 + ["VSS"] * 12
    assert [segment.end for segment in ports[-12:]] == [f"VSS{index}"
                                                         for index in range(1, 13)]
    inside = plan.kind("inside")
    assert [(segment.name, segment.block, segment.port) for segment in inside] == [
        ("rfin_line", "XCIN", "MINUS"), ("rfin_rt", "XRT", "PLUS"),
        ("rt_return", "XRT", "MINUS"), ("gate_bus", "XRG", "MINUS"),
        ("stack_body", "XM12", "B"), ("cout_feed", "XCOUT", "MINUS"),
        ("rfload_line", "XCOUT", "PLUS"), ("snubber_feed", "XRSN", "PLUS"),
        ("snubber_return", "XCSN", "MINUS"), ("cc_share1", "XCC1", "PLUS"),
        ("cc_share2", "XCC2", "PLUS"), ("cc_share3", "XCC3", "PLUS"),
        ("cc_share4", "XCC4", "PLUS")]
    assert [segment.after for segment in inside if segment.after] == ["rfin_line"]
    assert len(plan.segments) == len(ports) + len(inside)


# ---------------------------------------------------------------------------
# Refusals, one change to the committed sizes each
# ---------------------------------------------------------------------------

def set_path(name, /, **changes):
    def change(data):
        path(data, name).update(changes)
    return change


def drop_metal(data):
    del path(data, "src_drop")["metal"]


def move_drop_to_end(data):
    data["floorplan"]["path"].append(data["floorplan"]["path"].pop(0))


def place_twice(data):
    data["floorplan"]["block"].append({"instance": "XM12", "x": 0.0, "y": 0.0})


def place_no_startup(data):
    data["floorplan"]["block"] = [block for block in data["floorplan"]["block"]
                                  if block["instance"] != "XSU"]


def three_shares(data):
    data["floorplan"]["cc_shares"] = 3


def bonded_rfin(data):
    data["floorplan"]["pad"][0]["pad"] = "SRC1"


def move_rt_before_line(data):
    paths = data["floorplan"]["path"]
    moved = paths.pop(paths.index(path(data, "rfin_rt")))
    paths.insert(paths.index(path(data, "rfin_line")), moved)


REFUSALS = [
    ("zero length", set_path("src_drop", length=0.0), r"length = 0.0 um must be above 0"),
    ("negative length", set_path("vss_1", length=-10.0),
     r"length = -10.0 um must be above 0"),
    ("no metal", drop_metal, r"metal None is not one of"),
    ("unknown metal", set_path("gate_bus", metal="Metal9"),
     r"metal 'Metal9' is not one of"),
    ("unknown kind", set_path("src_drop", kind="wire"),
     r"kind = 'wire' is not 'port' or 'inside'"),
    ("port path on VCG", set_path("src_drop", net="VCG"),
     r"a port path is on SRC, VSS, RFOUT, not VCG"),
    ("start at no node", set_path("src_bar1", start="src_west"),
     r"src_bar1 starts at src_west, which is neither SRC nor an earlier path's end"),
    ("start before its node", move_drop_to_end,
     r"src_bar2 starts at src_mid, which is neither"),
    ("two ends at one node", set_path("src_bar3", end="SRC2"),
     r"src_bar3 ends at SRC2, which is already a node"),
    ("end on another net's pad", set_path("src_bar1", end="VSS1"),
     r"pad VSS1 is on VSS, not SRC"),
    ("no such block", set_path("gate_bus", block="XCIN2"), r"\(gate_bus\): no block XCIN2"),
    ("unsplit CC", set_path("cc_share1", block="XCC"), r"\(cc_share1\): no block XCC"),
    ("two paths on one port", set_path("cc_share2", block="XCC1"),
     r"XCC1 PLUS has two paths"),
    ("block placed twice", place_twice, r"placed twice or not at all: repeated"),
    ("block not placed", place_no_startup, r"placed twice or not at all: XSU"),
    ("shares of 4 units", three_shares, r"4 CC units do not split into 3 shares"),
    ("unbonded pad bonded", bonded_rfin, r"pad SRC1 is bonded in \[package\]"),
    ("repeated name", set_path("vss_2", name="VSS_1"), r"a path name is repeated"),
    ("unknown path key", set_path("src_drop", layer="TopMetal2"), r"unknown keys layer"),

    # after
    ("after a later path", move_rt_before_line,
     r"path rfin_rt starts after rfin_line, which is not an earlier inside path on RFIN"),
    ("after an unknown path", set_path("rfin_rt", after="rfin_stub"),
     r"path rfin_rt starts after rfin_stub, which is not an earlier inside path on RFIN"),
    ("after a path on another net", set_path("rt_return", after="rfin_line"),
     r"path rt_return starts after rfin_line, which is not an earlier inside path on VSS"),
    ("after on a port path", set_path("src_bar2", after="src_drop"),
     r"\(src_bar2\): a port path names no block, port or after"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in REFUSALS],
                         ids=[case[0] for case in REFUSALS])
def test_floorplan_refusal(change, message):
    data = copy.deepcopy(REAL)
    change(data)
    with pytest.raises(ValueError, match=message):
        parasitics.floorplan(data)


def test_inside_net_off_the_port(rules):
    # XM12 G1 is on G1; the floorplan alone does not know the ports' nets
    data = copy.deepcopy(REAL)
    path(data, "gate_bus").update(net="RFIN", block="XM12", port="G1")
    parasitics.floorplan(data)
    with pytest.raises(ValueError, match=r"gate_bus: XM12 G1 is on G1, not RFIN"):
        parasitics.estimate_netlist(data, rules=rules)


def test_pad_end_in_another_case(rules):
    data = copy.deepcopy(REAL)
    path(data, "src_bar1")["end"] = "src1"
    text = package.include(package.check(data), paths=parasitics.port_paths(data, rules))
    elements = fields(text, "package")
    assert elements["LW_SRC1"][1].upper() == elements["RT_src_bar1"][2].upper()
    assert "C_SRC1" not in fields(text, "pads")


def test_two_ends_at_one_pad_in_two_cases():
    # src_bar4 onto src2
    data = copy.deepcopy(REAL)
    path(data, "src_bar4").update(start="src_mid", end="src2")
    with pytest.raises(ValueError, match="already a node"):
        parasitics.floorplan(data)


# ---------------------------------------------------------------------------
# Shared bus of four bonds in ngspice, ls_end = 0
# ---------------------------------------------------------------------------

def simulated_src(text, folder, frequency):
    """imag(V) / (2 pi f) at SRC of the package, the other ports grounded."""
    (folder / "package.spice").write_text(text)
    deck = "\n".join([
        "* SRC inductance of the package include",
        ".include package.spice",
        "XP src 0 0 0 package",
        "IS 0 src dc 0 ac 1",
        ".control",
        "set numdgt=9",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let ls = imag(v(src))/(2*pi*{frequency:g})",
        "print ls",
        ".endc",
        ".end",
        ""])
    figures, _ = ngspice.run(deck, ["ls"], folder=folder)
    return figures["ls"]


def test_shared_bus_by_hand(tmp_path):
    # no coupling, own paddle vias
    data = copy.deepcopy(WRITTEN)
    data["package"]["coupling"] = 0.0
    for index, bond in enumerate(data["package"]["bond"][:4], 1):
        bond["group"] = f"src_{index}"
    checked = package.check(data)
    paths = [("src_common", "SRC", "n_mid", 50e-12, 1e-9, 1e-21)]
    paths += [(f"src_branch{index}", "n_mid", f"pad_SRC{index}", 20e-12, 1e-9, 1e-21)
              for index in range(1, 5)]
    text = package.include(checked, paths=paths)

    # wire 1 nH/mm x (0.6 - 0.1) mm = 0.5 nH, paddle 0.02 nH
    assert {bond.mm for bond in checked.net("SRC")} == {0.6}
    wire = checked.henry_per_mm * (0.6 - checked.tolerance_mm)
    paddle = checked.paddle_henry[0]
    assert (wire, paddle) == pytest.approx((0.5e-9, 0.02e-9), rel=1e-12)

    # 50 pH + (20 + 500 + 20) pH / 4 = 185 pH
    hand = 50e-12 + (20e-12 + wire + paddle) / 4
    assert hand == pytest.approx(185e-12, rel=1e-12)
    assert simulated_src(text, tmp_path, 1e6) == pytest.approx(hand, rel=0.005)


def test_committed_source_tree():
    sizes = copy.deepcopy(REAL)
    text = package.include(package.check(sizes), paths=parasitics.port_paths(sizes))
    elements = fields(text, "package")

    # common drop written once, split at n_src_mid
    assert sum(line.split()[:1] == ["LT_src_drop"] for line in text.splitlines()) == 1
    assert elements["LT_src_drop"][1:3] == ["SRC", "t_src_drop"]
    assert elements["RT_src_drop"][2] == "n_src_mid"
    assert [name for name, line in elements.items()
            if name.startswith("LT_") and line[1] == "n_src_mid"] == ["LT_src_bar2",
                                                                     "LT_src_bar3"]

    # SRC wires from their pads
    for index in range(1, 5):
        assert elements[f"LW_SRC{index}"][1] == f"pad_SRC{index}"


def nodal_src_inductance(sizes, frequency):
    """LS at end 0 by nodal analysis of the SRC paths, wires, pads and paddle vias."""
    omega = 2 * math.pi * frequency
    checked = package.check(sizes)
    nets = {segment.name: segment.net
            for segment in parasitics.floorplan(sizes).kind("port")}
    bonds = checked.net("SRC")
    groups = list(dict.fromkeys(bond.group for bond in bonds))

    # branch nodes and impedances
    tree = [entry for entry in parasitics.port_paths(sizes) if nets[entry[0]] == "SRC"]
    branches = [(start, end) for _, start, end, _, _, _ in tree]
    branches += [(f"pad_{bond.pad}", f"p_{bond.group}") for bond in bonds]
    branches += [(f"p_{group}", "0") for group in groups]
    wires = slice(len(tree), len(tree) + len(bonds))
    impedance = np.diag([ohm + 1j * omega * henry for _, _, _, henry, ohm, _ in tree]
                        + [0.0] * len(bonds)
                        + [1j * omega * checked.paddle_henry[0]] * len(groups))
    impedance[wires, wires] = (
        np.diag([checked.ohm_per_mm * package.length_mm(checked, bond, 0)
                 for bond in bonds])
        + 1j * omega * package.inductance_matrix(checked, bonds, 0))

    # shunt capacitances
    nodes = sorted({node for branch in branches for node in branch} - {"0"})
    shunt = np.zeros(len(nodes), complex)
    for _, _, end, _, _, farad in tree:
        shunt[nodes.index(end)] += 1j * omega * farad
    for bond in bonds:
        shunt[nodes.index(f"pad_{bond.pad}")] += 1j * omega * checked.pad_capacitance

    # incidence and solve
    incidence = np.zeros((len(nodes), len(branches)))
    for column, (start, end) in enumerate(branches):
        for node, sign in ((start, 1), (end, -1)):
            if node != "0":
                incidence[nodes.index(node), column] = sign
    admittance = incidence @ np.linalg.inv(impedance) @ incidence.T + np.diag(shunt)
    current = np.zeros(len(nodes))
    current[nodes.index("SRC")] = 1.0
    voltage = np.linalg.solve(admittance, current)
    return voltage[nodes.index("SRC")].imag / omega


def test_committed_source_tree_in_ngspice(tmp_path):
    sizes = copy.deepcopy(REAL)
    checked = package.check(sizes)

    # SRC coupling within SRC
    matrix = package.coupling_matrix(checked, checked.bonds)
    source = [bond.net == "SRC" for bond in checked.bonds]
    assert not matrix[np.ix_(source, np.logical_not(source))].any()

    text = package.include(checked, paths=parasitics.port_paths(sizes))
    found = simulated_src(text, tmp_path, 2.4e9)
    assert found == pytest.approx(nodal_src_inductance(sizes, 2.4e9), rel=0.005)

    # above wires and paddle alone
    assert found > package.ends(checked)["LS_min"]


# ---------------------------------------------------------------------------
# Package include of the committed port paths
# ---------------------------------------------------------------------------

def test_include_holds_the_port_paths():
    sizes = copy.deepcopy(REAL)
    paths = parasitics.port_paths(sizes)
    text = package.include(package.check(sizes), paths=paths)
    elements = fields(text, "package")
    # one triple a path
    assert sum(name.startswith("LT_") for name in elements) == len(paths)
    for name, start, end, henry, ohm, farad in paths:
        for element, nodes, value in ((f"LT_{name}", [start, f"t_{name}"], henry),
                                      (f"RT_{name}", [f"t_{name}", end], ohm),
                                      (f"CT_{name}", [end, "VSS"], farad)):
            assert elements[element][1:3] == nodes
            assert float(elements[element][3]) == pytest.approx(value, rel=1e-9)


def test_pads_move_to_their_paths():
    sizes = copy.deepcopy(REAL)
    paths = parasitics.port_paths(sizes)
    text = package.include(package.check(sizes), paths=paths)
    elements, pads = fields(text, "package"), fields(text, "pads")
    ends = [end for _, _, end, _, _, _ in paths if end.startswith("pad_")]
    assert len(ends) == 4 + 1 + 12
    for end in ends:
        name = f"C_{end.removeprefix('pad_')}"
        assert elements[name][1:4] == [end, "VSS", "3.1e-14"]
        assert name not in pads
    assert sorted(pads) == ["C_RFIN", "C_RFLOAD"]


def test_extracted_include_holds_no_capacitor():
    # the extracted tile holds its pads and wires: paths keep L and R only
    sizes = copy.deepcopy(REAL)
    paths = parasitics.port_paths(sizes)
    plain = package.include(package.check(sizes), paths=paths)
    text = package.include(package.check(sizes), paths=paths, extracted=True)
    elements, pads = fields(text, "package"), fields(text, "pads")
    assert not [name for name in elements if name.startswith("C")]
    assert pads == {}
    # every other element as in the schematic's include
    before = fields(plain, "package")
    assert {name: line for name, line in before.items()
            if not name.startswith("C")} == elements
    assert sum(name.startswith(("LT_", "RT_")) for name in elements) == 2 * len(paths)


# ---------------------------------------------------------------------------
# Estimate netlist
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def estimate(rules):
    return parasitics.estimate_netlist(REAL, 2.0, rules)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_inside_path_elements(scale, rules):
    text = parasitics.estimate_netlist(REAL, scale, rules)
    tile = fields(text, "driver")
    for segment in parasitics.floorplan(REAL).kind("inside"):
        name, node = segment.name, f"{segment.net}_{segment.name}"
        start = f"{segment.net}_{segment.after}" if segment.after else segment.net
        assert tile[f"LP_{name}"][1:3] == [start, f"m_{name}"]
        assert float(tile[f"LP_{name}"][3]) == pytest.approx(scale * segment.inductance,
                                                             rel=1e-5)
        assert tile[f"RP_{name}"][1:3] == [f"m_{name}", node]
        assert float(tile[f"RP_{name}"][3]) == pytest.approx(segment.resistance, rel=1e-5)
        assert tile[f"CP_{name}"][1:3] == [node, "VSS"]
        assert float(tile[f"CP_{name}"][3]) == pytest.approx(segment.capacitance(rules),
                                                             rel=1e-5)


def test_block_ports_on_path_nodes(estimate):
    tile = fields(estimate, "driver")
    assert tile["XCIN"][1:] == ["G1C", "RFIN_rfin_line", "VSS", "driver_cin"]
    assert tile["XRG"][1:] == ["G1C", "G1_gate_bus", "VSS", "driver_gate_stopper"]
    assert tile["XRT"][1:] == ["RFIN_rfin_rt", "VSS_rt_return", "VSS", "driver_rt"]
    assert tile["XM12"][1:] == ["RFOUT", "G1", "VCG", "SRC", "VSS_stack_body",
                                "driver_stack"]


def test_path_after_an_earlier_one(estimate, rules):
    # rfin_rt runs on from the end of rfin_line
    tile = fields(estimate, "driver")
    assert tile["LP_rfin_rt"][1:3] == ["RFIN_rfin_line", "m_rfin_rt"]
    assert tile["RP_rfin_rt"][1:3] == ["m_rfin_rt", "RFIN_rfin_rt"]
    assert tile["XRT"][1] == "RFIN_rfin_rt"
    assert tile["XCIN"][2] == "RFIN_rfin_line"

    # without after, from the net
    data = copy.deepcopy(REAL)
    del path(data, "rfin_rt")["after"]
    tile = fields(parasitics.estimate_netlist(data, 2.0, rules), "driver")
    assert tile["LP_rfin_rt"][1:3] == ["RFIN", "m_rfin_rt"]
    assert tile["XRT"][1] == "RFIN_rfin_rt"


def test_cc_shares(estimate):
    tile = fields(estimate, "driver")
    assert "XCC" not in tile
    for index in range(1, 5):
        assert tile[f"XCC{index}"][1:] == [f"VCG_cc_share{index}", "VSS", "VSS",
                                           "driver_cc"]
    share = fields(estimate, "driver_cc")
    assert list(share) == ["XC1"]
    assert share["XC1"][-2:] == ["w=41u", "l=41u"]


def test_input_plate(estimate):
    # one plate for three units
    cell, _ = cmim_array.generate("driver_cin", 29.0, 29.0, 3, 1)
    plates = gdstk.boolean([polygon for polygon in cell.polygons
                            if (polygon.layer, polygon.datatype) == LAYER["Metal5"]],
                           [], "or")
    assert len(plates) == 1
    assert np.ravel(plates[0].bounding_box()) == pytest.approx([-0.6, -0.6, 29.6, 90.2])

    # 29 + 2 x 0.6 MIM.c = 30.2 um wide,
    # 3 x 29 + 2 x (0.6 MIM.b + 2 x 0.35 inset) + 2 x 0.6 MIM.c = 90.8 um high
    width, height = 29 + 2 * 0.6, 3 * 29 + 2 * (0.6 + 2 * 0.35) + 2 * 0.6
    assert plates[0].area() == pytest.approx(width * height, rel=1e-9)

    # 2742.16 um2 x 7.136 aF/um2 + 242 um x 27.527 aF/um = 26.23 fF
    hand = (width * height * 7.136 + 2 * (width + height) * 27.527) * 1e-18
    assert hand == pytest.approx(26.23e-15, rel=1e-3)
    line = fields(estimate, "driver")["CB_XCIN"]
    assert line[1:3] == ["RFIN_rfin_line", "VSS"]
    assert float(line[3]) == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("scale", [0, -1.0, math.nan, True])
def test_bad_scale(scale, rules):
    with pytest.raises(ValueError, match="must be a number above 0"):
        parasitics.estimate_netlist(REAL, scale, rules)


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------

def test_write_tile_with_estimate(tmp_path):
    sizes = copy.deepcopy(REAL)
    written, _, tile = benches.write_tile(sizes, tmp_path, estimate=2.0)
    gate = parasitics.segment_inductance("TopMetal1", 100.0, 4.0)
    assert f"LP_gate_bus G1 m_gate_bus {2 * gate:.6g}" in tile.read_text().splitlines()
    drop = fields(written.read_text(), "package")["LT_src_drop"]
    henry = parasitics.segment_inductance("TopMetal2", 30.0, 10.0)
    assert drop[1:3] == ["SRC", "t_src_drop"]
    assert float(drop[3]) == pytest.approx(henry, rel=1e-9)


# ---------------------------------------------------------------------------
# Places
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, found", [
    (("A", 0, 0, 10, 10), ("B", 5, 5, 15, 15), [("A", "B")]),
    (("B", 5, 5, 15, 15), ("A", 0, 0, 10, 10), [("B", "A")]),
    (("A", 0, 0, 10, 10), ("B", 10, 0, 20, 10), []),        # abutting
    (("A", 0, 0, 10, 10), ("B", 0, 10.5, 10, 20), []),
])
def test_overlaps(first, second, found):
    assert parasitics.overlaps([first, second]) == found


def test_committed_blocks_clear_of_each_other_and_the_pads():
    sizes = netlist.load()
    side = sizes["pads"]["side"]
    pads = [(bond["pad"], bond["x"] - side / 2, bond["y"] - side / 2,
             bond["x"] + side / 2, bond["y"] + side / 2) for bond in sizes["package"]["bond"]]
    pads += [(pad, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
             for pad, _, x, y in parasitics.floorplan(sizes).pads]
    boxes = parasitics.block_boxes(sizes)
    assert {box[0] for box in boxes} == set(parasitics.instances(sizes, 4))
    assert parasitics.overlaps(boxes + pads) == []


# ---------------------------------------------------------------------------
# Sketch
# ---------------------------------------------------------------------------

SKETCH = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "floorplan_sketch.py"


def test_sketch_names_every_block_and_pad(tmp_path):
    out = tmp_path / "floorplan.svg"
    result = subprocess.run([sys.executable, str(SKETCH), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "generated by scripts/floorplan_sketch.py" in text.splitlines()[1]
    sizes = netlist.load()
    names = [box[0] for box in parasitics.block_boxes(sizes)]
    names += [bond["pad"] for bond in sizes["package"]["bond"]] + ["RFIN", "RFLOAD"]
    for name in names:
        assert f">{name}</text>" in text
    assert text.count("<rect ") == len(names) + 1


def test_sketch_refuses_garbled_sizes(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[stack\n")
    result = subprocess.run([sys.executable, str(SKETCH), "--sizes", str(sizes),
                             "--out", str(tmp_path / "floorplan.svg")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("floorplan_sketch: ")
    assert not (tmp_path / "floorplan.svg").exists()
