# ---------------------------------------------------------------------------
# test_reference.py  testbench IREF source and its corner harness
# ---------------------------------------------------------------------------

import math
import pathlib

import pytest

from mbark import ngspice
from mbark.driver import reference
from mbark.driver.reference import Condition, Point, SourceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference"
SOURCE = ROOT / "benches" / "reference.spice"
FIXED = CASES / "fixed_offset.spice"
IREFS = (135e-6, 150e-6, 165e-6)
CORNER_CASES = (reference.conditions(irefs=IREFS)
                + reference.conditions(vdds=(1.32,), pins=(0.5,), irefs=IREFS))


def point(error=0.0, margins=(0.1, 0.1), resistance=1e6, temperature=27.0):
    condition = Condition("tt", temperature, 1.08, 0.5, 150e-6)
    return Point(condition, 150e-6 * (1.0 + error), margins, resistance)


def figures(**changes):
    """Printed figures of one condition: 150 uA, 10 Mohm, margins 60 and 70 mV."""
    values = {"c0_i0": 150e-6, "c0_i1": 150.0005e-6, "c0_i2": 149.9995e-6,
              "c0_xp1": 0.06, "c0_xp2": 0.07}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


ONE = [Condition("tt", 27.0, 1.08, 0.5, 150e-6)]


# ---------------------------------------------------------------------------
# Picking and the verdict
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_error_picks_the_largest(reverse):
    small, large = point(error=0.002), point(error=-0.004)
    found = [large, small] if reverse else [small, large]
    assert reference.worst_error(found) is large


@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_picks_the_smallest(reverse):
    wide, narrow = point(margins=(0.08, 0.06)), point(margins=(0.05, 0.09))
    found = [narrow, wide] if reverse else [wide, narrow]
    assert reference.least_margin(found) is narrow
    assert (wide.device, narrow.device) == ("xp2", "xp1")


@pytest.mark.parametrize("reverse", [False, True])
def test_least_resistance_picks_the_smallest(reverse):
    high, low = point(resistance=3e6), point(resistance=2e6)
    found = [low, high] if reverse else [high, low]
    assert reference.least_resistance(found) is low


def test_equal_values_give_the_first():
    first, second = point(error=0.003), point(error=0.003, temperature=85.0)
    assert reference.worst_error([first, second]) is first


@pytest.mark.parametrize("found", [[], [point(resistance=math.inf)]])
def test_picking_refuses(found):
    with pytest.raises(SourceError):
        reference.least_resistance(found)


@pytest.mark.parametrize("error, margin, verdict", [
    (0.010001, 0.06,   False),
    (0.009999, 0.06,   True),
    (0.005,    0.0499, False),
    (0.005,    0.0501, True),
])
def test_passes_just_past_each_limit(error, margin, verdict):
    assert reference.passes(error, margin) is verdict


# ---------------------------------------------------------------------------
# Reading the figures
# ---------------------------------------------------------------------------

def test_points_reads_one_condition():
    (found,) = reference.points(figures(), ONE)
    assert found.current == 150e-6
    assert found.margins == (0.06, 0.07)
    assert found.resistance == pytest.approx(10e6, rel=1e-6)


@pytest.mark.parametrize("changes", [
    {"c0_xp2": None},
    {"c0_i1": math.nan},
    {"c0_xp1": math.inf},
    {"c0_i0": 0.0},
    {"c0_i0": -150e-6},
    {"c0_i1": 149.9995e-6, "c0_i2": 150.0005e-6},
])
def test_points_refuses(changes):
    with pytest.raises(SourceError):
        reference.points(figures(**changes), ONE)


def test_run_refuses_no_condition():
    with pytest.raises(SourceError, match="no condition"):
        reference.run(SOURCE.read_text(), "iref_source", [])


@pytest.mark.parametrize("corners", [("tt", "ss"), ("ss", "tt")])
def test_deck_refuses_another_corner(corners):
    with pytest.raises(SourceError, match="another corner"):
        reference.deck("", "iref_source", "tt", reference.conditions(corners=corners))


def test_deck_sets_temperature_after_each_reset():
    group = sorted(reference.conditions(corners=("tt",), irefs=IREFS),
                   key=lambda condition: condition.iref)
    lines = reference.deck("", "iref_source", "tt", group).splitlines()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    assert all(lines[index + 1].startswith("set temp=") for index in resets)


def test_run_refuses_a_transient_op(monkeypatch):
    monkeypatch.setattr(reference.ngspice, "run",
                        lambda *args, **options: ({}, {"run.log": "Note: Transient op started\n"}))
    with pytest.raises(SourceError, match="transient op"):
        reference.run("", "iref_source", ONE)


# ---------------------------------------------------------------------------
# Corner runs
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def source():
    return reference.run(SOURCE.read_text(), "iref_source", CORNER_CASES)


@pytest.fixture(scope="module")
def fixed():
    return reference.run(FIXED.read_text(), "iref_fixed", CORNER_CASES)


def test_source_holds_over_corners(source):
    worst = reference.worst_error(source)
    least = reference.least_margin(source)
    assert len(source) == 81
    assert worst.error <= reference.TOLERANCE, str(worst.condition)
    assert least.margin >= reference.MARGIN_V, str(least.condition)
    assert reference.passes(worst.error, least.margin)
    assert reference.least_resistance(source).resistance > 1e6


def test_fixed_offset_fails(fixed):
    worst = reference.worst_error(fixed)
    assert worst.error > reference.TOLERANCE
    assert not reference.passes(worst.error, reference.least_margin(fixed).margin)

    # low at ss, -40 C and high at ff, 85 C, by more than 20 % everywhere
    for corner, temperature, sign in (("ss", -40.0, -1.0), ("ff", 85.0, 1.0)):
        spread = [sign * (found.current / found.condition.iref - 1.0) for found in fixed
                  if (found.condition.corner, found.condition.temperature)
                  == (corner, temperature)]
        assert len(spread) == 9
        assert min(spread) > 0.2


# A cascode's resistance is about gm2 ro1 ro2, a few hundred times the 1/gds
# of either device, so the step figure is checked against an AC run at 1 kHz.
@pytest.mark.parametrize("condition", [
    Condition("tt", 27.0,  1.08, 0.72, 150e-6),
    Condition("ff", 85.0,  1.08, 0.72, 165e-6),
    Condition("ss", -40.0, 1.08, 0.5,  135e-6),
])
def test_step_resistance_against_ac(condition):
    text = SOURCE.read_text()
    (found,) = reference.run(text, "iref_source", [condition])
    deck = "\n".join([
        "* iref_source output impedance",
        f".lib cornerMOSlv.lib mos_{condition.corner}", text, reference.OPTIONS,
        f"VDD vdd 0 {condition.vdd}", f"VPIN out 0 dc {condition.pin} ac 1",
        f"XDUT out vdd 0 iref_source iref={condition.iref}",
        ".control", f"set temp={condition.temperature:g}", "ac lin 1 1k 1k",
        "let resistance = -1 / real(i(vpin))", "print resistance", ".endc", ".end", ""])
    values, _ = ngspice.run(deck, ["resistance"])
    assert found.resistance == pytest.approx(values["resistance"], rel=0.1)


@pytest.mark.parametrize("case", ["renamed.spice", "garbled.spice"])
def test_broken_source_fails(case):
    with pytest.raises(ngspice.SpiceError):
        reference.run((CASES / case).read_text(), "iref_source", ONE)


def test_unknown_subcircuit_fails():
    with pytest.raises(ngspice.SpiceError):
        reference.run(SOURCE.read_text(), "iref_nothere", ONE)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("netlist, options, status", [
    (SOURCE, [],                       0),
    (FIXED,  ["--name", "iref_fixed"], 1),
])
def test_main_status(capsys, netlist, options, status):
    irefs = ["--iref", "135e-6", "150e-6", "165e-6"]
    assert reference.main([str(netlist), *irefs, *options]) == status
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in lines] == [["worst", "current"], ["least", "margin"],
                                                    ["least", "resistance"]]


def test_main_without_netlist(tmp_path, capsys):
    assert reference.main([str(tmp_path / "none.spice")]) == 2
    assert "none.spice" in capsys.readouterr().err
