# ---------------------------------------------------------------------------
# centroid_pair.py  common-centroid pair in one row with end dummies
# ---------------------------------------------------------------------------

import gdstk

from mbark.primitives import arguments, row as rows


def pattern(repeats):
    """ABBA repeated, so that the centroids of A and B coincide."""
    return ["DA", "DB", "DB", "DA"] * repeats


def generate(name, kind, width, length, unit_fingers, repeats, current_ma):
    """Draw the pair and return (cell, subcircuit text); current is per device."""
    repeats = arguments.count(repeats, "repeats")
    current_ma = arguments.number(current_ma, "current")
    devices = {"DA": rows.Device("DA", "GA", current_ma),
               "DB": rows.Device("DB", "GB", current_ma)}
    row = rows.Row(kind, width, length, pattern(repeats), unit_fingers, devices)
    cell = gdstk.Cell(name)
    rows.draw(cell, row)
    return cell, rows.subcircuit(name, row, ["DA", "DB", "GA", "GB", "S", "B"])
