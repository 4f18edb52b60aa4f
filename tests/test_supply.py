# ---------------------------------------------------------------------------
# test_supply.py  figures of the supply bench's control section
# ---------------------------------------------------------------------------

import pytest

from mbark import ngspice
from mbark.driver import benches, netlist
from mbark.driver.corners import CORNERS

BENCH = benches.SUPPLY


def bench_line(name):
    lines = [line.strip() for line in BENCH.read_text().splitlines()
             if line.strip().startswith(f"let {name} =")]
    assert len(lines) == 1, f"supply.sp holds {len(lines)} lines for {name}"
    return lines[0]


def evaluate(name, values):
    deck = "\n".join(["* supply bench line", "V1 a 0 1", "R1 a 0 1", ".control", "op",
                      *[f"let {key} = {value!r}" for key, value in values.items()],
                      bench_line(name), f"print {name}", ".endc", ".end", ""])
    figures, _ = ngspice.run(deck, [name])
    return figures[name]


# ---------------------------------------------------------------------------
# Least margin of the reference's two output devices
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("top, out", [(0.061, 0.053), (0.053, 0.061),
                                      (-0.02, 0.07), (0.07, -0.02)])
def test_reference_margin_is_the_lesser_in_both_orders(top, out):
    assert evaluate("reference_margin_v", {"ref_top": top, "ref_out": out}) == \
        pytest.approx(min(top, out), abs=1e-9)


def test_reference_margin_of_equal_devices():
    assert evaluate("reference_margin_v", {"ref_top": 0.05, "ref_out": 0.05}) == \
        pytest.approx(0.05, abs=1e-9)


# ---------------------------------------------------------------------------
# IDD sums every current the tile draws, not the reference's replica
# ---------------------------------------------------------------------------

def test_idd_against_the_rail_current(tmp_path):
    # the rail also feeds the reference's replica (iref) and its cascode
    # gate bias (iref / 2 + 75 uA), which idd_ma must leave out
    includes = benches.write_tile(netlist.load(), tmp_path)
    deck = benches.bench_deck(benches.SUPPLY, "supply at tt", CORNERS["tt"], includes).replace(
        "print idd_ma", "print idd_ma\nlet rail_ma = -i(vdd) * 1e3\nprint rail_ma")
    figures, _ = ngspice.run(deck, ["idd_ma", "rail_ma"])
    replica_ma = (165e-6 + 165e-6 / 2 + 75e-6) * 1e3
    assert 8 < figures["idd_ma"] < 12
    assert figures["idd_ma"] == pytest.approx(figures["rail_ma"] - replica_ma, abs=1e-4)


# ---------------------------------------------------------------------------
# Device probes: merged extraction names, schematic paths for the studies
# ---------------------------------------------------------------------------

def test_probes_turned_into_schematic_paths():
    text = BENCH.read_text()
    assert "@n.xdut.xvcp_xout1.nsg13_lv_pmos[vds]" in text
    assert "@n.xdut.xm12_xl1.nsg13_lv_nmos[vdss]" in text
    turned = benches.hierarchical(text)
    assert "@n.xdut.xvcp.xout1.nsg13_lv_pmos[vds]" in turned
    assert "@n.xdut.xm12.xl1.nsg13_lv_nmos[vdss]" in turned
    assert "@n.xdut.xvcp_xout1" not in turned and "@n.xdut.xm12_xl1" not in turned
    # the reference is no tile device and keeps its path
    assert turned.count("@n.xref.xp1.nsg13_lv_pmos") == text.count("@n.xref.xp1.nsg13_lv_pmos")


def test_merged_names_match_the_probes():
    # the merged extraction names its transistors as the bench probes them
    from mbark.driver import merge
    flat = {path for path, *_ in merge.flatten(benches.netlist.netlist(netlist.load()),
                                               "driver")}
    assert {"xvcp_xout1", "xm12_xl1"} <= flat
