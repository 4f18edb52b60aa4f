#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# net_capacitance.py  the layout estimate's capacitance against Magic's
# ---------------------------------------------------------------------------
#
# For each RF net of the tile: the capacitance that the estimate of the
# sizing report, section 9.2, gives it (inside and port paths at their drawn
# sizes, cmim bottom plates, the bond pads and the stack's own wiring from
# its library cell), against the total capacitance that Magic's netlist of
# the tile hangs on that net, to any other net. Also the bond pad alone,
# extracted from pad_80, against the hand figure of section 1.

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from mbark.checks import spice                      # noqa: E402
from mbark.driver import netlist, parasitics        # noqa: E402
from layout_estimate import drawn, wiring           # noqa: E402

# tile net: (net in the estimate, Magic's name, stack port, pads on it)
NETS = {"RFIN": ("RFIN", "RFIN", None, 1), "G1": ("G1", "g1", "G1", 0),
        "VCG": ("VCG", "vcg", "G2", 0), "RFOUT": ("RFOUT", "RFOUT", "D", 1),
        "SRC": ("SRC", "SRC", "S", 4), "RFLOAD": ("RFLOAD", "RFLOAD", None, 1)}
MAGIC = ROOT / "build" / "extracted" / "driver.spice"
PAD = ROOT / "build" / "extracted" / "pad_80.spice"
PATHS = ROOT / "build" / "layout" / "driver_paths.toml"


def magic_totals(text, cell="driver"):
    """Farads on each net of an extracted cell, every capacitor counted at
    both of its ends."""
    sub = spice.read(text, cell)
    totals = {}
    for _, a, b, farads in sub.capacitors:
        for net in {a, b}:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + farads
    return totals


def estimate_totals(sizes, stack=()):
    """Farads of the estimate on each tile net: capacitors of the estimate
    netlist by the net their node names start with, port paths, pads and
    the stack's wiring at its ports."""
    text = parasitics.estimate_netlist(sizes, 1.0)
    totals = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(("CP_", "CB_")):
            net = words[1].split("_")[0].upper()
            totals[net] = totals.get(net, 0.0) + float(words[3])
    rules = parasitics.coefficients(parasitics.default_rules())
    for segment in parasitics.floorplan(sizes).kind("port"):
        if segment.net.upper() in NETS:
            net = segment.net.upper()
            totals[net] = totals.get(net, 0.0) + segment.capacitance(rules)
    capacitance = sizes["pads"]["capacitance"]
    for net, (_, _, port, pads) in NETS.items():
        totals[net] = totals.get(net, 0.0) + pads * capacitance
    for a, b, farads in stack:
        for net, (_, _, port, _) in NETS.items():
            if port in (a, b):
                totals[net] = totals.get(net, 0.0) + farads
    return totals


def pad_alone(path=PAD):
    sub = spice.read(pathlib.Path(path).read_text(), "pad_80")
    return sum(farads for _, a, b, farads in sub.capacitors if "PAD" in (a, b))


def main(argv=None):
    parser = argparse.ArgumentParser(description="estimate against Magic's capacitance")
    parser.add_argument("--magic", type=pathlib.Path, default=MAGIC)
    parser.add_argument("--out", type=pathlib.Path,
                        default=ROOT / "build" / "study" / "net_capacitance")
    options = parser.parse_args(argv)
    sizes = drawn(netlist.load(), PATHS)
    cell, stack = wiring(sizes, options.out / "wiring")
    estimate = estimate_totals(sizes, stack)
    magic = magic_totals(options.magic.read_text())
    print(f"net capacitance: estimate (drawn paths, {cell} wiring) against {options.magic}")
    print(f"  {'net':7s} {'estimate fF':>12s} {'Magic fF':>10s} {'ratio':>7s}")
    for net, (_, name, _, _) in NETS.items():
        ours, theirs = estimate.get(net, 0.0), magic.get(name.lower())
        if theirs is None:
            raise ValueError(f"Magic's netlist has no net {name}")
        print(f"  {net:7s} {ours * 1e15:12.1f} {theirs * 1e15:10.1f} {theirs / ours:7.2f}")
    print(f"  bond pad pad_80 alone: {pad_alone() * 1e15:.2f} fF extracted, "
          f"{sizes['pads']['capacitance'] * 1e15:.1f} fF in the benches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
