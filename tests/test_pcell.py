# ---------------------------------------------------------------------------
# test_pcell.py  comparison of an mbark cell with the kit PCell
# ---------------------------------------------------------------------------

import gdstk
import pytest

from mbark.checks import pcell, spice
from mbark.primitives import mos


def summary(cases, file, name):
    text = (cases / "pcell" / file).read_text()
    return pcell.summarise_mos(spice.read(text, name))


def test_summary_by_hand(cases):
    # two fingers of 2 um at 0.13 um; 1 + 2 + 3 fF of wiring
    ours = summary(cases, "ours.spice", "ours")
    assert ours["w_um"] == 4.0
    assert ours["l_um"] == 0.13
    assert ours["fingers"] == 2
    assert ours["wiring_ff"] == pytest.approx(6.0)


def test_equal_devices_match(cases):
    match, ratio = pcell.compare_mos(summary(cases, "ours.spice", "ours"),
                                     summary(cases, "kit.spice", "kit"))
    assert match == 1
    assert ratio == pytest.approx(2.0)   # 6 fF over 3 fF, by hand


def test_ratio_in_both_orders(cases):
    ours = summary(cases, "ours.spice", "ours")
    kit = summary(cases, "kit.spice", "kit")
    assert pcell.compare_mos(ours, kit)[1] == pytest.approx(2.0)
    assert pcell.compare_mos(kit, ours)[1] == pytest.approx(0.5)


@pytest.mark.parametrize("file", ["kit_length.spice", "kit_width.spice",
                                  "kit_fingers.spice", "kit_model.spice"])
def test_one_parameter_differs(cases, file):
    ours = summary(cases, "ours.spice", "ours")
    kit = summary(cases, file, "kit")
    assert pcell.compare_mos(ours, kit)[0] == 0
    assert pcell.compare_mos(kit, ours)[0] == 0


@pytest.mark.parametrize("file, name", [("kit_garbled.spice", "kit"),
                                        ("kit_cut.spice", "kit"),
                                        ("ours_bad_number.spice", "ours"),
                                        ("kit.spice", "other")])
def test_garbled_netlist_raises(cases, file, name):
    with pytest.raises(spice.NetlistError):
        summary(cases, file, name)


def test_kit_without_wiring_raises(cases):
    ours = summary(cases, "ours.spice", "ours")
    with pytest.raises(ValueError):
        pcell.compare_mos(ours, dict(ours, wiring_ff=0.0))


# ---------------------------------------------------------------------------
# The command, as the bench runs it
# ---------------------------------------------------------------------------

@pytest.fixture
def gds(tmp_path):
    for name in ("ours", "kit"):
        cell, _ = mos.generate(name, "nmos", 2.0, 0.13, 2, 0.1)
        library = gdstk.Library()
        library.add(cell)
        library.write_gds(tmp_path / f"{name}.gds")
    return tmp_path


def run(cases, gds, ours="ours.spice", kit="kit.spice"):
    folder = gds / "netlists"
    folder.mkdir(exist_ok=True)
    (folder / "kit.spice").write_text((cases / "pcell" / kit).read_text())
    return pcell.main(["--ours", "ours", "--kit", "kit", "--netlists", str(folder),
                       "--ours-netlist", str(cases / "pcell" / ours),
                       "--gds", str(gds), "--report", str(gds / "report.txt")])


def test_command_prints_figures(cases, gds, capsys):
    assert run(cases, gds) == 0
    out = capsys.readouterr().out
    assert "mos_match = 1" in out
    assert "mos_wiring_ratio = 2.0000" in out
    assert "W (um)" in (gds / "report.txt").read_text()


def test_command_prints_zero_on_a_difference(cases, gds, capsys):
    assert run(cases, gds, kit="kit_width.spice") == 0
    assert "mos_match = 0" in capsys.readouterr().out


@pytest.mark.parametrize("kit", ["kit_garbled.spice", "kit_cut.spice"])
def test_command_fails_on_garbled_input(cases, gds, kit, capsys):
    assert run(cases, gds, kit=kit) == 1
    assert "mos_match" not in capsys.readouterr().out


def test_command_fails_on_missing_netlist(cases, gds, capsys):
    assert pcell.main(["--ours", "ours", "--kit", "kit",
                       "--netlists", str(gds / "absent"),
                       "--ours-netlist", str(gds / "absent" / "ours.spice"),
                       "--gds", str(gds)]) == 1
    assert "mos_match" not in capsys.readouterr().out


def test_command_fails_on_missing_gds(cases, gds, capsys):
    (gds / "kit.gds").unlink()
    assert run(cases, gds) == 1


def test_area_of_an_empty_cell_raises(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("blank")
    library.write_gds(tmp_path / "blank.gds")
    with pytest.raises(ValueError, match="empty"):
        pcell.bounding_area(tmp_path / "blank.gds", "blank")
