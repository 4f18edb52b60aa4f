# ---------------------------------------------------------------------------
# test_records.py  coherent-record and netlist checks at their limits
# ---------------------------------------------------------------------------

import pytest

from mbark.measure import coherent, stress


# ---------------------------------------------------------------------------
# Whole numbers of periods
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1.0, 1000.0])
def test_whole_number_slip_limit(count):
    # the allowed slip is RATIO of the value, but never less than RATIO itself
    slip = coherent.RATIO * count
    assert coherent.whole(count + 0.5 * slip, "periods") == round(count)
    with pytest.raises(coherent.RecordError, match="not a whole number"):
        coherent.whole(count + 1.5 * slip, "periods")
    with pytest.raises(coherent.RecordError, match="not a whole number"):
        coherent.whole(count - 1.5 * slip, "periods")


def test_whole_number_below_one_refused():
    with pytest.raises(coherent.RecordError, match="not a whole number"):
        coherent.whole(0.4, "periods")


# ---------------------------------------------------------------------------
# Record length
# ---------------------------------------------------------------------------

def test_three_time_points_are_enough():
    step = 1e-9
    time = [0.0, step, 2 * step]
    (wave,) = coherent.on_grid(time, [[1.0, 2.0, 4.0]], 0.0, step, 3)
    assert wave == pytest.approx([1.0, 2.0, 4.0])


def test_two_time_points_refused():
    step = 1e-9
    with pytest.raises(coherent.RecordError, match="fewer than three"):
        coherent.on_grid([0.0, step], [[1.0, 2.0]], 0.0, step, 2)


# ---------------------------------------------------------------------------
# Subcircuit lines
# ---------------------------------------------------------------------------

def test_subcircuit_without_ports_is_read():
    found = stress.subcircuits(".subckt bare\nr1 a b 1k\n.ends\n")
    assert found == {"bare": ([], ["r1 a b 1k"])}


def test_subcircuit_line_without_a_name_refused():
    with pytest.raises(coherent.RecordError, match="names no cell"):
        stress.subcircuits(".subckt\nr1 a b 1k\n.ends\n")
