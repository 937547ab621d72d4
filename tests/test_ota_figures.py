import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import ota_figures  # noqa: E402

SCRIPT = ROOT / "model" / "ota_figures.py"
COMMITTED = ROOT / "model" / "ota_figures.csv"
COMMITTED_NRES = ROOT / "model" / "nres_figures.csv"
COMMITTED_CELLS = ROOT / "model" / "cell_figures.csv"
COMMIT = "a4f9e65"
OUTPUTS = ("figures.csv", "nres.csv", "cells.csv")

# gm_us and gain of each fake cell at tt, so gout_ns = gm_us / gain * 1000 by hand
HAND = {"arkos_ota_a": (3.5, 500.0), "arkos_ota_b": (6.0, 240.0), "arkos_ota_r": (9.0, 225.0), "arkos_ota_g": (12.0, 300.0)}
AREAS = {"arkos_ota_a": (5538.0332, 511.58416), "arkos_ota_b": (4373.6233, 515.99647),
         "arkos_ota_r": (5204.9437, 606.54971), "arkos_ota_g": (3973.5157, 477.70061),
         "arkos_nres": (16165.8168, 1163.30693)}

# offsets of the fake samples alternate between -0.5 and 1.5 mV about a mean
# of 0.5 mV plus the corner's index: sigma 1 mV over the population and
# sqrt(30 / 29) mV over the sample
OFFSETS = [0.5 + (-1) ** index for index in range(1, 31)]

# ranges of the fake samples fall to 250 mV plus 10 mV per corner index at
# sample 12 and rise again
RANGES = [250.0 + abs(index - 12) for index in range(1, 31)]

# asymmetries of the fake nres samples alternate between 0.75 and 1.25 mV:
# mean 1 mV, sigma 0.25 * sqrt(30 / 29) mV over the sample
ASYMMETRIES = [1.0 + 0.25 * (-1) ** index for index in range(1, 31)]


def corner_log(gm, gain, notes=()):
    figures = {
        "idd_ua": 8.2725187287, "vgnd_v": 0.60309671384, "gm_us": gm, "e_pos_mv": 392.29, "e_neg_mv": -380.5,
        "offset_mv": 0.68057, "range_pos_mv": 273.3, "range_neg_mv": -391.9, "range_mv": 273.3, "gain": gain,
        "phase_mrad": -8.3473, "cin_ff": 91.97, "cout_ff": 36.65, "gout_ns": gm / gain * 1e3 * 1.001,
    }
    return log_text(figures, notes)


def log_text(figures, notes=()):
    lines = ["Note: Compatibility modes selected: hs a", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in figures.items():
        if name in notes:
            lines.append(f"not measured: {name}, slope stays above half of its value at 0 V down to the end of the ramp")
        else:
            lines.append(f"{name} = {value:.10e}")
    return "\n".join(lines) + "\n"


def sample_log(gm, offset, range_mv):
    return f"gm_us = {gm}\noffset_mv = {offset:.10e}\nrange_mv = {range_mv:.10e}\n"


def nres_log(asym=1.3132686497, notes=()):
    figures = {
        "idd_ua": 3.6431679174, "vgnd_v": 0.60309671384, "slope_inner": -5.367030608, "estimate_pos_mv": 62.069864696,
        "estimate_neg_mv": -61.47853868, "passes": 3.0, "slope_outer": -2.604423725, "e_pos_mv": 61.108703142,
        "e_neg_mv": -59.79543449, "asym_mv": asym, "c_v1_ff": 767.1485544,
    }
    return log_text(figures, notes)


def make_run(folder):
    (folder / "spec").mkdir(parents=True)
    figures = {"spec.ota_b_range": 270.76604347}
    for cell, (area, wiring) in AREAS.items():
        figures[f"{cell}.area_um2"] = area
        figures[f"{cell}.wiring_fF"] = wiring
    (folder / "report.json").write_text(json.dumps({"verdict": "pass", "figures": figures}, indent=2) + "\n")
    for cell, (gm, gain) in HAND.items():
        bench = folder / "spec" / cell.removeprefix("arkos_")
        for shift, corner in enumerate(ota_figures.CORNERS):
            (bench / corner).mkdir(parents=True)
            (bench / corner / "run.log").write_text(corner_log(gm, gain))
            for index, (offset, range_mv) in enumerate(zip(OFFSETS, RANGES), 1):
                (bench / f"{corner}_sample_{index}").mkdir()
                (bench / f"{corner}_sample_{index}" / "run.log").write_text(
                    sample_log(gm, offset + shift, range_mv + 10 * shift))
    bench = folder / "spec" / "nres"
    for corner in ota_figures.CORNERS:
        (bench / corner).mkdir(parents=True)
        (bench / corner / "run.log").write_text(nres_log())
        for index, asym in enumerate(ASYMMETRIES, 1):
            (bench / f"{corner}_sample_{index}").mkdir()
            (bench / f"{corner}_sample_{index}" / "run.log").write_text(nres_log(asym))
    return folder


@pytest.fixture
def run_folder(tmp_path):
    return make_run(tmp_path / "run")


def generate(run, output, *options):
    return subprocess.run([sys.executable, SCRIPT, run, "--output", output,
                           "--nres-output", output.with_name(OUTPUTS[1]),
                           "--cells-output", output.with_name(OUTPUTS[2]), *options],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)


def refused(run, tmp_path, message, *options):
    for name in OUTPUTS:
        (tmp_path / name).write_text("earlier\n")
    result = generate(run, tmp_path / OUTPUTS[0], "--commit", COMMIT, *options)
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    for name in OUTPUTS:
        assert (tmp_path / name).read_text() == "earlier\n"
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".")] == []


def unwritten(tmp_path):
    return not any((tmp_path / name).exists() for name in OUTPUTS)


def test_good_run(run_folder, tmp_path):
    output = tmp_path / "figures.csv"
    result = generate(run_folder, output, "--commit", COMMIT)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith(f"# generated by model/ota_figures.py from the sign-off run at commit {COMMIT} on ")
    assert "make all, then python3 model/ota_figures.py" in text
    assert "beyond the ramp" in text
    figures = ota_figures.load(output)
    assert list(figures) == ota_figures.CELLS
    assert ota_figures.SAMPLE_LINES == ["tt_samples", "ss_cold_samples", "ff_hot_samples", "fs_cold_samples",
                                        "sf_hot_samples"]
    for cell in ota_figures.CELLS:
        assert list(figures[cell]) == ota_figures.CORNERS + ota_figures.SAMPLE_LINES
    tt = figures["arkos_ota_b"]["tt"]
    assert tt["gm_us"] == 6.0 and tt["gain"] == 240.0
    assert tt["gout_ns"] == pytest.approx(25.0, rel=1e-6)
    assert tt["gout_ac_ns"] == pytest.approx(25.025, rel=1e-5)
    assert tt["cin_ff"] == pytest.approx(91.97) and tt["cout_ff"] == pytest.approx(36.65)
    assert tt["range_neg_mv"] == pytest.approx(-391.9) and tt["e_neg_mv"] == pytest.approx(-380.5)
    for shift, corner in enumerate(ota_figures.CORNERS):
        samples = figures["arkos_ota_b"][f"{corner}_samples"]
        assert samples == {"offset_mean_mv": pytest.approx(0.5 + shift, abs=1e-9),
                           "offset_sigma_mv": pytest.approx(math.sqrt(30 / 29), rel=1e-5),
                           "range_min_mv": 250.0 + 10 * shift}
    assert result.stdout.split() == ["wrote", str(output), "wrote", str(tmp_path / "nres.csv"),
                                     "wrote", str(tmp_path / "cells.csv")]


def test_numpy_reads_the_table(run_folder, tmp_path):
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    comments = sum(1 for line in output.read_text().splitlines() if line.startswith("#"))
    table = np.genfromtxt(output, delimiter=",", names=True, dtype=None, encoding="utf-8", skip_header=comments)
    assert table.shape == (40,)
    assert table["gm_us"][10] == 6.0
    assert np.isnan(table["gm_us"][5]) and table["corner"][5] == "tt_samples"
    assert table["range_min_mv"][7] == 270.0 and table["corner"][7] == "ff_hot_samples"


def test_not_measured_edge_is_empty(run_folder, tmp_path):
    (run_folder / "spec" / "ota_r" / "ff_hot" / "run.log").write_text(
        corner_log(*HAND["arkos_ota_r"], notes=("e_pos_mv", "range_neg_mv")))
    output = tmp_path / "figures.csv"
    result = generate(run_folder, output, "--commit", COMMIT)
    assert result.returncode == 0, result.stderr
    line = next(line for line in output.read_text().splitlines() if line.startswith("arkos_ota_r,ff_hot,"))
    fields = dict(zip(ota_figures.COLUMNS, line.split(",")))
    assert fields["e_pos_mv"] == "" and fields["range_neg_mv"] == ""
    assert fields["e_neg_mv"] == "-380.5" and fields["range_pos_mv"] == "273.3"
    figures = ota_figures.load(output)["arkos_ota_r"]["ff_hot"]
    assert figures["e_pos_mv"] is None and figures["range_neg_mv"] is None
    assert figures["e_neg_mv"] == -380.5


def test_judged_figure_not_measured(run_folder, tmp_path):
    (run_folder / "spec" / "ota_g" / "tt" / "run.log").write_text(corner_log(*HAND["arkos_ota_g"], notes=("gain",)))
    refused(run_folder, tmp_path, "gain not measured")


@pytest.mark.parametrize("name", ["gm_us", "range_mv", "cin_ff", "gout_ns"])
def test_missing_figure(run_folder, tmp_path, name):
    log = run_folder / "spec" / "ota_a" / "ss_cold" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(f"{name} =")))
    refused(run_folder, tmp_path, f"{name} missing")


@pytest.mark.parametrize("value", ["6.1.2", "nan", "-inf", "", "1e"])
def test_garbled_number(run_folder, tmp_path, value):
    log = run_folder / "spec" / "ota_b" / "fs_cold" / "run.log"
    log.write_text(log.read_text().replace("gm_us = 6.0000000000e+00", f"gm_us = {value}"))
    refused(run_folder, tmp_path, "ota_b/fs_cold/run.log:")


def test_figure_printed_twice(run_folder, tmp_path):
    log = run_folder / "spec" / "ota_b" / "tt" / "run.log"
    log.write_text(log.read_text() + "cin_ff = 1.0e+02\n")
    refused(run_folder, tmp_path, "cin_ff printed twice")


def test_error_line(run_folder, tmp_path):
    log = run_folder / "spec" / "ota_r" / "tt" / "run.log"
    log.write_text(log.read_text() + "error: cout_ff not measured, imaginary part of the output admittance\n")
    refused(run_folder, tmp_path, "error: cout_ff not measured")


def test_missing_run_folder(tmp_path):
    refused(tmp_path / "nothing", tmp_path, "not found")


def test_missing_output_folder_writes_nothing(run_folder, tmp_path):
    refused(run_folder, tmp_path, "output folder", "--cells-output", str(tmp_path / "none" / "cells.csv"))


def test_outputs_must_differ(run_folder, tmp_path):
    refused(run_folder, tmp_path, "must be different files", "--cells-output", str(tmp_path / "nres.csv"))


def test_missing_cell_folder(run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "ota_g")
    refused(run_folder, tmp_path, "cell folder")


def test_missing_corner(run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "ota_r" / "sf_hot")
    refused(run_folder, tmp_path, "ota_r/sf_hot/run.log not found")


def test_missing_sample_log(run_folder, tmp_path):
    (run_folder / "spec" / "ota_a" / "tt_sample_17" / "run.log").unlink()
    refused(run_folder, tmp_path, "tt_sample_17/run.log not found")


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot", "fs_cold", "sf_hot"])
def test_missing_sample_at_another_corner(run_folder, tmp_path, corner):
    shutil.rmtree(run_folder / "spec" / "ota_r" / f"{corner}_sample_9")
    refused(run_folder, tmp_path, f"29 sample folders at {corner} (1, 2, 3, 4, 5, 6, 7, 8, 10,")


def test_no_samples_at_a_corner(run_folder, tmp_path):
    for index in range(1, 31):
        shutil.rmtree(run_folder / "spec" / "ota_a" / f"sf_hot_sample_{index}")
    refused(run_folder, tmp_path, "0 sample folders at sf_hot (none), expected sf_hot_sample_1 to sf_hot_sample_30")


def test_sample_without_range(run_folder, tmp_path):
    (run_folder / "spec" / "ota_a" / "ff_hot_sample_5" / "run.log").write_text("offset_mv = 1.0\n")
    refused(run_folder, tmp_path, "ff_hot_sample_5/run.log: range_mv missing")


def test_sample_with_error_line(run_folder, tmp_path):
    log = run_folder / "spec" / "ota_g" / "fs_cold_sample_30" / "run.log"
    log.write_text(log.read_text() + "error: range_mv not measured, slope error stays below 5 % over the whole ramp\n")
    refused(run_folder, tmp_path, "fs_cold_sample_30/run.log:4: error: range_mv not measured")


# the smaller of two low ranges read before the larger, then after it
@pytest.mark.parametrize("ranges", [(100.0, 150.0), (150.0, 100.0)])
def test_range_min_takes_the_smallest(run_folder, tmp_path, ranges):
    bench = run_folder / "spec" / "ota_g"
    for index, range_mv in zip((4, 25), ranges):
        (bench / f"ss_cold_sample_{index}" / "run.log").write_text(sample_log(12.0, 1.0, range_mv))
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    figures = ota_figures.load(output)
    assert figures["arkos_ota_g"]["ss_cold_samples"]["range_min_mv"] == 100.0
    assert figures["arkos_ota_g"]["ff_hot_samples"]["range_min_mv"] == 270.0
    assert figures["arkos_ota_r"]["ss_cold_samples"]["range_min_mv"] == 260.0


def test_range_min_and_sigma_by_hand(run_folder, tmp_path):
    bench = run_folder / "spec" / "ota_a"
    offsets = [0.0] * 30
    offsets[2], offsets[20] = 3.0, -3.0
    ranges = [20.0] * 30
    ranges[13], ranges[27] = 16.5, 17.25
    for index, (offset, range_mv) in enumerate(zip(offsets, ranges), 1):
        (bench / f"sf_hot_sample_{index}" / "run.log").write_text(sample_log(3.5, offset, range_mv))
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    samples = ota_figures.load(output)["arkos_ota_a"]["sf_hot_samples"]

    # two offsets of 3 mV around a mean of 0: sigma = sqrt(18 / 29)
    assert samples["offset_mean_mv"] == pytest.approx(0.0, abs=1e-12)
    assert samples["offset_sigma_mv"] == pytest.approx(0.787839, rel=1e-5)
    assert samples["range_min_mv"] == 16.5


def test_29_samples(run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "ota_b" / "tt_sample_30")
    refused(run_folder, tmp_path, "29 sample folders at tt")


def test_31_samples(run_folder, tmp_path):
    shutil.copytree(run_folder / "spec" / "ota_b" / "tt_sample_30", run_folder / "spec" / "ota_b" / "tt_sample_31")
    refused(run_folder, tmp_path, "31 sample folders at tt")


def test_sample_numbers_not_1_to_30(run_folder, tmp_path):
    bench = run_folder / "spec" / "ota_b"
    (bench / "tt_sample_30").rename(bench / "tt_sample_0")
    refused(run_folder, tmp_path, "expected tt_sample_1 to tt_sample_30")


def test_unfinished_run(run_folder, tmp_path):
    (run_folder / "report.json").unlink()
    refused(run_folder, tmp_path, "the run did not finish")


# nres
def test_nres_table(run_folder, tmp_path):
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    text = (tmp_path / "nres.csv").read_text()
    assert text.startswith(f"# generated by model/ota_figures.py from the sign-off run at commit {COMMIT} on ")
    assert "make all, then python3 model/ota_figures.py" in text
    assert "estimate" not in text and "passes" not in text
    figures = ota_figures.load_nres(tmp_path / "nres.csv")
    assert list(figures) == ota_figures.CORNERS + ota_figures.SAMPLE_LINES
    assert figures["ff_hot"] == {"slope_inner": -5.36703, "slope_outer": -2.60442, "e_pos_mv": 61.1087,
                                 "e_neg_mv": -59.7954, "asym_mv": 1.31327, "c_v1_ff": 767.149, "idd_ua": 3.64317,
                                 "vgnd_v": 0.603097}
    for name in ota_figures.SAMPLE_LINES:
        assert figures[name] == {"asym_mean_mv": pytest.approx(1.0, abs=1e-9),
                                 "asym_sigma_mv": pytest.approx(0.25 * math.sqrt(30 / 29), rel=1e-5)}


def test_nres_sigma_by_hand(run_folder, tmp_path):
    bench = run_folder / "spec" / "nres"
    for index in range(1, 31):
        (bench / f"fs_cold_sample_{index}" / "run.log").write_text(nres_log(2.0 + (index == 7) * 29.0))
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    samples = ota_figures.load_nres(tmp_path / "nres.csv")["fs_cold_samples"]

    # one sample 29 mV above the 29 others: mean 2 + 29 / 30, squares about it
    # (29 * 29 / 30)^2 + 29 * (29 / 30)^2 = 29^3 / 30, so sigma = 29 / sqrt(30)
    assert samples["asym_mean_mv"] == pytest.approx(2.96667, rel=1e-5)
    assert samples["asym_sigma_mv"] == pytest.approx(5.29465, rel=1e-5)


def test_nres_log_without_capacitance(run_folder, tmp_path):
    log = run_folder / "spec" / "nres" / "tt" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("c_v1_ff =")))
    refused(run_folder, tmp_path, "nres/tt/run.log: c_v1_ff missing")


@pytest.mark.parametrize("value", ["1.0.2e3", "nan", "inf", "", "fF"])
def test_nres_garbled_capacitance(run_folder, tmp_path, value):
    log = run_folder / "spec" / "nres" / "ss_cold" / "run.log"
    text, count = re.subn(r"^c_v1_ff = .*$", f"c_v1_ff = {value}", log.read_text(), flags=re.M)
    assert count == 1
    log.write_text(text)
    refused(run_folder, tmp_path, "nres/ss_cold/run.log:13:")


def test_nres_error_line(run_folder, tmp_path):
    log = run_folder / "spec" / "nres" / "sf_hot" / "run.log"
    log.write_text(log.read_text() + "error: slope_outer not measured, 2.5 E lies beyond the ramp\n")
    refused(run_folder, tmp_path, "nres/sf_hot/run.log:14: error: slope_outer not measured")


def test_nres_figure_not_measured(run_folder, tmp_path):
    (run_folder / "spec" / "nres" / "tt" / "run.log").write_text(nres_log(notes=("e_neg_mv",)))
    refused(run_folder, tmp_path, "nres/tt/run.log: e_neg_mv not measured")


def test_nres_note_of_an_unread_figure(run_folder, tmp_path):
    (run_folder / "spec" / "nres" / "tt" / "run.log").write_text(nres_log(notes=("estimate_pos_mv",)))
    assert generate(run_folder, tmp_path / "figures.csv", "--commit", COMMIT).returncode == 0


def test_nres_figure_printed_twice(run_folder, tmp_path):
    log = run_folder / "spec" / "nres" / "fs_cold" / "run.log"
    log.write_text(log.read_text() + "asym_mv = 2.0\n")
    refused(run_folder, tmp_path, "asym_mv printed twice")


def test_nres_missing_corner(run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "nres" / "ff_hot")
    refused(run_folder, tmp_path, "nres/ff_hot/run.log not found")


def test_nres_missing_bench(run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "nres")
    refused(run_folder, tmp_path, "cell folder")


def test_nres_missing_sample_folder(run_folder, tmp_path):
    shutil.rmtree(run_folder / "spec" / "nres" / "sf_hot_sample_30")
    refused(run_folder, tmp_path, "29 sample folders at sf_hot")


def test_nres_sample_with_error_line(run_folder, tmp_path):
    log = run_folder / "spec" / "nres" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text() + "error: e_pos_mv not measured, E does not settle within 12 passes\n")
    refused(run_folder, tmp_path, "tt_sample_3/run.log:14: error: e_pos_mv")


def test_nres_sample_without_asymmetry(run_folder, tmp_path):
    (run_folder / "spec" / "nres" / "ss_cold_sample_11" / "run.log").write_text("c_v1_ff = 1.0e+03\n")
    refused(run_folder, tmp_path, "ss_cold_sample_11/run.log: asym_mv missing")


# cell figures of report.json
def report_with(run, change):
    report = run / "report.json"
    content = json.loads(report.read_text())
    change(content)
    report.write_text(json.dumps(content))


def test_cell_table(run_folder, tmp_path):
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    text = (tmp_path / "cells.csv").read_text()
    assert text.startswith(f"# generated by model/ota_figures.py from the sign-off run at commit {COMMIT} on ")
    assert "cell,area_um2,wiring_ff\narkos_ota_a,5538.03,511.584\n" in text
    cells = ota_figures.load_cells(tmp_path / "cells.csv")
    assert list(cells) == ota_figures.CELLS + ["arkos_nres"]
    assert cells["arkos_nres"] == {"area_um2": 16165.8, "wiring_ff": 1163.31}


def test_report_without_figures(run_folder, tmp_path):
    report_with(run_folder, lambda content: content.pop("figures"))
    refused(run_folder, tmp_path, "report.json: no figures")


@pytest.mark.parametrize("key", ["arkos_ota_r.area_um2", "arkos_nres.area_um2", "arkos_ota_g.wiring_fF"])
def test_report_without_a_figure(run_folder, tmp_path, key):
    report_with(run_folder, lambda content: content["figures"].pop(key))
    refused(run_folder, tmp_path, f"report.json: {key} missing")


@pytest.mark.parametrize("value", ["5204.9", None, True, [5204.9], float("nan")])
def test_report_figure_not_a_number(run_folder, tmp_path, value):
    report_with(run_folder, lambda content: content["figures"].update({"arkos_ota_r.area_um2": value}))
    refused(run_folder, tmp_path, "arkos_ota_r.area_um2 is ")


def test_report_garbled(run_folder, tmp_path):
    report = run_folder / "report.json"
    report.write_text(report.read_text()[:-20])
    refused(run_folder, tmp_path, "report.json: ")


def test_report_figure_given_twice(run_folder, tmp_path):
    report = run_folder / "report.json"
    report.write_text(report.read_text().replace('"figures": {', '"figures": {\n    "arkos_ota_b.area_um2": 1.0,'))
    refused(run_folder, tmp_path, "arkos_ota_b.area_um2 given twice")


def test_run_outside_a_repository(run_folder, tmp_path):
    output = tmp_path / "figures.csv"
    result = generate(run_folder, output)
    assert result.returncode == 2
    assert "--commit" in result.stderr
    assert unwritten(tmp_path)


def git(folder, *arguments):
    return subprocess.run(["git", "-C", folder, "-c", "user.name=tests", "-c", "user.email=tests@localhost", *arguments],
                          check=True, capture_output=True, text=True)


# a run in the build folder of a repository, its report dated 2026-12-24 12:00 UTC
@pytest.fixture
def repository(tmp_path):
    folder = tmp_path / "repository"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / ".gitignore").write_text("/build/\n")
    (folder / "notes.txt").write_text("one\n")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "first")
    run = make_run(folder / "build" / "signoff" / "arkos")
    os.utime(run / "report.json", (1798113600, 1798113600))
    return folder


def test_commit_and_date_of_the_run(repository, tmp_path):
    output = tmp_path / "figures.csv"
    result = generate(repository / "build" / "signoff" / "arkos", output)
    assert result.returncode == 0, result.stderr
    head = git(repository, "rev-parse", "--short", "HEAD").stdout.strip()
    for name in OUTPUTS:
        assert f" at commit {head} on 2026-12-24, " in (tmp_path / name).read_text().splitlines()[0]


def test_run_with_uncommitted_changes(repository, tmp_path):
    (repository / "notes.txt").write_text("two\n")
    output = tmp_path / "figures.csv"
    result = generate(repository / "build" / "signoff" / "arkos", output)
    assert result.returncode == 2
    assert "uncommitted changes" in result.stderr
    assert unwritten(tmp_path)


def test_garbled_commit(run_folder, tmp_path):
    result = generate(run_folder, tmp_path / "figures.csv", "--commit", "HEAD")
    assert result.returncode == 2
    assert "is not a hash" in result.stderr
    assert unwritten(tmp_path)


# load
@pytest.fixture
def table(run_folder, tmp_path):
    output = tmp_path / "figures.csv"
    assert generate(run_folder, output, "--commit", COMMIT).returncode == 0
    return output


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("arkos_ota_b,tt,6,", "arkos_ota_b,tt,6x,", "garbled number"),
    ("arkos_ota_b,tt,6,", "arkos_ota_b,tt,1e999,", "is not finite"),
    ("arkos_ota_b,tt,6,", "arkos_ota_b,tt,,", "gm_us is empty"),
    ("arkos_ota_b,tt,6,", "arkos_ota_b,tt,6,1,", "fields, expected"),
    ("arkos_ota_b,tt,", "arkos_ota_b,typical,", "unknown corner"),
    ("arkos_ota_b,tt,", "arkos_ota_x,tt,", "unknown cell"),
    ("arkos_ota_b,ss_cold,", "arkos_ota_b,tt,", "second line for arkos_ota_b tt"),
    ("cell,corner,gm_us", "cell,corner,gm", "header is not"),
    ("arkos_ota_b,tt_samples,,,", "arkos_ota_b,tt_samples,1,,", "gm_us is set on a tt_samples line"),
    ("arkos_ota_b,ff_hot_samples,,,", "arkos_ota_b,ff_hot_samples,1,,", "gm_us is set on a ff_hot_samples line"),
    (",2.5,1.0171,270\n", ",2.5,1.0171,27x\n", "range_min_mv: garbled number"),
    (",2.5,1.0171,270\n", ",2.5,1.0171,\n", "range_min_mv is empty"),
    ("arkos_ota_b,ss_cold_samples,", "arkos_ota_b,tt_samples,", "second line for arkos_ota_b tt_samples"),
    ("arkos_ota_b,tt,", "arkos_ota_b,hot_samples,", "unknown corner"),
    ("offset_sigma_mv,range_min_mv", "offset_sigma_mv", "header is not"),
], ids=["garbled", "infinite", "empty_judged", "extra_field", "corner", "cell", "duplicate", "header", "sample_line",
        "hot_sample_line", "garbled_range", "empty_range", "duplicate_sample", "sample_corner", "old_header"])
def test_load_refuses_garbled(table, old, new, message):
    with pytest.raises(ota_figures.FiguresError, match=message):
        ota_figures.load(edited(table, old, new))


def without(path, start):
    lines = path.read_text().splitlines()
    assert any(line.startswith(start) for line in lines)
    path.write_text("".join(line + "\n" for line in lines if not line.startswith(start)))
    return path


@pytest.mark.parametrize("start, message", [
    ("arkos_ota_g,sf_hot,", "no line for arkos_ota_g sf_hot$"),
    ("arkos_ota_g,ss_cold_samples,", "no line for arkos_ota_g ss_cold_samples$"),
    ("arkos_ota_r,", "no line for arkos_ota_r tt, ss_cold, ff_hot, fs_cold, sf_hot, tt_samples,"),
    ("cell,", "header is not"),
])
def test_load_refuses_missing_line(table, start, message):
    with pytest.raises(ota_figures.FiguresError, match=message):
        ota_figures.load(without(table, start))


@pytest.mark.parametrize("load", [ota_figures.load, ota_figures.load_nres, ota_figures.load_cells])
def test_load_refuses_missing_file(tmp_path, load):
    with pytest.raises(ota_figures.FiguresError, match="not found"):
        load(tmp_path / "figures.csv")


@pytest.mark.parametrize("load", [ota_figures.load, ota_figures.load_nres, ota_figures.load_cells])
def test_load_refuses_table_without_header(tmp_path, load):
    table = tmp_path / "figures.csv"
    table.write_text("# generated by model/ota_figures.py\n\n")
    with pytest.raises(ota_figures.FiguresError, match="no header"):
        load(table)


@pytest.mark.parametrize("old, new, message", [
    ("\nff_hot,-5.36703,", "\nff_hot,-5.3x,", "slope_inner: garbled number"),
    ("\nff_hot,-5.36703,", "\nff_hot,1e999,", "is not finite"),
    ("\nff_hot,-5.36703,", "\nff_hot,,", "slope_inner is empty"),
    ("\nff_hot,-5.36703,", "\nff_hot,-5.36703,1,", "fields, expected"),
    ("\nff_hot,", "\nhot,", "unknown corner"),
    ("\nff_hot,", "\ntt,", "second line for tt$"),
    ("\ntt_samples,,,,,,,,,", "\ntt_samples,1,,,,,,,,", "slope_inner is set on a tt_samples line"),
    ("\nsf_hot_samples,,,,,,,,,1,", "\nsf_hot_samples,,,,,,,,,,", "asym_mean_mv is empty"),
    ("corner,slope_inner", "corner,slope", "header is not"),
], ids=["garbled", "infinite", "empty", "extra_field", "corner", "duplicate", "sample_line", "empty_sample",
        "header"])
def test_load_nres_refuses_garbled(run_folder, tmp_path, old, new, message):
    assert generate(run_folder, tmp_path / "figures.csv", "--commit", COMMIT).returncode == 0
    with pytest.raises(ota_figures.FiguresError, match=message):
        ota_figures.load_nres(edited(tmp_path / "nres.csv", old, new))


@pytest.mark.parametrize("start, message", [
    ("fs_cold,", "no line for fs_cold$"),
    ("tt_samples,", "no line for tt_samples$"),
    ("corner,", "header is not"),
])
def test_load_nres_refuses_missing_line(run_folder, tmp_path, start, message):
    assert generate(run_folder, tmp_path / "figures.csv", "--commit", COMMIT).returncode == 0
    with pytest.raises(ota_figures.FiguresError, match=message):
        ota_figures.load_nres(without(tmp_path / "nres.csv", start))


@pytest.mark.parametrize("old, new, message", [
    ("arkos_ota_r,5204.94,", "arkos_ota_r,5204.9.4,", "area_um2: garbled number"),
    ("arkos_ota_r,5204.94,", "arkos_ota_r,,", "area_um2 is empty"),
    (",606.55\n", ",\n", "wiring_ff is empty"),
    (",606.55\n", ",606.55,1\n", "fields, expected"),
    ("arkos_ota_r,", "arkos_ota_d,", "unknown cell"),
    ("arkos_ota_r,", "arkos_ota_b,", "second line for arkos_ota_b"),
    ("wiring_ff", "wiring_fF", "header is not"),
], ids=["garbled", "empty_area", "empty_wiring", "extra_field", "cell", "duplicate", "header"])
def test_load_cells_refuses_garbled(run_folder, tmp_path, old, new, message):
    assert generate(run_folder, tmp_path / "figures.csv", "--commit", COMMIT).returncode == 0
    with pytest.raises(ota_figures.FiguresError, match=message):
        ota_figures.load_cells(edited(tmp_path / "cells.csv", old, new))


@pytest.mark.parametrize("start, message", [
    ("arkos_nres,", "no line for arkos_nres$"),
    ("cell,", "header is not"),
])
def test_load_cells_refuses_missing_line(run_folder, tmp_path, start, message):
    assert generate(run_folder, tmp_path / "figures.csv", "--commit", COMMIT).returncode == 0
    with pytest.raises(ota_figures.FiguresError, match=message):
        ota_figures.load_cells(without(tmp_path / "cells.csv", start))


# the committed tables, from the sign-off run that their first lines name
def test_committed_table():
    assert COMMITTED.read_text().startswith("# generated by model/ota_figures.py from the sign-off run at commit ")
    figures = ota_figures.load(COMMITTED)
    for cell in ota_figures.CELLS:
        for corner in ota_figures.CORNERS:
            line = figures[cell][corner]
            assert line["cin_ff"] > 0 and line["cout_ff"] > 0
            assert line["gout_ns"] == pytest.approx(line["gm_us"] / line["gain"] * 1e3, rel=1e-4)
        for name in ota_figures.SAMPLE_LINES:
            line = figures[cell][name]
            assert line["offset_sigma_mv"] > 0 and line["range_min_mv"] > 0


def test_committed_tables_name_one_run():
    first = {path.read_text().splitlines()[0] for path in (COMMITTED, COMMITTED_NRES, COMMITTED_CELLS)}
    assert len(first) == 1


def test_committed_nres_table():
    figures = ota_figures.load_nres(COMMITTED_NRES)
    for corner in ota_figures.CORNERS:
        line = figures[corner]
        assert line["slope_inner"] < line["slope_outer"] < 0
        assert line["e_pos_mv"] > 0 > line["e_neg_mv"]
        assert line["c_v1_ff"] > 0
    for name in ota_figures.SAMPLE_LINES:
        assert figures[name]["asym_sigma_mv"] > 0


def test_committed_cell_table():
    cells = ota_figures.load_cells(COMMITTED_CELLS)
    assert all(line["area_um2"] > 0 and line["wiring_ff"] > 0 for line in cells.values())


# the ac figure at 100 kHz against gm over gain from the ramps; OTA B agreed
# within 0.01 % at 25.78 nS in the run at a4f9e65, and at its resized sizes
# (run at e10b9d9) the ac figure is 1.3 % above, 3.411 against 3.368 nS
@pytest.mark.xfail(strict=True, reason="resized OTA B: ac output conductance 1.3 % above gm over gain at tt")
def test_committed_output_conductance_of_ota_b():
    tt = ota_figures.load(COMMITTED)["arkos_ota_b"]["tt"]
    assert tt["gout_ac_ns"] == pytest.approx(tt["gout_ns"], rel=0.01)


def test_committed_output_conductance_of_ota_g():
    # 36.30 nS both ways in the run at e10b9d9
    tt = ota_figures.load(COMMITTED)["arkos_ota_g"]["tt"]
    assert tt["gout_ac_ns"] == pytest.approx(tt["gout_ns"], rel=0.01)
