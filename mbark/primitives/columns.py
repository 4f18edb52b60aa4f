# ---------------------------------------------------------------------------
# columns.py  source and drain contact columns with room for Via1
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from mbark.tech import RULE, check_cuts, check_metal
from mbark.primitives.draw import cut_count, cut_line

STRIP = 0.21          # Metal1 on a column, wide enough for Via1


@dataclass
class Columns:
    strip_low: float      # Metal1 strip extent, covering contacts and vias
    strip_high: float
    via_low: float        # span that holds the Via1 cuts
    via_high: float
    vias: int             # Via1 cuts that fit a column


def draw(cell, column_x, width, worst_ma):
    """Contacts on every column of a diffusion of this width; return the extent.

    The worst column current is checked against JMAXCNT and the strip's
    Metal1 limit. The strips themselves are left to the caller, which knows
    where each one runs.
    """
    cnt, space = RULE["Cnt.a"], RULE["Cnt.b"]
    contacts = cut_count(width - 2 * RULE["Cnt.c"], cnt, space)
    check_cuts("Cont", contacts, worst_ma, "source or drain column")
    check_metal("Metal1", STRIP, worst_ma, "source or drain column")
    for x in column_x:
        placed = cut_line(cell, "Cont", RULE["Cnt.c"], width - RULE["Cnt.c"], x,
                          cnt, space, vertical=True)
    low = placed[0][1] - RULE["M1.c1"]
    high = placed[-1][3] + RULE["M1.c1"]

    via, via_space = RULE["V1.a"], RULE["V1.b"]
    span = max(high - low, via + 2 * RULE["V1.c1"]) - 2 * RULE["V1.c1"]
    via_low = (low + high) / 2 - span / 2
    via_high = via_low + span
    return Columns(min(low, via_low - RULE["V1.c1"]), max(high, via_high + RULE["V1.c1"]),
                   via_low, via_high, cut_count(span, via, via_space))
