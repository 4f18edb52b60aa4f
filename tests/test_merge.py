# ---------------------------------------------------------------------------
# test_merge.py  parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import pytest

from mbark.checks import spice
from mbark.driver import merge

FINGER = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.18p ps=2.18u w=2u l=0.13u pre_layout=0"


def netlist(*lines, caps=("Cw0 D VSS 1.5f", "Cw1 G VSS 0.2f")):
    return "\n".join(["* test", ".subckt cell D G S VSS", *lines, *caps,
                      ".ends cell"]) + "\n"


def devices(text):
    return spice.read(text, "cell").devices


def test_two_fingers_merged_by_hand():
    # the second finger is turned: its drain is the first one's source
    text, (read, written, capacitors) = merge.merge_text(netlist(
        f"X1 D G S VSS {FINGER}",
        f"X2 S G D VSS {FINGER}"), "cell")
    assert (read, written, capacitors) == (2, 1, 2)
    (one,) = devices(text)
    assert one.nodes == ["D", "G", "S", "VSS"]
    found = one.parameters
    assert found["w"] == pytest.approx(4e-6)
    assert found["ng"] == 2
    assert found["l"] == pytest.approx(0.13e-6)
    # drain of the merged device: ad of X1 and as of X2
    assert found["ad"] == pytest.approx(0.38e-12 + 0.18e-12)
    assert found["as"] == pytest.approx(0.18e-12 + 0.38e-12)
    assert found["pd"] == pytest.approx(2.38e-6 + 2.18e-6)
    assert found["ps"] == pytest.approx(2.18e-6 + 2.38e-6)
    assert found["pre_layout"] == 0


def test_fingers_in_one_orientation():
    text, _ = merge.merge_text(netlist(*(f"X{n} D G S VSS {FINGER}" for n in range(5))),
                               "cell")
    (one,) = devices(text)
    assert one.parameters["ng"] == 5
    assert one.parameters["ad"] == pytest.approx(5 * 0.38e-12)
    assert one.parameters["as"] == pytest.approx(5 * 0.18e-12)


@pytest.mark.parametrize("other", [
    "X2 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.18p ps=2.18u w=2u l=0.5u pre_layout=0",
    "X2 D G2 S VSS " + FINGER,
    "X2 D G S2 VSS " + FINGER,
    "X2 D G S D " + FINGER,
    "X2 D G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.18p ps=2.18u w=4u l=0.13u ng=2 pre_layout=1",
    "X2 D G S VSS sg13_lv_pmos ad=0.38p pd=2.38u as=0.18p ps=2.18u w=2u l=0.13u pre_layout=0",
])
@pytest.mark.parametrize("first", [True, False])
def test_different_devices_left_apart(other, first):
    lines = [f"X1 D G S VSS {FINGER}", other]
    text, (read, written, _) = merge.merge_text(netlist(*(lines if first else lines[::-1])),
                                                "cell")
    assert (read, written) == (2, 2)
    assert sorted(device.name for device in devices(text)) == ["X1", "X2"]


def test_a_wider_finger_left_apart():
    # same nets and length, one finger 4 um wide: finger widths differ
    other = FINGER.replace("w=2u", "w=4u")
    for lines in ([f"X1 D G S VSS {FINGER}", f"X2 D G S VSS {other}"],
                  [f"X2 D G S VSS {other}", f"X1 D G S VSS {FINGER}"]):
        _, (read, written, _) = merge.merge_text(netlist(*lines), "cell")
        assert (read, written) == (2, 2)


def test_capacitors_resistors_and_other_devices_kept():
    source = netlist(f"X1 D G S VSS {FINGER}", f"X2 D G S VSS {FINGER}",
                     "X3 G VSS cap_cmim l=41u w=41u", "X4 G S VSS rppd l=12u w=0.5u",
                     caps=("Cw0 D VSS 1.5f", "Cw1 G VSS 0.2f", "Cw2 S D 3f",
                           "Rfloat0 G 0 1e15"))
    text, (read, written, capacitors) = merge.merge_text(source, "cell")
    before, after = spice.read(source, "cell"), spice.read(text, "cell")
    assert capacitors == 3
    # the fringe of the merged pair, then Magic's capacitors as they were
    assert [c[0] for c in after.capacitors[:2]] == ["Cfr_X1_d", "Cfr_X1_s"]
    assert after.capacitors[2:] == before.capacitors
    assert after.resistors == before.resistors
    kept = {device.name: device for device in after.devices}
    assert kept["X3"].model == "cap_cmim" and kept["X4"].model == "rppd"
    assert kept["X3"].parameters == before.devices[2].parameters
    assert after.ports == before.ports


def test_a_multiplier_is_refused():
    with pytest.raises(merge.MergeError, match="m=2"):
        merge.merge_text(netlist(f"X1 D G S VSS {FINGER} m=2"), "cell")


def test_missing_and_garbled_netlists_refused(tmp_path, capsys):
    out = tmp_path / "merged.spice"
    assert merge.main([str(tmp_path / "none.spice"), "--cell", "cell",
                       "--out", str(out)]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell D G S VSS\nX1 D G S VSS sg13_lv_nmos w=2x l=0.13u\n"
                       ".ends cell\n")
    assert merge.main([str(garbled), "--cell", "cell", "--out", str(out)]) == 1
    cut = tmp_path / "cut.spice"
    cut.write_text(netlist(f"X1 D G S VSS {FINGER}").replace(".ends cell\n", ""))
    assert merge.main([str(cut), "--cell", "cell", "--out", str(out)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(netlist())
    assert merge.main([str(empty), "--cell", "cell", "--out", str(out)]) == 1
    assert "merge:" in capsys.readouterr().err
    assert not out.exists()


def test_the_written_netlist_reads_back(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist(*(f"X{n} D G S VSS {FINGER}" for n in range(3))))
    out = tmp_path / "merged.spice"
    assert merge.main([str(source), "--cell", "cell", "--out", str(out)]) == 0
    text = out.read_text()
    assert "generated by mbark.driver.merge" in text
    (one,) = spice.read(text, "cell").devices
    assert one.parameters["ng"] == 3 and one.parameters["w"] == pytest.approx(6e-6)


# ---------------------------------------------------------------------------
# Names from the schematic
# ---------------------------------------------------------------------------

SCHEMATIC = """.subckt pair D G S B
XL1 M G S B sg13_lv_nmos w=4u l=0.13u ng=2
XU1 D B M B sg13_lv_nmos w=4u l=0.13u ng=2
.ends pair
.subckt cell D G S VSS
XM12 D G S VSS pair
XOTHER G G VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends cell
"""


def test_flatten_names_nets_as_signoff_does():
    flat = {path: (model, nets, length)
            for path, model, nets, length in merge.flatten(SCHEMATIC, "cell")}
    assert flat["xm12_xl1"] == ("sg13_lv_nmos", ["xm12_m", "G", "S", "VSS"],
                                pytest.approx(0.13e-6))
    assert flat["xm12_xu1"][1] == ["D", "VSS", "xm12_m", "VSS"]
    assert flat["xother"][1] == ["G", "G", "VSS", "VSS"]


def test_merged_fingers_take_the_schematic_names():
    finger = FINGER.replace("l=0.13u", "l=0.13u")
    text = netlist(f"X1 xm12_m G S VSS {finger}", f"X2 S G xm12_m VSS {finger}",
                   f"X3 D VSS xm12_m VSS {finger}", f"X4 xm12_m VSS D VSS {finger}",
                   "X5 net_9 G VSS VSS " + FINGER)
    merged, _ = merge.merge_text(text, "cell", schematic=SCHEMATIC)
    names = [device.name for device in devices(merged)]
    # M1 and M2 of the pair by path; the unmatched device keeps Magic's name
    assert names == ["xm12_xl1", "xm12_xu1", "X5"]


def test_a_schematic_without_the_cell_is_refused():
    with pytest.raises(merge.MergeError, match="no subcircuit"):
        merge.flatten(SCHEMATIC, "driver")


# ---------------------------------------------------------------------------
# Gate fringe of the merged fingers
# ---------------------------------------------------------------------------

def test_fringe_by_hand():
    # eight 2 um nmos fingers: seven fingers' fringe at 2e-16 F/um, each edge
    text, _ = merge.merge_text(netlist(*(f"X{n} D G S VSS {FINGER}" for n in range(8))),
                               "cell")
    caps = {name: (a, b, farads) for name, a, b, farads in spice.read(text, "cell").capacitors}
    assert caps["Cfr_X0_d"] == ("G", "D", pytest.approx(7 * 2e-16 * 2))
    assert caps["Cfr_X0_s"] == ("G", "S", pytest.approx(7 * 2e-16 * 2))
    # a single finger gets none; a gate tied to its drain gets the source side only
    single, _ = merge.merge_text(netlist(f"X1 D G S VSS {FINGER}"), "cell")
    assert not [c for c in spice.read(single, "cell").capacitors if c[0].startswith("Cfr")]
    diode, _ = merge.merge_text(netlist(*(f"X{n} G G S VSS {FINGER}" for n in range(3))),
                                "cell")
    names = [c[0] for c in spice.read(diode, "cell").capacitors if c[0].startswith("Cfr")]
    assert names == ["Cfr_X0_s"]


def test_fringe_refused_for_a_model_without_a_value():
    hv = FINGER.replace("sg13_lv_nmos", "sg13_hv_nmos")
    with pytest.raises(merge.MergeError, match="fringe"):
        merge.merge_text(netlist(f"X1 D G S VSS {hv}", f"X2 D G S VSS {hv}"), "cell")


def gate_capacitance(tmp_path, name, body):
    import os
    from mbark import ngspice
    from mbark.driver.corners import KIT
    deck = "\n".join([f"* {name}", f".lib {KIT}/cornerMOSlv.lib mos_tt",
                      "VD d 0 1.0", "VS s 0 0", "VG g 0 0.6 ac 1", body, ".control",
                      "ac lin 1 2.4e9 2.4e9",
                      "let cgg = -imag(i(vg)) / (2 * pi * 2.4e9)", "print cgg",
                      ".endc", ".end", ""])
    figures, _ = ngspice.run(deck, ["cgg"], folder=tmp_path / name)
    return figures["cgg"]


def test_merged_with_fringe_against_the_fingers(tmp_path):
    # second simulation: Magic's eight fingers against the merged device
    lines = [f"X{n} d g s 0 {FINGER}" for n in range(8)]
    sub = netlist(*(line.replace("d g s 0", "D G S VSS") for line in lines))
    merged, _ = merge.merge_text(sub, "cell")
    body = [line for line in merged.splitlines()
            if line.startswith(("X0 ", "Cfr_"))]
    body = [line.replace(" D ", " d ").replace(" G ", " g ").replace(" S ", " s ")
            .replace(" VSS ", " 0 ").replace(" D\n", " d\n") for line in body]
    body = [" ".join({"D": "d", "G": "g", "S": "s", "VSS": "0"}.get(word, word)
                     for word in line.split()) for line in body]
    fingers = gate_capacitance(tmp_path, "fingers", "\n".join(lines))
    plain = gate_capacitance(tmp_path, "plain", body[0])
    compensated = gate_capacitance(tmp_path, "merged", "\n".join(body))
    # without the fringe the merged device is short by about 5.6 fF of 19 fF
    assert fingers - plain == pytest.approx(5.57e-15, rel=0.02)
    assert compensated == pytest.approx(fingers, rel=0.005)


# ---------------------------------------------------------------------------
# Wire resistance reduced onto merged terminals
# ---------------------------------------------------------------------------

def rc_netlist(r1, r2):
    """Two source fingers fed from the port S through their own wires."""
    return netlist(f"X1 D G S__t1 VSS {FINGER}", f"X2 D G S__t2 VSS {FINGER}",
                   f"Rw0 S S__n1 {r1}", f"Rw1 S__n1 S__t1 1e-9",
                   f"Rw2 S S__t2 {r2}", caps=("Cw0 S__n1 VSS 2f",))


@pytest.mark.parametrize("r1, r2", [(2.0, 6.0), (6.0, 2.0)])
def test_resistance_reduced_for_equal_finger_currents(r1, r2):
    # equal currents I/2 in both fingers: mean source voltage I (r1 + r2) / 4
    from mbark.driver import reduce
    text, (read, written, _) = merge.merge_text(rc_netlist(r1, r2), "cell")
    assert (read, written) == (2, 1)
    sub = spice.read(text, "cell")
    (device,) = sub.devices
    source = device.nodes[2]
    assert reduce.base(source) == "S" and source != "S"
    (wire,) = [r for r in sub.resistors if {r[1], r[2]} == {"S", source}]
    assert wire[3] == pytest.approx((r1 + r2) / 4, rel=1e-6)
    # the capacitor on the inner node goes to the port and the terminal by
    # the node's weights, in all 2 fF
    assert sum(c[3] for c in sub.capacitors if c[0].startswith("Cw0")) == \
        pytest.approx(2e-15)


def test_reduction_by_hand_against_shorted_fingers():
    # shorted fingers would give r1 r2 / (r1 + r2) = 1.5 ohm, not 2 ohm
    text, _ = merge.merge_text(rc_netlist(2.0, 6.0), "cell")
    wires = [r for r in spice.read(text, "cell").resistors if r[0].startswith("Rr_")]
    assert [round(r[3], 6) for r in wires] == [2.0]


def test_a_negative_wire_is_refused():
    from mbark.driver import reduce
    with pytest.raises(reduce.ReduceError):
        merge.merge_text(rc_netlist(-2.0, 6.0), "cell")


def test_a_network_in_pieces_is_refused():
    # the second finger's source reaches the port by no wire
    from mbark.driver import reduce
    text = netlist(f"X1 D G S__t1 VSS {FINGER}", f"X2 D G S__t2 VSS {FINGER}",
                   "Rw0 S S__t1 2.0", "Rw1 S__n1 S__n2 1.0", caps=())
    with pytest.raises(reduce.ReduceError, match="pieces"):
        merge.merge_text(text, "cell")


def test_reduced_terminals_keep_the_schematic_names():
    schematic = (".subckt cell D G S VSS\nXM1 D G S VSS sg13_lv_nmos w=4u l=0.13u ng=2\n"
                 ".ends cell\n")
    text, _ = merge.merge_text(rc_netlist(2.0, 6.0), "cell", schematic=schematic)
    assert [device.name for device in devices(text)] == ["xm1"]
