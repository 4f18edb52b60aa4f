# ---------------------------------------------------------------------------
# reference.py  testbench IREF source over corners and pin voltage
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import pathlib
import sys
from dataclasses import dataclass

from mbark import ngspice

CORNERS        = ("tt", "ss", "ff")
TEMPERATURES   = (-40.0, 27.0, 85.0)
TOLERANCE      = 0.01        # relative error of the output current
MARGIN_V       = 0.05        # |VDS| - |VDSsat| of each output device
STEP_V         = 0.005       # pin step for the output resistance
OUTPUT_DEVICES = ("xp1", "xp2")

# A 5 mV step moves a few-megohm source by about 1 nA out of 150 uA, which
# the default reltol of 1e-3 does not resolve. At 1e-8 some runs no longer
# converge.
OPTIONS  = ".option reltol=1e-6 abstol=1e-14"
FALLBACK = "Transient op started"


class SourceError(ValueError):
    """A run of the source gave a figure that is missing or not usable."""


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float       # C
    vdd: float               # V
    pin: float               # V, OUT above VSS
    iref: float              # A, the set value

    def __str__(self):
        return (f"{self.corner}, {self.temperature:g} C, VDD {self.vdd:g} V, "
                f"pin {self.pin:g} V, iref {self.iref * 1e6:g} uA")


@dataclass(frozen=True)
class Point:
    condition: Condition
    current: float           # A into the pin
    margins: tuple           # V, in the order of OUTPUT_DEVICES
    resistance: float        # ohm, at the pin

    @property
    def error(self):
        return abs(self.current / self.condition.iref - 1.0)

    @property
    def margin(self):
        return min(self.margins)

    @property
    def device(self):
        return OUTPUT_DEVICES[self.margins.index(self.margin)]


def conditions(corners=CORNERS, temperatures=TEMPERATURES, vdds=(1.08,),
               pins=(0.5, 0.72), irefs=(150e-6,)):
    return [Condition(*values) for values in
            itertools.product(corners, temperatures, vdds, pins, irefs)]


def passes(error, margin):
    return error <= TOLERANCE and margin >= MARGIN_V


# ---------------------------------------------------------------------------
# Picking
# ---------------------------------------------------------------------------

def _pick(points, key, largest):
    if not points:
        raise SourceError("no point to judge")
    values = [key(point) for point in points]
    if not all(math.isfinite(value) for value in values):
        raise SourceError("a point carries a value that is not finite")
    best = max(values) if largest else min(values)
    return points[values.index(best)]


def worst_error(points):
    """The point of largest current error, the first of equal ones."""
    return _pick(points, lambda point: point.error, largest=True)


def least_margin(points):
    """The point of smallest output-device margin, the first of equal ones."""
    return _pick(points, lambda point: point.margin, largest=False)


def least_resistance(points):
    """The point of smallest output resistance, the first of equal ones."""
    return _pick(points, lambda point: point.resistance, largest=False)


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

def _names(index):
    currents = [f"c{index}_i{step}" for step in range(3)]
    margins = [f"c{index}_{device}" for device in OUTPUT_DEVICES]
    return currents, margins


def deck(subcircuit, name, corner, group):
    """One ngspice deck that runs every condition of group at one corner."""
    if not group:
        raise SourceError(f"no condition in the {corner} deck")
    if any(condition.corner != corner for condition in group):
        raise SourceError(f"a condition of another corner in the {corner} deck")
    lines = [f"* {name} at {corner}", f".lib cornerMOSlv.lib mos_{corner}",
             subcircuit.rstrip(), OPTIONS, f".param iset={group[0].iref:.9g}",
             "VDD vdd 0 1.2", "VPIN out 0 0.6", f"XDUT out vdd 0 {name} iref={{iset}}",
             ".control", "set numdgt=12"]
    iref = group[0].iref
    for index, condition in enumerate(group):

        # reset reloads the deck at 27 C, so temp is set after it
        if condition.iref != iref:
            iref = condition.iref
            lines += [f"alterparam iset={iref:.9g}", "reset"]
        currents, margins = _names(index)
        lines += [f"set temp={condition.temperature:g}",
                  f"alter vdd dc = {condition.vdd:.9g}"]
        for step, offset in enumerate((0.0, -STEP_V, STEP_V)):
            lines += [f"alter vpin dc = {condition.pin + offset:.9g}", "op",
                      f"let {currents[step]} = i(vpin)"]
            printed = [currents[step]]
            if step == 0:
                for figure, device in zip(margins, OUTPUT_DEVICES):
                    path = f"@n.xdut.{device}.nsg13_lv_pmos"
                    lines.append(f"let {figure} = abs({path}[vds]) - abs({path}[vdss])")
                printed += margins
            lines.append(f"print {' '.join(printed)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def points(figures, group):
    """Points of group from the printed figures; a missing or odd figure is refused."""
    found = []
    for index, condition in enumerate(group):
        currents, margins = _names(index)
        values = {}
        for figure in currents + margins:
            value = figures.get(figure)
            if not isinstance(value, float) or not math.isfinite(value):
                raise SourceError(f"no usable {figure} at {condition}")
            values[figure] = value
        middle, low, high = (values[figure] for figure in currents)
        if middle <= 0.0:
            raise SourceError(f"the source gives {middle:.4g} A at {condition}")
        slope = low - high
        if slope <= 0.0:
            raise SourceError(f"the current does not fall as the pin rises at {condition}")
        found.append(Point(condition, middle, tuple(values[figure] for figure in margins),
                           2 * STEP_V / slope))
    return found


def run(subcircuit, name, cases):
    """Points of the source at every condition of cases, one ngspice run per corner."""
    if not cases:
        raise SourceError("no condition to run")
    result = []
    for corner in dict.fromkeys(condition.corner for condition in cases):
        group = sorted((condition for condition in cases if condition.corner == corner),
                       key=lambda condition: condition.iref)
        wanted = [figure for index in range(len(group))
                  for part in _names(index) for figure in part]
        figures, texts = ngspice.run(deck(subcircuit, name, corner, group), wanted,
                                     files=("run.log",))

        # the transient op that ngspice falls back to can come out percents off
        if FALLBACK in texts["run.log"]:
            raise SourceError(f"an op at {corner} fell back to a transient op")
        result += points(figures, group)
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="IREF source over corners")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--name", default="iref_source")
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.08])
    parser.add_argument("--pin", type=float, nargs="+", default=[0.5, 0.72])
    parser.add_argument("--iref", type=float, nargs="+", default=[150e-6])
    arguments = parser.parse_args(argv)
    cases = conditions(vdds=arguments.vdd, pins=arguments.pin, irefs=arguments.iref)
    try:
        found = run(arguments.netlist.read_text(), arguments.name, cases)
        worst, smallest, lowest = (pick(found) for pick in
                                   (worst_error, least_margin, least_resistance))
    except (OSError, SourceError, ngspice.SpiceError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    print(f"worst current error  {worst.error * 100:8.3f} %     {worst.condition}")
    print(f"least margin         {smallest.margin * 1e3:8.1f} mV    "
          f"{smallest.condition}, {smallest.device}")
    print(f"least resistance     {lowest.resistance / 1e6:8.3g} Mohm  {lowest.condition}")
    return 0 if passes(worst.error, smallest.margin) else 1


if __name__ == "__main__":
    sys.exit(main())
