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
from dataclasses import dataclass

import numpy as np

from mbark.measure import coherent
from mbark.measure.coherent import whole

Z0 = 50.0                     # ohm, the RFLOAD port
TRACES = ("v(p2)", "v(vdd)")
SETTINGS = ("record_carrier_hz", "record_ripple_hz", "record_settle_s", "record_periods",
            "record_points")

# the ripple record's refusals are those of every coherent record
RippleError = coherent.RecordError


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

def grid(record):
    """Step and sample count of the coherent record.

    The carrier must hold a whole number of periods in each ripple period,
    so that one ripple period holds whole periods of both tones.
    """
    per_ripple = whole(record.carrier / record.ripple, "the carrier over the ripple")
    step = 1.0 / (record.carrier * record.points)
    return step, per_ripple * record.points * record.periods


def resample(record):
    """The output and the supply on the coherent grid after the settling time."""
    step, count = grid(record)
    return coherent.on_grid(record.time, (record.output, record.supply), record.settle,
                            step, count)


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tones(values, count, carrier_bin, offset_bin):
    """Amplitudes (peak) of the carrier and of the upper and lower sidebands."""
    if not 0 < offset_bin < carrier_bin:
        raise RippleError(f"the ripple bin {offset_bin} does not lie between 0 and the "
                          f"carrier's {carrier_bin}")
    carrier, upper, lower = coherent.amplitudes(
        values, count, (carrier_bin, carrier_bin + offset_bin, carrier_bin - offset_bin))
    return {"carrier": carrier, "upper": upper, "lower": lower}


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
    found["ripple"] = coherent.amplitudes(supply, count, (record.periods,))[0]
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


printed = coherent.printed


# ---------------------------------------------------------------------------
# Files of a run
# ---------------------------------------------------------------------------

def settings(log):
    """The record's settings as the deck printed them; each must appear once."""
    return coherent.settings(log, SETTINGS)


def read(folder):
    """The record of a run folder: ripple.raw and the settings in run.log."""
    folder = pathlib.Path(folder)
    log, raw = folder / "run.log", folder / "ripple.raw"
    for path in (log, raw):
        if not path.is_file():
            raise RippleError(f"no {path}")
    values = settings(log.read_text(errors="replace"))
    waves = coherent.read_raw(raw, TRACES)
    return Record(waves["time"], waves["v(p2)"], waves["v(vdd)"],
                  values["record_carrier_hz"], values["record_ripple_hz"],
                  values["record_settle_s"],
                  whole(values["record_periods"], "record_periods"),
                  whole(values["record_points"], "record_points"))
