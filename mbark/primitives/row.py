# ---------------------------------------------------------------------------
# row.py  one row of matched devices with end dummies
# ---------------------------------------------------------------------------
#
# The row is a shared diffusion of 2-finger pitch units. Every unit belongs to
# one device, whose gate and drain leave on their own tracks above the row:
# gates on Metal1, reached by a poly riser from the unit's poly bar, and
# drains on Metal3, reached by a Metal2 riser from each drain column. The
# common source leaves on a Metal1 bus under the row. A dummy finger closes
# each end, with its gate and outer column tied to the ring.

from dataclasses import dataclass, field

from mbark.tech import (RULE, RuleError, check_cuts, check_metal, metal2_space,
                        metal_width_for, snap_up)
from mbark.primitives import arguments, columns, guard_ring
from mbark.primitives.columns import STRIP
from mbark.primitives.draw import cut_line, port, rect

MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RING = {"nmos": "ptap", "pmos": "ntap"}

TRACK = 0.26          # Metal1 gate track, one contact row with M1.c1 each side
RISER = 0.30          # poly riser, one contact with Cnt.d each side
BAR = 0.20            # poly bar joining a unit's fingers
GAP = 0.30            # ring clearance around everything drawn
DRAIN_TRACK = 0.30    # Metal3 drain track, one Via2 with Vn.c1 each side


@dataclass
class Device:
    name: str             # subcircuit prefix and drain port
    gate: str             # gate port
    current_ma: float     # DC drain current
    fingers: int = 0


@dataclass
class Row:
    kind: str
    width: float          # um a finger
    length: float
    units: list           # device name of each unit, left to right
    unit_fingers: int     # fingers a unit, even
    devices: dict         # name -> Device
    diode: list = field(default_factory=list)   # devices whose drain joins its gate
    layout: dict = field(default_factory=dict)  # filled by draw


def check(row):
    """Check the row's arguments before anything is drawn."""
    if row.kind not in MODEL:
        raise ValueError(f"kind must be nmos or pmos, not {row.kind!r}")
    row.width, row.length = arguments.finger(row.width, row.length)
    arguments.count(row.unit_fingers, "unit fingers", 2)
    if row.unit_fingers % 2:
        raise ValueError(f"unit fingers must be even, not {row.unit_fingers}")
    unknown = set(row.units) - set(row.devices)
    if unknown:
        raise ValueError(f"units name unknown devices {sorted(unknown)}")
    for device in row.devices.values():
        device.current_ma = arguments.number(device.current_ma,
                                             f"current of {device.name}")
        if device.current_ma < 0:
            raise ValueError(f"current of {device.name} must not be negative")
        device.fingers = row.units.count(device.name) * row.unit_fingers
        if device.fingers == 0:
            raise ValueError(f"device {device.name} has no unit in the row")
    for name in row.diode:
        if name not in row.devices:
            raise ValueError(f"diode device {name!r} is not in the row")
    return row


def check_riser_space(pitch, riser_width, run):
    """Refuse Metal2 drain risers too wide for their two-finger pitch.

    The 0.21 um column strip holds a column under IMAXM1, so risers stay at
    Mn.a today. The check guards a wider strip or a shorter gate.
    """
    space = 2 * pitch - riser_width
    needed = metal2_space(riser_width, riser_width, run)
    if space < needed - 1e-9:
        rule = {RULE["Mn.b"]: "Mn.b", RULE["Mn.e"]: "Mn.e"}.get(needed, "Mn.f")
        raise RuleError(f"drain risers of {riser_width:.3f} um leave {space:.3f} um "
                        f"on a {2 * pitch:.2f} um pitch, under {rule} = {needed} um")


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw(cell, row):
    check(row)
    width, length = row.width, row.length
    pitch = length + 2 * RULE["Cnt.f"] + RULE["Cnt.a"]
    fingers = len(row.units) * row.unit_fingers + 2
    column_count = fingers + 1
    column_x = [RULE["Cnt.c"] + RULE["Cnt.a"] / 2 + index * pitch
                for index in range(column_count)]
    gate_x = [RULE["Cnt.c"] + RULE["Cnt.a"] + RULE["Cnt.f"] + index * pitch
              for index in range(fingers)]
    activ_right = gate_x[-1] + length + RULE["Cnt.f"] + RULE["Cnt.a"] + RULE["Cnt.c"]

    # column and finger owners
    finger_owner = ["dummy"]
    for name in row.units:
        finger_owner += [name] * row.unit_fingers
    finger_owner.append("dummy")
    column_net = []
    for index in range(column_count):
        if index in (0, column_count - 1):
            column_net.append("B")
        elif index % 2 == 1:
            column_net.append("S")
        else:
            column_net.append(finger_owner[index])

    # currents
    finger_current = [0.0 if owner == "dummy" else
                      row.devices[owner].current_ma / row.devices[owner].fingers
                      for owner in finger_owner]
    column_current = []
    for index in range(column_count):
        left = finger_current[index - 1] if index > 0 else 0.0
        right = finger_current[index] if index < fingers else 0.0
        column_current.append(left + right)

    # contacts and strips
    worst = max(column_current)
    rect(cell, "Activ", 0, 0, activ_right, width)
    extent = columns.draw(cell, column_x, width, worst)
    strip_low, strip_high = extent.strip_low, extent.strip_high
    via_low, via_high, vias = extent.via_low, extent.via_high, extent.vias
    cnt, cnt_space = RULE["Cnt.a"], RULE["Cnt.b"]
    via, via_space = RULE["V1.a"], RULE["V1.b"]
    drain_columns = [index for index, net in enumerate(column_net) if net not in ("S", "B")]
    for index in drain_columns:
        check_cuts("Via1", vias, column_current[index], "drain column")
    riser_m2 = max(metal_width_for("Metal2", column_current[index])
                   for index in drain_columns)

    # gate poly: fingers, unit bars and dummy heads
    bar_low = width + RULE["Gat.c"]
    bar_high = bar_low + BAR
    dummy_cnt_low = width + max(RULE["Cnt.e"], 0.20)
    dummy_cnt_high = dummy_cnt_low + cnt
    for index, x in enumerate(gate_x):
        top = dummy_cnt_high + RULE["Cnt.d"] if finger_owner[index] == "dummy" else bar_high
        rect(cell, "GatPoly", x, -RULE["Gat.c"], x + length, top)

    # tracks above the row
    gate_nets = []
    for name in row.units:
        if row.devices[name].gate not in gate_nets:
            gate_nets.append(row.devices[name].gate)
    drain_nets = []
    for name in row.units:
        if name not in drain_nets:
            drain_nets.append(name)
    track_y = {}
    y = max(bar_high, dummy_cnt_high + RULE["M1.c1"]) + 0.40
    for net in gate_nets:
        track_y[net] = (y, y + TRACK)
        y += TRACK + RULE["M1.e"]
    y += 0.30
    drain_width = {}
    for name in drain_nets:
        drain_width[name] = max(metal_width_for("Metal3", row.devices[name].current_ma),
                                DRAIN_TRACK)
        check_metal("Metal3", drain_width[name], row.devices[name].current_ma,
                    f"drain track of {name}")
        track_y[name] = (y, y + drain_width[name])
        y += drain_width[name] + RULE["Mn.e"]

    riser_run = max(track_y[name][1] for name in drain_nets) - (via_low - RULE["Mn.c1"])
    check_riser_space(pitch, riser_m2, riser_run)

    # units: poly bar, poly riser to the gate track
    start = 1
    riser_x = {}
    for name in row.units:
        first, last = start, start + row.unit_fingers - 1
        rect(cell, "GatPoly", gate_x[first], bar_low, gate_x[last] + length, bar_high)
        x = column_x[first + 1]
        low, high = track_y[row.devices[name].gate]
        middle = (low + high) / 2
        rect(cell, "GatPoly", x - RISER / 2, bar_low, x + RISER / 2,
             middle + cnt / 2 + RULE["Cnt.d"])
        cut_line(cell, "Cont", x - 1, x + 1, middle, cnt, cnt_space,
                 vertical=False, count=1)
        riser_x.setdefault(row.devices[name].gate, []).append(x)
        start += row.unit_fingers

    # columns
    source_width = metal_width_for("Metal1", sum(d.current_ma for d in row.devices.values()))
    source_high = strip_low - RULE["M1.e"]
    source_low = source_high - source_width
    check_metal("Metal1", source_width, sum(d.current_ma for d in row.devices.values()),
                "source bus")
    via2, via2_space = RULE["Vn.a"], RULE["Vn.b"]
    drain_x = {}
    for index, x in enumerate(column_x):
        net = column_net[index]
        if net == "S":
            rect(cell, "Metal1", x - STRIP / 2, source_low, x + STRIP / 2, strip_high)
        elif net == "B":
            rect(cell, "Metal1", x - STRIP / 2, strip_low, x + STRIP / 2,
                 dummy_cnt_high + RULE["M1.c1"])
        else:
            rect(cell, "Metal1", x - STRIP / 2, strip_low, x + STRIP / 2, strip_high)
            cut_line(cell, "Via1", via_low, via_high, x, via, via_space,
                     vertical=True, count=vias)
            low, high = track_y[net]
            rect(cell, "Metal2", x - riser_m2 / 2, via_low - RULE["Mn.c1"],
                 x + riser_m2 / 2, high)
            placed = cut_line(cell, "Via2", low + RULE["Vn.c1"], high - RULE["Vn.c1"],
                              x, via2, via2_space, vertical=True)
            check_cuts("Via2", len(placed), column_current[index], "drain track")
            drain_x.setdefault(net, []).append(x)

    # dummy gates to the outer columns
    for finger, column in ((0, 0), (fingers - 1, column_count - 1)):
        x_gate = gate_x[finger]
        x_col = column_x[column]
        left = min(x_gate, x_col - cnt / 2 - RULE["Cnt.d"])
        right = max(x_gate + length, x_col + cnt / 2 + RULE["Cnt.d"])
        rect(cell, "GatPoly", left, dummy_cnt_low - RULE["Cnt.d"], right,
             dummy_cnt_high + RULE["Cnt.d"])
        cut_line(cell, "Cont", x_col - 1, x_col + 1, (dummy_cnt_low + dummy_cnt_high) / 2,
                 cnt, cnt_space, vertical=False, count=1)
        rect(cell, "Metal1", x_col - STRIP / 2, dummy_cnt_low - RULE["M1.c1"],
             x_col + STRIP / 2, dummy_cnt_high + RULE["M1.c1"])

    # source bus
    sources = [x for x, net in zip(column_x, column_net) if net == "S"]
    rect(cell, "Metal1", sources[0] - STRIP / 2, source_low, sources[-1] + STRIP / 2,
         source_high)

    # gate tracks and drain tracks
    join_x = max(column_x[-2], max(max(xs) for xs in riser_x.values())) + 0.6
    for net in gate_nets:
        low, high = track_y[net]
        left = min(riser_x[net]) - RISER / 2 - RULE["M1.c1"]
        right = max(riser_x[net]) + RISER / 2 + RULE["M1.c1"]
        if any(row.devices[name].gate == net for name in row.diode):
            right = join_x + 0.15
        rect(cell, "Metal1", left, low, right, high)
    for name in drain_nets:
        low, high = track_y[name]
        left = min(drain_x[name]) - riser_m2 / 2
        right = max(drain_x[name]) + riser_m2 / 2
        if name in row.diode:
            right = join_x + 0.15
        shortest = RULE["Mn.d"] / (high - low)
        if right - left < shortest:
            right = snap_up(left + shortest)
        rect(cell, "Metal3", left, low, right, high)

    # diode connections, a Via1-Metal2-Via2 stack at the right end
    for name in row.diode:
        gate_low, gate_high = track_y[row.devices[name].gate]
        drain_low, drain_high = track_y[name]
        bottom = min(gate_low, snap_up(drain_high - RULE["Mn.d"] / 0.30) - 0.005)
        rect(cell, "Metal2", join_x - 0.15, bottom, join_x + 0.15, drain_high)
        cut_line(cell, "Via1", join_x - 1, join_x + 1, (gate_low + gate_high) / 2,
                 via, via_space, vertical=False, count=1)
        cut_line(cell, "Via2", drain_low + RULE["Vn.c1"], drain_high - RULE["Vn.c1"],
                 join_x, via2, via2_space, vertical=True)

    # implant, ring and the ring ties of the outer columns
    (x0, y0), (x1, y1) = cell.bounding_box()
    inner = (x0 - GAP, y0 - GAP, x1 + GAP, y1 + GAP)
    if row.kind == "pmos":
        rect(cell, "pSD", -RULE["pSD.c"], -RULE["pSD.i"], activ_right + RULE["pSD.c"],
             width + RULE["pSD.i"])
    guard_ring.check_reach((0, 0, activ_right, width), inner, RING[row.kind])
    guard_ring.draw_ring(cell, RING[row.kind], inner)
    rect(cell, "Metal1", inner[0], strip_low, column_x[0] + STRIP / 2,
         dummy_cnt_high + RULE["M1.c1"])
    rect(cell, "Metal1", column_x[-1] - STRIP / 2, strip_low, inner[2],
         dummy_cnt_high + RULE["M1.c1"])

    # ports
    port(cell, "Metal1", "S", sources[0] - STRIP / 2, source_low,
         sources[-1] + STRIP / 2, source_high)
    port(cell, "Metal1", "B", inner[0] - guard_ring.RING_WIDTH, inner[1],
         inner[0], inner[3])
    for net in gate_nets:
        low, high = track_y[net]
        x = min(riser_x[net])
        port(cell, "Metal1", net, x - RISER / 2, low, x + RISER / 2, high)
    for name in drain_nets:
        if name in row.diode:
            continue
        low, high = track_y[name]
        x = min(drain_x[name])
        port(cell, "Metal3", name, x - riser_m2 / 2, low, x + riser_m2 / 2, high)

    row.layout = {"column_x": column_x, "gate_x": gate_x, "finger_owner": finger_owner,
                  "column_net": column_net, "activ": (0, 0, activ_right, width),
                  "ring": inner}
    return cell


# ---------------------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------------------

def subcircuit(name, row, ports):
    """One kit device a device of the row, and one a dummy finger."""
    model = MODEL[row.kind]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in row.devices.values():
        drain = device.gate if device.name in row.diode else device.name
        lines.append(f"X{device.name} {drain} {device.gate} S B {model} "
                     f"w={device.fingers * row.width:.4g}u l={row.length:.4g}u "
                     f"ng={device.fingers}")
    for side in ("L", "R"):
        lines.append(f"XDUMMY{side} S B B B {model} w={row.width:.4g}u "
                     f"l={row.length:.4g}u ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
