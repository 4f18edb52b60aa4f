#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias.py  supply bench on trial sizes of the driver
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import itertools
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "studies"))

from mbark import ngspice                           # noqa: E402
from mbark.driver import netlist, package          # noqa: E402
from mbark.driver.corners import PROCESS            # noqa: E402
from stability import bench_deck, trial              # noqa: E402

BENCH = ROOT / "benches" / "supply.sp"
FIGURES = ("iref_headroom_v", "vc_margin_v", "m1_margin_v", "reference_margin_v")


def deck(process, vdd, temperature, driver, bench_package):
    corner = PROCESS[process].at(vdd, temperature)
    return bench_deck(BENCH, f"bias study at {process}, {vdd} V, {temperature} C",
                      corner, driver, bench_package)


def run(condition, driver, bench_package, folder):
    text = deck(*condition, driver, bench_package)
    where = folder / "_".join(str(part) for part in condition)
    ngspice.run(text, wanted=("idd_ma",), folder=where)

    # both IREF ends print each margin, so every printed value is kept
    return ngspice.every_value((where / "run.log").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply bench on trial sizes")
    parser.add_argument("trial", nargs="?", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "study")
    options = parser.parse_args(argv)

    sizes, about, edits = trial(options.trial)
    name = options.trial.stem if options.trial else "start"
    folder = options.out / f"bias_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / "driver.spice"
    bench_package = folder / "package.spice"
    text = netlist.netlist(sizes, options.trial or netlist.SIZES)
    for old, new in edits:
        text = text.replace(old, new)
    driver.write_text(text)
    bench_package.write_text(package.include(package.check(sizes)))

    conditions = [(process, 1.08, temperature) for process, temperature
                  in itertools.product(("tt", "ss", "ff"), (-40, 85))]
    conditions += [(process, vdd, temperature) for process, vdd, temperature
                   in (("ff", 1.32, 85), ("ff", 1.32, -40))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(zip(conditions, pool.map(
            lambda condition: run(condition, driver, bench_package, folder), conditions)))

    print(f"trial {name}: {about}")
    print(f"  {'condition':18s} {'idd_ma':>17s}   {'headroom':>17s} {'vc_margin':>17s} "
          f"{'m1_margin':>17s} {'ref_margin':>17s}   (IREF 135 uA / 165 uA)")
    for (process, vdd, temperature), figures in results:
        cells = []
        for figure in FIGURES:
            values = figures[figure]
            cells.append(f"{values[0]:8.4f}/{values[1]:8.4f}")
        low, high = figures["idd_end_ma"]
        print(f"  {process} {vdd:4.2f} V {temperature:4d} C  {low:8.3f}/{high:8.3f}   "
              + " ".join(cells))
    currents = [value for _, figures in results for value in figures["idd_end_ma"]]
    print(f"  IDD from {min(currents):.3f} to {max(currents):.3f} mA, "
          f"a spread of {max(currents) / min(currents):.3f}:1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
