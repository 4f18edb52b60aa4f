# ---------------------------------------------------------------------------
# test_ngspice.py  the batch runner's refusals
# ---------------------------------------------------------------------------

import pytest

from mbark import ngspice


def deck(*control):
    return "\n".join(["* runner check", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      "let current_ma = -i(v1) * 1e3", "print current_ma", *control,
                      ".endc", ".end", ""])


def test_clean_run_gives_its_figures():
    figures, _ = ngspice.run(deck())
    assert figures["current_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("line", [
    'echo "Error: planted by the test"',
    'echo "  ERROR in a planted line"',
    'echo "doAnalyses: Timestep too small"',
])
def test_error_line_fails_the_run(line):
    with pytest.raises(ngspice.SpiceError, match="planted|Timestep"):
        ngspice.run(deck(line))


def test_figure_named_error_is_not_an_error():
    figures, _ = ngspice.run(deck("let error = 2", "print error"))
    assert figures["error"] == 2.0


def test_missing_figure_fails_the_run():
    with pytest.raises(ngspice.SpiceError, match="absent"):
        ngspice.run(deck(), ["absent"])
