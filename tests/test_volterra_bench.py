# ---------------------------------------------------------------------------
# test_volterra_bench.py  the volterra command bench's printed figures
# ---------------------------------------------------------------------------

import pytest

from mbark.volterra import bench, check, driver


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt driver RFIN RFOUT RFLOAD SRC VDD VSS IREF\n.ends driver\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", cells), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    levels = [check.Level(dbm, 45.0, 44.5 + 0.1 * dbm / 10, dbm - 45.0)
              for dbm in check.LEVELS_DBM]
    monkeypatch.setattr(bench, "reference_levels", lambda header: levels)
    return levels


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def test_a_flat_tile_leaves_the_driver_figures_out(signoff_run, capsys, monkeypatch):
    def flat(tile):
        raise driver.ModelError("cells.spice holds no driver_stack D G1 G2 S B")
    monkeypatch.setattr(bench, "driver_levels", flat)
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    found = figures(out)
    assert "reference_error_db" in found and "reference_slope_db_per_db" in found
    assert not {"model_dbc", "error_db", "slope_db_per_db"} & set(found)
    assert "the driver is not modelled" in err


def test_both_stages_printed(signoff_run, capsys, monkeypatch):
    monkeypatch.setattr(bench, "driver_levels", lambda tile: (46.0, signoff_run))
    assert bench.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert {"model_dbc", "error_db", "slope_db_per_db", "reference_error_db"} <= set(found)
    assert found["model_dbc"] == 46.0


def test_missing_settings_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
