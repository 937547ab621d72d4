import numpy as np

from chua import ideal, integrate
from classify import classify

# run length and step as counts of the design resonance period
PERIODS = 400
STEPS_PER_PERIOD = 100
RECORD_EVERY = 4

# release point: the residual of the auto-zero leaves x a little off the origin
RELEASE = (0.03, 0.0, 0.0)


def period(beta):
    """period of the tank resonance in units of R C2"""
    return 2 * np.pi / np.sqrt(beta)


def judge(times, x):
    """classifier verdicts of each column of x (breakpoint 1); None where the run diverged"""
    verdicts = []
    for column in range(x.shape[1]):
        trace = x[:, column]
        time = times if times.ndim == 1 else times[:, column]
        if not np.all(np.isfinite(trace)) or np.abs(trace).max() > 1e3:
            verdicts.append(None)
        else:
            verdicts.append(classify(time, trace, 1.0))
    return verdicts


def scroll(verdicts):
    return np.array([verdict is not None and verdict.double_scroll for verdict in verdicts])


def run_ideal(alpha, beta, a, b, s=0.0, loss=0.0, start=RELEASE, periods=PERIODS,
              steps_per_period=STEPS_PER_PERIOD, every=RECORD_EVERY, design_beta=None):
    """one run of the three-segment equations per column; the step follows the design resonance"""
    alpha, beta, a, b, s, loss = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, float))
                                                      for value in (alpha, beta, a, b, s, loss)))
    count = alpha.size
    state = np.zeros((3, count))
    for index, value in enumerate(start):
        state[index] = value
    reference = beta if design_beta is None else np.broadcast_to(design_beta, beta.shape)
    step = period(reference) / steps_per_period
    with np.errstate(over="ignore", invalid="ignore"):
        times, record = integrate(ideal(alpha, beta, a, b, s, loss=loss), state, step,
                                  periods * steps_per_period, every)
    return times, record


def swings(record):
    """largest |x|, |y|, |z| and |x - y| after the start-up allowance, per column"""
    window = record[record.shape[0] // 4:]
    x, y, z = window[:, 0], window[:, 1], window[:, 2]
    with np.errstate(invalid="ignore"):
        return {
            "x": np.abs(x).max(axis=0),
            "y": np.abs(y).max(axis=0),
            "z": np.abs(z).max(axis=0),
            "x-y": np.abs(x - y).max(axis=0),
        }


def batches(count, size=1000):
    for start in range(0, count, size):
        yield slice(start, min(start + size, count))


def evaluate(alpha, beta, a, b, s=0.0, loss=0.0, start=RELEASE, design_beta=None):
    """double-scroll verdict and swings of every point, in batches to bound memory"""
    alpha, beta, a, b, s, loss = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, float))
                                                      for value in (alpha, beta, a, b, s, loss)))
    design = beta if design_beta is None else np.broadcast_to(design_beta, beta.shape)
    verdicts, swing = [], {"x": [], "y": [], "z": [], "x-y": []}
    for part in batches(alpha.size):
        times, record = run_ideal(alpha[part], beta[part], a[part], b[part], s[part], loss[part],
                                  start=start, design_beta=design[part])
        verdicts.extend(judge(times, record[:, 0]))
        for key, value in swings(record).items():
            swing[key].append(value)
    return verdicts, {key: np.concatenate(value) for key, value in swing.items()}
