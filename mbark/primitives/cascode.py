# ---------------------------------------------------------------------------
# cascode.py  sg13_lv_nmos cascode stack on shared diffusion
# ---------------------------------------------------------------------------
#
# Each finger is a lower gate G1 and an upper gate G2 on one diffusion, with
# the middle node as uncontacted diffusion between them. Fingers alternate
# S-G1-M-G2-D-G2-M-G1-S, so source and drain columns are shared by
# neighbours. G1 is strapped under the row and G2 above it, and the source
# and drain leave on Metal2 buses that cross those straps.

import gdstk

from mbark.tech import RULE, RuleError, check_cuts, check_metal, metal_width_for, snap_up
from mbark.primitives import arguments, columns, guard_ring
from mbark.primitives.columns import STRIP
from mbark.primitives.draw import cut_line, port, rect

STRAP = 0.26          # Metal1 gate strap, one contact row with M1.c1 each side
BAR = 0.30            # poly bar, one contact row with Cnt.d each side
BUS_GAP = 0.30        # Metal2 bus beyond the gate strap, to keep coupling down
GAP = 0.30            # ring clearance around everything drawn


def generate(name, width, length, fingers, current_ma, middle=None):
    """Draw the stack and return (cell, subcircuit text).

    fingers counts the lower (or upper) gates; middle is the uncontacted
    diffusion between the two gates of a finger, Gat.b by default.
    """
    width, length = arguments.finger(width, length)
    fingers = arguments.count(fingers, "fingers")
    current_ma = arguments.number(current_ma, "design current")
    if current_ma < 0:
        raise ValueError(f"design current must not be negative, not {current_ma}")
    middle = RULE["Gat.b"] if middle is None else arguments.number(middle, "middle diffusion")
    if middle < RULE["Gat.b"] - 1e-9:
        raise RuleError(f"middle diffusion {middle} um is below Gat.b = {RULE['Gat.b']} um")

    cell = gdstk.Cell(name)
    draw(cell, width, length, fingers, current_ma, middle)
    return cell, subcircuit(name, width, length, fingers)


def subcircuit(name, width, length, fingers):
    lines = [f".subckt {name} D G1 G2 S B"]
    for index in range(1, fingers + 1):
        lines.append(f"XL{index} M{index} G1 S B sg13_lv_nmos w={width:.4g}u "
                     f"l={length:.4g}u ng=1")
        lines.append(f"XU{index} D G2 M{index} B sg13_lv_nmos w={width:.4g}u "
                     f"l={length:.4g}u ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def merged_subcircuit(name, width, length, fingers):
    """The stack as two devices of fingers gates with one middle net.

    Every finger pair of the drawn stack is the same, so the pairs' middle
    nodes rest at one voltage and joining them changes no current. The kit
    then counts the shared source and drain columns of a multi-finger
    device, as the stack draws them, instead of an isolated device's end
    diffusions at every finger.
    """
    width, length = arguments.finger(width, length)
    fingers = arguments.count(fingers, "fingers")
    total = f"w={width * fingers:.6g}u l={length:.4g}u ng={fingers}"
    return "\n".join([f".subckt {name} D G1 G2 S B",
                      f"XL1 M G1 S B sg13_lv_nmos {total}",
                      f"XU1 D G2 M B sg13_lv_nmos {total}",
                      f".ends {name}"]) + "\n"


def draw(cell, width, length, fingers, current_ma, middle):
    contacted = 2 * RULE["Cnt.f"] + RULE["Cnt.a"]
    pitch = contacted + 2 * length + middle
    column_x = [RULE["Cnt.c"] + RULE["Cnt.a"] / 2 + index * pitch
                for index in range(fingers + 1)]
    first_gate = RULE["Cnt.a"] / 2 + RULE["Cnt.f"]
    lower_x, upper_x = [], []
    for index in range(fingers):
        near = column_x[index] + first_gate
        far = near + length + middle
        if index % 2 == 0:
            lower_x.append(near)
            upper_x.append(far)
        else:
            upper_x.append(near)
            lower_x.append(far)
    activ_right = column_x[-1] + RULE["Cnt.a"] / 2 + RULE["Cnt.c"]

    # currents
    per_finger = current_ma / fingers
    column_current = [per_finger * (1 if index in (0, fingers) else 2)
                      for index in range(fingers + 1)]
    worst = max(column_current)

    # diffusion, contacts and strips
    cnt, cnt_space = RULE["Cnt.a"], RULE["Cnt.b"]
    via, via_space = RULE["V1.a"], RULE["V1.b"]
    rect(cell, "Activ", 0, 0, activ_right, width)
    extent = columns.draw(cell, column_x, width, worst)
    strip_low, strip_high = extent.strip_low, extent.strip_high
    via_low, via_high, vias = extent.via_low, extent.via_high, extent.vias
    check_cuts("Via1", vias, worst, "source or drain column")
    riser = metal_width_for("Metal2", worst)
    check_metal("Metal2", riser, worst, "column riser")
    if pitch - riser < RULE["Mn.b"]:
        raise RuleError(f"risers of {riser} um break Mn.b on a {pitch:.2f} um pitch")

    # gate bars and straps
    bottom_high = -RULE["Gat.c"] - RULE["Gat.b"]
    bottom_low = bottom_high - BAR
    top_low = width + RULE["Gat.c"] + RULE["Gat.b"]
    top_high = top_low + BAR
    for x in lower_x:
        rect(cell, "GatPoly", x, bottom_low, x + length, width + RULE["Gat.c"])
    for x in upper_x:
        rect(cell, "GatPoly", x, -RULE["Gat.c"], x + length, top_high)
    straps = {}
    for name, xs, low, high in (("G1", lower_x, bottom_low, bottom_high),
                                ("G2", upper_x, top_low, top_high)):
        centre = (low + high) / 2
        left = xs[0] + length / 2 - cnt / 2
        right = xs[-1] + length / 2 + cnt / 2
        rect(cell, "GatPoly", min(xs[0], left - RULE["Cnt.d"]), low,
             max(xs[-1] + length, right + RULE["Cnt.d"]), high)
        for x in xs:
            cut_line(cell, "Cont", x + length / 2 - 1, x + length / 2 + 1, centre,
                     cnt, cnt_space, vertical=False, count=1)
        strap = (left - RULE["M1.c1"], centre - STRAP / 2, right + RULE["M1.c1"],
                 centre + STRAP / 2)
        rect(cell, "Metal1", *strap)
        straps[name] = strap

    # buses
    source_width = metal_width_for("Metal2", current_ma)
    drain_width = metal_width_for("Metal2", current_ma)
    check_metal("Metal2", source_width, current_ma, "source bus")
    source_high = snap_up(straps["G1"][1] - BUS_GAP)
    source_low = source_high - source_width
    drain_low = snap_up(straps["G2"][3] + BUS_GAP)
    drain_high = drain_low + drain_width

    # columns
    for index, x in enumerate(column_x):
        rect(cell, "Metal1", x - STRIP / 2, strip_low, x + STRIP / 2, strip_high)
        cut_line(cell, "Via1", via_low, via_high, x, via, via_space, vertical=True,
                 count=vias)
        if index % 2 == 0:
            rect(cell, "Metal2", x - riser / 2, source_low, x + riser / 2,
                 via_high + RULE["Mn.c1"])
        else:
            rect(cell, "Metal2", x - riser / 2, via_low - RULE["Mn.c1"], x + riser / 2,
                 drain_high)
    sources = column_x[0::2]
    drains = column_x[1::2]
    rect(cell, "Metal2", sources[0] - riser / 2, source_low, sources[-1] + riser / 2,
         source_high)
    rect(cell, "Metal2", drains[0] - riser / 2, drain_low, drains[-1] + riser / 2,
         drain_high)

    # ring
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = (x0 - GAP, y0 - GAP, x1 + GAP, y1 + GAP)
    guard_ring.check_reach((0, 0, activ_right, width), inner, "ptap")
    guard_ring.draw_ring(cell, "ptap", inner)

    # ports
    port(cell, "Metal2", "D", drains[0] - riser / 2, drain_low, drains[-1] + riser / 2,
         drain_high)
    port(cell, "Metal2", "S", sources[0] - riser / 2, source_low,
         sources[-1] + riser / 2, source_high)
    port(cell, "Metal1", "G1", *straps["G1"])
    port(cell, "Metal1", "G2", *straps["G2"])
    port(cell, "Metal1", "B", inner[0] - guard_ring.RING_WIDTH, inner[1], inner[0],
         inner[3])
    return cell
