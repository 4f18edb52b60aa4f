# ---------------------------------------------------------------------------
# transient.py  the common-source stage in ngspice, with a coherent FFT
# ---------------------------------------------------------------------------
#
# The stage of the model: the gate is driven by the RF tone about its bias,
# the source reaches ground through LS, and the drain is fed through LC from
# a supply that carries the ripple tone and loaded by a series capacitor
# into RL. The record holds whole periods of both tones, so the carrier and
# the sidebands fall on exact bins.

import io
import math
from dataclasses import dataclass

import numpy as np

from mbark import ngspice
from mbark.volterra import extract, operators


@dataclass
class Bench:
    vdd: float = 1.2
    vgs: float = 0.6
    vcs: float = 0.0            # second gate above ground, compound devices only
    gate_ripple: float = 0.0    # share of the supply ripple on the first gate
    cascode_ripple: float = 0.0 # share of the supply ripple on the second gate
    ls: float = 0.3e-9
    rs: float = 0.1
    lc: float = 4.5e-9
    rlc: float = 0.5
    cout: float = 10e-12
    rl: float = 50.0
    carrier: float = 2.4e9
    ripple: float = 10e6
    points: int = 64            # samples a carrier period
    settle: float = 20e-9
    periods: int = 1            # ripple periods recorded

    def network(self):
        return operators.Network(
            source=operators.inductor(self.ls, self.rs),
            choke=operators.inductor(self.lc, self.rlc),
            load=operators.series_rc(self.rl, self.cout),
            output=operators.divider_rc(self.rl, self.cout),
            gate_ripple=lambda omega: self.gate_ripple,
            cascode_ripple=lambda omega: self.cascode_ripple)

    @property
    def step(self):
        return 1.0 / (self.carrier * self.points)

    @property
    def record(self):
        return self.periods / self.ripple

    def check(self):
        cycles = self.carrier * self.record
        if abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"the record of {self.record:.4g} s holds {cycles:.4f} "
                             f"carrier periods, not a whole number")
        samples = self.record / self.step
        if abs(samples - round(samples)) > 1e-6:
            raise ValueError("the record is not a whole number of steps")
        settle = self.settle / self.step
        if abs(settle - round(settle)) > 1e-6:
            raise ValueError("the settling time is not a whole number of steps")


def _instance(device):
    roles = {"d": "d", "g": "g", "s": "s", "b": "0", "c": "c"}
    return f"XDUT {' '.join(roles[port] for port in device.ports)} {device.name}"


def deck(device, bench, rf, ripple, analysis):
    lines = [f"* stage of {device.name}", device.header.rstrip(), device.netlist.rstrip(),
             f"VDD vdd 0 dc {bench.vdd} sin({bench.vdd} {ripple} {bench.ripple})",
             f"VG g gr dc {bench.vgs} sin({bench.vgs} {rf} {bench.carrier})",
             f"VGR gr 0 dc 0 sin(0 {bench.gate_ripple * ripple} {bench.ripple})",
             f"LC vdd dx {bench.lc}",
             f"RLC dx d {bench.rlc}",
             f"LS s sx {bench.ls}",
             f"RS sx 0 {bench.rs}",
             f"COUT d o {bench.cout}",
             f"RL o 0 {bench.rl}",
             _instance(device)]
    if "c" in device.ports:
        lines.append(f"VC c 0 dc {bench.vcs} "
                     f"sin({bench.vcs} {bench.cascode_ripple * ripple} {bench.ripple})")
    lines += [".options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear",
              ".control", "set numdgt=12"] + analysis + [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(device, bench):
    """Controlling voltages of the device at the stage's DC point."""
    analysis = ["op", "let p_vgs = v(g) - v(s)", "let p_vds = v(d) - v(s)",
                "let p_vsb = v(s)", "print p_vgs p_vds p_vsb"]
    wanted = ["p_vgs", "p_vds", "p_vsb"]
    if "c" in device.ports:
        analysis += ["let p_vcs = v(c) - v(s)", "print p_vcs"]
        wanted.append("p_vcs")
    figures, _ = ngspice.run(deck(device, bench, 0.0, 0.0, analysis), wanted)
    return {name[2:]: figures[name] for name in wanted}


def run(device, bench, rf, ripple, folder=None):
    """Carrier and sideband amplitudes (V) at the load, by transient and FFT."""
    bench.check()
    stop = bench.settle + bench.record
    analysis = [f"tran {bench.step:.6e} {stop:.6e} 0 {bench.step:.6e}",
                "linearize v(o)", "wrdata record.txt v(o)"]
    _, files = ngspice.run(deck(device, bench, rf, ripple, analysis), (), folder,
                           ("record.txt",))
    data = np.loadtxt(io.StringIO(files["record.txt"]))
    time, value = data[:, 0], data[:, 1]
    start = int(round(bench.settle / bench.step))
    count = int(round(bench.record / bench.step))
    if len(value) < start + count:
        raise ngspice.SpiceError(f"the record holds {len(value)} samples, "
                                 f"not {start + count}")
    if abs(time[start] - bench.settle) > bench.step / 100:
        raise ngspice.SpiceError("the record is not on the step grid")
    spectrum = np.fft.rfft(value[start:start + count]) * 2 / count
    carrier = int(round(bench.carrier * bench.record))
    offset = int(round(bench.ripple * bench.record))
    return {"carrier": abs(spectrum[carrier]),
            "upper": abs(spectrum[carrier + offset]),
            "lower": abs(spectrum[carrier - offset])}


def sideband_dbc(amplitudes):
    """The larger sideband below the carrier, in dB."""
    return 20 * math.log10(amplitudes["carrier"] / max(amplitudes["upper"],
                                                        amplitudes["lower"]))


def model(device, bench, steps=None):
    """Coefficients at the stage's own DC point, and the stage's operators."""
    bias = operating_point(device, bench)
    coefficients = extract.extract(device, bias, steps, bench.carrier)
    return coefficients, operators.Stage(coefficients, bench.network())
