# ---------------------------------------------------------------------------
# ripple.py  coherent record of a carrier and a supply ripple, and its figures
# ---------------------------------------------------------------------------
#
# The ripple bench records the RFLOAD port and the supply; the record is
# taken on a grid of whole periods of both tones after a settling time. The
# carrier then falls on bin carrier x record and the sidebands one ripple
# bin either side of it, so no window is needed and a tone's amplitude is
# twice its bin's magnitude.

import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np
from spicelib import RawRead

Z0 = 50.0                     # ohm, the RFLOAD port
TRACES = ("v(p2)", "v(vdd)")
SETTINGS = ("record_carrier_hz", "record_ripple_hz", "record_settle_s", "record_periods",
            "record_points")
GRID = 1e-3                   # allowed excess of a simulator step, in grid steps
RATIO = 1e-9                  # allowed slip of a whole number of periods

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RippleError(ValueError):
    """A record or a log that cannot be judged."""


@dataclass
class Record:
    time: np.ndarray          # s, the simulator's own time points from 0
    output: np.ndarray        # V at RFLOAD
    supply: np.ndarray        # V at the board VDD
    carrier: float            # Hz
    ripple: float             # Hz
    settle: float             # s
    periods: int              # ripple periods recorded
    points: int               # samples a carrier period


# ---------------------------------------------------------------------------
# Coherence
# ---------------------------------------------------------------------------

def whole(value, name):
    """value as an integer; refused unless within RATIO of one."""
    count = round(value)
    if count < 1 or abs(value - count) > RATIO * max(1.0, abs(value)):
        raise RippleError(f"{name} is {value:.12g}, not a whole number")
    return int(count)


def grid(record):
    """Step and sample count of the coherent record.

    The carrier must hold a whole number of periods in each ripple period,
    so that one ripple period holds whole periods of both tones.
    """
    per_ripple = whole(record.carrier / record.ripple, "the carrier over the ripple")
    step = 1.0 / (record.carrier * record.points)
    return step, per_ripple * record.points * record.periods


def resample(record):
    """The output and the supply on the coherent grid after the settling time.

    ngspice places its own time points, so the record is interpolated
    linearly onto the grid, as ngspice's linearize does. No simulator step
    may be longer than the grid's, and the run must cover the record.
    """
    time = np.asarray(record.time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise RippleError("the record has fewer than three time points")
    steps = np.diff(time)
    step, count = grid(record)
    if np.any(steps <= 0):
        raise RippleError("the time points do not rise")
    if np.max(steps) > step * (1 + GRID):
        raise RippleError(f"a simulator step of {np.max(steps):.4g} s exceeds the record's "
                          f"{step:.4g} s")
    points = record.settle + step * np.arange(count)
    if time[0] > 0 or time[-1] < points[-1] - GRID * step:
        raise RippleError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not the "
                          f"record to {points[-1]:.4g} s")
    return (np.interp(points, time, record.output), np.interp(points, time, record.supply))


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tones(values, count, carrier_bin, offset_bin):
    """Amplitudes (peak) of the carrier and of the upper and lower sidebands."""
    values = np.asarray(values, dtype=float)
    if len(values) != count:
        raise RippleError(f"{len(values)} samples, not {count}")
    if not 0 < offset_bin < carrier_bin or carrier_bin + offset_bin > count // 2:
        raise RippleError("the tones do not fall below the Nyquist bin")
    spectrum = np.fft.rfft(values) * 2 / count
    return {"carrier": abs(spectrum[carrier_bin]),
            "upper": abs(spectrum[carrier_bin + offset_bin]),
            "lower": abs(spectrum[carrier_bin - offset_bin])}


def larger(amplitudes):
    """Name and amplitude of the larger sideband; the upper where they are equal."""
    upper, lower = amplitudes["upper"], amplitudes["lower"]
    return ("lower", lower) if lower > upper else ("upper", upper)


def measure(record):
    """Carrier, sidebands and supply ripple amplitudes of a record."""
    output, supply = resample(record)
    count = len(output)
    carrier_bin = whole(record.carrier * record.periods / record.ripple,
                        "carrier periods in the record")
    found = tones(output, count, carrier_bin, record.periods)
    found["ripple"] = abs(np.fft.rfft(supply)[record.periods]) * 2 / count
    return found


def figures(amplitudes, limit_dbc=None):
    """The bench's printed figures from measured amplitudes, and the pass with a limit."""
    for name in ("carrier", "upper", "lower", "ripple"):
        value = amplitudes.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise RippleError(f"the {name} amplitude is {value!r}")
    side, amplitude = larger(amplitudes)
    dbc = printed(20 * math.log10(amplitudes["carrier"] / amplitude))
    found = {"carrier_dbm": 10 * math.log10(amplitudes["carrier"] ** 2 / (2 * Z0) * 1000),
             "upper_dbc": 20 * math.log10(amplitudes["carrier"] / amplitudes["upper"]),
             "lower_dbc": 20 * math.log10(amplitudes["carrier"] / amplitudes["lower"]),
             "ripple_v": amplitudes["ripple"],
             "larger_sideband": side,
             "sideband_dbc": dbc,
             "sideband_dbm": 10 * math.log10(amplitude ** 2 / (2 * Z0) * 1000),
             "psrr_dbv": dbc + 20 * math.log10(amplitudes["ripple"])}
    if limit_dbc is not None:
        found["sideband_pass"] = int(dbc >= limit_dbc)
    return found


def printed(value):
    """value as the bench prints it, so that sideband_pass judges what is read."""
    return float(f"{value:.6f}")


# ---------------------------------------------------------------------------
# Files of a run
# ---------------------------------------------------------------------------

def settings(log):
    """The record's settings as the deck printed them; each must appear once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in SETTINGS:
            if match.group(1) in found:
                raise RippleError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RippleError(f"unreadable setting {line.strip()!r}") from None
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise RippleError(f"the log prints no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise RippleError(f"{name} = {value!r}")
    return found


def read(folder):
    """The record of a run folder: ripple.raw and the settings in run.log."""
    folder = pathlib.Path(folder)
    log, raw = folder / "run.log", folder / "ripple.raw"
    for path in (log, raw):
        if not path.is_file():
            raise RippleError(f"no {path}")
    values = settings(log.read_text(errors="replace"))
    try:
        data = RawRead(raw, verbose=False, dialect="ngspice")
        names = [name.lower() for name in data.get_trace_names()]
        missing = [name for name in ("time",) + TRACES if name not in names]
        if data.get_nr_plots() != 1 or missing:
            raise RippleError(f"{raw} does not hold one record of {', '.join(TRACES)}")
        waves = {name: np.real(np.asarray(data.get_trace(name).get_wave()))
                 for name in ("time",) + TRACES}
    except RippleError:
        raise
    except Exception as error:
        raise RippleError(f"unreadable raw file {raw}: {error}") from None
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise RippleError(f"{name} holds a value that is not finite")
    return Record(waves["time"], waves["v(p2)"], waves["v(vdd)"],
                  values["record_carrier_hz"], values["record_ripple_hz"],
                  values["record_settle_s"],
                  whole(values["record_periods"], "record_periods"),
                  whole(values["record_points"], "record_points"))
