#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sparam.py  S-parameter and mu figures of the sparam bench
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mbark.measure import post, rf  # noqa: E402

LIMITS = ROOT / "signoff" / "driver.limits.toml"
ROW = "s21"
ORDER = ("s21_db", "s11_db", "s22_db", "s12_db")


def printed(name, value):
    """value as it is printed, so that s21_pass judges what signoff reads."""
    if not math.isfinite(value):
        raise rf.RfError(f"{name} is not finite ({value})")
    return float(f"{value:.8g}")


def report(folder, limits):
    """Lines to print for every condition found in folder."""
    bound = rf.limit(limits, ROW, "min")
    lines = []
    gains = {}
    for tag in rf.conditions(folder):
        network = rf.read_condition(folder, tag)
        measured = rf.s_db(network)
        lowest, frequency = rf.mu_minimum(network)
        band, band_frequency = rf.mu_minimum_above(network)
        lines.append(f"condition {tag}: s at {rf.CARRIER:.6g} Hz, "
                     f"mu_min at {frequency:.6g} Hz")
        values = {name: printed(name, measured[name]) for name in ORDER}
        values["mu_min"] = printed("mu_min", lowest)
        values["mu_rf_min"] = printed("mu_rf_min", band)
        values["mu_rf_hz"] = printed("mu_rf_hz", band_frequency)
        lines += [f"{name} = {value!r}" for name, value in values.items()]
        gains[tag] = values["s21_db"]

    tag, gain = rf.worst(gains, "min")
    passed = rf.meets(gain, "min", bound)
    lines.append(f"worst s21_db {gain!r} at {tag}, row {ROW} min {bound!r}")
    lines.append(f"s21_pass = {int(passed)}")
    lines.append(f"conditions = {len(gains)}")
    return lines


def main(argv=None):
    return post.main("sparam", report, (rf.RfError,), LIMITS, argv)


if __name__ == "__main__":
    sys.exit(main())
