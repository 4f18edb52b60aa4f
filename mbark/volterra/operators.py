# ---------------------------------------------------------------------------
# operators.py  first-order and cross Volterra operators of a CS stage
# ---------------------------------------------------------------------------
#
# The stage of Power Supply Rejection for RF Amplifiers, section IV: a device
# whose gate is driven by the RF input, whose source reaches ground through
# y_S, and whose drain is fed from the supply through y_X and loaded by y_L.
# The two unknown nodes are the drain and the source. The operators are
# solved by nodal analysis at each frequency rather than from the printed
# closed forms, and K0 to K4 are formed from the solved first-order
# operators, so that A11 = Z(wa + wb) times the sum of the coefficients
# times K1 to K4, where Z is the drain response to a current drawn through
# the device. The output capacitance is taken from drain to source, as the
# paper's y1 = go1 + jw C1 is.
#
# A compound device (the cascode) has a second gate, whose controlling
# voltage is vcs. Ripple that reaches the first gate or the second gate
# through the bias network enters as the transfers gate_ripple and
# cascode_ripple from the supply.

import cmath
import math
from dataclasses import dataclass, field

import numpy as np

ORDER = ("vgs", "vds", "vsb", "vcs")
NAMES = {tuple(sorted(pair)): name for pair, name in (
    (("vgs", "vds"), "gmo11"), (("vds", "vds"), "go2"), (("vgs", "vgs"), "gm2"),
    (("vsb", "vsb"), "gmb2"), (("vgs", "vsb"), "gm_gmb"), (("vds", "vsb"), "go_gmb"),
    (("vcs", "vcs"), "gc2"), (("vcs", "vgs"), "gmc11"), (("vcs", "vds"), "goc11"),
    (("vcs", "vsb"), "gc_gmb"))}


def zero(omega):
    return 0.0


@dataclass
class Network:
    """Admittances (S) and transfers as functions of angular frequency."""
    source: object                      # y_S, source to ground
    choke: object                       # y_X, drain to the supply
    load: object                        # y_L, drain to ground
    output: object = lambda omega: 1.0  # output voltage over drain voltage
    gate_ripple: object = zero          # first-gate voltage over supply voltage
    cascode_ripple: object = zero       # second-gate voltage over supply voltage


def inductor(henry, ohm=0.0):
    return lambda omega: 1.0 / (ohm + 1j * omega * henry)


def series_rc(ohm, farad):
    """A resistor in series with a capacitor, as an admittance."""
    return lambda omega: 1.0 / (ohm + 1.0 / (1j * omega * farad))


def divider_rc(ohm, farad):
    """Load voltage over drain voltage across a series capacitor into ohm."""
    return lambda omega: ohm / (ohm + 1.0 / (1j * omega * farad))


@dataclass
class Terms:
    """A11 with the share of every second-order coefficient."""
    a11: complex
    shares: dict = field(default_factory=dict)


class Stage:
    def __init__(self, coefficients, network, drop=()):
        self.c = coefficients
        self.network = network
        self.variables = [name for name in ORDER if name in coefficients.gradient]
        self.drop = set(drop)

    # -----------------------------------------------------------------------
    # Linear system
    # -----------------------------------------------------------------------

    def matrix(self, omega):
        """Nodal matrix of the drain and source equations."""
        g = self.c.gradient
        g_gs, g_ds, g_sb = g["vgs"], g["vds"], g["vsb"]
        g_cs = g.get("vcs", 0.0)
        y1 = g_ds + 1j * omega * self.c.c1
        y_s = self.network.source(omega)
        y_x = self.network.choke(omega)
        y_l = self.network.load(omega)
        pull = g_gs + g_cs - g_sb
        return np.array([[y1 + y_x + y_l, -(pull + y1)],
                         [-y1, pull + y1 + y_s]], dtype=complex)

    def k0(self, omega):
        return complex(np.linalg.det(self.matrix(omega)))

    def first_order(self, omega, port):
        """Drain and source voltage for a unit phasor at the RF or supply port."""
        g = self.c.gradient
        g_gs, g_cs = g["vgs"], g.get("vcs", 0.0)
        if port == "rf":
            gate, cascode, supply = 1.0, 0.0, 0.0
        elif port == "supply":
            gate = self.network.gate_ripple(omega)
            cascode = self.network.cascode_ripple(omega)
            supply = 1.0
        else:
            raise ValueError(f"port must be rf or supply, not {port!r}")
        drive = g_gs * gate + g_cs * cascode
        rhs = np.array([self.network.choke(omega) * supply - drive, drive], dtype=complex)
        drain, source = np.linalg.solve(self.matrix(omega), rhs)
        return {"vd": drain, "vs": source, "vg": gate, "vc": cascode}

    def controls(self, omega, port):
        node = self.first_order(omega, port)
        return {"vgs": node["vg"] - node["vs"], "vds": node["vd"] - node["vs"],
                "vsb": node["vs"], "vcs": node["vc"] - node["vs"]}

    def injection(self, omega):
        """Drain voltage for a unit current drawn from drain to source."""
        drain, _ = np.linalg.solve(self.matrix(omega), np.array([-1.0, 1.0], dtype=complex))
        return complex(drain)

    # -----------------------------------------------------------------------
    # Operators
    # -----------------------------------------------------------------------

    def a10(self, omega, node="vd"):
        return complex(self.first_order(omega, "rf")[node])

    def a01(self, omega, node="vd"):
        return complex(self.first_order(omega, "supply")[node])

    def k_terms(self, wa, wb):
        """K1 to K4: the first-order products that the paper's (19) multiplies."""
        a = self.controls(wa, "rf")
        b = self.controls(wb, "supply")
        return {"K1": a["vgs"] * b["vds"] + a["vds"] * b["vgs"],
                "K2": a["vds"] * b["vds"],
                "K3": a["vgs"] * b["vgs"],
                "K4": a["vsb"] * b["vsb"]}

    def a11(self, wa, wb):
        """Cross operator at the drain for the RF at wa and the supply at wb."""
        a = self.controls(wa, "rf")
        b = self.controls(wb, "supply")
        total = wa + wb
        current = {}
        for first in self.variables:
            for second in self.variables:
                if ORDER.index(second) < ORDER.index(first):
                    continue
                value = self.c.second(first, second)
                if first == second:
                    term = value * a[first] * b[first]
                else:
                    term = value * (a[first] * b[second] + a[second] * b[first])
                current[NAMES[tuple(sorted((first, second)))]] = term
        current["C2"] = 1j * total * self.c.c2 * a["vds"] * b["vds"]
        for name in self.drop:
            if name not in current:
                raise KeyError(f"no term {name} to drop")
            current[name] = 0.0
        z = self.injection(total)
        shares = {name: z * value for name, value in current.items()}
        return Terms(sum(shares.values()), shares)

    # -----------------------------------------------------------------------
    # Figures
    # -----------------------------------------------------------------------

    def psrr_db(self, w0, ws):
        """dB |2 A10 / A11| at the output, for the upper (ws > 0) or lower sideband."""
        carrier = self.a10(w0) * self.network.output(w0)
        cross = self.a11(w0, ws).a11 * self.network.output(w0 + ws)
        return 20 * math.log10(abs(2 * carrier / cross))

    def sideband_dbc(self, w0, ws, ripple):
        """Larger of the two sidebands below the carrier, for a ripple amplitude (V)."""
        worst = min(self.psrr_db(w0, ws), self.psrr_db(w0, -ws))
        return worst - 20 * math.log10(ripple)

    def breakdown(self, w0, ws):
        """Each term's share of A11 at the upper sideband, as a fraction of |A11|."""
        terms = self.a11(w0, ws)
        return {name: abs(value) / abs(terms.a11) for name, value in terms.shares.items()}


def two_pi(frequency):
    return 2 * math.pi * frequency


def phase_deg(value):
    return math.degrees(cmath.phase(value))
