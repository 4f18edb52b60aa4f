# ---------------------------------------------------------------------------
# extract.py  Taylor coefficients of a device by ngspice differences
# ---------------------------------------------------------------------------
#
# Every terminal is driven by a source, so an operating point is the model
# evaluated at the given voltages. The coefficients are those of the drain
# current written as a Taylor series about the bias point, as in equation
# (11) of Power Supply Rejection for RF Amplifiers: second-order terms carry
# one half, and the body terms carry a minus sign.

import itertools
import math
from dataclasses import dataclass, field

from mbark import ngspice

VARIABLES = ("vgs", "vds", "vsb", "vcs")
STEPS = {"vgs": 0.01, "vds": 0.02, "vsb": 0.02, "vcs": 0.01}
CARRIER = 2.4e9


@dataclass
class Device:
    """A subcircuit with drain, gate, source and bulk, and a second gate if any."""
    name: str
    netlist: str
    ports: tuple = ("d", "g", "s", "b")   # the subcircuit's port order by role
    header: str = ".lib cornerMOSlv.lib mos_tt\n"
    abstol: float = 1e-16                 # A; a wide device's gate branches need more

    @property
    def variables(self):
        return VARIABLES if "c" in self.ports else VARIABLES[:3]


@dataclass
class Coefficients:
    """Drain current id(vgs, vds, vsb, vcs) and output charge about a bias point."""
    bias: dict
    current: float                          # A at the bias point
    gradient: dict                          # d id / d x, A/V
    hessian: dict                           # d2 id / (dx dy), keys sorted pairs
    c1: float                               # F, output capacitance at the bias
    c2: float                               # F/V, its slope against vds
    steps: dict = field(default_factory=dict)

    def second(self, first, second):
        return self.hessian.get(tuple(sorted((first, second))), 0.0)

    # named coefficients of equation (11)
    @property
    def gm1(self):
        return self.gradient["vgs"]

    @property
    def gmb1(self):
        return -self.gradient["vsb"]

    @property
    def go1(self):
        return self.gradient["vds"]

    @property
    def gm2(self):
        return self.second("vgs", "vgs") / 2

    @property
    def gmb2(self):
        return -self.second("vsb", "vsb") / 2

    @property
    def go2(self):
        return self.second("vds", "vds") / 2

    @property
    def gmo11(self):
        return self.second("vgs", "vds")

    def named(self):
        values = {"gm1": self.gm1, "gmb1": self.gmb1, "go1": self.go1, "C1": self.c1,
                  "gmo11": self.gmo11, "go2": self.go2, "C2": self.c2, "gm2": self.gm2,
                  "gmb2": self.gmb2}
        if "vcs" in self.gradient:
            values.update({"gc1": self.gradient["vcs"],
                           "gc2": self.second("vcs", "vcs") / 2,
                           "gmc11": self.second("vgs", "vcs"),
                           "goc11": self.second("vds", "vcs")})
        return values


def _terminals(device, point):
    """Node voltages to ground for controlling voltages about a grounded bulk."""
    source = point["vsb"]
    nodes = {"b": 0.0, "s": source, "g": point["vgs"] + source,
             "d": point["vds"] + source}
    if "c" in device.ports:
        nodes["c"] = point["vcs"] + source
    return nodes


def points(variables, bias, steps):
    """Central-difference stencil: the centre, single steps and pair corners."""
    stencil = [("centre", dict(bias))]
    for name in variables:
        for sign in (1, -1):
            point = dict(bias)
            point[name] += sign * steps[name]
            stencil.append(((name, sign), point))
    for first, second in itertools.combinations(variables, 2):
        for signs in itertools.product((1, -1), repeat=2):
            point = dict(bias)
            point[first] += signs[0] * steps[first]
            point[second] += signs[1] * steps[second]
            stencil.append(((first, second, signs), point))
    return stencil


def deck(device, stencil, capacitance_points, frequency):
    nodes = " ".join(device.ports)
    first = _terminals(device, stencil[0][1])
    lines = [f"* extraction of {device.name}", device.header.rstrip(), device.netlist.rstrip(),
             f".options reltol=1e-7 abstol={device.abstol:g} vntol=1e-10",
             "VB b 0 0",
             f"VS s 0 {first['s']}",
             f"VG g 0 {first['g']}",
             f"VD d 0 dc {first['d']} ac 1"]
    if "c" in device.ports:
        lines.append(f"VC c 0 {first['c']}")
    lines += [f"XDUT {nodes} {device.name}", ".control", "set numdgt=15"]
    for index, (_, point) in enumerate(stencil):
        lines += _alters(device, point)
        lines += ["op", f"let id_{index} = -i(vd)", f"print id_{index}"]
    for index, point in enumerate(capacitance_points):
        lines += _alters(device, point)
        lines += [f"ac lin 1 {frequency} {frequency}",
                  f"let cap_{index} = imag(-i(vd)) / (2 * pi * {frequency})",
                  f"print cap_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _alters(device, point):
    nodes = _terminals(device, point)
    names = {"s": "vs", "g": "vg", "d": "vd", "c": "vc"}
    return [f"alter {names[node]} dc = {value:.12g}" for node, value in nodes.items()
            if node in names]


def extract(device, bias, steps=None, frequency=CARRIER, folder=None):
    """Return the Coefficients of device about bias."""
    variables = device.variables
    bias = {name: float(bias[name]) for name in variables}
    steps = dict(STEPS, **(steps or {}))
    stencil = points(variables, bias, steps)
    capacitance_points = []
    for sign in (0, 1, -1):
        point = dict(bias)
        point["vds"] += sign * steps["vds"]
        capacitance_points.append(point)
    wanted = [f"id_{index}" for index in range(len(stencil))] + \
             [f"cap_{index}" for index in range(3)]
    figures, _ = ngspice.run(deck(device, stencil, capacitance_points, frequency),
                             wanted, folder)
    value = {key: figures[f"id_{index}"] for index, (key, _) in enumerate(stencil)}
    centre = value["centre"]

    gradient, hessian = {}, {}
    for name in variables:
        h = steps[name]
        up, down = value[(name, 1)], value[(name, -1)]
        gradient[name] = (up - down) / (2 * h)
        hessian[(name, name)] = (up - 2 * centre + down) / h ** 2
    for first, second in itertools.combinations(variables, 2):
        corner = {signs: value[(first, second, signs)]
                  for signs in itertools.product((1, -1), repeat=2)}
        cross = (corner[(1, 1)] - corner[(1, -1)] - corner[(-1, 1)] + corner[(-1, -1)])
        hessian[tuple(sorted((first, second)))] = cross / (4 * steps[first] * steps[second])
    c1 = figures["cap_0"]
    c2 = (figures["cap_1"] - figures["cap_2"]) / (2 * steps["vds"])
    for number in [centre, c1, c2, *gradient.values(), *hessian.values()]:
        if not math.isfinite(number):
            raise ngspice.SpiceError("a coefficient is not finite")
    return Coefficients(bias, centre, gradient, hessian, c1, c2,
                        {name: steps[name] for name in variables})
