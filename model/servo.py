import dataclasses

import numpy as np

import circuit as model
import orbit
from classify import classify

# reset and servo timing as counts of the design resonance period
AUTOZERO_PERIODS = 25
SETTLE_BAND = 0.1


def jacobian(circuit, phase, state=None, delta=1e-6):
    """numerical Jacobian of the model over (x, y, w, q) at a state, origin by default"""
    state = np.zeros(4) if state is None else np.asarray(state, float)
    rhs = model.derivative(circuit, phase)
    columns = []
    for index in range(4):
        step = np.zeros(4)
        step[index] = delta
        columns.append((rhs(state + step) - rhs(state - step)) / (2 * delta))
    return np.array(columns).T


def growth(circuit, phase):
    """largest real part of the eigenvalues of the linearised loop, per unit of R C2"""
    return float(np.linalg.eigvals(jacobian(circuit, phase)).real.max())


def detector_gain(circuit, beta, offsets=np.linspace(-0.03, 0.03, 7), start=orbit.RELEASE):
    """slope of the detector's mean over s, with the correction held at -s"""
    count = offsets.size
    servo = dataclasses.replace(circuit.servo, integral_slow=0.0)
    trial = circuit.replace(servo=servo)
    state = np.zeros((4, count))
    state[0] = start[0]
    state[3] = -offsets
    step = orbit.period(beta) / orbit.STEPS_PER_PERIOD
    times, record, _ = model.run_phases(trial, state, step, [(model.RUN, orbit.PERIODS * orbit.STEPS_PER_PERIOD)],
                                        orbit.RECORD_EVERY)
    x = record[record.shape[0] // 4:, 0]
    error = x - servo.sense_offset
    detector = error if np.all(np.isinf(servo.sense_range)) else servo.sense_range * np.tanh(error / servo.sense_range)
    means = detector.mean(axis=0)
    return float(np.polyfit(offsets, means, 1)[0]), means


@dataclasses.dataclass
class Outcome:
    scroll: np.ndarray
    residual: np.ndarray
    ripple: np.ndarray
    settle: np.ndarray
    correction_autozero: np.ndarray
    servo_residual: np.ndarray
    verdicts: list


def settle_periods(times, q, period, average=10):
    """periods after the release until the correction, averaged over a number of periods, stays
    within SETTLE_BAND of its step from the release to the mean of the last quarter, or within
    three times the spread of that average over its last third where this is wider"""
    samples = max(1, int(round(average * period / (times[1] - times[0]))))
    kernel = np.ones(samples) / samples
    smooth = np.apply_along_axis(lambda column: np.convolve(column, kernel, mode="valid"), 0, q)
    final = q[q.shape[0] * 3 // 4:].mean(axis=0)
    spread = smooth[smooth.shape[0] * 2 // 3:].std(axis=0)
    band = np.maximum(np.maximum(SETTLE_BAND * np.abs(q[0] - final), 3 * spread), 1e-12)
    outside = np.abs(smooth - final) > band

    # an average is known at the end of its window
    first_inside = np.where(outside.any(axis=0), outside.shape[0] - np.argmax(outside[::-1], axis=0), 0)
    ends = times[np.minimum(first_inside + samples - 1, times.size - 1)]
    return np.where(first_inside > 0, ends, 0.0) / period


def release(circuit, beta, offsets_sum, case, start=orbit.RELEASE):
    """one run per column through the reset phases of a case: none, servo or autozero"""
    count = np.broadcast(offsets_sum, circuit.c1).size
    period = orbit.period(beta)
    step = period / orbit.STEPS_PER_PERIOD
    state = np.zeros((4, count))
    phases = []
    if case == "autozero":
        phases.append((model.AUTOZERO, AUTOZERO_PERIODS * orbit.STEPS_PER_PERIOD))
    else:
        state[0] = start[0]
    run = model.OPEN if case == "none" else model.RUN
    phases.append((run, orbit.PERIODS * orbit.STEPS_PER_PERIOD))
    with np.errstate(over="ignore", invalid="ignore"):
        times, record, labels = model.run_phases(circuit, state, step, phases, orbit.RECORD_EVERY)
    after = labels == run
    first = np.argmax(after)
    times = times[after] - times[first]
    record = record[after]
    correction_autozero = record[0, 3].copy()

    verdicts = orbit.judge(times, record[:, 0])
    q = record[:, 3]
    tail = q[q.shape[0] * 3 // 4:]
    residual = offsets_sum - tail.mean(axis=0) if case != "none" else np.broadcast_to(offsets_sum, (count,)).copy()
    ripple = tail.std(axis=0)
    settle = settle_periods(times, q, period) if case == "servo" else np.zeros(count)
    servo_residual = tail.mean(axis=0) - correction_autozero
    return Outcome(orbit.scroll(verdicts), residual, ripple, settle, correction_autozero, servo_residual, verdicts)
