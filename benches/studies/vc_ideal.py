#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vc_ideal.py  ripple on the cascode gate: VC held ideal and as built
# ---------------------------------------------------------------------------
#
# Review finding 2.6: the model must carry the ripple that reaches the gate
# of M2 through VC. The tile is run as built and with its VCG net held at
# its own operating point by an ideal source (a study edit, never in the
# tile), and the model is evaluated on both. The model must track each
# transient within 1 dB.

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mbark import ngspice  # noqa: E402
from mbark.measure import ripple  # noqa: E402
from mbark.driver import netlist  # noqa: E402
from mbark.volterra import driver  # noqa: E402

HOLD = "XCC1 VCG VSS VSS driver_cc"     # the first of the four CC shares
TRACK_DB = 1.0


def held(tile):
    """The tile's netlist with VCG held at its operating point."""
    figures, _ = ngspice.run(tile.deck("VCG at rest", ["op", "let p_vcg = v(xdut.vcg)",
                                                       "print p_vcg"]), ["p_vcg"])
    text = tile.driver.read_text()
    if text.count(HOLD) != 1:
        raise ValueError(f"the tile holds {text.count(HOLD)} lines {HOLD!r}")
    tile.driver.write_text(text.replace(HOLD, f"{HOLD}\nVHOLD VCG VSS {figures['p_vcg']:.9g}"))
    return figures["p_vcg"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="VC held ideal and as built")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ripple", type=float, nargs="+",
                        default=[1e6, driver.short_ripple()])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "study" / "vc_ideal")
    options = parser.parse_args(argv)
    status = 0
    try:
        for form in ("built", "held"):
            tile = driver.Tile(netlist.load(), options.corner, folder=options.out / form)
            if form == "held":
                print(f"VCG held at {held(tile):.4f} V")
            for frequency in options.ripple:
                found = driver.model(tile, frequency)
                measured = driver.transient_sideband(
                    tile, settings={"ripple_hz": frequency},
                    folder=options.out / form / f"ripple_{frequency:g}")
                error = found.sideband_dbc() - measured["sideband_dbc"]
                status |= abs(error) > TRACK_DB
                print(f"{form} {frequency / 1e6:g} MHz: model {found.sideband_dbc():.3f} dBc, "
                      f"transient {measured['sideband_dbc']:.3f} dBc, difference "
                      f"{error:+.3f} dB, cascode path {found.paths()['cascode']:.3f}", flush=True)
    except (OSError, ValueError, ngspice.SpiceError, ripple.RippleError) as error:
        print(f"vc-ideal: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
