# ---------------------------------------------------------------------------
# bond_pad.py  TopMetal2 bond pad with passivation opening
# ---------------------------------------------------------------------------
#
# The pad is a TopMetal2 square with the kit's dfpad marker over it and a
# passivation opening Pas.c inside its edge. Nothing lies under it, so its
# only capacitance is TopMetal2 to the substrate, and the tile joins it on
# TopMetal2 from outside the marker.

import gdstk

from mbark.tech import RULE, RuleError
from mbark.primitives import arguments
from mbark.primitives.draw import port, rect


def generate(name, size):
    """Draw a square pad of this TopMetal2 side (um); return (cell, subcircuit)."""
    size = arguments.on_grid(arguments.number(size, "pad size"), "pad size")
    opening = size - 2 * RULE["Pas.c"]
    if opening < RULE["Pad.aR"] - 1e-9:
        raise RuleError(f"pad of {size} um opens {opening:.2f} um, below Pad.aR = "
                        f"{RULE['Pad.aR']} um")
    if opening > RULE["Pad.a1"] + 1e-9:
        raise RuleError(f"pad of {size} um opens {opening:.2f} um, above Pad.a1 = "
                        f"{RULE['Pad.a1']} um")

    cell = gdstk.Cell(name)
    rect(cell, "TopMetal2", 0, 0, size, size)
    rect(cell, "dfpad", 0, 0, size, size)
    inset = RULE["Pas.c"]
    rect(cell, "Passiv", inset, inset, size - inset, size - inset)
    port(cell, "TopMetal2", "PAD", inset, inset, size - inset, size - inset)
    return cell, f".subckt {name} PAD\n.ends {name}\n"
