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

# Q of the inductor, absolute, for the window of each centre
QUALITIES = np.array([12.0, 14.0, 16.0, 18.0, 20.0, 22.0, 24.0, 27.0, 30.0, 34.0, 38.0, 43.0, 50.0, 60.0,
                      75.0, 100.0, 150.0, 250.0, np.inf])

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


def window(passed, values, own):
    """lowest and highest value of the unbroken run of passing values that holds own, or None
    where own fails; values are sorted and hold own"""
    index = int(np.flatnonzero(values == own)[0])
    if not passed[index]:
        return None
    low = index
    while low > 0 and passed[low - 1]:
        low -= 1
    high = index
    while high < values.size - 1 and passed[high + 1]:
        high += 1
    return float(values[low]), float(values[high])


def quality_window(centres, qualities=QUALITIES, start=orbit.RELEASE):
    """window of the inductor's Q, at s = 0, around each centre's own Q"""
    rows, owners = [], []
    grids = []
    for number, centre in enumerate(centres):
        grid = np.unique(np.append(qualities, centre.quality))
        grids.append(grid)
        for quality in grid:
            rows.append((centre.alpha, centre.beta, centre.a, centre.b, quality))
            owners.append(number)
    rows = np.array(rows)
    with np.errstate(divide="ignore"):
        losses = np.where(np.isinf(rows[:, 4]), 0.0, loss(rows[:, 1], rows[:, 4]))
    design = rows[:, 1]
    verdicts, _ = orbit.evaluate(rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], 0.0, losses, start=start,
                                 design_beta=design)
    passed = orbit.scroll(verdicts)
    owners = np.array(owners)
    return [window(passed[owners == number], grids[number], centre.quality)
            for number, centre in enumerate(centres)]
