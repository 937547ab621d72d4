#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from crosscheck import FAILED, ROOT, CheckError, figures, need, ngspice, seeded, simdeck

sys.path.insert(0, str(ROOT / "model"))
import ota_figures  # noqa: E402
import split_table as table  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
NETLISTS = "build/signoff/arkos/netlists"
WORK = ROOT / "build" / "offset_split"
SAMPLES = 30
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# kit models of the cells and benches, by the part of the offset their mismatch makes
GROUPS = {
    "nfet_05v0_nvt": "window",
    "res_xhigh_po": "window",
    "pfet_01v8_lvt": "current",
    "nfet_01v8_lvt": "current",
}
SETTINGS = ("all", "window", "current", "off")

# with every switch at zero, the samples must repeat the run without mismatch to the print
# precision. The split holds when the two parts add up to the whole offset in every sample within a
# tenth of its sigma: the sigma of 30 samples is itself known only to 1 / sqrt(2 * 29), or 13 %.
# The current part also moves the window edges, so its root mean square move of the window centre is reported and
# the study carries it as a window shift of its own.
SWITCHED_OFF_MV = 1e-6
MOVE_SAMPLES = 3
SPLIT_FRACTION = 0.1

MODEL = re.compile(r"\bsky130_fd_pr__(\w+)")
LIBRARY = re.compile(r"^(\.lib\s+\S+\s+)(\w+)[ \t]*$", re.M)


def kit_model(name, subcircuits):
    """Subcircuit of the continuous models behind a device name; res_xhigh_po_0p35 is a wrapper of res_xhigh_po."""
    if name in subcircuits:
        return name
    base = re.sub(r"_[0-9]+p[0-9]+$", "", name)
    if base in subcircuits:
        return base
    raise CheckError(f"device sky130_fd_pr__{name} not found in the kit's continuous models")


def subcircuit_switches(models=KIT):
    """Mismatch parameters that each subcircuit of the continuous models reads, commented lines left out."""
    subcircuits = {}
    for name in ("models_fet.spice", "models_resistors.spice"):
        path = Path(models) / "continuous" / name
        if not path.is_file():
            raise CheckError(f"{path} not found")
        for match in re.finditer(r"^\.subckt\s+sky130_fd_pr__(\w+)\s.*?^\.ends", path.read_text(), re.S | re.M):
            live = "\n".join(line for line in match.group(0).splitlines() if not line.lstrip().startswith("*"))
            subcircuits[match.group(1)] = sorted(set(re.findall(r"\b(sw_mm_\w+)\s*\*\s*mismatch_factor", live)))
    return subcircuits


def instance_models(text):
    """Kit device names placed by the instance lines of a netlist or deck."""
    names = set()
    for line in text.splitlines():
        if re.match(r"^\s*x", line, re.I):
            names.update(MODEL.findall(line))
    return names


def group_switches(models, subcircuits):
    """{group: switches} of the devices in models; a device without a group or a switch shared by two groups
    makes the split impossible."""
    groups = {"window": set(), "current": set()}
    for name in sorted(models):
        model = kit_model(name, subcircuits)
        if model not in GROUPS:
            raise CheckError(f"device sky130_fd_pr__{name} has no group for the split")
        if not subcircuits[model]:
            raise CheckError(f"device sky130_fd_pr__{name} reads no mismatch parameter")
        groups[GROUPS[model]].update(subcircuits[model])
    shared = groups["window"] & groups["current"]
    if shared:
        raise CheckError(f"mismatch parameters {', '.join(sorted(shared))} serve both parts")
    return {group: sorted(switches) for group, switches in groups.items()}


def setting_deck(text, setting, seed, switches):
    """The fallback deck of one run. A mismatch setting loads the mismatch section of the deck's process, sets
    the switches that it turns off to zero after the library and is seeded; the nominal run is left as it is."""
    found = LIBRARY.findall(text)
    if len(found) != 1 or found[0][1] not in PROCESSES:
        raise CheckError("fallback deck does not load one corner section of the model library")
    if setting != "nominal":
        off = {"all": [], "window": switches["current"], "current": switches["window"],
               "off": switches["window"] + switches["current"]}[setting]
        overrides = "".join(f"\n.param {name}=0" for name in off)
        text = seeded(LIBRARY.sub(lambda match: f"{match.group(1)}{match.group(2)}_mm{overrides}", text), seed)
    # ngspice prints 7 digits by default, too few to show 1e-6 mV on an offset of some mV
    return text.replace(".control", ".control\nset numdgt=12", 1)


def edge(values, name, required):
    """A range edge in mV, or None when the bench notes it beyond the ramp and the setting does not need it."""
    if name in values.unmeasured and name not in values and not required:
        return None
    return need(values, name)


def run_figures(values, setting):
    required = setting == "nominal"
    return {"offset": need(values, "offset_mv"),
            "pos": edge(values, "range_pos_mv", required),
            "neg": edge(values, "range_neg_mv", required)}


def read_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CheckError(f"{log} not found")
    output = log.read_text(errors="replace")
    values = figures(output)
    if FAILED.search(output):
        raise CheckError(f"ngspice failed in {folder}, see run.log")
    return values


def worst(differences):
    return max(abs(value) for value in differences)


def centre(run):
    return (run["pos"] + run["neg"]) / 2


def summary(nominal, samples, count):
    """Figures of one cell and corner from the run without mismatch and {setting: {seed: figures}}."""
    for setting in SETTINGS:
        missing = [seed for seed in range(1, count + 1) if seed not in samples.get(setting, {})]
        if missing:
            raise CheckError(f"setting {setting}: sample {', '.join(map(str, missing))} missing")
    seeds = range(1, count + 1)
    offsets = {setting: [samples[setting][seed]["offset"] for seed in seeds] for setting in SETTINGS}
    base = nominal["offset"]
    # a sample with an edge beyond the ramp has no centre, so the window move is taken over the others
    moves = [centre(samples["current"][seed]) - centre(nominal) for seed in seeds
             if samples["current"][seed]["pos"] is not None and samples["current"][seed]["neg"] is not None]
    if len(moves) < MOVE_SAMPLES:
        raise CheckError(f"only {len(moves)} samples of the current setting have both range edges "
                         f"(at least {MOVE_SAMPLES})")
    return {
        "samples": count,
        "offset_sigma_mv": statistics.stdev(offsets["all"]),
        "window_sigma_mv": statistics.stdev(offsets["window"]),
        "current_sigma_mv": statistics.stdev(offsets["current"]),
        "superposition_mv": worst((whole - base) - (window - base) - (current - base)
                                  for whole, window, current in zip(offsets["all"], offsets["window"], offsets["current"])),
        "current_window_shift_mv": worst(moves),
        "current_window_rms_mv": math.sqrt(statistics.fmean(move ** 2 for move in moves)),
        "window_samples": len(moves),
        "switched_off_mv": worst(offset - base for offset in offsets["off"]),
    }


def failures(row):
    found = []
    if row["switched_off_mv"] > SWITCHED_OFF_MV:
        found.append(f"with every switch off the offset moves by {row['switched_off_mv']:.3g} mV "
                     f"from the run without mismatch (at most {SWITCHED_OFF_MV:g} mV)")
    if row["superposition_mv"] > SPLIT_FRACTION * row["offset_sigma_mv"]:
        found.append(f"the parts miss the all-mismatch offset by up to {row['superposition_mv']:.3g} mV "
                     f"(at most {SPLIT_FRACTION:g} of {row['offset_sigma_mv']:.3g} mV)")
    return found


def sample_table(path, nominal, samples, count):
    lines = ["seed," + ",".join(f"{setting}_{name}" for setting in SETTINGS for name in ("offset_mv", "range_pos_mv", "range_neg_mv"))]
    runs = [("0", {setting: nominal for setting in SETTINGS})] + \
        [(str(seed), {setting: samples[setting][seed] for setting in SETTINGS}) for seed in range(1, count + 1)]
    for seed, settings in runs:
        fields = [seed]
        for setting in SETTINGS:
            fields += ["" if settings[setting][name] is None else format(settings[setting][name], ".10g")
                       for name in ("offset", "pos", "neg")]
        lines.append(",".join(fields))
    Path(path).write_text("# seed 0 is the run without mismatch\n" + "\n".join(lines) + "\n")


def prepare(cells, corners, netlists, work, count):
    """Runs of every cell and corner as (cell, corner, setting, seed, folder, deck text), the run without
    mismatch with seed 0, and the switches of each part by cell."""
    subcircuits = subcircuit_switches()
    runs = []
    switches = {}
    for cell in cells:
        bench = cell.removeprefix("arkos_")
        netlist = next((path for path in netlists if path.name == f"{cell}.spice"), None)
        if netlist is None:
            raise CheckError(f"no netlist {cell}.spice among the netlists")
        for corner in corners:
            folder = work / f"{bench}_{corner}"
            deck = simdeck(bench, corner, netlists, folder / "deck").read_text()
            switches[cell] = group_switches(instance_models(deck) | instance_models(netlist.read_text()), subcircuits)
            runs.append((cell, corner, "nominal", 0, folder / "nominal", setting_deck(deck, "nominal", 0, switches[cell])))
            for setting in SETTINGS:
                for seed in range(1, count + 1):
                    runs.append((cell, corner, setting, seed, folder / f"{setting}_{seed}",
                                 setting_deck(deck, setting, seed, switches[cell])))
    return runs, switches


def execute(runs, jobs, reuse):
    def one(run):
        _, _, setting, _, folder, text = run
        values = read_log(folder) if reuse else ngspice(text, folder)
        try:
            return run_figures(values, setting)
        except CheckError as error:
            raise CheckError(f"{folder}: {error}")

    results = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        try:
            for future in as_completed(futures):
                cell, corner, setting, seed, *_ = futures[future]
                results[(cell, corner, setting, seed)] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def collect(results, cells, corners, count, work):
    rows = []
    for cell in cells:
        for corner in corners:
            if (cell, corner, "nominal", 0) not in results:
                raise CheckError(f"{cell} at {corner}: run without mismatch missing")
            nominal = results[(cell, corner, "nominal", 0)]
            samples = {setting: {seed: results[key] for seed in range(1, count + 1)
                                 if (key := (cell, corner, setting, seed)) in results} for setting in SETTINGS}
            try:
                row = summary(nominal, samples, count)
            except CheckError as error:
                raise CheckError(f"{cell} at {corner}: {error}")
            sample_table(work / f"{cell.removeprefix('arkos_')}_{corner}" / "samples.csv", nominal, samples, count)
            rows.append({"cell": cell, "corner": corner, **row})
    return rows


def report(rows):
    print("| cell | corner | all mV | window mV | current mV | superposition mV | window shift mV | "
          "window shift rms mV | switched off mV |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['cell']} | {row['corner']} | {row['offset_sigma_mv']:.3f} | {row['window_sigma_mv']:.3f} | "
              f"{row['current_sigma_mv']:.3f} | {row['superposition_mv']:.3f} | {row['current_window_shift_mv']:.3f} | "
              f"{row['current_window_rms_mv']:.3f} | "
              f"{row['switched_off_mv']:.2g} |")
    failed = False
    for row in rows:
        for failure in failures(row):
            print(f"offset_split: {row['cell']} at {row['corner']}: {failure}")
            failed = True
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset of the OTA cells split into its window and current parts")
    parser.add_argument("--netlists", default=NETLISTS, help=f"folder of the extracted cell netlists (default {NETLISTS})")
    parser.add_argument("--cells", nargs="+", default=table.CELLS, choices=table.CELLS)
    parser.add_argument("--corners", nargs="+", default=table.CORNERS, choices=table.CORNERS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--commit", help="commit of the sign-off run, for a run outside its repository")
    parser.add_argument("--output", type=Path, default=ROOT / "model" / "offset_split.csv",
                        help="table written when every cell and corner has run, whether the checks hold or not")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run instead of running ngspice")
    args = parser.parse_args(argv)
    if args.samples < 3:
        parser.error("--samples must be at least 3")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.monotonic()
    try:
        folder = ROOT / args.netlists
        netlists = sorted(folder.glob("arkos_*.spice"))
        if not netlists:
            raise CheckError(f"no cell netlists in {folder}")
        cells = [cell for cell in table.CELLS if cell in args.cells]
        corners = [corner for corner in table.CORNERS if corner in args.corners]
        whole = cells == table.CELLS and corners == table.CORNERS
        if whole:
            if args.commit is not None and not table.COMMIT.fullmatch(args.commit):
                raise CheckError(f"commit {args.commit!r} is not a hash")
            commit = args.commit or ota_figures.run_commit(folder.parent)
            date = ota_figures.run_date(folder.parent)
        runs, switches = prepare(cells, corners, netlists, WORK, args.samples)
        for cell, groups in switches.items():
            print(f"offset_split: {cell}: window part {', '.join(groups['window'])}; "
                  f"current part {', '.join(groups['current'])}")
        results = execute(runs, args.jobs, args.reuse)
        rows = collect(results, cells, corners, args.samples, WORK)
        failed = report(rows)
        if whole:
            table.write(rows, args.output, commit, date)
            print(f"wrote {args.output}")
    except (CheckError, table.TableError, ota_figures.FiguresError, ValueError, ArithmeticError,
            subprocess.TimeoutExpired, OSError) as error:
        print(f"offset_split: {error}")
        return 2
    print(f"offset_split: {len(runs)} runs on {args.jobs} jobs in {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
