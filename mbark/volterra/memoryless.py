# ---------------------------------------------------------------------------
# memoryless.py  power-series sideband form from DC sweeps
# ---------------------------------------------------------------------------
#
# The form of equation (3) of Power Supply Rejection for RF Amplifiers:
# sideband (dBc) = dB(2 a10 / (a11 vs)), with a10 = d vout / d vin and
# a11 = d2 vout / (d vin d vdd) about the bias point. The circuit must pass
# DC from input to output; a stage with series capacitors gives zero over
# zero, which is refused.

import math
from dataclasses import dataclass

from mbark import ngspice

MINIMUM = 1e-15


@dataclass
class Circuit:
    """A DC-coupled circuit: netlist, the input and supply sources, the output."""
    netlist: str          # holds the sources named below
    input_source: str     # voltage source of the input
    supply_source: str    # voltage source of the supply
    output: str           # ngspice expression of the output voltage
    vin: float            # bias of the input source
    vdd: float            # bias of the supply source
    header: str = ""


def deck(circuit, points):
    lines = ["* memoryless coefficients", circuit.header.rstrip(), circuit.netlist.rstrip(),
             ".options reltol=1e-7 abstol=1e-16 vntol=1e-10", ".control", "set numdgt=15"]
    for index, (vin, vdd) in enumerate(points):
        lines += [f"alter {circuit.input_source} dc = {vin:.12g}",
                  f"alter {circuit.supply_source} dc = {vdd:.12g}",
                  "op", f"let out_{index} = {circuit.output}", f"print out_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def coefficients(circuit, input_step=1e-3, supply_step=1e-2):
    """a10 (V/V) and a11 (1/V) by central differences about the bias."""
    points = []
    for supply in (0, 1, -1):
        for signal in (1, -1):
            points.append((circuit.vin + signal * input_step,
                           circuit.vdd + supply * supply_step))
    figures, _ = ngspice.run(deck(circuit, points),
                             [f"out_{index}" for index in range(len(points))])
    value = {point: figures[f"out_{index}"] for index, point in enumerate(points)}

    def slope(supply):
        vdd = circuit.vdd + supply * supply_step
        return (value[(circuit.vin + input_step, vdd)]
                - value[(circuit.vin - input_step, vdd)]) / (2 * input_step)

    a10 = slope(0)
    a11 = (slope(1) - slope(-1)) / (2 * supply_step)
    return a10, a11


def sideband_dbc(a10, a11, ripple):
    """dB(2 a10 / (a11 vs)); refused where either coefficient is zero."""
    if abs(a10) < MINIMUM or abs(a11) < MINIMUM:
        raise ValueError(f"a10 = {a10:.3g} and a11 = {a11:.3g}: the circuit passes no "
                         f"DC from input to output, so the form is zero over zero")
    if ripple <= 0:
        raise ValueError("the ripple amplitude must be positive")
    return 20 * math.log10(abs(2 * a10 / (a11 * ripple)))
