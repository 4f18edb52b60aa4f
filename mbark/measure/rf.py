# ---------------------------------------------------------------------------
# rf.py  two-port S-parameters and stability from ngspice sweeps
# ---------------------------------------------------------------------------

import math
import pathlib
import re
import tomllib
from dataclasses import dataclass

import numpy as np
import skrf
from spicelib import RawRead

Z0 = 50.0
CARRIER = 2.4e9              # Hz
RF_BAND = 1e9                # Hz, lower end of the band where mu's margin is read
TOLERANCE_HZ = 1.0
TRACES = ("v(p1)", "v(p2)", "i(vp1)", "i(vp2)")
RAW = re.compile(r"^sparam_(\w+)_([12])\.raw$")
SINGULAR = 1e12              # condition number of the incident waves


class RfError(ValueError):
    """A sweep, a limits file or a figure that cannot be judged."""


@dataclass
class Sweep:
    frequency: np.ndarray    # Hz
    voltage: np.ndarray      # (points, 2) at p1, p2
    current: np.ndarray      # (points, 2) into the network at p1, p2


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def read_sweep(path):
    """One AC sweep of the two port voltages and source currents."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RfError(f"no raw file {path}")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        names = [name.lower() for name in raw.get_trace_names()]
        plot = raw.get_raw_property("Plotname")
        plots = raw.get_nr_plots()
        missing = [name for name in ("frequency",) + TRACES if name not in names]
        if plots != 1 or "ac" not in str(plot).lower() or missing:
            raise RfError(f"{path} does not hold one AC sweep of "
                          f"{', '.join(TRACES)} (lacks {missing})")

        # spicelib reads the binary data here, on first use
        waves = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=complex)
                 for name in ("frequency",) + TRACES}
    except RfError:
        raise
    except Exception as error:
        raise RfError(f"unreadable raw file {path}: {error}") from None
    for name, wave in waves.items():
        if wave.size == 0 or not np.all(np.isfinite(wave)):
            raise RfError(f"{path}: trace {name} is empty or not finite")
    frequency = waves["frequency"]
    if np.any(frequency.imag != 0) or np.any(np.diff(frequency.real) <= 0) \
            or frequency.real[0] <= 0:
        raise RfError(f"{path}: frequency is not a rising positive axis")

    # ngspice source current flows from + to -, out of the network
    voltage = np.stack([waves["v(p1)"], waves["v(p2)"]], axis=1)
    current = -np.stack([waves["i(vp1)"], waves["i(vp2)"]], axis=1)
    return Sweep(frequency.real.copy(), voltage, current)


def conditions(folder):
    """Condition tags of the folder's sparam_<tag>_<port>.raw pairs, sorted."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise RfError(f"no folder {folder}")
    ports = {}
    for path in folder.glob("sparam_*.raw"):
        match = RAW.match(path.name)
        if not match:
            raise RfError(f"raw file name {path.name} is not sparam_<tag>_<1|2>.raw")
        ports.setdefault(match.group(1), set()).add(match.group(2))
    if not ports:
        raise RfError(f"no sparam_<tag>_<port>.raw file in {folder}")
    single = sorted(tag for tag, found in ports.items() if found != {"1", "2"})
    if single:
        raise RfError(f"conditions {single} lack the raw file of one port")
    return sorted(ports)


def read_condition(folder, tag):
    """Network of one condition from its two excitations."""
    folder = pathlib.Path(folder)
    first = read_sweep(folder / f"sparam_{tag}_1.raw")
    second = read_sweep(folder / f"sparam_{tag}_2.raw")
    return network(first, second, name=tag)


# ---------------------------------------------------------------------------
# S-parameters
# ---------------------------------------------------------------------------

def waves(sweep, z0=Z0):
    """Incident and reflected power waves, each (points, 2)."""
    scale = 2 * math.sqrt(z0)
    incident = (sweep.voltage + z0 * sweep.current) / scale
    reflected = (sweep.voltage - z0 * sweep.current) / scale
    return incident, reflected


def network(first, second, z0=Z0, name=None):
    """S = B A^-1 over the excitations of port 1 (first) and port 2 (second)."""
    if first.frequency.shape != second.frequency.shape or not np.allclose(
            first.frequency, second.frequency, rtol=1e-12, atol=0):
        raise RfError("the two sweeps have unequal frequency grids")

    # column j of A and B holds the waves of excitation j
    a1, b1 = waves(first, z0)
    a2, b2 = waves(second, z0)
    incident = np.stack([a1, a2], axis=2)
    reflected = np.stack([b1, b2], axis=2)
    if np.any(np.linalg.cond(incident) > SINGULAR):
        raise RfError("the two excitations are not independent")
    s = np.swapaxes(np.linalg.solve(np.swapaxes(incident, 1, 2),
                                    np.swapaxes(reflected, 1, 2)), 1, 2)

    frequency = skrf.Frequency.from_f(first.frequency, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0, name=name)


def mu(network):
    """Edwards-Sinsky mu at every point of the sweep."""
    # scikit-rf 2.3.0 offers Rollet K (Network.stability) but no mu
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise RfError("mu is undefined where S12 S21 and S22 - S11* delta vanish")
    return (1 - np.abs(s11) ** 2) / denominator


def mu_minimum(network):
    """Smallest mu over the sweep and its frequency in Hz."""
    values = mu(network)
    index = int(np.argmin(values))
    return float(values[index]), float(network.f[index])


def mu_minimum_above(network, frequency=RF_BAND):
    """Smallest mu at or above frequency and its frequency in Hz.

    Near the sweep's low end mu tends to 1 from above, which hides the margin
    of the RF band.
    """
    values = mu(network)
    inside = np.flatnonzero(network.f >= frequency)
    if inside.size == 0:
        raise RfError(f"the sweep has no point at or above {frequency:.6g} Hz")
    index = int(inside[np.argmin(values[inside])])
    return float(values[index]), float(network.f[index])


def point(network, frequency=CARRIER):
    """Index of frequency on the grid, within TOLERANCE_HZ."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > TOLERANCE_HZ:
        raise RfError(f"the sweep has no point within {TOLERANCE_HZ} Hz "
                      f"of {frequency:.6g} Hz")
    return index


def s_db(network, frequency=CARRIER):
    """|Sij| in dB at one grid frequency, keyed s11_db ... s22_db."""
    values = network.s_db[point(network, frequency)]
    return {f"s{row + 1}{column + 1}_db": float(values[row, column])
            for row in range(2) for column in range(2)}


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

BOUNDS = ("min", "max")


def _bound(bound):
    if bound not in BOUNDS:
        raise RfError(f"bound must be min or max, not {bound!r}")


def worst(values, bound):
    """(condition, value) of the least value for min, the greatest for max."""
    _bound(bound)
    if not values:
        raise RfError("no value to judge")
    for tag, value in values.items():
        if not math.isfinite(value):
            raise RfError(f"value {value} of {tag} is not finite")
    pick = min if bound == "min" else max
    return pick(values.items(), key=lambda item: item[1])


def meets(value, bound, limit):
    """True when value lies on the passing side of limit, or on it."""
    _bound(bound)
    if not math.isfinite(value):
        raise RfError(f"value {value} is not finite")
    return value >= limit if bound == "min" else value <= limit


def limit(path, name, bound):
    """The min or max of the [[spec]] row name in a limits TOML file."""
    _bound(bound)
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RfError(f"unreadable limits file {path}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise RfError(f"{path} holds {len(rows)} [[spec]] rows named {name}")
    value = rows[0].get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise RfError(f"row {name} of {path} has no numeric {bound}")
    return float(value)
