import copy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import circuit as model  # noqa: E402
import ota_figures  # noqa: E402
import region  # noqa: E402
import study  # noqa: E402
from chua import ideal, integrate  # noqa: E402

CENTRE = region.Centre(13.0, 18.0, -1.21, -0.62)


@pytest.fixture(scope="module")
def figures():
    return study.flatten(ota_figures.load(ROOT / "model" / "ota_figures.csv"))


def test_integrator_against_scipy():
    derivative = ideal(13.0, 18.0, -1.21, -0.62, 0.01)
    start = np.array([0.1, 0.0, 0.0])
    times, record = integrate(derivative, start, 0.002, 2500, 50)
    exact = solve_ivp(lambda t, state: derivative(state), (0, times[-1]), start, t_eval=times,
                      rtol=1e-12, atol=1e-14, method="DOP853")

    # the kinks of the diode cost RK4 its order, 7.4e-6 at this step over 5 time units
    assert np.abs(record - exact.y.T).max() < 1e-4


def test_integrator_counts():
    with pytest.raises(ValueError):
        integrate(ideal(13.0, 18.0, -1.21, -0.62), [0.1, 0, 0], 0.01, 10, 3)
    with pytest.raises(ValueError):
        integrate(ideal(13.0, 18.0, -1.21, -0.62), [0.1, 0, 0], 0.01, 0, 1)


# swing limits

def test_hot_limits_take_the_smallest_side(figures):
    limits = study.hot_limits(figures)
    energy = {corner: model.breakpoint_mv(figures, corner) for corner in study.HOT}
    for cell in ("b", "r", "g"):
        sides = []
        for corner in study.HOT:
            row = figures[("arkos_ota_" + cell, corner)]
            for side in (row["range_pos_mv"], row["range_neg_mv"]):
                sides.append((400.0 if side is None else abs(side)) / energy[corner])
        assert limits[cell] == pytest.approx(min(sides))


@pytest.mark.parametrize("order", [("ff_hot", "sf_hot"), ("sf_hot", "ff_hot")])
def test_hot_limits_in_both_orders(figures, order):
    changed = copy.deepcopy(figures)
    changed[("arkos_ota_g", order[0])]["range_pos_mv"] = 100.0
    changed[("arkos_ota_g", order[1])]["range_pos_mv"] = 150.0
    energy = model.breakpoint_mv(changed, order[0])
    assert study.hot_limits(changed)["g"] == pytest.approx(100.0 / energy)


def test_side_beyond_the_ramp_counts_as_the_ramp(figures):
    changed = copy.deepcopy(figures)
    for corner in study.HOT:
        for side in ("range_pos_mv", "range_neg_mv"):
            changed[("arkos_ota_b", corner)][side] = None
    energy = min(model.breakpoint_mv(changed, corner) for corner in study.HOT)
    assert study.hot_limits(changed)["b"] == pytest.approx(400.0 / max(
        model.breakpoint_mv(changed, corner) for corner in study.HOT))
    assert study.hot_limits(changed)["b"] <= 400.0 / energy


@pytest.mark.parametrize("key, cell", [("x", "b"), ("x-y", "r"), ("y", "g")])
def test_feasible_just_past_each_limit(key, cell):
    limits = {"b": 3.0, "r": 2.5, "g": 2.0}
    swing = {"x": 1.0, "x-y": 1.0, "y": 1.0}
    swing[key] = limits[cell]
    assert study.feasible(swing, limits)
    swing[key] = limits[cell] * 1.001
    assert not study.feasible(swing, limits)


def test_gyrator_ratio():
    limits = {"g": 2.0}
    assert study.gyrator_ratio({"z": 1.0}, limits) == 1.0
    assert study.gyrator_ratio({"z": 4.0}, limits) == pytest.approx(study.RATIO_MARGIN * 2.0)


# circuit at the corners

def test_centre_holds_at_tt(figures):
    values = study.circuit_values(CENTRE, 2.0, figures)
    circuit, drawn, energy = study.corner_circuit(CENTRE, 2.0, figures, "tt", values)
    params = study.effective(circuit)
    assert params["alpha"] == pytest.approx(CENTRE.alpha, rel=1e-9)
    assert params["beta"] == pytest.approx(CENTRE.beta, rel=1e-9)

    # output conductances make a and b less negative by the same amount
    shift = params["a"] - CENTRE.a
    assert shift > 0
    assert params["b"] - CENTRE.b == pytest.approx(shift)
    otas = circuit.otas
    assert shift == pytest.approx(otas["A"].go + otas["B"].go + otas["R1"].go)
    assert drawn["v1"] < values["C1"] * 1e12


def test_circuit_values_hand(figures):
    values = study.circuit_values(CENTRE, 2.0, figures)
    gr = figures[("arkos_ota_g", "tt")]["gm_us"] * 1e-6 / 2.0
    assert values["gR"] == pytest.approx(gr)
    assert values["gc"] == pytest.approx(2.0 * gr)
    assert values["gA"] == pytest.approx((CENTRE.b - CENTRE.a) * gr)
    assert values["gB"] == pytest.approx(-CENTRE.b * gr)
    assert values["C2"] / values["C1"] == pytest.approx(CENTRE.alpha)
    assert values["resonance"] == pytest.approx(study.RESONANCE_HZ)


def test_corner_drift_follows_the_measured_gm(figures):
    values = study.circuit_values(CENTRE, 2.0, figures)
    tt, _, _ = study.corner_circuit(CENTRE, 2.0, figures, "tt", values)
    hot, _, energy = study.corner_circuit(CENTRE, 2.0, figures, "ff_hot", values)
    for name, cell in model.CELLS.items():
        ratio = figures[("arkos_ota_" + cell, "ff_hot")]["gm_us"] / figures[("arkos_ota_" + cell, "tt")]["gm_us"]
        assert hot.otas[name].gm == pytest.approx(tt.otas[name].gm * ratio)
    assert energy == pytest.approx(model.breakpoint_mv(figures, "ff_hot"))


@pytest.mark.parametrize("deviation, expected", [(0.01, 0.5), (-0.01, 0.25), (0.0, 0.0)])
def test_share_uses_the_side_of_the_deviation(deviation, expected):
    assert study.share(deviation, {"a": (0.04, 0.02)}, "a") == pytest.approx(expected)


def test_share_with_no_room():
    assert study.share(0.01, {"a": (0.04, 0.0)}, "a") == float("inf")
    assert study.share(0.0, {"a": (0.0, 0.0)}, "a") == 0.0


# command line

def run_study(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "study.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_figures_fail(tmp_path):
    result = run_study("--figures", str(tmp_path / "none.csv"), "--output", str(tmp_path))
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_garbled_figures_fail(tmp_path):
    garbled = tmp_path / "figures.csv"
    garbled.write_text("cell,corner\narkos_ota_a,tt\n")
    result = run_study("--figures", str(garbled), "--output", str(tmp_path))
    assert result.returncode == 2
    assert not (tmp_path / "results.json").exists()


def test_servo_targets_hand(figures):
    values = study.circuit_values(CENTRE, 2.0, figures)
    gain, sigma_s, window = 12.0, 0.3, 0.06
    targets = study.servo_targets(CENTRE, values, figures, gain, sigma_s, window)
    energy = model.breakpoint_mv(figures, "tt") * 1e-3
    cold = min(model.breakpoint_mv(figures, corner) for corner in study.CORNERS) * 1e-3
    correction = 4 * sigma_s * energy * values["gR"]
    assert targets["correction range uA"] == pytest.approx(correction * 1e6)
    assert targets["correction transconductance uA/V"] == pytest.approx(correction / study.CS_SWING_V * 1e6)
    assert targets["proportional conductance uA/V"] == pytest.approx(study.PROPORTIONAL * values["gR"] * 1e6)
    assert targets["sense offset 3 sigma mV"] == pytest.approx(window / 3 / abs(1 + CENTRE.a) * cold * 1e3)

    # slow loop: d(vCs)/dt = gs E detector / Cs and q = gcorr vCs R / E, so the loop gain per R C2 is
    # gcorr gs R^2 C2 / Cs times the detector gain, which must give the slow time constant
    gs = targets["sense transconductance, slow mode nA/V"] * 1e-9
    gcorr = targets["correction transconductance uA/V"] * 1e-6
    rate = gcorr * gs * values["R"] ** 2 * values["C2"] / (study.CS_PF * 1e-12) * gain
    assert 1 / rate / orbit_period(CENTRE.beta) == pytest.approx(study.SLOW_PERIODS)
    assert targets["leakage limit pA"] == pytest.approx(window / 3 * energy * gs * gain * 1e12)


def orbit_period(beta):
    return 2 * np.pi / np.sqrt(beta)


def test_area_left_hand():
    values = {"C1": 4e-12, "C2": 60e-12, "C3": 20e-12}
    area = study.area_left(values)
    assert area["capacitors pF"] == pytest.approx(84.0)
    assert area["array um2"] == pytest.approx(84.0 * 864)
    assert area["left for Cs um2"] == pytest.approx(120000 - 84.0 * 864 - 30000)


def test_benchmark_needs_a_study(tmp_path):
    result = run_study("--benchmark", "--output", str(tmp_path))
    assert result.returncode == 2
    assert "results of a study" in result.stderr
