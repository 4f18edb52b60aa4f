# ---------------------------------------------------------------------------
# build.py  writes every primitive's GDS and subcircuit
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import gdstk

from mbark.primitives import (bond_pad, cascode, centroid_pair, cmim_array, guard_ring,
                              kit_reference, mirror, mos, rppd)

GENERATORS = {
    "mos":           mos.generate,
    "cascode":       cascode.generate,
    "mirror":        mirror.generate,
    "centroid_pair": centroid_pair.generate,
    "guard_ring":    guard_ring.generate,
    "cmim_array":    cmim_array.generate,
    "rppd":          rppd.generate,
    "bond_pad":      bond_pad.generate,
    "kit_reference": kit_reference.generate,
    "kit_cmim":      kit_reference.generate_cmim,
}
ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = pathlib.Path(__file__).parent / "primitives" / "library.toml"


def load(path=LIBRARY):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    cells = table.get("cell")
    if not cells:
        raise ValueError(f"{path}: no [[cell]] entries")
    names = [entry["name"] for entry in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a cell name is repeated")
    return cells


def draw_kit_pcell(name, parameters, out):
    """Draw a kit SG13_dev PCell in klayout -zz; return the GDS path."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    raw = out / "pcell" / f"{name}.gds"
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.unlink(missing_ok=True)

    # The kit's PCell library writes each preprocessed module to a fixed name
    # in the temp folder and deletes it after import, so runs that share one
    # can remove each other's file.
    scratch = out / "pcell" / f"{name}.tmp"
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    command = [klayout, "-zz"]
    for key, value in parameters.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-rd", f"out={raw}", "-r", str(ROOT / "scripts" / "kit_pcell.py")]
    environment = dict(os.environ, TMPDIR=str(scratch.resolve()),
                       KLAYOUT_PATH=f"{pdk_root}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        raise RuntimeError(f"klayout failed on {name}:\n{result.stdout}{result.stderr}")
    return raw


def build_cell(entry, out):
    arguments = {key: value for key, value in entry.items()
                 if key not in ("name", "generator", "pcell")}
    if "pcell" in entry:
        arguments["raw"] = draw_kit_pcell(entry["name"], entry["pcell"], out)
    generator = GENERATORS[entry["generator"]]
    cell, spice = generator(entry["name"], **arguments)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    library.write_gds(out / "gds" / f"{entry['name']}.gds")
    header = (f"* {entry['name']}: written by mbark.build from "
              f"mbark/primitives/library.toml\n")
    (out / "spice" / f"{entry['name']}.spice").write_text(header + spice)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the primitive cells")
    parser.add_argument("--out", default="build", type=pathlib.Path)
    parser.add_argument("cells", nargs="*", help="names; default every cell")
    options = parser.parse_args(argv)
    entries = load()
    chosen = set(options.cells)
    unknown = chosen - {entry["name"] for entry in entries}
    if unknown:
        parser.error(f"unknown cells: {' '.join(sorted(unknown))}")
    for entry in entries:
        if not chosen or entry["name"] in chosen:
            build_cell(entry, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
