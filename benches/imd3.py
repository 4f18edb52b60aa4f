#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# imd3.py  intermodulation figures of the imd3 bench
# ---------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mbark.measure import imd3, post  # noqa: E402

LIMITS = ROOT / "signoff" / "driver.limits.toml"


def report(folder, limits):
    """Lines to print for the record in folder; imd3 has no yield figure."""
    found = imd3.figures(imd3.measure(imd3.read(folder)))
    lines = [f"worse side {found.pop('worse_side')}"]
    lines += [f"{name} = {value:.6f}" for name, value in found.items()]
    return lines


def main(argv=None):
    return post.main("imd3", report, (imd3.RecordError,), LIMITS, argv)


if __name__ == "__main__":
    sys.exit(main())
