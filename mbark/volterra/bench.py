# ---------------------------------------------------------------------------
# bench.py  volterra command bench: the model against the transient
# ---------------------------------------------------------------------------
#
# signoff runs this once for each corner it asks for, in $SIGNOFF_DIR, with
# its header (models, temperature, supply, the package and the testbench
# reference) in $SIGNOFF_HEADER and the tile in $SIGNOFF_NETLIST. The driver
# is modelled from that netlist and simulated with the ripple bench at its
# short-form ripple; the single-device reference stage is modelled and
# simulated under the same models. Both at -30, -25 and -20 dBm.

import argparse
import dataclasses
import os
import pathlib
import sys

from mbark import ngspice
from mbark.measure import rf, ripple
from mbark.driver import netlist
from mbark.volterra import check, driver

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
LEVELS_DBM = check.LEVELS_DBM


def lines(stage, levels, bound):
    """Printed lines of one stage's levels, each miss marked with its level."""
    out = []
    for level in levels:
        state = "miss" if level.error_db > bound else "met"
        out.append(f"{stage} {level.dbm:+.0f} dBm: model {level.model_dbc:.3f} dBc, "
                   f"transient {level.transient_dbc:.3f} dBc, sideband "
                   f"{level.sideband_dbm:.3f} dBm, error {level.error_db:.3f} dB, {state}")
    return out


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

def driver_levels(tile, levels=LEVELS_DBM, ripple_hz=None):
    """The driver's model and ripple-bench transient at each input level."""
    ripple_hz = ripple_hz or driver.short_ripple()
    predicted = driver.model(tile, ripple_hz).sideband_dbc()
    found = []
    for dbm in levels:
        measured = driver.transient_sideband(tile, dbm, {"ripple_hz": ripple_hz},
                                             tile.folder / f"ripple_{dbm:+.0f}")
        found.append(check.Level(dbm, predicted, measured["sideband_dbc"],
                                 measured["sideband_dbm"]))
    return predicted, found


def reference_levels(header, levels=LEVELS_DBM):
    """The single-device reference stage under header, at each input level."""
    device = dataclasses.replace(check.REFERENCE, header="\n".join(header) + "\n")
    return check.compare(device, check.reference_bench(), levels)[2]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def environment():
    """signoff's settings of this run; each must be set."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description="volterra bench (run by signoff)")
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    options = parser.parse_args(argv)
    try:
        env = environment()
        header = pathlib.Path(env["SIGNOFF_HEADER"]).read_text().splitlines()
        if not header or not header[0].startswith("*"):
            raise ValueError("the header has no title line")
        header = header[1:]
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        bound = rf.limit(options.limits, "volterra_agreement", "max")
        reference_bound = rf.limit(options.limits, "volterra_reference", "max")
        tile = driver.Tile(netlist.load(), env["SIGNOFF_CORNER"], folder=folder / "model",
                           header=header, netlist=pathlib.Path(env["SIGNOFF_NETLIST"]))
        reference = reference_levels(header)
        reference_gradient = check.slope(reference)
    except (OSError, ValueError, ngspice.SpiceError, ripple.RippleError, rf.RfError,
            KeyError) as error:
        print(f"volterra: {error}", file=sys.stderr)
        return 1
    # The reference stage does not read the tile. Where the tile cannot be
    # modelled (a flat extracted netlist), its figures are left unprinted,
    # which signoff reports as rows with no value, and the reference's stand.
    try:
        predicted, found = driver_levels(tile)
        gradient = check.slope(found)
    except (OSError, ValueError, ngspice.SpiceError, ripple.RippleError, rf.RfError,
            KeyError) as error:
        print(f"volterra: the driver is not modelled: {error}", file=sys.stderr)
        found = None
    if found is not None:
        print("\n".join(lines("driver", found, bound)))
    print("\n".join(lines("reference", reference, reference_bound)))
    if found is not None:
        print(f"model_dbc = {predicted:.4f}")
        print(f"error_db = {check.worst(found).error_db:.4f}")
        print(f"slope_db_per_db = {gradient:.4f}")
    print(f"reference_error_db = {check.worst(reference).error_db:.4f}")
    print(f"reference_slope_db_per_db = {reference_gradient:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
