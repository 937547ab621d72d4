import importlib.util
import subprocess
import sys
from functools import partial
from pathlib import Path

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
        code = deck.main([str(path), *options])
        output = capsys.readouterr()
        return subprocess.CompletedProcess([], code, output.out, output.err)
    return check


@pytest.mark.parametrize("build, lines", [
    (cases.nmos_ringed, ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (cases.pmos_ringed, ["PMOS [0.000 0.000 1.000 1.000] n+ ring VDD", "guardring: PASS (1 groups, 1 rings)"]),
    (cases.met1_label, ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.near_gates, gap=1.9, ring_both=True),
     ["NMOS [0.000 0.000 3.050 1.000] p+ ring VSS", "guardring: PASS (1 groups, 1 rings)"]),
    (partial(cases.near_gates, gap=2.1, ring_both=True),
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [2.250 0.000 3.250 1.000] p+ ring VSS",
      "guardring: PASS (2 groups, 1 rings)"]),
    (partial(cases.outer_ring, inner_both=True),
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [6.000 0.000 7.000 1.000] p+ ring VSS",
      "guardring: PASS (2 groups, 3 rings)"]),
    (cases.hierarchy,
     ["NMOS [0.000 0.000 1.000 1.000] p+ ring VSS", "NMOS [19.000 0.000 20.000 1.000] p+ ring VSS",
      "guardring: PASS (2 groups, 2 rings)"]),
], ids=["nmos", "pmos", "met1_label", "gap_1.9", "gap_2.1_both_ringed", "outer_ring", "hierarchy"])
def test_pass(tmp_path, run, build, lines):
    result = run(build(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == lines


@pytest.mark.parametrize("build, message", [
    (cases.ring_gap, "FAIL not inside a closed p+ ring"),
    (cases.pmos_in_p_ring, "FAIL tap ring around it is not a closed n+ ring"),
    (cases.nmos_in_n_ring, "FAIL tap ring around it is not a closed p+ ring"),
    (cases.pmos_in_substrate_ring, "FAIL tap ring around it is not a closed n+ ring"),
    (cases.nmos_in_well_ring, "FAIL tap ring around it is not a closed p+ ring"),
    (cases.pmos_ring_other_well, "FAIL n+ ring around it lies in another n-well"),
    (partial(cases.two_nmos, ringed_first=True), "NMOS [10.000 0.000 11.000 1.000] FAIL not inside"),
    (partial(cases.two_nmos, ringed_first=False), "NMOS [0.000 0.000 1.000 1.000] FAIL not inside"),
    (cases.ring_unlabelled, "has no net label"),
    (cases.label_off_net, "has no net label"),
    (cases.ring_uncontacted, "has no licon1 and li1 contact"),
    (partial(cases.near_gates, gap=2.1, ring_both=False), "NMOS [2.250 0.000 3.250 1.000] FAIL not inside"),
    (partial(cases.outer_ring, inner_both=False), "NMOS [6.000 0.000 7.000 1.000] FAIL no own p+ ring"),
    (cases.no_transistor, "no transistor found"),
], ids=["gap", "p_ring_around_pmos", "n_ring_around_nmos", "p_ring_outside_well", "n_ring_in_well",
        "ring_in_other_well", "two_nmos_ringed_first", "two_nmos_bare_first", "unlabelled", "label_off_net",
        "uncontacted", "gap_2.1_one_ringed", "outer_ring_only", "no_transistor"])
def test_fail(tmp_path, run, build, message):
    result = run(build(tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr
    assert message in result.stdout
    assert result.stdout.splitlines()[-1] == "guardring: FAIL (1 violations)"


@pytest.mark.parametrize("build, options, message", [
    (lambda folder: folder / "missing.gds", [], "layout file not found"),
    (cases.garbled, [], "cannot read"),
    (cases.truncated, [], "cannot read"),
    (cases.two_tops, [], "has 2 top cells"),
    (cases.two_tops, ["--top", "nosuch"], "top cell nosuch not found"),
], ids=["missing", "garbled", "truncated", "two_tops", "wrong_top"])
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
