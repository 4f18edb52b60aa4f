# ---------------------------------------------------------------------------
# test_pad_check.py  extracted pad capacitance against its estimate
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from mbark.checks import pad, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "pad_80.spice"


def test_fixture_capacitance():
    # Cw0 alone; the resistors to 0 are no part of it
    subcircuit = spice.read(FIXTURE.read_text(), "pad_80")
    assert pad.pad_capacitance(subcircuit) == pytest.approx(3.06672e-14)


def test_fixture_against_magic_coefficients():
    # TopMetal2 to substrate, typical style: 3.233 aF/um2 and 31.175 aF/um
    # on 80 um by 80 um
    hand_ff = (6400 * 3.233 + 320 * 31.175) * 1e-3
    subcircuit = spice.read(FIXTURE.read_text(), "pad_80")
    assert pad.pad_capacitance(subcircuit) * 1e15 == pytest.approx(hand_ff, rel=0.01)


# ---------------------------------------------------------------------------
# The command, as the bench runs it
# ---------------------------------------------------------------------------

def run(netlist, cell="pad_80", estimate="30.7"):
    return subprocess.run([sys.executable, "-m", "mbark.checks.pad", "--cell", cell,
                           "--estimate-ff", estimate, "--netlist", str(netlist)],
                          cwd=ROOT, text=True, capture_output=True)


def test_command_prints_figures():
    result = run(FIXTURE)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "c_ff = 30.6672\nestimate_ff = 30.7\nc_ratio = 0.998932\n"


def test_command_ratio_of_unequal_values(cases):
    # 10 fF + 15 fF from PAD over 20 fF; the 7 fF between other nets is left out
    result = run(cases / "pad" / "two_nets.spice", cell="two", estimate="20")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "c_ff = 25\nestimate_ff = 20\nc_ratio = 1.25\n"


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 PAD untied_substrate 3.06672e-14\n", "", "no capacitor on PAD"),
    (".subckt pad_80 PAD", ".subckt pad_80 P", "no PAD port"),
    ("Cw0 PAD untied_substrate 3.06672e-14", "Cw0 PAD 3.06672e-14", "not understood"),
], ids=["no PAD capacitor", "no PAD port", "garbled line"])
def test_command_fails_on_a_bad_netlist(tmp_path, garble, old, new, message):
    netlist = tmp_path / "pad_80.spice"
    netlist.write_text(FIXTURE.read_text())
    garble(netlist, old, new)
    result = run(netlist)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("estimate", ["0", "-30.7", "nan", "inf"])
def test_command_fails_on_a_bad_estimate(estimate):
    result = run(FIXTURE, estimate=estimate)
    assert result.returncode == 1
    assert "positive finite number" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_missing_netlist(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
