import numpy as np


def diode(x, a, b):
    """normalised Chua diode current, inner slope a, outer slope b, breakpoints at 1"""
    return b * x + 0.5 * (a - b) * (np.abs(x + 1) - np.abs(x - 1))


def clipped_diode(x, a, b, limit):
    """five segments: the outer segment ends at plus and minus limit, beyond which the current is flat"""
    return diode(x, a, b) + 0.5 * b * (np.abs(x + limit) - np.abs(x - limit) - 2 * x)


def ideal(alpha, beta, a, b, s=0.0, limit=None, loss=0.0):
    """derivative of the normalised equations with a constant offset s; limit clips the outer
    segment, and loss is the inductor's series resistance times beta over R"""
    def derivative(state):
        x, y, z = state
        current = diode(x, a, b) if limit is None else clipped_diode(x, a, b, limit)
        return np.stack((alpha * (y - x - current + s), x - y + z, -beta * y - loss * z))
    return derivative


def integrate(derivative, state, step, steps, every=1):
    """fixed-step RK4; state is (variables, samples) or (variables,), steps and every are counts,
    and step may hold one value per sample"""
    state = np.array(state, dtype=float)
    if steps < 1 or every < 1 or steps % every:
        raise ValueError(f"steps ({steps}) must be a positive multiple of every ({every})")
    record = np.empty((steps // every + 1,) + state.shape)
    record[0] = state
    half = step / 2
    for index in range(1, steps + 1):
        k1 = derivative(state)
        k2 = derivative(state + half * k1)
        k3 = derivative(state + half * k2)
        k4 = derivative(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if index % every == 0:
            record[index // every] = state
    times = np.multiply.outer(every * np.arange(record.shape[0]), step)
    return times, record
