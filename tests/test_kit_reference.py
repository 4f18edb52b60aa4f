# ---------------------------------------------------------------------------
# test_kit_reference.py  kit PCell read-back and wiring
# ---------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from mbark import build
from mbark.primitives import kit_reference, mos
from mbark.tech import LAYER


def test_core_equals_the_kit_pcell(tmp_path):
    raw = build.draw_kit_pcell("kit", {"device": "nmos", "w": "32u", "l": "0.13u",
                                       "ng": "16"}, tmp_path)
    _, kit = kit_reference.read_core(raw)
    size = mos.check_size(mos.MosSize("nmos", 2.0, 0.13, 16, 1.0))
    ours = mos.draw_core(gdstk.Cell("ours"), size)
    assert kit.width == pytest.approx(ours.width)
    assert kit.length == pytest.approx(ours.length)
    assert kit.activ_right == pytest.approx(ours.activ_right)
    assert kit.strip_x == pytest.approx(ours.strip_x)
    assert kit.gate_x == pytest.approx(ours.gate_x)


def test_four_kit_pcells_drawn_at_once(tmp_path):
    sizes = [("a", "16u", "8"), ("b", "32u", "16"), ("c", "8u", "4"), ("d", "4u", "2")]

    def draw(size):
        name, width, fingers = size
        return build.draw_kit_pcell(name, {"device": "nmos", "w": width, "l": "0.13u",
                                           "ng": fingers}, tmp_path)

    with ThreadPoolExecutor(max_workers=4) as pool:
        drawn = list(pool.map(draw, sizes))
    for (name, _, fingers), raw in zip(sizes, drawn):
        _, core = kit_reference.read_core(raw)
        assert len(core.gate_x) == int(fingers), name


def test_unknown_pcell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no PCell"):
        build.draw_kit_pcell("kit", {"device": "nokit_fet"}, tmp_path)


def write(tmp_path, *cells, precision=1e-9):
    library = gdstk.Library(precision=precision)
    library.add(*cells)
    path = tmp_path / "raw.gds"
    library.write_gds(path)
    return path


def test_read_core_without_activ(tmp_path):
    cell = gdstk.Cell("raw")
    cell.add(gdstk.rectangle((0, 0), (1, 1), *LAYER["GatPoly"]))
    with pytest.raises(ValueError, match="no Activ"):
        kit_reference.read_core(write(tmp_path, cell))


def test_read_core_with_two_top_cells(tmp_path):
    with pytest.raises(ValueError, match="one top cell"):
        kit_reference.read_core(write(tmp_path, gdstk.Cell("a"), gdstk.Cell("b")))


def test_read_core_missing_file(tmp_path):
    with pytest.raises(OSError):
        kit_reference.read_core(tmp_path / "absent.gds")


@pytest.mark.parametrize("direction", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_read_cmim_origin_limit(tmp_path, direction):
    # a database unit of 1e-13 m places the MIM within picometres of the origin
    def mim(offset):
        cell = gdstk.Cell("raw")
        left, bottom = direction[0] * offset, direction[1] * offset
        cell.add(gdstk.rectangle((left, bottom), (5, 5), *LAYER["MIM"]))
        return write(tmp_path, cell, precision=1e-13)

    _, units = kit_reference.read_cmim(mim(0.5e-6))
    assert (units.width, units.length) == (5.0, 5.0)
    with pytest.raises(ValueError, match="origin"):
        kit_reference.read_cmim(mim(1.5e-6))


def test_read_cmim_without_a_mim(tmp_path):
    cell = gdstk.Cell("raw")
    cell.add(gdstk.rectangle((0, 0), (5, 5), *LAYER["Metal5"]))
    with pytest.raises(ValueError, match="one MIM"):
        kit_reference.read_cmim(write(tmp_path, cell))
