# ---------------------------------------------------------------------------
# capacitance.py  two-terminal capacitance of a netlist by ngspice AC
# ---------------------------------------------------------------------------

import argparse
import pathlib
import sys

from mbark import ngspice

FREQUENCY = 1e6
TYPICAL = (".lib cornerCAP.lib cap_typ\n"
           ".lib cornerRES.lib res_typ\n"
           ".lib cornerMOSlv.lib mos_tt\n")


def measure(netlist, name, ports, plus="PLUS", header=TYPICAL):
    """Capacitance (fF) from port plus to every other port, which is grounded."""
    if plus not in ports:
        raise ValueError(f"{plus} is not a port of {name}: {ports}")
    nodes = ["drive" if port == plus else "0" for port in ports]
    deck = (f"* capacitance of {name}\n{header}"
            f".include {pathlib.Path(netlist).resolve()}\n"
            f"VAC drive 0 dc 0 ac 1\n"
            f"XDUT {' '.join(nodes)} {name}\n"
            f".control\n"
            f"ac lin 1 {FREQUENCY} {FREQUENCY}\n"
            f"let cap_ff = abs(imag(i(vac))) / (2 * pi * {FREQUENCY}) * 1e15\n"
            f"print cap_ff\n"
            f".endc\n.end\n")
    figures, _ = ngspice.run(deck, ["cap_ff"])
    if figures["cap_ff"] <= 0:
        raise RuntimeError(f"ngspice gave no capacitance for {name}")
    return figures["cap_ff"]


def ports_of(netlist, name):
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{netlist}: no subcircuit {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of a subcircuit")
    parser.add_argument("netlist")
    parser.add_argument("name")
    parser.add_argument("--plus", default="PLUS")
    options = parser.parse_args(argv)
    try:
        value = measure(options.netlist, options.name,
                        ports_of(options.netlist, options.name), options.plus)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    print(f"cap_ff = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
