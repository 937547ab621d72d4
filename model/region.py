import dataclasses
import itertools

import numpy as np

import orbit

# exponents of (1 + step) on alpha, beta, a, b and the inductor's Q along each direction
DIRECTIONS = {
    "alpha": (1, 0, 0, 0, 0),
    "beta": (0, 1, 0, 0, 0),
    "a": (0, 0, 1, 0, 0),
    "b": (0, 0, 0, 1, 0),
    "k": (0, 2, 1, 1, 0),
    "alpha with beta": (1, 1, 0, 0, 0),
    "alpha against beta": (1, -1, 0, 0, 0),
    "a with b": (0, 0, 1, 1, 0),
    "a against b": (0, 0, 1, -1, 0),
    "Q": (0, 0, 0, 0, 1),
}
STEPS = np.arange(1, 16) / 100
OFFSETS = np.arange(1, 21) * 0.005

# Q0 of the inductor, set by the loss at v3
QUALITY = 27.5


@dataclasses.dataclass(frozen=True)
class Centre:
    alpha: float
    beta: float
    a: float
    b: float
    quality: float = QUALITY

    @property
    def values(self):
        return np.array([self.alpha, self.beta, self.a, self.b, self.quality])

    def label(self):
        return (f"alpha {self.alpha:.4g}, beta {self.beta:.4g}, a {self.a:.4g}, b {self.b:.4g}, "
                f"Q {self.quality:.3g}")


def loss(beta, quality):
    """normalised series loss of the inductor for a Q at the tank resonance"""
    return np.sqrt(beta) / quality


def moved(centre, direction, step):
    return centre.values * (1 + step) ** np.array(DIRECTIONS[direction], float)


@dataclasses.dataclass
class Margins:
    centre: Centre
    scroll: bool
    edges: dict
    swing: dict

    @property
    def smallest(self):
        """smallest distance to the edge over every direction and sign, s included"""
        return min(min(pair) for pair in self.edges.values()) if self.scroll else 0.0

    def limiting(self):
        name, pair = min(self.edges.items(), key=lambda item: min(item[1]))
        return name, ("minus" if pair[0] <= pair[1] else "plus")


def distance(passed, steps):
    """last step before the first failure, walking out from the centre"""
    failed = np.flatnonzero(~passed)
    if failed.size == 0:
        return float(steps[-1])
    return float(steps[failed[0] - 1]) if failed[0] > 0 else 0.0


def scan(centres, steps=STEPS, offsets=OFFSETS, directions=tuple(DIRECTIONS), start=orbit.RELEASE):
    """margins of each centre along every direction, both signs, and along s"""
    rows, keys = [], []
    for number, centre in enumerate(centres):
        rows.append(np.append(centre.values, 0.0))
        keys.append((number, "centre", 0, 0))
        for direction, sign, (index, step) in itertools.product(directions, (-1, 1), enumerate(steps)):
            rows.append(np.append(moved(centre, direction, sign * step), 0.0))
            keys.append((number, direction, sign, index))
        for sign, (index, offset) in itertools.product((-1, 1), enumerate(offsets)):
            rows.append(np.append(centre.values, sign * offset))
            keys.append((number, "s", sign, index))
    rows = np.array(rows)
    design = np.array([centres[key[0]].beta for key in keys])
    verdicts, swing = orbit.evaluate(rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 5],
                                     loss(rows[:, 1], rows[:, 4]), start=start, design_beta=design)
    passed = orbit.scroll(verdicts)

    results = []
    for number, centre in enumerate(centres):
        mine = [index for index, key in enumerate(keys) if key[0] == number]
        middle = mine[0]
        edges = {}
        for direction in list(directions) + ["s"]:
            grid = offsets if direction == "s" else steps
            pair = []
            for sign in (-1, 1):
                picks = [index for index in mine if keys[index][1] == direction and keys[index][2] == sign]
                pair.append(distance(passed[picks], grid))
            edges[direction] = tuple(pair)
        results.append(Margins(centre, bool(passed[middle]), edges,
                               {key: float(value[middle]) for key, value in swing.items()}))
    return results
