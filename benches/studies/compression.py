#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compression.py  accuracy of the p1db and imd3 benches on the driver
# ---------------------------------------------------------------------------
#
# Runs the benches' own decks on the built schematic (build/spice) with one
# setting changed at a time, and prints every figure and its move from the
# bench as written:
#   p1db: settling doubled and twentyfold, step halved, record doubled,
#         levels every 0.25 dB against the bench's 1 dB steps, reltol=1e-4;
#   imd3: settling doubled, step halved, the level 5 dB either side, whose
#         products must move about 3 dB a dB, and the default reltol;
#   gain: the p1db bench's small-signal gain against an AC run of its own
#         deck at 2.4 GHz, a second simulation of the figure.
# Each run is one ngspice process on one thread; --jobs runs go at once.

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mbark import ngspice  # noqa: E402
from mbark.measure import coherent  # noqa: E402
from mbark.driver import benches, corners  # noqa: E402

BUILD = ROOT / "build" / "spice"
INCLUDES = (BUILD / "package.spice", benches.REFERENCE, BUILD / "driver.spice")
FINE = [-30.0] + [-13 + 0.25 * n for n in range(45)]

TIGHT = ".options reltol=1e-4"
P1DB_CASES = {                            # settings, levels, header lines
    "bench": ({}, None, []),
    "settle doubled": ({"settle_s": 10e-9}, None, []),
    "settle x20": ({"settle_s": 100e-9}, None, []),
    "step halved": ({"points": 128}, None, []),
    "record doubled": ({"periods": 12}, None, []),
    "levels 0.25 dB": ({}, FINE, []),
    "reltol 1e-4": ({}, None, [TIGHT]),
}
IMD3_CASES = {                            # settings, and whether the deck keeps TIGHT
    "bench": ({}, True),
    "settle doubled": ({"settle_s": 2e-6}, True),
    "step halved": ({"points": 128}, True),
    "level -25 dBm": ({"rf_dbm": -25}, True),
    "level -15 dBm": ({"rf_dbm": -15}, True),
    "reltol 1e-3": ({}, False),
    "reltol 1e-3, step halved": ({"points": 128}, False),
}
P1DB_FIGURES = ("gain_db", "ip1db_dbm", "op1db_dbm", "vds_0dbm_v", "vds_p1db_v", "pin_1v5_dbm")
IMD3_FIGURES = ("pin_dbm", "lower_dbc", "upper_dbc", "imd3_dbc", "iip3_dbm", "oip3_dbm")

AC_CONTROL = """.control
set numdgt=12
alter @vrf[acmag] = 1
ac lin 1 2.4e9 2.4e9
let ac_gain_db = 20 * log10(2 * mag(v(p2)) / mag(v(rf)))
print ac_gain_db
.endc"""


# ---------------------------------------------------------------------------
# 1 Runs
# ---------------------------------------------------------------------------

def p1db_run(corner_name, case, folder):
    settings, levels, extra = P1DB_CASES[case]
    corner = corners.CORNERS[corner_name]
    start = time.perf_counter()
    found = benches.run_p1db(benches.corner_header(corner, INCLUDES[:-1]) + extra,
                             INCLUDES[-1], folder, f"compression study, {case}", settings,
                             levels)
    figures = benches.compression.figures(found)
    return figures, time.perf_counter() - start


def imd3_run(corner_name, case, folder):
    settings, tight = IMD3_CASES[case]
    corner = corners.CORNERS[corner_name]
    text = benches.body(benches.IMD3, settings)
    if not tight:
        if text.count(TIGHT + "\n") != 1:
            raise ValueError(f"the imd3 bench does not set {TIGHT!r} once")
        text = text.replace(TIGHT + "\n", "")
    start = time.perf_counter()
    figures = benches.run_imd3_text(text, benches.corner_header(corner, INCLUDES), folder,
                                    f"compression study, {case} at {corner.name}")
    return figures, time.perf_counter() - start


def ac_gain(corner_name, folder):
    """Small-signal gain of the p1db deck by AC at 2.4 GHz, available power in."""
    text = benches.p1db_body()
    text, count = re.subn(r"^\.control$.*^\.endc$", AC_CONTROL, text, flags=re.M | re.S)
    if count != 1:
        raise ValueError("the p1db bench has no one control block")
    corner = corners.CORNERS[corner_name]
    figures, _ = ngspice.run(benches.compose(text, f"compression study, AC at {corner.name}",
                                             benches.corner_header(corner, INCLUDES)),
                             ["ac_gain_db"], folder=folder)
    return figures["ac_gain_db"]


# ---------------------------------------------------------------------------
# 2 Report
# ---------------------------------------------------------------------------

def table(title, results, names):
    print(f"\n{title}")
    base = results["bench"][0]
    for case, (figures, seconds) in results.items():
        cells = []
        for name in names:
            value = figures.get(name)
            if value is None:
                cells.append(f"{name} -")
            elif case == "bench":
                cells.append(f"{name} {value:.4f}")
            else:
                cells.append(f"{name} {value:.4f} ({value - base[name]:+.4f})"
                             if name in base else f"{name} {value:.4f}")
        print(f"  {case:16s} {', '.join(cells)}; {seconds:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="accuracy of the p1db and imd3 benches")
    parser.add_argument("--corners", nargs="+", default=["tt", "ff_cold"])
    parser.add_argument("--imd3-corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path,
                        default=ROOT / "build" / "study" / "compression")
    options = parser.parse_args(argv)
    jobs = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
            for name in options.corners:
                for case in P1DB_CASES:
                    folder = options.out / "p1db" / name / re.sub(r"\W+", "_", case)
                    jobs[("p1db", name, case)] = pool.submit(p1db_run, name, case, folder)
                jobs[("ac", name, "")] = pool.submit(ac_gain, name, options.out / "ac" / name)
            for case in IMD3_CASES:
                folder = options.out / "imd3" / re.sub(r"\W+", "_", case)
                jobs[("imd3", options.imd3_corner, case)] = pool.submit(
                    imd3_run, options.imd3_corner, case, folder)
            done = {key: job.result() for key, job in jobs.items()}
    except (OSError, ValueError, ngspice.SpiceError, coherent.RecordError) as error:
        print(f"compression study: {error}", file=sys.stderr)
        return 1

    status = 0
    for name in options.corners:
        results = {case: done[("p1db", name, case)] for case in P1DB_CASES}
        table(f"p1db at {name}", results, P1DB_FIGURES)
        gain = results["bench"][0]["gain_db"]
        ac = done[("ac", name, "")]
        print(f"  small-signal gain: transient {gain:.4f} dB, AC {ac:.4f} dB, "
              f"difference {gain - ac:+.4f} dB")
        status |= not math.isfinite(ac)
    results = {case: done[("imd3", options.imd3_corner, case)] for case in IMD3_CASES}
    table(f"imd3 at {options.imd3_corner}", results, IMD3_FIGURES)
    low, high = results["level -25 dBm"][0], results["level -15 dBm"][0]
    for side in ("lower", "upper"):
        # a product moves 3 dB a dB and its tone 1 dB a dB, so the ratio 2 dB a dB
        slope = (low[f"{side}_dbc"] - high[f"{side}_dbc"]) / 10 + 1
        print(f"  {side} product slope from -25 to -15 dBm: {slope:.3f} dB/dB")
    return status


if __name__ == "__main__":
    sys.exit(main())
