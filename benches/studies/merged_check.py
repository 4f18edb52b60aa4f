#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merged_check.py  the merged extraction against Magic's own netlist
# ---------------------------------------------------------------------------
#
# The driver's rows are signed off on Magic's extraction with its parallel
# fingers merged (mbark/driver/merge.py). This second simulation runs the
# same benches on both netlists: the sparam bench at every corner and
# condition, and the p1db (at 1.08 V, as row op1db) and ripple benches at
# tt. S21 and S11 must agree within 0.05 dB and mu_min within 0.002, OP1dB
# and the sideband within 0.2 dB. The netlists are the ones `make build`
# writes; --merged and --magic name others, such as an "rc" extraction.

import argparse
import concurrent.futures
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mbark.measure import rf                       # noqa: E402
from mbark.driver import benches                    # noqa: E402
from mbark.driver.corners import CORNERS            # noqa: E402

MERGED = ROOT / "build" / "extracted" / "driver_merged.spice"
MAGIC = ROOT / "build" / "extracted" / "driver.spice"
PACKAGE = ROOT / "build" / "spice" / "package.spice"
LIMITS = {"s21_db": 0.05, "s11_db": 0.05, "mu_min": 0.002,
          "op1db_dbm": 0.2, "sideband_dbc": 0.2}
P1DB_VDD = 1.08


class CheckError(ValueError):
    """The two runs cannot be compared: a condition or figure is missing."""


# ---------------------------------------------------------------------------
# 1 Runs
# ---------------------------------------------------------------------------

def includes(netlist):
    return (PACKAGE, benches.REFERENCE, netlist)


def sparam_run(netlist, corner, folder):
    start = time.perf_counter()
    networks = benches.sparam(CORNERS[corner], folder, includes(netlist),
                              "merged check, sparam")
    rows = {}
    for tag, network in networks.items():
        figures = rf.s_db(network)
        rows[(corner, tag)] = {"s21_db": figures["s21_db"], "s11_db": figures["s11_db"],
                               "mu_min": rf.mu_minimum(network)[0]}
    return rows, time.perf_counter() - start


def p1db_run(netlist, folder):
    start = time.perf_counter()
    corner = CORNERS["tt"].at(vdd=P1DB_VDD)
    levels = benches.p1db(corner, folder, includes(netlist), "merged check, p1db")
    figures = benches.compression.figures(levels)
    return {("tt 1.08 V", "p1db"): {"op1db_dbm": figures["op1db_dbm"]}}, \
        time.perf_counter() - start


def ripple_run(netlist, folder):
    start = time.perf_counter()
    amplitudes = benches.ripple(CORNERS["tt"], folder, includes(netlist),
                                "merged check, ripple")
    figures = benches.record.figures(amplitudes)
    return {("tt", "ripple"): {"sideband_dbc": figures["sideband_dbc"]}}, \
        time.perf_counter() - start


# ---------------------------------------------------------------------------
# 2 Comparison
# ---------------------------------------------------------------------------

def compare(merged, magic, limits=LIMITS):
    """Rows (point, figure, merged, magic, difference, limit, within) of every
    figure of both runs, and the largest difference of each figure."""
    if set(merged) != set(magic):
        only = sorted(set(merged) ^ set(magic))
        raise CheckError(f"the runs differ in their points: {only[:3]}")
    rows, largest = [], {}
    for point in sorted(merged):
        if set(merged[point]) != set(magic[point]):
            raise CheckError(f"at {point} the runs hold different figures")
        for name, ours in merged[point].items():
            if name not in limits:
                raise CheckError(f"no limit for {name}")
            theirs = magic[point][name]
            difference = ours - theirs
            within = abs(difference) <= limits[name]
            rows.append((point, name, ours, theirs, difference, limits[name], within))
            if name not in largest or abs(difference) > abs(largest[name][1]):
                largest[name] = (point, difference)
    if not rows:
        raise CheckError("no figure to compare")
    return rows, largest


# ---------------------------------------------------------------------------
# 3 Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="merged extraction against Magic's")
    parser.add_argument("--merged", type=pathlib.Path, default=MERGED)
    parser.add_argument("--magic", type=pathlib.Path, default=MAGIC)
    parser.add_argument("--labels", nargs=2, default=["merged", "magic"],
                        help="names of the two netlists in the report")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"],
                        choices=sorted(CORNERS))
    parser.add_argument("--sparam-only", action="store_true",
                        help="leave out the p1db and ripple runs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=pathlib.Path,
                        default=ROOT / "build" / "study" / "merged_check")
    options = parser.parse_args(argv)
    for path in (options.merged, options.magic, PACKAGE):
        if not path.is_file():
            parser.error(f"no file {path}; run make build")
    options.merged, options.magic = options.merged.resolve(), options.magic.resolve()

    jobs = []
    first, second = options.labels
    for label, netlist in ((first, options.merged), (second, options.magic)):
        for corner in options.corners:
            jobs.append((label, f"sparam {corner}", sparam_run,
                         (netlist, corner, options.out / label / f"sparam_{corner}")))
        if not options.sparam_only:
            jobs.append((label, "p1db tt 1.08 V", p1db_run,
                         (netlist, options.out / label / "p1db")))
            jobs.append((label, "ripple tt", ripple_run,
                         (netlist, options.out / label / "ripple")))
    found = {first: {}, second: {}}
    times = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [(label, name, pool.submit(function, *arguments))
                   for label, name, function, arguments in jobs]
        for label, name, future in futures:
            rows, seconds = future.result()
            found[label].update(rows)
            times.append((label, name, seconds))

    rows, largest = compare(found[first], found[second])
    print(f"merged check: {options.merged} ({first}) against {options.magic} ({second})")
    print(f"  {'point':34s} {'figure':13s} {first:>10s} {second:>10s} "
          f"{'diff':>9s} {'limit':>6s}")
    for point, name, ours, theirs, difference, limit, within in rows:
        where = f"{point[0]} {benches_label(point[1])}"
        print(f"  {where:34s} {name:13s} {ours:10.4f} {theirs:10.4f} "
              f"{difference:+9.4f} {limit:6.3f}{'' if within else '  OUT'}")
    for name, (point, difference) in largest.items():
        print(f"  largest {name}: {difference:+.4f} at {point[0]} {benches_label(point[1])}")
    for label, name, seconds in times:
        print(f"  time {label:7s} {name:16s} {seconds:8.1f} s")
    missed = [row for row in rows if not row[-1]]
    print(f"  {len(rows) - len(missed)} of {len(rows)} figures within their limits")
    return 1 if missed else 0


def benches_label(tag):
    """A condition tag in words, as the stability study prints it."""
    if tag in ("p1db", "ripple"):
        return tag
    from stability import label
    return label(tag)


if __name__ == "__main__":
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    sys.exit(main())
