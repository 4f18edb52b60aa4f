# ---------------------------------------------------------------------------
# test_net_capacitance.py  Magic's capacitance per net, counted at both ends
# ---------------------------------------------------------------------------

import pytest

from conftest import load_study
from mbark.driver import netlist


def study():
    return load_study("net_capacitance")


def test_magic_totals_count_both_ends():
    text = ("* t\n.subckt driver RFIN G1 VSS\nCw0 RFIN VSS 1f\nCw1 RFIN g1 2f\n"
            "Cw2 g1 VSS 4f\n.ends driver\n")
    totals = study().magic_totals(text)
    assert totals["rfin"] == pytest.approx(3e-15)
    assert totals["g1"] == pytest.approx(6e-15)
    assert totals["vss"] == pytest.approx(5e-15)


def test_magic_totals_refuse_a_garbled_netlist():
    with pytest.raises(ValueError):
        study().magic_totals(".subckt driver A\nCw0 A B 1x\n.ends driver\n")


def test_estimate_totals_by_hand():
    # four SRC pads at 31 fF and the stack's own S wiring on SRC
    check = study()
    sizes = netlist.load()
    plain = check.estimate_totals(sizes)
    wired = check.estimate_totals(sizes, [("S", "B", 10e-15), ("G1", "S", 5e-15)])
    assert wired["SRC"] - plain["SRC"] == pytest.approx(15e-15)
    assert wired["G1"] - plain["G1"] == pytest.approx(5e-15)
    assert plain["SRC"] >= 4 * sizes["pads"]["capacitance"]
    assert plain["RFIN"] >= sizes["pads"]["capacitance"]
