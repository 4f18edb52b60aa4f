# ---------------------------------------------------------------------------
# cmim_array.py  cap_cmim bypass array on one Metal5 plate
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from mbark.tech import RULE, RuleError, snap_down
from mbark.primitives import arguments, guard_ring
from mbark.primitives.draw import cut_count, port, rect

CARRIER_INSET = 0.35  # TopMetal1 plate inside the MIM, as the kit's PCell draws it
BRIDGE = 2.0          # TopMetal1 bridge between top plates, above TM1.a
GAP = 0.30            # ring clearance around the Metal5 plate


@dataclass
class Units:
    width: float
    length: float
    rows: int
    columns: int
    origins: list       # lower-left corner of every MIM


def check(width, length, rows_count, columns):
    width = arguments.number(width, "unit width")
    length = arguments.number(length, "unit length")
    rows_count = arguments.count(rows_count, "rows")
    columns = arguments.count(columns, "columns")
    for value, what in ((width, "unit width"), (length, "unit length")):
        if value < RULE["MIM.a"] - 1e-9:
            raise RuleError(f"{what} {value} um is below MIM.a = {RULE['MIM.a']} um")
        arguments.on_grid(value, what)
    area = width * length
    if area > RULE["MIM.g"] + 1e-9:
        raise RuleError(f"unit of {area:.1f} um2 is above MIM.g = {RULE['MIM.g']} um2")
    if area < RULE["MIM.f"] - 1e-9:
        raise RuleError(f"unit of {area:.2f} um2 is below MIM.f = {RULE['MIM.f']} um2")
    smallest = 2 * CARRIER_INSET + RULE["TM1.a"]
    if min(width, length) < smallest - 1e-9:
        raise RuleError(f"unit side {min(width, length)} um leaves a top plate under "
                        f"TM1.a = {RULE['TM1.a']} um")
    return width, length, rows_count, columns


def via_offsets(side):
    """Vmim positions along one side of a unit, centred, as the PCell places them."""
    size, pitch = RULE["TV1.a"], 1.26
    margin = CARRIER_INSET + RULE["TV1.d"]
    count = cut_count(side - 2 * margin, size, pitch - size)
    if count < 1:
        raise RuleError(f"unit side {side} um holds no Vmim")
    span = count * size + (count - 1) * (pitch - size)
    first = snap_down((side - span) / 2)
    return [first + index * pitch for index in range(count)]


def draw_units(cell, width, length, rows_count, columns):
    """MIMs, their top plates and vias, and the shared Metal5 plate."""
    pitch_x = width + RULE["MIM.b"] + 2 * CARRIER_INSET
    pitch_y = length + RULE["MIM.b"] + 2 * CARRIER_INSET
    origins = [(column * pitch_x, row * pitch_y)
               for row in range(rows_count) for column in range(columns)]
    xs, ys = via_offsets(width), via_offsets(length)
    for x0, y0 in origins:
        rect(cell, "MIM", x0, y0, x0 + width, y0 + length)
        rect(cell, "TopMetal1", x0 + CARRIER_INSET, y0 + CARRIER_INSET,
             x0 + width - CARRIER_INSET, y0 + length - CARRIER_INSET)
        for dx in xs:
            for dy in ys:
                rect(cell, "Vmim", x0 + dx, y0 + dy, x0 + dx + RULE["TV1.a"],
                     y0 + dy + RULE["TV1.a"])
    right = origins[-1][0] + width
    top = origins[-1][1] + length
    rect(cell, "Metal5", -RULE["MIM.c"], -RULE["MIM.c"], right + RULE["MIM.c"],
         top + RULE["MIM.c"])
    return Units(width, length, rows_count, columns, origins)


def wire(cell, units):
    """Top-plate bridges, ring and ports."""
    width, length = units.width, units.length
    for index, (x0, y0) in enumerate(units.origins):
        column = index % units.columns
        row = index // units.columns
        if column + 1 < units.columns:
            middle = y0 + length / 2
            rect(cell, "TopMetal1", x0 + width - CARRIER_INSET, middle - BRIDGE / 2,
                 x0 + width + RULE["MIM.b"] + 3 * CARRIER_INSET, middle + BRIDGE / 2)
        if column == 0 and row + 1 < units.rows:
            middle = x0 + width / 2
            rect(cell, "TopMetal1", middle - BRIDGE / 2, y0 + length - CARRIER_INSET,
                 middle + BRIDGE / 2, y0 + length + RULE["MIM.b"] + 3 * CARRIER_INSET)

    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = (x0 - GAP, y0 - GAP, x1 + GAP, y1 + GAP)
    guard_ring.draw_ring(cell, "ptap", inner)

    first_x, first_y = units.origins[0]
    port(cell, "TopMetal1", "PLUS", first_x + CARRIER_INSET, first_y + CARRIER_INSET,
         first_x + width - CARRIER_INSET, first_y + length - CARRIER_INSET)
    port(cell, "Metal5", "MINUS", -RULE["MIM.c"], -RULE["MIM.c"], width + RULE["MIM.c"],
         -0.1)
    port(cell, "Metal1", "B", inner[0] - guard_ring.RING_WIDTH, inner[1], inner[0],
         inner[3])


def subcircuit(name, units):
    lines = [f".subckt {name} PLUS MINUS B"]
    for index in range(len(units.origins)):
        lines.append(f"XC{index + 1} PLUS MINUS cap_cmim w={units.width:.4g}u "
                     f"l={units.length:.4g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def generate(name, width, length, rows, columns):
    """Draw the array and return (cell, subcircuit text)."""
    width, length, rows_count, columns = check(width, length, rows, columns)
    cell = gdstk.Cell(name)
    units = draw_units(cell, width, length, rows_count, columns)
    wire(cell, units)
    return cell, subcircuit(name, units)


def capacitance(units, area_ff=1.5, perimeter_ff=0.04):
    """Hand value (fF) from the kit's area and perimeter coefficients."""
    unit = area_ff * units.width * units.length \
        + perimeter_ff * 2 * (units.width + units.length)
    return unit * len(units.origins)
