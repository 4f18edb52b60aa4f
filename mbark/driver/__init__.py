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
