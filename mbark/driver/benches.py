# ---------------------------------------------------------------------------
# benches.py  driver benches run on trial sizes outside signoff
# ---------------------------------------------------------------------------

import pathlib
import re
import shutil

from mbark import ngspice
from mbark.measure import imd3 as intermodulation, p1db as compression, rf, ripple as record
from mbark.driver import netlist, package, parasitics, source_name

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPARAM = ROOT / "benches" / "sparam.sp"
SUPPLY = ROOT / "benches" / "supply.sp"
RIPPLE = ROOT / "benches" / "ripple.sp"
P1DB = ROOT / "benches" / "p1db.sp"
IMD3 = ROOT / "benches" / "imd3.sp"
REFERENCE = ROOT / "benches" / "reference.spice"


def compose(text, title, header):
    """A bench's text with its title line replaced and header lines after it."""
    return "\n".join([f"* {title}", *header, *text.splitlines()[1:]]) + "\n"


def corner_header(corner, includes):
    """Library, temperature and supply lines of corner, then the includes."""
    return [*corner.header(), *(f".include {path}" for path in includes)]


FLAT_PROBE = re.compile(r"(@n\.xdut\.x[^._\s]+)_(x[^.\s]+\.)")


def hierarchical(text):
    """A bench's device probes from the merged extraction's names turned into
    the schematic's paths: @n.xdut.xvcp_xout1. becomes @n.xdut.xvcp.xout1."""
    return FLAT_PROBE.sub(r"\1.\2", text)


def bench_deck(bench, title, corner, includes):
    """A bench deck with its title line replaced, set up at corner with includes,
    for a hierarchical tile (the schematic or the estimate netlist)."""
    return compose(hierarchical(pathlib.Path(bench).read_text()), title,
                   corner_header(corner, includes))


def write_tile(sizes, folder, source=netlist.SIZES, edits=(), estimate=None, wiring=()):
    """Schematic and package include of sizes in folder; the includes of a bench.

    Each edit replaces one netlist line, for an arrangement that netlist.py
    does not draw, and must match exactly once. With estimate, the tile is
    the floorplan's estimate netlist, its inside paths at estimate times
    their computed inductance, and wiring the stack's own capacitance.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if estimate is None:
        text = netlist.netlist(sizes, source_name(source))
    else:
        text = parasitics.estimate_netlist(sizes, estimate, source=source_name(source),
                                           wiring=wiring)
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"edit {old!r} matches {text.count(old)} lines of the netlist")
        text = text.replace(old, new)
    (folder / "driver.spice").write_text(text)
    (folder / "package.spice").write_text(package.sizes_include(sizes, source_name(source)))
    return (folder / "package.spice", REFERENCE, folder / "driver.spice")


def sparam(corner, folder, includes, title="sparam bench"):
    """The sparam bench at corner: a network for each condition tag."""
    folder = fresh_run(SPARAM.read_text(), f"{title} at {corner.name}",
                       corner_header(corner, includes), folder, ["sparam_*.raw"])
    return {tag: rf.read_condition(folder, tag) for tag in rf.conditions(folder)}


def supply(corner, folder, includes, title="supply bench"):
    """The supply bench at corner: every printed value by name, both IREF ends."""
    folder = pathlib.Path(folder)
    ngspice.run(bench_deck(SUPPLY, f"{title} at {corner.process}, {corner.vdd:g} V, "
                                   f"{corner.temperature:g} C", corner, includes),
                ["idd_ma"], folder=folder)
    return ngspice.every_value((folder / "run.log").read_text())


def _csparam(name):
    return re.compile(rf"^\.csparam {re.escape(name)}=(\S+)$", re.M)


def body(bench, settings=None):
    """A bench's text with some of its .csparam settings changed."""
    text = pathlib.Path(bench).read_text()
    for name, value in (settings or {}).items():
        text, count = _csparam(name).subn(f".csparam {name}={value:.12g}", text)
        if count != 1:
            raise ValueError(f"{pathlib.Path(bench).name} sets {name} {count} times, not once")
    return text


def setting(bench, name):
    """One .csparam value of a bench as written."""
    found = _csparam(name).findall(pathlib.Path(bench).read_text())
    if len(found) != 1:
        raise ValueError(f"{pathlib.Path(bench).name} sets {name} {len(found)} times, not once")
    return float(found[0])


def ripple_body(settings=None):
    """The ripple bench's text with some of its .csparam settings changed."""
    return body(RIPPLE, settings)


def ripple_setting(name):
    """One .csparam value of the ripple bench as written."""
    return setting(RIPPLE, name)


def ripple_iref():
    """The IREF of the ripple bench's .param line, in A."""
    found = re.findall(r"^\.param iref=(\d+(?:\.\d+)?)u$", RIPPLE.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"the ripple bench sets iref {len(found)} times, not once")
    return float(found[0]) * 1e-6


def fresh_run(text, title, header, folder, outputs):
    """A bench text run under header lines in folder, the files of a last run removed.

    outputs are the glob patterns of the files the bench writes; run.log is
    always removed, so that a failed run cannot be read as the last one.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for pattern in ("run.log", *outputs):
        for stale in folder.glob(pattern):
            stale.unlink()
    ngspice.run(compose(text, title, header), folder=folder)
    return folder


def run_ripple(header, folder, title="ripple bench", settings=None):
    """The ripple bench under header lines: its amplitudes, as ripple.py reads them."""
    folder = fresh_run(ripple_body(settings), title, header, folder, ["ripple.raw"])
    return record.measure(record.read(folder))


def ripple(corner, folder, includes, title="ripple bench", settings=None):
    """The ripple bench at corner with includes."""
    return run_ripple(corner_header(corner, includes), folder, f"{title} at {corner.name}",
                      settings)


LEVELS = re.compile(r"^set levels = \(.*\)$", re.M)


def p1db_body(settings=None, levels=None):
    """The p1db bench's text with settings and, where given, its list of levels changed.

    $ROOT is the project's root, as signoff reads it.
    """
    text = body(P1DB, settings).replace("$ROOT", str(ROOT))
    if levels is not None:
        line = "set levels = ( " + " ".join(f"{level:g}" for level in levels) + " )"
        text, count = LEVELS.subn(line, text)
        if count != 1:
            raise ValueError(f"the p1db bench sets its levels {count} times, not once")
    return text


def run_p1db(header, cells, folder, title="p1db bench", settings=None, levels=None):
    """The p1db bench under header lines with cells copied in as the run's cells.

    The folder then holds what signoff's run folder holds (run.sp, run.log,
    cells.spice and the raw files), and the levels are read as p1db.py
    reads them.
    """
    return run_p1db_text(p1db_body(settings, levels), header, cells, folder, title)


def run_p1db_text(text, header, cells, folder, title="p1db bench"):
    """A p1db bench text under header lines with cells copied in: its levels."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cells, folder / "cells.spice")
    fresh_run(text, title, [*header, ".include cells.spice"], folder, ["p1db_*.raw"])
    return compression.read(folder)


def p1db(corner, folder, includes, title="p1db bench", settings=None, levels=None):
    """The p1db bench at corner; the last of includes is the tile's netlist."""
    *parts, cells = includes
    return run_p1db(corner_header(corner, parts), cells, folder, f"{title} at {corner.name}",
                    settings, levels)


def run_imd3(header, folder, title="imd3 bench", settings=None):
    """The imd3 bench under header lines: its figures, as imd3.py prints them."""
    return run_imd3_text(body(IMD3, settings), header, folder, title)


def run_imd3_text(text, header, folder, title="imd3 bench"):
    """An imd3 bench text under header lines: its figures."""
    folder = fresh_run(text, title, header, folder, ["imd3.raw"])
    return intermodulation.figures(intermodulation.measure(intermodulation.read(folder)))


def imd3(corner, folder, includes, title="imd3 bench", settings=None):
    """The imd3 bench at corner with includes."""
    return run_imd3(corner_header(corner, includes), folder, f"{title} at {corner.name}",
                    settings)
