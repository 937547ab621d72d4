import copy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import capacitance  # noqa: E402
import circuit as model  # noqa: E402
import design as designs  # noqa: E402
import split_table  # noqa: E402
import ota_figures  # noqa: E402
import region  # noqa: E402
import study  # noqa: E402
from chua import ideal, integrate  # noqa: E402

CENTRE = region.Centre(15.6, 23.0, -1.35, -0.62, 27.5)
RATIO = 3.05


@pytest.fixture(scope="module")
def figures():
    return study.flatten(ota_figures.load(ROOT / "model" / "ota_figures.csv"))


def uniform_split(window, current):
    return {cell: {corner: {"window_sigma_mv": window, "current_sigma_mv": current, "current_window_rms_mv": 0.0} for corner in study.CORNERS}
            for cell in ("arkos_ota_a", "arkos_ota_b", "arkos_ota_r", "arkos_ota_g")}


@pytest.fixture(scope="module")
def design(figures):
    return designs.build(CENTRE, RATIO, figures, ota_figures.load_nres(ROOT / "model" / "nres_figures.csv"),
                         capacitance.kit_mim(), capacitance.cap_corners())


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


def test_missing_nres_table_fails(tmp_path):
    result = run_study("--nres", str(tmp_path / "none.csv"), "--output", str(tmp_path))
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_garbled_split_fails(tmp_path):
    garbled = tmp_path / "split.csv"
    garbled.write_text("cell,corner\n")
    result = run_study("--split", str(garbled), "--output", str(tmp_path))
    assert result.returncode == 2
    assert not (tmp_path / "results.json").exists()


def test_no_kit_fails(tmp_path):
    import os
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "study.py"), "--output", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr


def test_benchmark_needs_a_study(tmp_path):
    result = run_study("--benchmark", "--output", str(tmp_path))
    assert result.returncode == 2
    assert "results of a study" in result.stderr


# sweeps

@pytest.mark.parametrize("table, expected", [
    ({1.0: {"tt": 30, "ss_cold": 30}, 2.0: {"tt": 30, "ss_cold": 30}, 3.0: {"tt": 30, "ss_cold": 29}}, 2.0),
    ({3.0: {"tt": 29}, 1.0: {"tt": 30}, 2.0: {"tt": 30}}, 2.0),
    ({1.0: {"tt": 30}, 2.0: {"tt": 29}, 3.0: {"tt": 30}}, 1.0),
    ({1.0: {"tt": 29}}, None),
])
def test_largest_passing_stops_at_the_first_loss(table, expected):
    assert study.largest_passing(table) == expected


def test_draws_repeat_with_the_seed():
    first, second = study.draws(5, 7), study.draws(5, 7)
    assert np.array_equal(first["B"][1], second["B"][1])
    assert not np.array_equal(first["B"][0], first["B"][1])


def test_samples_scale_one_draw_by_each_corner(design, figures):
    split = uniform_split(2.0, 10.0)
    split["arkos_ota_b"]["ff_hot"] = {"window_sigma_mv": 4.0, "current_sigma_mv": 5.0, "current_window_rms_mv": 0.0}
    normal = study.draws(3, 11)
    tt = study.sampled(design, figures, split, "tt", 12.0, normal, 1)
    hot = study.sampled(design, figures, split, "ff_hot", 12.0, normal, 1)
    energy = {corner: model.breakpoint_mv(figures, corner) for corner in ("tt", "ff_hot")}
    assert tt.otas["B"].offset * energy["tt"] == pytest.approx(normal["B"][0][1] * 2.0)
    assert hot.otas["B"].offset * energy["ff_hot"] == pytest.approx(normal["B"][0][1] * 4.0)
    assert hot.otas["B"].current_offset * energy["ff_hot"] == pytest.approx(normal["B"][1][1] * 5.0)
    sense = figures[("arkos_ota_r", "ff_hot_samples")]["offset_sigma_mv"]
    assert hot.servo.sense_offset * energy["ff_hot"] == pytest.approx(normal["sense"][1] * sense)


def test_window_move_of_the_current_part_adds_to_the_window_part(design, figures):
    split = uniform_split(3.0, 10.0)
    split["arkos_ota_r"]["tt"] = {"window_sigma_mv": 3.0, "current_sigma_mv": 10.0, "current_window_rms_mv": 4.0}
    normal = study.draws(3, 11)
    sample = study.sampled(design, figures, split, "tt", 12.0, normal, 2)
    energy = model.breakpoint_mv(figures, "tt")
    # hypot(3, 4) = 5 mV of window shift, the current part unchanged
    assert sample.otas["R1"].offset * energy == pytest.approx(normal["R1"][0][2] * 5.0)
    assert sample.otas["R1"].current_offset * energy == pytest.approx(normal["R1"][1][2] * 10.0)
    assert sample.otas["B"].offset * energy == pytest.approx(normal["B"][0][2] * 3.0)


class Stub:
    def __init__(self, left, largest=30.0):
        self.left = left
        self.design = self
        self.quality = {"tt": 27.5, "ff_hot": largest}
        self.centre = left


def fake_windows(windows):
    return lambda centres: [windows.get(centre, (14.0, 50.0)) for centre in centres]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_robust_orders_by_samples_kept_then_distance_left(monkeypatch, order):
    kept = {0.01: 40, 0.02: 55, 0.03: 55}
    monkeypatch.setattr(study, "servo_setting", lambda design, figures, split: (1.0, 0.5))
    monkeypatch.setattr(study.region, "quality_window", fake_windows({}))

    def fake(design, figures, split, gain, correction, cases):
        scroll = np.zeros(30, bool)
        scroll[:kept[design.left] // 5] = True
        return {corner: {"autozero": study.servo.Outcome(scroll, *([None] * 6))} for corner in study.CORNERS}

    monkeypatch.setattr(study, "monte_carlo", fake)
    stubs = [Stub(left) for left in (0.01, 0.02, 0.03)]
    checked = study.robust([stubs[index] for index in order], None, None)
    assert [item[0].left for item in checked] == [0.03, 0.02, 0.01]
    assert sum(checked[0][2].values()) == 5 * 11


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_robust_puts_a_window_of_q_that_holds_first(monkeypatch, order):
    monkeypatch.setattr(study, "servo_setting", lambda design, figures, split: (1.0, 0.5))
    # 0.01 keeps every sample but its window ends at 30, below 1.2 times its largest corner Q of 30
    monkeypatch.setattr(study.region, "quality_window", fake_windows({0.01: (16.0, 30.0)}))

    def fake(design, figures, split, gain, correction, cases):
        scroll = np.ones(30, bool) if design.left == 0.01 else np.zeros(30, bool)
        return {corner: {"autozero": study.servo.Outcome(scroll, *([None] * 6))} for corner in study.CORNERS}

    monkeypatch.setattr(study, "monte_carlo", fake)
    stubs = [Stub(0.01), Stub(0.002)]
    checked = study.robust([stubs[index] for index in order], None, None)
    assert [item[0].left for item in checked] == [0.002, 0.01]


@pytest.mark.parametrize("window, largest, holds", [
    ((20.0, 36.0), 30.0, True),
    ((20.0, 35.9), 30.0, False),
    ((20.1, 50.0), 30.0, False),
    (None, 30.0, False),
])
def test_quality_holds_just_past_each_end(window, largest, holds):
    assert study.quality_holds(window, {"tt": 27.5, "ff_hot": largest, "ss_cold": 22.0}) is holds


def test_robust_checks_only_the_first_finalists(monkeypatch):
    seen = []
    monkeypatch.setattr(study, "servo_setting", lambda design, figures, split: (1.0, 0.5))

    def fake(design, figures, split, gain, correction, cases):
        seen.append(design)
        return {corner: {"autozero": study.servo.Outcome(np.ones(30, bool), *([None] * 6))} for corner in study.CORNERS}

    monkeypatch.setattr(study, "monte_carlo", fake)
    monkeypatch.setattr(study.region, "quality_window", fake_windows({}))
    study.robust([Stub(value) for value in (0.05, 0.04, 0.03)], None, None, count=2)
    assert [design.left for design in seen] == [0.05, 0.04]


def test_leakage_in_units_of_s_by_hand(design, figures):
    # dq/dt = gcorr I R^2 C2 / (Cs E) per unit of R C2
    normal = study.draws(1, 3)
    gcorr = 1.5e-6
    sample = study.sampled(design, figures, uniform_split(1.0, 1.0), "ff_hot", 12.0, normal, 0, leakage_pa=100.0,
                           servo_gm=gcorr)
    resistance = 1 / design.values["gR"]
    energy = model.breakpoint_mv(figures, "ff_hot") * 1e-3
    hand = 100e-12 * gcorr * resistance ** 2 * design.c2_pf * 1e-12 / (study.CS_PF * 1e-12 * energy)
    assert sample.servo.leakage == pytest.approx(hand)


def test_correction_range_in_units_of_s(design, figures):
    normal = study.draws(1, 3)
    sample = study.sampled(design, figures, uniform_split(1.0, 1.0), "ss_cold", 12.0, normal, 0, correction_ua=0.4)
    energy = model.breakpoint_mv(figures, "ss_cold") * 1e-3
    assert sample.servo.correction_range == pytest.approx(0.4e-6 / (design.gm["ss_cold"]["gR"] * 1e-6 * energy))


@pytest.mark.parametrize("corners", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_correction_range_takes_the_worst_corner(design, figures, corners):
    split = uniform_split(1.0, 1.0)
    split["arkos_ota_g"][corners[0]] = {"window_sigma_mv": 30.0, "current_sigma_mv": 40.0, "current_window_rms_mv": 0.0}
    split["arkos_ota_g"][corners[1]] = {"window_sigma_mv": 3.0, "current_sigma_mv": 4.0, "current_window_rms_mv": 0.0}
    worst = corners[0]
    sigma = designs.offset_sigma_s(split, figures, CENTRE, worst)
    hand = 4 * sigma * model.breakpoint_mv(figures, worst) * 1e-3 * design.gm[worst]["gR"]
    assert study.correction_range_ua(design, split, figures) == pytest.approx(hand)


def test_servo_targets_hand(design, figures):
    gain, sigma_s, window, correction = 12.0, 0.3, 0.06, 0.4
    targets = study.servo_targets(design, figures, gain, sigma_s, correction, window, 34.0, 2.0)
    energy = model.breakpoint_mv(figures, "tt") * 1e-3
    cold = min(model.breakpoint_mv(figures, corner) for corner in study.CORNERS) * 1e-3
    values = design.values
    assert targets["correction transconductance uA/V"] == pytest.approx(correction / study.CS_SWING_V)
    assert targets["proportional conductance uA/V"] == pytest.approx(study.PROPORTIONAL * values["gR"] * 1e6)
    assert targets["sense offset 3 sigma mV, estimate"] == pytest.approx(window / 3 / abs(1 + CENTRE.a) * cold * 1e3)
    assert targets["leakage pA, swept"] == 34.0
    assert targets["sense offset 1 sigma mV, swept"] == 2.0

    # slow loop: d(vCs)/dt = gs E detector / Cs and q = gcorr vCs R / E, so the loop gain per R C2 is
    # gcorr gs R^2 C2 / Cs times the detector gain, which must give the slow time constant
    gs = targets["sense transconductance, slow mode nA/V"] * 1e-9
    gcorr = targets["correction transconductance uA/V"] * 1e-6
    rate = gcorr * gs * values["R"] ** 2 * design.c2_pf * 1e-12 / (study.CS_PF * 1e-12) * gain
    assert 1 / rate / orbit_period(CENTRE.beta) == pytest.approx(study.SLOW_PERIODS, rel=0.02)
    assert targets["leakage limit pA, estimate"] == pytest.approx(window / 3 * energy * gs * gain * 1e12)


def orbit_period(beta):
    return 2 * np.pi / np.sqrt(beta)


def test_supply_by_hand(figures):
    table = study.supply(figures)
    assert table["total at tt uA"] == pytest.approx(72.0)
    assert table["estimate at ff_hot uA"] == pytest.approx(72.0 * 1.64)
    assert table["built at tt uA"]["g"] == figures[("arkos_ota_g", "tt")]["idd_ua"]


def test_area_by_hand(design):
    cells = {"arkos_nres": {"area_um2": 16000.0}, "arkos_ota_r": {"area_um2": 5000.0},
             "arkos_ota_g": {"area_um2": 4000.0}}
    table = study.area(design, cells, capacitance.kit_mim())
    assert table["cells um2"] == pytest.approx(16000 + 4 * 5000 + 3 * 4000)
    unit = 2.0 * (6.0 + 0.15) ** 2
    extra = int(np.ceil(15000 / unit))
    assert table["units of Cs and bypass"] == extra
    units = sum(design.array.counts.values()) + extra
    assert table["array um2"] == pytest.approx((np.sqrt(units * 6.84 ** 2) + 2 * 6.84) ** 2)
    assert table["with routing um2"] == pytest.approx((table["array um2"] + table["cells um2"]) / 0.8)


@pytest.mark.parametrize("corners", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_budget_takes_the_worst_corner(corners):
    edges = {"alpha": (0.04, 0.08), "beta": (0.1, 0.1), "a": (0.1, 0.1), "b": (0.1, 0.1), "s": (0.06, 0.05)}
    margins = region.Margins(CENTRE, True, edges, {})
    flat = {"alpha": 0.0, "beta": 0.0, "a": 0.0, "b": 0.0}
    drifts = {"tt": dict(flat), corners[0]: dict(flat, alpha=-0.02), corners[1]: dict(flat, alpha=0.02)}
    candidate = study.Candidate(margins, None, drifts, 0.0)

    class Outcome:
        def __init__(self, residual, scroll):
            self.residual = np.array(residual)
            self.scroll = np.array(scroll)

    # the escaped sample at tt with a residual of 4 is left out
    outcomes = {"tt": {"autozero": Outcome([0.01, -0.01, 4.0], [True, True, False])},
                "ss_cold": {"autozero": Outcome([0.02, -0.02], [True, True])}}
    table = study.budget(candidate, outcomes, None)
    # -0.02 on a side of 0.04 takes half, +0.02 on a side of 0.08 a quarter
    assert table["corner share"] == pytest.approx(0.5)
    # sample sigma of 0.02 and -0.02 is 0.02828, on the smaller side of s, 0.05
    assert table["mismatch share"] == pytest.approx(3 * 0.028284 / 0.05, rel=1e-4)


def test_kept_spread_leaves_out_the_escaped_samples():
    outcome = study.servo.Outcome(np.array([True, True, False]), np.array([0.1, -0.1, 5.0]), *([None] * 5))
    # sample sigma of 0.1 and -0.1 is 0.1414
    assert study.kept_spread(outcome) == pytest.approx(3 * 0.141421, rel=1e-5)


def test_kept_spread_of_one_kept_sample_is_unbounded():
    outcome = study.servo.Outcome(np.array([False, True, False]), np.array([0.1, -0.1, 5.0]), *([None] * 5))
    assert study.kept_spread(outcome) == float("inf")


def test_rms_of_no_kept_sample_is_null():
    assert study.rms_kept(np.array([0.3, 0.4]), np.array([False, False])) is None
    assert study.rms_kept(np.array([0.3, 0.4]), np.array([True, True])) == pytest.approx(0.353553, rel=1e-5)
