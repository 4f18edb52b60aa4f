# ---------------------------------------------------------------------------
# guard_ring.py  closed substrate or well tie ring
# ---------------------------------------------------------------------------

import gdstk

from mbark.tech import RULE, RuleError
from mbark.primitives import arguments
from mbark.primitives.draw import cut_line, port, rect

RING_WIDTH = 0.30      # one contact row with Cnt.c each side
PSD_GROW = 0.05        # pSD beyond the ring diffusion, above pSD.c1


def generate(name, inner_width, inner_height, width=RING_WIDTH, pitch=None,
             kind="ptap"):
    """Draw a ring around an empty inner rectangle; return (cell, subcircuit)."""
    inner_width = arguments.number(inner_width, "inner width")
    inner_height = arguments.number(inner_height, "inner height")
    width = arguments.number(width, "ring width")
    if pitch is not None:
        pitch = arguments.number(pitch, "contact pitch")
    smallest = RULE["Act.b"]
    if min(inner_width, inner_height) < smallest - 1e-9:
        raise RuleError(f"inner side {min(inner_width, inner_height)} um is below "
                        f"Act.b = {smallest} um")
    cell = gdstk.Cell(name)
    draw_ring(cell, kind, (0, 0, inner_width, inner_height), width, pitch)
    port(cell, "Metal1", "B", -width, 0, 0, inner_height)
    return cell, f".subckt {name} B\n.ends {name}\n"


def draw_ring(cell, kind, inner, width=RING_WIDTH, pitch=None):
    """Draw a tie ring whose diffusion starts at the inner box; return its outer box.

    kind "ptap" gives P+ diffusion in pSD, "ntap" gives N+ diffusion in an
    NWell that covers the ring and everything inside it. pitch is the contact
    pitch, by default Cnt.a plus Cnt.b.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind must be ptap or ntap, not {kind!r}")
    narrowest = RULE["Cnt.a"] + 2 * RULE["Cnt.c"]
    if width < narrowest - 1e-9:
        raise RuleError(f"ring width {width} um holds no contact: Cnt.a + 2 Cnt.c "
                        f"= {narrowest:.2f} um")
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),      # bottom
        (outer[0], y1, outer[2], outer[3]),      # top
        (outer[0], y0, x0, y1),                  # left
        (x1, y0, outer[2], y1),                  # right
    ]
    for side in sides:
        rect(cell, "Activ", *side)
        rect(cell, "Metal1", *side)

    cnt, space = RULE["Cnt.a"], RULE["Cnt.b"]
    if pitch is not None:
        if pitch - cnt < space - 1e-9:
            raise RuleError(f"contact pitch {pitch} um leaves less than Cnt.b = "
                            f"{space} um between contacts")
        space = pitch - cnt
    inset = RULE["Cnt.c"]
    for side in sides[:2]:
        cut_line(cell, "Cont", side[0] + inset, side[2] - inset,
                 (side[1] + side[3]) / 2, cnt, space, vertical=False)
    for side in sides[2:]:
        cut_line(cell, "Cont", side[1] + RULE["Cnt.b"], side[3] - RULE["Cnt.b"],
                 (side[0] + side[2]) / 2, cnt, space, vertical=True)

    if kind == "ptap":
        grow = PSD_GROW
        for side in sides:
            rect(cell, "pSD", side[0] - grow, side[1] - grow, side[2] + grow,
                 side[3] + grow)
    else:
        grow = RULE["NW.e"]
        rect(cell, "NWell", outer[0] - grow, outer[1] - grow, outer[2] + grow,
             outer[3] + grow)
    return outer


def tie_reach(activ, inner):
    """Largest distance from a point of the activ box to the nearest ring side."""
    ax0, ay0, ax1, ay1 = activ
    x0, y0, x1, y1 = inner
    if not (x0 <= ax0 and ax1 <= x1 and y0 <= ay0 and ay1 <= y1):
        raise ValueError("the diffusion is not inside the ring")

    def best(low, high, inner_low, inner_high):
        middle = min(max((inner_low + inner_high) / 2, low), high)
        return min(middle - inner_low, inner_high - middle)

    return min(best(ax0, ax1, x0, x1), best(ay0, ay1, y0, y1))


def check_reach(activ, inner, kind):
    rule = "LU.b" if kind == "ptap" else "LU.a"
    reach = tie_reach(activ, inner)
    if reach > RULE[rule]:
        raise RuleError(f"diffusion lies {reach:.3f} um from the ring, beyond "
                        f"{rule} = {RULE[rule]} um")
    return reach
