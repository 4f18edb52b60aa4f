#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ripple_settle.py  ripple bench phase start against plainly settled runs
# ---------------------------------------------------------------------------
#
# The ripple bench's own deck on the built schematic (build/spice) at 1 MHz,
# as written and with the ripple started at phase 0 and settled for 2.5 or
# 4 us (five and eight VC filter time constants), at several Newton
# tolerances; the short form beside it. The full cases also write the VC
# branch and bias nodes, so that a record's start can be set against the
# settled run at the same ripple phase.

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mbark import ngspice  # noqa: E402
from mbark.measure import coherent, ripple  # noqa: E402
from mbark.driver import benches, corners  # noqa: E402

BUILD = ROOT / "build" / "spice"
INCLUDES = (BUILD / "package.spice", benches.REFERENCE, BUILD / "driver.spice")
FULL_HZ = 1e6

TOLERANCE = ".options reltol=1e-4"
PHASE = "0 0 $&phase ]"
WRITE = "write ripple.raw v(p2) v(vdd)"
END = ".endc"
COST = re.compile(r"^Transient (iterations|timepoints) = (\d+)$", re.M)
PROBES = ("v(xdut.vcg)", "v(xdut.vc)", "v(xdut.xrvc.n4)", "v(iref)", "v(xdut.g1)",
          "v(xref.g2)")

# name: corner, settings, phase start, reltol (None: the bench's own)
CASES = {
    "bench": ("tt", {"ripple_hz": FULL_HZ}, True, None),
    "bench, reltol 1e-3": ("tt", {"ripple_hz": FULL_HZ}, True, 1e-3),
    "bench, reltol 1e-5": ("tt", {"ripple_hz": FULL_HZ}, True, 1e-5),
    "bench, ss_hot": ("ss_hot", {"ripple_hz": FULL_HZ}, True, None),
    "bench, ss_hot, reltol 1e-5": ("ss_hot", {"ripple_hz": FULL_HZ}, True, 1e-5),
    "bench, ff_cold": ("ff_cold", {"ripple_hz": FULL_HZ}, True, None),
    "bench, ff_cold, reltol 1e-5": ("ff_cold", {"ripple_hz": FULL_HZ}, True, 1e-5),
    "bench, reltol 1e-3, no carrier": ("tt", {"ripple_hz": FULL_HZ, "rf_dbm": -150}, True,
                                       1e-3),
    "settled 2.5 us": ("tt", {"ripple_hz": FULL_HZ, "settle_s": 2.5e-6}, False, None),
    "settled 4 us": ("tt", {"ripple_hz": FULL_HZ, "settle_s": 4e-6}, False, None),
    "settled 2.5 us, reltol 1e-3": ("tt", {"ripple_hz": FULL_HZ, "settle_s": 2.5e-6}, False,
                                    1e-3),
    "settled 2.5 us, reltol 1e-5": ("tt", {"ripple_hz": FULL_HZ, "settle_s": 2.5e-6}, False,
                                    1e-5),
    "short, tt": ("tt", {}, True, None),
    "short, tt, reltol 1e-3": ("tt", {}, True, 1e-3),
    "short, tt, step halved": ("tt", {"points": 128}, True, None),
    "short, tt, settling doubled": ("tt", {"settle_s": 300e-9}, True, None),
    "short, ss_hot": ("ss_hot", {}, True, None),
    "short, ss_hot, reltol 1e-3": ("ss_hot", {}, True, 1e-3),
}
SETTLED = "settled 2.5 us, reltol 1e-5"     # the state the record starts are set against
WINDOW_FROM = 1e-6                           # s, first window start of a settled run
WINDOW_EVERY = 0.25e-6                       # s


def slug(name):
    return "".join(c if c.isalnum() else "_" for c in name).strip("_")


# ---------------------------------------------------------------------------
# 1 Deck and run
# ---------------------------------------------------------------------------

def full(name):
    return CASES[name][1].get("ripple_hz") == FULL_HZ


def started(name):
    """True for a full case at tt with the bench's phase start."""
    return full(name) and CASES[name][2] and CASES[name][0] == "tt"


def deck(settings, phase_start, reltol, probes):
    """The bench's text with settings, its phase start kept or not, reltol and probes."""
    text = benches.ripple_body(settings)
    edits = [(TOLERANCE, TOLERANCE if reltol is None else f".options reltol={reltol:g}"),
             (PHASE, PHASE if phase_start else "0 0 0 ]"),
             (END, f"rusage traniter tranpoints\n{END}")]
    if probes:
        edits.append((WRITE, f"{WRITE}\nwrite probes.raw {' '.join(PROBES)}"))
    for old, new in edits:
        if text.count(old) != 1:
            raise ValueError(f"the ripple bench holds {old!r} {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def run(name, out):
    """Figures, probes and run time of one case."""
    corner, settings, phase_start, reltol = CASES[name]
    folder = out / slug(name)
    start = time.perf_counter()
    benches.fresh_run(deck(settings, phase_start, reltol, full(name)),
                      f"ripple settle study, {name}",
                      benches.corner_header(corners.CORNERS[corner], INCLUDES), folder,
                      ["ripple.raw", "probes.raw"])
    seconds = time.perf_counter() - start
    found = {"record": ripple.read(folder), "seconds": seconds, "phase": 0.0,
             **{key: int(value) for key, value in COST.findall((folder / "run.log").read_text())}}
    if "iterations" not in found or "timepoints" not in found:
        raise ValueError(f"{folder / 'run.log'} prints no Newton iteration count")
    if phase_start:
        printed = ngspice.every_value((folder / "run.log").read_text())
        if len(printed.get("record_phase_deg", ())) != 1:
            raise ValueError(f"{folder / 'run.log'} prints record_phase_deg "
                             f"{len(printed.get('record_phase_deg', ()))} times, not once")
        found["phase"] = printed["record_phase_deg"][0]
    if full(name):
        found["probes"] = coherent.read_raw(folder / "probes.raw", PROBES)
    return found


# ---------------------------------------------------------------------------
# 2 Figures
# ---------------------------------------------------------------------------

def sideband(record, start=None):
    """The bench's figures of record, or of one ripple period from start."""
    if start is not None:
        record = dataclasses.replace(record, settle=start)
    return ripple.figures(ripple.measure(record))


def windows(record):
    """Larger sideband and carrier of each whole-period window of a settled run."""
    found = []
    start = WINDOW_FROM
    while start + 1 / record.ripple <= record.time[-1] + 1e-15:
        figures = sideband(record, start)
        found.append((start, figures["sideband_dbc"], figures["carrier_dbm"]))
        start += WINDOW_EVERY
    return found


def carrier_mean(found, node, at):
    """Mean of a probe over the carrier period from at."""
    step = 1 / (found["record"].carrier * found["record"].points)
    points = at + step * np.arange(found["record"].points)
    return float(np.mean(np.interp(points, found["probes"]["time"], found["probes"][node])))


def record_mean(found, node):
    """Mean of a probe over the record."""
    record = found["record"]
    step, count = ripple.grid(record)
    return float(np.mean(coherent.on_grid(found["probes"]["time"], (found["probes"][node],),
                                          record.settle, step, count)[0]))


def state(found, settled, delay=0.0):
    """Each probe delay into the record less the settled run's at the same ripple phase."""
    record, reference = found["record"], settled["record"]
    moment = record.settle + delay
    cycle = (moment * record.ripple + found["phase"] / 360) % 1.0
    at = reference.settle + ((cycle - reference.settle * reference.ripple) % 1.0) / record.ripple
    return {node: carrier_mean(found, node, moment) - carrier_mean(settled, node, at)
            for node in PROBES}


# ---------------------------------------------------------------------------
# 3 Command line
# ---------------------------------------------------------------------------

def report(name, found):
    """The printed line of one finished case."""
    figures = sideband(found["record"])
    offset = ""
    if full(name):
        offset = record_mean(found, "v(xdut.vcg)") - record_mean(found, "v(xdut.vc)")
        offset = f", VCG less VC {offset * 1e3:+.3f} mV"
    return (f"{name}: sideband {figures['sideband_dbc']:.3f} dBc "
            f"({figures['larger_sideband']}), upper {figures['upper_dbc']:.3f}, "
            f"lower {figures['lower_dbc']:.3f} dBc, carrier {figures['carrier_dbm']:.4f} dBm"
            f"{offset}, {found['iterations']} iterations over {found['timepoints']} points, "
            f"{found['seconds']:.1f} s")


def spread(name, found):
    """The printed line of a settled run's windows."""
    found = windows(found["record"])
    values = [dbc for _, dbc, _ in found]
    drift = ((found[-1][2] - found[0][2]) / (found[-1][0] - found[0][0]) * 1e-6
             if len(found) > 1 else math.nan)
    return (f"{name}: {len(found)} windows from {WINDOW_FROM * 1e6:g} us, sideband "
            f"{min(values):.3f} to {max(values):.3f} dBc, mean {np.mean(values):.3f} dBc, "
            f"carrier drift {drift:+.4f} dB/us")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ripple bench phase start against settled runs")
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--out", type=pathlib.Path,
                        default=ROOT / "build" / "study" / "ripple_settle")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)
    names = list(options.cases)
    if SETTLED not in names and any(started(name) for name in names):
        names.append(SETTLED)
    found = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            jobs = {pool.submit(run, name, options.out): name for name in names}
            for job in concurrent.futures.as_completed(jobs):
                found[jobs[job]] = job.result()
                print(report(jobs[job], found[jobs[job]]), flush=True)

        for name in names:
            if not CASES[name][2]:
                print(spread(name, found[name]))

        # record start and end against the settled run
        for name in filter(started, names):
            last = 1 / FULL_HZ - 1 / found[name]["record"].carrier
            for place, delay in (("start", 0.0), ("end", last)):
                moves = state(found[name], found[SETTLED], delay)
                print(f"{name}: record {place} less settled, " + ", ".join(
                    f"{node} {value * 1e3:+.3f} mV" for node, value in moves.items()))
    except (OSError, ValueError, ngspice.SpiceError, ripple.RippleError) as error:
        print(f"ripple-settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
