import itertools
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import chua  # noqa: E402
import classify  # noqa: E402

CLASSIC = (15.6, 28.58, -8 / 7, -5 / 7)
TABLE_SCALED = (13.33, 18.56 * 1.12 ** 2, -1.365 * 1.12, -0.718 * 1.12)

# a clip far outside the orbit stands for none, so that every orbit is in one batch
UNCLIPPED = 1e3
ORBITS = {
    "equilibrium": ((8.0,) + CLASSIC[1:], 0.0, UNCLIPPED, (0.1, 0.0, 0.0)),
    "single_scroll": ((14.0,) + CLASSIC[1:], 0.0, UNCLIPPED, (0.1, 0.0, 0.0)),
    "periodic": (CLASSIC, 0.0, UNCLIPPED, (0.1, 0.0, 0.0)),
    "outer_cycle": (CLASSIC, 0.0, 4.0, (-7.5, -7.5, -7.5)),
    "double_scroll": (TABLE_SCALED, 0.0, 12.0, (0.1, 0.0, 0.0)),
    "escape": (TABLE_SCALED, 0.255, 12.0, (0.1, 0.0, 0.0)),
    "last_change": ((14.82,) + CLASSIC[1:], 0.0, UNCLIPPED, (0.1, 0.0, 0.0)),
    "dipping": ((14.63,) + CLASSIC[1:], 0.0, UNCLIPPED, (0.1, 0.0, 0.0)),
}

# binary step and sample interval, so that the window start can fall exactly on a sample
STEP = 1 / 32
EVERY = 4
SAMPLE = STEP * EVERY
STEPS = 9600


@pytest.fixture(scope="module")
def orbits():
    parameters = np.array([list(constants) + [offset, limit] for constants, offset, limit, _ in ORBITS.values()]).T
    starts = np.array([start for *_, start in ORBITS.values()]).T
    alpha, beta, a, b, offset, limit = parameters
    time, record = chua.integrate(chua.ideal(alpha, beta, a, b, offset, limit), starts, STEP, STEPS, EVERY)
    values = {name: record[:, 0, column] for column, name in enumerate(ORBITS)}
    values["time"] = time
    return values


def changes(value, breakpoint=1.0):
    side = classify.sides(value, classify.SIDE_HYSTERESIS * breakpoint)
    return np.flatnonzero((side[1:] != side[:-1]) & (side[:-1] != 0)) + 1, side


def judge(orbits, name, first=0, last=None):
    """verdict on the samples first to last of a model orbit, both included"""
    end = None if last is None else last + 1
    return classify.classify(orbits["time"][first:end], orbits[name][first:end], 1.0)


def local_maxima(distance):
    return int(np.count_nonzero((distance[1:-1] > distance[:-2]) & (distance[1:-1] >= distance[2:])))


def splice(value, pattern, count):
    """count visits of a model orbit, each turned to the side it takes, whose turns repeat pattern"""
    edges, side = changes(value)
    turns = classify.visit_turns(value, edges, side, classify.TURN_HYSTERESIS)
    library = {}
    for start, end, turn in zip(edges[:-1], edges[1:], turns):
        distance = side[start] * value[start:end + 1]
        # only visits whose plain maxima agree with the turns, so that the counts are known twice
        if local_maxima(distance) == turn:
            library.setdefault(int(turn), []).append(distance[:-1])
    visits = [(-1) ** index * library[turn][index % len(library[turn])]
              for index, turn in enumerate(itertools.islice(itertools.cycle(pattern), count))]
    trace = np.concatenate(visits)
    return SAMPLE * np.arange(trace.size), trace


def reference_turns(value, edges, side, width):
    """the turn rule sample by sample, to check the vectorised play operator"""
    counts = []
    for start, end in zip(edges[:-1], edges[1:]):
        distance = side[start] * value[start:end + 1]
        rising, highest, lowest, count = True, distance[0], None, 0
        for sample in distance:
            if rising and sample > highest:
                highest = sample
            elif rising and sample < highest - width:
                rising, lowest, count = False, sample, count + 1
            elif not rising and sample < lowest:
                lowest = sample
            elif not rising and sample > lowest + width:
                rising, highest = True, sample
        counts.append(count)
    return counts


# model orbits

def test_equilibrium_has_no_side_change(orbits):
    verdict = judge(orbits, "equilibrium")
    assert abs(orbits["equilibrium"][-1] - 1.5) < 1e-6
    assert not verdict.double_scroll
    assert (verdict.side_changes, verdict.complete_visits, verdict.turns, verdict.period) == (0, 0, (), None)
    assert verdict.reason == "0 side changes after the start-up allowance, 20 needed"


def test_single_scroll_stays_on_its_side(orbits):
    verdict = judge(orbits, "single_scroll")
    assert -0.5 < orbits["single_scroll"].min() < 0 and orbits["single_scroll"].max() > 2
    assert not verdict.double_scroll
    assert verdict.side_changes == 0


def test_periodic_symmetric_orbit_has_period_one(orbits):
    verdict = judge(orbits, "periodic")
    assert (verdict.side_changes, verdict.complete_visits, verdict.last_tenth) == (45, 44, 6)
    assert verdict.turns == (4,) * 20
    assert verdict.period == 1
    assert not verdict.double_scroll
    assert verdict.reason == "turns per visit repeat with a period of 1 visits"


def test_outer_cycle_has_one_turn_per_visit(orbits):
    verdict = judge(orbits, "outer_cycle")
    assert np.abs(orbits["outer_cycle"]).max() > 30
    assert verdict.side_changes == 370
    assert verdict.turns == (1,) * 20
    assert not verdict.double_scroll


@pytest.mark.xfail(strict=True, reason="the side hysteresis at E/2 takes dips of a single scroll to -0.57 E as visits")
def test_single_scroll_dipping_past_half_the_breakpoint(orbits):
    value = orbits["dipping"]
    assert -0.6 < value.min() < -0.5 and value.max() > 2
    assert not judge(orbits, "dipping").double_scroll


def test_double_scroll(orbits):
    verdict = judge(orbits, "double_scroll")
    assert verdict.double_scroll
    assert (verdict.side_changes, verdict.complete_visits, verdict.last_tenth) == (66, 65, 9)
    assert verdict.turns == (3, 2, 2, 2, 3, 2, 1, 2, 3, 2, 2, 2, 3, 2, 2, 1, 2, 3, 1, 4)
    assert verdict.period is None
    assert verdict.reason == ""


def test_escape_to_outer_cycle_midway(orbits):
    escape = np.argmax(np.abs(orbits["escape"]) > 15)
    assert 0.45 < escape / orbits["time"].size < 0.55
    before = judge(orbits, "escape", last=escape - 50)
    assert before.double_scroll
    verdict = judge(orbits, "escape")
    assert not verdict.double_scroll
    assert verdict.turns == (1,) * 20
    assert verdict.period == 1


def test_periodic_orbit_with_its_last_visit_cut(orbits):
    edges, side = changes(orbits["periodic"])
    start = edges[-2]
    last = start + 15
    assert local_maxima(side[start] * orbits["periodic"][start:last + 1]) == 2
    verdict = judge(orbits, "periodic", last=last)
    assert (verdict.side_changes, verdict.last_tenth) == (44, 6)
    assert verdict.turns == (4,) * 20
    assert not verdict.double_scroll


# limits of the rule

# samples 20 to 816 put the window start exactly on the change at sample 219, and one sample less or more
# moves it a quarter sample earlier or later; twenty changes leave nineteen complete visits to judge
@pytest.mark.parametrize("last, change_from_start, changes_counted, visits, double_scroll", [
    pytest.param(815, 1, 20, 19, True, id="change_just_after"),
    pytest.param(816, 0, 20, 19, True, id="change_on_the_start"),
    pytest.param(817, -1, 19, 18, False, id="change_just_before"),
])
def test_side_changes_at_the_window_start(orbits, last, change_from_start, changes_counted, visits, double_scroll):
    time = orbits["time"]
    assert np.sign(time[219] - (time[20] + (time[last] - time[20]) / 4)) == change_from_start
    verdict = judge(orbits, "double_scroll", first=20, last=last)
    assert (verdict.side_changes, verdict.complete_visits) == (changes_counted, visits)
    assert len(verdict.turns) == visits
    assert verdict.last_tenth > 0 and verdict.period is None
    assert verdict.double_scroll == double_scroll
    if not double_scroll:
        assert verdict.reason == "19 side changes after the start-up allowance, 20 needed"


@pytest.mark.parametrize("last, last_tenth, double_scroll", [(1778, 1, True), (1779, 0, False)])
def test_last_change_just_inside_and_outside_the_last_tenth(orbits, last, last_tenth, double_scroll):
    edges, _ = changes(orbits["last_change"])
    assert 1601 in edges and not ((edges > 1601) & (edges <= 1779)).any()
    verdict = judge(orbits, "last_change", last=last)
    assert verdict.side_changes == 21
    assert verdict.last_tenth == last_tenth
    assert verdict.double_scroll == double_scroll
    if not double_scroll:
        assert verdict.reason == "no side change in the last tenth of the run"


@pytest.mark.parametrize("pattern, period", [((1, 2, 3, 1, 2, 3, 2, 4), 8), ((1, 2, 3, 1, 2, 3, 2, 4, 2), None)])
def test_spliced_turn_sequence_of_period_8_and_9(orbits, pattern, period):
    time, value = splice(orbits["double_scroll"], pattern, 40)
    verdict = classify.classify(time, value, 1.0)
    expected = tuple(itertools.islice(itertools.cycle(pattern), 40))[19:39]
    assert verdict.turns == expected
    assert verdict.period == period
    assert verdict.side_changes >= 20 and verdict.last_tenth > 0
    assert verdict.double_scroll == (period is None)


@pytest.mark.parametrize("sequence, period", [
    ([3] * 20, 1),
    ([1, 2] * 10, 2),
    ([2, 1] * 10, 2),
    ([1, 1, 2] * 7, 3),
    ([1, 2, 1, 3] * 5, 4),
    ([3, 1, 2, 1] * 5, 4),
    ([1, 2, 3, 4, 5, 6, 7, 8] * 3, 8),
    ([1, 2, 3, 4, 5, 6, 7, 8, 9] * 3, None),
    ([1, 2] * 9 + [1, 3], None),
    ([4], None),
    ([], None),
])
def test_smallest_period(sequence, period):
    assert classify.period(sequence) == period


# the breakpoint is set so that the orbit reaches at most 0.49 E, or at least 0.51 E on both sides
@pytest.mark.parametrize("reach, side_changes", [(0.49, 0), (0.51, 45)])
def test_side_hysteresis_at_half_the_breakpoint(orbits, reach, side_changes):
    value = orbits["periodic"]
    peak = np.abs(value).max() if reach < 0.5 else min(value.max(), -value.min())
    assert classify.classify(orbits["time"], value, peak / reach).side_changes == side_changes


@pytest.mark.parametrize("depth, turns", [(0.049, 4), (0.051, 5)])
def test_turn_hysteresis(orbits, depth, turns):
    value = orbits["periodic"].copy()
    edges, side = changes(value)
    start, end = edges[-4], edges[-3]

    # dip and recovery after the highest turn of the third last visit
    peak = start + np.argmax(side[start] * value[start:end])
    value[peak + 1] = value[peak] - side[start] * depth
    value[peak + 2] = value[peak]
    verdict = classify.classify(orbits["time"], value, 1.0)
    assert verdict.turns[-3] == turns
    assert verdict.turns[:-3] + verdict.turns[-2:] == (4,) * 19
    assert verdict.double_scroll == (turns == 5)


def test_vectorised_turns_match_the_rule_sample_by_sample():
    generator = np.random.default_rng(7)
    for _ in range(20):
        phase = np.linspace(0, generator.uniform(20, 80), 2000)
        value = 2 * np.sin(phase) * np.sin(phase / 7) + generator.normal(0, generator.uniform(0.01, 0.3), phase.size)
        edges, side = changes(value)
        width = generator.uniform(0.01, 0.3)
        assert len(edges) > 2
        assert list(classify.visit_turns(value, edges, side, width)) == reference_turns(value, edges, side, width)


@pytest.mark.parametrize("count, fails", [(classify.MIN_SAMPLES - 1, True), (classify.MIN_SAMPLES, False)])
def test_minimum_sample_count(orbits, count, fails):
    time = orbits["time"][::12][:count]
    value = orbits["double_scroll"][::12][:count]
    if fails:
        with pytest.raises(ValueError, match="199 samples, at least 200 needed"):
            classify.classify(time, value, 1.0)
    else:
        assert classify.classify(time, value, 1.0).side_changes > 0


def test_volts_and_seconds_give_the_same_verdict(orbits):
    breakpoint = 0.0635
    volts = classify.classify(orbits["time"] * 2e-6, orbits["double_scroll"] * breakpoint, breakpoint)
    assert volts == judge(orbits, "double_scroll")


def replaced(array, index, sample):
    array = array.copy()
    array[index] = sample
    return array


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda time, value: (time, replaced(value, 300, np.nan), 1.0), "not finite", id="nan"),
    pytest.param(lambda time, value: (time, replaced(value, 300, np.inf), 1.0), "not finite", id="infinite"),
    pytest.param(lambda time, value: (time[::-1], value, 1.0), "does not increase", id="reversed"),
    pytest.param(lambda time, value: (replaced(time, 300, time[299]), value, 1.0), "does not increase",
                 id="equal_times"),
    pytest.param(lambda time, value: (time, value[:-1], 1.0), "not one trace", id="lengths"),
    pytest.param(lambda time, value: (time, value, 0.0), "not a positive number", id="zero_breakpoint"),
    pytest.param(lambda time, value: (time, value, -1.0), "not a positive number", id="negative_breakpoint"),
    pytest.param(lambda time, value: (time, value, np.nan), "not a positive number", id="nan_breakpoint"),
])
def test_bad_input_raises(orbits, change, message):
    with pytest.raises(ValueError, match=message):
        classify.classify(*change(orbits["time"], orbits["double_scroll"]))


# command line

def write(path, time, value, separator=","):
    lines = [f"time{separator}v"] + [f"{t!r}{separator}{v!r}" for t, v in zip(time.tolist(), value.tolist())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_command_line_double_scroll_in_volts(orbits, tmp_path):
    trace = write(tmp_path / "trace.csv", orbits["time"] * 2e-6, orbits["double_scroll"] * 0.0635)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "classify.py"), str(trace), "--breakpoint", "0.0635"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:3] == ["side_changes = 66", "complete_visits = 65", "last_tenth = 9"]
    assert lines[3] == "turns = 3 2 2 2 3 2 1 2 3 2 2 2 3 2 2 1 2 3 1 4"
    assert lines[4:] == ["period = none", "double_scroll = 1"]


def test_command_line_periodic_orbit_with_spaces(orbits, tmp_path, capsys):
    trace = write(tmp_path / "trace.txt", orbits["time"], orbits["periodic"], separator="  ")
    assert classify.main([str(trace), "--breakpoint", "1"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[-2:] == ["period = 1", "double_scroll = 0"]


def rows(count):
    return "time,v\n" + "".join(f"{index},0.1\n" for index in range(count))


@pytest.mark.parametrize("text, breakpoint, status", [
    pytest.param(None, "1", 3, id="missing"),
    pytest.param("", "1", 4, id="empty"),
    pytest.param("time,v\n", "1", 4, id="header_only"),
    pytest.param(rows(250) + "250,zero\n", "1", 6, id="not_a_number"),
    pytest.param(rows(250) + "250,nan\n", "1", 7, id="nan"),
    pytest.param(rows(250) + "250,inf\n", "1", 7, id="infinite"),
    pytest.param(rows(250) + "250\n", "1", 5, id="one_column"),
    pytest.param(rows(250) + "250 0.1 0.2\n", "1", 5, id="three_columns"),
    pytest.param(rows(250) + "248.5,0.1\n", "1", 8, id="unsorted"),
    pytest.param(rows(250) + "249,0.1\n", "1", 8, id="equal_times"),
    pytest.param(rows(199), "1", 9, id="too_short"),
    pytest.param(rows(250), "0", 10, id="zero_breakpoint"),
    pytest.param(rows(250), "-0.0635", 10, id="negative_breakpoint"),
    pytest.param(rows(250), "nan", 10, id="nan_breakpoint"),
])
def test_command_line_errors(tmp_path, capsys, text, breakpoint, status):
    trace = tmp_path / "trace.csv"
    if text is not None:
        trace.write_text(text)
    assert classify.main([str(trace), "--breakpoint", breakpoint]) == status
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("classify: ")


def test_command_line_folder_is_unreadable(tmp_path):
    assert classify.main([str(tmp_path), "--breakpoint", "1"]) == 3


def test_command_line_just_enough_samples(tmp_path, capsys):
    trace = tmp_path / "trace.csv"
    trace.write_text(rows(200))
    assert classify.main([str(trace), "--breakpoint", "1"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "double_scroll = 0"
