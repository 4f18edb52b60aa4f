# ---------------------------------------------------------------------------
# package.py  bond wires, paddle and choke of the driver
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from mbark.driver import check_keys, parasitics, source_name

SIZES = pathlib.Path(__file__).parent / "sizes.toml"

PACKAGE_KEYS = ("henry_per_mm", "ohm_per_mm", "coupling", "coupled_pitch",
                "tolerance_mm", "shortest_mm", "paddle_henry", "choke_henry",
                "choke_q", "q_frequency", "bond")
BOND_KEYS = ("pad", "net", "to", "group", "x", "y", "mm")
LANDINGS = {"SRC": "paddle", "VSS": "paddle", "RFOUT": "board"}
END_PARAMETER = {"SRC": "ls_end", "VSS": "lg_end"}
UNBONDED = ("RFIN", "RFLOAD")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# Lengths and pad distances are compared with a small slack, because
# 0.6 - 0.2 is 0.39999999999999997 in floating point.
SLACK_MM = 1e-9
SLACK_UM = 1e-6


@dataclass(frozen=True)
class Bond:
    pad: str
    net: str
    to: str
    group: str
    x: float                 # um
    y: float                 # um
    mm: float                # nominal length


@dataclass(frozen=True)
class Package:
    henry_per_mm: float
    ohm_per_mm: float
    coupling: float
    coupled_pitch: float     # um
    tolerance_mm: float
    shortest_mm: float
    paddle_henry: tuple      # end 0, end 1
    choke_henry: float
    choke_q: float
    q_frequency: float
    pad_capacitance: float   # F
    bonds: tuple

    @property
    def choke_ohm(self):
        return 2 * math.pi * self.q_frequency * self.choke_henry / self.choke_q

    def net(self, name):
        return [bond for bond in self.bonds if bond.net == name]


# ---------------------------------------------------------------------------
# Reading and checking
# ---------------------------------------------------------------------------

def _number(table, key, where, above=None, least=None):
    if key not in table:
        raise ValueError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ValueError(f"{where}: {key} = {value!r} is not a number")
    if above is not None and not value > above:
        raise ValueError(f"{where}: {key} = {value} must be above {above}")
    if least is not None and not value >= least:
        raise ValueError(f"{where}: {key} = {value} must be at least {least}")
    return float(value)


def _name(table, key, where):
    if key not in table:
        raise ValueError(f"{where}: {key} is missing")
    value = table[key]
    if not isinstance(value, str) or not NAME.match(value):
        raise ValueError(f"{where}: {key} = {value!r} is not a SPICE name")
    return value


def _bond(entry, where, tolerance_mm, shortest_mm):
    check_keys(entry, BOND_KEYS, where)
    pad = _name(entry, "pad", where)
    where = f"{where} ({pad})"
    net = _name(entry, "net", where)
    if net not in LANDINGS:
        raise ValueError(f"{where}: net {net} is not one of {', '.join(LANDINGS)}")
    if "to" not in entry:
        raise ValueError(f"{where}: to is missing")
    to = entry["to"]
    if to not in ("paddle", "board"):
        raise ValueError(f"{where}: to = {to!r} is not 'paddle' or 'board'")
    if to != LANDINGS[net]:
        raise ValueError(f"{where}: net {net} must go to the {LANDINGS[net]}")
    group = _name(entry, "group", where)
    x = _number(entry, "x", where)
    y = _number(entry, "y", where)
    mm = _number(entry, "mm", where, above=0)
    if mm - tolerance_mm < shortest_mm - SLACK_MM:
        raise ValueError(f"{where}: shortest length {mm - tolerance_mm:.4g} mm is "
                         f"under {shortest_mm} mm")
    return Bond(pad, net, to, group, x, y, mm)


def check(sizes):
    """Checked package model from the parsed sizes; ValueError on a bad entry."""
    if not isinstance(sizes, dict):
        raise ValueError("sizes is not a table")
    if "package" not in sizes:
        raise ValueError("[package] is missing")
    table = sizes["package"]
    check_keys(table, PACKAGE_KEYS, "[package]")
    where = "[package]"
    henry_per_mm = _number(table, "henry_per_mm", where, above=0)
    ohm_per_mm = _number(table, "ohm_per_mm", where, above=0)
    coupling = _number(table, "coupling", where, least=0)
    if not coupling < 1:
        raise ValueError(f"{where}: coupling = {coupling} must be under 1")
    coupled_pitch = _number(table, "coupled_pitch", where, above=0)
    tolerance_mm = _number(table, "tolerance_mm", where, least=0)
    shortest_mm = _number(table, "shortest_mm", where, above=0)
    choke_henry = _number(table, "choke_henry", where, above=0)
    choke_q = _number(table, "choke_q", where, above=0)
    q_frequency = _number(table, "q_frequency", where, above=0)

    # paddle vias, short end first
    if "paddle_henry" not in table:
        raise ValueError(f"{where}: paddle_henry is missing")
    paddle = table["paddle_henry"]
    if not isinstance(paddle, list) or len(paddle) != 2:
        raise ValueError(f"{where}: paddle_henry = {paddle!r} is not two numbers")
    paddle = tuple(_number({"paddle_henry": value}, "paddle_henry", where, above=0)
                   for value in paddle)
    if paddle[0] > paddle[1]:
        raise ValueError(f"{where}: paddle_henry {paddle} must be in rising order")

    pads = sizes.get("pads")
    if not isinstance(pads, dict):
        raise ValueError("[pads] is missing")
    capacitance = _number(pads, "capacitance", "[pads]", above=0)

    # bonds
    if "bond" not in table:
        raise ValueError(f"{where}: bond is missing")
    entries = table["bond"]
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{where}: no [[package.bond]] entries")
    bonds = tuple(_bond(entry, f"[[package.bond]] {index + 1}", tolerance_mm, shortest_mm)
                  for index, entry in enumerate(entries))

    # names, case-blind as in SPICE
    seen = {}
    for bond in bonds:
        key = bond.pad.upper()
        if key in seen:
            raise ValueError(f"pad {bond.pad} is repeated")
        if key in UNBONDED:
            raise ValueError(f"pad {bond.pad} is not bonded in the package model")
        seen[key] = bond
    spelling, owner = {}, {}
    for bond in bonds:
        key = bond.group.upper()
        if spelling.setdefault(key, bond.group) != bond.group:
            raise ValueError(f"groups {spelling[key]} and {bond.group} differ only in case")
        if owner.setdefault(key, bond.net) != bond.net:
            raise ValueError(f"group {bond.group} holds nets {owner[key]} and {bond.net}")

    # nets
    counts = {net: sum(bond.net == net for bond in bonds) for net in LANDINGS}
    if counts["SRC"] == 0 or counts["VSS"] == 0:
        raise ValueError("the package needs SRC and VSS down-bonds")
    if counts["RFOUT"] != 1:
        raise ValueError(f"the package needs one RFOUT bond, not {counts['RFOUT']}")

    package = Package(henry_per_mm, ohm_per_mm, coupling, coupled_pitch, tolerance_mm,
                      shortest_mm, paddle, choke_henry, choke_q, q_frequency,
                      capacitance, bonds)

    # A coupling matrix that is not positive definite stores negative energy,
    # which a long row of pads with a large coupling gives.
    try:
        np.linalg.cholesky(coupling_matrix(package, bonds))
    except np.linalg.LinAlgError:
        raise ValueError(f"coupling {coupling} over these pads is not positive "
                         f"definite") from None
    return package


def load(path=SIZES):
    with open(path, "rb") as handle:
        return check(tomllib.load(handle))


# ---------------------------------------------------------------------------
# Coupled inductance
# ---------------------------------------------------------------------------

def coupled(package, first, second):
    distance = math.hypot(first.x - second.x, first.y - second.y)
    return distance <= package.coupled_pitch + SLACK_UM


def coupling_matrix(package, bonds):
    size = len(bonds)
    matrix = np.eye(size)
    for row in range(size):
        for column in range(row + 1, size):
            if coupled(package, bonds[row], bonds[column]):
                matrix[row, column] = matrix[column, row] = package.coupling
    return matrix


def length_mm(package, bond, end):
    """Wire length at end 0 (short) or 1 (long); the board bond stays nominal."""
    if end not in (0, 1):
        raise ValueError(f"end {end!r} is not 0 or 1")
    if bond.to == "board":
        return bond.mm
    return bond.mm + (2 * end - 1) * package.tolerance_mm


def inductance_matrix(package, bonds, end):
    """Self and mutual inductances of the wires, H, die side first."""
    henry = np.array([package.henry_per_mm * length_mm(package, bond, end)
                      for bond in bonds])
    return coupling_matrix(package, bonds) * np.sqrt(np.outer(henry, henry))


def effective_inductance(matrix):
    """Inductance of wires in parallel, 1 / (1^T M^-1 1)."""
    matrix = np.asarray(matrix, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.size == 0:
        raise ValueError(f"inductance matrix of shape {matrix.shape} is not square")
    ones = np.ones(matrix.shape[0])
    return float(1.0 / (ones @ np.linalg.solve(matrix, ones)))


def ground_inductance(package, net, end):
    """Inductance of the net's down-bonds to board ground, paddle vias included.

    Wires of one group share their paddle via, which adds its inductance to
    every entry of the group's block. Coupling to wires of other nets is left
    out.
    """
    bonds = package.net(net)
    if not bonds or any(bond.to != "paddle" for bond in bonds):
        raise ValueError(f"net {net} has no down-bonds to the paddle")
    matrix = inductance_matrix(package, bonds, end)
    for row, first in enumerate(bonds):
        for column, second in enumerate(bonds):
            if first.group == second.group:
                matrix[row, column] += package.paddle_henry[end]
    return effective_inductance(matrix)


def ends(package):
    """LS and LG at the short and the long end, H."""
    return {"LS_min": ground_inductance(package, "SRC", 0),
            "LS_max": ground_inductance(package, "SRC", 1),
            "LG_min": ground_inductance(package, "VSS", 0),
            "LG_max": ground_inductance(package, "VSS", 1)}


# ---------------------------------------------------------------------------
# SPICE include
# ---------------------------------------------------------------------------

def _g(value):
    return f"{value:.12g}"


def _wire(package, bond):
    """Inductor and resistor values of one wire, as ngspice expressions."""
    if bond.to == "board":
        length = bond.mm
        return _g(package.henry_per_mm * length), _g(package.ohm_per_mm * length)
    parameter = END_PARAMETER[bond.net]
    length = (f"({_g(bond.mm - package.tolerance_mm)}"
              f"+{_g(2 * package.tolerance_mm)}*{parameter})")
    return (f"{{{_g(package.henry_per_mm)}*{length}}}",
            f"{{{_g(package.ohm_per_mm)}*{length}}}")


def include(package, source="mbark/driver/sizes.toml", paths=(), extracted=False):
    """Text of the generated package and pads include.

    paths are the floorplan's port paths, (name, start, end, henry, ohm,
    farad) with nodes already named: a bond whose pad node pad_NAME ends a
    path starts there, and that pad's capacitance moves to its node. For an
    extracted tile (extracted), whose netlist already holds the capacitance
    of its pads and wires, only the paths' inductance and resistance are
    written, and no capacitor.
    """
    bonds = package.bonds
    low, high = package.paddle_henry
    ends = {path[2] for path in paths}
    lines = [f"* package.spice  generated by mbark.driver.package from {source}",
             "* Generated file, do not edit. Bond wires, paddle vias, board choke",
             "* and bond pad capacitance of the driver tile.",
             "",
             ".param ls_end=0 lg_end=0",
             "",
             ".subckt package SRC VSS RFOUT SUPPLY"]

    if paths:
        lines.append("* on-tile paths to the pads, floorplan estimate")
        rows = []
        for name, start, end, henry, ohm, farad in paths:
            rows.append((f"LT_{name}", start, f"t_{name}", _g(henry)))
            rows.append((f"RT_{name}", f"t_{name}", end, _g(ohm)))
            if not extracted:
                rows.append((f"CT_{name}", end, "VSS", _g(farad)))
        lines += _columns(rows)

    lines.append("* bond wires, die side first")
    rows = []
    for bond in bonds:
        henry, ohm = _wire(package, bond)
        landing = f"p_{bond.group}" if bond.to == "paddle" else f"b_{bond.group}"
        start = f"pad_{bond.pad}" if f"pad_{bond.pad}" in ends else bond.net
        rows.append((f"LW_{bond.pad}", start, f"w_{bond.pad}", henry))
        rows.append((f"RW_{bond.pad}", f"w_{bond.pad}", landing, ohm))
    lines += _columns(rows)

    lines.append("* coupled pairs")
    rows = []
    for row in range(len(bonds)):
        for column in range(row + 1, len(bonds)):
            if coupled(package, bonds[row], bonds[column]):
                rows.append((f"K{len(rows) + 1}", f"LW_{bonds[row].pad}",
                             f"LW_{bonds[column].pad}", _g(package.coupling)))
    lines += _columns(rows)

    lines.append("* paddle vias to board ground")
    rows = []
    for group in dict.fromkeys(bond.group for bond in bonds if bond.to == "paddle"):
        net = next(bond.net for bond in bonds if bond.group == group)
        value = f"{{{_g(low)}+{_g(high - low)}*{END_PARAMETER[net]}}}"
        rows.append((f"LP_{group}", f"p_{group}", "0", value))
    lines += _columns(rows)

    lines.append("* board choke to the supply")
    board = next(bond for bond in bonds if bond.to == "board")
    lines += _columns([("LCHOKE", f"b_{board.group}", "choke", _g(package.choke_henry)),
                       ("RCHOKE", "choke", "SUPPLY", _g(package.choke_ohm))])
    moved = [bond for bond in bonds if f"pad_{bond.pad}" in ends]
    if moved and not extracted:
        lines.append("* pads at the ends of their paths")
        lines += _columns([(f"C_{bond.pad}", f"pad_{bond.pad}", "VSS",
                            _g(package.pad_capacitance)) for bond in moved])
    lines += [".ends package", ""]

    # Every bond pad is a plain capacitor to VSS until the layout exists.
    lines.append(".subckt pads RFIN RFOUT RFLOAD SRC VSS")
    if extracted:
        lines.append("* none: the extracted tile holds its pads' capacitance")
    else:
        rows = [(f"C_{name}", name, "VSS", _g(package.pad_capacitance))
                for name in UNBONDED]
        rows += [(f"C_{bond.pad}", bond.net, "VSS", _g(package.pad_capacitance))
                 for bond in bonds if bond.net != "VSS" and bond not in moved]
        lines += _columns(rows)
    lines += [".ends pads", ""]
    return "\n".join(lines)


def sizes_include(sizes, source="mbark/driver/sizes.toml", extracted=False):
    """The include of the sizes' package, with the floorplan's port paths if it has one."""
    paths = parasitics.port_paths(sizes) if "floorplan" in sizes else ()
    return include(check(sizes), source, paths, extracted)


def _columns(rows):
    if not rows:
        return []
    widths = [max(len(row[index]) for row in rows) for index in range(3)]
    return [" ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " " + row[3]
            for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the driver package include")
    parser.add_argument("--sizes", default=SIZES, type=pathlib.Path)
    parser.add_argument("--out", default="build/spice/package.spice", type=pathlib.Path)
    parser.add_argument("--paths", type=pathlib.Path,
                        help="paths drawn by mbark.driver.layout, in place of the floorplan's")
    parser.add_argument("--extracted", action="store_true",
                        help="for an extracted tile: no pad or path capacitance")
    options = parser.parse_args(argv)
    with open(options.sizes, "rb") as handle:
        sizes = tomllib.load(handle)
    if options.paths:
        with open(options.paths, "rb") as handle:
            drawn = tomllib.load(handle)
        if not drawn.get("path"):
            print(f"package: {options.paths} holds no [[path]]", file=sys.stderr)
            return 1
        sizes["floorplan"]["path"] = drawn["path"]
    text = sizes_include(sizes, source_name(options.sizes), options.extracted)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    for name, value in ends(check(sizes)).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
