import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crosscheck"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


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


@pytest.mark.parametrize("text", ["1", "-1.5e-3", ".5", "1.", "+2E+3", "0.000000e+00"])
def test_figures_reads_number_forms(text):
    assert crosscheck.figures(f"gm_us = {text}")["gm_us"] == pytest.approx(float(text))


@pytest.mark.parametrize("text", ["1.2.3", "1e", "--1", "1,5", "0x10", "1.2 3", "", "1.5e-3junk"])
def test_garbled_figure_names_itself(text):
    values = crosscheck.figures(f"gm_us = {text}")
    with pytest.raises(crosscheck.CheckError, match="garbled figure gm_us"):
        crosscheck.need(values, "gm_us")


def test_garbled_figure_wins_over_a_good_one():
    values = crosscheck.figures("gm_us = 12.1\ngm_us = 1.2.3\n")
    with pytest.raises(crosscheck.CheckError, match="garbled"):
        crosscheck.need(values, "gm_us")


def test_garbled_line_of_another_name_is_harmless():
    values = crosscheck.figures("offset_mv = 1.2.3\ngm_us = 12.1\n")
    assert crosscheck.need(values, "gm_us") == pytest.approx(12.1)


def test_not_a_number_fails():
    with pytest.raises(crosscheck.CheckError, match="not a number"):
        crosscheck.need(crosscheck.figures("gm_us = nan"), "gm_us")


def test_figure_given_as_not_measured():
    values = crosscheck.figures((CASES / "not_measured.txt").read_text())
    assert values.unmeasured == {"e_pos_mv": "half slope beyond the input ramp"}
    assert crosscheck.need(values, "e_neg_mv") == pytest.approx(-231)
    with pytest.raises(crosscheck.CheckError, match="e_pos_mv was not measured: half slope beyond the input ramp"):
        crosscheck.need(values, "e_pos_mv")


def test_error_line_gives_a_figure_not_measured():
    values = crosscheck.figures((CASES / "error_not_measured.txt").read_text())
    assert "gm_us" not in values
    with pytest.raises(crosscheck.CheckError, match="gm_us was not measured: no output current at the ramp centre"):
        crosscheck.need(values, "gm_us")


def fake_ngspice(monkeypatch, output, code=0):
    def run(command, **options):
        assert command[0] == "ngspice"
        return subprocess.CompletedProcess(command, code, stdout=output, stderr="")
    monkeypatch.setattr(crosscheck.subprocess, "run", run)


def test_ngspice_failure_names_a_figure_not_measured(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, (CASES / "error_not_measured.txt").read_text(), code=1)
    with pytest.raises(crosscheck.CheckError, match="gm_us not measured"):
        crosscheck.ngspice("title\n.end\n", tmp_path)


@pytest.fixture
def gm_check(monkeypatch, tmp_path):
    """main run on a copy of the sizes of arkos_ota_g, with ngspice's output given by the test."""
    cell = tmp_path / "cells" / "arkos_ota_g"
    cell.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "arkos_ota_g" / "sizes.tcl", cell)
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(crosscheck, "ROOT", tmp_path)
    monkeypatch.setattr(crosscheck, "simdeck", lambda bench, corner="tt": deck)

    def check(name, code=0):
        fake_ngspice(monkeypatch, (CASES / name).read_text(), code)
        return crosscheck.main(["gm"])
    return check


@pytest.mark.parametrize("name, code, message", [
    ("garbled_figure.txt", 0, "garbled figure gm_us: 'gm_us = 1.2.3'"),
    ("no_gm.txt", 0, "figure gm_us missing"),
    ("error_not_measured.txt", 1, "gm_us not measured"),
])
def test_main_cannot_run_on_a_bad_figure(gm_check, capsys, name, code, message):
    assert gm_check(name, code) == 2
    out = capsys.readouterr()
    assert message in out.out
    assert "Traceback" not in out.out + out.err


def test_main_cannot_run_on_a_value_error(monkeypatch, capsys):
    def garbled(path):
        raise ValueError("could not convert string to float: '1.2.3'")
    monkeypatch.setattr(crosscheck, "parse_sizes", garbled)
    assert crosscheck.main(["gm"]) == 2
    assert "could not convert" in capsys.readouterr().out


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


def test_seed_is_given_with_the_netlist():
    text = crosscheck.seeded("title\nxdut a b c\n.control\nop\n.endc\n.end\n", 7)
    assert text == "title\nxdut a b c\n.option seed=7\n.control\nop\n.endc\n.end\n"


def test_seed_needs_a_control_block():
    with pytest.raises(crosscheck.CheckError):
        crosscheck.seeded("title\nxdut a b c\n.end\n", 7)


def test_mismatch_deck_takes_the_mismatch_section():
    text = crosscheck.mismatch_deck(f"title\n.lib {LIBRARY} tt\n.end\n")
    assert f".lib {LIBRARY} tt_mm\n" in text


def test_mismatch_deck_needs_the_tt_section():
    with pytest.raises(crosscheck.CheckError):
        crosscheck.mismatch_deck(f"title\n.lib {LIBRARY} ss\n.end\n")


@pytest.mark.built
def test_mismatch_samples_repeat_with_their_seed():
    text = crosscheck.mismatch_deck(crosscheck.simdeck("ota_a", "tt").read_text())
    work = ROOT / "build" / "crosscheck_seeds"
    offsets = [crosscheck.need(crosscheck.ngspice(crosscheck.seeded(text, seed), work / f"run_{index}"), "offset_mv")
               for index, seed in enumerate((1, 1, 2))]
    assert offsets[0] == offsets[1]
    assert offsets[0] != offsets[2]


@pytest.mark.built
def test_gm_of_ota_g_agrees_with_hand_calculation():
    assert crosscheck.main(["gm"]) == 0


@pytest.mark.built
def test_offset_sigma_of_ota_a_agrees_with_pelgrom():
    assert crosscheck.main(["sigma", "--samples", "30", "--jobs", "2"]) == 0
