# ---------------------------------------------------------------------------
# mos.py  multi-finger sg13_lv_nmos and sg13_lv_pmos generator
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdstk

from mbark.tech import (RULE, RuleError, check_cuts, check_metal, metal1_space,
                        metal_width_for, snap_up)
from mbark.primitives import arguments
from mbark.primitives.draw import cut_count, cut_line, port, rect

MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

STRIP_WIDTH = 0.21     # Metal1 over a source or drain: Via1 plus V1.c each side
GATE_STRAP = 0.26      # Metal1 gate strap: one contact row with M1.c1 each side
TIE_ACTIV = 0.30       # tie diffusion: one contact row with Cnt.c each side
GAP_BUS = 0.30         # Metal2 drain bus above the gate strap, to keep Cgd down


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

@dataclass
class MosSize:
    kind: str
    width: float            # um a finger
    length: float           # um
    fingers: int
    current_ma: float       # DC design current through the drain
    contacts: int = None    # contacts a source or drain strip
    vias: int = None        # Via1 cuts a drain strip
    source_bus: float = None
    drain_bus: float = None


def check_size(size):
    """Check the arguments against the rules before anything is drawn."""
    if size.kind not in MODEL:
        raise ValueError(f"kind must be nmos or pmos, not {size.kind!r}")
    width, length = arguments.finger(size.width, size.length)
    fingers = arguments.count(size.fingers, "fingers")
    current = arguments.number(size.current_ma, "design current")
    if current < 0:
        raise ValueError(f"design current must not be negative, not {current}")
    return MosSize(size.kind, width, length, fingers, current, size.contacts,
                   size.vias, size.source_bus, size.drain_bus)


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

def generate(name, kind, width, length, fingers, current_ma, contacts=None,
             vias=None, source_bus=None, drain_bus=None):
    """Draw the device and return (cell, subcircuit text)."""
    size = check_size(MosSize(kind, width, length, fingers, current_ma,
                              contacts, vias, source_bus, drain_bus))
    cell = gdstk.Cell(name)
    draw(cell, size)
    return cell, subcircuit(name, size)


def subcircuit(name, size):
    total = size.width * size.fingers
    return (f".subckt {name} D G S B\n"
            f"XM1 D G S B {MODEL[size.kind]} w={total:.4g}u l={size.length:.4g}u "
            f"ng={size.fingers}\n"
            f".ends {name}\n")


def strip_currents(size):
    """Current (mA) of each source or drain strip, left to right."""
    per_finger = size.current_ma / size.fingers
    currents = []
    for index in range(size.fingers + 1):
        ends = 1 if index in (0, size.fingers) else 2
        currents.append(ends * per_finger)
    return currents


@dataclass
class Core:
    """Where the device's diffusion, gates and source/drain columns lie."""
    width: float
    length: float
    activ_right: float
    strip_x: list
    gate_x: list


def draw(cell, size):
    core = draw_core(cell, size)
    wire(cell, size, core)
    return cell


def draw_core(cell, size):
    """Diffusion, gate fingers and source/drain contact columns."""
    width, length, fingers = size.width, size.length, size.fingers
    pitch = length + 2 * RULE["Cnt.f"] + RULE["Cnt.a"]
    end = RULE["Cnt.c"] + RULE["Cnt.a"] + RULE["Cnt.f"]
    activ_right = 2 * end + fingers * pitch - (pitch - length)
    strip_x = [RULE["Cnt.c"] + RULE["Cnt.a"] / 2 + index * pitch
               for index in range(fingers + 1)]
    gate_x = [end + index * pitch for index in range(fingers)]
    contacts = contact_count(size)

    rect(cell, "Activ", 0, 0, activ_right, width)
    for x in gate_x:
        rect(cell, "GatPoly", x, -RULE["Gat.c"], x + length, width + RULE["Gat.c"])
    for x in strip_x:
        placed = cut_line(cell, "Cont", RULE["Cnt.c"], width - RULE["Cnt.c"], x,
                          RULE["Cnt.a"], RULE["Cnt.b"], vertical=True,
                          count=contacts)
        rect(cell, "Metal1", x - RULE["Cnt.a"] / 2, placed[0][1] - RULE["M1.c1"],
             x + RULE["Cnt.a"] / 2, placed[-1][3] + RULE["M1.c1"])
    return Core(width, length, activ_right, strip_x, gate_x)


def contact_count(size):
    """Contacts a source or drain column, checked against JMAXCNT."""
    fit = cut_count(size.width - 2 * RULE["Cnt.c"], RULE["Cnt.a"], RULE["Cnt.b"])
    contacts = fit if size.contacts is None else arguments.count(size.contacts, "contacts")
    check_cuts("Cont", contacts, max(strip_currents(size)), "source or drain strip")
    if contacts > fit:
        raise RuleError(f"{contacts} contacts do not fit a {size.width} um finger "
                        f"(Cnt.a, Cnt.b, Cnt.c allow {fit})")
    return contacts


def wire(cell, size, core):
    """Gate strap, source and drain buses, tie, implant and well, ports."""
    width, length = core.width, core.length
    strip_x, gate_x, activ_right = core.strip_x, core.gate_x, core.activ_right
    currents = strip_currents(size)
    worst_strip = max(currents)
    cnt, cnt_space = RULE["Cnt.a"], RULE["Cnt.b"]
    check_metal("Metal1", STRIP_WIDTH, worst_strip, "source or drain strip")

    # vias a drain strip
    via, via_space = RULE["V1.a"], RULE["V1.b"]
    via_span = max(width - 2 * RULE["Cnt.c"], via + 2 * RULE["V1.c1"]) - 2 * RULE["V1.c1"]
    via_fit = cut_count(via_span, via, via_space)
    drain_current = max(currents[1::2])
    vias = via_fit if size.vias is None else arguments.count(size.vias, "vias")
    check_cuts("Via1", vias, drain_current, "drain strip")
    if vias > via_fit:
        raise RuleError(f"{vias} Via1 cuts do not fit a {width} um finger "
                        f"(V1.a, V1.b, V1.c1 allow {via_fit})")
    drain_strip_m2 = metal_width_for("Metal2", drain_current)
    check_metal("Metal2", drain_strip_m2, drain_current, "drain riser")
    pitch = strip_x[1] - strip_x[0]
    if pitch * 2 - drain_strip_m2 < RULE["Mn.b"]:
        raise RuleError(f"drain risers of {drain_strip_m2} um on a {2 * pitch:.2f} "
                        f"um pitch break Mn.b")

    # buses
    source_width = metal_width_for("Metal1", size.current_ma)
    if size.source_bus is not None:
        source_width = arguments.number(size.source_bus, "source bus width")
    check_metal("Metal1", source_width, size.current_ma, "source bus")
    drain_width = metal_width_for("Metal2", size.current_ma)
    if size.drain_bus is not None:
        drain_width = arguments.number(size.drain_bus, "drain bus width")
    check_metal("Metal2", drain_width, size.current_ma, "drain bus")

    # strip ends
    via_low = width / 2 - via_span / 2
    via_high = width / 2 + via_span / 2
    strip_low = min(0.0, via_low - RULE["V1.c1"])
    strip_high = max(width, via_high + RULE["V1.c1"])
    strip_low = math.floor(strip_low / 0.005 + 1e-6) * 0.005
    strip_high = snap_up(strip_high)

    # gate strap
    strap_low = strip_high + metal1_space(STRIP_WIDTH, GATE_STRAP, STRIP_WIDTH)
    strap_high = strap_low + GATE_STRAP
    gate_cnt_y = (strap_low + strap_high) / 2
    poly_low = gate_cnt_y - cnt / 2 - RULE["Cnt.d"]
    poly_high = gate_cnt_y + cnt / 2 + RULE["Cnt.d"]
    if gate_cnt_y - cnt / 2 - width < RULE["Cnt.e"]:
        raise RuleError("gate contact too close to Activ (Cnt.e)")
    for x in gate_x:
        rect(cell, "GatPoly", x, width, x + length, poly_high)
        cut_line(cell, "Cont", x + length / 2 - 1, x + length / 2 + 1, gate_cnt_y,
                 cnt, cnt_space, vertical=False, count=1)
    gate_cnt_left = gate_x[0] + length / 2 - cnt / 2
    gate_cnt_right = gate_x[-1] + length / 2 + cnt / 2
    rect(cell, "GatPoly", min(gate_x[0], gate_cnt_left - RULE["Cnt.d"]), poly_low,
         max(gate_x[-1] + length, gate_cnt_right + RULE["Cnt.d"]), poly_high)
    strap_left = gate_cnt_left - RULE["M1.c1"]
    strap_right = gate_cnt_right + RULE["M1.c1"]
    rect(cell, "Metal1", strap_left, strap_low, strap_right, strap_high)

    # source and drain strips
    source_top = strip_low - metal1_space(STRIP_WIDTH, source_width, STRIP_WIDTH)
    source_bottom = source_top - source_width
    drain_bottom = strap_high + GAP_BUS
    drain_top = drain_bottom + drain_width
    for index, x in enumerate(strip_x):
        if index % 2 == 0:
            rect(cell, "Metal1", x - STRIP_WIDTH / 2, source_top,
                 x + STRIP_WIDTH / 2, strip_high)
        else:
            rect(cell, "Metal1", x - STRIP_WIDTH / 2, strip_low,
                 x + STRIP_WIDTH / 2, strip_high)
            cut_line(cell, "Via1", via_low, via_high, x, via, via_space,
                     vertical=True, count=vias)
            rect(cell, "Metal2", x - drain_strip_m2 / 2, via_low - RULE["Mn.c1"],
                 x + drain_strip_m2 / 2, drain_top)

    sources = strip_x[0::2]
    drains = strip_x[1::2]
    left = min(strip_x[0] - STRIP_WIDTH / 2, strap_left)
    right = max(strip_x[-1] + STRIP_WIDTH / 2, strap_right)
    rect(cell, "Metal1", sources[0] - STRIP_WIDTH / 2, source_bottom,
         sources[-1] + STRIP_WIDTH / 2, source_top)
    rect(cell, "Metal2", drains[0] - drain_strip_m2 / 2, drain_bottom,
         drains[-1] + drain_strip_m2 / 2, drain_top)

    # substrate or well tie
    tie_top = source_bottom - metal1_space(TIE_ACTIV, source_width,
                                           right - left)
    tie_bottom = tie_top - TIE_ACTIV
    tie_left = left - 0.5
    tie_right = right + 0.5
    rect(cell, "Activ", tie_left, tie_bottom, tie_right, tie_top)
    rect(cell, "Metal1", tie_left, tie_bottom, tie_right, tie_top)
    cut_line(cell, "Cont", tie_left + RULE["Cnt.c"], tie_right - RULE["Cnt.c"],
             (tie_bottom + tie_top) / 2, cnt, cnt_space, vertical=False)
    reach = width - tie_top
    rule = "LU.b" if size.kind == "nmos" else "LU.a"
    if reach > RULE[rule]:
        raise RuleError(f"finger width {width} um puts diffusion {reach:.3f} um "
                        f"from the tie, beyond {rule} = {RULE[rule]} um")

    if size.kind == "nmos":
        grow = RULE["pSD.c1"] + 0.02
        rect(cell, "pSD", tie_left - grow, tie_bottom - grow, tie_right + grow,
             tie_top + grow)
    else:
        rect(cell, "pSD", -RULE["pSD.c"], -RULE["pSD.i"],
             activ_right + RULE["pSD.c"], width + RULE["pSD.i"])
        rect(cell, "NWell", tie_left - RULE["NW.e"], tie_bottom - RULE["NW.e"],
             tie_right + RULE["NW.e"], width + RULE["NW.c"])

    # ports
    port(cell, "Metal2", "D", drains[0] - drain_strip_m2 / 2, drain_bottom,
         drains[-1] + drain_strip_m2 / 2, drain_top)
    port(cell, "Metal1", "G", strap_left, strap_low, strap_right, strap_high)
    port(cell, "Metal1", "S", sources[0] - STRIP_WIDTH / 2, source_bottom,
         sources[-1] + STRIP_WIDTH / 2, source_top)
    port(cell, "Metal1", "B", tie_left, tie_bottom, tie_right, tie_top)
    return cell
