import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "normalise.py"
sys.path.insert(0, str(ROOT / "model"))

import normalise  # noqa: E402
from normalise import TABLE_I, centre, circuit  # noqa: E402

# hand calculation from Table I, each to half its last digit
HAND = {"alpha": (13.33, 0.005), "beta": (18.56, 0.005), "a": (-1.365, 0.0005), "b": (-0.7175, 0.00005)}
CLASSIC = {"alpha": 15.6, "beta": 28.58, "a": -8 / 7, "b": -5 / 7}
CLASSIC_CIRCUIT = {"breakpoint": 63.5e-3, "c2": 78e-12, "c3": 5e-12, "resonance": 100e3}
CENTRE_FIELDS = ("alpha", "beta", "a", "b")
EXACT = 1e-12


def matches_hand(values):
    return all(abs(getattr(values, name) - value) <= tolerance for name, (value, tolerance) in HAND.items())


def same_centre(first, second):
    return all(getattr(second, name) == pytest.approx(getattr(first, name), rel=EXACT, abs=0)
               for name in CENTRE_FIELDS)


def table_centre():
    values = normalise.normalise(**TABLE_I)
    return {name: getattr(values, name) for name in CENTRE_FIELDS}


def test_table_i_gives_the_hand_values():
    values = normalise.normalise(**TABLE_I)
    for name, (value, tolerance) in HAND.items():
        assert getattr(values, name) == pytest.approx(value, abs=tolerance), name
    assert matches_hand(values)


def test_table_i_scales():
    values = normalise.normalise(**TABLE_I)
    assert values.time_unit == pytest.approx(3.5e-6, rel=EXACT)
    assert values.x_scale == values.y_scale == 0.7
    assert values.z_scale == pytest.approx(0.4e-3, rel=EXACT)


def test_inner_slope_sets_a_and_outer_sets_b():
    swapped = normalise.normalise(**{**TABLE_I, "inner": TABLE_I["outer"], "outer": TABLE_I["inner"]})
    straight = normalise.normalise(**TABLE_I)
    assert (swapped.a, swapped.b) != (straight.a, straight.b)
    assert swapped.a == pytest.approx(-0.7175, abs=0.00005)
    assert swapped.b == pytest.approx(-1.365, abs=0.0005)
    assert not matches_hand(swapped)


def mistaken(name, factor):
    values = normalise.normalise(**TABLE_I)
    return dataclasses.replace(values, **{name: getattr(values, name) * factor})


@pytest.mark.parametrize("values", [
    pytest.param(normalise.normalise(**{**TABLE_I, "c1": TABLE_I["c2"], "c2": TABLE_I["c1"]}), id="c1-c2-swapped"),
    pytest.param(normalise.normalise(**{**TABLE_I, "inner": TABLE_I["outer"], "outer": TABLE_I["inner"]}),
                 id="slopes-swapped"),
    *(pytest.param(mistaken(name, factor), id=f"{name}-times-{factor}")
      for name in CENTRE_FIELDS for factor in (0.5, 2)),
    pytest.param(mistaken("beta", 1 / TABLE_I["resistance"]), id="beta-with-r-not-squared"),
])
def test_hand_check_rejects_a_mistake(values):
    assert not matches_hand(values)


def test_table_i_maps_to_the_paper_transconductances():
    tank = normalise.tank_resonance(TABLE_I["inductance"], TABLE_I["c2"])
    values = circuit(**table_centre(), breakpoint=0.7, c2=TABLE_I["c2"], c3=269e-12, resonance=tank)
    assert values.c1 == pytest.approx(TABLE_I["c1"], rel=EXACT)
    assert values.inductance == pytest.approx(TABLE_I["inductance"], rel=EXACT)
    assert values.resistance == pytest.approx(TABLE_I["resistance"], rel=EXACT)
    # ga 0.37 mA/V and gb 0.41 mA/V in Table IV of the paper
    assert values.ga == pytest.approx(0.37e-3, rel=EXACT)
    assert values.gb == pytest.approx(0.41e-3, rel=EXACT)
    assert values.gc == values.gd
    assert values.c3 / (values.gc * values.gd) == pytest.approx(TABLE_I["inductance"], rel=EXACT)


def test_paper_gyrator_is_near_table_i():
    # Table IV gc 0.41 mA/V, gd 2.00 mA/V with C3 269 pF give L = 0.328 mH against 0.33 mH in Table I
    tank = normalise.tank_resonance(TABLE_I["inductance"], TABLE_I["c2"])
    values = circuit(**table_centre(), breakpoint=0.7, c2=TABLE_I["c2"], c3=269e-12, resonance=tank)
    chip = dataclasses.replace(values, gc=0.41e-3, gd=2.00e-3)
    result = centre(chip)
    inductance = 269e-12 / (0.41e-3 * 2.00e-3)
    assert result.beta == pytest.approx(TABLE_I["resistance"] ** 2 * TABLE_I["c2"] / inductance, rel=EXACT)
    assert result.beta == pytest.approx(18.67, abs=0.005)
    assert result.alpha == pytest.approx(13.33, abs=0.005)


def test_starting_values_of_the_architecture():
    values = circuit(**CLASSIC, breakpoint=58e-3, c2=78e-12, c3=20e-12, resonance=100e3)
    assert values.c1 == pytest.approx(5e-12, rel=EXACT)
    assert values.inductance == pytest.approx(32.5e-3, rel=2e-3)
    assert values.gc == pytest.approx(24.8e-6, rel=2e-3)
    assert values.resistance == pytest.approx(109e3, rel=2e-3)
    assert values.gr == pytest.approx(9.2e-6, rel=5e-3)
    assert values.ga == pytest.approx(3.9e-6, rel=1e-2)
    assert values.gb == pytest.approx(6.5e-6, rel=1e-2)


def round_trip_cases():
    tank = normalise.tank_resonance(TABLE_I["inductance"], TABLE_I["c2"])
    return [
        pytest.param(table_centre(), {"breakpoint": 0.7, "c2": TABLE_I["c2"], "c3": 269e-12, "resonance": tank},
                     id="table-i"),
        pytest.param(CLASSIC, CLASSIC_CIRCUIT, id="classic"),
    ]


@pytest.mark.parametrize("start, elements", round_trip_cases())
def test_round_trip_from_resonance(start, elements):
    values = circuit(**start, **elements)
    result = centre(values)
    for name in CENTRE_FIELDS:
        assert getattr(result, name) == pytest.approx(start[name], rel=EXACT, abs=0), name
    assert result.x_scale == elements["breakpoint"]
    assert values.resonance == elements["resonance"]


@pytest.mark.parametrize("start, elements", round_trip_cases())
def test_round_trip_from_gr(start, elements):
    first = circuit(**start, **elements)
    options = {**elements, "resonance": None, "gr": first.gr}
    second = circuit(**start, **options)
    assert same_centre(centre(first), centre(second))
    for field in dataclasses.fields(first):
        assert getattr(second, field.name) == pytest.approx(getattr(first, field.name), rel=EXACT, abs=0), field.name


def test_round_trip_from_table_i_values():
    paper = normalise.normalise(**TABLE_I)
    tank = normalise.tank_resonance(TABLE_I["inductance"], TABLE_I["c2"])
    values = circuit(paper.alpha, paper.beta, paper.a, paper.b, 0.7, TABLE_I["c2"], 269e-12, resonance=tank)
    assert same_centre(paper, centre(values))
    assert centre(values).z_scale == pytest.approx(paper.z_scale, rel=EXACT)
    assert centre(values).time_unit == pytest.approx(paper.time_unit, rel=EXACT)


def classic(**changes):
    arguments = {**CLASSIC, **CLASSIC_CIRCUIT, **changes}
    return circuit(**arguments)


def test_just_inside_the_slope_limits():
    assert classic(a=-0.5 - 1e-9, b=-0.5).ga > 0
    assert classic(b=-1e-9).gb > 0


@pytest.mark.parametrize("changes, message", [
    ({"a": -5 / 7}, "must be below b"),
    ({"a": -0.5}, "must be below b"),
    ({"b": 0.0}, "must be negative"),
    ({"b": 1e-9}, "must be negative"),
    ({"c2": 0.0}, "c2 must be a positive"),
    ({"c2": -78e-12}, "c2 must be a positive"),
    ({"c3": 0.0}, "c3 must be a positive"),
    ({"c3": -5e-12}, "c3 must be a positive"),
    ({"alpha": 0.0}, "alpha must be a positive"),
    ({"alpha": -15.6}, "alpha must be a positive"),
    ({"beta": 0.0}, "beta must be a positive"),
    ({"beta": -28.58}, "beta must be a positive"),
    ({"resonance": 0.0}, "resonance must be a positive"),
    ({"resonance": -100e3}, "resonance must be a positive"),
    ({"breakpoint": 0.0}, "breakpoint must be a positive"),
    ({"breakpoint": -63.5e-3}, "breakpoint must be a positive"),
    ({"resonance": None, "gr": 0.0}, "gr must be a positive"),
    ({"resonance": None, "gr": -9.2e-6}, "gr must be a positive"),
    ({"resonance": None}, "exactly one of resonance and gr"),
    ({"gr": 9.2e-6}, "exactly one of resonance and gr"),
    ({"a": math.nan}, "a must be a finite"),
    ({"beta": math.nan}, "beta must be a positive"),
    ({"c3": math.inf}, "c3 must be a positive"),
])
def test_circuit_refuses(changes, message):
    with pytest.raises(ValueError, match=message):
        classic(**changes)


@pytest.mark.parametrize("name", ["c1", "c2", "inductance", "resistance", "breakpoint"])
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_normalise_refuses(name, value):
    with pytest.raises(ValueError, match=f"{name} must be a positive"):
        normalise.normalise(**{**TABLE_I, name: value})


@pytest.mark.parametrize("name", ["inner", "outer"])
def test_normalise_refuses_a_garbled_slope(name):
    with pytest.raises(ValueError, match=f"{name} slope must be a finite"):
        normalise.normalise(**{**TABLE_I, name: math.nan})


@pytest.mark.parametrize("name, value", [("ga", 0.0), ("gb", -1e-6), ("gr", 0.0), ("gc", 0.0), ("c3", -1e-12)])
def test_centre_refuses(name, value):
    values = dataclasses.replace(classic(), **{name: value})
    with pytest.raises(ValueError, match=f"{name} must be a positive"):
        centre(values)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, stdin=subprocess.DEVNULL)


def test_command_prints_table_i():
    result = run()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["alpha = 13.33", "beta = 18.56", "a = -1.365", "b = -0.7175"]
    assert lines[4].startswith("tank resonance = 195.9 kHz")


def test_command_maps_a_centre():
    result = run("--centre", "15.6", "28.58", str(-8 / 7), str(-5 / 7), "--breakpoint", "63.5e-3",
                 "--c2", "78e-12", "--c3", "5e-12", "--resonance", "100e3")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["alpha = 13.33", "beta = 18.56", "a = -1.365", "b = -0.7175"]
    for line in ("C1 = 5 pF", "L = 32.47 mH", "R = 109.1 kohm", "gA = 3.929 uA/V", "gB = 6.548 uA/V",
                 "gR = 9.167 uA/V", "gc = 12.41 uA/V", "E = 63.5 mV", "resonance = 100 kHz"):
        assert line in lines


@pytest.mark.parametrize("arguments, message", [
    (("--centre", "15.6", "28.58", "-0.5", "-0.7"), "needs --breakpoint, --c2, --c3"),
    (("--centre", "15.6", "28.58", "-0.5", "-0.7", "--breakpoint", "0.06", "--c2", "78e-12", "--c3", "5e-12",
      "--resonance", "1e5"), "must be below b"),
    (("--centre", "15.6", "28.58", "-1.1", "-0.7", "--breakpoint", "0.06", "--c2", "78e-12", "--c3", "5e-12"),
     "exactly one of resonance and gr"),
    (("--centre", "15.6", "28.58", "-1.1", "x", "--breakpoint", "0.06"), "invalid float value"),
    (("--c2", "78e-12",), "only with --centre"),
])
def test_command_refuses(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
