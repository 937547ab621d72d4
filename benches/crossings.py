#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crosscheck import ROOT, CheckError, figures, need

# crossings that the specification's ranges allow, outside the five sign-off corners
CROSSINGS = {
    "ss_cold_nominal": dict(process="ss", vdd=1.14, temp=-40, res="nom", cap="nom"),
    "ff_hot_low_vdd": dict(process="ff", vdd=1.14, temp=125, res="nom", cap="nom"),
    "ss_low_passives": dict(process="ss", vdd=1.2, temp=27, res="low", cap="low"),
    "ff_high_passives": dict(process="ff", vdd=1.2, temp=27, res="high", cap="high"),
}
RESCAP = {"nom": "typical", "low": "low", "high": "high"}
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
COLUMNS = ["gm_us", "range_mv", "gain", "idd_ua", "offset_mv", "e_pos_mv", "vgnd_v", "phase_mrad"]
NRES_COLUMNS = ["slope_inner", "slope_outer", "e_pos_mv", "e_neg_mv", "asym_mv", "c_v1_ff", "idd_ua"]
# the half-slope point of an OTA may lie beyond the input ramp
MAY_BE_UNMEASURED = {"e_pos_mv"}


def bench_columns(bench):
    return (NRES_COLUMNS, set()) if bench == "nres" else (COLUMNS, MAY_BE_UNMEASURED)


def header(library, crossing):
    library = Path(library)
    if not library.is_file():
        raise CheckError(f"model library {library} not found")
    text = library.read_text()
    section = re.search(r"^\.lib %s\n(.*?)^\.endl %s" % (crossing["process"], crossing["process"]), text, re.S | re.M)
    if not section:
        raise CheckError(f"section {crossing['process']} missing from the model library {library}")
    body = section.group(1)
    body = body.replace("parameters_res_nom", "parameters_res_" + crossing["res"])
    body = body.replace("parameters_cap_nom", "parameters_cap_" + crossing["cap"])
    body = body.replace("res_typical__cap_typical", f"res_{RESCAP[crossing['res']]}__cap_{RESCAP[crossing['cap']]}")
    body = re.sub(r"\.include (\S+)", lambda match: f".include {library.parent}/{match.group(1)}", body)
    return body + f".temp {crossing['temp']}\n.param vdd={crossing['vdd']}\n"


def bench_body(deck):
    lines = deck.read_text().splitlines()
    kept = [line for line in lines[1:] if not re.match(r"^\s*\.(lib|include)\b", line, re.I)
            and not re.match(r"^\s*\.param\s+vdd\s*=", line, re.I)]
    return lines[0], "\n".join(kept) + "\n"


def run(bench, name, text, work):
    folder = work / f"{bench}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    failed = result.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b", output, re.M) is not None
    return bench, name, output, failed


def cells(output, failed, bench="ota_a"):
    """Table cells of one run, and whether the run fails; a garbled figure is a CheckError."""
    columns, optional = bench_columns(bench)
    values = figures(output)
    if failed:
        return ["not measured" if column in values.unmeasured else "run failed" for column in columns], True
    row = []
    for column in columns:
        if column in values.garbled:
            raise CheckError(f"garbled figure {column}: {values.garbled[column]!r}")
        if column in values.unmeasured:
            row.append("not measured")
            failed = failed or column not in optional
        elif column not in values:
            row.append("missing")
            failed = True
        else:
            row.append("%.4g" % need(values, column))
    return row, failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default="build/extracted", help="folder of the cell netlists")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=["ota_a", "ota_b", "ota_r", "ota_g"])
    args = parser.parse_args(argv)
    work = ROOT / "build" / "crossings"
    try:
        headers = {name: header(LIBRARY, crossing) for name, crossing in CROSSINGS.items()}
        netlists = sorted((ROOT / args.netlists).glob("arkos_*.spice"))
        if not netlists:
            raise CheckError(f"no cell netlists in {args.netlists}")
        includes = "".join(f".include {path}\n" for path in netlists)
        decks = []
        for bench in args.benches:
            title, body = bench_body(ROOT / "build" / "benches" / f"{bench}.spice")
            decks += [(bench, name, f"{title}\n{headers[name]}{includes}{body}") for name in CROSSINGS]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda deck: run(*deck, work), decks))
        rows = []
        for bench, name, output, failed in results:
            try:
                rows.append((bench, name, *cells(output, failed, bench)))
            except CheckError as error:
                raise CheckError(f"{bench} at {name}: {error}")
    except (CheckError, ValueError, subprocess.TimeoutExpired, OSError) as error:
        print(f"crossings: {error}")
        return 2

    for bench in args.benches:
        columns, _ = bench_columns(bench)
        print("| bench | crossing | " + " | ".join(columns) + " |")
        print("|" + "---|" * (len(columns) + 2))
        for mine, name, row, _ in rows:
            if mine == bench:
                print(f"| {bench} | {name} | " + " | ".join(row) + " |")
    return 1 if any(failed for *_, failed in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
