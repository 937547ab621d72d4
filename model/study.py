#!/usr/bin/env python3
import argparse
import dataclasses
import itertools
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

import circuit as model
import normalise
import orbit
import ota_figures
import region
import servo

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "model" / "ota_figures.csv"
OUTPUT = ROOT / "doc" / "study"

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
HOT = ("ff_hot", "sf_hot")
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
FINALISTS = 6

REFERENCES = {
    "classic set": region.Centre(15.6, 28.58, -8 / 7, -5 / 7),
    "Table I, R scaled by 1.12": region.Centre(13.33, 18.56 * 1.12 ** 2, -1.365 * 1.12, -0.7175 * 1.12),
}

# circuit choices
RESONANCE_HZ = 50e3
EXTERNAL_PF = 0.2
SERVO_OTA = "arkos_ota_r"
PROPORTIONAL = 3.0
INTEGRAL_PERIODS = 3.0
SLOW_PERIODS = 50.0
SENSE_RANGE = 2.0
SENSE_SIGMA_MV = 2.2
CS_PF = 10.0
CS_SWING_V = 0.25
RATIO_MARGIN = 1.15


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
    return [region.Centre(centre.alpha * f1, centre.beta * f2, centre.a * f3, centre.b * f4)
            for f1, f2, f3, f4 in itertools.product(REFINE, repeat=4)]


def screen(limits, centres=None):
    centres = centres or [region.Centre(*values) for values in itertools.product(*GRID.values())]
    results = region.scan(centres, steps=SCREEN_STEPS, offsets=SCREEN_OFFSETS)
    kept = [result for result in results if result.scroll and feasible(result.swing, limits)]
    kept.sort(key=lambda result: (-result.smallest, -sum(map(sum, result.edges.values()))))
    return results, kept


def choose(finalists):
    full = region.scan([result.centre for result in finalists])
    full.sort(key=lambda result: (-result.smallest, -sum(map(sum, result.edges.values()))))
    return full


def circuit_values(centre, ratio, figures):
    energy = model.breakpoint_mv(figures, "tt") * 1e-3
    # gc and gd stay at the built gyrator OTA, so the swing of z sets gR
    gr = figures[("arkos_ota_g", "tt")]["gm_us"] * 1e-6 / ratio
    c2 = np.sqrt(centre.beta) * gr / (2 * np.pi * RESONANCE_HZ)
    c3 = ratio ** 2 * c2 / centre.beta
    values = normalise.circuit(centre.alpha, centre.beta, centre.a, centre.b, energy, c2, c3, gr=gr)
    return {"C1": values.c1, "C2": values.c2, "C3": values.c3, "L": values.inductance, "R": values.resistance,
            "gA": values.ga, "gB": values.gb, "gR": values.gr, "gc": values.gc, "gd": values.gd,
            "E": values.breakpoint, "resonance": values.resonance}


def corner_circuit(centre, ratio, figures, corner, values):
    circuit, drawn, energy = model.bounded_circuit(
        centre.alpha, centre.beta, centre.a, centre.b, ratio, figures, corner, values["C2"] * 1e12,
        loss=region.loss(centre.beta, centre.quality) * ratio ** 2 / centre.beta,
        external_pf=EXTERNAL_PF, extra_v1_ff=servo_load(figures))
    return circuit, drawn, energy


def servo_load(figures):
    """the servo's sense input and correction output on v1, taken as one OTA R each"""
    row = figures[(SERVO_OTA, "tt")]
    return row["cin_ff"] + row["cout_ff"]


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


def sample_offsets(figures, count, seed):
    """input offsets of the six OTAs and the sense OTA in units of E at tt, fixed seed"""
    energy = model.breakpoint_mv(figures, "tt")
    generator = np.random.default_rng(seed)
    offsets = {}
    for name in model.OTAS:
        sigma = figures[("arkos_ota_" + model.CELLS[name], "tt_samples")]["offset_sigma_mv"]
        offsets[name] = generator.normal(0.0, sigma, count) / energy
    offsets["sense"] = generator.normal(0.0, SENSE_SIGMA_MV, count) / energy
    return offsets


def monte_carlo(centre, ratio, figures, values, gain, seed=SEED, count=SAMPLES):
    circuit, _, energy = corner_circuit(centre, ratio, figures, "tt", values)
    offsets = sample_offsets(figures, count, seed)
    otas = {name: ota.replace(offset=offsets[name]) for name, ota in circuit.otas.items()}
    sampled = with_servo(circuit.replace(otas=otas), centre, gain, sense_offset=offsets["sense"])
    total = model.offset_sum(sampled)
    outcomes = {case: servo.release(sampled, centre.beta, total, case) for case in CASES}
    return offsets, total, outcomes, energy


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="design-centre study of the oscillator")
    parser.add_argument("--figures", default=str(FIGURES), help="OTA figures of a sign-off run")
    parser.add_argument("--output", default=str(OUTPUT), help="folder for results and plots")
    parser.add_argument("--benchmark", action="store_true", help="time the 30-sample Monte Carlo only")
    args = parser.parse_args(argv)
    try:
        figures = flatten(ota_figures.load(args.figures))
    except ota_figures.FiguresError as error:
        print(f"study: {error}", file=sys.stderr)
        return 2
    output = pathlib.Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    stamp = {"commit": commit(), "date": time.strftime("%Y-%m-%d"), "cores": os.cpu_count()}
    print(f"study at commit {stamp['commit']} on {stamp['date']}, {stamp['cores']} cores")
    return run(figures, output, stamp, args.benchmark)


def bias_target(figures):
    """figures with OTA A's gm following the degenerated OTAs over the corners, as a tail current
    proportional to UT over the degeneration's poly resistor gives"""
    changed = {key: dict(row) for key, row in figures.items()}
    for corner in CORNERS:
        drift = figures[("arkos_ota_r", corner)]["gm_us"] / figures[("arkos_ota_r", "tt")]["gm_us"]
        changed[("arkos_ota_a", corner)]["gm_us"] = figures[("arkos_ota_a", "tt")]["gm_us"] * drift
    return changed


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


def share(deviation, edges, name):
    """deviation along one parameter as a fraction of the distance to the edge on its side"""
    minus, plus = edges[name]
    room = plus if deviation > 0 else minus
    if deviation == 0:
        return 0.0
    return float("inf") if room == 0 else abs(deviation) / room


def budget(centre, ratio, margins, figures, values, outcome):
    rows = {}
    nominal = {"alpha": centre.alpha, "beta": centre.beta, "a": centre.a, "b": centre.b}
    worst = 0.0
    for corner in CORNERS:
        circuit, _, _ = corner_circuit(centre, ratio, figures, corner, values)
        params = effective(circuit)
        deviation = {key: params[key] / nominal[key] - 1 for key in nominal}
        shares = {key: share(deviation[key], margins.edges, key) for key in nominal}
        rows[corner] = {"parameters": params, "deviation": deviation, "shares": shares}
        if corner != "tt":
            tt = rows["tt"]["parameters"]
            drift = {key: params[key] / tt[key] - 1 for key in nominal}
            rows[corner]["drift"] = drift
            worst = max(worst, max(share(drift[key], margins.edges, key) for key in nominal))
    residual = outcome.residual
    mismatch = 3 * float(np.std(residual))
    s_room = min(margins.edges["s"])
    tt = rows["tt"]
    output = max(tt["shares"][key] for key in ("a", "b"))
    return {
        "corners": rows,
        "corner share": worst,
        "mismatch 3 sigma s": mismatch,
        "mismatch share": mismatch / s_room if s_room else float("inf"),
        "output conductance share at tt": output,
    }


def ota_targets(centre, ratio, swing, limits, figures, smallest):
    energy_hot = min(model.breakpoint_mv(figures, corner) for corner in HOT)
    output = {}
    room = {
        "B": (limits["b"] - swing["x"]) * energy_hot,
        "R": (limits["r"] - swing["x-y"]) * energy_hot,
        "G": (limits["g"] - max(swing["y"], swing["z"] / ratio)) * energy_hot,
    }
    conductance_v1 = (centre.b - centre.a) + (-centre.b) + 1.0
    for name, cell in (("A", "a"), ("B", "b"), ("R", "r"), ("G", "g")):
        swing_mv = {"A": None, "B": swing["x"], "R": swing["x-y"], "G": max(swing["y"], swing["z"] / ratio)}[name]
        output[name] = {
            "range_mv": None if swing_mv is None else swing_mv * energy_hot,
            "offset_3sigma_mv": None if name == "A" else max(room[name], 0.0),
            "gain": conductance_v1 / (abs(centre.a) * smallest / 6) if smallest else float("inf"),
        }
    return output


def servo_targets(centre, values, figures, gain, sigma_s, smallest_s):
    energy = model.breakpoint_mv(figures, "tt") * 1e-3
    cold = min(model.breakpoint_mv(figures, corner) for corner in CORNERS) * 1e-3
    gr = values["gR"]
    resistance = 1 / gr
    period_s = 1 / RESONANCE_HZ
    correction = 4 * sigma_s * energy * gr
    transconductance = correction / CS_SWING_V
    integral_slow = 1 / (gain * SLOW_PERIODS * orbit.period(centre.beta))
    sense_slow = CS_PF * 1e-12 * integral_slow / (transconductance * resistance ** 2 * values["C2"])
    tolerated = smallest_s / 3
    return {
        "correction range uA": correction * 1e6,
        "correction transconductance uA/V": transconductance * 1e6,
        "proportional conductance uA/V": PROPORTIONAL * gr * 1e6,
        "fast integral time constant us": INTEGRAL_PERIODS * period_s * 1e6,
        "slow time constant periods": SLOW_PERIODS,
        "slow time constant us": SLOW_PERIODS * period_s * 1e6,
        "sense transconductance, slow mode nA/V": sense_slow * 1e9,
        "sense offset 3 sigma mV": tolerated / abs(1 + centre.a) * cold * 1e3,
        "auto-zero periods": servo.AUTOZERO_PERIODS,
        "auto-zero us": servo.AUTOZERO_PERIODS * period_s * 1e6,
        "leakage limit pA": tolerated * energy * sense_slow * gain * 1e12,
        "Cs pF": CS_PF,
    }


def area_left(values):
    per_pf = 864.0
    capacitors = (values["C1"] + values["C2"] + values["C3"]) * 1e12
    return {
        "capacitors pF": capacitors,
        "array um2": capacitors * per_pf,
        "left for Cs um2": 150000 * 0.8 - capacitors * per_pf - 30000,
    }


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


def corner_runs(centre, ratio, figures, values, gain):
    circuits, energies = [], []
    for corner in CORNERS:
        circuit, _, energy = corner_circuit(centre, ratio, figures, corner, values)
        # a sense offset of one sigma moves the release point off the equilibrium
        circuits.append(with_servo(circuit, centre, gain, sense_offset=SENSE_SIGMA_MV / energy))
        energies.append(energy)
    outcome = servo.release(model.stack(circuits), centre.beta, 0.0, "autozero")
    return {corner: {"E mV": energy, "double scroll": bool(scroll),
                     "verdict": describe(verdict, float("nan")).split(", peak")[0]}
            for corner, energy, scroll, verdict in zip(CORNERS, energies, outcome.scroll, outcome.verdicts)}


def basin(centre, ratio, figures, values):
    """release at the origin against a start near -7.5 E on all three nodes without the reset"""
    circuit, _, _ = corner_circuit(centre, ratio, figures, "tt", values)
    state = np.zeros((4, 2))
    state[:3, 0] = [orbit.RELEASE[0], 0.0, 0.0]
    state[:3, 1] = -7.5
    step = orbit.period(centre.beta) / orbit.STEPS_PER_PERIOD
    times, record, _ = model.run_phases(circuit, state, step, [(model.OPEN, orbit.PERIODS * orbit.STEPS_PER_PERIOD)],
                                        orbit.RECORD_EVERY)
    swing = orbit.swings(record[:, :3])["x"]
    return {name: describe(verdict, swing[index]) for index, (name, verdict) in
            enumerate(zip(("from the origin", "from -7.5 E"), orbit.judge(times, record[:, 0])))}, (times, record)


def servo_sweep(centre, ratio, figures, values, gain, offsets=np.round(np.arange(-0.09, 0.0801, 0.01), 3)):
    """the slow servo alone, started at each s, as a constant offset of the resistor OTA on v1"""
    circuit, _, _ = corner_circuit(centre, ratio, figures, "tt", values)
    circuits = []
    for offset in offsets:
        otas = dict(circuit.otas)
        otas["R1"] = otas["R1"].replace(offset=-offset)
        circuits.append(with_servo(circuit.replace(otas=otas), centre, gain))
    stacked = model.stack(circuits)
    outcome = servo.release(stacked, centre.beta, model.offset_sum(stacked), "servo")
    return {"s": offsets, "residual": outcome.residual, "double scroll": outcome.scroll,
            "settle periods": outcome.settle}


def time_constants(centre, ratio, figures, values, gain, periods=(25, 50, 100, 200), count=10, seed=SEED):
    """ripple and residual of the auto-zero and slow servo for longer slow time constants"""
    circuit, _, energy = corner_circuit(centre, ratio, figures, "tt", values)
    offsets = sample_offsets(figures, count, seed)
    otas = {name: ota.replace(offset=offsets[name]) for name, ota in circuit.otas.items()}
    circuits = []
    for slow in periods:
        sampled = with_servo(circuit.replace(otas=otas), centre, gain, sense_offset=offsets["sense"])
        sampled.servo.integral_slow = sampled.servo.integral_slow * SLOW_PERIODS / slow
        circuits.append(sampled)
    stacked = model.stack([item.replace(otas={name: ota.replace(offset=np.asarray(ota.offset)[index])
                                               for name, ota in item.otas.items()},
                                        servo=dataclasses.replace(item.servo,
                                                                  sense_offset=offsets["sense"][index]))
                           for item in circuits for index in range(count)])
    outcome = servo.release(stacked, centre.beta, model.offset_sum(stacked), "autozero")
    table = {}
    for number, slow in enumerate(periods):
        part = slice(number * count, (number + 1) * count)
        table[slow] = {"double scroll": int(outcome.scroll[part].sum()), "samples": count,
                       "ripple mV": float(np.median(outcome.ripple[part]) * energy),
                       "residual s rms": float(np.sqrt(np.mean(outcome.residual[part] ** 2)))}
    return table


def summary(outcomes, energy):
    table = {}
    for case, outcome in outcomes.items():
        table[case] = {
            "double scroll": int(outcome.scroll.sum()),
            "residual s rms": float(np.sqrt(np.mean(outcome.residual ** 2))),
            "residual s worst": float(np.abs(outcome.residual).max()),
            "ripple mV": float(np.median(outcome.ripple) * energy),
            "settle periods median": float(np.median(outcome.settle[outcome.scroll])) if outcome.scroll.any() else None,
            "settle periods worst": float(np.max(outcome.settle[outcome.scroll])) if outcome.scroll.any() else None,
            "servo residual worst": float(np.abs(outcome.servo_residual).max()),
        }
    return table


def plots(output, centre, ratio, margins_grid, attractor, offsets_total, outcomes):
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

    figure, axes = plt.subplots(figsize=(6.5, 4.5))
    index = np.arange(offsets_total.size)
    for offset, (case, outcome) in zip((-0.25, 0.0, 0.25), outcomes.items()):
        good = outcome.scroll
        axes.scatter(index[good] + offset, np.abs(outcome.residual[good]) + 1e-5, marker="o", s=14,
                     label=f"{case}: double scroll {good.sum()} of {good.size}")
        axes.scatter(index[~good] + offset, np.abs(outcome.residual[~good]) + 1e-5, marker="x", s=18,
                     color=axes.collections[-1].get_facecolor()[0])
    axes.set_yscale("log")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|residual s| (x: not double scroll)")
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


def benchmark(figures, output, stamp):
    """the 30-sample Monte Carlo alone, at the centre and detector gain of the last study"""
    path = output / "results.json"
    try:
        last = json.loads(path.read_text())
        centre = region.Centre(**last["centre"]["centre"])
        ratio, gain = last["centre"]["ratio"], last["detector gain"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"study: the benchmark needs the results of a study in {path}: {error}", file=sys.stderr)
        return 2
    values = circuit_values(centre, ratio, figures)
    start = time.perf_counter()
    _, _, outcomes, _ = monte_carlo(centre, ratio, figures, values, gain)
    counts = ", ".join(f"{case} {int(outcome.scroll.sum())}" for case, outcome in outcomes.items())
    print(f"benchmark: Monte Carlo of {SAMPLES} samples in three cases ({counts} double scroll), "
          f"{time.perf_counter() - start:.1f} s on a machine with {stamp['cores']} cores")
    return 0


def run(figures, output, stamp, benchmark_only):
    limits = hot_limits(figures)
    results = {"generated": "by model/study.py (make study), edits are overwritten", "run": stamp, "limits": limits}
    clock = time.perf_counter()

    if benchmark_only:
        return benchmark(figures, output, stamp)

    _, kept = screen(limits)
    results["screen"] = {"centres": int(np.prod([len(values) for values in GRID.values()])), "kept": len(kept),
                         "seconds": time.perf_counter() - clock}
    print(f"screen: {results['screen']}")
    if not kept:
        print("study: no centre of the grid is double scroll within the swing limits", file=sys.stderr)
        return 1
    finalists = choose(kept[:FINALISTS])
    _, local = screen(limits, refine(finalists[0].centre))
    results["refine"] = {"centres": len(REFINE) ** 4, "kept": len(local)}
    finalists = sorted(finalists + choose(local[:FINALISTS]),
                       key=lambda result: (-result.smallest, -sum(map(sum, result.edges.values()))))
    print(f"refine: {results['refine']}")
    best = finalists[0]
    centre = best.centre
    results["finalists"] = [{"centre": result.centre, "smallest": result.smallest, "edges": result.edges,
                             "swing": result.swing} for result in finalists]
    references = region.scan(list(REFERENCES.values()))
    results["references"] = {name: {"centre": result.centre, "scroll": result.scroll, "smallest": result.smallest,
                                    "edges": result.edges, "swing": result.swing,
                                    "feasible": feasible(result.swing, limits)}
                             for name, result in zip(REFERENCES, references)}
    ratio = gyrator_ratio(best.swing, limits)
    values = circuit_values(centre, ratio, figures)
    results["centre"] = {"centre": centre, "smallest": best.smallest, "limiting": best.limiting(),
                         "edges": best.edges, "swing": best.swing, "ratio": ratio, "values": values}
    print(f"centre: {centre.label()}, smallest distance {best.smallest}, ratio {ratio:.3f}")

    base, drawn, energy = corner_circuit(centre, ratio, figures, "tt", values)
    results["drawn pF"] = drawn
    gain, means = servo.detector_gain(with_servo(base, centre, 1.0), centre.beta)
    results["detector gain"] = gain
    pure = with_servo(base, centre, gain)
    pure = pure.replace(servo=dataclasses.replace(pure.servo, proportional=0.0))
    results["autozero growth per period"] = {
        "integrator alone": servo.growth(pure, model.AUTOZERO) * orbit.period(centre.beta),
        "proportional and integral": servo.growth(with_servo(base, centre, gain), model.AUTOZERO)
        * orbit.period(centre.beta),
    }
    results["autozero hold"] = hold_check(base, centre, gain, SENSE_SIGMA_MV / energy)

    target = bias_target(figures)
    results["corners"] = {"stand-in bias": corner_runs(centre, ratio, figures, values, gain),
                          "bias target": corner_runs(centre, ratio, target, values, gain)}
    results["basin"], attractor = basin(centre, ratio, figures, values)
    results["servo sweep"] = servo_sweep(centre, ratio, figures, values, gain)
    results["slow time constants"] = time_constants(centre, ratio, figures, values, gain)

    start = time.perf_counter()
    offsets, total, outcomes, energy = monte_carlo(centre, ratio, figures, values, gain)
    results["monte carlo seconds"] = time.perf_counter() - start
    results["monte carlo"] = summary(outcomes, energy)
    results["offset s sigma"] = float(np.std(total))
    print(f"monte carlo: {results['monte carlo']} in {results['monte carlo seconds']:.1f} s")

    results["budget"] = {"stand-in bias": budget(centre, ratio, best, figures, values, outcomes["autozero"]),
                         "bias target": budget(centre, ratio, best, target, values, outcomes["autozero"])}
    sigma_s = max(results["offset s sigma"] * model.breakpoint_mv(figures, "tt") / model.breakpoint_mv(figures, corner)
                  for corner in CORNERS)
    results["targets"] = {
        "circuit": values,
        "otas": ota_targets(centre, ratio, best.swing, limits, figures, best.smallest),
        "servo": servo_targets(centre, values, figures, gain, sigma_s, min(best.edges["s"])),
        "area": area_left(values),
    }
    results["outside equations"] = outside_effects()
    plots(output, centre, ratio, region_grid(centre), attractor, total, outcomes)
    results["seconds"] = time.perf_counter() - clock
    write_json(output / "results.json", results)
    print(f"study: {results['seconds']:.0f} s, results in {output / 'results.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
