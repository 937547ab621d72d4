#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# crossings that the specification's ranges allow, outside the five sign-off corners
CROSSINGS = {
    "ss_cold_nominal": dict(process="ss", vdd=1.14, temp=-40, res="nom", cap="nom"),
    "ff_hot_low_vdd": dict(process="ff", vdd=1.14, temp=125, res="nom", cap="nom"),
    "ss_low_passives": dict(process="ss", vdd=1.2, temp=27, res="low", cap="low"),
    "ff_high_passives": dict(process="ff", vdd=1.2, temp=27, res="high", cap="high"),
}
RESCAP = {"nom": "typical", "low": "low", "high": "high"}
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def header(models, crossing):
    text = LIBRARY.read_text()
    section = re.search(r"^\.lib %s\n(.*?)^\.endl %s" % (crossing["process"], crossing["process"]), text, re.S | re.M)
    if not section:
        raise SystemExit(f"crossings: section {crossing['process']} missing from the model library")
    body = section.group(1)
    body = body.replace("parameters_res_nom", "parameters_res_" + crossing["res"])
    body = body.replace("parameters_cap_nom", "parameters_cap_" + crossing["cap"])
    body = body.replace("res_typical__cap_typical", f"res_{RESCAP[crossing['res']]}__cap_{RESCAP[crossing['cap']]}")
    body = re.sub(r"\.include (\S+)", lambda match: f".include {models}/{match.group(1)}", body)
    return body + f".temp {crossing['temp']}\n.param vdd={crossing['vdd']}\n"


def bench_body(deck):
    lines = deck.read_text().splitlines()
    kept = [line for line in lines[1:] if not re.match(r"^\s*\.(lib|include)\b", line, re.I)
            and not re.match(r"^\s*\.param\s+vdd\s*=", line, re.I)]
    return lines[0], "\n".join(kept) + "\n"


def run(bench, name, crossing, models, netlists, work):
    title, body = bench_body(ROOT / "build" / "benches" / f"{bench}.spice")
    folder = work / f"{bench}_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    includes = "".join(f".include {path}\n" for path in netlists)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.spice").write_text(f"{title}\n{header(models, crossing)}{includes}{body}")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)\b", output, re.M):
        return bench, name, None
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return bench, name, values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default="build/extracted", help="folder of the cell netlists")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=["ota_a", "ota_b", "ota_r", "ota_g"])
    args = parser.parse_args(argv)
    models = LIBRARY.parent
    netlists = sorted((ROOT / args.netlists).glob("arkos_ota_*.spice"))
    if not netlists:
        raise SystemExit(f"crossings: no cell netlists in {args.netlists}")
    work = ROOT / "build" / "crossings"
    jobs = [(bench, name, crossing) for bench in args.benches for name, crossing in CROSSINGS.items()]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, models, netlists, work), jobs))
    columns = ["gm_us", "range_mv", "gain", "idd_ua", "offset_mv", "e_pos_mv", "vgnd_v", "phase_mrad"]
    print("| bench | crossing | " + " | ".join(columns) + " |")
    print("|" + "---|" * (len(columns) + 2))
    failed = False
    for bench, name, values in results:
        if values is None:
            failed = True
            print(f"| {bench} | {name} | " + " | ".join(["run failed"] * len(columns)) + " |")
            continue
        cells = [("%.4g" % values[column]) if column in values else "missing" for column in columns]
        failed = failed or "missing" in cells
        print(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
