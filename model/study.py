#!/usr/bin/env python3
import argparse
import dataclasses
import itertools
import json
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

import capacitance
import circuit as model
import design as designs
import normalise
import split_table
import orbit
import ota_figures
import region
import servo
import tank

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "model" / "ota_figures.csv"
NRES = ROOT / "model" / "nres_figures.csv"
CELLS = ROOT / "model" / "cell_figures.csv"
SPLIT = ROOT / "model" / "offset_split.csv"
OUTPUT = ROOT / "doc" / "study"

CORNERS = designs.CORNERS
HOT = designs.HOT
COLD = ("ss_cold", "fs_cold")
SAMPLES = 30
SEED = 1993
CASES = ("none", "servo", "autozero")

# screening grid around the classic set and Table I
GRID = {
    "alpha": (9.0, 11.0, 13.0, 15.6),
    "beta": (14.0, 18.0, 23.0, 28.58),
    "a": (-1.35, -1.28, -1.21, -1.15),
    "b": (-0.78, -0.70, -0.62, -0.55),
}
REFINE = (0.96, 1.0, 1.04)
SCREEN_STEPS = np.array([0.02, 0.04, 0.06])
SCREEN_OFFSETS = np.array([0.01, 0.02])
SCREEN_QUALITY = 24.0
FINALISTS = 6
# finalists that get the auto-zero Monte Carlo before the centre is chosen
ROBUST = 6

# Q is searched as a window of its own, not as a step along a direction
DIRECTIONS = tuple(name for name in region.DIRECTIONS if name != "Q")

REFERENCES = {
    "classic set": region.Centre(15.6, 28.58, -8 / 7, -5 / 7, SCREEN_QUALITY),
    "Table I, R scaled by 1.12": region.Centre(13.33, 18.56 * 1.12 ** 2, -1.365 * 1.12, -0.7175 * 1.12,
                                               SCREEN_QUALITY),
}

# circuit choices
QUALITY_SPEC = 20.0
QUALITY_MARGIN = 1.2
SERVO_OTA = "arkos_ota_r"
PROPORTIONAL = 3.0
INTEGRAL_PERIODS = 3.0
SLOW_PERIODS = 50.0
SENSE_RANGE = 2.0
CS_PF = 10.0
CS_SWING_V = 0.25
CORRECTION_SIGMAS = 4.0
RATIO_MARGIN = 1.15

# sweeps of the servo's hazards
LEAKAGES_PA = (0.0, 10.0, 20.0, 34.0, 50.0, 100.0, 200.0, 300.0)
SENSE_SIGMAS_MV = (1.0, 2.0, 3.0, 5.0, 8.0)

# budgets: supply current at tt with the bias's factor to ff_hot from the design review, area with
# an allowance for the vgnd bypass capacitor, which is not sized yet
ALLOCATIONS_UA = {"OTA A and B": 5.0, "OTA R, two": 12.0, "OTA G, two": 28.0, "loss transconductor": 3.0,
                  "bias, replica and reset": 14.0, "servo": 10.0}
SUPPLY_TT_UA = 98.0
SUPPLY_HOT_UA = 160.0
BIAS_HOT = 1.64
AREA_UM2 = 150000.0
ROUTING_SHARE = 0.2
BYPASS_PF = 5.0


class StudyError(Exception):
    pass


def hot_limits(figures):
    """largest normalised input that each cell holds within 5 % at the hot corners"""
    limits = {}
    for cell in ("b", "r", "g"):
        values = []
        for corner in HOT:
            row = figures[("arkos_ota_" + cell, corner)]
            energy = model.breakpoint_mv(figures, corner)
            sides = [row["range_pos_mv"], None if row["range_neg_mv"] is None else -row["range_neg_mv"]]
            values.extend((model.RAMP_MV if side is None else side) / energy for side in sides)
        limits[cell] = min(values)
    return limits


def feasible(swing, limits):
    return swing["x"] <= limits["b"] and swing["x-y"] <= limits["r"] and swing["y"] <= limits["g"]


def gyrator_ratio(swing, limits):
    """gd / gR that keeps v3 within OTA D's range, with a margin"""
    return max(1.0, RATIO_MARGIN * swing["z"] / limits["g"])


def refine(centre):
    """centres of a local grid around one centre"""
    return [region.Centre(centre.alpha * f1, centre.beta * f2, centre.a * f3, centre.b * f4, centre.quality)
            for f1, f2, f3, f4 in itertools.product(REFINE, repeat=4)]


def order(result):
    return -result.smallest, -sum(map(sum, result.edges.values()))


def screen(limits, centres=None):
    centres = centres or [region.Centre(*values, SCREEN_QUALITY) for values in itertools.product(*GRID.values())]
    results = region.scan(centres, steps=SCREEN_STEPS, offsets=SCREEN_OFFSETS, directions=DIRECTIONS)
    kept = [result for result in results if result.scroll and feasible(result.swing, limits)]
    kept.sort(key=order)
    return results, kept


@dataclasses.dataclass
class Candidate:
    margins: region.Margins
    design: designs.Design
    drifts: dict
    left: float


def assess(results, limits, inputs):
    """each screened centre with the Q at tt that puts the lowest corner at the design floor, the full
    scan there and the distance left after the corners"""
    figures, nres, mim, caps = inputs
    candidates = []
    for result in results:
        ratio = gyrator_ratio(result.swing, limits)
        try:
            design = designs.with_quality_floor(result.centre, ratio, figures, nres, mim, caps)
        except (designs.DesignError, capacitance.CapacitanceError, tank.TankError) as error:
            print(f"study: {result.centre.label()} has no design: {error}", file=sys.stderr)
            continue
        candidates.append(design)
    full = region.scan([design.centre for design in candidates], directions=DIRECTIONS)
    out = []
    for design, margins in zip(candidates, full):
        drifts = designs.deviations(design, figures)
        out.append(Candidate(margins, design, drifts,
                             designs.remaining(margins.edges, drifts) if margins.scroll else -1.0))
    out.sort(key=lambda item: (-item.left, -item.margins.smallest))
    return out


def with_servo(circuit, centre, gain, sense_offset=0.0, leakage=0.0, correction_range=np.inf):
    period = orbit.period(centre.beta)
    net = PROPORTIONAL + 1 + centre.a
    settings = model.Servo(
        proportional=PROPORTIONAL,
        integral_fast=net / (INTEGRAL_PERIODS * period),
        integral_slow=1 / (gain * SLOW_PERIODS * period),
        sense_offset=sense_offset,
        sense_range=SENSE_RANGE,
        correction_range=correction_range,
        leakage=leakage,
    )
    return circuit.replace(servo=settings)


def draws(count, seed):
    """standard normal draws of the window and current parts of the six offsets and of the sense
    offset; the same draws serve every corner, as one die keeps its mismatch over the corners"""
    generator = np.random.default_rng(seed)
    result = {name: (generator.standard_normal(count), generator.standard_normal(count)) for name in model.OTAS}
    result["sense"] = generator.standard_normal(count)
    return result


def sense_sigma(figures, corner):
    """the stand-in sense stage: OTA R's measured offset at the corner"""
    return figures[(SERVO_OTA, corner + "_samples")]["offset_sigma_mv"]


def correction_range_ua(design, split, figures):
    """the servo's correction range: plus and minus 4 sigma of the offset current on v1 at the
    corner where it is largest"""
    currents = []
    for corner in CORNERS:
        sigma = designs.offset_sigma_s(split, figures, design.centre, corner)
        energy = model.breakpoint_mv(figures, corner) * 1e-3
        currents.append(CORRECTION_SIGMAS * sigma * energy * design.gm[corner]["gR"])
    return max(currents)


def sampled(design, figures, split, corner, gain, normal, index, sense_mv=None, leakage_pa=0.0, servo_gm=None,
            correction_ua=np.inf):
    """one mismatch sample at a corner, with the servo as the study sets it"""
    circuit, energy = designs.corner_circuit(design, figures, corner)
    otas = {}
    for name, ota in circuit.otas.items():
        part = split["arkos_ota_" + model.CELLS[name]][corner]
        window, current = normal[name]
        # the current part moves the window as well, and that move counts as a window shift of its own
        shift = math.hypot(part["window_sigma_mv"], part["current_window_rms_mv"])
        otas[name] = ota.replace(offset=window[index] * shift / energy,
                                 current_offset=current[index] * part["current_sigma_mv"] / energy)
    sense = sense_sigma(figures, corner) if sense_mv is None else sense_mv
    gr = design.gm[corner]["gR"] * 1e-6
    # the correction range and the leakage in units of s at this corner
    range_s = correction_ua / (gr * 1e6 * energy * 1e-3)
    leakage = 0.0
    if leakage_pa:
        resistance = 1 / design.values["gR"]
        leakage = (leakage_pa * 1e-12 * servo_gm * resistance ** 2 * design.c2_pf * 1e-12
                   / (CS_PF * 1e-12 * energy * 1e-3))
    return with_servo(circuit.replace(otas=otas), design.centre, gain, sense_offset=normal["sense"][index] * sense / energy,
                      leakage=leakage, correction_range=range_s)


def run_columns(circuits, beta, cases):
    stacked = model.stack(circuits)
    total = model.offset_sum(stacked)
    return {case: servo.release(stacked, beta, total, case) for case in cases}


def pick(outcome, part):
    """the columns of an outcome in a slice"""
    return servo.Outcome(*(getattr(outcome, field.name)[part] for field in dataclasses.fields(outcome)))


def monte_carlo(design, figures, split, gain, correction_ua, corners=CORNERS, count=SAMPLES, seed=SEED, cases=CASES):
    """30 samples at every corner, in the three cases"""
    normal = draws(count, seed)
    circuits = [sampled(design, figures, split, corner, gain, normal, index, correction_ua=correction_ua)
                for corner in corners for index in range(count)]
    outcomes = run_columns(circuits, design.centre.beta, cases)
    return {corner: {case: pick(outcome, slice(number * count, (number + 1) * count))
                     for case, outcome in outcomes.items()}
            for number, corner in enumerate(corners)}


def servo_setting(design, figures, split):
    """detector gain at the centre and the correction range"""
    base, _ = designs.corner_circuit(design, figures, "tt")
    gain, _ = servo.detector_gain(with_servo(base, design.centre, 1.0), design.centre.beta)
    return gain, correction_range_ua(design, split, figures)


def quality_holds(window, qualities):
    """the double scroll holds from the specification's Q to past the largest corner Q by the margin"""
    return window is not None and window[0] <= QUALITY_SPEC and window[1] >= QUALITY_MARGIN * max(qualities.values())


def robust(finalists, figures, split, count=ROBUST):
    """the first finalists by distance left after the corners, each with its window of Q and the auto-zero
    Monte Carlo at every corner; those whose window holds come first, then by samples kept and distance left"""
    chosen = finalists[:count]
    windows = region.quality_window([candidate.design.centre for candidate in chosen])
    checked = []
    for candidate, window in zip(chosen, windows):
        gain, correction = servo_setting(candidate.design, figures, split)
        outcomes = monte_carlo(candidate.design, figures, split, gain, correction, cases=("autozero",))
        kept = {corner: int(outcomes[corner]["autozero"].scroll.sum()) for corner in CORNERS}
        checked.append((candidate, gain, kept, window))
    return sorted(checked, key=lambda item: (not quality_holds(item[3], item[0].design.quality),
                                             -sum(item[2].values()), -item[0].left))


def leakage_sweep(design, figures, split, gain, correction_ua, servo_gm, corner="ff_hot", count=SAMPLES, seed=SEED):
    """double scroll after the auto-zero at a corner with a leakage of either sign on Cs"""
    normal = draws(count, seed)
    cases = [(leakage, sign) for leakage in LEAKAGES_PA for sign in (1, -1)]
    circuits = [sampled(design, figures, split, corner, gain, normal, index, leakage_pa=sign * leakage,
                        servo_gm=servo_gm, correction_ua=correction_ua)
                for leakage, sign in cases for index in range(count)]
    outcome = run_columns(circuits, design.centre.beta, ("autozero",))["autozero"]
    table = {}
    for number, (leakage, sign) in enumerate(cases):
        kept = int(outcome.scroll[number * count:(number + 1) * count].sum())
        table.setdefault(leakage, {})["plus" if sign > 0 else "minus"] = kept
    return table


def sense_sweep(design, figures, split, gain, correction_ua, corners=("tt",) + COLD, count=SAMPLES, seed=SEED):
    """double scroll after the auto-zero for sense offsets of given sigma, at tt and the cold corners,
    where E is smallest"""
    normal = draws(count, seed)
    cases = [(sigma, corner) for sigma in SENSE_SIGMAS_MV for corner in corners]
    circuits = [sampled(design, figures, split, corner, gain, normal, index, sense_mv=sigma,
                        correction_ua=correction_ua)
                for sigma, corner in cases for index in range(count)]
    outcome = run_columns(circuits, design.centre.beta, ("autozero",))["autozero"]
    table = {}
    for number, (sigma, corner) in enumerate(cases):
        table.setdefault(sigma, {})[corner] = int(outcome.scroll[number * count:(number + 1) * count].sum())
    return table


def largest_passing(table, count=SAMPLES):
    """largest key whose every entry keeps all samples, with every smaller key passing as well"""
    best = None
    for key in sorted(table):
        if all(value == count for value in table[key].values()):
            best = key
        else:
            break
    return best


def outside_effects():
    """Table I at R = 1750 ohm with one effect at a time"""
    table = normalise.normalise(**normalise.TABLE_I)
    alpha, beta, a, b = (getattr(table, key) for key in ("alpha", "beta", "a", "b"))
    paper = region.loss(beta, 78.5)
    footnote = region.loss(beta, 25.0)
    cases = {
        "equations (1) and (2)": {},
        "inductor Q of 78.5": {"loss": paper},
        "inductor Q of 25 (13 ohm in series)": {"loss": footnote},
        "C1 10 % larger (parasitics)": {"alpha": alpha / 1.1},
        "C1 5 % larger and Q of 78.5": {"alpha": alpha / 1.05, "loss": paper},
        "outer segment clipped at 3 E": {"limit": 3.0},
        "soft breakpoint (tanh of OTA A)": {"tanh": True},
        "output conductances, 2 % of gR on v1": {"go": 0.02},
    }
    results = {}
    for name, change in cases.items():
        settings = dict(alpha=alpha, beta=beta, a=a, b=b, loss=0.0, limit=None, tanh=False, go=0.0)
        settings.update(change)
        limit, tanh, go = settings.pop("limit"), settings.pop("tanh"), settings.pop("go")
        if tanh or go:
            times, record = run_circuit(tanh, go, **settings)
        elif limit is not None:
            times, record = run_clipped(limit, **settings)
        else:
            times, record = orbit.run_ideal(**settings)
        verdict = orbit.judge(times, record[:, 0])[0]
        swing = orbit.swings(record[:, :3])["x"][0]
        results[name] = describe(verdict, swing)
    return results


def run_circuit(tanh, go, alpha, beta, a, b, loss):
    circuit = model.ideal_circuit(alpha, beta, a, b)
    if tanh:
        circuit.otas["A"] = model.Ota(gm=b - a, knee_pos=1.0, tanh=True)
    circuit.otas["R1"] = circuit.otas["R1"].replace(go=go)
    circuit = circuit.replace(loss=loss * circuit.c3)
    state = np.zeros((4, 1))
    state[0] = orbit.RELEASE[0]
    step = orbit.period(beta) / orbit.STEPS_PER_PERIOD
    with np.errstate(over="ignore", invalid="ignore"):
        times, record, _ = model.run_phases(circuit, state, step, [(model.OPEN, orbit.PERIODS * orbit.STEPS_PER_PERIOD)],
                                            orbit.RECORD_EVERY)
    return times, record


def run_clipped(limit, alpha, beta, a, b, loss):
    from chua import ideal, integrate
    state = np.zeros((3, 1))
    state[0] = orbit.RELEASE[0]
    step = orbit.period(beta) / orbit.STEPS_PER_PERIOD
    with np.errstate(over="ignore", invalid="ignore"):
        return integrate(ideal(alpha, beta, a, b, limit=limit, loss=loss), state, step,
                         orbit.PERIODS * orbit.STEPS_PER_PERIOD, orbit.RECORD_EVERY)


def describe(verdict, swing):
    if verdict is None:
        return "diverges"
    if verdict.double_scroll:
        return f"double scroll, {verdict.side_changes} side changes, peak |x| {swing:.1f}"
    return f"not double scroll ({verdict.reason}), peak |x| {swing:.1f}"


def write_json(path, data):
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, np.ndarray):
            return plain(value.tolist())
        if isinstance(value, (np.floating, np.integer, np.bool_)):
            return value.item()
        if isinstance(value, float) and not math.isfinite(value):
            return str(value)
        if dataclasses.is_dataclass(value):
            return plain(dataclasses.asdict(value))
        return value
    path.write_text(json.dumps(plain(data), indent=1) + "\n")


def commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def flatten(figures):
    return {(cell, corner): row for cell, corners in figures.items() for corner, row in corners.items()}


def bias_target(figures):
    """figures with OTA A's gm following the degenerated OTAs over the corners, as a tail current
    proportional to UT over the degeneration's poly resistor gives"""
    changed = {key: dict(row) for key, row in figures.items()}
    for corner in CORNERS:
        changed[("arkos_ota_a", corner)]["gm_us"] = (figures[("arkos_ota_a", "tt")]["gm_us"]
                                                     * designs.drift(figures, "r", corner))
    return changed


def share(deviation, edges, name):
    """deviation along one parameter as a fraction of the distance to the edge on its side"""
    minus, plus = edges[name]
    room = plus if deviation > 0 else minus
    if deviation == 0:
        return 0.0
    return float("inf") if room == 0 else abs(deviation) / room


def kept_spread(outcome):
    """3 sigma of the residual s over the samples that kept the double scroll, infinite with fewer than two"""
    kept = outcome.residual[outcome.scroll]
    return 3 * float(np.std(kept, ddof=1)) if kept.size > 1 else float("inf")


def budget(candidate, outcomes, figures):
    """shares of the distance to the edge taken by the corners, the mismatch after the cancellation
    and the output conductances"""
    edges = candidate.margins.edges
    drifts = candidate.drifts
    rows = {}
    worst = 0.0
    for corner, deviation in drifts.items():
        shares = {key: share(value, edges, key) for key, value in deviation.items()}
        rows[corner] = {"deviation": deviation, "shares": shares}
        if corner != "tt":
            drift = {key: (1 + deviation[key]) / (1 + drifts["tt"][key]) - 1 for key in deviation}
            rows[corner]["drift"] = drift
            worst = max(worst, max(share(drift[key], edges, key) for key in drift))
    s_room = min(edges["s"])
    mismatch = {corner: kept_spread(outcomes[corner]["autozero"]) for corner in outcomes}
    output = max(rows["tt"]["shares"][key] for key in ("a", "b"))
    worst_mismatch = max(mismatch.values())
    return {
        "corners": rows,
        "corner share": worst,
        "mismatch 3 sigma s": mismatch,
        "mismatch share": worst_mismatch / s_room if s_room else float("inf"),
        "output conductance share at tt": output,
    }


def swings_hot(design, figures, gain):
    """peak swings in mV of x, x - y, y and v3 at the hot corners, with no offset and the servo open"""
    circuits = []
    for corner in HOT:
        circuit, _ = designs.corner_circuit(design, figures, corner)
        circuits.append(with_servo(circuit, design.centre, gain))
    stacked = model.stack(circuits)
    period = orbit.period(design.centre.beta)
    state = np.zeros((4, len(HOT)))
    state[0] = orbit.RELEASE[0]
    with np.errstate(over="ignore", invalid="ignore"):
        _, record, _ = model.run_phases(stacked, state, period / orbit.STEPS_PER_PERIOD,
                                        [(model.OPEN, orbit.PERIODS * orbit.STEPS_PER_PERIOD)], orbit.RECORD_EVERY)
    peaks = orbit.swings(record[:, :3])
    result = {}
    for index, corner in enumerate(HOT):
        energy = model.breakpoint_mv(figures, corner)
        result[corner] = {"x": peaks["x"][index] * energy, "x-y": peaks["x-y"][index] * energy,
                          "y": peaks["y"][index] * energy, "v3": peaks["z"][index] * energy}
    return result


def ota_targets(design, figures, split, swings, smallest):
    """gm at tt, linear range at the hot corners, the room for the window part of the offset, and the
    gain at which uncompensated output conductances would take one sixth of the smallest distance"""
    centre = design.centre
    values = design.values
    seen = {"B": ("x",), "R": ("x-y",), "G": ("y", "v3")}
    conductance_v1 = (centre.b - centre.a) + (-centre.b) + 1.0
    output = {}
    for name, cell, gm in (("A", "a", values["gA"]), ("B", "b", values["gB"]), ("R", "r", values["gR"]),
                           ("G", "g", values["gc"])):
        row = {"gm uA/V": gm * 1e6,
               "gain": conductance_v1 / (abs(centre.a) * smallest / 6) if smallest else float("inf")}
        if name in seen:
            swing = max(swings[corner][node] for corner in HOT for node in seen[name])
            nominal = min(min(abs(figures[("arkos_ota_" + cell, corner)][side] or model.RAMP_MV)
                              for side in ("range_pos_mv", "range_neg_mv")) for corner in HOT)
            sampled_min = min(figures[("arkos_ota_" + cell, corner + "_samples")]["range_min_mv"] for corner in HOT)
            window = max(math.hypot(split["arkos_ota_" + cell][corner]["window_sigma_mv"],
                                    split["arkos_ota_" + cell][corner]["current_window_rms_mv"]) for corner in HOT)
            row.update({"swing mV": swing, "range at the hot corners mV": nominal,
                        "smallest range over the samples mV": sampled_min,
                        "window part 3 sigma mV": 3 * window,
                        "window part 3 sigma target mV": max(nominal - swing, 0.0)})
        output[name] = row
    return output


def servo_targets(design, figures, gain, sigma_s, correction_ua, smallest_s, leakage_pa, sense_mv):
    """the servo's figures at the centre; the leakage and sense offset come from the sweeps"""
    values = design.values
    energy = model.breakpoint_mv(figures, "tt") * 1e-3
    cold = min(model.breakpoint_mv(figures, corner) for corner in CORNERS) * 1e-3
    resistance = 1 / values["gR"]
    period_s = 1 / designs.RESONANCE_HZ
    transconductance = correction_ua * 1e-6 / CS_SWING_V
    integral_slow = 1 / (gain * SLOW_PERIODS * orbit.period(design.centre.beta))
    sense_slow = CS_PF * 1e-12 * integral_slow / (transconductance * resistance ** 2 * design.c2_pf * 1e-12)
    tolerated = smallest_s / 3
    return {
        "offset s sigma, worst corner": sigma_s,
        "correction range uA": correction_ua,
        "correction transconductance uA/V": transconductance * 1e6,
        "proportional conductance uA/V": PROPORTIONAL * values["gR"] * 1e6,
        "fast integral time constant us": INTEGRAL_PERIODS * period_s * 1e6,
        "slow time constant periods": SLOW_PERIODS,
        "slow time constant us": SLOW_PERIODS * period_s * 1e6,
        "sense transconductance, slow mode nA/V": sense_slow * 1e9,
        "sense offset 1 sigma mV, swept": sense_mv,
        "sense offset 3 sigma mV, estimate": tolerated / abs(1 + design.centre.a) * cold * 1e3,
        "auto-zero periods": servo.AUTOZERO_PERIODS,
        "auto-zero us": servo.AUTOZERO_PERIODS * period_s * 1e6,
        "leakage pA, swept": leakage_pa,
        "leakage limit pA, estimate": tolerated * energy * sense_slow * gain * 1e12,
        "Cs pF": CS_PF,
    }


def supply(figures):
    """allocations at tt against the supply budgets, and the OTAs as built"""
    total = sum(ALLOCATIONS_UA.values())
    built = {cell: figures[("arkos_ota_" + cell, "tt")]["idd_ua"] for cell in ("a", "b", "r", "g")}
    return {"allocations uA": ALLOCATIONS_UA, "total at tt uA": total, "budget at tt uA": SUPPLY_TT_UA,
            "estimate at ff_hot uA": total * BIAS_HOT, "budget at ff_hot uA": SUPPLY_HOT_UA,
            "built at tt uA": built}


def area(design, cells, mim):
    """capacitor array, Cs and the vgnd bypass in one array, the OTAs as separate cells as built
    (the loss as one OTA G and the servo as two OTA R), and a share for routing"""
    side = designs.UNIT_SIDE_UM
    unit = mim["typical"].unit_ff(side)
    extra = math.ceil((CS_PF + BYPASS_PF) * 1e3 / unit)
    units = [(side, count) for count in design.array.counts.values()] + [(side, extra)]
    array = capacitance.array_area_um2(units)
    otas = {"arkos_nres": 1, "arkos_ota_r": 4, "arkos_ota_g": 3}
    cell_area = sum(cells[cell]["area_um2"] * count for cell, count in otas.items())
    used = array + cell_area
    return {"unit side um": side, "unit fF": unit, "units of C1, C2, C3": design.array.counts,
            "units of Cs and bypass": extra, "array um2": array, "cells um2": cell_area,
            "cells counted": otas, "with routing um2": used / (1 - ROUTING_SHARE), "limit um2": AREA_UM2}


def capacitances(design, mim, caps):
    alphas = {corner: capacitance.ratios(design.totals[corner]) for corner in CORNERS}
    return {"parts at tt fF": design.parts["tt"],
            "totals fF": design.totals,
            "drawn at tt fF": design.array.drawn_ff(mim[caps["tt"]]),
            "ratios": alphas,
            "steps": capacitance.steps(design.array, mim[caps["tt"]], design.totals["tt"]),
            "cap corner": caps}


def hold_check(base, centre, gain, sense):
    """largest |x| during the auto-zero phase with the integrator alone and with the fast mode"""
    result = {}
    for name, proportional in (("integrator alone", 0.0), ("proportional and integral", PROPORTIONAL)):
        circuit = with_servo(base, centre, gain, sense_offset=sense)
        circuit = circuit.replace(servo=dataclasses.replace(circuit.servo, proportional=proportional))
        step = orbit.period(centre.beta) / orbit.STEPS_PER_PERIOD
        with np.errstate(over="ignore", invalid="ignore"):
            _, record, _ = model.run_phases(circuit, np.zeros(4), step,
                                            [(model.AUTOZERO, servo.AUTOZERO_PERIODS * orbit.STEPS_PER_PERIOD)], 10)
        x = record[:, 0]
        result[name] = float(np.nanmax(np.abs(x))) if np.all(np.isfinite(x)) else float("inf")
    return result


def corner_runs(design, figures, gain):
    """each corner released after the auto-zero with one sigma of the stand-in sense offset, and opened
    from the release point with no offset and no servo"""
    circuits, energies, opened = [], [], []
    for corner in CORNERS:
        circuit, energy = designs.corner_circuit(design, figures, corner)
        # a sense offset of one sigma of the stand-in moves the release point off the equilibrium
        circuits.append(with_servo(circuit, design.centre, gain, sense_offset=sense_sigma(figures, corner) / energy))
        opened.append(with_servo(circuit, design.centre, gain))
        energies.append(energy)
    outcome = servo.release(model.stack(circuits), design.centre.beta, 0.0, "autozero")
    released = servo.release(model.stack(opened), design.centre.beta, 0.0, "none")
    return {corner: {"E mV": energy, "double scroll": bool(scroll),
                     "verdict": describe(verdict, float("nan")).split(", peak")[0],
                     "open from the release": describe(free, float("nan")).split(", peak")[0]}
            for corner, energy, scroll, verdict, free in zip(CORNERS, energies, outcome.scroll, outcome.verdicts,
                                                             released.verdicts)}


def basin(design, figures):
    """release at the origin against a start near -7.5 E on all three nodes without the reset"""
    circuit, _ = designs.corner_circuit(design, figures, "tt")
    state = np.zeros((4, 2))
    state[:3, 0] = [orbit.RELEASE[0], 0.0, 0.0]
    state[:3, 1] = -7.5
    step = orbit.period(design.centre.beta) / orbit.STEPS_PER_PERIOD
    times, record, _ = model.run_phases(circuit, state, step, [(model.OPEN, orbit.PERIODS * orbit.STEPS_PER_PERIOD)],
                                        orbit.RECORD_EVERY)
    swing = orbit.swings(record[:, :3])["x"]
    return {name: describe(verdict, swing[index]) for index, (name, verdict) in
            enumerate(zip(("from the origin", "from -7.5 E"), orbit.judge(times, record[:, 0])))}, (times, record)


def servo_sweep(design, figures, gain, offsets=np.round(np.arange(-0.09, 0.0801, 0.01), 3)):
    """the slow servo alone, started at each s, as a constant offset of the resistor OTA on v1"""
    circuit, _ = designs.corner_circuit(design, figures, "tt")
    circuits = []
    for offset in offsets:
        otas = dict(circuit.otas)
        otas["R1"] = otas["R1"].replace(offset=-offset)
        circuits.append(with_servo(circuit.replace(otas=otas), design.centre, gain))
    stacked = model.stack(circuits)
    outcome = servo.release(stacked, design.centre.beta, model.offset_sum(stacked), "servo")
    return {"s": offsets, "residual": outcome.residual, "double scroll": outcome.scroll,
            "settle periods": outcome.settle}


def rms_kept(residual, scroll):
    kept = residual[scroll]
    return float(np.sqrt(np.mean(kept ** 2))) if kept.size else None


def time_constants(design, figures, split, gain, correction_ua, periods=(25, 50, 100, 200), count=10, seed=SEED):
    """ripple and residual of the auto-zero and slow servo for longer slow time constants at tt"""
    normal = draws(count, seed)
    energy = model.breakpoint_mv(figures, "tt")
    circuits = []
    for slow in periods:
        for index in range(count):
            sample = sampled(design, figures, split, "tt", gain, normal, index, correction_ua=correction_ua)
            sample.servo.integral_slow = sample.servo.integral_slow * SLOW_PERIODS / slow
            circuits.append(sample)
    outcome = run_columns(circuits, design.centre.beta, ("autozero",))["autozero"]
    table = {}
    for number, slow in enumerate(periods):
        part = slice(number * count, (number + 1) * count)
        table[slow] = {"double scroll": int(outcome.scroll[part].sum()), "samples": count,
                       "ripple mV": float(np.median(outcome.ripple[part]) * energy),
                       "residual s rms": rms_kept(outcome.residual[part], outcome.scroll[part])}
    return table


def summary(outcomes, energy):
    table = {}
    for case, outcome in outcomes.items():
        # a sample that left the double scroll has no meaningful residual, so only the kept ones count
        kept = outcome.residual[outcome.scroll]
        table[case] = {
            "double scroll": int(outcome.scroll.sum()),
            "residual s rms": float(np.sqrt(np.mean(kept ** 2))) if kept.size else None,
            "residual s worst": float(np.abs(kept).max()) if kept.size else None,
            "ripple mV": float(np.median(outcome.ripple) * energy),
            "settle periods median": float(np.median(outcome.settle[outcome.scroll])) if outcome.scroll.any() else None,
            "settle periods worst": float(np.max(outcome.settle[outcome.scroll])) if outcome.scroll.any() else None,
            "servo residual worst": float(np.abs(outcome.servo_residual).max()),
        }
    return table


def plots(output, centre, ratio, margins_grid, attractor, outcomes):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    note = "generated by model/study.py"

    a_values, b_values, verdict = margins_grid
    figure, axes = plt.subplots(figsize=(5.5, 4.5))
    axes.pcolormesh(b_values, a_values, verdict, cmap="Greys_r", vmin=0, vmax=1, shading="nearest")
    axes.plot(centre.b, centre.a, "r+", markersize=14)
    axes.set_xlabel("b")
    axes.set_ylabel("a")
    axes.set_title(f"double scroll (white), alpha {centre.alpha:.3g}, beta {centre.beta:.3g}", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.savefig(output / "region.png", dpi=100)
    plt.close(figure)

    times, record = attractor
    window = record[record.shape[0] // 4:, :, 0]
    figure, axes = plt.subplots(figsize=(5.5, 4.5))
    axes.plot(window[:, 0], -ratio * window[:, 2], linewidth=0.3)
    axes.set_xlabel("x = (v1 - vgnd) / E")
    axes.set_ylabel("z = -(gd / gR) (v3 - vgnd) / E")
    axes.set_title("attractor at the centre, bounded OTAs at tt", fontsize=9)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.savefig(output / "attractor.png", dpi=100)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    width = 1.0 / (len(CASES) + 1)
    positions = np.arange(len(outcomes))
    for number, case in enumerate(CASES):
        counts = [int(outcomes[corner][case].scroll.sum()) for corner in outcomes]
        axes.bar(positions + number * width, counts, width, label=case)
    axes.set_xticks(positions + width, list(outcomes))
    axes.set_ylim(0, SAMPLES + 2)
    axes.set_ylabel(f"double scroll of {SAMPLES} samples")
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.savefig(output / "montecarlo.png", dpi=100)
    plt.close(figure)


def region_grid(centre, count=21, span=0.15):
    a_values = centre.a * (1 + np.linspace(-span, span, count))
    b_values = centre.b * (1 + np.linspace(-span, span, count))
    grid_a, grid_b = np.meshgrid(a_values, b_values, indexing="ij")
    verdicts, _ = orbit.evaluate(centre.alpha, centre.beta, grid_a.ravel(), grid_b.ravel(),
                                 loss=region.loss(centre.beta, centre.quality), design_beta=centre.beta)
    return a_values, b_values, orbit.scroll(verdicts).reshape(grid_a.shape).astype(float)


def load_inputs(arguments):
    """figures, nres figures, cell figures, offset split, MIM sections and cap corners; any missing
    or garbled input raises"""
    try:
        figures = flatten(ota_figures.load(arguments.figures))
        nres = ota_figures.load_nres(arguments.nres)
        cells = ota_figures.load_cells(arguments.cells)
        split = split_table.load(arguments.split)
        mim = capacitance.kit_mim()
        caps = capacitance.cap_corners()
    except (ota_figures.FiguresError, split_table.TableError, capacitance.CapacitanceError) as error:
        raise StudyError(str(error)) from None
    missing = [corner for corner in CORNERS if corner not in caps]
    if missing:
        raise StudyError(f"the specification has no corner {', '.join(missing)}")
    return figures, nres, cells, split, mim, caps


def main(argv=None):
    parser = argparse.ArgumentParser(description="design-centre study of the oscillator")
    parser.add_argument("--figures", default=str(FIGURES), help="OTA figures of a sign-off run")
    parser.add_argument("--nres", default=str(NRES), help="nres figures of a sign-off run")
    parser.add_argument("--cells", default=str(CELLS), help="cell areas of a sign-off run")
    parser.add_argument("--split", default=str(SPLIT), help="window and current parts of the OTA offsets")
    parser.add_argument("--output", default=str(OUTPUT), help="folder for results and plots")
    parser.add_argument("--benchmark", action="store_true", help="time the Monte Carlo at tt only")
    arguments = parser.parse_args(argv)
    try:
        inputs = load_inputs(arguments)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    stamp = {"commit": commit(), "date": time.strftime("%Y-%m-%d"), "cores": os.cpu_count()}
    print(f"study at commit {stamp['commit']} on {stamp['date']}, {stamp['cores']} cores")
    if arguments.benchmark:
        return benchmark(inputs, output, stamp)
    return run(inputs, output, stamp)


def rebuild(results, inputs):
    """the design of the last study's centre"""
    figures, nres, _, _, mim, caps = inputs
    centre = region.Centre(**results["centre"]["centre"])
    return designs.build(centre, results["centre"]["ratio"], bias_target(figures), nres, mim, caps)


def benchmark(inputs, output, stamp):
    """the Monte Carlo of 30 samples at tt, at the centre, gain and correction range of the last study"""
    path = output / "results.json"
    try:
        last = json.loads(path.read_text())
        design = rebuild(last, inputs)
        gain = last["detector gain"]
        correction = last["targets"]["servo"]["correction range uA"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"study: the benchmark needs the results of a study in {path}: {error}", file=sys.stderr)
        return 2
    figures, _, _, split, _, _ = inputs
    start = time.perf_counter()
    outcomes = monte_carlo(design, bias_target(figures), split, gain, correction, corners=("tt",))["tt"]
    counts = ", ".join(f"{case} {int(outcome.scroll.sum())}" for case, outcome in outcomes.items())
    print(f"benchmark: Monte Carlo of {SAMPLES} samples at tt in three cases ({counts} double scroll), "
          f"{time.perf_counter() - start:.1f} s on a machine with {stamp['cores']} cores")
    return 0


def run(inputs, output, stamp):
    figures, nres, cells, split, mim, caps = inputs
    target = bias_target(figures)
    limits = hot_limits(figures)
    results = {"generated": "by model/study.py (make study), edits are overwritten", "run": stamp,
               "limits": limits}
    clock = time.perf_counter()

    _, kept = screen(limits)
    results["screen"] = {"centres": int(np.prod([len(values) for values in GRID.values()])), "kept": len(kept),
                         "quality": SCREEN_QUALITY, "seconds": time.perf_counter() - clock}
    print(f"screen: {results['screen']}")
    if not kept:
        print("study: no centre of the grid is double scroll within the swing limits", file=sys.stderr)
        return 1
    finalists = assess(kept[:FINALISTS], limits, (target, nres, mim, caps))
    if not finalists:
        print("study: no finalist has a design", file=sys.stderr)
        return 1
    _, local = screen(limits, refine(finalists[0].margins.centre))
    results["refine"] = {"centres": len(REFINE) ** 4, "kept": len(local)}
    finalists = sorted(finalists + assess(local[:FINALISTS], limits, (target, nres, mim, caps)),
                       key=lambda item: (-item.left, -item.margins.smallest))
    print(f"refine: {results['refine']}")
    checked = robust(finalists, target, split)
    best = checked[0][0]
    design = best.design
    centre = design.centre
    results["finalists"] = [{"centre": item.margins.centre, "smallest": item.margins.smallest, "left": item.left,
                             "edges": item.margins.edges, "swing": item.margins.swing,
                             "quality": item.design.quality} for item in finalists]
    results["finalist monte carlo"] = [{"centre": item.margins.centre, "left": item.left, "detector gain": gain,
                                        "autozero kept": kept, "quality window": window,
                                        "largest corner quality": max(item.design.quality.values()),
                                        "quality holds": quality_holds(window, item.design.quality)}
                                       for item, gain, kept, window in checked]
    print(f"finalists: {[(item.margins.centre.label(), sum(kept.values()), window) for item, _, kept, window in checked]}")
    references = region.scan(list(REFERENCES.values()), directions=DIRECTIONS)
    results["references"] = {name: {"centre": result.centre, "scroll": result.scroll, "smallest": result.smallest,
                                    "edges": result.edges, "swing": result.swing,
                                    "feasible": feasible(result.swing, limits)}
                             for name, result in zip(REFERENCES, references)}
    window = checked[0][3]
    largest = max(design.quality.values())
    results["centre"] = {"centre": centre, "smallest": best.margins.smallest, "left after corners": best.left,
                         "limiting": best.margins.limiting(), "edges": best.margins.edges,
                         "swing": best.margins.swing, "ratio": design.ratio, "values": design.values,
                         "deviations": best.drifts}
    results["quality"] = {
        "at tt": centre.quality, "corners": design.quality, "bare gyrator": design.bare,
        "resonance Hz": design.resonance, "loss uA/V": design.gl_us,
        "window": window, "largest corner": largest,
        "holds": quality_holds(window, design.quality),
        "window in 1/Q": None if window is None else (1 / window[1], 1 / window[0]),
        "spread in 1/Q": 1 / min(design.quality.values()) - 1 / largest,
        "bare spread in 1/Q": max(1 / value for value in design.bare.values())
        - min(1 / value for value in design.bare.values()),
    }
    print(f"centre: {centre.label()}, smallest distance {best.margins.smallest}, left after corners {best.left}, "
          f"ratio {design.ratio:.3f}, Q window {window}")
    results["capacitances"] = capacitances(design, mim, caps)

    base, energy = designs.corner_circuit(design, target, "tt")
    gain = checked[0][1]
    results["detector gain"] = gain
    pure = with_servo(base, centre, gain)
    pure = pure.replace(servo=dataclasses.replace(pure.servo, proportional=0.0))
    results["autozero growth per period"] = {
        "integrator alone": servo.growth(pure, model.AUTOZERO) * orbit.period(centre.beta),
        "proportional and integral": servo.growth(with_servo(base, centre, gain), model.AUTOZERO)
        * orbit.period(centre.beta),
    }
    results["autozero hold"] = hold_check(base, centre, gain, sense_sigma(figures, "tt") / energy)
    results["corners"] = {"stand-in bias": corner_runs(design, figures, gain),
                          "bias target": corner_runs(design, target, gain)}
    results["basin"], attractor = basin(design, target)
    results["servo sweep"] = servo_sweep(design, target, gain)

    correction = correction_range_ua(design, split, target)
    sigma_s = max(designs.offset_sigma_s(split, target, centre, corner) for corner in CORNERS)
    start = time.perf_counter()
    outcomes = monte_carlo(design, target, split, gain, correction)
    results["monte carlo seconds"] = time.perf_counter() - start
    results["monte carlo"] = {corner: summary(cases, model.breakpoint_mv(target, corner))
                              for corner, cases in outcomes.items()}
    results["offset s sigma"] = {corner: designs.offset_sigma_s(split, target, centre, corner) for corner in CORNERS}
    print(f"monte carlo: {({corner: {case: row['double scroll'] for case, row in table.items()} for corner, table in results['monte carlo'].items()})} "
          f"in {results['monte carlo seconds']:.1f} s")
    results["slow time constants"] = time_constants(design, target, split, gain, correction)

    servo_gm = correction * 1e-6 / CS_SWING_V
    results["leakage sweep"] = leakage_sweep(design, target, split, gain, correction, servo_gm)
    leakage = largest_passing(results["leakage sweep"])
    results["sense sweep"] = sense_sweep(design, target, split, gain, correction)
    sense = largest_passing(results["sense sweep"])
    print(f"sweeps: leakage {results['leakage sweep']}, sense {results['sense sweep']}")

    results["budget"] = budget(best, outcomes, target)
    swings = swings_hot(design, target, gain)
    results["swings at the hot corners mV"] = swings
    results["targets"] = {
        "circuit": dict(design.values, gl=design.gl_us * 1e-6),
        "otas": ota_targets(design, figures, split, swings, best.margins.smallest),
        "servo": servo_targets(design, target, gain, sigma_s, correction, min(best.margins.edges["s"]), leakage,
                               sense),
        "supply": supply(figures),
        "area": area(design, cells, mim),
    }
    results["outside equations"] = outside_effects()
    plots(output, centre, design.ratio, region_grid(centre), attractor, outcomes)
    results["seconds"] = time.perf_counter() - clock
    write_json(output / "results.json", results)
    print(f"study: {results['seconds']:.0f} s, results in {output / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
