# ---------------------------------------------------------------------------
# benches.py  driver benches run on trial sizes outside signoff
# ---------------------------------------------------------------------------

import pathlib
import re

from mbark import ngspice, rf, ripple as record
from mbark.driver import netlist, package, source_name

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPARAM = ROOT / "benches" / "sparam.sp"
SUPPLY = ROOT / "benches" / "supply.sp"
RIPPLE = ROOT / "benches" / "ripple.sp"
REFERENCE = ROOT / "benches" / "reference.spice"


def compose(text, title, header):
    """A bench's text with its title line replaced and header lines after it."""
    return "\n".join([f"* {title}", *header, *text.splitlines()[1:]]) + "\n"


def corner_header(corner, includes):
    """Library, temperature and supply lines of corner, then the includes."""
    return [*corner.header(), *(f".include {path}" for path in includes)]


def bench_deck(bench, title, corner, includes):
    """A bench deck with its title line replaced, set up at corner with includes."""
    return compose(pathlib.Path(bench).read_text(), title, corner_header(corner, includes))


def write_tile(sizes, folder, source=netlist.SIZES, edits=()):
    """Schematic and package include of sizes in folder; the includes of a bench.

    Each edit replaces one netlist line, for an arrangement that netlist.py
    does not draw, and must match exactly once.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.netlist(sizes, source_name(source))
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"edit {old!r} matches {text.count(old)} lines of the netlist")
        text = text.replace(old, new)
    (folder / "driver.spice").write_text(text)
    (folder / "package.spice").write_text(package.include(package.check(sizes), source_name(source)))
    return (folder / "package.spice", REFERENCE, folder / "driver.spice")


def sparam(corner, folder, includes, title="sparam bench"):
    """The sparam bench at corner: a network for each condition tag."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sparam_*.raw"):
        stale.unlink()
    ngspice.run(bench_deck(SPARAM, f"{title} at {corner.name}", corner, includes),
                folder=folder)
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


def ripple_body(settings=None):
    """The ripple bench's text with some of its .csparam settings changed."""
    text = RIPPLE.read_text()
    for name, value in (settings or {}).items():
        text, count = _csparam(name).subn(f".csparam {name}={value:.12g}", text)
        if count != 1:
            raise ValueError(f"the ripple bench sets {name} {count} times, not once")
    return text


def ripple_setting(name):
    """One .csparam value of the ripple bench as written."""
    found = _csparam(name).findall(RIPPLE.read_text())
    if len(found) != 1:
        raise ValueError(f"the ripple bench sets {name} {len(found)} times, not once")
    return float(found[0])


def ripple_iref():
    """The IREF of the ripple bench's .param line, in A."""
    found = re.findall(r"^\.param iref=(\d+(?:\.\d+)?)u$", RIPPLE.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"the ripple bench sets iref {len(found)} times, not once")
    return float(found[0]) * 1e-6


def run_ripple(header, folder, title="ripple bench", settings=None):
    """The ripple bench under header lines: its amplitudes, as ripple.py reads them."""
    folder = pathlib.Path(folder)
    for stale in ("ripple.raw", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    ngspice.run(compose(ripple_body(settings), title, header), folder=folder)
    return record.measure(record.read(folder))


def ripple(corner, folder, includes, title="ripple bench", settings=None):
    """The ripple bench at corner with includes."""
    return run_ripple(corner_header(corner, includes), folder, f"{title} at {corner.name}",
                      settings)
