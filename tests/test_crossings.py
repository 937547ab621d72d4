import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
SS = crossings.CROSSINGS["ss_low_passives"]


def cells(name, failed=False):
    return crossings.cells((CASES / name).read_text(), failed)


def test_all_figures_pass():
    row, failed = cells("output.txt")
    assert row == ["12.16", "222", "147", "8.1", "0.012", "261", "0.599", "-4.1"]
    assert not failed


def test_e_pos_not_measured_is_shown_and_passes():
    row, failed = cells("e_pos_not_measured.txt")
    assert row[crossings.COLUMNS.index("e_pos_mv")] == "not measured"
    assert not failed


def test_range_not_measured_is_shown_and_fails():
    row, failed = cells("range_not_measured.txt")
    assert row[crossings.COLUMNS.index("range_mv")] == "not measured"
    assert failed


def test_missing_figure_fails():
    row, failed = cells("no_gain.txt")
    assert row[crossings.COLUMNS.index("gain")] == "missing"
    assert failed


def test_failed_run_shows_the_figure_not_measured():
    row, failed = cells("error_gm.txt", failed=True)
    assert row[crossings.COLUMNS.index("gm_us")] == "not measured"
    assert row[crossings.COLUMNS.index("gain")] == "run failed"
    assert failed


@pytest.mark.parametrize("name, message", [("garbled_gain.txt", "garbled figure gain"), ("nan_gain.txt", "gain is not a number")])
def test_unreadable_figure_cannot_be_judged(name, message):
    with pytest.raises(crosscheck.CheckError, match=message):
        cells(name)


def test_garbled_figure_exits_with_cannot_run(monkeypatch, tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "arkos_ota_a.spice").write_text(".subckt arkos_ota_a\n.ends\n")
    benches = tmp_path / "build" / "benches"
    benches.mkdir(parents=True)
    (benches / "ota_a.spice").write_text("title\n.param vdd=1.2\n.control\n.endc\n.end\n")
    output = (CASES / "garbled_gain.txt").read_text()
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "run", lambda bench, name, text, work: (bench, name, output, False))
    assert crossings.main(["--netlists", str(netlists), "--jobs", "1", "ota_a"]) == 2
    assert "garbled figure gain" in capsys.readouterr().out


# the two libraries are text files in the library's form, not decks of the project
def test_section_is_taken_with_its_passives():
    text = crossings.header(CASES / "library.txt", SS)
    assert f".include {CASES}/continuous/parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert text.endswith(".temp 27\n.param vdd=1.2\n")


def test_missing_section_fails():
    with pytest.raises(crosscheck.CheckError, match="section ss missing"):
        crossings.header(CASES / "nosection.txt", SS)


def test_missing_library_fails():
    with pytest.raises(crosscheck.CheckError, match="not found"):
        crossings.header(CASES / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice", SS)


def test_missing_library_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "LIBRARY", CASES / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice")
    assert crossings.main(["ota_a"]) == 2
    assert "not found" in capsys.readouterr().out


def test_nres_columns():
    output = "\n".join(f"{name} = {value}" for name, value in (
        ("slope_inner", -9.6), ("slope_outer", -6.3), ("e_pos_mv", 61.8), ("e_neg_mv", -60.6),
        ("asym_mv", 1.2), ("c_v1_ff", 1214), ("idd_ua", 8.9)))
    row, failed = crossings.cells(output, False, "nres")
    assert not failed
    assert row[crossings.NRES_COLUMNS.index("asym_mv")] == "1.2"


def test_nres_breakpoint_not_measured_fails():
    output = "slope_inner = -9.6\nnot measured: e_pos_mv, no crossing\n"
    row, failed = crossings.cells(output, False, "nres")
    assert failed
    assert row[crossings.NRES_COLUMNS.index("e_pos_mv")] == "not measured"
    assert row[crossings.NRES_COLUMNS.index("slope_outer")] == "missing"
