#!/usr/bin/env python3
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from crosscheck import ROOT, CheckError, need, ngspice, parse_sizes, probe, replace_control, simdeck, units

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
BRANCHES = [("tail", "m3", "tail"), ("pair", "m1", "pair"), ("source", "m5", "source"),
            ("pcasc", "m7", "pcasc"), ("ncasc", "m9", "ncasc"), ("mirror", "m11", "mirror")]
# kirchhoff at d1 and between the supply and the two sources
TOLERANCE = 0.02


def branch_currents(values, groups):
    currents = {}
    for label, prefix, group in BRANCHES:
        currents[label] = abs(sum(need(values, probe(unit, groups[group]["device"], "id"))
                                  for unit in units(prefix, groups[group]["units"])))
    currents["total"] = abs(need(values, "idd_ua")) * 1e-6
    return currents


def consistent(currents):
    """The supply feeds only the two sources, and each source feeds its pair side and its cascode."""
    total = currents["total"]
    node = currents["pair"] + currents["pcasc"]
    if total <= 0 or currents["source"] <= 0:
        raise CheckError("branch currents must be positive")
    faults = []
    if abs(2 * currents["source"] / total - 1) > TOLERANCE:
        faults.append(f"two sources carry {2 * currents['source'] * 1e6:.3f} uA, supply {total * 1e6:.3f} uA")
    if abs(node / currents["source"] - 1) > TOLERANCE:
        faults.append(f"source {currents['source'] * 1e6:.3f} uA, pair and cascode {node * 1e6:.3f} uA")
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
            prints.append(f"print {probe(unit, groups[group]['device'], 'id')}")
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
    except (CheckError, subprocess.TimeoutExpired, OSError) as error:
        print(f"branches: {error}")
        return 2

    columns = [label for label, _, _ in BRANCHES] + ["total"]
    print("one side of each group, and the supply current of the cell")
    print("| bench | corner | " + " | ".join(f"{label} (uA)" for label in columns) + " |")
    print("|" + "---|" * (len(columns) + 2))
    faults = []
    for (bench, corner), currents in zip(cases, results):
        print(f"| {bench} | {corner} | " + " | ".join(f"{currents[label] * 1e6:.3f}" for label in columns) + " |")
        faults += [f"{bench} {corner}: {fault}" for fault in consistent(currents)]
    for fault in faults:
        print(f"branches: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
