#!/usr/bin/env python3
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from crosscheck import ROOT, CheckError, need, ngspice, parse_sizes, probe, replace_control, simdeck, units

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
BRANCHES = [("tail", "m3", "tail"), ("pair", "m1", "pair"), ("source", "m5", "source"),
            ("pcasc", "m7", "pcasc"), ("ncasc", "m9", "ncasc"), ("mirror", "m11", "mirror")]
COLUMNS = [label for label, _, _ in BRANCHES] + ["total"]
NAMES = dict(tail="tail", pair="pair", source="source", pcasc="PMOS cascode", ncasc="NMOS cascode",
             mirror="mirror", total="supply")
TOLERANCE = 0.02


def branch_currents(values, groups):
    """Signed current of one side of each group, positive in its designed direction, and of the supply."""
    currents = {}
    for label, prefix, group in BRANCHES:
        device = groups[group]["device"]
        total = 0.0
        for unit in units(prefix, groups[group]["units"]):
            # ngspice gives id in the direction the device conducts, so a reversed device still
            # shows a positive id. Its vds, in the device's own polarity, is negative then.
            current = need(values, probe(unit, device, "id"))
            total += current if need(values, probe(unit, device, "vds")) >= 0 else -current
        currents[label] = total
    currents["total"] = need(values, "idd_ua") * 1e-6
    return currents


def consistent(currents):
    """Every group conducts in its designed direction and each side obeys Kirchhoff's law."""
    for label in COLUMNS:
        if currents[label] == 0:
            raise CheckError(f"{NAMES[label]} carries no current")
    faults = [f"{NAMES[label]} current is reversed ({currents[label] * 1e6:.3f} uA)"
              for label in COLUMNS if currents[label] < 0]

    size = {label: abs(currents[label]) for label in COLUMNS}
    # at balance the split tail of a degenerated OTA carries one pair side. OTA A has one tail
    # unit on each side of its common source node, so each carries one pair side as well.
    pairs = [("two sources", 2 * size["source"], "supply", size["total"]),
             ("source", size["source"], "pair and PMOS cascode", size["pair"] + size["pcasc"]),
             ("tail", size["tail"], "pair", size["pair"]),
             ("PMOS cascode", size["pcasc"], "NMOS cascode", size["ncasc"]),
             ("NMOS cascode", size["ncasc"], "mirror", size["mirror"])]
    for name, current, other, reference in pairs:
        if abs(current / reference - 1) > TOLERANCE:
            faults.append(f"{name} {current * 1e6:.3f} uA, {other} {reference * 1e6:.3f} uA")
    return faults


def measure(bench, corner, deck):
    cell = "arkos_ota_" + bench.split("_")[-1]
    groups = parse_sizes(ROOT / "cells" / cell / "sizes.tcl")
    for _, _, group in BRANCHES:
        if group not in groups:
            raise CheckError(f"{cell}: group {group} missing")
    prints = ["op", "let idd_ua = i(vmeas) * 1e6", "print idd_ua"]
    for _, prefix, group in BRANCHES:
        for unit in units(prefix, groups[group]["units"]):
            device = groups[group]["device"]
            prints.append(f"print {probe(unit, device, 'id')} {probe(unit, device, 'vds')}")
    text = replace_control(deck.read_text(), ".control\n" + "\n".join(prints) + "\n")
    values = ngspice(text, ROOT / "build" / "branches" / f"{bench}_{corner}")
    return branch_currents(values, groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="branch currents of the OTA benches, schematic netlists")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("benches", nargs="*", default=["ota_a", "ota_b", "ota_r", "ota_g"])
    args = parser.parse_args(argv)
    cases = [(bench, corner) for bench in args.benches for corner in args.corners]
    try:
        # simdeck is a make target, so the decks are made one at a time
        decks = [simdeck(bench, corner) for bench, corner in cases]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda case, deck: measure(*case, deck), cases, decks))
        faults = [f"{bench} {corner}: {fault}" for (bench, corner), currents in zip(cases, results)
                  for fault in consistent(currents)]
    except (CheckError, ValueError, ArithmeticError, subprocess.TimeoutExpired, OSError) as error:
        print(f"branches: {error}")
        return 2

    print("one side of each group, and the supply current of the cell, every column checked")
    print("| bench | corner | " + " | ".join(f"{label} (uA)" for label in COLUMNS) + " |")
    print("|" + "---|" * (len(COLUMNS) + 2))
    for (bench, corner), currents in zip(cases, results):
        print(f"| {bench} | {corner} | " + " | ".join(f"{currents[label] * 1e6:.3f}" for label in COLUMNS) + " |")
    for fault in faults:
        print(f"branches: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
