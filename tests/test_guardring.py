import importlib.util
import subprocess
import sys
from functools import partial
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "rules" / "guardring.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load("guardring_cases", ROOT / "tests" / "cases" / "guardring" / "cases.py")
deck = load("guardring_deck", DECK)


@pytest.fixture
def run(capsys):
    # the deck runs in process to keep the suite fast, test_command covers the real command line
    def check(path, *options):
        try:
            code = deck.main([str(path), *options])
        except SystemExit as stop:
            code = stop.code
        output = capsys.readouterr()
        return subprocess.CompletedProcess([], code, output.out, output.err)
    return check


OUTER_RING_LINES = ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [6.000 0.000 7.000 1.000] p+ ring VSS",
                    "guardring: PASS (2 groups, 3 rings)"]


@pytest.mark.parametrize("build, options, lines", [
    (cases.nmos_ringed, [], ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (cases.pmos_ringed, [], ["PMOS [0.000 0.000 1.000 1.000] n+ ring VDD", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.nmos_ringed, label="vss"), [],
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring vss", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.pmos_ringed, label="vdd"), [],
     ["PMOS [0.000 0.000 1.000 1.000] n+ ring vdd", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.nmos_ringed, label=("VSS", "vss")), [],
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS,vss", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.nmos_ringed, label="GND"), ["--substrate", "gnd"],
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring GND", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.pmos_ringed, label="VDDA"), ["--supply", "vdd", "--supply", "vdda"],
     ["PMOS [0.000 0.000 1.000 1.000] n+ ring VDDA", "guardring: PASS (1 groups, 1 rings)"]),
    (cases.met1_label, [], ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.near_gates, gap=1.9, ring_both=True), [],
     ["NMOS [0.000 0.000 3.050 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.near_gates, gap=2.0, ring_both=True), [],
     ["NMOS [0.000 0.000 3.150 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.near_gates, gap=2.001, ring_both=True), [],
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [2.151 0.000 3.151 1.000] p+ ring VSS",
      "guardring: PASS (2 groups, 1 rings)"]),
    (partial(cases.near_gates, gap=2.1, ring_both=True), [],
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [2.250 0.000 3.250 1.000] p+ ring VSS",
      "guardring: PASS (2 groups, 1 rings)"]),
    (partial(cases.outer_ring, inner_both=True, outer_first=False), [], OUTER_RING_LINES),
    (partial(cases.outer_ring, inner_both=True, outer_first=True), [], OUTER_RING_LINES),
    (cases.hierarchy, [],
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [19.000 0.000 20.000 1.000] p+ ring VSS",
      "guardring: PASS (2 groups, 2 rings)"]),
], ids=["nmos", "pmos", "nmos_lower_case", "pmos_lower_case", "same_net_twice", "substrate_option",
        "second_supply", "met1_label", "gap_1.9", "gap_2.0", "gap_2.001_both_ringed", "gap_2.1_both_ringed",
        "outer_ring_inner_first", "outer_ring_outer_first", "hierarchy"])
def test_pass(tmp_path, run, build, options, lines):
    result = run(build(tmp_path), *options)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == lines


@pytest.mark.parametrize("build, options, message", [
    (partial(cases.nmos_ringed, label="VDD"), [],
     "NMOS [0.000 0.000 1.000 1.000] FAIL p+ ring [-1.500 -1.500 2.500 2.500] is labelled VDD, "
     "expected the substrate net vss"),
    (partial(cases.pmos_ringed, label="VSS"), [],
     "PMOS [0.000 0.000 1.000 1.000] FAIL n+ ring [-1.500 -1.500 2.500 2.500] is labelled VSS, "
     "expected the supply net vdd"),
    (partial(cases.nmos_ringed, label=("VDD", "VSS")), [],
     "FAIL p+ ring [-1.500 -1.500 2.500 2.500] shorts the nets VDD and VSS"),
    (partial(cases.pmos_ringed, label="VDDA"), [], "is labelled VDDA, expected the supply net vdd"),
    (partial(cases.pmos_ringed, label="VSS"), ["--supply", "vdd", "--supply", "vdda"],
     "is labelled VSS, expected a supply net vdd or vdda"),
    (cases.nmos_ringed, ["--substrate", "gnd"], "is labelled VSS, expected the substrate net gnd"),
    (cases.ring_gap, [], "FAIL not inside a closed p+ ring"),
    (cases.pmos_in_p_ring, [], "FAIL tap ring around it is not a closed n+ ring"),
    (cases.nmos_in_n_ring, [], "FAIL tap ring around it is not a closed p+ ring"),
    (cases.pmos_in_substrate_ring, [], "FAIL tap ring around it is not a closed n+ ring"),
    (cases.nmos_in_well_ring, [], "FAIL tap ring around it is not a closed p+ ring"),
    (cases.pmos_ring_other_well, [], "FAIL n+ ring around it lies in another n-well"),
    (partial(cases.two_nmos, ringed_first=True), [], "NMOS [10.000 0.000 11.000 1.000] FAIL not inside"),
    (partial(cases.two_nmos, ringed_first=False), [], "NMOS [0.000 0.000 1.000 1.000] FAIL not inside"),
    (cases.ring_unlabelled, [], "has no net label"),
    (cases.label_off_net, [], "has no net label"),
    (cases.ring_uncontacted, [], "has no licon1 and li1 contact"),
    (partial(cases.near_gates, gap=2.1, ring_both=False), [], "NMOS [2.250 0.000 3.250 1.000] FAIL not inside"),
    (partial(cases.near_gates, gap=2.0, ring_both=False), [], "NMOS [0.000 0.000 3.150 1.000] FAIL not inside"),
    (partial(cases.outer_ring, inner_both=False, outer_first=False), [],
     "NMOS [6.000 0.000 7.000 1.000] FAIL no own p+ ring"),
    (partial(cases.outer_ring, inner_both=False, outer_first=True), [],
     "NMOS [6.000 0.000 7.000 1.000] FAIL no own p+ ring"),
    (cases.no_transistor, [], "no transistor found"),
], ids=["p_ring_vdd", "n_ring_vss", "two_nets", "other_supply", "not_a_supply", "substrate_option",
        "gap", "p_ring_around_pmos", "n_ring_around_nmos", "p_ring_outside_well", "n_ring_in_well",
        "ring_in_other_well", "two_nmos_ringed_first", "two_nmos_bare_first", "unlabelled", "label_off_net",
        "uncontacted", "gap_2.1_one_ringed", "gap_2.0_one_ringed", "outer_ring_only_inner_first",
        "outer_ring_only_outer_first", "no_transistor"])
def test_fail(tmp_path, run, build, options, message):
    result = run(build(tmp_path), *options)
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stdout
    assert result.stdout.splitlines()[-1] == "guardring: FAIL (1 violations)"


@pytest.mark.parametrize("build, options, message", [
    (lambda folder: folder / "missing.gds", [], "layout file not found"),
    (cases.garbled, [], "cannot read"),
    (cases.truncated, [], "cannot read"),
    (cases.two_tops, [], "has 2 top cells"),
    (cases.two_tops, ["--top", "nosuch"], "top cell nosuch not found"),
    (cases.nmos_ringed, ["--substrate", ""], "a net name is empty"),
    (cases.nmos_ringed, ["--supply", " "], "a net name is empty"),
    (cases.nmos_ringed, ["--supply", "VSS"], "vss is given as substrate and as supply net"),
    (cases.nmos_ringed, ["--substrate"], "expected one argument"),
], ids=["missing", "garbled", "truncated", "two_tops", "wrong_top", "empty_substrate", "empty_supply",
        "substrate_as_supply", "substrate_without_name"])
def test_cannot_run(tmp_path, run, build, options, message):
    result = run(build(tmp_path), *options)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_chosen_top(tmp_path, run):
    result = run(cases.two_tops(tmp_path), "--top", "top")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "guardring: PASS (1 groups, 1 rings)"


@pytest.mark.parametrize("build, code", [(cases.nmos_ringed, 0), (cases.ring_gap, 1), (cases.garbled, 2)],
                         ids=["pass", "fail", "unreadable"])
def test_command(tmp_path, build, code):
    result = subprocess.run([sys.executable, str(DECK), str(build(tmp_path))],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == code, result.stdout + result.stderr


def gate_boxes(*origins):
    return db.Region([db.Box(x, y, x + 150, y + 1000) for x, y in origins])


@pytest.mark.parametrize("spacing, origins, count", [
    (2001, [(0, 0), (2151, 0)], 1),
    (2001, [(0, 0), (2152, 0)], 2),
    (2001, [(2151, 0), (0, 0)], 1),
    (2001, [(0, 0), (0, 3001)], 1),
    (2001, [(0, 0), (0, 3002)], 2),
    (2001, [(0, 0), (2151, 3001)], 1),
    (2001, [(0, 0), (2151, 3002)], 2),
    (2000, [(0, 0), (2150, 0)], 1),
    (2000, [(0, 0), (2151, 0)], 2),
], ids=["odd_x_at", "odd_x_past", "odd_x_reversed", "odd_y_at", "odd_y_past", "odd_corner_at", "odd_corner_past",
        "even_x_at", "even_x_past"])
def test_group_spacing(spacing, origins, count):
    assert len(deck.device_groups(gate_boxes(*origins), spacing)) == count


def nested_rings():
    rings = []
    for outside, inside in ((3000, 2700), (1500, 1200)):
        polygon = db.Polygon(db.Box(-outside, -outside, outside + 1000, outside + 1000))
        polygon.insert_hole(db.Box(-inside, -inside, inside + 1000, inside + 1000))
        ring = deck.Ring(polygon, "p+", 0.001)
        ring.contacted = True
        ring.names = ["VSS"]
        rings.append(ring)
    outer, inner = rings
    outer.holes[0].nested = True
    return outer, inner


@pytest.mark.parametrize("outer_first", [True, False], ids=["outer_first", "inner_first"])
def test_smallest_hole(outer_first):
    outer, inner = nested_rings()
    rings = [outer, inner] if outer_first else [inner, outer]
    device = db.Region(db.Box(0, 0, 1000, 1000))
    ring, problem = deck.judge("NMOS", device, device, rings, [], db.Region(), "vss", ["vdd"])
    assert problem is None
    assert ring is inner
