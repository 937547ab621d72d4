import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crosscheck"


def test_hand_gm_of_a_plain_pair_is_its_gm():
    assert crosscheck.hand_gm(10e-6, 1e-9, 1.0) == pytest.approx(10e-6, rel=1e-6)


def test_hand_gm_tends_to_two_over_rs():
    assert crosscheck.hand_gm(1.0, 200e3, 1.0) == pytest.approx(2 / 200e3, rel=1e-4)


def test_hand_gm_body_effect_lowers_gm():
    assert crosscheck.hand_gm(100e-6, 100e3, 1.0, 20e-6) < crosscheck.hand_gm(100e-6, 100e3, 1.0)


@pytest.mark.parametrize("arguments", [(0, 100e3, 1.0), (100e-6, 0, 1.0), (100e-6, 100e3, 0.0),
                                       (100e-6, 100e3, 1.01), (100e-6, 100e3, 1.0, -1e-9)])
def test_hand_gm_refuses_impossible_values(arguments):
    with pytest.raises(crosscheck.CheckError):
        crosscheck.hand_gm(*arguments)


def test_pelgrom_one_group():
    # 6 mV um over 20 um2 is 1.342 mV for one device; gm equal to the OTA's refers it one to one
    assert crosscheck.pelgrom_sigma([(1e-6, 6e-3, 10, 2, 1)], 1e-6) == pytest.approx(6e-3 / math.sqrt(20), rel=1e-9)


def test_pelgrom_groups_add_in_power_in_either_order():
    groups = [(1e-6, 6e-3, 10, 2, 4), (0.5e-6, 10.89e-3, 1, 16, 2)]
    forward = crosscheck.pelgrom_sigma(groups, 1e-6)
    backward = crosscheck.pelgrom_sigma(list(reversed(groups)), 1e-6)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(math.hypot(6e-3 / math.sqrt(80), 0.5 * 10.89e-3 / math.sqrt(32)))


@pytest.mark.parametrize("group", [(1e-6, 6e-3, 0, 2, 1), (1e-6, 6e-3, 10, -2, 1), (1e-6, 6e-3, 10, 2, 0), (1e-6, 0, 10, 2, 1)])
def test_pelgrom_refuses_impossible_sizes(group):
    with pytest.raises(crosscheck.CheckError):
        crosscheck.pelgrom_sigma([group], 1e-6)


def test_pelgrom_refuses_zero_gm():
    with pytest.raises(crosscheck.CheckError):
        crosscheck.pelgrom_sigma([(1e-6, 6e-3, 10, 2, 1)], 0)


@pytest.mark.parametrize("band, ratio, agrees", [
    (crosscheck.GM_BAND, 0.899, False), (crosscheck.GM_BAND, 0.901, True),
    (crosscheck.GM_BAND, 1.099, True), (crosscheck.GM_BAND, 1.101, False),
    (crosscheck.SIGMA_BAND, 0.669, False), (crosscheck.SIGMA_BAND, 0.671, True),
    (crosscheck.SIGMA_BAND, 1.499, True), (crosscheck.SIGMA_BAND, 1.501, False),
    (crosscheck.SIGMA_BAND, 2.0, False), (crosscheck.SIGMA_BAND, 0.5, False),
])
def test_judge_band_edges(band, ratio, agrees):
    assert crosscheck.judge("case", ratio, 1.0, band) is agrees


def test_figures_reads_ngspice_lines():
    values = crosscheck.figures((CASES / "ngspice_output.txt").read_text())
    assert values["gm_us"] == pytest.approx(12.161)
    assert values["@m.xdut.xm1a.msky130_fd_pr__nfet_05v0_nvt[gm]"] == pytest.approx(1.5e-05)


def test_need_fails_on_a_missing_figure():
    values = crosscheck.figures((CASES / "ngspice_output.txt").read_text())
    with pytest.raises(crosscheck.CheckError):
        crosscheck.need(values, "rs_ohm")


def test_garbled_figure_is_not_read():
    values = crosscheck.figures((CASES / "garbled_output.txt").read_text())
    with pytest.raises(crosscheck.CheckError):
        crosscheck.need(values, "gm_us")


def test_parse_sizes_missing_file():
    with pytest.raises(crosscheck.CheckError):
        crosscheck.parse_sizes(CASES / "no_such_sizes.tcl")


@pytest.mark.parametrize("name", ["sizes_garbled.tcl", "sizes_no_mirror.tcl"])
def test_parse_sizes_refuses_bad_tables(name):
    with pytest.raises(crosscheck.CheckError):
        crosscheck.parse_sizes(CASES / name)


def test_kit_coefficients_are_found():
    from os import environ
    models = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    coefficients = crosscheck.mismatch_coefficients(models)
    for device in ("nfet_05v0_nvt", "nfet_01v8_lvt", "pfet_01v8_lvt"):
        assert 1e-3 < coefficients[device] < 20e-3


def test_missing_model_folder_fails():
    with pytest.raises(crosscheck.CheckError):
        crosscheck.mismatch_coefficients(CASES / "nokit")


@pytest.mark.built
def test_gm_of_ota_g_agrees_with_hand_calculation():
    assert crosscheck.main(["gm"]) == 0


@pytest.mark.built
def test_offset_sigma_of_ota_a_agrees_with_pelgrom():
    assert crosscheck.main(["sigma", "--samples", "30", "--jobs", "2"]) == 0
