# ---------------------------------------------------------------------------
# polynomial.py  B-source device with known Taylor coefficients
# ---------------------------------------------------------------------------
#
# Test only: the drain current and output charge are written as equation
# (11) of Power Supply Rejection for RF Amplifiers about a bias point, with
# small cubic terms so that finite differences are not exact.

from mbark.volterra.extract import Device

BIAS = {"vgs": 0.6, "vds": 1.2, "vsb": 0.0}

GMO11_DOMINANT = {"i0": 8e-3, "gm1": 0.08, "gm2": 0.05, "gm3": 0.02, "gmb1": 0.012,
                  "gmb2": 0.004, "go1": 0.004, "go2": 0.0004, "go3": 0.0002,
                  "gmo11": 0.06, "c1": 0.25e-12, "c2": -0.02e-12}

GO2_DOMINANT = dict(GMO11_DOMINANT, gmo11=0.002, go2=0.012, go1=0.006)

COMPOUND_BIAS = dict(BIAS, vcs=0.9)
COMPOUND = dict(GMO11_DOMINANT, gmo11=0.004, gc1=0.006, gc2=0.01, gmc11=0.03,
                goc11=0.02)


def netlist(name, values, bias=BIAS):
    v = dict(values)
    xg = f"(v(g,s)-{bias['vgs']})"
    xd = f"(v(d,s)-{bias['vds']})"
    xb = f"(v(s,b)-{bias['vsb']})"
    # powers are written as products, because ngspice's ^ drops the sign of
    # a negative base
    current = (f"{v['i0']} + {v['gm1']}*{xg} + {v['gm2']}*{xg}*{xg}"
               f" + {v['gm3']}*{xg}*{xg}*{xg}"
               f" - {v['gmb1']}*{xb} - {v['gmb2']}*{xb}*{xb}"
               f" + {v['gmo11']}*{xd}*{xg}"
               f" + {v['go1']}*{xd} + {v['go2']}*{xd}*{xd} + {v['go3']}*{xd}*{xd}*{xd}")
    # incremental capacitance C1 + C2 x, so the charge is C1 x + C2 x^2 / 2
    capacitance = f"{v['c1']} + {v['c2']}*{xd}"
    return (f".subckt {name} d g s b\n"
            f"BID d s I = {current}\n"
            f"CQD d s C = '{capacitance}'\n"
            f".ends {name}\n")


def device(name="poly", values=GMO11_DOMINANT, bias=BIAS):
    return Device(name, netlist(name, values, bias), header="")


def compound_netlist(name, values, bias=COMPOUND_BIAS):
    """A two-gate device: the single device plus terms in vcs = v(c) - v(s)."""
    v = dict(values)
    xg = f"(v(g,s)-{bias['vgs']})"
    xd = f"(v(d,s)-{bias['vds']})"
    xc = f"(v(c,s)-{bias['vcs']})"
    single = netlist(f"{name}_core", values, bias).splitlines()
    current = single[1].split("I = ", 1)[1]
    extra = (f" + {v['gc1']}*{xc} + {v['gc2']}*{xc}*{xc}"
             f" + {v['gmc11']}*{xg}*{xc} + {v['goc11']}*{xd}*{xc}")
    return (f".subckt {name} d g s b c\n"
            f"BID d s I = {current}{extra}\n"
            f"{single[2]}\n"
            f".ends {name}\n")


def compound(name="poly2", values=COMPOUND, bias=COMPOUND_BIAS):
    return Device(name, compound_netlist(name, values, bias), ("d", "g", "s", "b", "c"),
                  header="")
