# ---------------------------------------------------------------------------
# pad.py  extracted bond pad capacitance against an estimate
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

from mbark.checks import spice

PORT = "PAD"


def pad_capacitance(subcircuit):
    """Sum (F) of the capacitors from the PAD port to any other net."""
    if PORT not in subcircuit.ports:
        raise spice.NetlistError(f"{subcircuit.name}: no {PORT} port in "
                                 f"{subcircuit.ports}")
    found = [farads for _, a, b, farads in subcircuit.capacitors
             if (a == PORT) != (b == PORT)]
    if not found:
        raise spice.NetlistError(f"{subcircuit.name}: no capacitor on {PORT}")
    return sum(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted pad capacitance against "
                                                 "an estimate")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--estimate-ff", type=float, required=True)
    parser.add_argument("--netlist", type=pathlib.Path,
                        default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    options = parser.parse_args(argv)
    try:
        estimate = options.estimate_ff
        if not (math.isfinite(estimate) and estimate > 0):
            raise ValueError("the estimate must be a positive finite number, "
                             f"not {estimate}")
        if options.netlist is None:
            raise ValueError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        subcircuit = spice.read(options.netlist.read_text(), options.cell)
        capacitance = pad_capacitance(subcircuit) * 1e15
        figures = {"c_ff": capacitance, "estimate_ff": estimate,
                   "c_ratio": capacitance / estimate}
        for name, number in figures.items():
            if not math.isfinite(number):
                raise ValueError(f"{name} is not finite")
    except (OSError, ValueError) as error:
        print(f"pad: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
