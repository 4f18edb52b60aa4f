# ---------------------------------------------------------------------------
# test_tech.py  metal spacing rules at their width and run limits
# ---------------------------------------------------------------------------

import pytest

from mbark import tech
from mbark.tech import RULE


# ---------------------------------------------------------------------------
# Wide lines, above 10 um of width and of run
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("space, rule", [(tech.metal1_space, "M1"), (tech.metal2_space, "Mn")])
def test_wide_line_spacing_just_past_ten_micrometres(space, rule):
    assert space(10.0, 0.2, 11.0) == RULE[f"{rule}.e"]
    assert space(10.005, 0.2, 11.0) == RULE[f"{rule}.f"]
    assert space(0.2, 10.005, 11.0) == RULE[f"{rule}.f"]
    assert space(10.005, 0.2, 10.0) == RULE[f"{rule}.e"]
    assert space(10.005, 0.2, 10.005) == RULE[f"{rule}.f"]


# ---------------------------------------------------------------------------
# Wider lines on a run above 1 um
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("space, rule, width", [(tech.metal1_space, "M1", 0.30),
                                                (tech.metal2_space, "Mn", 0.39)])
def test_wider_line_spacing_just_past_its_width(space, rule, width):
    assert space(width, 0.2, 2.0) == RULE[f"{rule}.b"]
    assert space(width + 0.005, 0.2, 2.0) == RULE[f"{rule}.e"]
    assert space(0.2, width + 0.005, 2.0) == RULE[f"{rule}.e"]
    assert space(width + 0.005, 0.2, 1.0) == RULE[f"{rule}.b"]
    assert space(width + 0.005, 0.2, 1.005) == RULE[f"{rule}.e"]
