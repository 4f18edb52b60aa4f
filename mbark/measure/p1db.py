# ---------------------------------------------------------------------------
# p1db.py  compression point and device voltages of an input-power sweep
# ---------------------------------------------------------------------------
#
# The p1db bench runs one transient a level from a fixed list of input
# powers and writes p1db_<n>.raw with every node voltage. Each level's
# record is a whole number of carrier periods after a settling time; the
# input is the available power of the source's EMF and the output the power
# into the RFLOAD port, both from the fundamental's bin. The gain of the
# lowest level is the small-signal gain. The 1 dB compression point lies
# between the first level whose gain is 1 dB or more below it and the level
# before; it is interpolated linearly in dB, and the two levels may lie at
# most BRACKET_DB apart.

import math
import pathlib
from dataclasses import dataclass

from mbark.measure import coherent, stress
from mbark.measure.coherent import RecordError, whole

SOURCE, OUTPUT = "v(rf)", "v(p2)"
SETTINGS = ("record_carrier_hz", "record_settle_s", "record_periods", "record_points",
            "record_levels")
COMPRESSION_DB = 1.0
BRACKET_DB = 1.1              # widest bracket of a figure, in measured input power
RISE_DB = 0.1                 # least rise of the input from one level to the next
CELL, TARGET_DBM, VOLTS = "driver", 0.0, 1.5


@dataclass(frozen=True)
class Level:
    pin_dbm: float            # available input power
    pout_dbm: float           # power into RFLOAD at the fundamental
    stress: stress.Stress     # largest device voltage over the record

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


# ---------------------------------------------------------------------------
# 1 One level
# ---------------------------------------------------------------------------

def grid(values):
    """Start, step and sample count of a level's record from the settings."""
    periods = whole(values["record_periods"], "record_periods")
    points = whole(values["record_points"], "record_points")
    step = 1.0 / (values["record_carrier_hz"] * points)
    return values["record_settle_s"], step, periods * points, periods


def measure(waves, values, devices):
    """Input and output power and the largest device voltage of one level."""
    start, step, count, periods = grid(values)
    source, output = coherent.on_grid(waves["time"], (waves[SOURCE], waves[OUTPUT]),
                                      start, step, count)
    emf, = coherent.amplitudes(source, count, (periods,))
    out, = coherent.amplitudes(output, count, (periods,))
    mask = coherent.window(waves["time"], start, start + step * (count - 1))
    return Level(coherent.available_dbm(emf), coherent.dbm(out),
                 stress.largest(waves, devices, mask))


# ---------------------------------------------------------------------------
# 2 Sweep
# ---------------------------------------------------------------------------

def rising(levels):
    """The levels, refused unless there are three and the input rises at each."""
    if len(levels) < 3:
        raise RecordError(f"{len(levels)} levels, fewer than three")
    for before, after in zip(levels, levels[1:]):
        if after.pin_dbm - before.pin_dbm < RISE_DB:
            raise RecordError(f"the input does not rise from {before.pin_dbm:.3f} to "
                              f"{after.pin_dbm:.3f} dBm")
    return levels


def between(x, x0, x1, y0, y1):
    """y at x on the line through (x0, y0) and (x1, y1)."""
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def compression(levels):
    """Input and output power at 1 dB compression, and the bracketing pair's index.

    The first level with a gain at or below the small-signal gain less 1 dB
    closes the bracket. A sweep that never compresses is refused, as is a
    bracket wider than BRACKET_DB.
    """
    levels = rising(levels)
    target = levels[0].gain_db - COMPRESSION_DB
    for index in range(1, len(levels)):
        if levels[index].gain_db <= target:
            if index == 1:
                raise RecordError("the first level after the small-signal one is already "
                                  "compressed by 1 dB")
            low, high = levels[index - 1], levels[index]
            if high.pin_dbm - low.pin_dbm > BRACKET_DB:
                raise RecordError(f"the compression point lies between {low.pin_dbm:.3f} and "
                                  f"{high.pin_dbm:.3f} dBm, levels more than "
                                  f"{BRACKET_DB:g} dB apart")
            pin = between(target, low.gain_db, high.gain_db, low.pin_dbm, high.pin_dbm)
            return pin, pin + target, index
    raise RecordError(f"the sweep reaches {levels[-1].pin_dbm:.3f} dBm in and "
                      f"{levels[-1].pout_dbm:.3f} dBm out without 1 dB of compression")


def stress_at_output(levels, target_dbm=TARGET_DBM):
    """Largest device voltage where the output first reaches target_dbm."""
    levels = rising(levels)
    for low, high in zip(levels, levels[1:]):
        if low.pout_dbm < target_dbm <= high.pout_dbm:
            if high.pin_dbm - low.pin_dbm > BRACKET_DB:
                raise RecordError(f"{target_dbm:g} dBm out lies between levels more than "
                                  f"{BRACKET_DB:g} dB apart")
            return between(target_dbm, low.pout_dbm, high.pout_dbm,
                           low.stress.volts, high.stress.volts)
    raise RecordError(f"the output never reaches {target_dbm:g} dBm "
                      f"(at most {max(level.pout_dbm for level in levels):.3f} dBm)")


def stress_at_input(levels, pin_dbm, index):
    """Largest device voltage at pin_dbm, between levels index - 1 and index."""
    low, high = levels[index - 1], levels[index]
    return between(pin_dbm, low.pin_dbm, high.pin_dbm, low.stress.volts, high.stress.volts)


def safe_input(levels, volts=VOLTS):
    """Input power where the largest device voltage first reaches volts, or None.

    None where no pair of neighbouring levels, at most BRACKET_DB apart,
    brackets it; no figure is made up outside the sweep.
    """
    levels = rising(levels)
    if levels[0].stress.volts >= volts:
        return None
    for low, high in zip(levels, levels[1:]):
        if low.stress.volts < volts <= high.stress.volts:
            if high.pin_dbm - low.pin_dbm > BRACKET_DB:
                return None
            return between(volts, low.stress.volts, high.stress.volts,
                           low.pin_dbm, high.pin_dbm)
    return None


def figures(levels, limit_dbm=None):
    """The bench's printed figures, and op1db_pass with a limit."""
    for level in levels:
        for value in (level.pin_dbm, level.pout_dbm, level.stress.volts):
            if not math.isfinite(value):
                raise RecordError(f"a level holds {value!r}")
    pin, pout, index = compression(levels)
    pout = coherent.printed(pout)
    found = {"gain_db": levels[0].gain_db,
             "ip1db_dbm": pin,
             "op1db_dbm": pout,
             "vds_0dbm_v": stress_at_output(levels),
             "vds_p1db_v": stress_at_input(levels, pin, index)}
    safe = safe_input(levels)
    if safe is not None:
        found["pin_1v5_dbm"] = safe
    if limit_dbm is not None:
        found["op1db_pass"] = int(pout >= limit_dbm)
    return found


# ---------------------------------------------------------------------------
# 3 Files of a run
# ---------------------------------------------------------------------------

def files(folder, names):
    """Paths of names in folder, each of which must exist."""
    paths = {name: pathlib.Path(folder) / name for name in names}
    for path in paths.values():
        if not path.is_file():
            raise RecordError(f"no {path}")
    return paths


def run_devices(folder, cell=CELL):
    """The transistors of cell's one instance in the deck of a run folder."""
    paths = files(folder, ("run.sp", "cells.spice"))
    name, nets = stress.top_instance(paths["run.sp"].read_text(errors="replace"), cell)
    return stress.devices(paths["cells.spice"].read_text(errors="replace"), cell, name, nets)


def saves(devices):
    """The traces a level must keep: the source, the load and every transistor net."""
    nets = (net for device in devices for net in (device.drain, device.gate, device.source)
            if net not in stress.GROUND)
    return list(dict.fromkeys((SOURCE, OUTPUT, *(f"v({net})" for net in nets))))


def read(folder, cell=CELL):
    """The levels of a run folder: run.log, run.sp, cells.spice and p1db_<n>.raw.

    Each raw file must hold exactly the traces of saves, so that a bench
    that writes every node again is refused.
    """
    folder = pathlib.Path(folder)
    log = files(folder, ("run.log",))["run.log"]
    values = coherent.settings(log.read_text(errors="replace"), SETTINGS)
    count = whole(values["record_levels"], "record_levels")
    raws = sorted(folder.glob("p1db_*.raw"))
    if len(raws) != count:
        raise RecordError(f"{len(raws)} raw files in {folder}, the log says {count} levels")
    devices = run_devices(folder, cell)
    traces = saves(devices)
    return [measure(coherent.read_raw(folder / f"p1db_{n}.raw", traces, only=True), values,
                    devices)
            for n in range(count)]
