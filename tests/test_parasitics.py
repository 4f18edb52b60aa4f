# ---------------------------------------------------------------------------
# test_parasitics.py  wire inductance, resistance and plate capacitance
# ---------------------------------------------------------------------------

import math
import pathlib

import pytest

from mbark.driver import parasitics

CASES = pathlib.Path(__file__).parent / "cases" / "parasitics"


@pytest.fixture(scope="module")
def rules():
    return parasitics.coefficients(parasitics.default_rules())


# ---------------------------------------------------------------------------
# Inductance
# ---------------------------------------------------------------------------

def test_grover_by_hand():
    # 100 um by 10 um by 3 um: l = 0.01 cm, w + t = 0.0013 cm
    nanohenry = 0.02 * (math.log(0.02 / 0.0013) + 0.5 + 0.2235 * 0.13)
    assert parasitics.bar_inductance(100, 10, 3) == pytest.approx(nanohenry * 1e-9,
                                                                 rel=1e-12)
    assert parasitics.bar_inductance(100, 10, 3) == pytest.approx(65.25e-12, rel=1e-3)


def test_double_length():
    single = parasitics.bar_inductance(100, 10, 3)
    double = parasitics.bar_inductance(200, 10, 3)
    assert 2 < double / single < 2.5


@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_wider_bar_less_inductance(first, second):
    one = parasitics.bar_inductance(100, first, 3)
    other = parasitics.bar_inductance(100, second, 3)
    assert one != other
    assert (one > other) == (first < second)


def test_segment_inductance_thickness():
    assert parasitics.segment_inductance("TopMetal2", 150, 8) \
        == parasitics.bar_inductance(150, 8, 3.0)


# ---------------------------------------------------------------------------
# Resistance
# ---------------------------------------------------------------------------

def test_resistance_by_hand():
    # 20 squares of 0.011 ohm
    assert parasitics.segment_resistance("TopMetal2", 200, 10) \
        == pytest.approx(0.22, rel=1e-12)


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def test_kit_coefficients(rules):
    assert rules["metal7"] == (3.233, 31.175)
    assert rules["metal5"] == (7.136, 27.527)
    assert rules["metal2"] == (18.18, 34.798)
    assert list(rules) == [f"metal{index}" for index in range(1, 8)]


def test_first_variant_only(rules):
    # the corner variants follow, with metal7 at 3.543 first
    text = parasitics.default_rules().read_text()
    assert "defaultareacap     allm7 metal7 3.543" in text
    assert rules["metal7"][0] != 3.543


def test_pad_capacitance(rules):
    # 80 um TopMetal2 square: 6400 * 3.233 + 320 * 31.175 aF
    attofarad = 6400 * 3.233 + 320 * 31.175
    capacitance = parasitics.plate_capacitance("TopMetal2", 80, 80, rules)
    assert capacitance == pytest.approx(attofarad * 1e-18, rel=1e-12)
    assert capacitance == pytest.approx(30.67e-15, rel=1e-3)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

BAD_SIZES = [(0, 10), (100, -10), (math.nan, 10), (100, math.inf), ("100", 10),
             (True, 10), (100, None)]


@pytest.mark.parametrize("length, width", BAD_SIZES)
def test_bad_sizes(length, width, rules):
    with pytest.raises(ValueError):
        parasitics.bar_inductance(length, width, 3)
    with pytest.raises(ValueError):
        parasitics.segment_inductance("Metal1", length, width)
    with pytest.raises(ValueError):
        parasitics.segment_resistance("Metal1", length, width)
    with pytest.raises(ValueError):
        parasitics.plate_capacitance("Metal1", width, length, rules)


@pytest.mark.parametrize("thickness", [0, -3, math.nan, "3", False])
def test_bad_thickness(thickness):
    with pytest.raises(ValueError, match="thickness"):
        parasitics.bar_inductance(100, 10, thickness)


def test_unknown_metal(rules):
    for call in (lambda: parasitics.segment_inductance("Metal9", 100, 10),
                 lambda: parasitics.segment_resistance("Metal9", 100, 10),
                 lambda: parasitics.plate_capacitance("Metal9", 100, 10, rules)):
        with pytest.raises(ValueError, match="Metal9.*Metal1, Metal2.*TopMetal2"):
            call()


def test_missing_perimeter_line():
    with pytest.raises(ValueError, match="no defaultperimeter line for metal7"):
        parasitics.coefficients(CASES / "no_metal7_perimeter.tech")


def test_garbled_number():
    with pytest.raises(ValueError, match="'11.9.94' is not a number"):
        parasitics.coefficients(CASES / "garbled_number.tech")


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        parasitics.coefficients(tmp_path / "absent.tech")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        parasitics.default_rules()
