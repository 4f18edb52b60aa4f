# ---------------------------------------------------------------------------
# mirror.py  current mirror in one row with end dummies
# ---------------------------------------------------------------------------

import gdstk

from mbark.primitives import arguments, row as rows


def pattern(reference_units, output_units):
    """Unit order: the reference in the middle, each output split about it."""
    left, right = [], []
    for index, count in enumerate(output_units, 1):
        for unit in range(count):
            (left if unit % 2 == 0 else right).append(f"OUT{index}")
    return left[::-1] + ["REF"] * reference_units + right


def generate(name, kind, width, length, unit_fingers, reference_units, output_units,
             reference_ma):
    """Draw the mirror and return (cell, subcircuit text).

    The reference is diode-connected inside the cell. Output k carries
    output_units[k] / reference_units times the reference current.
    """
    reference_units = arguments.count(reference_units, "reference units")
    if not isinstance(output_units, (list, tuple)) or not output_units:
        raise TypeError(f"output units must be a list of counts, not {output_units!r}")
    output_units = [arguments.count(count, "output units") for count in output_units]
    reference_ma = arguments.number(reference_ma, "reference current")
    devices = {"REF": rows.Device("REF", "REF", reference_ma)}
    for index, count in enumerate(output_units, 1):
        devices[f"OUT{index}"] = rows.Device(f"OUT{index}", "REF",
                                             reference_ma * count / reference_units)
    row = rows.Row(kind, width, length, pattern(reference_units, output_units),
                   unit_fingers, devices, diode=["REF"])
    cell = gdstk.Cell(name)
    rows.draw(cell, row)
    ports = ["REF"] + [f"OUT{index}" for index in range(1, len(output_units) + 1)]
    return cell, rows.subcircuit(name, row, ports + ["S", "B"])
