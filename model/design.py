import dataclasses
import math

import numpy as np

import capacitance
import circuit as model
import normalise
import tank

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
HOT = ("ff_hot", "sf_hot")

RESONANCE_HZ = 50e3

# one unit for C1, C2 and C3, so that alpha and C2 / C3 are ratios of like devices; its side keeps
# the step of one unit of C1 within 2 % of alpha
UNIT_SIDE_UM = 6.0

# the corner of lowest Q is designed to this, above the specification's 20
QUALITY_LOWEST = 22.0


class DesignError(Exception):
    pass


@dataclasses.dataclass
class Design:
    """the circuit of a centre: values at tt, the capacitor array, and per corner the
    transconductances, capacitances and the inductor's Q"""

    centre: object
    ratio: float
    values: dict
    array: capacitance.Array
    parts: dict
    totals: dict
    gm: dict
    quality: dict
    bare: dict
    resonance: dict
    loss: dict
    gl_us: float

    @property
    def c2_pf(self):
        return self.totals["tt"]["v2"] * 1e-3


def circuit_values(centre, ratio, figures):
    """circuit values at tt: gc and gd stay at the built gyrator OTA, so the ratio gd / gR sets gR"""
    energy = model.breakpoint_mv(figures, "tt") * 1e-3
    gr = figures[("arkos_ota_g", "tt")]["gm_us"] * 1e-6 / ratio
    c2 = np.sqrt(centre.beta) * gr / (2 * np.pi * RESONANCE_HZ)
    c3 = ratio ** 2 * c2 / centre.beta
    values = normalise.circuit(centre.alpha, centre.beta, centre.a, centre.b, energy, c2, c3, gr=gr)
    return {"C1": values.c1, "C2": values.c2, "C3": values.c3, "L": values.inductance, "R": values.resistance,
            "gA": values.ga, "gB": values.gb, "gR": values.gr, "gc": values.gc, "gd": values.gd,
            "E": values.breakpoint, "resonance": values.resonance}


def drift(figures, cell, corner):
    return figures[("arkos_ota_" + cell, corner)]["gm_us"] / figures[("arkos_ota_" + cell, "tt")]["gm_us"]


def gm_at(values, gl_us, figures, corner):
    """transconductances in uA/V at a corner: the centre's at tt times the drift of the cell that makes
    each; the loss transconductor is of the G type on G's bias"""
    return {"gA": values["gA"] * 1e6 * drift(figures, "a", corner),
            "gB": values["gB"] * 1e6 * drift(figures, "b", corner),
            "gR": values["gR"] * 1e6 * drift(figures, "r", corner),
            "gc": values["gc"] * 1e6 * drift(figures, "g", corner),
            "gl": gl_us * drift(figures, "g", corner)}


def tank_inputs(gm, totals, figures, corner):
    row = figures[("arkos_ota_g", corner)]
    gc = gm["gc"] * 1e-6
    return {"gc": gc, "gd": gc, "c3": totals["v3"] * 1e-15, "c2": totals["v2"] * 1e-15,
            "go_c": gc / row["gain"], "go_d": gc / row["gain"], "phases": (row["phase_mrad"], row["phase_mrad"])}


def build(centre, ratio, figures, nres, mim, caps, sides=None):
    """the design of a centre whose Q at tt is centre.quality"""
    sides = sides or {node: UNIT_SIDE_UM for node in ("v1", "v2", "v3")}
    values = circuit_values(centre, ratio, figures)
    targets = {"v1": values["C1"] * 1e15, "v2": values["C2"] * 1e15, "v3": values["C3"] * 1e15}
    missing = [corner for corner in CORNERS if corner not in caps]
    if missing:
        raise DesignError(f"no cap corner for {', '.join(missing)}")

    # the loss's own lag moves v3 by a fraction of a fF, so three passes settle it
    gl_us = 0.0
    for _ in range(3):
        gm = {corner: gm_at(values, gl_us, figures, corner) for corner in CORNERS}
        parts = {corner: capacitance.node_parts(figures, nres, corner, gm[corner]) for corner in CORNERS}
        parasitic = {corner: capacitance.node_totals(parts[corner]) for corner in CORNERS}
        array = capacitance.draw(targets, parasitic["tt"], mim[caps["tt"]], sides)
        totals = {corner: capacitance.totals_at(array, mim[caps[corner]], parasitic[corner]) for corner in CORNERS}
        inputs = tank_inputs(gm["tt"], totals["tt"], figures, "tt")
        gl_us = tank.loss_for(centre.quality, **inputs) * 1e6
    if gl_us <= 0:
        raise DesignError(f"a Q of {centre.quality} at tt needs a negative loss ({gl_us:.3g} uA/V)")

    quality, bare, resonance, loss = {}, {}, {}, {}
    for corner in CORNERS:
        inputs = tank_inputs(gm[corner], totals[corner], figures, corner)
        go_c = inputs.pop("go_c")
        quality[corner], resonance[corner] = tank.quality(g3=gm[corner]["gl"] * 1e-6 + go_c, **inputs)
        bare[corner], _ = tank.quality(g3=go_c, **inputs)
        # the model has no lag, so its loss at v3 is set to give the same Q without one
        plain = dict(inputs, phases=(0.0, 0.0))
        loss[corner] = tank.loss_for(quality[corner], go_c=go_c, **plain) / values["gR"]
    return Design(centre, ratio, values, array, parts, totals, gm, quality, bare, resonance, loss, gl_us)


def with_quality_floor(centre, ratio, figures, nres, mim, caps, lowest=QUALITY_LOWEST):
    """the design whose most lossy corner has a Q of lowest, by the loss at tt; a corner where the
    port is active has a negative 1/Q and is never the most lossy"""
    def margin(quality):
        design = build(dataclasses.replace(centre, quality=quality), ratio, figures, nres, mim, caps)
        return 1 / lowest - max(1 / value for value in design.quality.values())

    low, high = lowest * 0.5, lowest * 10
    if margin(low) > 0 or margin(high) < 0:
        raise DesignError(f"no Q at tt between {low} and {high} gives {lowest} at the lowest corner")
    quality = bisect(margin, low, high)
    return build(dataclasses.replace(centre, quality=quality), ratio, figures, nres, mim, caps)


def bisect(function, low, high, tolerance=1e-4):
    f_low = function(low)
    while high - low > tolerance * high:
        middle = (low + high) / 2
        value = function(middle)
        if (value > 0) == (f_low > 0):
            low, f_low = middle, value
        else:
            high = middle
    return (low + high) / 2


def corner_circuit(design, figures, corner):
    centre = design.centre
    totals = {node: value * 1e-3 for node, value in design.totals[corner].items()}
    return model.bounded_circuit(centre.alpha, centre.beta, centre.a, centre.b, design.ratio, figures, corner,
                                 totals, design.c2_pf, loss=design.loss[corner])


def effective(circuit):
    """alpha, beta, a and b that the linearised circuit gives, over its own gR"""
    otas = circuit.otas
    conductance = otas["R1"].gm
    on_v1 = otas["A"].go + otas["B"].go + otas["R1"].go
    return {
        "alpha": circuit.c2 / circuit.c1,
        "beta": otas["C"].gm * otas["D"].gm / conductance ** 2 * circuit.c2 / circuit.c3,
        "a": (-(otas["A"].gm + otas["B"].gm) + on_v1) / conductance,
        "b": (-otas["B"].gm + on_v1) / conductance,
    }


def deviations(design, figures):
    """relative deviation of alpha, beta, a and b from the centre at every corner, tt included"""
    nominal = {"alpha": design.centre.alpha, "beta": design.centre.beta, "a": design.centre.a, "b": design.centre.b}
    result = {}
    for corner in CORNERS:
        circuit, _ = corner_circuit(design, figures, corner)
        params = effective(circuit)
        result[corner] = {key: params[key] / nominal[key] - 1 for key in nominal}
    return result


def remaining(edges, drifts):
    """smallest distance to the edge that is left after the largest deviation over the corners
    toward each side of alpha, beta, a and b"""
    left = []
    for name in ("alpha", "beta", "a", "b"):
        minus, plus = edges[name]
        values = [row[name] for row in drifts.values()]
        left.append(minus - max(0.0, -min(values)))
        left.append(plus - max(0.0, max(values)))
    return min(left)


def offset_sigma_s(split, figures, centre, corner):
    """sigma of s from the offsets of the six OTAs at a corner, in units of E there"""
    energy = model.breakpoint_mv(figures, corner)
    sigma = {name: math.hypot(split["arkos_ota_" + cell][corner]["window_sigma_mv"],
                              split["arkos_ota_" + cell][corner]["current_sigma_mv"]) / energy
             for name, cell in model.CELLS.items()}
    b = centre.b
    return math.sqrt(sigma["C"] ** 2 + ((1 + b) * sigma["A"]) ** 2 + (b * sigma["B"]) ** 2 + sigma["R1"] ** 2)
