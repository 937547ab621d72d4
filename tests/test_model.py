import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import circuit as model  # noqa: E402
import orbit  # noqa: E402
import region  # noqa: E402
import servo  # noqa: E402
from chua import diode, ideal, integrate  # noqa: E402

CENTRE = (13.0, 18.0, -1.21, -0.62)
RATIO = 1.7
STEP = 0.005


def ideal_pair(s=0.0):
    alpha, beta, a, b = CENTRE
    return ideal(alpha, beta, a, b, s), model.ideal_circuit(alpha, beta, a, b, ratio=RATIO)


# circuit of ideal OTAs against the normalised equations

def test_ideal_circuit_follows_the_equations():
    equations, circuit = ideal_pair()
    start = np.array([0.1, 0.02, -0.03])
    _, reference = integrate(equations, start, STEP, 2000, 10)
    state = np.array([start[0], start[1], -start[2] / RATIO, 0.0])
    _, record, _ = model.run_phases(circuit, state, STEP, [(model.OPEN, 2000)], 10)
    assert np.abs(record[:, 0] - reference[:, 0]).max() < 1e-9
    assert np.abs(-RATIO * record[:, 2] - reference[:, 2]).max() < 1e-9


@pytest.mark.parametrize("name", model.OTAS)
def test_offset_sum_against_a_direct_simulation(name):
    offset = 0.07
    _, circuit = ideal_pair()
    otas = dict(circuit.otas)
    otas[name] = otas[name].replace(offset=offset)
    circuit = circuit.replace(otas=otas)
    s = model.offset_sum(circuit)
    equations, _ = ideal_pair(s)

    # the offsets shift x by dA, y by dC and z by dC + dR2 - dA + ratio dD
    shift = {key: otas[key].offset for key in model.OTAS}
    start = np.array([0.1, 0.02, -0.03])
    _, reference = integrate(equations, start, STEP, 3000, 10)
    z_shift = shift["C"] + shift["R2"] - shift["A"] + RATIO * shift["D"]
    state = np.array([start[0] + shift["A"], start[1] + shift["C"], -(start[2] + z_shift) / RATIO, 0.0])
    _, record, _ = model.run_phases(circuit, state, STEP, [(model.OPEN, 3000)], 10)
    assert np.abs(record[:, 0] - shift["A"] - reference[:, 0]).max() < 1e-8


def test_offset_sum_hand_values():
    _, circuit = ideal_pair()
    b = CENTRE[3]
    otas = {name: ota.replace(offset=value) for (name, ota), value in
            zip(circuit.otas.items(), (0.01, 0.02, 0.03, 0.04, 0.05, 0.06))}
    expected = 0.05 - (1 + b) * 0.01 + b * 0.02 - 0.03
    assert model.offset_sum(circuit.replace(otas=otas)) == pytest.approx(expected, abs=1e-15)


# OTA transfer

@pytest.mark.parametrize("sharpness", [4.0, 8.0, 16.0])
def test_knee_is_the_five_percent_point(sharpness):
    ota = model.Ota(gm=2.0, knee_pos=3.0, knee_neg=3.0, sharpness=sharpness)
    slope = lambda v: (ota.current(v + 1e-6) - ota.current(v - 1e-6)) / 2e-6 / 2.0
    assert slope(0.0) == pytest.approx(1.0, abs=1e-6)
    assert slope(3.0 * 0.99) > 0.95 > slope(3.0 * 1.01)
    assert slope(-3.0 * 0.99) > 0.95 > slope(-3.0 * 1.01)


@pytest.mark.parametrize("high, low", [(2.0, 3.0), (3.0, 2.0)])
def test_each_side_keeps_its_own_knee(high, low):
    ota = model.Ota(gm=1.0, knee_pos=high, knee_neg=low)
    slope = lambda v: (ota.current(v + 1e-6) - ota.current(v - 1e-6)) / 2e-6
    assert slope(high * 0.99) > 0.95 > slope(high * 1.01)
    assert slope(-low * 0.99) > 0.95 > slope(-low * 1.01)


def test_tanh_halves_its_slope_at_the_breakpoint():
    ota = model.Ota(gm=1.5, knee_pos=1.0, tanh=True)
    slope = lambda v: (ota.current(v + 1e-6) - ota.current(v - 1e-6)) / 2e-6 / 1.5
    assert slope(0.0) == pytest.approx(1.0, abs=1e-6)
    assert slope(0.99) > 0.5 > slope(1.01)
    assert slope(-0.99) > 0.5 > slope(-1.01)


def test_ideal_breakpoint_is_a_hard_clip():
    _, circuit = ideal_pair()
    x = np.array([-3.0, -1.0, -0.5, 0.0, 0.5, 1.0, 3.0])
    node1, _, _ = model.currents(circuit, x, np.zeros_like(x), np.zeros_like(x))
    assert node1 == pytest.approx(-x - diode(x, CENTRE[2], CENTRE[3]), abs=1e-12)


# auto-zero and servo

def servo_circuit(proportional, sense=0.0, offset_r1=0.0):
    alpha, beta, a, b = CENTRE
    circuit = model.ideal_circuit(alpha, beta, a, b, ratio=RATIO)
    circuit.otas["A"] = model.Ota(gm=b - a, knee_pos=1.0, tanh=True)
    circuit.otas["R1"] = circuit.otas["R1"].replace(offset=offset_r1)
    period = orbit.period(beta)
    settings = model.Servo(proportional=proportional, integral_fast=(3.0 + 1 + a) / (3 * period),
                           sense_offset=sense)
    return circuit.replace(servo=settings, loss=0.2 * circuit.c3)


def test_integrator_alone_cannot_hold_v1():
    assert servo.growth(servo_circuit(0.0), model.AUTOZERO) > 0
    assert servo.growth(servo_circuit(3.0), model.AUTOZERO) < 0


def test_growth_matches_the_simulated_divergence():
    circuit = servo_circuit(0.0)
    rate = servo.growth(circuit, model.AUTOZERO)
    state = np.array([1e-9, 0.0, 0.0, 0.0])
    times, record, _ = model.run_phases(circuit, state, STEP, [(model.AUTOZERO, 4000)], 1)
    envelope = np.maximum.accumulate(np.abs(record[:, 0]))
    linear = (envelope > 1e-7) & (envelope < 1e-4)
    assert linear.sum() > 100
    fitted = np.polyfit(times[linear], np.log(envelope[linear]), 1)[0]
    assert fitted == pytest.approx(rate, rel=0.1)


def test_autozero_leaves_one_plus_a_times_the_sense_offset():
    sense, offset = 0.05, 0.1
    circuit = servo_circuit(3.0, sense=sense, offset_r1=offset)
    s = model.offset_sum(circuit)
    assert s == pytest.approx(-offset)
    steps = 30 * 160
    _, record, _ = model.run_phases(circuit, np.zeros(4), orbit.period(CENTRE[1]) / 160,
                                    [(model.AUTOZERO, steps)], 10)
    x, q = record[-1, 0], record[-1, 3]
    assert x == pytest.approx(sense, abs=1e-4)

    # the inductor's series loss r / R = loss / ratio^2 leaves y = x r / (R + r) at dc,
    # and tanh of OTA A is linear to 1e-3 at x = 0.05
    divider = 1 / (1 + RATIO ** 2 / circuit.loss)
    assert s - q == pytest.approx((1 + CENTRE[2] - divider) * sense, rel=0.01)


def test_settle_time_of_an_exponential():
    period = 2.0
    times = np.linspace(0, 800, 8001)
    tau = 20.0
    q = np.stack([1 - np.exp(-times / tau), 0.5 - 0.5 * np.exp(-times / (2 * tau))], axis=1)
    settle = servo.settle_periods(times, q, period, average=1)

    # a moving average over one period lags the exponential by half a period
    expected = (tau * np.log(10) + period / 2) / period
    assert settle[0] == pytest.approx(expected, rel=0.03)
    assert settle[1] == pytest.approx((2 * tau * np.log(10) + period / 2) / period, rel=0.03)


def test_settle_time_of_a_correction_already_settled():
    times = np.linspace(0, 100, 1001)
    q = np.full((times.size, 1), 0.3)
    assert servo.settle_periods(times, q, 1.0)[0] == 0.0


# region scan

@pytest.mark.parametrize("passed, expected", [
    ([True, True, True], 0.03),
    ([True, False, True], 0.01),
    ([False, True, True], 0.0),
    ([True, True, False], 0.02),
])
def test_distance_to_the_first_failure(passed, expected):
    assert region.distance(np.array(passed), np.array([0.01, 0.02, 0.03])) == expected


def test_margins_pick_the_smaller_side():
    margins = region.Margins(region.Centre(*CENTRE), True, {"a": (0.03, 0.05), "b": (0.06, 0.02)}, {})
    assert margins.smallest == 0.02
    assert margins.limiting() == ("b", "plus")
    margins = region.Margins(region.Centre(*CENTRE), True, {"a": (0.01, 0.05), "b": (0.06, 0.02)}, {})
    assert margins.limiting() == ("a", "minus")
    assert region.Margins(region.Centre(*CENTRE), False, {"a": (0.03, 0.05)}, {}).smallest == 0.0


def test_directions_move_the_centre():
    centre = region.Centre(*CENTRE)
    moved = region.moved(centre, "k", 0.1)
    assert moved == pytest.approx([13.0, 18.0 * 1.21, -1.21 * 1.1, -0.62 * 1.1, centre.quality])
    moved = region.moved(centre, "alpha against beta", -0.1)
    assert moved[:2] == pytest.approx([13.0 * 0.9, 18.0 / 0.9])


def test_loss_gives_the_quality():
    beta, quality = 18.0, 27.5
    loss = region.loss(beta, quality)
    # impedance of the normalised inductor 1/beta with series loss/beta at omega = sqrt(beta)
    omega = np.sqrt(beta)
    assert omega * (1 / beta) / (loss / beta) == pytest.approx(quality)


def test_evaluate_classifies_a_known_orbit():
    alpha, beta, a, b = CENTRE
    verdicts, swing = orbit.evaluate([alpha, 6.0], beta, a, b, loss=region.loss(beta, 27.5))
    assert verdicts[0] is not None and verdicts[0].double_scroll
    assert verdicts[1] is not None and not verdicts[1].double_scroll
    assert 2.0 < swing["x"][0] < 4.0


# window and current parts of an offset

def test_current_part_moves_the_zero_but_not_the_window():
    ota = model.Ota(gm=2.0, knee_pos=0.2, knee_neg=0.2, offset=0.1, current_offset=0.05)
    inputs = np.linspace(-0.5, 0.7, 12001)
    current = ota.current(inputs)
    assert inputs[np.argmin(np.abs(current))] == pytest.approx(0.15, abs=1e-3)
    # the slope falls 5 % at the knees, 0.2 either side of the window's own offset
    slope = np.gradient(current, inputs)
    inside = inputs[slope >= 0.95 * 2.0]
    assert inside.min() == pytest.approx(-0.1, abs=1e-3)
    assert inside.max() == pytest.approx(0.3, abs=1e-3)


def test_offset_sum_counts_both_parts():
    alpha, beta, a, b = CENTRE
    circuit = model.ideal_circuit(alpha, beta, a, b)
    split = dict(circuit.otas)
    split["R1"] = split["R1"].replace(offset=0.01, current_offset=0.02)
    whole = dict(circuit.otas)
    whole["R1"] = whole["R1"].replace(offset=0.03)
    assert model.offset_sum(circuit.replace(otas=split)) == pytest.approx(model.offset_sum(circuit.replace(otas=whole)))


def test_hard_clip_keeps_the_current_part():
    alpha, beta, a, b = CENTRE
    circuit = model.ideal_circuit(alpha, beta, a, b)
    otas = dict(circuit.otas)
    otas["A"] = otas["A"].replace(current_offset=0.02)
    node1, _, _ = model.currents(circuit.replace(otas=otas), np.array([5.0]), np.array([0.0]), np.array([0.0]))
    plain, _, _ = model.currents(circuit, np.array([5.0]), np.array([0.0]), np.array([0.0]))
    assert node1 - plain == pytest.approx(-otas["A"].gm * 0.02)


# window of the inductor's Q

@pytest.mark.parametrize("passed, expected", [
    ([True, True, True, False, True], (1.0, 3.0)),
    ([False, True, True, True, True], (2.0, 5.0)),
    ([True, False, True, True, False], (3.0, 4.0)),
    ([True, True, False, True, True], None),
])
def test_window_is_the_unbroken_run_around_the_own_value(passed, expected):
    values = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert region.window(np.array(passed), values, 3.0) == expected
