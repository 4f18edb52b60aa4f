#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tolerance_ends.py  p1db and imd3 benches at the IREF and LS ends
# ---------------------------------------------------------------------------
#
# Runs the benches' own decks on the built schematic (build/spice) with IREF
# at 135, 150 and 165 uA and LS at its short and long end, and prints every
# figure of each run and, for each row, the end where it is worst. LG stays
# at its short end, as in both benches. Each run is one ngspice process on one thread;
# --jobs runs go at once.

import argparse
import concurrent.futures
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
ENDS = [(iref, ls) for iref in ("135u", "150u", "165u") for ls in (0, 1)]
P1DB_POINTS = {"ss_hot": ("ss_hot", None), "ff_cold": ("ff_cold", None),
               "ff_cold, 1.08 V": ("ff_cold", 1.08), "tt, 1.08 V": ("tt", 1.08)}
IMD3_POINTS = {"ss_hot": ("ss_hot", None), "ff_cold": ("ff_cold", None)}

# row: bench, figure, and whether the least value is the worst
ROWS = {"op1db": ("p1db", "op1db_dbm", True),
        "vds_0dbm": ("p1db", "vds_0dbm_v", False),
        "vds_p1db": ("p1db", "vds_p1db_v", False),
        "iip3": ("imd3", "iip3_dbm", True)}
P1DB_FIGURES = ("gain_db", "ip1db_dbm", "op1db_dbm", "vds_0dbm_v", "vds_p1db_v")
IMD3_FIGURES = ("pin_dbm", "imd3_dbc", "iip3_dbm", "oip3_dbm")


def at_end(text, iref, ls_end):
    """A bench text at IREF and the LS end, in place of the bench's own."""
    text, count = re.subn(r"^\.param iref=\S+$", f".param iref={iref}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"the bench sets iref {count} times, not once")
    text, count = re.subn(r"^alterparam ls_end = \d+\n", "", text, flags=re.M)
    if count > 1:
        raise ValueError(f"the bench sets the LS end {count} times")
    lines = f".control\nalterparam ls_end = {ls_end}\nreset"
    text, count = re.subn(r"^\.control$", lines, text, flags=re.M)
    if count != 1:
        raise ValueError(f"the bench has {count} control blocks, not one")
    return text


def header(point, table):
    name, vdd = table[point]
    corner = corners.CORNERS[name]
    return corner if vdd is None else corner.at(vdd=vdd)


# ---------------------------------------------------------------------------
# 1 Runs
# ---------------------------------------------------------------------------

def p1db_run(point, iref, ls_end, folder):
    corner = header(point, P1DB_POINTS)
    start = time.perf_counter()
    levels = benches.run_p1db_text(at_end(benches.p1db_body(), iref, ls_end),
                                   benches.corner_header(corner, INCLUDES[:-1]),
                                   INCLUDES[-1], folder,
                                   f"tolerance ends, IREF {iref}, LS end {ls_end}")
    return benches.compression.figures(levels), time.perf_counter() - start


def imd3_run(point, iref, ls_end, folder):
    corner = header(point, IMD3_POINTS)
    start = time.perf_counter()
    figures = benches.run_imd3_text(at_end(benches.body(benches.IMD3), iref, ls_end),
                                    benches.corner_header(corner, INCLUDES), folder,
                                    f"tolerance ends, IREF {iref}, LS end {ls_end}")
    return figures, time.perf_counter() - start


# ---------------------------------------------------------------------------
# 2 Worst end
# ---------------------------------------------------------------------------

def worst(results, figure, least):
    """The (iref, ls_end) whose figure is worst, and its value.

    results maps (iref, ls_end) to figures; equal values keep the first end.
    """
    if not results:
        raise ValueError("no run to choose from")
    chosen = None
    for end, figures in results.items():
        value = figures[figure]
        if chosen is None or (value < chosen[1] if least else value > chosen[1]):
            chosen = (end, value)
    return chosen


def table(title, results, names):
    print(f"\n{title}")
    for (iref, ls_end), (figures, seconds) in results.items():
        cells = ", ".join(f"{name} {figures[name]:.4f}" for name in names)
        print(f"  IREF {iref:>4s} LS end {ls_end}: {cells}; {seconds:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="p1db and imd3 at the IREF and LS ends")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="+", choices=("p1db", "imd3"),
                        default=["p1db", "imd3"])
    parser.add_argument("--out", type=pathlib.Path,
                        default=ROOT / "build" / "study" / "tolerance_ends")
    options = parser.parse_args(argv)
    jobs = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
            if "imd3" in options.benches:
                for point in IMD3_POINTS:
                    for iref, ls_end in ENDS:
                        folder = options.out / "imd3" / re.sub(r"\W+", "_", f"{point}_{iref}_{ls_end}")
                        jobs[("imd3", point, iref, ls_end)] = pool.submit(
                            imd3_run, point, iref, ls_end, folder)
            for point in P1DB_POINTS if "p1db" in options.benches else ():
                for iref, ls_end in ENDS:
                    folder = options.out / "p1db" / re.sub(r"\W+", "_", f"{point}_{iref}_{ls_end}")
                    jobs[("p1db", point, iref, ls_end)] = pool.submit(
                        p1db_run, point, iref, ls_end, folder)
            done = {key: job.result() for key, job in jobs.items()}
    except (OSError, ValueError, ngspice.SpiceError, coherent.RecordError) as error:
        print(f"tolerance ends: {error}", file=sys.stderr)
        return 1

    tables = {"p1db": (P1DB_POINTS, P1DB_FIGURES), "imd3": (IMD3_POINTS, IMD3_FIGURES)}
    for bench in options.benches:
        points, names = tables[bench]
        for point in points:
            results = {(iref, ls_end): done[(bench, point, iref, ls_end)]
                       for iref, ls_end in ENDS}
            table(f"{bench} at {point}", results, names)
            for row, (row_bench, figure, least) in ROWS.items():
                if row_bench != bench:
                    continue
                (iref, ls_end), value = worst({end: found for end, (found, _) in results.items()},
                                              figure, least)
                print(f"  worst {row}: IREF {iref}, LS end {ls_end}, {figure} {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
