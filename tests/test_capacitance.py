import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import capacitance  # noqa: E402
import ota_figures  # noqa: E402

SECTION = """* a section of the combined library
.param sw_fox_cap = {1.0+corner_factor*0.0}
.param sw_cap_mim_ca = {2e-15+corner_factor*CA} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*DW} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def fake_kit(root, sections=None):
    folder = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    sections = sections or {"nom": ("0.0", "0.0"), "high": ("2.3e-16", "9.5e-08"), "low": ("-2.2e-16", "-9.5e-08")}
    for suffix, (ca, dw) in sections.items():
        (folder / f"parameters_cap_{suffix}.spice").write_text(SECTION.replace("CA", ca).replace("DW", dw))
    return folder


# kit parameters

def test_kit_sections_by_hand():
    mim = capacitance.kit_mim()
    assert mim["typical"].area_ff == pytest.approx(2.0)
    assert mim["typical"].offset_um == pytest.approx(0.15)
    assert mim["high"].area_ff == pytest.approx(2.23)
    assert mim["high"].offset_um == pytest.approx(0.245)
    assert mim["low"].area_ff == pytest.approx(1.78)
    assert mim["low"].offset_um == pytest.approx(0.055)


def test_unit_capacitance_by_hand():
    # 2 fF/um2 times (6 + 0.15) um squared
    assert capacitance.Mim(2.0, 0.15).unit_ff(6.0) == pytest.approx(75.645)


def test_fake_kit_reads(tmp_path):
    fake_kit(tmp_path)
    assert capacitance.kit_mim(tmp_path)["high"].area_ff == pytest.approx(2.23)


def test_missing_section_fails(tmp_path):
    fake_kit(tmp_path, {"nom": ("0.0", "0.0"), "high": ("2.3e-16", "9.5e-08")})
    with pytest.raises(capacitance.CapacitanceError, match="parameters_cap_low.spice not found"):
        capacitance.kit_mim(tmp_path)


def test_garbled_parameter_fails(tmp_path):
    folder = fake_kit(tmp_path)
    path = folder / "parameters_cap_high.spice"
    path.write_text(path.read_text().replace("{2e-15+corner_factor*2.3e-16}", "{2e-15*1.1}"))
    with pytest.raises(capacitance.CapacitanceError, match="no sw_cap_mim_ca"):
        capacitance.kit_mim(tmp_path)


def test_parameter_given_twice_fails(tmp_path):
    folder = fake_kit(tmp_path)
    path = folder / "parameters_cap_nom.spice"
    path.write_text(path.read_text() + ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n")
    with pytest.raises(capacitance.CapacitanceError, match="defined twice"):
        capacitance.kit_mim(tmp_path)


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(capacitance.CapacitanceError, match="PDK_ROOT"):
        capacitance.kit_mim()


# cap corners of the specification

def test_cap_corners_of_the_specification():
    assert capacitance.cap_corners() == {"tt": "typical", "ss_cold": "high", "ff_hot": "low",
                                         "fs_cold": "typical", "sf_hot": "typical"}


def test_unknown_cap_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ncap = "medium"\n')
    with pytest.raises(capacitance.CapacitanceError, match="unknown cap"):
        capacitance.cap_corners(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(capacitance.CapacitanceError, match="corner"):
        capacitance.cap_corners(path)
    with pytest.raises(capacitance.CapacitanceError, match="not found"):
        capacitance.cap_corners(tmp_path / "none.toml")


# lag and node parts

def test_lag_by_hand():
    # 3 uA/V lagging 100 mrad at 100 kHz: 3e-6 sin(0.1) / (2 pi 1e5)
    assert capacitance.lag_ff(3.0, -100.0) == pytest.approx(476.6, abs=0.1)
    assert capacitance.lag_ff(-3.0, -100.0) == pytest.approx(-476.6, abs=0.1)


@pytest.mark.parametrize("phase", [1.0, math.nan])
def test_lag_of_a_lead_or_garbled_phase_fails(phase):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.lag_ff(3.0, phase)


@pytest.fixture(scope="module")
def measured():
    figures = ota_figures.load(ROOT / "model" / "ota_figures.csv")
    flat = {(cell, corner): row for cell, corners in figures.items() for corner, row in corners.items()}
    return flat, ota_figures.load_nres(ROOT / "model" / "nres_figures.csv")


def test_v1_at_ss_cold_by_hand(measured):
    figures, nres = measured
    gm = {"gA": figures[("arkos_ota_a", "ss_cold")]["gm_us"], "gB": figures[("arkos_ota_b", "ss_cold")]["gm_us"],
          "gR": 4.0, "gl": 0.3}
    r = figures[("arkos_ota_r", "ss_cold")]
    lag_r = 4.0e-6 * math.sin(-r["phase_mrad"] * 1e-3) / (2 * math.pi * 1e5) * 1e15
    hand = (nres["ss_cold"]["c_v1_ff"] + 2 * r["cin_ff"] + r["cout_ff"] - lag_r + r["cin_ff"] + r["cout_ff"]
            + 0.71 + capacitance.ROUTE_FF + 200.0)
    parts = capacitance.node_parts(figures, nres, "ss_cold", gm)
    # OTA A and B at their measured gm add no lag change
    assert parts["v1"]["nres, lag change to the centre's gm"] == pytest.approx(0.0)
    assert capacitance.node_totals(parts)["v1"] == pytest.approx(hand)


def test_route_estimate_by_hand():
    # 300 um of met2 at 0.5 * 17.5 + 2 * 37.76 aF/um, 300 um of met4 at 84.03 + 2 * 70.52 aF/um
    assert capacitance.ROUTE_FF == pytest.approx(300 * (84.27 + 225.07) * 1e-3)


def test_nres_corner_missing_fails(measured):
    figures, nres = measured
    gm = {"gA": 3.0, "gB": 2.5, "gR": 4.0, "gl": 0.3}
    short = {corner: row for corner, row in nres.items() if corner != "ff_hot"}
    with pytest.raises(capacitance.CapacitanceError, match="ff_hot"):
        capacitance.node_parts(figures, short, "ff_hot", gm)


def test_ota_figure_missing_fails(measured):
    figures, nres = measured
    gm = {"gA": 3.0, "gB": 2.5, "gR": 4.0, "gl": 0.3}
    changed = dict(figures)
    changed[("arkos_ota_r", "tt")] = {key: value for key, value in figures[("arkos_ota_r", "tt")].items()
                                      if key != "cin_ff"}
    with pytest.raises(capacitance.CapacitanceError, match="cin_ff"):
        capacitance.node_parts(changed, nres, "tt", gm)


# drawing and ratios

def test_draw_rounds_to_whole_units():
    mim = capacitance.Mim(2.0, 0.0)
    array = capacitance.draw({"v1": 1000.0, "v2": 10000.0, "v3": 5000.0}, {"v1": 330.0, "v2": 60.0, "v3": 10.0},
                             mim, {"v1": 5.0, "v2": 5.0, "v3": 5.0})
    # 50 fF a unit: 670 / 50 = 13.4, 9940 / 50 = 198.8, 4990 / 50 = 99.8
    assert array.counts == {"v1": 13, "v2": 199, "v3": 100}


def test_parasitics_larger_than_the_capacitor_fail():
    with pytest.raises(capacitance.CapacitanceError, match="v1"):
        capacitance.draw({"v1": 1000.0, "v2": 10000.0, "v3": 5000.0}, {"v1": 1000.0, "v2": 0.0, "v3": 0.0},
                         capacitance.Mim(2.0, 0.15), {"v1": 6.0, "v2": 6.0, "v3": 6.0})


def test_ratios_and_steps_by_hand():
    array = capacitance.Array({"v1": 5.0, "v2": 5.0, "v3": 5.0}, {"v1": 18, "v2": 199, "v3": 100})
    mim = capacitance.Mim(4.0, 0.0)
    totals = capacitance.totals_at(array, mim, {"v1": 100.0, "v2": 50.0, "v3": 0.0})
    assert totals == {"v1": 1900.0, "v2": 19950.0, "v3": 10000.0}
    assert capacitance.ratios(totals)["alpha"] == pytest.approx(10.5)
    steps = capacitance.steps(array, mim, totals)
    assert steps["alpha, one unit of C1"] == pytest.approx(1900 / 2000 - 1)
    assert steps["alpha, one unit of C2"] == pytest.approx(100 / 19950)
    assert steps["c2 over c3, one unit of C3"] == pytest.approx(10000 / 10100 - 1)


def test_a_high_cap_corner_lowers_alpha_where_c1_carries_more_parasitics():
    array = capacitance.Array({"v1": 6.0, "v2": 6.0, "v3": 6.0}, {"v1": 29, "v2": 797, "v3": 318})
    parasitic = {"v1": 1700.0, "v2": 660.0, "v3": 550.0}
    typical = capacitance.ratios(capacitance.totals_at(array, capacitance.Mim(2.0, 0.15), parasitic))["alpha"]
    high = capacitance.ratios(capacitance.totals_at(array, capacitance.Mim(2.23, 0.245), parasitic))["alpha"]
    # C1 is 44 % parasitics and C2 1 %, so more MIM capacitance raises C2 more than C1
    assert high > typical * 1.04


def test_array_area_by_hand():
    # 100 units of 6 um at a pitch of 6.84 um, then one ring of units around the square
    assert capacitance.array_area_um2([(6.0, 100)]) == pytest.approx((68.4 + 2 * 6.84) ** 2)
