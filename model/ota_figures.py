#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "arkos"
OUTPUT = ROOT / "model" / "ota_figures.csv"
NRES_OUTPUT = ROOT / "model" / "nres_figures.csv"
CELLS_OUTPUT = ROOT / "model" / "cell_figures.csv"
CELLS = ["arkos_ota_a", "arkos_ota_b", "arkos_ota_r", "arkos_ota_g"]
NRES = "arkos_nres"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
SAMPLES = 30
SAMPLE_LINES = [f"{corner}_samples" for corner in CORNERS]

# figures of a corner log; only the edges may be noted as beyond the ramp
JUDGED = ["gm_us", "range_mv", "gain", "offset_mv", "idd_ua"]
EDGES = ["range_pos_mv", "range_neg_mv", "e_pos_mv", "e_neg_mv"]
UNJUDGED = ["gout_ns", "cin_ff", "cout_ff", "phase_mrad", "vgnd_v"]

FIGURE_COLUMNS = ["gm_us", "range_pos_mv", "range_neg_mv", "e_pos_mv", "e_neg_mv", "gain", "gout_ns", "gout_ac_ns",
                  "cin_ff", "cout_ff", "offset_mv", "phase_mrad", "idd_ua", "vgnd_v"]
OFFSET_COLUMNS = ["offset_mean_mv", "offset_sigma_mv", "range_min_mv"]
COLUMNS = ["cell", "corner"] + FIGURE_COLUMNS + OFFSET_COLUMNS

NRES_FIGURES = ["slope_inner", "slope_outer", "e_pos_mv", "e_neg_mv", "asym_mv", "c_v1_ff", "idd_ua", "vgnd_v"]
ASYM_COLUMNS = ["asym_mean_mv", "asym_sigma_mv"]
NRES_COLUMNS = ["corner"] + NRES_FIGURES + ASYM_COLUMNS

# cell figures of report.json, by their names there
CELL_FIGURES = {"area_um2": "area_um2", "wiring_ff": "wiring_fF"}
CELL_COLUMNS = ["cell"] + list(CELL_FIGURES)

FIGURE = re.compile(r"^(\w+) = (.*?)\s*$")
NOTE = re.compile(r"^not measured: (\w+),")
ERROR = re.compile(r"^error:")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


class FiguresError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise FiguresError(f"{where}: garbled number {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FiguresError(f"{where}: {text!r} is not finite")
    return value


def read_log(path, names, edges=()):
    """The named figures of one ngspice log; an edge noted as not measured is None."""
    if not path.is_file():
        raise FiguresError(f"{path} not found")
    values = {}
    notes = set()
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{index}"
        if ERROR.match(line):
            raise FiguresError(f"{where}: {line.strip()}")
        match = NOTE.match(line)
        if match:
            notes.add(match.group(1))
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise FiguresError(f"{where}: {name} printed twice")
        values[name] = number(match.group(2), where)
    figures = {}
    for name in names:
        if name in notes and name in values:
            raise FiguresError(f"{path}: {name} both printed and noted as not measured")
        if name in notes and name not in edges:
            raise FiguresError(f"{path}: {name} not measured")
        if name not in notes and name not in values:
            raise FiguresError(f"{path}: {name} missing")
        figures[name] = values.get(name)
    return figures


def corner_line(log):
    figures = read_log(log, JUDGED + EDGES + UNJUDGED, EDGES)
    if figures["gain"] <= 0:
        raise FiguresError(f"{log}: gain {figures['gain']} is not positive")
    line = {name: figures[name] for name in FIGURE_COLUMNS if name in figures}
    line["gout_ns"] = figures["gm_us"] / figures["gain"] * 1e3
    line["gout_ac_ns"] = figures["gout_ns"]
    return line


def sample_logs(folder, corner):
    """The logs of the mismatch samples at one corner, in the order of their numbers."""
    pattern = re.compile(rf"{corner}_sample_([1-9][0-9]*)")
    found = {}
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise FiguresError(f"{folder}: {len(found)} sample folders at {corner} "
                           f"({', '.join(map(str, sorted(found))) or 'none'}), "
                           f"expected {corner}_sample_1 to {corner}_sample_{SAMPLES}")
    return [found[index] / "run.log" for index in sorted(found)]


def sample_line(folder, corner):
    figures = [read_log(log, ["offset_mv", "range_mv"]) for log in sample_logs(folder, corner)]
    offsets = [line["offset_mv"] for line in figures]
    return {"offset_mean_mv": statistics.mean(offsets), "offset_sigma_mv": statistics.stdev(offsets),
            "range_min_mv": min(line["range_mv"] for line in figures)}


def bench_folder(run, cell):
    folder = run / "spec" / cell.removeprefix("arkos_")
    if not folder.is_dir():
        raise FiguresError(f"cell folder {folder} not found")
    return folder


def collect(run):
    if not run.is_dir():
        raise FiguresError(f"run folder {run} not found")
    lines = []
    for cell in CELLS:
        folder = bench_folder(run, cell)
        for corner in CORNERS:
            lines.append({"cell": cell, "corner": corner, **corner_line(folder / corner / "run.log")})
        for corner, name in zip(CORNERS, SAMPLE_LINES):
            lines.append({"cell": cell, "corner": name, **sample_line(folder, corner)})
    return lines


def collect_nres(run):
    folder = bench_folder(run, NRES)
    lines = [{"corner": corner, **read_log(folder / corner / "run.log", NRES_FIGURES)} for corner in CORNERS]
    for corner, name in zip(CORNERS, SAMPLE_LINES):
        asymmetries = [read_log(log, ["asym_mv"])["asym_mv"] for log in sample_logs(folder, corner)]
        lines.append({"corner": name, "asym_mean_mv": statistics.mean(asymmetries),
                      "asym_sigma_mv": statistics.stdev(asymmetries)})
    return lines


def unique_keys(pairs):
    found = {}
    for key, value in pairs:
        if key in found:
            raise FiguresError(f"{key} given twice")
        found[key] = value
    return found


def collect_cells(run):
    report = run / "report.json"
    if not report.is_file():
        raise FiguresError(f"{report} not found, the run did not finish")
    try:
        content = json.loads(report.read_text(), object_pairs_hook=unique_keys)
    except (ValueError, FiguresError) as error:
        raise FiguresError(f"{report}: {error}") from None
    figures = content.get("figures") if isinstance(content, dict) else None
    if not isinstance(figures, dict):
        raise FiguresError(f"{report}: no figures")
    lines = []
    for cell in CELLS + [NRES]:
        line = {"cell": cell}
        for column, name in CELL_FIGURES.items():
            key = f"{cell}.{name}"
            if key not in figures:
                raise FiguresError(f"{report}: {key} missing")
            value = figures[key]
            # bool is an int to python, so it is turned away by name
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FiguresError(f"{report}: {key} is {value!r}, not a number")
            line[column] = float(value)
        lines.append(line)
    return lines


def run_commit(run):
    def git(*arguments):
        return subprocess.run(["git", "-C", str(run), *arguments], capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise FiguresError(f"{run} is in no git repository, name the run's commit with --commit")
    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed.returncode != 0 or changed.stdout.strip():
        raise FiguresError(f"the repository that holds {run} has uncommitted changes, so no commit names the run")
    return head.stdout.strip()


def run_date(run):
    report = run / "report.json"
    if not report.is_file():
        raise FiguresError(f"{report} not found, the run did not finish")
    return datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def text(lines, columns, keys, comments, commit, date):
    out = io.StringIO()
    out.write(f"# generated by model/ota_figures.py from the sign-off run at commit {commit} on {date}, "
              "edits are overwritten\n"
              "# regenerate in a clean checkout of that commit: make all, then python3 model/ota_figures.py\n")
    out.writelines(f"# {comment}\n" for comment in comments)
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    for line in lines:
        writer.writerow([line[name] if name in keys else
                         "" if line.get(name) is None else format(line[name], ".6g") for name in columns])
    return out.getvalue()


def ota_text(lines, commit, date):
    return text(lines, COLUMNS, ("cell", "corner"), [
        "one line per cell and corner, and per cell a CORNER_samples line for each corner with the offset mean "
        f"and sigma and the smallest range over the {SAMPLES} mismatch samples at that corner",
        "gout_ns is gm_us / gain from the ramps, gout_ac_ns the real part of the output admittance at 100 kHz",
        "an empty range or half-slope field is beyond the ramp of plus and minus 400 mV",
    ], commit, date)


def nres_text(lines, commit, date):
    return text(lines, NRES_COLUMNS, ("corner",), [
        "one line per corner from the nres testbench, and a CORNER_samples line for each corner with the mean "
        f"and sigma of asym_mv over the {SAMPLES} mismatch samples at that corner",
    ], commit, date)


def cells_text(lines, commit, date):
    return text(lines, CELL_COLUMNS, ("cell",), [
        "one line per cell with its area and its wiring capacitance summed over every net, from report.json",
    ], commit, date)


def write(outputs):
    """Write every (path, content) pair, or none of them."""
    for path, _ in outputs:
        if not path.parent.is_dir():
            raise FiguresError(f"output folder {path.parent} not found")
    staged = []
    try:
        for path, content in outputs:
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            staged.append((temporary, path))
            with os.fdopen(handle, "w") as stream:
                stream.write(content)
        for temporary, path in list(staged):
            os.replace(temporary, path)
            staged.remove((temporary, path))
    finally:
        for temporary, _ in staged:
            os.unlink(temporary)


def rows(path, columns):
    """(where, {column: field}) for each line of a generated table below its header."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path} not found")
    header = None
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path}:{index}"
        row = next(csv.reader([line]))
        if header is None:
            if row != columns:
                raise FiguresError(f"{where}: header is not {','.join(columns)}")
            header = row
            continue
        if len(row) != len(columns):
            raise FiguresError(f"{where}: {len(row)} fields, expected {len(columns)}")
        yield where, dict(zip(columns, row))
    if header is None:
        raise FiguresError(f"{path}: no header")


def values(fields, names, where, kind, blank=()):
    figures = {}
    for name, field in fields.items():
        if name not in names:
            if field:
                raise FiguresError(f"{where}: {name} is set on a {kind} line")
        elif field:
            figures[name] = number(field, f"{where}: {name}")
        elif name in blank:
            figures[name] = None
        else:
            raise FiguresError(f"{where}: {name} is empty")
    return figures


def load(path):
    """{cell: {corner: {column: float or None}}}; None is beyond the ramp. The CORNER_samples
    entries of each cell hold offset_mean_mv, offset_sigma_mv and range_min_mv."""
    figures = {}
    for where, fields in rows(path, COLUMNS):
        cell, corner = fields.pop("cell"), fields.pop("corner")
        if cell not in CELLS:
            raise FiguresError(f"{where}: unknown cell {cell!r}")
        if corner not in CORNERS + SAMPLE_LINES:
            raise FiguresError(f"{where}: unknown corner {corner!r}")
        if corner in figures.get(cell, {}):
            raise FiguresError(f"{where}: second line for {cell} {corner}")
        names = OFFSET_COLUMNS if corner in SAMPLE_LINES else FIGURE_COLUMNS
        figures.setdefault(cell, {})[corner] = values(fields, names, where, corner, EDGES)
    for cell in CELLS:
        missing = [corner for corner in CORNERS + SAMPLE_LINES if corner not in figures.get(cell, {})]
        if missing:
            raise FiguresError(f"{path}: no line for {cell} {', '.join(missing)}")
    return figures


def load_nres(path):
    """{corner: {column: float}}; the CORNER_samples entries hold asym_mean_mv and asym_sigma_mv."""
    figures = {}
    for where, fields in rows(path, NRES_COLUMNS):
        corner = fields.pop("corner")
        if corner not in CORNERS + SAMPLE_LINES:
            raise FiguresError(f"{where}: unknown corner {corner!r}")
        if corner in figures:
            raise FiguresError(f"{where}: second line for {corner}")
        names = ASYM_COLUMNS if corner in SAMPLE_LINES else NRES_FIGURES
        figures[corner] = values(fields, names, where, corner)
    missing = [corner for corner in CORNERS + SAMPLE_LINES if corner not in figures]
    if missing:
        raise FiguresError(f"{path}: no line for {', '.join(missing)}")
    return figures


def load_cells(path):
    """{cell: {column: float}} with area_um2 and wiring_ff of the OTA cells and the negative resistor."""
    figures = {}
    for where, fields in rows(path, CELL_COLUMNS):
        cell = fields.pop("cell")
        if cell not in CELLS + [NRES]:
            raise FiguresError(f"{where}: unknown cell {cell!r}")
        if cell in figures:
            raise FiguresError(f"{where}: second line for {cell}")
        figures[cell] = values(fields, CELL_FIGURES, where, cell)
    missing = [cell for cell in CELLS + [NRES] if cell not in figures]
    if missing:
        raise FiguresError(f"{path}: no line for {', '.join(missing)}")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="OTA, negative resistor and cell figures of a sign-off run "
                                                 "for the numpy model")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"OTA CSV written (default {OUTPUT})")
    parser.add_argument("--nres-output", type=Path, default=NRES_OUTPUT,
                        help=f"negative resistor CSV written (default {NRES_OUTPUT})")
    parser.add_argument("--cells-output", type=Path, default=CELLS_OUTPUT,
                        help=f"cell area and wiring CSV written (default {CELLS_OUTPUT})")
    parser.add_argument("--commit", help="commit of the run, for a run folder outside its repository")
    options = parser.parse_args(arguments)
    outputs = [options.output, options.nres_output, options.cells_output]
    try:
        if len({path.resolve() for path in outputs}) < len(outputs):
            raise FiguresError("the three outputs must be different files")
        lines = collect(options.run)
        nres = collect_nres(options.run)
        cells = collect_cells(options.run)
        if options.commit is not None and not re.fullmatch(r"[0-9a-f]{7,40}", options.commit):
            raise FiguresError(f"commit {options.commit!r} is not a hash")
        commit = options.commit or run_commit(options.run)
        date = run_date(options.run)
        write([(options.output, ota_text(lines, commit, date)),
               (options.nres_output, nres_text(nres, commit, date)),
               (options.cells_output, cells_text(cells, commit, date))])
    except FiguresError as error:
        print(f"ota_figures: {error}", file=sys.stderr)
        return 2
    for path in outputs:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
