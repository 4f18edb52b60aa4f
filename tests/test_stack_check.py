# ---------------------------------------------------------------------------
# test_stack_check.py  extracted stack areas against the kit's formula
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import gdstk
import pytest

from mbark.checks import spice, stack

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "cascode_s320r4.spice"
CELL = "cascode_s320r4"
KIT = {"z1": 0.34e-6, "z2": 0.38e-6, "wmin": 0.15e-6}


@pytest.fixture
def gds(tmp_path):
    # a 10 um by 20 um stand-in for the cell
    cell = gdstk.Cell(CELL)
    cell.add(gdstk.rectangle((0, 0), (10, 20)))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(tmp_path / f"{CELL}.gds")
    return tmp_path


def test_kit_defaults_from_the_kit():
    library = pathlib.Path(os.environ["PDK_ROOT"]) / stack.MODEL_LIBRARY
    assert stack.kit_defaults(library) == pytest.approx(KIT)


def test_kit_defaults_missing_wmin(cases):
    with pytest.raises(ValueError, match="wmin"):
        stack.kit_defaults(cases / "stack" / "no_wmin.lib")


def test_kit_even_by_hand():
    # ng = 320 of 2 um: as = 2u*(2*0.34u + 159*0.38u), ad = 2u*0.38u/2*320
    source, drain = stack.kit_areas(640e-6, 320, **KIT)
    assert source * 1e12 == pytest.approx(2 * (2 * 0.34 + 159 * 0.38))
    assert drain * 1e12 == pytest.approx(2 * 0.38 / 2 * 320)


def test_kit_odd_by_hand():
    # ng = 5 of 2 um: as = ad = 2u*(0.34u + (5-1)/2*0.38u)
    source, drain = stack.kit_areas(10e-6, 5, **KIT)
    assert source * 1e12 == pytest.approx(2 * (0.34 + 2 * 0.38))
    assert drain == source


def test_fixture_figures(gds):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / stack.MODEL_LIBRARY
    figures = stack.measure(FIXTURE, gds, CELL, library)
    assert figures["area_um2"] == pytest.approx(200.0)
    # B, D, G1, G2 and S to m, Cw4 Cw8 Cw11 Cw13 Cw14
    assert figures["middle_c_ff"] == pytest.approx(
        8.7227 + 68.8041 + 7.47011 + 7.67118 + 66.6925)
    # B, D, G2, S and m to G1, Cw1 Cw5 Cw9 Cw10 Cw11
    assert figures["g1_c_ff"] == pytest.approx(
        67.3615 + 8.03383 + 17.9296 + 25.5238 + 7.47011)
    # B, G1, G2, S and m to D, Cw0 Cw5 Cw6 Cw7 Cw8
    assert figures["drain_c_ff"] == pytest.approx(
        23.8345 + 8.03383 + 25.3272 + 65.5527 + 68.8041)
    assert figures["kit_source_area_um2"] == pytest.approx(122.2)
    assert figures["kit_drain_area_um2"] == pytest.approx(121.6)
    assert figures["kit_middle_area_um2"] == pytest.approx(121.6 + 122.2)
    assert figures["source_area_ratio"] == pytest.approx(124.0 / 122.2)
    assert figures["drain_area_ratio"] == pytest.approx(1.0)


def test_fixture_areas_by_drawn_columns(gds):
    # cascode.py, 4 rows of 80 finger pairs 2 um wide: 81 columns a row,
    # S at both ends and every second one. End column 0.34 um (Cnt.c + Cnt.a
    # + Cnt.f), shared column 0.38 um (Cnt.a + 2 Cnt.f), strapped middle one
    # contact wide, 0.38 um. A row: S 2 ends + 39 shared, D 40 shared, 80 middles.
    source = 4 * (2 * 0.34 + 39 * 0.38) * 2
    drain = 4 * 40 * 0.38 * 2
    middle = 4 * 80 * 0.38 * 2
    library = pathlib.Path(os.environ["PDK_ROOT"]) / stack.MODEL_LIBRARY
    figures = stack.measure(FIXTURE, gds, CELL, library)
    assert figures["source_area_um2"] == pytest.approx(source)
    assert figures["drain_area_um2"] == pytest.approx(drain)
    assert figures["middle_area_um2"] == pytest.approx(middle)


def test_magic_halves_shared_columns():
    # a shared column of 0.76 um2 gives 0.38 um2 to each neighbour; the 8
    # end source columns of 0.68 um2 go whole to their one device
    subcircuit = spice.read(FIXTURE.read_text(), CELL)
    areas = [round(device.parameters[key] * 1e12, 6) for device in subcircuit.devices
             for key in ("ad", "as")]
    assert areas.count(0.68) == 8
    assert areas.count(0.38) == 2 * 640 - 8


def test_middle_net_found_by_devices():
    subcircuit = spice.read(FIXTURE.read_text(), CELL)
    assert stack.middle_net(subcircuit, stack.by_gate(subcircuit)) == "m"


# ---------------------------------------------------------------------------
# The command, as the bench runs it
# ---------------------------------------------------------------------------

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "mbark.checks.stack", "--cell", CELL,
                           *arguments], cwd=ROOT, text=True, capture_output=True,
                          env=dict(os.environ, **(environment or {})))


def test_command_prints_figures(gds):
    result = run("--gds", str(gds), "--netlist", str(FIXTURE),
                 "--report", str(gds / "stack.txt"))
    assert result.returncode == 0, result.stderr
    assert "area_um2 = 200\n" in result.stdout
    assert "source_area_um2 = 124\n" in result.stdout
    assert "kit_source_area_um2 = 122.2\n" in result.stdout
    assert "source_area_ratio = 1.01473\n" in result.stdout
    assert len(result.stdout.splitlines()) == len(stack.FIGURES)
    assert "um2" in (gds / "stack.txt").read_text()


def test_command_reads_signoff_netlist(gds):
    result = run("--gds", str(gds), environment={"SIGNOFF_NETLIST": str(FIXTURE)})
    assert result.returncode == 0, result.stderr
    assert "drain_area_ratio = 1\n" in result.stdout


@pytest.mark.parametrize("changes, message", [
    ([("X0 S G1 m B", "X0 S G1 m2 B"), ("X4 D G2 m B", "X4 D G2 m2 B")],
     "share ['m', 'm2']"),
    ([("X0 S G1 m B", "X0 S G1 S B")], "both terminals on S"),
    ([("Cw0 B D 2.38345e-14", "Cw0 B D")], "not understood"),
    ([("X1 m G1 S B sg13_lv_nmos ad=0.38p", "X1 m G1 S B sg13_lv_nmos")], "no ad"),
], ids=["two middle nets", "both on S", "garbled line", "no ad"])
def test_command_fails_on_a_bad_netlist(gds, garble, changes, message):
    netlist = gds / "garbled.spice"
    netlist.write_text(FIXTURE.read_text())
    for old, new in changes:
        garble(netlist, old, new)
    result = run("--gds", str(gds), "--netlist", str(netlist))
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_command_fails_on_missing_netlist(gds):
    result = run("--gds", str(gds), "--netlist", str(gds / "absent.spice"))
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
    assert result.stdout == ""
