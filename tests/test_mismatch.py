# ---------------------------------------------------------------------------
# test_mismatch.py  Pelgrom hand figure and sample reading
# ---------------------------------------------------------------------------

import math

import pytest

from mbark import ngspice
from mbark.checks import mismatch


def test_pelgrom_reads_the_kit_form(cases):
    found = mismatch.pelgrom(cases / "mismatch" / "params.lib", "nmos")
    assert found == {"delvto_mm": 0.0039, "factuo_mm": 0.005, "dw_mm": 4e-9,
                     "dl_mm": 2e-9}


def test_pelgrom_missing_kind(cases):
    with pytest.raises(ValueError, match="pmos"):
        mismatch.pelgrom(cases / "mismatch" / "params.lib", "pmos")


def test_finger_sigma_by_hand():
    # 1 um by 0.25 um: root area 0.5; 10/V times 4 mV / 0.5 = 8 %, mobility
    # 1 %, width 0.4 %, length 1 times 0.8 %: root of 64 + 1 + 0.16 + 0.64
    parameters = {"delvto_mm": 0.004, "factuo_mm": 0.005, "dw_mm": 4e-9,
                  "dl_mm": 2e-9}
    sigma = mismatch.finger_sigma(parameters, 1.0, 0.25, 10.0, 1.0)
    assert sigma == pytest.approx(math.sqrt(65.8) / 100, rel=1e-6)


def test_ratio_sigma_by_hand():
    # 4 and 16 fingers: root of 1/4 + 1/16 is 0.559
    assert mismatch.ratio_sigma(0.1, 4, 16) == pytest.approx(0.0559017, rel=1e-5)
    assert mismatch.ratio_sigma(0.1, 16, 4) == pytest.approx(0.0559017, rel=1e-5)


def write_runs(folder, values):
    for index, value in enumerate(values):
        run = folder / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"No. of Data Rows : 1\nratio = {value}\n")


def test_sample_values(tmp_path):
    write_runs(tmp_path, [4.0, 4.1, 3.9])
    assert sorted(mismatch.sample_values(tmp_path, "ratio", 3)) == [3.9, 4.0, 4.1]


def test_sample_values_missing_run(tmp_path):
    write_runs(tmp_path, [4.0, 4.1])
    with pytest.raises(ValueError, match="2 run logs"):
        mismatch.sample_values(tmp_path, "ratio", 3)


@pytest.mark.parametrize("text", ["ratio = nan\n", "vref = 0.6\n", ""])
def test_sample_values_garbled_run(tmp_path, text):
    write_runs(tmp_path, [4.0, 4.1])
    (tmp_path / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(ValueError):
        mismatch.sample_values(tmp_path, "ratio", 2)


def test_main_fails_without_runs(tmp_path):
    assert mismatch.main(["--runs", str(tmp_path), "--width", "2", "--length", "0.13",
                          "--reference-fingers", "4", "--output-fingers", "16",
                          "--nominal", "4"]) == 1


# ---------------------------------------------------------------------------
# Sensitivities against a second calculation
# ---------------------------------------------------------------------------

def operating_gm_over_id(kind, vgs, width_um, length_um):
    sign = mismatch.POLARITY[kind]
    device = f"@n.xm.nsg13_lv_{kind}"
    deck = (f"* one finger, the model's own gm and ids\n"
            f".lib cornerMOSlv.lib mos_tt\n"
            f"VG g 0 {sign * vgs}\nVD d 0 {sign * vgs}\n"
            f"XM d g 0 0 sg13_lv_{kind} w={width_um}u l={length_um}u ng=1\n"
            f".control\nop\nlet ratio = abs({device}[gm] / {device}[ids])\n"
            f"print ratio\n.endc\n.end\n")
    figures, _ = ngspice.run(deck, ["ratio"])
    return figures["ratio"]


def central_length_gain(kind, vgs, width_um, length_um, share=0.01):
    longer = mismatch.drain_current(kind, vgs, width_um, length_um * (1 + share))
    shorter = mismatch.drain_current(kind, vgs, width_um, length_um * (1 - share))
    return math.log(longer / shorter) / math.log((1 + share) / (1 - share))


@pytest.mark.parametrize("kind, vgs", [("nmos", 0.6), ("pmos", 0.7)])
def test_sensitivities_against_a_second_calculation(kind, vgs):
    gm_id, length_gain = mismatch.sensitivities(kind, vgs, 2.0, 0.13)
    assert gm_id == pytest.approx(operating_gm_over_id(kind, vgs, 2.0, 0.13), rel=0.02)
    assert length_gain == pytest.approx(central_length_gain(kind, vgs, 2.0, 0.13),
                                        rel=0.1)


def test_drain_current_of_an_unknown_kind():
    with pytest.raises(KeyError):
        mismatch.drain_current("jfet", 0.6, 2.0, 0.13)
