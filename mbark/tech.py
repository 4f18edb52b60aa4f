# ---------------------------------------------------------------------------
# tech.py  SG13G2 layers and rule values used by the generators
# ---------------------------------------------------------------------------
#
# Rule values are those of the SG13G2 Layout Rules (Rev. 0.4), sections 5, 6.9
# and 7.2.2, and current limits are those of the SG13G2 Process
# Specification (Rev. 1.2), section 2.15, both read in place under
# $PDK_ROOT/ihp-sg13g2/libs.doc/doc. Lengths are in um, currents in mA.

import math

KIT = "ihp-sg13g2"

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype), Layout Rules section 2
# ---------------------------------------------------------------------------

LAYER = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "nSD":          (7, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Metal3.pin":   (30, 2),
    "Metal3.text":  (30, 25),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Metal4.pin":   (50, 2),
    "Metal4.text":  (50, 25),
    "Via4":         (66, 0),
    "NWell":        (31, 0),
    "SalBlock":     (28, 0),
    "HeatRes":      (52, 0),
    "MIM":          (36, 0),
    "Metal5":       (67, 0),
    "Metal5.pin":   (67, 2),
    "Metal5.text":  (67, 25),
    "EXTBlock":     (111, 0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2":      (133, 0),
    "TopMetal2":    (134, 0),
    "TopMetal2.pin":  (134, 2),
    "TopMetal2.text": (134, 25),
    "Passiv":       (9, 0),
    "dfpad":        (41, 0),
    "PolyRes":      (128, 0),
    "Vmim":         (129, 0),
    "TEXT":         (63, 0),
}

# ---------------------------------------------------------------------------
# Drawing grid
# ---------------------------------------------------------------------------

GRID = 0.005


def snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def snap_down(value):
    return math.floor(round(value / GRID, 6)) * GRID


# ---------------------------------------------------------------------------
# Layout rules
# ---------------------------------------------------------------------------

RULE = {
    # 5.1 NWell
    "NW.a":   0.62,
    "NW.b":   0.62,
    "NW.c":   0.31,
    "NW.d":   0.31,
    "NW.e":   0.24,
    "NW.f":   0.24,

    # 5.5 Activ
    "Act.a":  0.15,
    "Act.b":  0.21,
    "Act.d":  0.122,

    # 5.8 GatPoly
    "Gat.a":  0.13,
    "Gat.b":  0.18,
    "Gat.c":  0.18,
    "Gat.d":  0.07,
    "Gat.e":  0.09,

    # 5.10 pSD
    "pSD.a":  0.31,
    "pSD.b":  0.31,
    "pSD.c":  0.18,
    "pSD.c1": 0.03,
    "pSD.d":  0.18,
    "pSD.d1": 0.03,
    "pSD.i":  0.30,
    "pSD.j":  0.30,
    "pSD.k":  0.25,

    # 5.14 Cont
    "Cnt.a":  0.16,
    "Cnt.b":  0.18,
    "Cnt.b1": 0.20,
    "Cnt.c":  0.07,
    "Cnt.d":  0.07,
    "Cnt.e":  0.14,
    "Cnt.f":  0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,

    # 5.16 Metal1
    "M1.a":   0.16,
    "M1.b":   0.18,
    "M1.c":   0.00,
    "M1.c1":  0.05,
    "M1.d":   0.09,
    "M1.e":   0.22,
    "M1.f":   0.60,

    # 5.17 Metal2 to Metal5
    "Mn.a":   0.20,
    "Mn.b":   0.21,
    "Mn.c":   0.005,
    "Mn.c1":  0.05,
    "Mn.d":   0.144,
    "Mn.e":   0.24,
    "Mn.f":   0.60,

    # 5.19 Via1
    "V1.a":   0.19,
    "V1.b":   0.22,
    "V1.b1":  0.29,
    "V1.c":   0.01,
    "V1.c1":  0.05,

    # 5.20 Via2 to Via4
    "Vn.a":   0.19,
    "Vn.b":   0.22,
    "Vn.b1":  0.29,
    "Vn.c":   0.005,
    "Vn.c1":  0.05,

    # 5.13 SalBlock
    "Sal.a":  0.42,
    "Sal.b":  0.42,
    "Sal.c":  0.20,
    "Sal.d":  0.20,
    "Sal.e":  0.20,

    # 5.21, 5.22 TopVia1, TopMetal1
    "TV1.a":  0.42,
    "TV1.b":  0.42,
    "TV1.c":  0.10,
    "TV1.d":  0.42,
    "TM1.a":  1.64,
    "TM1.b":  1.64,

    # 5.25, 5.27 TopMetal2, Passiv
    "TM2.a":  2.00,
    "TM2.b":  2.00,
    "Pas.a":  2.10,
    "Pas.b":  3.50,
    "Pas.c":  2.10,

    # 6.9 Pad
    "Pad.aR": 30.0,
    "Pad.a1": 150.0,

    # 6.3 Rppd
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,

    # 6.11 MIM
    "MIM.a":  1.14,
    "MIM.b":  0.60,
    "MIM.c":  0.60,
    "MIM.d":  0.36,
    "MIM.e":  0.60,
    "MIM.f":  1.30,
    "MIM.g":  5625.0,

    # 7.2.2 ties
    "LU.a":   20.0,
    "LU.b":   20.0,
}

# ---------------------------------------------------------------------------
# Current limits, Process Specification section 2.15
# ---------------------------------------------------------------------------

CURRENT = {
    "IMAXM1":    0.36,   # mA, Metal1 of 0.16 to 0.36 um
    "JMAXM1":    1.0,    # mA/um, Metal1 wider than 0.36 um
    "IMAXM2":    0.6,    # mA, Metal2 of 0.2 to 0.3 um
    "JMAXM2":    2.0,    # mA/um, Metal2 wider than 0.3 um
    "IMAXM3":    0.6,    # mA, Metal3 of 0.2 to 0.3 um
    "JMAXM3":    2.0,    # mA/um, Metal3 wider than 0.3 um
    "JMAXCNT":   0.3,    # mA a contact
    "JMAXVIA1":  0.4,    # mA a via
    "JMAXVIA2":  0.4,    # mA a via
}

NARROW_LIMIT = {"Metal1": 0.36, "Metal2": 0.30, "Metal3": 0.30}
METAL_NAME = {"Metal1": ("M1", "IMAXM1", "JMAXM1"),
              "Metal2": ("M2", "IMAXM2", "JMAXM2"),
              "Metal3": ("M3", "IMAXM3", "JMAXM3")}
CUT_LIMIT = {"Cont": "JMAXCNT", "Via1": "JMAXVIA1", "Via2": "JMAXVIA2"}


class RuleError(ValueError):
    """A requested size breaks a layout rule or a current limit."""


def metal_capacity(layer, width):
    """Largest DC current (mA) that a wire of this width may carry."""
    _, imax, jmax = METAL_NAME[layer]
    if width <= NARROW_LIMIT[layer] + 1e-9:
        return CURRENT[imax]
    return CURRENT[jmax] * width


def metal_width_for(layer, current_ma):
    """Least drawn width (um, on grid) that carries current_ma."""
    short, imax, jmax = METAL_NAME[layer]
    minimum = RULE["M1.a"] if layer == "Metal1" else RULE["Mn.a"]
    if current_ma <= CURRENT[imax]:
        return minimum
    width = max(snap_up(current_ma / CURRENT[jmax]), NARROW_LIMIT[layer] + GRID)
    return max(width, minimum)


def check_metal(layer, width, current_ma, what):
    """Refuse a wire narrower than its current needs."""
    short, imax, jmax = METAL_NAME[layer]
    minimum = RULE["M1.a"] if layer == "Metal1" else RULE["Mn.a"]
    if width < minimum - 1e-9:
        rule = "M1.a" if layer == "Metal1" else "Mn.a"
        raise RuleError(f"{what}: {layer} width {width:.3f} um is below "
                        f"{rule} = {minimum} um")
    capacity = metal_capacity(layer, width)
    if current_ma > capacity + 1e-9:
        limit = imax if width <= NARROW_LIMIT[layer] + 1e-9 else jmax
        raise RuleError(f"{what}: {layer} width {width:.3f} um carries at most "
                        f"{capacity:.3f} mA under {limit} (Process Specification "
                        f"2.15), but {current_ma:.3f} mA is asked for")


def check_cuts(kind, count, current_ma, what):
    """Refuse fewer contacts or vias than the current needs."""
    limit = CUT_LIMIT[kind]
    needed = cuts_for(kind, current_ma)
    if count < needed:
        raise RuleError(f"{what}: {count} {kind} cuts carry at most "
                        f"{count * CURRENT[limit]:.3f} mA under {limit} = "
                        f"{CURRENT[limit]} mA a cut, but {current_ma:.3f} mA "
                        f"needs {needed}")


def cuts_for(kind, current_ma):
    limit = CUT_LIMIT[kind]
    return max(1, math.ceil(current_ma / CURRENT[limit] - 1e-9))


def metal1_space(width_a, width_b, run):
    """Metal1 spacing for two lines with a parallel run (M1.b, M1.e, M1.f)."""
    widest = max(width_a, width_b)
    if widest > 10.0 and run > 10.0:
        return RULE["M1.f"]
    if widest > 0.3 and run > 1.0:
        return RULE["M1.e"]
    return RULE["M1.b"]


def metal2_space(width_a, width_b, run):
    """Metal2 spacing for two lines with a parallel run (Mn.b, Mn.e, Mn.f)."""
    widest = max(width_a, width_b)
    if widest > 10.0 and run > 10.0:
        return RULE["Mn.f"]
    if widest > 0.39 and run > 1.0:
        return RULE["Mn.e"]
    return RULE["Mn.b"]
