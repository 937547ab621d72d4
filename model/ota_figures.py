#!/usr/bin/env python3
import argparse
import csv
import datetime
import io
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
CELLS = ["arkos_ota_a", "arkos_ota_b", "arkos_ota_r", "arkos_ota_g"]
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
SAMPLES = 30
SAMPLE_LINE = "tt_samples"

# figures of a corner log; only the edges may be noted as beyond the ramp
JUDGED = ["gm_us", "range_mv", "gain", "offset_mv", "idd_ua"]
EDGES = ["range_pos_mv", "range_neg_mv", "e_pos_mv", "e_neg_mv"]
UNJUDGED = ["gout_ns", "cin_ff", "cout_ff", "phase_mrad", "vgnd_v"]

FIGURE_COLUMNS = ["gm_us", "range_pos_mv", "range_neg_mv", "e_pos_mv", "e_neg_mv", "gain", "gout_ns", "gout_ac_ns",
                  "cin_ff", "cout_ff", "offset_mv", "phase_mrad", "idd_ua", "vgnd_v"]
OFFSET_COLUMNS = ["offset_mean_mv", "offset_sigma_mv"]
COLUMNS = ["cell", "corner"] + FIGURE_COLUMNS + OFFSET_COLUMNS

FIGURE = re.compile(r"^(\w+) = (.*?)\s*$")
NOTE = re.compile(r"^not measured: (\w+),")
ERROR = re.compile(r"^error:")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
SAMPLE = re.compile(r"tt_sample_([1-9][0-9]*)")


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


def sample_line(folder):
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.fullmatch(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise FiguresError(f"{folder}: {len(found)} sample folders at tt "
                           f"({', '.join(map(str, sorted(found))) or 'none'}), expected tt_sample_1 to tt_sample_{SAMPLES}")
    offsets = [read_log(found[index] / "run.log", ["offset_mv"])["offset_mv"] for index in sorted(found)]
    return {"offset_mean_mv": statistics.mean(offsets), "offset_sigma_mv": statistics.stdev(offsets)}


def collect(run):
    if not run.is_dir():
        raise FiguresError(f"run folder {run} not found")
    lines = []
    for cell in CELLS:
        folder = run / "spec" / cell.removeprefix("arkos_")
        if not folder.is_dir():
            raise FiguresError(f"cell folder {folder} not found")
        for corner in CORNERS:
            lines.append({"cell": cell, "corner": corner, **corner_line(folder / corner / "run.log")})
        lines.append({"cell": cell, "corner": SAMPLE_LINE, **sample_line(folder)})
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


def text(lines, commit, date):
    out = io.StringIO()
    out.write(f"# generated by model/ota_figures.py from the sign-off run at commit {commit} on {date}, "
              "edits are overwritten\n"
              "# regenerate in a clean checkout of that commit: make all, then python3 model/ota_figures.py\n"
              f"# one line per cell and corner, and a {SAMPLE_LINE} line per cell with the offset mean and sigma "
              f"over the {SAMPLES} mismatch samples at tt\n"
              "# gout_ns is gm_us / gain from the ramps, gout_ac_ns the real part of the output admittance at 100 kHz\n"
              "# an empty range or half-slope field is beyond the ramp of plus and minus 400 mV\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(COLUMNS)
    for line in lines:
        writer.writerow([line[name] if name in ("cell", "corner") else
                         "" if line.get(name) is None else format(line[name], ".6g") for name in COLUMNS])
    return out.getvalue()


def write(path, content):
    if not path.parent.is_dir():
        raise FiguresError(f"output folder {path.parent} not found")
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(content)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def load(path):
    """{cell: {corner: {column: float or None}}}; None is beyond the ramp. The tt_samples
    entry of each cell holds offset_mean_mv and offset_sigma_mv."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path} not found")
    figures = {}
    header = None
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path}:{index}"
        row = next(csv.reader([line]))
        if header is None:
            if row != COLUMNS:
                raise FiguresError(f"{where}: header is not {','.join(COLUMNS)}")
            header = row
            continue
        if len(row) != len(COLUMNS):
            raise FiguresError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}")
        fields = dict(zip(COLUMNS, row))
        cell, corner = fields.pop("cell"), fields.pop("corner")
        if cell not in CELLS:
            raise FiguresError(f"{where}: unknown cell {cell!r}")
        if corner not in CORNERS + [SAMPLE_LINE]:
            raise FiguresError(f"{where}: unknown corner {corner!r}")
        if corner in figures.get(cell, {}):
            raise FiguresError(f"{where}: second line for {cell} {corner}")
        names = OFFSET_COLUMNS if corner == SAMPLE_LINE else FIGURE_COLUMNS
        values = {}
        for name, field in fields.items():
            if name not in names:
                if field:
                    raise FiguresError(f"{where}: {name} is set on a {corner} line")
            elif field:
                values[name] = number(field, f"{where}: {name}")
            elif name in EDGES:
                values[name] = None
            else:
                raise FiguresError(f"{where}: {name} is empty")
        figures.setdefault(cell, {})[corner] = values
    if header is None:
        raise FiguresError(f"{path}: no header")
    for cell in CELLS:
        missing = [corner for corner in CORNERS + [SAMPLE_LINE] if corner not in figures.get(cell, {})]
        if missing:
            raise FiguresError(f"{path}: no line for {cell} {', '.join(missing)}")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="OTA figures of a sign-off run for the numpy model")
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--output", type=Path, default=OUTPUT, help=f"CSV written (default {OUTPUT})")
    parser.add_argument("--commit", help="commit of the run, for a run folder outside its repository")
    options = parser.parse_args(arguments)
    try:
        lines = collect(options.run)
        if options.commit is not None and not re.fullmatch(r"[0-9a-f]{7,40}", options.commit):
            raise FiguresError(f"commit {options.commit!r} is not a hash")
        commit = options.commit or run_commit(options.run)
        write(options.output, text(lines, commit, run_date(options.run)))
    except FiguresError as error:
        print(f"ota_figures: {error}", file=sys.stderr)
        return 2
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
