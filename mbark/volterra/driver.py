# ---------------------------------------------------------------------------
# driver.py  Volterra model of the driver tile from its schematic
# ---------------------------------------------------------------------------

import argparse
import copy
import math
import pathlib
import re
import time
from dataclasses import dataclass

import numpy as np

from mbark import ngspice
from mbark.measure import ripple as record
from mbark.driver import benches, netlist
from mbark.driver.corners import CORNERS, Corner
from mbark.volterra import extract, memoryless, operators

ROOT = pathlib.Path(__file__).resolve().parents[2]
CARRIER = 2.4e9              # Hz
RIPPLE = 0.05                # V, the specification's supply ripple
MATCH = 1e-9                 # relative frequency match of a table entry

# tile nets as the benches name them
GATE = "xdut.g1"
CASCODE = "xdut.vcg"


class ModelError(ValueError):
    """A tile, a table or a figure that the model cannot use."""


# ---------------------------------------------------------------------------
# Tile under study
# ---------------------------------------------------------------------------

@dataclass
class Tile:
    """The driver's schematic and package include at one corner and IREF.

    corner is a corner's name, or a Corner for a point between corners. A
    given header (models, temperature, supply and the bench parts, as
    signoff writes it) and netlist replace the corner's lines and the
    netlist written from sizes.
    """
    sizes: dict
    corner: object
    iref: float = 150e-6     # A
    ls_end: int = 0
    lg_end: int = 0
    folder: pathlib.Path = ROOT / "build" / "model"
    header: list = None      # lines of a given header
    netlist: pathlib.Path = None

    def __post_init__(self):
        if isinstance(self.corner, Corner):
            self.spec = self.corner
        elif self.corner in CORNERS:
            self.spec = CORNERS[self.corner]
        else:
            raise ModelError(f"no corner {self.corner!r}")
        if self.ls_end not in (0, 1) or self.lg_end not in (0, 1):
            raise ModelError("ls_end and lg_end are 0 or 1")
        if (self.header is None) != (self.netlist is None):
            raise ModelError("a given header needs a given netlist, and the reverse")
        self.folder = pathlib.Path(self.folder).resolve()
        if self.netlist is None:
            self.package, _, self.driver = benches.write_tile(self.sizes, self.folder)
        else:
            self.driver = pathlib.Path(self.netlist).resolve()
            if not self.driver.is_file():
                raise ModelError(f"no netlist {self.driver}")

    def models(self):
        """Models, temperature, supply and the bench parts, without the tile."""
        if self.header is not None:
            return list(self.header)
        return [*self.spec.header(), f".include {self.package}",
                f".include {benches.REFERENCE}"]

    def lines(self):
        """The header of a deck of the tile."""
        return [*self.models(), f".include {self.driver}"]

    def circuit(self):
        """The supply bench's circuit at this IREF, without its control section."""
        text = benches.SUPPLY.read_text()
        body = text[:text.index(".control")].splitlines()[1:]
        body = [re.sub(r"^\.param iref=\S+", f".param iref={self.iref:.9g}", line)
                for line in body]
        return body

    def ends(self):
        """Control lines that set the package ends; the include sets both to 0."""
        return [f"alterparam ls_end = {self.ls_end}", f"alterparam lg_end = {self.lg_end}",
                "reset"]

    def deck(self, title, control):
        return "\n".join([f"* {title}", *self.lines(),
                          *self.circuit(), ".control", "set numdgt=12", *self.ends(),
                          *control, ".endc", ".end", ""])


# ---------------------------------------------------------------------------
# Operating point and compound device
# ---------------------------------------------------------------------------

def bias_point(tile):
    """Controlling voltages of the stack (M1 under M2) in the tile at rest."""
    control = ["op",
               f"let p_vgs = v({GATE}) - v(src)",
               "let p_vds = v(rfout) - v(src)",
               "let p_vsb = v(src) - v(vss)",
               f"let p_vcs = v({CASCODE}) - v(src)",
               "let p_vss = v(vss)",
               "print p_vgs p_vds p_vsb p_vcs p_vss"]
    wanted = ["p_vgs", "p_vds", "p_vsb", "p_vcs", "p_vss"]
    figures, _ = ngspice.run(tile.deck("operating point", control), wanted)
    return {name[2:]: figures[name] for name in wanted}


def stack_device(tile):
    """The tile's stack (M1 under M2, one middle net) as a compound device.

    The schematic writes the stack as two devices of the same width, length
    and gate count, so the device is extracted whole as the tile holds it.
    """
    text = tile.driver.read_text()
    match = re.search(r"^\.subckt driver_stack D G1 G2 S B$(.*?)^\.ends driver_stack$",
                      text, re.M | re.S)
    if not match:
        raise ModelError(f"{tile.driver} holds no driver_stack D G1 G2 S B")
    lines = [line for line in match.group(1).splitlines() if line.strip()]
    found = re.fullmatch(r"XL1 M G1 S B (sg13_lv_nmos .+)\nXU1 D G2 M B (sg13_lv_nmos .+)",
                         "\n".join(lines))
    if not found:
        raise ModelError("the stack is not XL1 under XU1 with one middle net M")
    if found.group(1) != found.group(2):
        raise ModelError(f"the stack's devices differ: {found.group(1)!r}, {found.group(2)!r}")
    cell = "\n".join([".subckt model_stack D G1 G2 S B", f"XL1 M G1 S B {found.group(1)}",
                      f"XU1 D G2 M B {found.group(2)}", ".ends model_stack"])
    # at 1e-16 A the gate branches of the whole stack fail to converge at
    # some stencil points; the drain currents are resolved to reltol either way
    return extract.Device("model_stack", cell, ("d", "g", "c", "s", "b"),
                          "\n".join(tile.models()) + "\n", abstol=1e-14)


# ---------------------------------------------------------------------------
# Frequency tables
# ---------------------------------------------------------------------------

class Table:
    """A complex function of angular frequency known at listed frequencies.

    A negative frequency gives the conjugate, as for every real network. A
    frequency that is not listed is refused, so that no value is made up
    between entries.
    """

    def __init__(self, values):
        if not values:
            raise ModelError("an empty table")
        self.values = {float(frequency): complex(value) for frequency, value in values.items()}
        for frequency, value in self.values.items():
            if frequency <= 0 or not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ModelError(f"table entry {frequency:g} Hz = {value} is not usable")

    def at(self, frequency):
        for listed, value in self.values.items():
            if abs(listed - abs(frequency)) <= MATCH * listed:
                return value if frequency > 0 else value.conjugate()
        raise ModelError(f"no entry at {frequency:.9g} Hz")

    def __call__(self, omega):
        return self.at(omega / (2 * math.pi))


def frequencies(ripple, carrier=CARRIER):
    """Every frequency the operators ask for: ripple, carrier and both sidebands."""
    return sorted({ripple, carrier, carrier + ripple, carrier - ripple})


def _ac(deck_lines, points, names):
    """Complex values of named expressions at each frequency, one AC point a run."""
    control = []
    for index, frequency in enumerate(points):
        control += [f"ac lin 1 {frequency:.12g} {frequency:.12g}"]
        for name, expression in names.items():
            control += [f"let re_{name}_{index} = real({expression})",
                        f"let im_{name}_{index} = imag({expression})",
                        f"print re_{name}_{index} im_{name}_{index}"]
    wanted = [f"{part}_{name}_{index}" for index in range(len(points))
              for name in names for part in ("re", "im")]
    figures, _ = ngspice.run(deck_lines(control), wanted)
    return {name: {frequency: complex(figures[f"re_{name}_{index}"],
                                      figures[f"im_{name}_{index}"])
                   for index, frequency in enumerate(points)} for name in names}


def ripple_transfers(tile, points):
    """First-gate and second-gate voltage over supply voltage, by AC runs of the tile."""
    control = ["alter vdd acmag = 1"]

    def lines(analysis):
        return tile.deck("ripple transfers", control + analysis)

    found = _ac(lines, points, {"gate": f"v({GATE})", "cascode": f"v({CASCODE})"})
    return Table(found["gate"]), Table(found["cascode"])


def passive_network(tile, points):
    """y_S, y_X, y_L and the load transfer from AC runs of the package and output parts.

    Each admittance is the inverse of the voltage that a unit AC current
    raises at its node. The tile's VSS is taken as ground here, as the
    operators take the bulk.
    """
    def deck(title, circuit):
        def lines(analysis):
            return "\n".join([f"* {title}", *tile.lines(), *circuit,
                              ".control", "set numdgt=12", *tile.ends(), *analysis,
                              ".endc", ".end", ""])
        return lines

    source = deck("source admittance", [
        "XPKG src 0 drain 0 package", "XPAD 0 0 0 src 0 pads", "IS 0 src dc 0 ac 1"])
    choke = deck("choke admittance", [
        "XPKG source 0 rfout 0 package", "IX 0 rfout dc 0 ac 1"])
    load = deck("load admittance", [
        "XPAD 0 rfout p2 0 0 pads", "XCOUT p2 rfout 0 driver_cout",
        "XRSN rfout sn 0 driver_snubber_r", "XCSN sn 0 0 driver_snubber_c",
        "RP2 p2 0 50", "IL 0 rfout dc 0 ac 1"])
    y_s = _ac(source, points, {"z": "v(src)"})["z"]
    y_x = _ac(choke, points, {"z": "v(rfout)"})["z"]
    found = _ac(load, points, {"z": "v(rfout)", "out": "v(p2) / v(rfout)"})
    return operators.Network(
        source=Table({frequency: 1 / value for frequency, value in y_s.items()}),
        choke=Table({frequency: 1 / value for frequency, value in y_x.items()}),
        load=Table({frequency: 1 / value for frequency, value in found["z"].items()}),
        output=Table(found["out"]))


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

@dataclass
class Model:
    tile: Tile
    bias: dict
    coefficients: extract.Coefficients
    stage: operators.Stage
    ripple: float            # Hz

    def sideband_dbc(self, amplitude=RIPPLE):
        return self.stage.sideband_dbc(2 * math.pi * CARRIER, 2 * math.pi * self.ripple,
                                       amplitude)

    def shares(self):
        """Each term's share of |A11| at the upper sideband."""
        return self.stage.breakdown(2 * math.pi * CARRIER, 2 * math.pi * self.ripple)

    def paths(self):
        """Share of |A11| carried by the drain path and each bias path.

        A11 is linear in the supply's first-order response, which is the sum
        of the responses to the choke, the first gate and the second gate, so
        the paths follow from A11 with the gates' transfers taken away in turn.
        """
        network = self.stage.network
        w0, ws = 2 * math.pi * CARRIER, 2 * math.pi * self.ripple

        def a11(gate, cascode):
            changed = copy.copy(network)
            changed.gate_ripple = gate
            changed.cascode_ripple = cascode
            return operators.Stage(self.coefficients, changed, self.stage.drop).a11(w0, ws).a11

        total = a11(network.gate_ripple, network.cascode_ripple)
        drain = a11(operators.zero, operators.zero)
        with_gate = a11(network.gate_ripple, operators.zero)
        return {"drain": abs(drain) / abs(total), "gate": abs(with_gate - drain) / abs(total),
                "cascode": abs(total - with_gate) / abs(total)}


def model(tile, ripple=1e6, drop=()):
    """The driver's compound device and operators at the tile's own bias."""
    bias = bias_point(tile)
    point = {name: bias[name] for name in ("vgs", "vds", "vsb", "vcs")}
    coefficients = extract.extract(stack_device(tile), point)
    points = frequencies(ripple)
    network = passive_network(tile, points)
    gate, cascode = ripple_transfers(tile, points)
    network.gate_ripple = gate
    network.cascode_ripple = cascode
    return Model(tile, bias, coefficients, operators.Stage(coefficients, network, drop),
                 ripple)


# ---------------------------------------------------------------------------
# Memoryless form on a DC-coupled copy
# ---------------------------------------------------------------------------

AGREE_V = 0.005              # drain of the copy against the tile's, at rest


def copy_circuit(tile, drain_ohm, lift, gate):
    """The tile with the gate of M1 driven by VIN and the drain fed through drain_ohm.

    CIN is left out and G1 becomes a port, so VIN sets the gate directly; the
    choke is left open at its drain end. VLIFT in series with the drain
    resistor puts the drain back at the tile's own bias.
    """
    text = tile.driver.read_text()
    match = re.search(r"^\.subckt driver (.*?)$(.*?)^\.ends driver$", text, re.M | re.S)
    if not match:
        raise ModelError(f"{tile.driver} holds no driver subcircuit")
    lines = [line for line in match.group(2).splitlines() if line.strip()]
    body = [line for line in lines if not line.startswith("XCIN ")]
    if len(body) != len(lines) - 1:
        raise ModelError("the driver has no single XCIN to leave out")
    cell = [f".subckt driver_copy {match.group(1)} G1", *body, ".ends driver_copy"]
    lines = []
    for line in tile.circuit():
        if line.startswith("XDUT "):
            line = line.replace(" driver", " g1 driver_copy")
        elif line.startswith("XPKG "):
            line = line.replace(" rfout ", " choke_open ")
        lines.append(line)
    return cell + lines + [f"VIN g1 0 {gate:.12g}", f"VLIFT lift vdd {lift:.12g}",
                           f"RDRAIN lift rfout {drain_ohm:.12g}"]


def memoryless_dbc(found, amplitude=RIPPLE, compensate=True):
    """a10, a11 and dB(2 a10 / (a11 vs)) on the DC-coupled copy of a model's tile.

    The drain resistor is the real part of the drain's load at the carrier:
    the choke, the output network and the stack's own output capacitance C1,
    which the choke resonates. The copy's drain must rest within AGREE_V of
    the tile's.
    """
    tile = found.tile
    control = ["op", f"let r_gate = v({GATE})", "let r_drain = v(rfout)",
               "let r_current = i(vich)", "print r_gate r_drain r_current"]
    rest, _ = ngspice.run(tile.deck("tile at rest", control),
                          ["r_gate", "r_drain", "r_current"])
    network = found.stage.network
    omega = 2 * math.pi * CARRIER
    drain_ohm = (1 / (network.choke(omega) + network.load(omega)
                      + 1j * omega * found.coefficients.c1)).real
    vdd = tile.spec.vdd
    lift = rest["r_drain"] - vdd + rest["r_current"] * drain_ohm if compensate else 0.0
    lines = copy_circuit(tile, drain_ohm, lift, rest["r_gate"])
    header = "\n".join(tile.lines())
    copy, _ = ngspice.run("\n".join(["* DC-coupled copy", header, *lines, ".control",
                                     "set numdgt=12", *tile.ends(), "op",
                                     "let c_drain = v(rfout)", "print c_drain", ".endc",
                                     ".end", ""]), ["c_drain"])
    if abs(copy["c_drain"] - rest["r_drain"]) > AGREE_V:
        raise ModelError(f"the DC copy rests its drain at {copy['c_drain']:.4f} V, the "
                         f"tile at {rest['r_drain']:.4f} V")
    circuit = memoryless.Circuit("\n".join(lines), "vin", "vdd", "v(rfout)",
                                 rest["r_gate"], vdd, header)
    a10, a11 = memoryless.coefficients(circuit)
    return {"a10": a10, "a11": a11, "drain_ohm": drain_ohm, "tile_drain": rest["r_drain"],
            "copy_drain": copy["c_drain"],
            "sideband_dbc": memoryless.sideband_dbc(a10, a11, amplitude)}


# ---------------------------------------------------------------------------
# Second simulation of the ripple transfers
# ---------------------------------------------------------------------------

SETTLE_TAU = 8               # settling time in units of the VC filter's time constant
TRANSFER_RIPPLE = 0.01       # V, small enough for the transfer to stay linear
TRANSFER_POINTS = 200        # samples a ripple period


def filter_time_constant(sizes):
    """RC of the VC filter into CC, from sizes.toml, in seconds."""
    cc = sizes["cc"]
    farad = cc["width"] * cc["length"] * cc["rows"] * cc["columns"] * 1.5e-15
    return sizes["vc_filter"]["resistance"] * farad


def transient_transfers(tile, frequency, periods=1, points=TRANSFER_POINTS):
    """|gate| and |cascode| over |supply| ripple from a transient and a coherent FFT.

    The ripple starts at the operating point, so the record begins after
    SETTLE_TAU time constants of the VC filter, and holds whole periods.
    """
    step = 1.0 / (frequency * points)
    settle = math.ceil(SETTLE_TAU * filter_time_constant(tile.sizes) * frequency) / frequency
    stop = settle + periods / frequency
    control = [f"alter @vdd[sin] = [ {tile.spec.vdd:g} {TRANSFER_RIPPLE:g} "
               f"{frequency:.12g} ]",
               f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
               f"linearize v(vdd) v({GATE}) v({CASCODE})",
               f"wrdata record.txt v(vdd) v({GATE}) v({CASCODE})"]
    _, files = ngspice.run(tile.deck("ripple transient", control), (), None, ("record.txt",))
    rows = [[float(value) for value in line.split()] for line in files["record.txt"].splitlines()
            if line.strip()]
    start = int(round(settle / step))
    count = int(round(periods / frequency / step))
    if len(rows) < start + count:
        raise ModelError(f"the record holds {len(rows)} samples, not {start + count}")
    record = rows[start:start + count]

    # wrdata writes a time column before each vector
    def bin_of(column):
        values = np.array([row[column] for row in record])
        return np.fft.rfft(values)[periods]

    supply = bin_of(1)
    return {"gate": abs(bin_of(3) / supply), "cascode": abs(bin_of(5) / supply)}


# ---------------------------------------------------------------------------
# Transient sideband of the tile
# ---------------------------------------------------------------------------

def transient_sideband(tile, dbm=-20.0, settings=None, folder=None):
    """Amplitudes and figures of the ripple bench on the tile at dbm of input.

    settings change the bench's .csparam lines, as for the full 1 MHz case;
    the record is the bench's own, checked by mbark.measure.ripple.
    """
    iref = benches.ripple_iref()
    if tile.ls_end or tile.lg_end or abs(tile.iref - iref) > 1e-12:
        raise ModelError(f"the ripple bench runs at LS and LG ends 0 and IREF {iref:g} A, "
                         f"not this tile's")
    folder = folder or tile.folder / "ripple"
    amplitudes = benches.run_ripple(tile.lines(), folder,
                                    f"ripple bench on the model's tile at {tile.spec.name}",
                                    dict(settings or {}, rf_dbm=dbm))
    return dict(amplitudes, **record.figures(amplitudes))


def short_ripple():
    """The ripple frequency of the bench's short form, from its .csparam line."""
    return benches.ripple_setting("ripple_hz")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Volterra model of the driver tile")
    parser.add_argument("--sizes", type=pathlib.Path, default=netlist.SIZES)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--iref", type=float, default=150e-6)
    parser.add_argument("--ripple", type=float, default=1e6)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "model")
    parser.add_argument("--transient", action="store_true",
                        help="also the ripple bench's transient at the same ripple, timed")
    parser.add_argument("--settle", type=float, default=None,
                        help="settling time of the transient, s (default the bench's)")
    parser.add_argument("--memoryless", action="store_true",
                        help="also the memoryless form on the DC-coupled copy")
    options = parser.parse_args(argv)

    start = time.perf_counter()
    found = model(Tile(netlist.load(options.sizes), options.corner, options.iref,
                       folder=options.out / options.corner), options.ripple)
    seconds = time.perf_counter() - start
    print(f"corner {options.corner}, IREF {options.iref * 1e6:g} uA, "
          f"ripple {options.ripple:g} Hz")
    print("bias " + ", ".join(f"{name} {value:.4f} V" for name, value in found.bias.items()))
    for name, value in found.coefficients.named().items():
        print(f"  {name:6s} {value: .5g}")
    print(f"sideband_dbc = {found.sideband_dbc():.4f}")
    omega = 2 * math.pi * options.ripple
    print(f"gate_transfer = {abs(found.stage.network.gate_ripple(omega)):.5f}")
    print(f"cascode_transfer = {abs(found.stage.network.cascode_ripple(omega)):.5f}")
    if options.transient:
        settings = {"ripple_hz": options.ripple}
        if options.settle is not None:
            settings["settle_s"] = options.settle
        start = time.perf_counter()
        measured = transient_sideband(found.tile, settings=settings)
        transient_seconds = time.perf_counter() - start
        print(f"transient at {options.ripple:g} Hz, -20 dBm: "
              f"{measured['sideband_dbc']:.3f} dBc in {transient_seconds:.1f} s")
        print(f"difference_db = {found.sideband_dbc() - measured['sideband_dbc']:.3f}")
        print(f"time_ratio = {transient_seconds / seconds:.1f}")
    if options.memoryless:
        copy = memoryless_dbc(found)
        print(f"memoryless: drain {copy['tile_drain']:.4f} V, copy {copy['copy_drain']:.4f} V, "
              f"R {copy['drain_ohm']:.2f} ohm, a10 {copy['a10']:.4g}, a11 {copy['a11']:.4g} /V")
        print(f"memoryless_dbc = {copy['sideband_dbc']:.4f}")
    for name, share in sorted(found.shares().items(), key=lambda item: -item[1]):
        print(f"  share {name:7s} {share:.4f}")
    for name, share in found.paths().items():
        print(f"  path  {name:7s} {share:.4f}")
    print(f"model_seconds = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
