#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_estimate.py  sparam bench on the floorplan's estimate netlist
# ---------------------------------------------------------------------------
#
# The tile is the estimate netlist of mbark/driver/parasitics.py, its inside
# paths at twice their computed inductance, and the package include carries
# the port paths. The sweep runs to 200 GHz, because the stack's gain reaches
# far above the bench's 60 GHz.

import argparse
import concurrent.futures
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mbark import build                                        # noqa: E402
from mbark.checks import extracted                              # noqa: E402
from mbark.measure import rf                                    # noqa: E402
from mbark.driver import benches, netlist, package, parasitics  # noqa: E402
from mbark.driver.corners import CORNERS                        # noqa: E402
from stability import label, merge                             # noqa: E402

SWEEP = "ac dec 50 9.5545720932839e6 6.0285274370111e10"
WIDE = "ac dec 50 9.5545720932839e6 2.0903126163759e11"   # 2.4 GHz * 10^1.94
SCALE = 2.0
MU_LEAST = 1.0


def trial(path):
    """Sizes with a trial laid over them; remove lists tables the trial drops."""
    base = netlist.load()
    if path is None:
        return base, "mbark/driver/sizes.toml as it stands"
    with open(path, "rb") as handle:
        change = tomllib.load(handle)
    sizes = merge(base, {key: value for key, value in change.items() if key != "remove"})
    for table in change.get("remove", []):
        if table not in sizes:
            raise ValueError(f"{path}: the sizes hold no table {table} to remove")
        del sizes[table]
    return sizes, change.get("about", path.stem)


def drawn(sizes, path):
    """Sizes whose [[floorplan.path]] are the segments mbark.driver.layout drew."""
    with open(path, "rb") as handle:
        segments = tomllib.load(handle).get("path")
    if not segments:
        raise ValueError(f"{path} holds no [[path]]")
    changed = merge(sizes, {})
    changed["floorplan"]["path"] = segments
    return changed


def path_table(planned, laid):
    """(name, net, kind, planned pH, drawn pH) of every path of either plan,
    None where a plan has no path of that name; then one row a net and kind
    with the summed inductance."""
    def henries(sizes):
        return {segment.name: segment for segment in parasitics.floorplan(sizes).segments}
    before, after = henries(planned), henries(laid)
    rows = []
    for name in list(before) + [name for name in after if name not in before]:
        segment = before.get(name) or after[name]
        rows.append((name, segment.net, segment.kind,
                     before[name].inductance * 1e12 if name in before else None,
                     after[name].inductance * 1e12 if name in after else None))
    totals = {}
    for name, net, kind, old, new in rows:
        sums = totals.setdefault((net, kind), [0.0, 0.0])
        sums[0] += old or 0.0
        sums[1] += new or 0.0
    rows += [(f"sum {kind}", net, kind, old, new)
             for (net, kind), (old, new) in totals.items()]
    return rows


def library_stack(sizes):
    """The library cell drawn at the sizes of the tile's stack."""
    keys = ("width", "length", "fingers", "current_ma", "rows", "middle")
    wanted = {key: sizes["stack"].get(key) for key in keys}
    found = [entry["name"] for entry in build.load() if entry["generator"] == "cascode"
             and {key: entry.get(key) for key in keys} == wanted]
    if len(found) != 1:
        raise ValueError(f"{len(found)} library cells are drawn at the stack's sizes {wanted}")
    return found[0]


def wiring(sizes, folder):
    """The stack's own capacitance, from signoff's extraction of its library cell."""
    cell = library_stack(sizes)
    paths = extracted.extract(str(ROOT / "signoff" / "primitives.toml"), [cell], folder)
    return cell, parasitics.stack_wiring(paths[cell], cell)


def wide_bench():
    text = benches.SPARAM.read_text()
    if text.count(SWEEP) != 2:
        raise ValueError(f"the sparam bench holds {text.count(SWEEP)} sweeps {SWEEP!r}, "
                         "not 2")
    return text.replace(SWEEP, WIDE)


def run_corner(corner, folder, includes):
    run = benches.fresh_run(wide_bench(), f"layout estimate study at {corner}",
                            benches.corner_header(CORNERS[corner], includes), folder,
                            ["sparam_*.raw"])
    rows = []
    for tag in rf.conditions(run):
        network = rf.read_condition(run, tag)
        figures = rf.s_db(network)
        lowest, frequency = rf.mu_minimum(network)
        band, band_frequency = rf.mu_minimum_above(network)
        rows.append({"corner": corner, "tag": tag, "s21_db": figures["s21_db"],
                     "s11_db": figures["s11_db"], "mu_min": lowest, "mu_hz": frequency,
                     "mu_rf_min": band, "mu_rf_hz": band_frequency,
                     "stop_hz": float(network.f[-1])})
    return rows


def summary(rows):
    """The study's figures; also whether mu holds where the plan asks."""
    held = [row for row in rows if row["corner"] == "ff_cold" and "_ls0_" in row["tag"]
            and row["tag"].endswith("_lg1")]
    if len(held) != 2:
        raise ValueError(f"{len(held)} runs at ff_cold, LS_min, LG_max, not 2")
    worst = min(held, key=lambda row: row["mu_min"])
    hot = [row for row in rows if row["corner"] == "ss_hot"
           and row["tag"].startswith("i135u_ls1_")]
    s21 = min(hot, key=lambda row: row["s21_db"])
    s11 = max(rows, key=lambda row: row["s11_db"])
    lines = [f"mu_min {worst['mu_min']:.6f} at {worst['mu_hz'] / 1e9:.4g} GHz "
             f"(ff_cold, {label(worst['tag'])}), sweep to {worst['stop_hz'] / 1e9:.4g} GHz",
             f"least mu above 1 GHz {min(row['mu_rf_min'] for row in held):.6f}",
             f"S21 at ss_hot {s21['s21_db']:.3f} dB ({label(s21['tag'])})",
             f"S11 worst {s11['s11_db']:.3f} dB ({s11['corner']}, {label(s11['tag'])})"]
    return lines, worst["mu_min"] >= MU_LEAST


def main(argv=None):
    parser = argparse.ArgumentParser(description="sparam bench on the estimate netlist")
    parser.add_argument("trial", nargs="?", type=pathlib.Path,
                        help="TOML laid over mbark/driver/sizes.toml")
    parser.add_argument("--scale", type=float, default=SCALE,
                        help="inside paths' inductance over their computed value")
    parser.add_argument("--schematic", action="store_true",
                        help="the schematic with the port paths alone, as signoff runs it")
    parser.add_argument("--wiring", action="store_true",
                        help="add the stack's own capacitance, from signoff's extraction "
                             "of its library cell")
    parser.add_argument("--paths", type=pathlib.Path,
                        help="segments drawn by mbark.driver.layout, in place of the "
                             "floorplan's")
    parser.add_argument("--corners", nargs="+", default=["ff_cold", "ss_hot", "tt"],
                        choices=sorted(CORNERS))
    parser.add_argument("--out", type=pathlib.Path,
                        default=ROOT / "build" / "study" / "layout_estimate")
    options = parser.parse_args(argv)
    if "ff_cold" not in options.corners or "ss_hot" not in options.corners:
        parser.error("the study needs ff_cold and ss_hot")

    sizes, about = trial(options.trial)
    name = options.trial.stem if options.trial else "sizes"
    if options.paths:
        planned, sizes = sizes, drawn(sizes, options.paths)
        name += "_drawn"
        print(f"  {'path':16s} {'net':>7s} {'kind':6s} {'planned pH':>10s} {'drawn pH':>9s}")
        for path, net, kind, old, new in path_table(planned, sizes):
            print(f"  {path:16s} {net:>7s} {kind:6s} "
                  f"{'-' if old is None else f'{old:.2f}':>10s} "
                  f"{'-' if new is None else f'{new:.2f}':>9s}")
    if options.wiring and options.schematic:
        parser.error("--wiring adds to the estimate netlist, not to the schematic")
    folder = options.out / (name + ("_schematic" if options.schematic else "")
                            + ("_wiring" if options.wiring else ""))
    scale = None if options.schematic else options.scale
    stack = ()
    if options.wiring:
        cell, stack = wiring(sizes, folder / "wiring")
        print(f"stack wiring of {cell}: {len(stack)} capacitors, "
              f"{sum(farads for _, _, farads in stack) * 1e15:.1f} fF in all")
    includes = benches.write_tile(sizes, folder, options.trial or netlist.SIZES,
                                  estimate=scale, wiring=stack)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(options.corners)) as pool:
        jobs = [pool.submit(run_corner, corner, folder / corner, includes)
                for corner in options.corners]
        rows = [row for job in jobs for row in job.result()]

    inside = "no inside paths" if scale is None else f"inside paths at {scale:g} x L"
    print(f"layout estimate {name}: {about}, {inside}")
    for path in parasitics.port_paths(sizes):
        print(f"  port path {path[0]:14s} {path[1]:>12s} -> {path[2]:<12s} "
              f"{path[3] * 1e12:8.2f} pH {path[4]:7.4f} ohm {path[5] * 1e15:7.2f} fF")
    rules = parasitics.coefficients(parasitics.default_rules())
    for segment in parasitics.floorplan(sizes).kind("inside"):
        print(f"  inside path {segment.name:14s} {segment.net:>6s} -> "
              f"{segment.block} {segment.port:<6s} {segment.inductance * 1e12:8.2f} pH "
              f"{segment.resistance:7.4f} ohm {segment.capacitance(rules) * 1e15:7.2f} fF")
    ends = package.ends(package.check(sizes))
    print("  bonds alone: " + ", ".join(f"{key} {value * 1e9:.4f} nH"
                                         for key, value in ends.items()))
    print(f"  {'corner':8s} {'condition':34s} {'s21_db':>7s} {'s11_db':>7s} "
          f"{'mu_min':>9s} {'at GHz':>7s} {'mu>1GHz':>9s} {'at GHz':>7s}")
    for row in rows:
        print(f"  {row['corner']:8s} {label(row['tag']):34s} {row['s21_db']:7.3f} "
              f"{row['s11_db']:7.3f} {row['mu_min']:9.6f} {row['mu_hz'] / 1e9:7.3g} "
              f"{row['mu_rf_min']:9.6f} {row['mu_rf_hz'] / 1e9:7.3g}")
    lines, holds = summary(rows)
    for line in lines:
        print("  " + line)
    print(f"  mu {'holds' if holds else 'does not hold'} at {MU_LEAST:g} or more")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
