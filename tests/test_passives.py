# ---------------------------------------------------------------------------
# test_passives.py  guard ring, cmim array and rppd generators
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess

import pytest

from mbark.checks import capacitance, pcell
from mbark.primitives import cmim_array, guard_ring, rppd
from mbark.tech import LAYER, RuleError


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def test_ring_contact_pitch_limit():
    guard_ring.generate("ring", 5.0, 5.0, pitch=0.34)
    with pytest.raises(RuleError, match="Cnt.b"):
        guard_ring.generate("ring", 5.0, 5.0, pitch=0.335)


def test_ring_contact_pitch_at_the_rounding_allowance():
    # 0.339999999 um is short of Cnt.a + Cnt.b by exactly the 1e-9 um allowed
    # for rounding, and draws the contacts of 0.34 um on the 5 nm grid
    def contacts(pitch):
        cell, _ = guard_ring.generate("ring", 5.0, 5.0, pitch=pitch)
        return sorted(polygon.bounding_box() for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == LAYER["Cont"])

    assert contacts(0.339999999) == contacts(0.34)
    with pytest.raises(RuleError, match="Cnt.b"):
        guard_ring.generate("ring", 5.0, 5.0, pitch=0.339999998)


def test_ring_width_limit():
    guard_ring.generate("ring", 5.0, 5.0, width=0.30)
    with pytest.raises(RuleError, match="Cnt.a"):
        guard_ring.generate("ring", 5.0, 5.0, width=0.295)


@pytest.mark.parametrize("arguments, error", [
    (("ring", "5u", 5.0), TypeError),
    (("ring", 5.0, 0.2), RuleError),
    (("ring", 5.0), TypeError),
])
def test_ring_garbled_or_missing(arguments, error):
    with pytest.raises(error):
        guard_ring.generate(*arguments)


def test_ring_kind():
    with pytest.raises(ValueError):
        guard_ring.draw_ring(None, "nokit", (0, 0, 1, 1))


# ---------------------------------------------------------------------------
# cmim array
# ---------------------------------------------------------------------------

def test_unit_area_limit():
    cmim_array.generate("cap", 75.0, 75.0, 1, 1)
    with pytest.raises(RuleError, match="MIM.g"):
        cmim_array.generate("cap", 75.005, 75.0, 1, 1)


def test_unit_side_limit():
    # a top plate of TM1.a needs 0.35 um of MIM round it: 2.34 um
    cmim_array.generate("cap", 2.34, 2.34, 1, 1)
    with pytest.raises(RuleError, match="TM1.a"):
        cmim_array.generate("cap", 2.335, 2.34, 1, 1)


@pytest.mark.parametrize("arguments, error", [
    (("cap", 7.0, 7.0, 0, 1), ValueError),
    (("cap", 7.0, 7.0, 1, 1.5), TypeError),
    (("cap", "7u", 7.0, 1, 1), TypeError),
    (("cap", 7.0, 7.0, 1), TypeError),
])
def test_array_garbled_or_missing(arguments, error):
    with pytest.raises(error):
        cmim_array.generate(*arguments)


def test_array_netlist_lists_every_unit():
    _, text = cmim_array.generate("cap", 20.0, 20.0, 2, 3)
    assert text.count("cap_cmim w=20u l=20u") == 6
    assert text.startswith(".subckt cap PLUS MINUS B")


def test_hand_capacitance():
    # 4 units of 41 um: 1.5 fF/um2 by 1681 um2, 0.04 fF/um by 164 um
    units = cmim_array.Units(41.0, 41.0, 2, 2, [(0, 0)] * 4)
    assert cmim_array.capacitance(units) == pytest.approx(4 * (2521.5 + 6.56))


# ---------------------------------------------------------------------------
# Capacitance by ngspice, against hand values
# ---------------------------------------------------------------------------

def test_measure_plain_capacitors(cases):
    path = cases / "capacitance" / "plain.spice"
    value = capacitance.measure(path, "plain", capacitance.ports_of(path, "plain"))
    assert value == pytest.approx(1500.0, rel=1e-3)


def test_measure_one_unit_against_hand(cases):
    path = cases / "capacitance" / "unit.spice"
    value = capacitance.measure(path, "unit", capacitance.ports_of(path, "unit"))
    units = cmim_array.Units(7.0, 7.0, 1, 1, [(0, 0)])
    assert value == pytest.approx(cmim_array.capacitance(units), rel=1e-3)


def test_measure_unknown_port(cases):
    path = cases / "capacitance" / "plain.spice"
    with pytest.raises(ValueError):
        capacitance.measure(path, "plain", ["A", "B"])
    assert capacitance.main([str(path), "absent"]) == 1


def test_mim_compare_within_one_percent():
    ours = {"units": 1, "w_um": 7.0, "l_um": 7.0, "cap_ff": 75.0}
    assert pcell.compare_mim(ours, dict(ours, cap_ff=75.7)) == 1
    assert pcell.compare_mim(dict(ours, cap_ff=75.7), ours) == 1
    assert pcell.compare_mim(ours, dict(ours, cap_ff=75.8)) == 0
    assert pcell.compare_mim(dict(ours, cap_ff=75.8), ours) == 0
    assert pcell.compare_mim(ours, dict(ours, w_um=7.005)) == 0
    assert pcell.compare_mim(ours, dict(ours, units=2)) == 0


# ---------------------------------------------------------------------------
# rppd
# ---------------------------------------------------------------------------

def test_rppd_width_limit():
    rppd.generate("res", 0.5, length=2.0)
    with pytest.raises(RuleError, match="Rppd.a"):
        rppd.generate("res", 0.495, length=2.0)


def test_rppd_length_limit():
    rppd.generate("res", 0.5, length=0.5)
    with pytest.raises(RuleError, match="Rppd.e"):
        rppd.generate("res", 0.5, length=0.495)


def test_rppd_current_limit():
    rppd.generate("res", 1.0, length=2.0, current_ma=1.2)
    with pytest.raises(RuleError, match="IMRPPD"):
        rppd.generate("res", 1.0, length=2.0, current_ma=1.201)


def test_rppd_resistance_below_heads():
    # two heads of 35 um ohm at 1 um are 70 ohm
    with pytest.raises(RuleError, match="heads"):
        rppd.generate("res", 1.0, resistance=69.0)


@pytest.mark.parametrize("arguments, error", [
    ({"width": 1.0}, TypeError),
    ({"width": 1.0, "length": 2.0, "resistance": 500.0}, TypeError),
    ({"width": 1.0, "length": 2.0, "segments": 0}, ValueError),
    ({"width": "1u", "length": 2.0}, TypeError),
])
def test_rppd_garbled_or_missing(arguments, error):
    with pytest.raises(error):
        rppd.generate("res", **arguments)


def test_rppd_length_from_resistance_by_hand():
    # 5 kohm in 4 segments of 1 um: 1250 - 70 = 1180 ohm of body, by 1.012 um
    # over 260 ohm/sq is 4.5931 um, drawn as 4.595 um
    assert rppd.length_for(5000.0, 1.0, 4) == pytest.approx(4.595)


def ngspice_ohms(folder, text, name):
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cell.spice").write_text(text)
    (folder / "r.sp").write_text(
        "* resistance\n.lib cornerRES.lib res_typ\n.include cell.spice\n"
        f"V1 a 0 0.01\nX1 a 0 0 {name}\n.control\nop\nlet ohms = -0.01 / i(v1)\n"
        "print ohms\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, text=True,
                            capture_output=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    for line in result.stdout.splitlines():
        if line.strip().startswith("ohms ="):
            return float(line.split("=")[1])
    raise AssertionError(result.stdout + result.stderr)


@pytest.mark.parametrize("width, target, segments", [(10.0, 50.0, 1), (0.5, 1000.0, 1),
                                                     (1.0, 5000.0, 4)])
def test_rppd_resistance_against_ngspice(tmp_path, width, target, segments):
    _, text = rppd.generate("res", width, resistance=target, segments=segments)
    assert ngspice_ohms(tmp_path, text, "res") == pytest.approx(target, rel=0.005)
