# ---------------------------------------------------------------------------
# mismatch.py  mirror ratio spread, sampled and by hand
# ---------------------------------------------------------------------------
#
# The hand figure follows Pelgrom with the kit's own mismatch parameters.
# Magic extracts every finger as a device with its own draw, so each finger
# is one sample of area W L, and a device of n fingers averages n of them.

import argparse
import math
import os
import pathlib
import re
import statistics
import sys

from mbark import ngspice

PARAMETERS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def pelgrom(path, kind):
    """The kit's one-sigma mismatch parameters of sg13g2_lv_{kind}."""
    found = {}
    pattern = re.compile(rf"^\s*\.param\s+sg13g2_lv_{kind}_(\w+)\s*=\s*(\S+)")
    for line in pathlib.Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1) in PARAMETERS:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} for {kind}")
    return found


def finger_sigma(parameters, width_um, length_um, gm_id, length_gain):
    """Relative one-sigma current error of one finger."""
    root_area = math.sqrt(width_um * length_um)
    threshold = gm_id * parameters["delvto_mm"] / root_area
    mobility = parameters["factuo_mm"] / root_area
    width = parameters["dw_mm"] / (width_um * 1e-6)
    length = length_gain * parameters["dl_mm"] / (length_um * 1e-6)
    return math.sqrt(threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2)


def ratio_sigma(per_finger, reference_fingers, output_fingers):
    """Relative one-sigma error of the output over reference current."""
    return per_finger * math.sqrt(1 / reference_fingers + 1 / output_fingers)


def sample_values(folder, figure, expected):
    """The figure printed by each run.log under folder; all must be there."""
    logs = sorted(pathlib.Path(folder).glob("*/run.log"))
    if len(logs) != expected:
        raise ValueError(f"{folder}: {len(logs)} run logs, expected {expected}")
    values = []
    for log in logs:
        found = None
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) == figure:
                found = float(match.group(2))
        if found is None or not math.isfinite(found):
            raise ValueError(f"{log}: no value of {figure}")
        values.append(found)
    return values


# ---------------------------------------------------------------------------
# Sensitivities of one finger, by ngspice
# ---------------------------------------------------------------------------

POLARITY = {"nmos": 1.0, "pmos": -1.0}


def drain_current(kind, vgs, width_um, length_um, vds=None):
    """Drain current (A) of one finger at vgs and vds, at tt and 27 C."""
    sign = POLARITY[kind]
    vds = vgs if vds is None else vds
    deck = (f"* one finger\n"
            f".lib cornerMOSlv.lib mos_tt\n"
            f"VG g 0 {sign * vgs}\n"
            f"VD d 0 {sign * vds}\n"
            f"XM d g 0 0 sg13_lv_{kind} w={width_um}u l={length_um}u ng=1\n"
            f".control\nset numdgt=12\nop\nlet idrain = {-sign} * i(vd)\n"
            f"print idrain\n.endc\n.end\n")
    figures, _ = ngspice.run(deck, ["idrain"])
    return figures["idrain"]


def sensitivities(kind, vgs, width_um, length_um):
    """gm/Id (1/V) and d ln Id / d ln L of one finger at vgs, at tt and 27 C.

    The drain stays at the bias while the gate is stepped, because the
    threshold error acts on VGS alone and a diode step would add gds.
    """
    step = 0.001
    base = drain_current(kind, vgs, width_um, length_um)
    raised = drain_current(kind, vgs + step, width_um, length_um, vds=vgs)
    longer = drain_current(kind, vgs, width_um, length_um + 0.002)
    gm_id = (raised - base) / step / base
    length_gain = (longer - base) / base / (0.002 / length_um)
    return gm_id, length_gain


def main(argv=None):
    parser = argparse.ArgumentParser(description="mirror ratio spread against Pelgrom")
    parser.add_argument("--runs", required=True, help="signoff sim folder of the bench")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--kind", default="nmos")
    parser.add_argument("--width", type=float, required=True, help="um a finger")
    parser.add_argument("--length", type=float, required=True)
    parser.add_argument("--reference-fingers", type=int, required=True)
    parser.add_argument("--output-fingers", type=int, required=True)
    parser.add_argument("--nominal", type=float, required=True, help="nominal ratio")
    options = parser.parse_args(argv)
    try:
        ratios = sample_values(options.runs, "ratio", options.samples)
        voltages = sample_values(options.runs, "vref", options.samples)
        library = (pathlib.Path(os.environ["PDK_ROOT"])
                   / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
        parameters = pelgrom(library, options.kind)
        gm_id, length_gain = sensitivities(options.kind, statistics.mean(voltages),
                                           options.width, options.length)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    mean = statistics.mean(ratios)
    sampled = statistics.stdev(ratios) / options.nominal
    per_finger = finger_sigma(parameters, options.width, options.length, gm_id, length_gain)
    hand = ratio_sigma(per_finger, options.reference_fingers, options.output_fingers)
    print(f"samples = {len(ratios)}")
    print(f"ratio_mean = {mean:.5f}")
    print(f"ratio_sigma_pct = {100 * sampled:.3f}")
    print(f"gm_over_id = {gm_id:.3f}")
    print(f"length_gain = {length_gain:.3f}")
    print(f"hand_sigma_pct = {100 * hand:.3f}")
    print(f"sampled_over_hand = {sampled / hand:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
