# ---------------------------------------------------------------------------
# sizing.py  driver sizes from a fixed sweep, each row at its worst point
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import copy
import csv
import itertools
import math
import pathlib
import re
import sys
import tomllib

from mbark.measure import rf
from mbark.driver import benches, netlist
from mbark.driver.corners import CORNERS, PROCESS
from mbark.volterra import driver

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
SIZES = netlist.SIZES
CSV = ROOT / "doc" / "sizing_sweep.csv"
RIPPLE_HZ = 1e6
ESTIMATE = 1.0              # inside paths at their computed inductance

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# stack fingers with the M3 fingers that keep the mirror ratio at 64
STACKS = ((192, 3), (256, 4), (320, 5))
CHOKES = (1.6e-9, 1.9e-9, 2.2e-9, 2.5e-9, 2.8e-9)
COUTS = (31.0, 33.0, 35.0, 37.0)        # um, side of the one cmim unit
VC_UNITS = (72, 79, 86)                 # pmos output units into the VC diode

DIMENSIONS = ("fingers", "mirror", "choke_nh", "cout_um", "vc_units")


def points():
    """The fixed list of sweep points, in a fixed order."""
    return [dict(zip(DIMENSIONS, (fingers, mirror, round(choke * 1e9, 3), cout, units)))
            for (fingers, mirror), choke, cout, units
            in itertools.product(STACKS, CHOKES, COUTS, VC_UNITS)]


def apply(base, point):
    """base sizes with one sweep point laid over them."""
    sizes = copy.deepcopy(base)
    sizes["stack"]["fingers"] = point["fingers"]
    sizes["mirror"]["fingers"] = point["mirror"]
    sizes["package"]["choke_henry"] = point["choke_nh"] * 1e-9
    sizes["cout"]["width"] = sizes["cout"]["length"] = point["cout_um"]
    sizes["vc_pmos"]["output_units"] = point["vc_units"]
    return sizes


# ---------------------------------------------------------------------------
# Rows and their worst points
# ---------------------------------------------------------------------------

# figure of the sweep, locked row, bound
ROWS = (("s21_db", "s21", "min"), ("s11_db", "s11", "max"), ("mu_min", "stability", "min"),
        ("idd_ma", "idd", "max"), ("vc_margin_v", "vc_margin", "min"),
        ("m1_margin_v", "m1_margin", "min"), ("iref_headroom_v", "iref_headroom", "min"),
        ("reference_margin_v", "reference_margin", "min"),
        ("sideband_dbc", "sideband", "min"))
FIGURES = tuple(row[0] for row in ROWS)
SCALE = {"s21_db": 1.0, "s11_db": 1.0, "mu_min": 0.01, "idd_ma": 0.1, "vc_margin_v": 0.005,
         "m1_margin_v": 0.005, "iref_headroom_v": 0.005, "reference_margin_v": 0.005,
         "sideband_dbc": 1.0}


def limits(path=LIMITS):
    return {figure: (bound, rf.limit(path, row, bound)) for figure, row, bound in ROWS}


def shortfall(figures, bounds):
    """Each row's shortfall beyond its limit in units of SCALE; 0 where it is met."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    result = {}
    for name in FIGURES:
        value = figures[name]
        if not isinstance(value, float) or not math.isfinite(value):
            raise ValueError(f"figure {name} = {value!r} is not a finite number")
        bound, limit = bounds[name]
        short = limit - value if bound == "min" else value - limit
        result[name] = max(short, 0.0) / SCALE[name]
    return result


def margin_db(figures, bounds):
    """The least of the S21 and S11 margins in dB, the first rank of met points."""
    return min(figures["s21_db"] - bounds["s21_db"][1], bounds["s11_db"][1] - figures["s11_db"])


def choose(rows, bounds):
    """The point that meets every row with the most RF margin.

    Where none meets every row, the point that misses the fewest rows, and of
    those the one whose worst shortfall is least.
    """
    if not rows:
        raise ValueError("no sweep point to choose from")
    met = [row for row in rows if not any(shortfall(row, bounds).values())]
    if met:
        return max(met, key=lambda row: (margin_db(row, bounds), row["sideband_dbc"])), True

    def missed(row):
        short = shortfall(row, bounds).values()
        return (sum(1 for value in short if value), max(short))

    return min(rows, key=missed), False


# ---------------------------------------------------------------------------
# Figures of one point
# ---------------------------------------------------------------------------

def evaluate(sizes, folder):
    """Every row's figure of one point, each at its own worst point.

    Where the sizes hold a floorplan, the tile is its estimate netlist and the
    package carries the port paths.
    """
    folder = pathlib.Path(folder)
    estimate = ESTIMATE if "floorplan" in sizes else None
    includes = benches.write_tile(sizes, folder, estimate=estimate)
    figures = {}

    # s11 and stability at ff_cold, LS_min; s21 at ss_hot, LS_max, IREF -10 %
    cold = benches.sparam(CORNERS["ff_cold"], folder / "ff_cold", includes, "sizing")
    hot = benches.sparam(CORNERS["ss_hot"], folder / "ss_hot", includes, "sizing")
    figures["s11_db"] = max(rf.s_db(network)["s11_db"] for tag, network in cold.items()
                            if "_ls0_" in tag)
    figures["mu_min"] = min(rf.mu_minimum(network)[0] for tag, network in cold.items()
                            if "_ls0_" in tag)
    figures["s21_db"] = min(rf.s_db(network)["s21_db"] for tag, network in hot.items()
                            if tag.startswith("i135u_ls1_"))

    # idd at ff, 1.32 V, 85 C; the margins at 1.08 V, hot and cold
    idd = benches.supply(PROCESS["ff"].at(1.32, 85), folder / "ff_1.32_85", includes, "sizing")
    figures["idd_ma"] = idd["idd_ma"][-1]
    runs = [benches.supply(PROCESS[process].at(1.08, temperature),
                           folder / f"{process}_1.08_{temperature}", includes, "sizing")
            for process in ("tt", "ss", "ff") for temperature in (-40, 85)]
    for name in ("vc_margin_v", "m1_margin_v", "iref_headroom_v", "reference_margin_v"):
        figures[name] = min(value for run in runs for value in run[name])

    # sideband from the model at ss_hot and at ss, 1.08 V, -40 C, 1 MHz ripple
    sidebands = []
    for name, corner in (("ss_hot", "ss_hot"), ("ss_cold", PROCESS["ss"].at(1.08, -40))):
        tile = driver.Tile(sizes, corner, folder=folder / f"model_{name}")
        sidebands.append(driver.model(tile, RIPPLE_HZ).sideband_dbc())
    figures["sideband_dbc"] = min(sidebands)
    return figures


def sweep(base, folder, workers=6):
    """Figures of every point, in the order of points()."""
    listed = points()

    def one(index):
        point = listed[index]
        return dict(point, **evaluate(apply(base, point), folder / f"point_{index:03d}"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(listed))))


# ---------------------------------------------------------------------------
# CSV of the sweep
# ---------------------------------------------------------------------------

def write_csv(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by mbark/volterra/sizing.py: {command}\n")
        writer = csv.DictWriter(handle, fieldnames=DIMENSIONS + FIGURES)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6g}" if isinstance(row[name], float)
                                    else row[name]) for name in DIMENSIONS + FIGURES})


def read_csv(path):
    """Rows of a written sweep; a missing column or a garbled value is refused."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or list(reader.fieldnames) != list(DIMENSIONS + FIGURES):
        raise ValueError(f"{path}: columns are {reader.fieldnames}, not "
                         f"{list(DIMENSIONS + FIGURES)}")
    rows = []
    for number, entry in enumerate(reader, start=2):
        row = {}
        for name in DIMENSIONS + FIGURES:
            text = entry.get(name)
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {number}: {name} = {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {name} is not finite")
            row[name] = int(value) if name in ("fingers", "mirror", "vc_units") else value
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no sweep point")
    return rows


# ---------------------------------------------------------------------------
# sizes.toml
# ---------------------------------------------------------------------------

SETTINGS = (("stack", "fingers", "fingers", "{:d}"), ("mirror", "fingers", "mirror", "{:d}"),
            ("package", "choke_henry", "choke_nh", "{:g}e-9"),
            ("cout", "width", "cout_um", "{:.1f}"), ("cout", "length", "cout_um", "{:.1f}"),
            ("vc_pmos", "output_units", "vc_units", "{:d}"))
HEADER = re.compile(r"^# (?:Start values|Written by).*?(?=^# -+$)", re.M | re.S)


def set_value(text, table, key, value):
    """text with key of [table] set to value, its alignment and comment kept."""
    section = re.search(rf"^\[{re.escape(table)}\][^\n]*\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    if not section:
        raise ValueError(f"no table [{table}]")
    line = re.compile(rf"^({re.escape(key)}\s*=\s*)(\S+)", re.M)
    body, count = line.subn(lambda match: match.group(1) + value, section.group(1), count=1)
    if count != 1:
        raise ValueError(f"no key {key} in [{table}]")
    return text[:section.start(1)] + body + text[section.end(1):]


def write_sizes(text, row, command):
    for table, key, name, form in SETTINGS:
        value = row[name]
        text = set_value(text, table, key, form.format(int(value) if "d" in form else value))
    header = (f"# Written by mbark/volterra/sizing.py ({command})\n"
              "# from the sweep in doc/sizing_sweep.csv. The sizes that the sweep does\n"
              "# not vary are the hand values of the plan's starting point and of the\n"
              "# sizing report's stability and bias studies.\n\n")
    if not HEADER.search(text):
        raise ValueError("sizes.toml has no header paragraph to replace")
    return HEADER.sub(header, text, count=1)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="size the driver from the sweep")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--csv", type=pathlib.Path, default=CSV)
    parser.add_argument("--sizes", type=pathlib.Path, default=SIZES)
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--from-csv", action="store_true",
                        help="choose from the written sweep instead of running it")
    options = parser.parse_args(argv)
    command = "python -m mbark.volterra.sizing"

    text = options.sizes.read_text()
    base = tomllib.loads(text)
    bounds = limits()
    if options.from_csv:
        rows = read_csv(options.csv)
    else:
        rows = sweep(base, options.out, options.workers)
        write_csv(rows, options.csv, command)
    chosen, met = choose(rows, bounds)
    options.sizes.write_text(write_sizes(text, chosen, command))
    print("chosen " + ", ".join(f"{name} {chosen[name]}" for name in DIMENSIONS))
    for name in FIGURES:
        print(f"  {name:20s} {chosen[name]:.4f}")
    unmet = [name for name, value in shortfall(chosen, bounds).items() if value]
    print("every row met" if met else f"unmet: {', '.join(unmet)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
