#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py  sparam bench on trial sizes of the driver
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import copy
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mbark.measure import rf                       # noqa: E402
from mbark.driver import benches, netlist, package  # noqa: E402
from mbark.driver.corners import CORNERS            # noqa: E402

RF_BAND = 1e9               # Hz, mu is also shown above it
NAMES = {"ls0": "LS_min", "ls1": "LS_max", "lg0": "LG_min", "lg1": "LG_max",
         "i135u": "IREF -10 %", "i165u": "IREF +10 %"}


# ---------------------------------------------------------------------------
# Trial sizes
# ---------------------------------------------------------------------------

def merge(base, change):
    """base with the tables of change laid over it; a list is replaced whole."""
    result = copy.deepcopy(base)
    for key, value in change.items():
        if key in ("about", "edit"):
            continue
        if isinstance(value, dict) and isinstance(result.get(key), dict):
            result[key] = merge(result[key], value)
        else:
            result[key] = copy.deepcopy(value)
    return result


def trial(path):
    with open(netlist.SIZES, "rb") as handle:
        base = tomllib.load(handle)
    if path is None:
        return base, "mbark/driver/sizes.toml as it stands", []
    with open(path, "rb") as handle:
        change = tomllib.load(handle)

    # edit: netlist lines changed by the trial, for arrangements that
    # netlist.py does not draw
    return merge(base, change), change.get("about", path.stem), change.get("edit", [])


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_corner(corner, folder, includes):
    rows = []
    for tag, network in benches.sparam(CORNERS[corner], folder, includes,
                                       "stability study").items():
        figures = rf.s_db(network)
        lowest, frequency = rf.mu_minimum(network)
        above = rf.mu(network)[network.f >= RF_BAND].min()
        rows.append((corner, tag, figures["s21_db"], figures["s11_db"], lowest, frequency,
                     above))
    return rows


def label(tag):
    return ", ".join(NAMES[part] for part in tag.split("_"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="sparam bench on trial sizes")
    parser.add_argument("trial", nargs="?", type=pathlib.Path,
                        help="TOML laid over mbark/driver/sizes.toml")
    parser.add_argument("--corners", nargs="+", default=["ff_cold", "ss_hot"],
                        choices=sorted(CORNERS))
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "study")
    options = parser.parse_args(argv)

    sizes, about, edits = trial(options.trial)
    name = options.trial.stem if options.trial else "start"
    folder = options.out / name
    includes = benches.write_tile(sizes, folder, options.trial or netlist.SIZES, edits)
    ends = package.ends(package.check(sizes))

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(options.corners)) as pool:
        jobs = [pool.submit(run_corner, corner, folder / corner, includes)
                for corner in options.corners]
        rows = [row for job in jobs for row in job.result()]

    print(f"trial {name}: {about}")
    print("  " + ", ".join(f"{key} {value * 1e9:.4f} nH" for key, value in ends.items()))
    print(f"  {'corner':8s} {'condition':34s} {'s21_db':>7s} {'s11_db':>7s} "
          f"{'mu_min':>9s} {'at GHz':>7s} {'mu >1GHz':>9s}")
    for corner, tag, s21, s11, lowest, frequency, above in rows:
        print(f"  {corner:8s} {label(tag):34s} {s21:7.2f} {s11:7.2f} {lowest:9.6f} "
              f"{frequency / 1e9:7.3g} {above:9.4f}")
    for line in summary(rows):
        print(line)
    return 0


def summary(rows):
    """The study's figures: mu at ff_cold, LS_min and S21 at ss_hot, LS_max, IREF -10 %."""
    lines = []
    cold = [row for row in rows if row[0] == "ff_cold" and "ls0" in row[1]]
    if cold:
        worst = min(cold, key=lambda row: row[4])
        above = min(row[6] for row in cold)
        lines.append(f"  ff_cold, LS_min: mu_min {worst[4]:.6f} at {worst[5] / 1e9:.3g} GHz "
                     f"({label(worst[1])}), least mu above 1 GHz {above:.4f}, "
                     f"least S21 {min(row[2] for row in cold):.2f} dB, "
                     f"greatest S11 {max(row[3] for row in cold):.2f} dB")
    hot = [row for row in rows if row[0] == "ss_hot" and "i135u_ls1" in row[1]]
    if hot:
        lines.append(f"  ss_hot, LS_max, IREF -10 %: least S21 "
                     f"{min(row[2] for row in hot):.2f} dB")
    return lines


if __name__ == "__main__":
    sys.exit(main())
