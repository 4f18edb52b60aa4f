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

from mbark.driver import benches, netlist           # noqa: E402
from mbark.driver.corners import PROCESS            # noqa: E402
from stability import trial                         # noqa: E402

FIGURES = ("iref_headroom_v", "vc_margin_v", "m1_margin_v", "reference_margin_v")


def run(condition, includes, folder):
    process, vdd, temperature = condition
    return benches.supply(PROCESS[process].at(vdd, temperature),
                          folder / "_".join(str(part) for part in condition), includes,
                          "bias study")


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply bench on trial sizes")
    parser.add_argument("trial", nargs="?", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "study")
    options = parser.parse_args(argv)

    sizes, about, edits = trial(options.trial)
    name = options.trial.stem if options.trial else "start"
    folder = options.out / f"bias_{name}"
    includes = benches.write_tile(sizes, folder, options.trial or netlist.SIZES, edits)

    conditions = [(process, 1.08, temperature) for process, temperature
                  in itertools.product(("tt", "ss", "ff"), (-40, 85))]
    conditions += [(process, vdd, temperature) for process, vdd, temperature
                   in (("ff", 1.32, 85), ("ff", 1.32, -40))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = list(zip(conditions, pool.map(
            lambda condition: run(condition, includes, folder), conditions)))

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
