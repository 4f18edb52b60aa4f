# ---------------------------------------------------------------------------
# coherent.py  coherent records of ngspice transients: grid, tones, files
# ---------------------------------------------------------------------------
#
# The transient benches (ripple, p1db, imd3) take their record on a grid of
# whole periods of every tone after a settling time. Every tone then falls
# on a bin of its own, so no window is needed, and a tone's peak amplitude is
# twice its bin's magnitude over the sample count.

import math
import pathlib
import re

import numpy as np
from spicelib import RawRead

GRID = 1e-3                   # allowed excess of a simulator step, in grid steps
RATIO = 1e-9                  # allowed slip of a whole number of periods

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    """A record or a log that cannot be judged."""


# ---------------------------------------------------------------------------
# 1 Grid
# ---------------------------------------------------------------------------

def whole(value, name):
    """value as an integer; refused unless within RATIO of one."""
    count = round(value)
    if count < 1 or abs(value - count) > RATIO * max(1.0, abs(value)):
        raise RecordError(f"{name} is {value:.12g}, not a whole number")
    return int(count)


def on_grid(time, waves, start, step, count):
    """Each wave interpolated onto count points of step from start.

    ngspice places its own time points, so a record is interpolated
    linearly onto the grid, as ngspice's linearize does. No simulator step
    may be longer than the grid's, and the run must cover the record.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3:
        raise RecordError("the record has fewer than three time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise RecordError("the time points do not rise")
    if np.max(steps) > step * (1 + GRID):
        raise RecordError(f"a simulator step of {np.max(steps):.4g} s exceeds the record's "
                          f"{step:.4g} s")
    points = start + step * np.arange(count)
    if time[0] > start + GRID * step or time[-1] < points[-1] - GRID * step:
        raise RecordError(f"the run covers {time[0]:.9g} to {time[-1]:.9g} s, not the "
                          f"record from {start:.9g} to {points[-1]:.9g} s")
    return tuple(np.interp(points, time, np.asarray(wave, dtype=float)) for wave in waves)


def window(time, start, stop):
    """Mask of the simulator's points from start to stop, the record's own span."""
    time = np.asarray(time, dtype=float)
    mask = (time >= start - GRID * (stop - start)) & (time <= stop + GRID * (stop - start))
    if np.count_nonzero(mask) < 3:
        raise RecordError(f"fewer than three time points lie from {start:.4g} to {stop:.4g} s")
    return mask


# ---------------------------------------------------------------------------
# 2 Tones
# ---------------------------------------------------------------------------

def amplitudes(values, count, bins):
    """Peak amplitudes at the given bins of a coherent record of count samples."""
    values = np.asarray(values, dtype=float)
    if len(values) != count:
        raise RecordError(f"{len(values)} samples, not {count}")
    if any(not 0 < index < count // 2 for index in bins):
        raise RecordError("a tone does not fall below the Nyquist bin")
    spectrum = np.fft.rfft(values) * 2 / count
    return [abs(spectrum[index]) for index in bins]


def dbm(amplitude, z0=50.0):
    """Power in dBm of a sine of peak amplitude across z0."""
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise RecordError(f"a tone amplitude is {amplitude!r}")
    return 10 * math.log10(amplitude ** 2 / (2 * z0) * 1000)


def available_dbm(emf, z0=50.0):
    """Available power in dBm of a source of peak EMF emf behind z0."""
    return dbm(emf / 2, z0)


def printed(value):
    """value as a bench prints it (six decimals), so that a pass judges what is read."""
    return float(f"{value:.6f}")


# ---------------------------------------------------------------------------
# 3 Files of a run
# ---------------------------------------------------------------------------

def settings(log, names):
    """The settings names as the deck printed them; each must appear once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RecordError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"unreadable setting {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"the log prints no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise RecordError(f"{name} = {value!r}")
    return found


def read_raw(path, traces=None, only=False):
    """time and traces (all node voltages where None) of a raw file of one plot.

    Names are ngspice's, in lower case: v(node). With only, a file that holds
    any other vector is refused.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}")
    try:
        data = RawRead(path, verbose=False, dialect="ngspice")
        names = [name.lower() for name in data.get_trace_names()]
        if traces is None:
            wanted = [name for name in names if name.startswith("v(")]
        else:
            wanted = list(traces)
        missing = [name for name in ("time", *wanted) if name not in names]
        if data.get_nr_plots() != 1 or missing or not wanted:
            raise RecordError(f"{path} does not hold one record of the traces "
                              f"(lacks {', '.join(missing) or 'node voltages'})")
        extra = [name for name in names if name not in ("time", *wanted)]
        if only and extra:
            raise RecordError(f"{path} holds {len(extra)} vectors that are not asked for, "
                              f"such as {extra[0]}")
        original = dict(zip(names, data.get_trace_names()))
        waves = {name: np.real(np.asarray(data.get_trace(original[name]).get_wave()))
                 for name in ("time", *wanted)}
    except RecordError:
        raise
    except Exception as error:
        raise RecordError(f"unreadable raw file {path}: {error}") from None
    for name, wave in waves.items():
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise RecordError(f"{path}: {name} is empty or holds a value that is not finite")
    return waves
