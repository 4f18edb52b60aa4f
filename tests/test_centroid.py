# ---------------------------------------------------------------------------
# test_centroid.py  pair centroids read back from the drawn GDS
# ---------------------------------------------------------------------------

import gdstk
import pytest

from mbark import build
from mbark.checks import centroid
from mbark.tech import LAYER

PAIRS = [entry for entry in build.load() if entry["generator"] == "centroid_pair"]


@pytest.mark.parametrize("entry", PAIRS, ids=[entry["name"] for entry in PAIRS])
def test_pair_centroids_coincide(entry, tmp_path):
    build.build_cell(entry, tmp_path)
    distance, match = centroid.check(tmp_path / "gds" / f"{entry['name']}.gds",
                                     entry["name"])
    assert match == 1
    assert distance <= centroid.TOLERANCE
    reverse = centroid.check(tmp_path / "gds" / f"{entry['name']}.gds",
                             entry["name"], "GB", "GA")
    assert reverse == (distance, match)


# ---------------------------------------------------------------------------
# Written layouts: four fingers on one diffusion, each gate traced to a label
# ---------------------------------------------------------------------------

def finger_row(shift=0.0, label_b=True):
    """Fingers A B B A at 1 um pitch; the last B finger moved by shift."""
    cell = gdstk.Cell("row")
    cell.add(gdstk.rectangle((0, 0), (4.5, 1), *LAYER["Activ"]))
    owners = {"GA": [0.5, 3.5], "GB": [1.5, 2.5 + shift]}
    top = 1.5
    for net, xs in owners.items():
        for x in xs:
            cell.add(gdstk.rectangle((x, -0.2), (x + 0.13, top + 0.3), *LAYER["GatPoly"]))
            cell.add(gdstk.rectangle((x - 0.015, top), (x + 0.145, top + 0.16),
                                     *LAYER["Cont"]))
        cell.add(gdstk.rectangle((min(xs) - 0.1, top - 0.05), (max(xs) + 0.25, top + 0.21),
                                 *LAYER["Metal1"]))
        if net == "GA" or label_b:
            cell.add(gdstk.Label(net, (min(xs) + 0.06, top + 0.08), layer=LAYER["Metal1.text"][0],
                                 texttype=LAYER["Metal1.text"][1]))
        top += 1.0
    return cell


def write(tmp_path, cell):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "row.gds"
    library.write_gds(path)
    return path


def test_written_row_centred(tmp_path):
    assert centroid.check(write(tmp_path, finger_row()), "row") == (0.0, 1)


def test_offset_at_the_tolerance_passes(tmp_path):
    # one of two B fingers moved 2 nm moves the B centroid by 1 nm
    distance, match = centroid.check(write(tmp_path, finger_row(0.002)), "row")
    assert distance == pytest.approx(0.001, abs=1e-9)
    assert match == 1


def test_offset_just_past_the_tolerance_fails(tmp_path):
    # 5 nm moves the B centroid by 2.5 nm, past the 1 nm tolerance
    distance, match = centroid.check(write(tmp_path, finger_row(0.005)), "row")
    assert distance == pytest.approx(0.0025, abs=1e-9)
    assert match == 0
    assert centroid.main([str(tmp_path / "row.gds"), "row"]) == 0


def test_unlabelled_gate_fails(tmp_path):
    with pytest.raises(centroid.TraceError, match="none"):
        centroid.check(write(tmp_path, finger_row(label_b=False)), "row")


def test_missing_and_garbled_gds(tmp_path):
    assert centroid.main([str(tmp_path / "absent.gds"), "row"]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file at all")
    assert centroid.main([str(garbled), "row"]) == 1
    assert centroid.main([str(write(tmp_path, finger_row())), "other"]) == 1
