# ---------------------------------------------------------------------------
# check.py  Volterra sideband against the transient sideband
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from mbark import ngspice
from mbark.volterra import extract, memoryless, operators, transient

LEVELS_DBM = (-30.0, -25.0, -20.0)
RIPPLE = 0.05                # V, the specification's supply ripple
TOLERANCE_DB = 3.0


def amplitude(dbm, ohm=50.0):
    """Peak voltage of a tone of dbm across ohm."""
    return math.sqrt(2 * ohm * 10 ** (dbm / 10) / 1000)


@dataclass
class Level:
    dbm: float
    model_dbc: float
    transient_dbc: float
    sideband_dbm: float      # transient sideband power at the load

    @property
    def error_db(self):
        return abs(self.model_dbc - self.transient_dbc)


def compare(device, bench, levels=LEVELS_DBM, ripple=RIPPLE, drop=()):
    """Model and transient sideband at each input level."""
    coefficients, stage = transient.model(device, bench)
    if drop:
        stage = operators.Stage(coefficients, stage.network, drop)
    w0 = 2 * math.pi * bench.carrier
    ws = 2 * math.pi * bench.ripple
    predicted = stage.sideband_dbc(w0, ws, ripple)
    found = []
    for dbm in levels:
        amplitudes = transient.run(device, bench, amplitude(dbm), ripple)
        side = max(amplitudes["upper"], amplitudes["lower"])
        power = 10 * math.log10(side ** 2 / (2 * bench.rl) * 1000)
        found.append(Level(dbm, predicted, transient.sideband_dbc(amplitudes), power))
    return coefficients, stage, found


def slope(levels):
    """Least-squares slope of sideband power against input power, dB/dB."""
    if len(levels) < 2:
        raise ValueError("a slope needs two levels")
    x = np.array([level.dbm for level in levels])
    y = np.array([level.sideband_dbm for level in levels])
    return float(np.polyfit(x, y, 1)[0])


def worst(levels):
    """The level with the largest model error; the first of equal ones."""
    if not levels:
        raise ValueError("no level to judge")
    return max(levels, key=lambda level: level.error_db)


# ---------------------------------------------------------------------------
# Memoryless form on a DC-coupled copy of the stage
# ---------------------------------------------------------------------------

AGREE_V = 0.005              # drain bias of the copy against the stage


def drain_resistance(bench):
    """Real part of the drain load at the carrier, the choke beside the load."""
    omega = 2 * math.pi * bench.carrier
    network = bench.network()
    return (1.0 / (network.choke(omega) + network.load(omega))).real


def dc_copy(device, bench, compensate=True):
    """The stage with its drain fed from VDD through the carrier's load resistance.

    A DC source of the bias current times that resistance sits in series with
    it, so that the drain rests at the stage's own bias and the supply ripple
    still reaches it. Without it the drain would fall by I R and the
    coefficients would describe another operating point.
    """
    probe = ["op", "let p_vd = v(d)", "let p_id = -i(vdd)", "print p_vd p_id"]
    figures, _ = ngspice.run(transient.deck(device, bench, 0.0, 0.0, probe),
                             ["p_vd", "p_id"])
    resistance = drain_resistance(bench)
    lift = figures["p_id"] * resistance if compensate else 0.0
    roles = {"d": "d", "g": "g", "s": "s", "b": "0", "c": "c"}
    netlist = "\n".join([
        device.netlist.rstrip(),
        f"VDD vdd 0 {bench.vdd}",
        f"VLIFT vx vdd {lift}",
        f"RDRAIN vx d {resistance}",
        f"VIN g 0 {bench.vgs}",
        f"RS s 0 {bench.rs}",
        f"XDUT {' '.join(roles[port] for port in device.ports)} {device.name}"]
        + ([f"VC c 0 {bench.vcs}"] if "c" in device.ports else []))
    circuit = memoryless.Circuit(netlist, "vin", "vdd", "v(d)", bench.vgs, bench.vdd,
                                 device.header)
    check = ["op", "let c_vd = v(d)", "print c_vd"]
    copy, _ = ngspice.run("\n".join(["* dc copy", device.header.rstrip(), netlist,
                                     ".control", "set numdgt=12", *check, ".endc",
                                     ".end", ""]), ["c_vd"])
    return circuit, figures["p_vd"], copy["c_vd"]


def memoryless_dbc(device, bench, ripple=RIPPLE):
    """Memoryless sideband of the stage; the copy must rest at the stage's bias."""
    circuit, stage_drain, copy_drain = dc_copy(device, bench)
    if abs(stage_drain - copy_drain) > AGREE_V:
        raise ValueError(f"the DC copy rests its drain at {copy_drain:.4f} V, the stage "
                         f"at {stage_drain:.4f} V")
    a10, a11 = memoryless.coefficients(circuit)
    return a10, a11, memoryless.sideband_dbc(a10, a11, ripple)


# ---------------------------------------------------------------------------
# Reference stage: one sg13_lv_nmos in the paper's topology
# ---------------------------------------------------------------------------

REFERENCE = extract.Device(
    "reference_cs",
    ".subckt reference_cs d g s b\n"
    "XM1 d g s b sg13_lv_nmos w=240u l=0.13u ng=120\n"
    ".ends reference_cs\n")


def reference_bench(ripple=10e6):
    return transient.Bench(vgs=0.6, vdd=1.2, ripple=ripple, settle=20e-9)


def report(coefficients, stage, levels, bench):
    w0 = 2 * math.pi * bench.carrier
    ws = 2 * math.pi * bench.ripple
    lines = [f"bias: vgs {coefficients.bias['vgs']:.4f} V, vds {coefficients.bias['vds']:.4f} V, "
             f"vsb {coefficients.bias['vsb']:.5f} V, id {coefficients.current * 1e3:.3f} mA"]
    for name, value in coefficients.named().items():
        lines.append(f"coefficient {name} = {value:.5g}")
    for name, share in sorted(stage.breakdown(w0, ws).items(), key=lambda item: -item[1]):
        lines.append(f"share {name} = {share:.4f}")
    lines.append(f"psrr_dbv = {min(stage.psrr_db(w0, ws), stage.psrr_db(w0, -ws)):.3f}")
    for level in levels:
        lines.append(f"level {level.dbm:+.0f} dBm: model {level.model_dbc:.3f} dBc, "
                     f"transient {level.transient_dbc:.3f} dBc, sideband "
                     f"{level.sideband_dbm:.3f} dBm, error {level.error_db:.3f} dB")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Volterra model against transient")
    parser.add_argument("stage", choices=["reference"])
    parser.add_argument("--ripple-frequency", type=float, default=10e6)
    parser.add_argument("--drop", default="", help="terms left out of A11")
    options = parser.parse_args(argv)
    bench = reference_bench(options.ripple_frequency)
    drop = [name for name in options.drop.split(",") if name]
    try:
        coefficients, stage, levels = compare(REFERENCE, bench, drop=drop)
        gradient = slope(levels)
        a10, a11, form = memoryless_dbc(REFERENCE, bench)
    except (ngspice.SpiceError, ValueError, KeyError) as error:
        print(f"check: {error}", file=sys.stderr)
        return 1
    print(report(coefficients, stage, levels, bench), end="")
    print(f"memoryless a10 = {a10:.5g}, a11 = {a11:.5g}")
    print(f"memoryless_dbc = {form:.4f}")
    print(f"reference_error_db = {worst(levels).error_db:.4f}")
    print(f"reference_slope_db_per_db = {gradient:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
