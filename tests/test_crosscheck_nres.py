import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crosscheck"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
# Pelgrom estimates of OTA A's offset sigma given to the check, whole and of the pair alone, V
ESTIMATE = 1.8e-3
PAIR = 0.95e-3
SAMPLES = 4
BANDS = {"slope_inner": crosscheck.SLOPE_BAND, "slope_outer": crosscheck.SLOPE_BAND,
         "e_pos_mv": crosscheck.BREAKPOINT_BAND}


def test_settled_tanh():
    # sech^2(x) = (1 + sech^2(2.5 x)) / 2
    x, tail = crosscheck.settled_tanh()
    assert x == pytest.approx(0.8409, abs=1e-4)
    assert tail == pytest.approx(0.0580, abs=1e-4)
    assert 1 / math.cosh(x) ** 2 == pytest.approx((1 + tail) / 2, abs=1e-12)


def test_hand_nres():
    # gA 2.89 and gB 2.46 uA/V at a gain of 348, E of OTA A 63 mV:
    # inner -5.35 + 5.35 / 348, outer -(2.46 + 0.0580 x 2.89) + 5.35 / 348, E 63 x 0.8409 / 0.8814
    inner, outer, breakpoint = crosscheck.hand_nres(2.89, 348, 63.0, 2.46, 348)
    assert inner == pytest.approx(-5.3346, abs=1e-4)
    assert outer == pytest.approx(-2.6121, abs=1e-4)
    assert breakpoint == pytest.approx(60.11, abs=0.01)


def test_hand_nres_output_conductances_make_the_slopes_less_negative():
    ideal = crosscheck.hand_nres(2.89, 1e12, 63.0, 2.46, 1e12)
    loaded = crosscheck.hand_nres(2.89, 100, 63.0, 2.46, 50)
    assert loaded[0] - ideal[0] == pytest.approx(2.89 / 100 + 2.46 / 50, rel=1e-6)
    assert loaded[1] - ideal[1] == pytest.approx(2.89 / 100 + 2.46 / 50, rel=1e-6)


@pytest.mark.parametrize("arguments", [(0, 348, 63, 2.46, 348), (2.89, 348, 63, -2.46, 348), (2.89, 1, 63, 2.46, 348),
                                       (2.89, 348, 63, 2.46, 0.5), (2.89, 348, 0, 2.46, 348)])
def test_hand_nres_refuses_impossible_values(arguments):
    with pytest.raises(crosscheck.CheckError):
        crosscheck.hand_nres(*arguments)


@pytest.mark.parametrize("band", [crosscheck.SLOPE_BAND, crosscheck.BREAKPOINT_BAND])
@pytest.mark.parametrize("ratio, agrees", [(0.849, False), (0.851, True), (1.149, True), (1.151, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_nres_band_edges(band, ratio, agrees):
    assert crosscheck.judge("case", ratio, 1.0, band) is agrees


def test_nres_figures_are_read():
    values = crosscheck.figures((CASES / "nres_output.txt").read_text())
    assert values["slope_inner"] == pytest.approx(-9.61726)
    assert values["slope_outer"] == pytest.approx(-6.27241)
    assert values["e_neg_mv"] == pytest.approx(-60.6456)
    assert values["asym_mv"] == pytest.approx(1.17378)
    assert "vgnd" not in values


def hand():
    ota_a = crosscheck.figures((CASES / "ota_a_output.txt").read_text())
    ota_b = crosscheck.figures((CASES / "ota_b_output.txt").read_text())
    inner, outer, breakpoint = crosscheck.hand_nres(ota_a["gm_us"], ota_a["gain"], ota_a["e_pos_mv"],
                                                    ota_b["gm_us"], ota_b["gain"])
    return {"slope_inner": inner, "slope_outer": outer, "e_pos_mv": breakpoint}


def nres_text(ratios=None, drop=()):
    values = {name: value * (ratios or {}).get(name, 1.0) for name, value in hand().items()}
    values.update(e_neg_mv=-values["e_pos_mv"], asym_mv=0.5, c_v1_ff=700.0)
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items() if name not in drop)


def samples_text(ratio):
    # +a, -a, +a, -a has a sigma of a 2 / sqrt(3)
    amplitude = ratio * 2 * PAIR * 1e3 * math.sqrt(3) / 2
    return {f"sample_{seed}": f"asym_mv = {amplitude * (-1) ** seed:.9e}\n" for seed in range(1, SAMPLES + 1)}


@pytest.fixture
def nres_check(monkeypatch, tmp_path):
    """main nres on the OTA figures of the case files, with the nres figures and samples given by the test."""
    deck = tmp_path / "deck.spice"
    deck.write_text(f"title\n.lib {LIBRARY} tt\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(crosscheck, "ROOT", tmp_path)
    monkeypatch.setattr(crosscheck, "simdeck", lambda bench, corner="tt": deck)
    monkeypatch.setattr(crosscheck, "ota_a_pelgrom", lambda work: (ESTIMATE, PAIR, deck))

    def check(nres, sigma_ratio=1.0, ota_b=None, samples=None):
        outputs = {"nres_ota_a": (CASES / "ota_a_output.txt").read_text(),
                   "nres_ota_b": ota_b if ota_b is not None else (CASES / "ota_b_output.txt").read_text(),
                   "nres_bench": nres, **samples_text(sigma_ratio), **(samples or {})}

        def run(command, **options):
            assert command[0] == "ngspice"
            output = outputs[Path(options["cwd"]).name]
            return subprocess.CompletedProcess(command, 1 if "error:" in output else 0, stdout=output, stderr="")
        monkeypatch.setattr(crosscheck.subprocess, "run", run)
        return crosscheck.main(["nres", "--samples", str(SAMPLES), "--jobs", "1"])
    return check


def test_nres_agrees_at_hand_values(nres_check, capsys):
    assert nres_check(nres_text()) == 0
    out = capsys.readouterr().out
    assert out.count(" agrees") == 4
    assert "asymmetry sigma of arkos_nres against twice the pair's offset: measured 0.0019, hand 0.0019" in out
    assert "offset sigma of OTA A (Pelgrom) 1.800 mV, of its pair alone 0.950 mV" in out


@pytest.mark.parametrize("figure", sorted(BANDS))
@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("inside", [True, False])
def test_nres_figure_at_band_edge(nres_check, capsys, figure, edge, inside):
    limit = BANDS[figure][edge]
    step = 0.001 if inside == (edge == 0) else -0.001
    assert nres_check(nres_text({figure: limit + step})) == (0 if inside else 1)
    assert ("DISAGREES" in capsys.readouterr().out) is not inside


@pytest.mark.parametrize("figure", sorted(BANDS))
def test_nres_sign_swap_fails(nres_check, figure):
    assert nres_check(nres_text({figure: -1.0})) == 1


@pytest.mark.parametrize("ratio, code", [(0.669, 1), (0.671, 0), (1.499, 0), (1.501, 1), (1.0 / 2, 1), (2.0, 1)])
def test_nres_asymmetry_sigma_band(nres_check, ratio, code):
    assert nres_check(nres_text(), sigma_ratio=ratio) == code


def test_nres_asymmetry_is_held_to_the_pair_and_not_the_whole_offset(nres_check):
    # twice the whole estimate is 3.6 mV, which the pair's 1.9 mV would miss by a ratio of 0.53
    assert nres_check(nres_text(), sigma_ratio=1.0) == 0
    assert nres_check(nres_text(), sigma_ratio=ESTIMATE / PAIR) == 1


@pytest.mark.parametrize("figure", sorted(BANDS))
def test_nres_missing_figure_cannot_run(nres_check, capsys, figure):
    assert nres_check(nres_text(drop=(figure,))) == 2
    assert f"figure {figure} missing" in capsys.readouterr().out


def test_nres_missing_sample_figure_cannot_run(nres_check, capsys):
    assert nres_check(nres_text(), samples={"sample_3": "c_v1_ff = 700\n"}) == 2
    assert "figure asym_mv missing" in capsys.readouterr().out


def test_nres_error_line_cannot_run(nres_check, capsys):
    assert nres_check((CASES / "nres_error.txt").read_text()) == 2
    assert "slope_outer not measured (2.5 E lies beyond the ramp)" in capsys.readouterr().out


def test_nres_missing_ota_gain_cannot_run(nres_check, capsys):
    text = (CASES / "ota_b_output.txt").read_text().replace("gain = 2.403080e+02\n", "")
    assert nres_check(nres_text(), ota_b=text) == 2
    assert "figure gain missing" in capsys.readouterr().out


@pytest.mark.built
def test_nres_agrees_with_hand_calculation():
    assert crosscheck.main(["nres", "--samples", "30", "--jobs", "2"]) == 0
