import dataclasses

import numpy as np

from chua import integrate

OTAS = ("A", "B", "R1", "R2", "C", "D")

# slope of a tanh falls to half at this multiple of its scale
TANH_HALF = np.arccosh(np.sqrt(2.0))


def knee_scale(sharpness, drop=0.05):
    """point, in units of the scale, where the slope of u / (1 + |u|^p)^(1/p) has fallen by drop"""
    return ((1 / (1 - drop)) ** (sharpness / (sharpness + 1)) - 1) ** (1 / sharpness)


@dataclasses.dataclass
class Ota:
    """one OTA in normalised units: gm over the nominal gR, voltages over E"""

    gm: np.ndarray
    knee_pos: np.ndarray = np.inf
    knee_neg: np.ndarray = np.inf
    sharpness: float = 8.0
    go: np.ndarray = 0.0
    offset: np.ndarray = 0.0
    tanh: bool = False
    current_offset: np.ndarray = 0.0

    def current(self, vin):
        """offset is the part of the input offset that shifts the window (pair and degeneration),
        current_offset the part that is a current at the output (sources and mirror), referred to
        the input"""
        u = vin - self.offset
        return self.window(u) - self.gm * self.current_offset

    def window(self, u):
        if self.tanh:
            # knee_pos is the half-slope point of the weak-inversion pair
            scale = self.knee_pos / TANH_HALF
            return self.gm * scale * np.tanh(u / scale)
        if np.all(np.isinf(self.knee_pos)) and np.all(np.isinf(self.knee_neg)):
            return self.gm * u
        unit = knee_scale(self.sharpness)
        scale = np.where(u >= 0, self.knee_pos, self.knee_neg) / unit
        ratio = np.abs(u) / scale
        return self.gm * u / (1 + ratio ** self.sharpness) ** (1 / self.sharpness)

    @property
    def total_offset(self):
        return np.asarray(self.offset) + np.asarray(self.current_offset)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


@dataclasses.dataclass
class Servo:
    """offset cancellation in units of s: correction q, sense offset in E"""

    proportional: np.ndarray = 0.0
    integral_fast: np.ndarray = 0.0
    integral_slow: np.ndarray = 0.0
    sense_offset: np.ndarray = 0.0
    sense_range: np.ndarray = np.inf
    correction_range: np.ndarray = np.inf
    leakage: np.ndarray = 0.0


@dataclasses.dataclass
class Circuit:
    """capacitances over the nominal C2, conductances over the nominal gR"""

    c1: np.ndarray
    c2: np.ndarray
    c3: np.ndarray
    otas: dict
    loss: np.ndarray = 0.0
    servo: Servo = dataclasses.field(default_factory=Servo)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def ideal_circuit(alpha, beta, a, b, ratio=1.0):
    """the three-segment equations as a circuit of linear OTAs; ratio is gc / gR = gd / gR"""
    otas = {
        "A": Ota(gm=b - a, knee_pos=1.0, knee_neg=1.0, sharpness=np.inf),
        "B": Ota(gm=-b),
        "R1": Ota(gm=1.0),
        "R2": Ota(gm=1.0),
        "C": Ota(gm=ratio),
        "D": Ota(gm=ratio),
    }
    return Circuit(c1=1 / np.asarray(alpha, float), c2=1.0, c3=ratio ** 2 / np.asarray(beta, float), otas=otas)


def hard_clip(u, gm):
    return gm * np.clip(u, -1.0, 1.0)


def currents(circuit, x, y, w):
    otas = circuit.otas
    a = otas["A"]
    if np.all(np.isinf(a.sharpness)) and not a.tanh:
        current_a = hard_clip((x - a.offset) / a.knee_pos, a.gm * a.knee_pos) - a.gm * a.current_offset
    else:
        current_a = a.current(x)
    node1 = (current_a + otas["B"].current(x) + otas["R1"].current(y - x)
             - (a.go + otas["B"].go + otas["R1"].go) * x)
    node2 = otas["R2"].current(x - y) + otas["D"].current(-w) - (otas["R2"].go + otas["D"].go) * y
    node3 = otas["C"].current(y) - (otas["C"].go + circuit.loss) * w
    return node1, node2, node3


# reset phases
HOLD, AUTOZERO, RUN, OPEN = "hold", "autozero", "run", "open"


def derivative(circuit, phase):
    """right-hand side over (x, y, w, q); q is the correction in units of s"""
    servo = circuit.servo

    def rhs(state):
        x, y, w, q = state
        node1, node2, node3 = currents(circuit, x, y, w)
        error = x - servo.sense_offset
        if phase == AUTOZERO:
            dq = servo.integral_fast * error
            correction = q + servo.proportional * error
        elif phase == RUN:
            detector = error if np.all(np.isinf(servo.sense_range)) else \
                servo.sense_range * np.tanh(error / servo.sense_range)
            dq = servo.integral_slow * detector
            correction = q
        else:
            dq = np.zeros_like(x)
            correction = np.zeros_like(x) if phase == OPEN else q
        dq = dq - servo.leakage
        correction = np.clip(correction, -servo.correction_range, servo.correction_range)
        dx = (node1 - correction) / circuit.c1
        if phase == HOLD:
            dx = np.zeros_like(x)
        return np.stack((dx, node2 / circuit.c2, node3 / circuit.c3, dq))

    return rhs


def run_phases(circuit, state, step, phases, every=1):
    """integrate through a list of (phase, steps); returns times, records and the phase of each record"""
    times, records, labels = [], [], []
    offset = 0.0
    state = np.asarray(state, float)
    for phase, steps in phases:
        if steps == 0:
            continue
        t, record = integrate(derivative(circuit, phase), state, step, steps, every)
        start = 0 if not records else 1
        times.append(offset + t[start:])
        records.append(record[start:])
        labels.extend([phase] * (len(t) - start))
        offset += t[-1]
        state = record[-1]
    return np.concatenate(times), np.concatenate(records), np.array(labels)


def offset_sum(circuit):
    """the constant offset s of the first normalised equation, from the six input offsets"""
    otas = circuit.otas
    b = -otas["B"].gm
    return (otas["C"].total_offset - (1 + b) * otas["A"].total_offset + b * otas["B"].total_offset
            - otas["R1"].total_offset)


# cell of each OTA
CELLS = {"A": "a", "B": "b", "R1": "r", "R2": "r", "C": "g", "D": "g"}

# the degenerated OTAs compress sharply past their linear range; their half-slope
# points lie 1.4 to 1.5 times beyond it where measured, which this exponent gives
SHARPNESS = 8.0

# a range side beyond the ramp of the OTA testbench is taken at the ramp's end
RAMP_MV = 400.0


def breakpoint_mv(figures, corner):
    """E at a corner: mean magnitude of the half-slope points of OTA A"""
    row = figures[("arkos_ota_a", corner)]
    return (row["e_pos_mv"] - row["e_neg_mv"]) / 2


def bounded_circuit(alpha, beta, a, b, ratio, figures, corner, totals_pf, c2_pf, loss=0.0):
    """the circuit at one corner with the measured OTAs; gm targets follow the centre at tt

    Each OTA keeps the gm ratio (corner against tt), gain and ranges measured for its cell at the
    corner. totals_pf are the capacitances on v1, v2 and v3 at the corner, c2_pf the nominal C2
    that normalises them, and loss the conductance at v3 besides OTA C's own, over the nominal gR.
    """
    targets = {"A": b - a, "B": -b, "R1": 1.0, "R2": 1.0, "C": ratio, "D": ratio}
    energy = breakpoint_mv(figures, corner)
    otas = {}
    for name, target in targets.items():
        cell = "arkos_ota_" + CELLS[name]
        row = figures[(cell, corner)]
        gm = target * row["gm_us"] / figures[(cell, "tt")]["gm_us"]
        go = gm / row["gain"]
        if name == "A":
            otas[name] = Ota(gm=gm, knee_pos=1.0, tanh=True, go=go)
            continue
        high = row["range_pos_mv"] if row["range_pos_mv"] is not None else RAMP_MV
        low = -row["range_neg_mv"] if row["range_neg_mv"] is not None else RAMP_MV
        otas[name] = Ota(gm=gm, knee_pos=high / energy, knee_neg=low / energy, sharpness=SHARPNESS, go=go)
    c1, c2, c3 = (totals_pf[node] / c2_pf for node in ("v1", "v2", "v3"))
    return Circuit(c1=c1, c2=c2, c3=c3, otas=otas, loss=loss), energy


def stack(circuits):
    """one circuit whose parameters hold one column per given circuit"""
    def column(values):
        return np.array([np.asarray(value, float) for value in values], float)

    first = circuits[0]
    otas = {}
    for name, ota in first.otas.items():
        group = [circuit.otas[name] for circuit in circuits]
        otas[name] = Ota(gm=column(o.gm for o in group), knee_pos=column(o.knee_pos for o in group),
                         knee_neg=column(o.knee_neg for o in group), sharpness=ota.sharpness,
                         go=column(o.go for o in group), offset=column(o.offset for o in group), tanh=ota.tanh,
                         current_offset=column(o.current_offset for o in group))
    servos = [circuit.servo for circuit in circuits]
    settings = Servo(**{field.name: column(getattr(item, field.name) for item in servos)
                        for field in dataclasses.fields(Servo)})
    return Circuit(c1=column(c.c1 for c in circuits), c2=column(c.c2 for c in circuits),
                   c3=column(c.c3 for c in circuits), otas=otas, loss=column(c.loss for c in circuits),
                   servo=settings)
