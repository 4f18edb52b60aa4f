# ---------------------------------------------------------------------------
# imd3.py  third-order intermodulation of a two-tone record
# ---------------------------------------------------------------------------
#
# The imd3 bench drives two tones of equal available power, 1 MHz apart, and
# records the source's EMF and the RFLOAD port over a whole number of periods
# of both. Each tone and each third-order product (2 f1 - f2 below, 2 f2 - f1
# above) falls on a bin of its own. The worse side, the one with the smaller
# ratio of its tone to its product, gives every figure:
#
#   imd3_dbc = Pout(tone) - Pout(product)
#   iip3_dbm = Pin(tone) + imd3_dbc / 2,   oip3_dbm = Pout(tone) + imd3_dbc / 2

import math
import pathlib
from dataclasses import dataclass

import numpy as np

from mbark.measure import coherent
from mbark.measure.coherent import RecordError, whole

SOURCE, OUTPUT = "v(rf)", "v(p2)"
SETTINGS = ("record_low_hz", "record_high_hz", "record_settle_s", "record_length_s",
            "record_points")


@dataclass
class Record:
    time: np.ndarray          # s, the simulator's own points
    source: np.ndarray        # V, the EMF of both tones
    output: np.ndarray        # V at RFLOAD
    low: float                # Hz, the lower tone
    high: float               # Hz, the upper tone
    settle: float             # s before the record
    length: float             # s of record
    points: int               # samples a period of the upper tone


# ---------------------------------------------------------------------------
# 1 Record
# ---------------------------------------------------------------------------

def bins(record):
    """Step, sample count and the bins of the tones and the products."""
    if not 0 < record.low < record.high:
        raise RecordError(f"the tones {record.low:g} and {record.high:g} Hz are not two "
                          f"rising positive frequencies")
    step = 1.0 / (record.high * record.points)
    count = whole(record.length / step, "the record over the step")
    low = whole(record.low * record.length, "lower-tone periods in the record")
    high = whole(record.high * record.length, "upper-tone periods in the record")
    if 2 * low - high < 1:
        raise RecordError("the lower product does not fall above 0 Hz")
    return step, count, {"low": low, "high": high,
                         "product_low": 2 * low - high, "product_high": 2 * high - low}


def measure(record):
    """Peak amplitudes of both tones at the source and at the output, and of the products."""
    step, count, places = bins(record)
    source, output = coherent.on_grid(record.time, (record.source, record.output),
                                      record.settle, step, count)
    source_low, source_high = coherent.amplitudes(source, count,
                                                  (places["low"], places["high"]))
    names = ("low", "high", "product_low", "product_high")
    found = dict(zip(names, coherent.amplitudes(output, count,
                                                tuple(places[n] for n in names))))
    found.update(source_low=source_low, source_high=source_high)
    return found


# ---------------------------------------------------------------------------
# 2 Figures
# ---------------------------------------------------------------------------

def worse(lower_dbc, upper_dbc):
    """The side with the smaller tone-to-product ratio; the upper where they are equal."""
    return "lower" if lower_dbc < upper_dbc else "upper"


def figures(amplitudes):
    """The bench's printed figures from measured amplitudes."""
    names = ("source_low", "source_high", "low", "high", "product_low", "product_high")
    for name in names:
        value = amplitudes.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise RecordError(f"the {name} amplitude is {value!r}")
    sides = {"lower": (amplitudes["source_low"], amplitudes["low"], amplitudes["product_low"]),
             "upper": (amplitudes["source_high"], amplitudes["high"],
                       amplitudes["product_high"])}
    dbc = {side: coherent.dbm(tone) - coherent.dbm(product)
           for side, (_, tone, product) in sides.items()}
    side = worse(dbc["lower"], dbc["upper"])
    emf, tone, _ = sides[side]
    pin, pout = coherent.available_dbm(emf), coherent.dbm(tone)
    return {"worse_side": side,
            "lower_dbc": dbc["lower"],
            "upper_dbc": dbc["upper"],
            "pin_dbm": pin,
            "gain_db": pout - pin,
            "imd3_dbc": dbc[side],
            "iip3_dbm": pin + dbc[side] / 2,
            "oip3_dbm": pout + dbc[side] / 2}


# ---------------------------------------------------------------------------
# 3 Files of a run
# ---------------------------------------------------------------------------

def read(folder):
    """The record of a run folder: imd3.raw and the settings in run.log."""
    folder = pathlib.Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"no {log}")
    values = coherent.settings(log.read_text(errors="replace"), SETTINGS)
    waves = coherent.read_raw(folder / "imd3.raw", (SOURCE, OUTPUT))
    return Record(waves["time"], waves[SOURCE], waves[OUTPUT], values["record_low_hz"],
                  values["record_high_hz"], values["record_settle_s"],
                  values["record_length_s"], whole(values["record_points"], "record_points"))
