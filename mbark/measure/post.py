# ---------------------------------------------------------------------------
# post.py  command line shared by the benches' post scripts
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys


def main(name, report, errors, limits, argv=None):
    """Print report(folder, limits) for the run in --dir or $SIGNOFF_DIR.

    Any of errors, and a missing folder, print a line on stderr and give 1.
    """
    parser = argparse.ArgumentParser(description=f"{name} bench figures")
    parser.add_argument("--dir", help="folder of the run (default $SIGNOFF_DIR)")
    parser.add_argument("--limits", default=str(limits), help="limits TOML file")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: neither --dir nor SIGNOFF_DIR is set", file=sys.stderr)
        return 1
    try:
        lines = report(pathlib.Path(folder), args.limits)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
