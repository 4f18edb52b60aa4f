# ---------------------------------------------------------------------------
# test_layout_estimate.py  summary and wide bench of the layout estimate study
# ---------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STUDIES = ROOT / "benches" / "studies"

# the study imports stability from its own folder
sys.path.insert(0, str(STUDIES))

TAGS = [f"i{iref}_ls{ls}_lg{lg}" for iref in ("135u", "165u") for ls in (0, 1)
        for lg in (0, 1)]
CORNERS = ("ff_cold", "ss_hot", "tt")
HELD = ("i135u_ls0_lg1", "i165u_ls0_lg1")       # ff_cold, LS_min, LG_max
HOT = ("i135u_ls1_lg0", "i135u_ls1_lg1")        # ss_hot, IREF -10 %, LS_max


def layout_study():
    path = STUDIES / "layout_estimate.py"
    spec = importlib.util.spec_from_file_location("layout_estimate", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rows(changes=()):
    """Every corner and tag with plain figures; changes maps (corner, tag) to keys."""
    changes = dict(changes)
    found = []
    for corner in CORNERS:
        for tag in TAGS:
            row = {"corner": corner, "tag": tag, "s21_db": 11.0, "s11_db": -14.0,
                   "mu_min": 1.2, "mu_hz": 5e9, "mu_rf_min": 1.3, "mu_rf_hz": 6e9,
                   "stop_hz": 2.09e11}
            row.update(changes.get((corner, tag), {}))
            found.append(row)
    return found


def decoys():
    """Lower mu and S21 off the rows that summary() reads."""
    found = {}
    for corner in CORNERS:
        for tag in TAGS:
            if corner == "ff_cold" and tag in HELD:
                continue
            found[(corner, tag)] = {"mu_min": 0.5, "mu_rf_min": 0.6}
            if not (corner == "ss_hot" and tag in HOT):
                found[(corner, tag)]["s21_db"] = 3.0
    return found


# ---------------------------------------------------------------------------
# Summary, unequal runs in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lower", [0, 1])
def test_least_mu_of_the_held_runs(lower):
    changes = decoys()
    changes[("ff_cold", HELD[lower])] = {"mu_min": 1.01, "mu_hz": 7.5e9, "mu_rf_min": 1.02}
    changes[("ff_cold", HELD[1 - lower])] = {"mu_min": 1.04, "mu_hz": 3e9,
                                             "mu_rf_min": 1.05}
    lines, holds = layout_study().summary(rows(changes))
    iref = ("IREF -10 %", "IREF +10 %")[lower]
    assert lines[0] == (f"mu_min 1.010000 at 7.5 GHz (ff_cold, {iref}, LS_min, LG_max), "
                        "sweep to 209 GHz")
    assert lines[1] == "least mu above 1 GHz 1.020000"
    assert holds


@pytest.mark.parametrize("lower", [0, 1])
def test_least_s21_of_the_hot_runs(lower):
    changes = decoys()
    changes[("ss_hot", HOT[lower])] = {"s21_db": 9.5}
    changes[("ss_hot", HOT[1 - lower])] = {"s21_db": 9.75}
    lines, _ = layout_study().summary(rows(changes))
    lg = ("LG_min", "LG_max")[lower]
    assert lines[2] == f"S21 at ss_hot 9.500 dB (IREF -10 %, LS_max, {lg})"


@pytest.mark.parametrize("higher", [0, 1])
def test_greatest_s11_of_all_runs(higher):
    runs = [("tt", "i165u_ls1_lg0"), ("ff_cold", "i135u_ls0_lg0")]
    changes = {runs[higher]: {"s11_db": -8.0}, runs[1 - higher]: {"s11_db": -8.5}}
    lines, _ = layout_study().summary(rows(changes))
    wanted = ("tt, IREF +10 %, LS_max, LG_min", "ff_cold, IREF -10 %, LS_min, LG_min")
    assert lines[3] == f"S11 worst -8.000 dB ({wanted[higher]})"


@pytest.mark.parametrize("mu, holds", [(1.0, True), (0.9999, False)])
def test_mu_holds_at_one(mu, holds):
    changes = {("ff_cold", tag): {"mu_min": mu} for tag in HELD}
    assert layout_study().summary(rows(changes))[1] is holds


@pytest.mark.parametrize("missing", HELD)
def test_a_missing_held_run_is_refused(missing):
    found = [row for row in rows()
             if (row["corner"], row["tag"]) != ("ff_cold", missing)]
    with pytest.raises(ValueError, match="1 runs at ff_cold, LS_min, LG_max, not 2"):
        layout_study().summary(found)


# ---------------------------------------------------------------------------
# Wide bench
# ---------------------------------------------------------------------------

def test_wide_bench_runs_to_200_ghz():
    study = layout_study()
    text = study.wide_bench()
    assert text.count(study.WIDE) == 2
    assert text.count("2.0903126163759e11") == 2
    assert "6.0285274370111e10" not in text
    assert text.rstrip().endswith(".end")


# ---------------------------------------------------------------------------
# Drawn paths in place of the floorplan's
# ---------------------------------------------------------------------------

def path_entry(name, length, start="SRC", end="src_mid"):
    return {"name": name, "kind": "port", "net": "SRC", "start": start, "end": end,
            "metal": "TopMetal2", "length": length, "width": 10.0}


def test_drawn_paths_replace_the_plan(tmp_path):
    study = layout_study()
    from mbark.driver import netlist
    planned = netlist.load()
    drop = next(entry for entry in planned["floorplan"]["path"]
                if entry["name"] == "src_drop")
    longer = dict(drop, length=drop["length"] * 2)
    segments = [longer if entry["name"] == "src_drop" else entry
                for entry in planned["floorplan"]["path"]]
    drawn_file = tmp_path / "paths.toml"
    drawn_file.write_text("".join(
        "[[path]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"')
                               for key, value in entry.items()) + "\n"
        for entry in segments))
    laid = study.drawn(planned, drawn_file)
    assert planned["floorplan"]["path"] != laid["floorplan"]["path"]
    table = {row[0]: row for row in study.path_table(planned, laid)}
    _, net, kind, old, new = table["src_drop"]
    assert (net, kind) == ("SRC", "port")
    # twice the length: more than twice the inductance (Grover, the log grows)
    assert new > 2 * old
    others = [row for name, row in table.items()
              if name != "src_drop" and not name.startswith("sum")]
    assert all(row[3] == row[4] for row in others)
    assert table["sum port"] is not None


def test_a_path_in_one_plan_only(tmp_path):
    study = layout_study()
    from mbark.driver import netlist
    planned = netlist.load()
    segments = planned["floorplan"]["path"] + [path_entry("src_extra", 10.0,
                                                          "src_mid", "src_far")]
    laid = study.merge(planned, {})
    laid["floorplan"]["path"] = segments
    rows = study.path_table(planned, laid)
    extra = [row for row in rows if row[0] == "src_extra"]
    assert extra and extra[0][3] is None and extra[0][4] > 0
    # and the other way round
    back = [row for row in study.path_table(laid, planned) if row[0] == "src_extra"]
    assert back[0][3] > 0 and back[0][4] is None


def test_drawn_file_missing_or_empty(tmp_path):
    study = layout_study()
    from mbark.driver import netlist
    with pytest.raises(OSError):
        study.drawn(netlist.load(), tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text("# no path\n")
    with pytest.raises(ValueError):
        study.drawn(netlist.load(), empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[path]\nname = 1\n")
    with pytest.raises(ValueError):
        study.drawn(netlist.load(), garbled)
