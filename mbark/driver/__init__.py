# ---------------------------------------------------------------------------
# __init__.py  driver tile sizes and package model
# ---------------------------------------------------------------------------

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]


def source_name(path):
    """path relative to the project's root where it lies inside it."""
    path = pathlib.Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def check_keys(table, known, where):
    """Refuse a table that is not one, or that holds a key not in known."""
    if not isinstance(table, dict):
        raise ValueError(f"{where} is not a table")
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise ValueError(f"{where}: unknown keys {', '.join(unknown)}")
