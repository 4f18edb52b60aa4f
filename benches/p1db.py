#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# p1db.py  compression and device-voltage figures of the p1db bench
# ---------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mbark.measure import p1db, post, rf  # noqa: E402

LIMITS = ROOT / "signoff" / "driver.limits.toml"
ROW = "op1db"


def report(folder, limits):
    """Lines to print for the sweep in folder."""
    bound = rf.limit(limits, ROW, "min")
    levels = p1db.read(folder)
    lines = [f"level {n}: in {level.pin_dbm:.3f} dBm, out {level.pout_dbm:.3f} dBm, "
             f"gain {level.gain_db:.3f} dB, {level.stress.pair} {level.stress.volts:.4f} V "
             f"on {level.stress.device}" for n, level in enumerate(levels)]
    found = p1db.figures(levels, bound)
    if "pin_1v5_dbm" not in found:
        lines.append("pin_1v5_dbm is not printed: no pair of levels brackets 1.5 V")
    lines.append(f"row {ROW} min {bound!r}")
    lines += [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}"
              for name, value in found.items()]
    return lines


def saves(folder):
    """The traces the deck must write, on one line; ngspice reads it by command substitution."""
    try:
        traces = p1db.saves(p1db.run_devices(folder))
    except p1db.RecordError as error:
        print(f"p1db saves: {error}", file=sys.stderr)
        return 1
    print(" ".join(traces))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["--saves"]:
        if len(argv) > 2:
            print("p1db saves: give at most the run folder", file=sys.stderr)
            return 1
        return saves(pathlib.Path(argv[1] if len(argv) == 2 else "."))
    return post.main("p1db", report, (p1db.RecordError, rf.RfError), LIMITS, argv)


if __name__ == "__main__":
    sys.exit(main())
