#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ripple.py  sideband figures of the ripple bench
# ---------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mbark.measure import post, rf, ripple  # noqa: E402

LIMITS = ROOT / "signoff" / "driver.limits.toml"
ROW = "sideband"


def report(folder, limits):
    """Lines to print for the record in folder."""
    bound = rf.limit(limits, ROW, "min")
    found = ripple.figures(ripple.measure(ripple.read(folder)), bound)
    lines = [f"larger sideband {found.pop('larger_sideband')}, row {ROW} min {bound!r}"]
    lines += [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}"
              for name, value in found.items()]
    return lines


def main(argv=None):
    return post.main("ripple", report, (ripple.RippleError, rf.RfError), LIMITS, argv)


if __name__ == "__main__":
    sys.exit(main())
