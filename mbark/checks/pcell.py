# ---------------------------------------------------------------------------
# pcell.py  mbark cell against the kit PCell, after extraction
# ---------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

import gdstk

from mbark.checks import capacitance, extracted, spice

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODEL = "cap_cmim"
MIM_TOLERANCE = 0.01
TYPICAL_HEADER = capacitance.TYPICAL


def summarise_mos(subcircuit):
    """Total W, the one L, finger count and wiring capacitance."""
    devices = [device for device in subcircuit.devices if device.model in MOS_MODELS]
    if not devices:
        raise spice.NetlistError(f"{subcircuit.name}: no MOS device")
    if len(devices) != len(subcircuit.devices):
        others = sorted({device.model for device in subcircuit.devices} - set(MOS_MODELS))
        raise spice.NetlistError(f"{subcircuit.name}: other devices {others}")
    models = {device.model for device in devices}
    if len(models) != 1:
        raise spice.NetlistError(f"{subcircuit.name}: mixed models {sorted(models)}")
    width = fingers = 0.0
    lengths = set()
    for device in devices:
        for key in ("w", "l"):
            if key not in device.parameters:
                raise spice.NetlistError(f"{subcircuit.name}: {device.name} has no {key}")
        multiple = device.parameters.get("m", 1.0)
        count = device.parameters.get("ng", device.parameters.get("nf", 1.0))
        width += device.parameters["w"] * multiple
        fingers += count * multiple
        lengths.add(round(device.parameters["l"] * 1e6, 6))
    if len(lengths) != 1:
        raise spice.NetlistError(f"{subcircuit.name}: gate lengths differ {sorted(lengths)}")
    return {
        "model": models.pop(),
        "w_um": round(width * 1e6, 6),
        "l_um": lengths.pop(),
        "fingers": int(round(fingers)),
        "wiring_ff": sum(c[3] for c in subcircuit.capacitors) * 1e15,
    }


def compare_mos(ours, kit):
    """1 where model, W, L and finger count agree exactly, and the wiring ratio."""
    same = all(ours[key] == kit[key] for key in ("model", "w_um", "l_um", "fingers"))
    if kit["wiring_ff"] <= 0:
        raise ValueError("the kit cell has no wiring capacitance to divide by")
    return int(same), ours["wiring_ff"] / kit["wiring_ff"]


def summarise_mim(subcircuit):
    """Unit count, the one W and L of the cap_cmim units."""
    devices = [device for device in subcircuit.devices if device.model == MIM_MODEL]
    if not devices or len(devices) != len(subcircuit.devices):
        raise spice.NetlistError(f"{subcircuit.name}: not cap_cmim units alone")
    sizes = set()
    for device in devices:
        for key in ("w", "l"):
            if key not in device.parameters:
                raise spice.NetlistError(f"{subcircuit.name}: {device.name} has no {key}")
        sizes.add((round(device.parameters["w"] * 1e6, 6),
                   round(device.parameters["l"] * 1e6, 6)))
    if len(sizes) != 1:
        raise spice.NetlistError(f"{subcircuit.name}: units differ {sorted(sizes)}")
    width, length = sizes.pop()
    return {"model": MIM_MODEL, "units": len(devices), "w_um": width, "l_um": length}


def compare_mim(ours, kit):
    """1 where unit count, W and L agree exactly and C within 1 percent."""
    if kit["cap_ff"] <= 0:
        raise ValueError("the kit cell has no capacitance to divide by")
    same = all(ours[key] == kit[key] for key in ("units", "w_um", "l_um"))
    close = abs(ours["cap_ff"] / kit["cap_ff"] - 1) <= MIM_TOLERANCE
    return int(same and close)


def bounding_area(gds, name):
    library = gdstk.read_gds(str(gds))
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        raise ValueError(f"{gds}: no cell {name}")
    box = cells[0].bounding_box()
    if box is None:
        raise ValueError(f"{gds}: cell {name} is empty")
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0)


MOS_ROWS = (("model", "model"), ("w_um", "W (um)"), ("l_um", "L (um)"),
            ("fingers", "fingers"), ("area_um2", "area (um2)"),
            ("wiring_ff", "wiring C (fF)"))
MIM_ROWS = (("model", "model"), ("units", "units"), ("w_um", "W (um)"),
            ("l_um", "L (um)"), ("area_um2", "area (um2)"), ("cap_ff", "C (fF)"))


def report(ours_name, ours, kit_name, kit, rows_shown=MOS_ROWS):
    rows = [("cell", ours_name, kit_name)]
    for key, label in rows_shown:
        def show(value):
            return f"{value:.4g}" if isinstance(value, float) else str(value)
        rows.append((label, show(ours[key]), show(kit[key])))
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths))
                     for row in rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a MOS cell with the kit PCell")
    parser.add_argument("--config", default="signoff/primitives.toml")
    parser.add_argument("--ours", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlists", type=pathlib.Path, default=None,
                        help="read NAME.spice here and skip signoff extract")
    parser.add_argument("--ours-netlist", type=pathlib.Path,
                        default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of --ours (default $SIGNOFF_NETLIST)")
    parser.add_argument("--mim-ours", help="mbark cmim cell, extracted here too")
    parser.add_argument("--mim-kit", help="kit cmim cell")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--report", type=pathlib.Path, default=None)
    options = parser.parse_args(argv)

    mim = bool(options.mim_ours) or bool(options.mim_kit)
    if mim and not (options.mim_ours and options.mim_kit):
        parser.error("give both --mim-ours and --mim-kit")
    try:
        folder = options.netlists
        if folder is None:
            folder = extracted.run_folder()
            wanted = [options.kit] + ([options.mim_ours, options.mim_kit] if mim else [])
            extracted.extract(options.config, wanted, folder)
        paths = {options.ours: options.ours_netlist or folder / f"{options.ours}.spice",
                 options.kit: folder / f"{options.kit}.spice"}
        summaries = {}
        for name, path in paths.items():
            text = pathlib.Path(path).read_text()
            summaries[name] = summarise_mos(spice.read(text, name))
            summaries[name]["area_um2"] = bounding_area(options.gds / f"{name}.gds", name)
        match, ratio = compare_mos(summaries[options.ours], summaries[options.kit])
        if mim:
            header = TYPICAL_HEADER
            if os.environ.get("SIGNOFF_HEADER"):
                header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            for name in (options.mim_ours, options.mim_kit):
                path = folder / f"{name}.spice"
                summary = summarise_mim(spice.read(path.read_text(), name))
                summary["area_um2"] = bounding_area(options.gds / f"{name}.gds", name)
                summary["cap_ff"] = capacitance.measure(
                    path, name, capacitance.ports_of(path, name), header=header)
                summaries[name] = summary
            mim_match = compare_mim(summaries[options.mim_ours],
                                    summaries[options.mim_kit])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"pcell: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(ratio):
        print("pcell: wiring ratio is not finite", file=sys.stderr)
        return 1

    table = report(options.ours, summaries[options.ours], options.kit,
                   summaries[options.kit])
    if mim:
        table += "\n" + report(options.mim_ours, summaries[options.mim_ours],
                               options.mim_kit, summaries[options.mim_kit], MIM_ROWS)
    print(table, end="")
    if options.report is not None:
        options.report.parent.mkdir(parents=True, exist_ok=True)
        options.report.write_text(table)
    print(f"mos_match = {match}")
    print(f"mos_wiring_ratio = {ratio:.4f}")
    if mim:
        print(f"mim_match = {mim_match}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
