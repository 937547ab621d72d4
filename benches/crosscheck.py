#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = r"[@A-Za-z_][\w.\[\]()@]*"
FIGURE = re.compile(rf"^\s*({NAME})\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|inf)", re.I)
UNMEASURED = (re.compile(rf"^\s*not measured:\s*({NAME})\s*(?:,\s*(.*?))?\s*$"),
              re.compile(rf"^\s*error:\s*({NAME})\s+not measured\b[\s,]*(.*?)\s*$"))
FAILED = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.M)
GM_BAND = (0.9, 1.1)
SIGMA_BAND = (0.67, 1.5)
SLOPE_BAND = (0.85, 1.15)
BREAKPOINT_BAND = (0.85, 1.15)


def settled_tanh(passes=20):
    """x = E / s of a tanh s tanh(v / s) as the nres bench settles it: the slope at x is the
    mean of the slopes at 0 and at 2.5 x. Returns x and the slope at 2.5 x over the slope at 0."""
    x = math.acosh(math.sqrt(2))
    for _ in range(passes):
        tail = 1 / math.cosh(2.5 * x) ** 2
        x = math.acosh(math.sqrt(2 / (1 + tail)))
    return x, 1 / math.cosh(2.5 * x) ** 2


class CheckError(Exception):
    pass


class Figures(dict):
    """Figures printed by ngspice, with those printed garbled or as not measured kept apart."""

    def __init__(self):
        super().__init__()
        self.garbled = {}
        self.unmeasured = {}


def figures(text):
    values = Figures()
    for line in text.splitlines():
        for pattern in UNMEASURED:
            match = pattern.match(line)
            if match:
                values.unmeasured[match.group(1).lower()] = match.group(2) or "no reason given"
                break
        else:
            match = FIGURE.match(line)
            if not match:
                continue
            name, value = match.group(1).lower(), match.group(2)
            if NUMBER.fullmatch(value):
                values[name] = float(value)
            else:
                values.garbled[name] = line.strip()
    return values


def need(values, name):
    garbled = getattr(values, "garbled", {})
    unmeasured = getattr(values, "unmeasured", {})
    if name in garbled:
        raise CheckError(f"garbled figure {name}: {garbled[name]!r}")
    if name in unmeasured:
        raise CheckError(f"figure {name} was not measured: {unmeasured[name]}")
    if name not in values:
        raise CheckError(f"figure {name} missing from the ngspice output")
    value = values[name]
    if not math.isfinite(value):
        raise CheckError(f"figure {name} is not a number")
    return value


def parse_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} not found")
    text = path.read_text()
    groups = {}
    for match in re.finditer(r"(\w+)\s+\{device (\S+) w (\S+) l (\S+) units (\S+)\}", text):
        name, device, w, l, units = match.groups()
        try:
            groups[name] = dict(device=device, w=float(w), l=float(l), units=int(units))
        except ValueError:
            raise CheckError(f"{path}: garbled size of group {name}")
    for name in ("pair", "source", "pcasc", "mirror"):
        if name not in groups:
            raise CheckError(f"{path}: group {name} missing")
    return groups


def mismatch_coefficients(models):
    """Threshold mismatch coefficient in V um of each device, from the kit's files."""
    models = Path(models)
    fets = models / "continuous" / "models_fet.spice"
    if not fets.is_file():
        raise CheckError(f"{fets} not found")
    values = {}
    for path in sorted((models / "continuous").glob("*.spice")):
        for match in re.finditer(r"(sw_mm_vth0_\w+)\s*=\s*([-+0-9.eE]+)", path.read_text()):
            if not NUMBER.fullmatch(match.group(2)):
                raise CheckError(f"{path}: garbled value of {match.group(1)}")
            values.setdefault(match.group(1), float(match.group(2)))
    coefficients = {}
    for match in re.finditer(r"^\.subckt\s+sky130_fd_pr__(\w+)\s.*?^\.ends", fets.read_text(), re.S | re.M):
        found = re.search(r"(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor", match.group(0))
        if found and found.group(1) in values:
            coefficients[match.group(1)] = values[found.group(1)]
    return coefficients


def simdeck(bench, corner="tt", netlists=None, folder=None):
    """The fallback deck of a bench at a corner; netlists replace the schematic netlists of the cells."""
    arguments = [f"BENCH={bench}", f"CORNER={corner}"]
    if netlists is not None:
        arguments.append("SIM_NETLISTS=" + " ".join(str(path) for path in netlists))
    if folder is not None:
        arguments.append(f"SIM_DIR={folder}")
    run = subprocess.run(["make", "-s", "simdeck", *arguments], cwd=ROOT, capture_output=True, text=True)
    deck = Path(folder or ROOT / "build" / "sim" / f"{bench}_{corner}") / "deck.spice"
    if run.returncode != 0 or not deck.is_file():
        raise CheckError(f"make simdeck {bench} failed: {run.stdout}{run.stderr}")
    return deck


def ngspice(deck_text, folder, behavior="hsa"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mode = f"set ngbehavior={behavior}\n" if behavior else ""
    (folder / ".spiceinit").write_text(f"set num_threads=1\n{mode}set ng_nomodcheck\n")
    (folder / "deck.spice").write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=900)
    output = run.stdout + run.stderr
    (folder / "run.log").write_text(output)
    values = figures(output)
    if run.returncode != 0 or FAILED.search(output):
        reasons = "".join(f", {name} not measured ({reason})" for name, reason in values.unmeasured.items())
        raise CheckError(f"ngspice failed in {folder}{reasons}, see run.log")
    return values


def replace_control(deck_text, control):
    start = deck_text.find(".control")
    end = deck_text.find(".endc")
    if start < 0 or end < start:
        raise CheckError("bench deck has no .control block")
    return deck_text[:start] + control + deck_text[end:]


def probe(unit, device, quantity):
    return f"@m.xdut.{unit}.msky130_fd_pr__{device}[{quantity}]"


def units(prefix, count):
    return [f"x{prefix}{chr(ord('a') + index)}" for index in range(count)]


def group_sum(values, prefix, group, quantity):
    return sum(need(values, probe(unit, group["device"], quantity)) for unit in units(prefix, group["units"]))


def operating_point(deck, groups, folder, resistor=None):
    prints = []
    for prefix, name in (("m1", "pair"), ("m2", "pair"), ("m5", "source"), ("m6", "source"),
                         ("m8", "pcasc"), ("m11", "mirror"), ("m12", "mirror")):
        for unit in units(prefix, groups[name]["units"]):
            device = groups[name]["device"]
            prints.append(f"print {probe(unit, device, 'gm')} {probe(unit, device, 'gds')} {probe(unit, device, 'gmbs')}")
    extra = ""
    if resistor:
        nodes = ["rtop"] + [f"rmid{index}" for index in range(1, resistor["units"])] + ["0"]
        extra = "\n".join(f"Xrtest{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_xhigh_po_0p35 L={resistor['l']:g} mult=1"
                          for index in range(resistor["units"]))
        extra = f"\n{extra}\nVrtest rtop 0 1\n"
        prints.append("let rs_ohm = -1 / i(vrtest)\nprint rs_ohm")
    control = ".control\nop\n" + "\n".join(prints) + "\n.endc\n"
    text = replace_control(deck.read_text(), control)
    text = text.replace(".control", extra + ".control", 1)
    return ngspice(text, folder)


def bench_figures(bench, corner, folder):
    deck = simdeck(bench, corner)
    return ngspice(deck.read_text(), folder)


def hand_gm(gm_side, rs, alpha, gmb_side=0.0):
    if gm_side <= 0 or rs <= 0 or gmb_side < 0 or not 0 < alpha <= 1:
        raise CheckError(f"hand gm needs gm > 0, Rs > 0, gmb >= 0 and 0 < alpha <= 1 (got {gm_side}, {rs}, {gmb_side}, {alpha})")
    # the source of each input device moves with the signal, so its body transconductance adds to the degeneration
    return alpha / (1 / gm_side + (1 + gmb_side / gm_side) * rs / 2)


def pelgrom_sigma(contributions, gm):
    """contributions: (gm of the group, coefficient V um, w, l, units) for each group on both sides."""
    if gm <= 0:
        raise CheckError("Pelgrom estimate needs a positive transconductance")
    total = 0.0
    for group_gm, coefficient, w, l, count in contributions:
        if w <= 0 or l <= 0 or count <= 0 or coefficient <= 0:
            raise CheckError("Pelgrom estimate needs positive sizes and coefficients")
        total += (group_gm / gm) ** 2 * coefficient ** 2 / (w * l * count)
    return math.sqrt(total)


def judge(name, measured, estimate, band):
    ratio = measured / estimate
    status = "agrees" if band[0] <= ratio <= band[1] else "DISAGREES"
    print(f"{name}: measured {measured:.4g}, hand {estimate:.4g}, ratio {ratio:.3f} (band {band[0]} to {band[1]}) {status}")
    return band[0] <= ratio <= band[1]


def check_gm(work):
    groups = parse_sizes(ROOT / "cells" / "arkos_ota_g" / "sizes.tcl")
    if "degen" not in groups:
        raise CheckError("arkos_ota_g has no degeneration resistor")
    measured = need(bench_figures("ota_g", "tt", work / "gm_bench"), "gm_us") * 1e-6
    deck = simdeck("ota_g", "tt")
    values = operating_point(deck, groups, work / "gm_op", groups["degen"])
    gm_side = group_sum(values, "m1", groups["pair"], "gm")
    pcasc = group_sum(values, "m8", groups["pcasc"], "gm")
    gmb_side = group_sum(values, "m1", groups["pair"], "gmbs")
    loss = group_sum(values, "m6", groups["source"], "gds") + group_sum(values, "m2", groups["pair"], "gds")
    alpha = pcasc / (pcasc + loss)
    rs = need(values, "rs_ohm")
    print(f"arkos_ota_g at tt: gm of one side {gm_side * 1e6:.3f} uA/V, gmb {gmb_side * 1e6:.3f} uA/V, "
          f"Rs {rs / 1e3:.1f} kohm, folding {alpha:.3f}")
    return judge("gm of arkos_ota_g", measured, hand_gm(gm_side, rs, alpha, gmb_side), GM_BAND)


def mismatch_deck(text):
    if not re.search(r"^\.lib\s+\S+\s+tt\s*$", text, re.M):
        raise CheckError("fallback deck does not load the tt section")
    return re.sub(r"^(\.lib\s+\S+\s+)tt\s*$", r"\1tt_mm", text, flags=re.M)


def seeded(text, seed):
    # the mismatch parameters are drawn while the netlist is read, so a setseed in .control comes
    # too late and every run drew its own samples. The seed option is read with the netlist.
    if ".control" not in text:
        raise CheckError("bench deck has no .control block")
    return text.replace(".control", f".option seed={seed}\n.control", 1)


def ota_a_pelgrom(work):
    """Pelgrom estimates of the offset sigma of arkos_ota_a at tt in V, whole and of the input pair
    alone, and its bench deck."""
    groups = parse_sizes(ROOT / "cells" / "arkos_ota_a" / "sizes.tcl")
    coefficients = mismatch_coefficients(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined")
    deck = simdeck("ota_a", "tt")
    values = operating_point(deck, groups, work / "sigma_op")
    gm = group_sum(values, "m1", groups["pair"], "gm")
    contributions = []
    for prefix, name in (("m1", "pair"), ("m2", "pair"), ("m5", "source"), ("m6", "source"), ("m11", "mirror"), ("m12", "mirror")):
        group = groups[name]
        if group["device"] not in coefficients:
            raise CheckError(f"no mismatch coefficient for {group['device']}")
        contributions.append((group_sum(values, prefix, group, "gm"), coefficients[group["device"]],
                              group["w"], group["l"], group["units"]))
    return pelgrom_sigma(contributions, gm), pelgrom_sigma(contributions[:2], gm), deck


def sample_statistics(deck, figure, samples, jobs, folder):
    """Mean and sigma of a figure over mismatch samples at tt with the seeds 1 to samples."""
    text = mismatch_deck(deck.read_text())

    def sample(seed):
        return need(ngspice(seeded(text, seed), folder / f"sample_{seed}"), figure)

    with ThreadPoolExecutor(jobs) as pool:
        values = list(pool.map(sample, range(1, samples + 1)))
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def check_sigma(work, samples, jobs):
    estimate, _, deck = ota_a_pelgrom(work)
    mean, sigma = sample_statistics(deck, "offset_mv", samples, jobs, work / "sigma")
    print(f"arkos_ota_a at tt: {samples} samples, offset mean {mean:.3f} mV, sigma {sigma:.3f} mV")
    return judge("offset sigma of arkos_ota_a", sigma * 1e-3, estimate, SIGMA_BAND)


def hand_nres(gm_a, gain_a, e_a, gm_b, gain_b):
    """Inner and outer slope in uA/V and E+ in mV of the Chua diode, with OTA A a tanh and OTA B linear."""
    if min(gm_a, gm_b, e_a) <= 0 or min(gain_a, gain_b) <= 1:
        raise CheckError(f"hand slopes need gm > 0, gain > 1 and E > 0 (got gm {gm_a}, {gm_b}, gain {gain_a}, {gain_b}, E {e_a})")
    # each output conductance loads v1, which is also the input
    loss = gm_a / gain_a + gm_b / gain_b
    x, tail = settled_tanh()
    inner = -(gm_a + gm_b) + loss
    outer = -(gm_b + tail * gm_a) + loss
    # e_a is the half-slope point of OTA A, x = acosh(sqrt(2)) in units of its tanh
    return inner, outer, e_a * x / math.acosh(math.sqrt(2))


def check_nres(work, samples, jobs):
    ota_a = bench_figures("ota_a", "tt", work / "nres_ota_a")
    ota_b = bench_figures("ota_b", "tt", work / "nres_ota_b")
    nres = bench_figures("nres", "tt", work / "nres_bench")
    inner, outer, crossing = hand_nres(need(ota_a, "gm_us"), need(ota_a, "gain"), need(ota_a, "e_pos_mv"),
                                         need(ota_b, "gm_us"), need(ota_b, "gain"))
    measured = {name: need(nres, name) for name in ("slope_inner", "slope_outer", "e_pos_mv")}
    print(f"arkos_nres at tt: OTA A gm {need(ota_a, 'gm_us'):.3f} uA/V, gain {need(ota_a, 'gain'):.1f}, "
          f"E {need(ota_a, 'e_pos_mv'):.1f} mV; OTA B gm {need(ota_b, 'gm_us'):.3f} uA/V, gain {need(ota_b, 'gain'):.1f}")
    results = [judge("inner slope of arkos_nres", measured["slope_inner"], inner, SLOPE_BAND),
               judge("outer slope of arkos_nres", measured["slope_outer"], outer, SLOPE_BAND),
               judge("E+ of arkos_nres", measured["e_pos_mv"], crossing, BREAKPOINT_BAND)]

    # a threshold offset of OTA A's pair moves both breakpoints, so the asymmetry carries it twice.
    # The sources and the mirror add a constant current to v1, which shifts OTA A's offset but
    # not the slope curve, so their share of the offset is left out.
    whole, pair, _ = ota_a_pelgrom(work)
    mean, sigma = sample_statistics(simdeck("nres", "tt"), "asym_mv", samples, jobs, work / "nres_asym")
    print(f"arkos_nres at tt: {samples} samples, asymmetry mean {mean:.3f} mV, sigma {sigma:.3f} mV; "
          f"offset sigma of OTA A (Pelgrom) {whole * 1e3:.3f} mV, of its pair alone {pair * 1e3:.3f} mV")
    results.append(judge("asymmetry sigma of arkos_nres against twice the pair's offset", sigma * 1e-3, 2 * pair,
                         SIGMA_BAND))
    return all(results)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("check", choices=["gm", "sigma", "nres", "all"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.samples < 3:
        parser.error("--samples must be at least 3")
    work = ROOT / "build" / "crosscheck"
    try:
        results = []
        if args.check in ("gm", "all"):
            results.append(check_gm(work))
        if args.check in ("sigma", "all"):
            results.append(check_sigma(work, args.samples, args.jobs))
        if args.check in ("nres", "all"):
            results.append(check_nres(work, args.samples, args.jobs))
    except (CheckError, ValueError, ArithmeticError, subprocess.TimeoutExpired, OSError) as error:
        # any input that cannot be read or used means the check cannot run, which is not a disagreement
        print(f"crosscheck: {error}")
        return 2
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
