import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402
import offset_split as split  # noqa: E402

table = split.table
COMMITTED = ROOT / "model" / "offset_split.csv"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
COMMIT = "4b0d6b0"
NOMINAL = {"offset": 0.25, "pos": 300.0, "neg": -300.0}
SWITCHES = {"window": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"], "current": ["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"]}


def log(offset, pos=300.0, neg=-300.0, beyond=()):
    lines = ["Note: Compatibility modes selected: hs a", "idd_ua = 3.15e+00", "gm_us = 2.489e+00",
             f"offset_mv = {offset:.12e}"]
    for name, value in (("range_pos_mv", pos), ("range_neg_mv", neg)):
        if name in beyond:
            lines.append(f"not measured: {name}, slope error stays below 5 % up to the end of the ramp")
        else:
            lines.append(f"{name} = {value:.12e}")
    return "\n".join(lines) + "\n"


def samples(window, current, base=NOMINAL["offset"], shift=(), count=None):
    """Settings of fake samples whose parts are the given offsets against the nominal one; the current
    setting's window moves by shift."""
    count = count or len(window)
    shift = list(shift) or [0.0] * count
    runs = {setting: {} for setting in split.SETTINGS}
    for seed in range(1, count + 1):
        part_window, part_current = window[seed - 1], current[seed - 1]
        runs["all"][seed] = {"offset": base + part_window + part_current, "pos": None, "neg": None}
        runs["window"][seed] = {"offset": base + part_window, "pos": None, "neg": None}
        runs["current"][seed] = {"offset": base + part_current, "pos": 300.0 + shift[seed - 1],
                                 "neg": -300.0 + shift[seed - 1]}
        runs["off"][seed] = {"offset": base, "pos": 300.0, "neg": -300.0}
    return runs


# sums and sigmas
def test_sigma_of_uncorrelated_parts_by_hand():
    # window part +-1 mV alternating, current part +-2 mV in pairs: both of zero mean and with zero
    # product sum over 32 samples, so the sample sigma of the sum is sqrt(32 / 31 * (1 + 4)) = 2.2718 mV
    window = [(-1) ** index for index in range(32)]
    current = [2 * (-1) ** (index // 2) for index in range(32)]
    row = split.summary(NOMINAL, samples(window, current), 32)
    assert row["offset_sigma_mv"] == pytest.approx(2.2718, abs=1e-4)
    assert row["offset_sigma_mv"] == pytest.approx(math.hypot(row["window_sigma_mv"], row["current_sigma_mv"]), rel=1e-12)
    assert row["window_sigma_mv"] == pytest.approx(math.sqrt(32 / 31), rel=1e-12)
    assert row["superposition_mv"] == pytest.approx(0, abs=1e-12)
    assert split.failures(row) == []


@pytest.mark.parametrize("values", [[0.3, -0.5], [-0.5, 0.3], [0.5, -0.3], [-0.3, 0.5]])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    assert split.worst(values) == 0.5


@pytest.mark.parametrize("errors", [(0.2, -0.7, 0.1), (-0.7, 0.2, 0.1), (0.1, 0.2, -0.7), (0.7, -0.2, 0.1)])
def test_superposition_picks_the_worst_sample(errors):
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0])
    for seed, error in enumerate(errors, 1):
        runs["all"][seed]["offset"] += error
    assert split.summary(NOMINAL, runs, 3)["superposition_mv"] == pytest.approx(0.7)


@pytest.mark.parametrize("shifts", [(0.4, -1.5, 0.2), (-1.5, 0.4, 0.2), (0.2, 0.4, 1.5)])
def test_window_shift_picks_the_worst_sample(shifts):
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0], shift=shifts)
    assert split.summary(NOMINAL, runs, 3)["current_window_shift_mv"] == pytest.approx(1.5)


def test_window_centre_is_against_the_run_without_mismatch():
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0])
    nominal = dict(NOMINAL, pos=302.0, neg=-298.0)
    row = split.summary(nominal, runs, 3)
    assert row["current_window_shift_mv"] == pytest.approx(2.0)
    # every centre 2 mV below the run without mismatch: a mean move counts in full
    assert row["current_window_rms_mv"] == pytest.approx(2.0)


def test_window_centre_rms_by_hand():
    # moves of 3, -4 and 0 mV: sqrt((9 + 16 + 0) / 3) = 2.8868 mV
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0], shift=(3.0, -4.0, 0.0))
    assert split.summary(NOMINAL, runs, 3)["current_window_rms_mv"] == pytest.approx(2.8868, abs=1e-4)


def test_window_moved_by_the_current_part_is_reported_not_failed():
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0], shift=(3.0, -4.0, 0.0))
    assert split.failures(split.summary(NOMINAL, runs, 3)) == []


# tolerances, just inside and just past
def row(**values):
    base = {"offset_sigma_mv": 10.0, "window_sigma_mv": 1.0, "current_sigma_mv": 9.0, "superposition_mv": 0.0,
            "current_window_shift_mv": 0.0, "current_window_rms_mv": 0.0, "window_samples": 3, "switched_off_mv": 0.0}
    return {**base, **values}


@pytest.mark.parametrize("values, message", [
    (dict(switched_off_mv=1.01e-6), "every switch off"),
    (dict(superposition_mv=1.01), "the parts miss"),
], ids=["switched_off", "superposition"])
def test_just_past_a_tolerance_fails(values, message):
    found = split.failures(row(**values))
    assert len(found) == 1 and message in found[0]


@pytest.mark.parametrize("values", [dict(switched_off_mv=0.99e-6), dict(superposition_mv=0.99)],
                         ids=["switched_off", "superposition"])
def test_just_inside_a_tolerance_passes(values):
    assert split.failures(row(**values)) == []


def test_switched_off_samples_that_differ_fail():
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0])
    runs["off"][2]["offset"] += 2e-6
    found = split.failures(split.summary(NOMINAL, runs, 3))
    assert len(found) == 1 and "every switch off" in found[0]


# figures of a run
def values(text):
    return crosscheck.figures(text)


def test_run_figures_of_a_good_log():
    assert split.run_figures(values(log(1.5, 280.0, -310.0)), "current") == {"offset": 1.5, "pos": 280.0, "neg": -310.0}


def test_edge_beyond_the_ramp_is_kept_empty_where_unused():
    figures = split.run_figures(values(log(1.5, beyond=("range_neg_mv",))), "all")
    assert figures["neg"] is None and figures["pos"] == 300.0


def test_edge_beyond_the_ramp_cannot_be_judged_without_mismatch():
    with pytest.raises(crosscheck.CheckError, match="range_neg_mv was not measured"):
        split.run_figures(values(log(1.5, beyond=("range_neg_mv",))), "nominal")


def test_sample_with_an_edge_beyond_the_ramp_leaves_the_window_move():
    runs = samples([1.0, -1.0, 0.5, 0.2], [4.0, -3.0, 2.0, 1.0], shift=(3.0, -4.0, 0.0, 9.0))
    runs["current"][4]["neg"] = None
    row = split.summary(NOMINAL, runs, 4)
    assert row["window_samples"] == 3
    assert row["current_window_shift_mv"] == pytest.approx(4.0)
    assert row["current_window_rms_mv"] == pytest.approx(2.8868, abs=1e-4)


def test_too_few_samples_with_both_edges_fail():
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0])
    runs["current"][2]["pos"] = None
    with pytest.raises(crosscheck.CheckError, match="only 2 samples of the current setting have both range edges"):
        split.summary(NOMINAL, runs, 3)


def test_log_without_offset_fails():
    text = "".join(line + "\n" for line in log(1.5).splitlines() if not line.startswith("offset_mv"))
    with pytest.raises(crosscheck.CheckError, match="offset_mv missing"):
        split.run_figures(values(text), "all")


@pytest.mark.parametrize("text", ["1.2.3", "nan", "1e", ""])
def test_garbled_offset_fails(text):
    with pytest.raises(crosscheck.CheckError, match="offset_mv"):
        split.run_figures(values(log(1.5).replace("offset_mv = 1.500000000000e+00", f"offset_mv = {text}")), "window")


def test_missing_sample_fails():
    runs = samples([1.0, -1.0, 0.5], [4.0, -3.0, 2.0])
    del runs["window"][2]
    with pytest.raises(crosscheck.CheckError, match="setting window: sample 2 missing"):
        split.summary(NOMINAL, runs, 3)


# decks
def deck_text(process="tt"):
    return f"title\nXbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1\n.lib {LIBRARY} {process}\n" \
           ".temp 27\n.control\nop\n.endc\n.end\n"


def test_setting_deck_turns_off_the_other_part():
    text = split.setting_deck(deck_text("ss"), "window", 7, SWITCHES)
    lines = text.splitlines()
    index = lines.index(f".lib {LIBRARY} ss_mm")
    assert lines[index + 1] == ".param sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0"
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat" not in text
    assert ".option seed=7\n.control\nset numdgt=12\n" in text


def test_off_setting_turns_off_both_parts():
    text = split.setting_deck(deck_text(), "off", 1, SWITCHES)
    assert ".param sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat=0" in text
    assert ".param sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0" in text


def test_nominal_deck_keeps_the_corner_section():
    text = split.setting_deck(deck_text("ff"), "nominal", 0, SWITCHES)
    assert f".lib {LIBRARY} ff\n" in text and "seed" not in text and ".param sw_mm" not in text


def test_deck_without_a_corner_section_is_refused():
    with pytest.raises(crosscheck.CheckError, match="one corner section"):
        split.setting_deck(deck_text("tt_mm"), "all", 1, SWITCHES)


def test_kit_switches_of_the_devices():
    if not LIBRARY.is_file():
        pytest.skip("needs the kit under PDK_ROOT")
    switches = split.group_switches({"nfet_05v0_nvt", "res_xhigh_po_0p35", "pfet_01v8_lvt", "nfet_01v8_lvt"},
                                    split.subcircuit_switches())
    assert switches == {
        "window": ["sw_mm_sky130_fd_pr__res_generic_po_head", "sw_mm_sky130_fd_pr__res_xhigh_po",
                   "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"],
        "current": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"],
    }


def test_device_without_a_group_is_refused():
    with pytest.raises(crosscheck.CheckError, match="no group"):
        split.group_switches({"nfet_01v8"}, {"nfet_01v8": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8"]})


def test_switch_shared_by_both_parts_is_refused():
    subcircuits = {"nfet_05v0_nvt": ["sw_shared"], "pfet_01v8_lvt": ["sw_shared"]}
    with pytest.raises(crosscheck.CheckError, match="serve both parts"):
        split.group_switches({"nfet_05v0_nvt", "pfet_01v8_lvt"}, subcircuits)


# the script on the logs of an earlier run
@pytest.fixture
def earlier(tmp_path, monkeypatch):
    """Netlists of a finished sign-off run and logs of 3 samples for every cell and corner, all passing."""
    run = tmp_path / "run"
    netlists = run / "netlists"
    netlists.mkdir(parents=True)
    (run / "report.json").write_text("{}\n")
    os.utime(run / "report.json", (1798113600, 1798113600))
    for cell in table.CELLS:
        (netlists / f"{cell}.spice").write_text(
            f".subckt {cell} inp inn out vbn vbp vcp vcn vdd vss\n"
            "X1 s1 inp d1 vss sky130_fd_pr__nfet_05v0_nvt w=10 l=2\n"
            "X2 vdd vbp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2\n.ends\n")
    work = tmp_path / "work"
    deck = tmp_path / "deck.spice"
    deck.write_text(deck_text())
    monkeypatch.setattr(split, "WORK", work)
    monkeypatch.setattr(split, "simdeck", lambda bench, corner, netlists, folder: deck)
    monkeypatch.setattr(split, "subcircuit_switches", lambda: {
        "nfet_05v0_nvt": SWITCHES["window"], "pfet_01v8_lvt": SWITCHES["current"],
        "nfet_01v8_lvt": ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"]})
    window, current = [0.5, -0.4, 0.1], [6.0, -3.0, 1.0]
    for cell in table.CELLS:
        for corner in table.CORNERS:
            folder = work / f"{cell.removeprefix('arkos_')}_{corner}"
            write_log(folder / "nominal", log(NOMINAL["offset"]))
            for seed in range(1, 4):
                base = NOMINAL["offset"]
                write_log(folder / f"all_{seed}", log(base + window[seed - 1] + current[seed - 1], beyond=("range_pos_mv",)))
                write_log(folder / f"window_{seed}", log(base + window[seed - 1]))
                write_log(folder / f"current_{seed}", log(base + current[seed - 1], 300.1, -299.9))
                write_log(folder / f"off_{seed}", log(base))
    return netlists, work


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


def reuse(netlists, output, *arguments):
    return split.main(["--reuse", "--netlists", str(netlists), "--samples", "3", "--jobs", "2",
                       "--commit", COMMIT, "--output", str(output), *arguments])


def test_earlier_run_passes_and_writes_the_table(earlier, tmp_path, capsys):
    netlists, work = earlier
    output = tmp_path / "offset_split.csv"
    assert reuse(netlists, output) == 0, capsys.readouterr().out
    first = output.read_text().splitlines()[0]
    assert first.startswith(f"# generated by benches/offset_split.py from the netlists of the sign-off run at commit {COMMIT} ")
    assert "on 2026-12-24," in first
    loaded = table.load(output)
    line = loaded["arkos_ota_r"]["fs_cold"]
    assert line["samples"] == 3
    assert line["window_sigma_mv"] == pytest.approx(0.45092, rel=1e-4)
    assert line["current_window_shift_mv"] == pytest.approx(0.1, rel=1e-6)
    assert (work / "ota_r_fs_cold" / "samples.csv").is_file()


def test_earlier_run_of_one_corner_writes_no_table(earlier, tmp_path):
    netlists, _ = earlier
    output = tmp_path / "offset_split.csv"
    assert reuse(netlists, output, "--cells", "arkos_ota_b", "--corners", "tt") == 0
    assert not output.exists()


def test_window_moved_by_the_current_part_is_in_the_table(earlier, tmp_path, capsys):
    netlists, work = earlier
    output = tmp_path / "offset_split.csv"
    write_log(work / "ota_g_sf_hot" / "current_2", log(NOMINAL["offset"] - 3.0, 301.0, -298.0))
    assert reuse(netlists, output) == 0
    assert table.load(output)["arkos_ota_g"]["sf_hot"]["current_window_shift_mv"] == pytest.approx(1.5)


def test_parts_that_do_not_add_up_fail(earlier, tmp_path, capsys):
    netlists, work = earlier
    write_log(work / "ota_g_sf_hot" / "all_2", log(NOMINAL["offset"] + 40.0))
    assert reuse(netlists, tmp_path / "offset_split.csv") == 1
    assert "arkos_ota_g at sf_hot: the parts miss the all-mismatch offset" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda work: (work / "ota_b_tt" / "window_2" / "run.log").unlink(), "window_2/run.log not found"),
    (lambda work: write_log(work / "ota_b_tt" / "all_1", "gm_us = 2.4\nrange_pos_mv = 300\n"), "offset_mv missing"),
    (lambda work: write_log(work / "ota_b_tt" / "current_3", log(1.0).replace("offset_mv = 1.0", "offset_mv = 1..0")),
     "garbled figure offset_mv"),
    (lambda work: write_log(work / "ota_a_ss_cold" / "off_1", log(0.25) + "Error: no such device\n"), "ngspice failed"),
    (lambda work: write_log(work / "ota_a_tt" / "nominal", log(0.25, beyond=("range_pos_mv",))), "was not measured"),
], ids=["missing_sample", "no_offset", "garbled", "failed_run", "nominal_edge"])
def test_unreadable_run_cannot_run(earlier, tmp_path, capsys, change, message):
    netlists, work = earlier
    output = tmp_path / "offset_split.csv"
    output.write_text("earlier\n")
    change(work)
    assert reuse(netlists, output) == 2
    assert message in capsys.readouterr().out
    assert output.read_text() == "earlier\n"


def test_missing_netlists_cannot_run(tmp_path, capsys):
    assert split.main(["--reuse", "--netlists", str(tmp_path / "none"), "--commit", COMMIT]) == 2
    assert "no cell netlists" in capsys.readouterr().out


def test_unfinished_sign_off_run_cannot_run(earlier, tmp_path, capsys):
    netlists, _ = earlier
    (netlists.parent / "report.json").unlink()
    assert reuse(netlists, tmp_path / "offset_split.csv") == 2
    assert "did not finish" in capsys.readouterr().out


# the table
def table_rows():
    return [{"cell": cell, "corner": corner, "samples": 30, "offset_sigma_mv": 20.0 + index, "window_sigma_mv": 1.5,
             "current_sigma_mv": 19.9, "superposition_mv": 0.05, "current_window_shift_mv": 0.4,
             "current_window_rms_mv": 0.2, "window_samples": 30}
            for index, (cell, corner) in enumerate((cell, corner) for cell in table.CELLS for corner in table.CORNERS)]


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "offset_split.csv"
    table.write(table_rows(), path, COMMIT, "2026-12-24")
    return path


def test_table_round_trip(written):
    assert written.read_text().startswith(
        f"# generated by benches/offset_split.py from the netlists of the sign-off run at commit {COMMIT} on 2026-12-24, "
        "edits are overwritten\n")
    loaded = table.load(written)
    assert list(loaded) == table.CELLS
    assert list(loaded["arkos_ota_g"]) == table.CORNERS
    assert loaded["arkos_ota_a"]["ss_cold"] == {"samples": 30.0, "offset_sigma_mv": 21.0, "window_sigma_mv": 1.5,
                                                "current_sigma_mv": 19.9, "superposition_mv": 0.05,
                                                "current_window_shift_mv": 0.4, "current_window_rms_mv": 0.2, "window_samples": 30}


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("arkos_ota_b,tt,30,25,", "arkos_ota_b,tt,30,2x5,", "garbled number"),
    ("arkos_ota_b,tt,30,25,", "arkos_ota_b,tt,30,,", "garbled number"),
    ("arkos_ota_b,tt,30,25,", "arkos_ota_b,tt,30,inf,", "garbled number"),
    ("arkos_ota_b,tt,30,25,", "arkos_ota_b,tt,30,1e999,", "is not finite"),
    ("arkos_ota_b,tt,30,25,", "arkos_ota_b,tt,30,-25,", "offset_sigma_mv is negative"),
    ("arkos_ota_b,tt,30,", "arkos_ota_b,tt,1,", "samples must be"),
    ("arkos_ota_b,tt,30,25,", "arkos_ota_b,tt,30,25,1,", "fields, expected"),
    ("arkos_ota_b,tt,", "arkos_ota_b,typical,", "unknown corner"),
    ("arkos_ota_b,tt,", "arkos_ota_x,tt,", "unknown cell"),
    (",0.2,30\narkos_ota_b,ss_cold", ",0.2,31\narkos_ota_b,ss_cold", "window_samples must be"),
    (",0.2,30\narkos_ota_b,ss_cold", ",0.2,1\narkos_ota_b,ss_cold", "window_samples must be"),
    ("arkos_ota_b,ss_cold,", "arkos_ota_b,tt,", "second line for arkos_ota_b tt"),
    ("cell,corner,samples", "cell,corner,count", "header is not"),
], ids=["garbled", "empty", "inf", "infinite", "negative", "samples", "extra_field", "corner", "cell", "duplicate",
        "header", "window_samples_above", "window_samples_below"])
def test_load_refuses_garbled(written, old, new, message):
    with pytest.raises(table.TableError, match=message):
        table.load(edited(written, old, new))


def test_load_refuses_missing_corner(written):
    lines = [line for line in written.read_text().splitlines() if not line.startswith("arkos_ota_g,sf_hot,")]
    written.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="no line for arkos_ota_g sf_hot"):
        table.load(written)


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(table.TableError, match="not found"):
        table.load(tmp_path / "offset_split.csv")


def test_load_refuses_a_file_without_header(tmp_path):
    path = tmp_path / "offset_split.csv"
    path.write_text("# comment only\n")
    with pytest.raises(table.TableError, match="no header"):
        table.load(path)


def test_write_refuses_a_garbled_commit(tmp_path):
    with pytest.raises(table.TableError, match="is not a hash"):
        table.write(table_rows(), tmp_path / "offset_split.csv", "HEAD", "2026-12-24")
    assert not (tmp_path / "offset_split.csv").exists()


def test_committed_table():
    assert COMMITTED.read_text().startswith(
        "# generated by benches/offset_split.py from the netlists of the sign-off run at commit ")
    loaded = table.load(COMMITTED)
    for cell in table.CELLS:
        for corner in table.CORNERS:
            line = loaded[cell][corner]
            assert line["samples"] == split.SAMPLES
            assert line["offset_sigma_mv"] > 0 and line["window_sigma_mv"] > 0 and line["current_sigma_mv"] > 0
