import copy
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import capacitance  # noqa: E402
import circuit as model  # noqa: E402
import design as designs  # noqa: E402
import ota_figures  # noqa: E402
import region  # noqa: E402

CENTRE = region.Centre(15.6, 23.0, -1.35, -0.62, 27.5)
RATIO = 3.05


@pytest.fixture(scope="module")
def inputs():
    figures = ota_figures.load(ROOT / "model" / "ota_figures.csv")
    flat = {(cell, corner): row for cell, corners in figures.items() for corner, row in corners.items()}
    return (flat, ota_figures.load_nres(ROOT / "model" / "nres_figures.csv"), capacitance.kit_mim(),
            capacitance.cap_corners())


@pytest.fixture(scope="module")
def design(inputs):
    return designs.build(CENTRE, RATIO, *inputs)


def test_quality_at_tt_is_the_centre(design):
    assert design.quality["tt"] == pytest.approx(27.5, rel=1e-6)


def test_loss_follows_the_gyrator(design, inputs):
    figures = inputs[0]
    for corner in designs.CORNERS:
        assert design.gm[corner]["gl"] / design.gm[corner]["gc"] == pytest.approx(
            design.gm["tt"]["gl"] / design.gm["tt"]["gc"])
    assert design.gm["ff_hot"]["gc"] == pytest.approx(
        design.values["gc"] * 1e6 * figures[("arkos_ota_g", "ff_hot")]["gm_us"] / figures[("arkos_ota_g", "tt")]["gm_us"])


def test_drawn_units_hold_alpha_within_one_step(design):
    totals = design.totals["tt"]
    step = capacitance.steps(design.array, capacitance.Mim(2.0, 0.15), totals)["alpha, one unit of C1"]
    assert abs(step) <= 0.02
    assert totals["v2"] / totals["v1"] == pytest.approx(CENTRE.alpha, rel=abs(step))


def test_alpha_at_ff_hot_by_hand(design, inputs):
    figures, nres, mim, caps = inputs
    low = mim["low"]
    counts = design.array.counts
    parasitic = capacitance.node_totals(design.parts["ff_hot"])
    c1 = counts["v1"] * 1.78 * (6.0 + 0.055) ** 2 + parasitic["v1"]
    c2 = counts["v2"] * 1.78 * (6.0 + 0.055) ** 2 + parasitic["v2"]
    assert low.area_ff == 1.78
    circuit, _ = designs.corner_circuit(design, figures, "ff_hot")
    assert designs.effective(circuit)["alpha"] == pytest.approx(c2 / c1)


def test_model_loss_gives_the_corner_quality(design, inputs):
    # the model has no lag: its tank with the loss, OTA C's and OTA D's output conductances must give
    # the Q that the lagging transistor tank has
    import tank
    figures = inputs[0]
    for corner in ("ss_cold", "ff_hot"):
        circuit, _ = designs.corner_circuit(design, figures, corner)
        otas = circuit.otas
        quality, _ = tank.quality(otas["C"].gm, otas["D"].gm, circuit.c3, circuit.c2,
                                  circuit.loss + otas["C"].go, otas["D"].go)
        assert quality == pytest.approx(design.quality[corner], rel=1e-5)


def test_floor_puts_the_most_lossy_corner_at_22(inputs):
    design = designs.with_quality_floor(CENTRE, RATIO, *inputs)
    assert max(1 / value for value in design.quality.values()) == pytest.approx(1 / 22.0, rel=1e-3)


def test_floor_past_the_bare_gyrator_fails(inputs):
    # the bare gyrator alone holds Q near 110 at ss_cold, so no loss gives 1000 there
    with pytest.raises(designs.DesignError, match="lowest corner"):
        designs.with_quality_floor(CENTRE, RATIO, *inputs, lowest=1000.0)


def test_missing_cap_corner_fails(inputs):
    figures, nres, mim, caps = inputs
    short = {corner: cap for corner, cap in caps.items() if corner != "sf_hot"}
    with pytest.raises(designs.DesignError, match="sf_hot"):
        designs.build(CENTRE, RATIO, figures, nres, mim, short)


def test_deviations_at_tt_are_the_output_conductances(design, inputs):
    figures = inputs[0]
    deviation = designs.deviations(design, figures)["tt"]
    circuit, _ = designs.corner_circuit(design, figures, "tt")
    shift = sum(circuit.otas[name].go for name in ("A", "B", "R1"))
    assert deviation["a"] * CENTRE.a == pytest.approx(shift)
    assert deviation["b"] * CENTRE.b == pytest.approx(shift)


@pytest.mark.parametrize("corners", [("hot", "cold"), ("cold", "hot")])
def test_remaining_takes_the_worst_side_in_both_orders(corners):
    edges = {"alpha": (0.03, 0.05), "beta": (0.1, 0.1), "a": (0.1, 0.1), "b": (0.1, 0.1)}
    rows = {"hot": {"alpha": -0.01, "beta": 0.0, "a": 0.0, "b": 0.0},
            "cold": {"alpha": 0.04, "beta": 0.0, "a": 0.0, "b": 0.0}}
    drifts = {"tt": {"alpha": 0.0, "beta": 0.0, "a": 0.0, "b": 0.0}}
    drifts.update((name, rows[name]) for name in corners)
    # 0.03 - 0.01 on the minus side, 0.05 - 0.04 on the plus side
    assert designs.remaining(edges, drifts) == pytest.approx(0.01)


def test_remaining_past_the_edge_is_negative():
    edges = {name: (0.02, 0.02) for name in ("alpha", "beta", "a", "b")}
    drifts = {"tt": {"alpha": 0.0, "beta": 0.0, "a": -0.021, "b": 0.0}}
    assert designs.remaining(edges, drifts) == pytest.approx(-0.001)


def test_offset_sigma_of_s_by_hand(inputs):
    figures = inputs[0]
    split = {cell: {corner: {"window_sigma_mv": 3.0, "current_sigma_mv": 4.0, "current_window_rms_mv": 0.0} for corner in designs.CORNERS}
             for cell in ("arkos_ota_a", "arkos_ota_b", "arkos_ota_r", "arkos_ota_g")}
    energy = model.breakpoint_mv(figures, "tt")
    unit = 5.0 / energy
    b = CENTRE.b
    hand = unit * math.sqrt(1 + (1 + b) ** 2 + b ** 2 + 1)
    assert designs.offset_sigma_s(split, figures, CENTRE, "tt") == pytest.approx(hand)


def test_circuit_values_hand(inputs):
    figures = inputs[0]
    values = designs.circuit_values(CENTRE, 2.0, figures)
    gr = figures[("arkos_ota_g", "tt")]["gm_us"] * 1e-6 / 2.0
    assert values["gR"] == pytest.approx(gr)
    assert values["gc"] == pytest.approx(2.0 * gr)
    assert values["gA"] == pytest.approx((CENTRE.b - CENTRE.a) * gr)
    assert values["gB"] == pytest.approx(-CENTRE.b * gr)
    assert values["C2"] / values["C1"] == pytest.approx(CENTRE.alpha)
    assert values["resonance"] == pytest.approx(designs.RESONANCE_HZ)


def test_corner_drift_follows_the_measured_gm(design, inputs):
    figures = inputs[0]
    tt, _ = designs.corner_circuit(design, figures, "tt")
    hot, energy = designs.corner_circuit(design, figures, "ff_hot")
    for name, cell in model.CELLS.items():
        ratio = figures[("arkos_ota_" + cell, "ff_hot")]["gm_us"] / figures[("arkos_ota_" + cell, "tt")]["gm_us"]
        assert hot.otas[name].gm == pytest.approx(tt.otas[name].gm * ratio)
    assert energy == pytest.approx(model.breakpoint_mv(figures, "ff_hot"))


def test_a_garbled_phase_fails(inputs):
    figures, nres, mim, caps = inputs
    changed = copy.deepcopy(figures)
    changed[("arkos_ota_g", "tt")]["phase_mrad"] = 3.0
    with pytest.raises(capacitance.CapacitanceError):
        designs.build(CENTRE, RATIO, changed, nres, mim, caps)
