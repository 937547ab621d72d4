import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import split_table  # noqa: E402
import study_tables as tables  # noqa: E402

RESULTS = ROOT / "doc" / "study" / "results.json"
SPLIT = ROOT / "model" / "offset_split.csv"
COMMITTED = ROOT / "doc" / "study" / "tables"


@pytest.fixture(scope="module")
def results():
    return json.loads(RESULTS.read_text())


@pytest.fixture(scope="module")
def split():
    return split_table.load(SPLIT)


def test_grid_by_hand():
    text = tables.grid("Two rows", ("Name", "Value"), [("a", "1"), ("long name", "22")])
    assert text == (".. table:: Two rows\n\n"
                    "   =========  =====\n"
                    "   Name       Value\n"
                    "   =========  =====\n"
                    "   a          1\n"
                    "   long name  22\n"
                    "   =========  =====\n\n")


def test_percent_and_number_by_hand():
    assert tables.percent(0.03) == "3 %"
    assert tables.percent(0.0077716) == "0.777 %"
    assert tables.number(13.5250814, 4) == "13.53"
    assert tables.number("inf") == "unbounded"


@pytest.mark.parametrize("value", ["3.0", None, True, float("nan")])
def test_garbled_number_fails(value):
    with pytest.raises(tables.TablesError):
        tables.number(value)


@pytest.mark.parametrize("pair, expected", [
    ((0.15, 0.06), "at least 15 % / 6 %"),
    ((0.06, 0.15), "6 % / at least 15 %"),
    ((0.14, 0.15), "14 % / at least 15 %"),
])
def test_distance_marks_the_end_of_the_scan_in_both_orders(pair, expected):
    assert tables.distance(pair, 0.15) == expected


def test_missing_corner_fails(results, split):
    broken = copy.deepcopy(results)
    del broken["monte carlo"]["sf_hot"]
    with pytest.raises(tables.TablesError, match="results have no sf_hot"):
        tables.tables(broken, split)


def test_missing_section_fails(results, split):
    broken = copy.deepcopy(results)
    del broken["capacitances"]
    with pytest.raises(tables.TablesError, match="results have no capacitances"):
        tables.tables(broken, split)


def test_null_figure_fails(results, split):
    broken = copy.deepcopy(results)
    broken["quality"]["corners"]["ff_hot"] = None
    with pytest.raises(tables.TablesError, match="no value for ff_hot"):
        tables.tables(broken, split)


def test_missing_results_cannot_run(tmp_path, capsys):
    assert tables.main(["--results", str(tmp_path / "results.json"), "--output", str(tmp_path)]) == 2
    assert "results.json" in capsys.readouterr().err


def test_garbled_results_cannot_run(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text("{\"centre\": ")
    assert tables.main(["--results", str(path), "--output", str(tmp_path)]) == 2


def test_alpha_at_each_corner_is_c2_over_c1(results):
    # alpha in the ratio table is the node total of v2 over that of v1 at the same corner
    table = results["capacitances"]
    for corner in tables.CORNERS:
        totals = table["totals fF"][corner]
        assert table["ratios"][corner]["alpha"] == pytest.approx(totals["v2"] / totals["v1"], rel=1e-12)


def test_committed_tables_are_generated_from_the_committed_results(results, split, tmp_path):
    made = tables.tables(results, split)
    assert sorted(path.stem for path in COMMITTED.glob("*.rst")) == sorted(made)
    for name, text in made.items():
        assert (COMMITTED / f"{name}.rst").read_text() == text, name
