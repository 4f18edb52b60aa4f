# ---------------------------------------------------------------------------
# test_merged_check.py  comparison of the merged and Magic's netlist runs
# ---------------------------------------------------------------------------

import pytest

from conftest import load_study


def study():
    return load_study("merged_check")


def runs(changes=()):
    """Two equal runs of two points; changes maps (point, figure) to a new
    value of the merged run."""
    base = {("tt", "i135u_ls0_lg0"): {"s21_db": 10.5, "s11_db": -10.2, "mu_min": 1.01},
            ("tt", "ripple"): {"sideband_dbc": 45.0}}
    merged = {point: dict(figures) for point, figures in base.items()}
    magic = {point: dict(figures) for point, figures in base.items()}
    for (point, name), value in dict(changes).items():
        merged[point][name] = value
    return merged, magic


def within(rows, name):
    return [row[-1] for row in rows if row[1] == name]


@pytest.mark.parametrize("name, point, base, limit", [
    ("s21_db", ("tt", "i135u_ls0_lg0"), 10.5, 0.05),
    ("s11_db", ("tt", "i135u_ls0_lg0"), -10.2, 0.05),
    ("mu_min", ("tt", "i135u_ls0_lg0"), 1.01, 0.002),
    ("sideband_dbc", ("tt", "ripple"), 45.0, 0.2),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_case_just_past_each_limit(name, point, base, limit, sign):
    check = study()
    inside, _ = check.compare(*runs({(point, name): base + sign * limit * 0.99}))
    assert within(inside, name) == [True]
    outside, _ = check.compare(*runs({(point, name): base + sign * limit * 1.02}))
    assert within(outside, name) == [False]


def test_op1db_limit():
    check = study()
    merged = {("tt 1.08 V", "p1db"): {"op1db_dbm": 4.5}}
    assert check.compare(merged, {("tt 1.08 V", "p1db"): {"op1db_dbm": 4.699}})[0][0][-1]
    assert not check.compare(merged, {("tt 1.08 V", "p1db"): {"op1db_dbm": 4.702}})[0][0][-1]


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_in_both_orders(order):
    check = study()
    small, large = 10.51, 10.44
    points = [("tt", "i135u_ls0_lg0"), ("ss_hot", "i135u_ls0_lg0")]
    merged = {point: {"s21_db": 10.5} for point in points}
    magic = {points[order]: {"s21_db": small}, points[1 - order]: {"s21_db": large}}
    _, largest = check.compare(merged, magic)
    point, difference = largest["s21_db"]
    assert point == points[1 - order]
    assert difference == pytest.approx(10.5 - large)


def test_missing_points_and_figures_refused():
    check = study()
    merged, magic = runs()
    del magic[("tt", "ripple")]
    with pytest.raises(check.CheckError, match="points"):
        check.compare(merged, magic)
    merged, magic = runs()
    del magic[("tt", "i135u_ls0_lg0")]["mu_min"]
    with pytest.raises(check.CheckError, match="different figures"):
        check.compare(merged, magic)
    merged, magic = runs()
    merged[("tt", "ripple")] = {"carrier_dbm": 1.0}
    magic[("tt", "ripple")] = {"carrier_dbm": 1.0}
    with pytest.raises(check.CheckError, match="no limit"):
        check.compare(merged, magic)
    with pytest.raises(check.CheckError, match="no figure"):
        check.compare({}, {})


def test_missing_netlist_refused(tmp_path):
    check = study()
    with pytest.raises(SystemExit):
        check.main(["--merged", str(tmp_path / "none.spice"), "--sparam-only",
                    "--out", str(tmp_path)])
