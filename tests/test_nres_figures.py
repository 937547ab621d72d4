import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest
from scipy.optimize import brentq

from conftest import ROOT, run
from test_figures import simulate

BENCH = "nres"
CELL = "arkos_nres"
PINS = ["v1", "vgnd", "vbn_a", "vbp_a", "vcp_a", "vcn_a", "vbn_b", "vbp_b", "vcp_b", "vcn_b", "vdd", "vss"]
SCRIPTS = ("common.tcl", "bench.tcl", "nres_bench.tcl", "netlist.sh")
SPAN = 0.35
STEP_MV = 2.0
EDGE_MV = STEP_MV / 10
SLOPE = 0.005
SETTLED = 0.05e-3
MOST_PASSES = 12
# the slope turns down again beyond this on the negative side of the turning case
TURN = -0.25
GA = 2.89e-6
GB = 2.46e-6
CAPACITANCE = 300e-15
# v1 to vgnd of the extracted cell is about 24 fF
COUPLING = 50e-15
# half-slope point of a tanh over its scale
HALF = math.acosh(math.sqrt(2))

# own sizes, so that the sizing of OTA A and B leaves these cases alone
SIZES = {
    "arkos_ota_a": """set sizes {
    pair   {device nfet_05v0_nvt w 10 l 2 units 4}
    tail   {device nfet_01v8_lvt w 1 l 8 units 1}
    source {device pfet_01v8_lvt w 1 l 16 units 2}
    pcasc  {device pfet_01v8_lvt w 2 l 1 units 1}
    ncasc  {device nfet_01v8_lvt w 1 l 1 units 1}
    mirror {device nfet_01v8_lvt w 1 l 16 units 2}
}

set bias {tail 1.35e-07 fold 2e-07 margin_p 0.25 margin_n 0.25}
""",
    "arkos_ota_b": """set sizes {
    pair   {device nfet_05v0_nvt w 10 l 2 units 6}
    tail   {device nfet_01v8_lvt w 4 l 2 units 3}
    degen  {device res_xhigh_po_0p35 w 0.35 l 15.5 units 2}
    source {device pfet_01v8_lvt w 16 l 2 units 6}
    pcasc  {device pfet_01v8_lvt w 16 l 2 units 2}
    ncasc  {device nfet_01v8_lvt w 4 l 2 units 1}
    mirror {device nfet_01v8_lvt w 4 l 2 units 4}
}

set bias {tail 3e-06 fold 1.5e-06 margin_p 0.14 margin_n 0.16}
""",
}


def symbol_text(pins=PINS):
    boxes = [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir=inout}}" for pin, y in zip(pins[:2], (-20, 20))]
    for index, pin in enumerate(pins[2:]):
        x = -50 + 10 * (index // 2)
        y = -80 if index % 2 else 80
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
    return "\n".join(["v {xschem version=3.4.7 file_version=1.2}", "G {}",
                      'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
                      'spice_sym_def="* @symname is defined in its own netlist under build/netlist"\n}',
                      "V {}", "S {}", "E {}", "L 4 -100 -60 100 -60 {}", *boxes, ""])


def make_nres_project(folder, symbol=None):
    (folder / "scripts").mkdir(parents=True)
    for name in SCRIPTS:
        shutil.copy2(ROOT / "scripts" / name, folder / "scripts" / name)
    shutil.copy2(ROOT / "xschemrc", folder / "xschemrc")
    for cell, text in SIZES.items():
        (folder / "cells" / cell).mkdir(parents=True)
        (folder / "cells" / cell / "sizes.tcl").write_text(text)
    if symbol is not None:
        (folder / "cells" / CELL).mkdir(parents=True)
        (folder / "cells" / CELL / f"{CELL}.sym").write_text(symbol)
    (folder / "benches").mkdir()
    return folder


def generate(project, *arguments):
    return run(["tclsh", project / "scripts" / "nres_bench.tcl", *arguments], project)


# behavioural Chua diode in place of xdut: the current that it drives into v1 is
#   gB x + gA s tanh((x - offset) / s) + turn (x - TURN)^3 below TURN,  x = v(v1) - v(vgnd),
# with the scale s of the side of the offset, a capacitor from v1 to ground and
# one from v1 to vgnd; the slope G is the current from v1 into the diode over
# v1, so it is negative
@dataclass
class Diode:
    ga: float = GA
    gb: float = GB
    positive: float | None = 0.063 / HALF
    negative: float | None = 0.063 / HALF
    offset: float = 0.0
    turn: float = 0.0
    capacitance: float = CAPACITANCE
    coupling: float = 0.0

    def side(self, u, scale):
        if scale is None:
            return f"{self.ga:.12g} * ({u})"
        return f"{self.ga * scale:.12g} * tanh(({u}) / {scale:.12g})"

    def element(self):
        x = "v(v1,vgnd)"
        u = f"{x} - {self.offset:.12g}"
        current = f"{self.gb:.12g} * {x} + ({u} > 0 ? {self.side(u, self.positive)} : {self.side(u, self.negative)})"
        if self.turn:
            below = f"({x} - {TURN})"
            current += f" + ({x} < {TURN} ? {self.turn:.12g} * {below} * {below} * {below} : 0)"
        lines = [f"Bdut 0 v1 I={current}", "Idut vdd_dut 0 5u"]
        if self.capacitance:
            lines.append(f"Cdut v1 0 {self.capacitance:.12g}")
        if self.coupling:
            lines.append(f"Cdut_vgnd v1 vgnd {self.coupling:.12g}")
        return "\n".join(lines)

    def slope(self, x):
        """G at x in uA/V."""
        u = x - self.offset
        scale = self.positive if u > 0 else self.negative
        tail = 1.0 if scale is None else 1 / math.cosh(u / scale) ** 2
        turn = 3 * self.turn * (x - TURN) ** 2 if x < TURN else 0.0
        return -(self.gb + self.ga * tail + turn) * 1e6

    def crossing(self, reference, end):
        """The first x in V from 0 towards end where the slope has gone half way from G(0) to reference."""
        inner = self.slope(0.0)

        def level(x):
            return (self.slope(x) - inner) / (reference - inner) - 0.5
        grid = [end * index / 1400 for index in range(1401)]
        for before, after in zip(grid, grid[1:]):
            if level(after) >= 0:
                return brentq(level, before, after, xtol=1e-12)
        raise ValueError("no crossing")

    def first_pass(self):
        """E+ and E- in V from the slope at half the ramp on each side."""
        return [self.crossing(self.slope(sign * SPAN / 2), sign * SPAN) for sign in (1, -1)]

    # hand values: the first pass, then the outer slope at 2.5 E until E settles
    def figures(self):
        positive, negative = self.first_pass()
        inner = self.slope(0.0)
        for passes in range(1, MOST_PASSES + 1):
            half = (positive - negative) / 2
            if 2.5 * half > SPAN:
                raise ValueError("2.5 E lies beyond the ramp")
            outer = (self.slope(2.5 * half) + self.slope(-2.5 * half)) / 2
            positive, negative = self.crossing(outer, SPAN), self.crossing(outer, -SPAN)
            if abs((positive - negative) / 2 - half) < SETTLED:
                break
        return {"slope_inner": inner, "slope_outer": outer, "e_pos_mv": positive * 1e3, "e_neg_mv": negative * 1e3,
                "asym_mv": (positive + negative) * 1e3, "passes": passes}


def settled_reach(scale):
    diode = Diode(positive=scale, negative=scale)
    positive, negative = diode.first_pass()
    for _ in range(MOST_PASSES):
        half = (positive - negative) / 2
        outer = (diode.slope(2.5 * half) + diode.slope(-2.5 * half)) / 2
        positive, negative = diode.crossing(outer, SPAN), diode.crossing(outer, -SPAN)
    return 2.5 * (positive - negative) / 2


def scale_for_reach(reach):
    """Scale of a symmetric diode whose settled 2.5 E lies at reach."""
    return brentq(lambda scale: settled_reach(scale) - reach, 0.1, 0.2, xtol=1e-12)


CASES = {
    "symmetric": Diode(),
    "offset_positive": Diode(offset=4e-3),
    "offset_negative": Diode(offset=-6e-3),
    "positive_wider": Diode(positive=0.080 / HALF, negative=0.064 / HALF),
    "negative_wider": Diode(positive=0.064 / HALF, negative=0.080 / HALF),
    "linear": Diode(positive=None, negative=None),
    "no_breakpoint_below": Diode(negative=None),
    "reach_inside": Diode(positive=scale_for_reach(SPAN - 0.004), negative=scale_for_reach(SPAN - 0.004)),
    "reach_past": Diode(positive=scale_for_reach(SPAN + 0.004), negative=scale_for_reach(SPAN + 0.004)),
    "no_capacitor": Diode(capacitance=0),
    "coupled_to_vgnd": Diode(coupling=COUPLING),
    # the slope at the negative end is steeper than at vgnd, as at the cold corners
    "turning_end": Diode(turn=2.7e-4),
}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    project = make_nres_project(tmp_path_factory.mktemp("nres") / "project", symbol_text())
    result = generate(project, BENCH)
    assert result.returncode == 0, result.stderr
    result = run(["sh", project / "scripts" / "netlist.sh", f"benches/{BENCH}.sch"], project)
    assert result.returncode == 0, result.stderr
    text = (project / "build" / "benches" / f"{BENCH}.spice").read_text()
    instances = re.findall(r"^xdut .*$", text, re.M)
    assert len(instances) == 1, "the bench netlist must hold exactly one xdut"
    return project, {name: text.replace(instances[0], diode.element()) for name, diode in CASES.items()}


@pytest.fixture(scope="module")
def results(decks):
    project, texts = decks
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, project / "runs" / name, text) for name, text in texts.items()}
    return {name: future.result() for name, future in runs.items()}


def check_passed(result):
    assert result.status == 0, result.output
    assert result.errors == []


def check_failed(result, figure, reason):
    assert result.status == 1, result.output
    assert result.errors == [figure], result.output
    assert len(re.findall(r"^error:", result.output, re.M)) == 1
    assert f"error: {figure} not measured, {reason}" in result.output.splitlines()


def check_hand_values(results, name):
    result = results[name]
    check_passed(result)
    hand = CASES[name].figures()
    figures = result.figures
    assert figures["slope_inner"] == pytest.approx(hand["slope_inner"], rel=SLOPE)
    assert figures["slope_outer"] == pytest.approx(hand["slope_outer"], rel=SLOPE)
    for figure in ("e_pos_mv", "e_neg_mv", "asym_mv"):
        assert figures[figure] == pytest.approx(hand[figure], abs=EDGE_MV), figure
    assert figures["passes"] == hand["passes"]
    return figures, hand


def test_hand_values_of_the_symmetric_diode():
    # inner -(gA + gB); E = x s with sech^2(x) = (1 + sech^2(2.5 x)) / 2, so x = 0.8409
    # against 0.8814 at the half-slope point of the tanh (63 mV), and the outer
    # slope -(gB + gA sech^2(2.5 x)) keeps 5.8 % of gA
    hand = CASES["symmetric"].figures()
    scale = 0.063 / HALF
    assert hand["slope_inner"] == pytest.approx(-5.35, abs=1e-9)
    assert hand["e_pos_mv"] == pytest.approx(0.8409 * scale * 1e3, abs=0.05)
    assert hand["e_pos_mv"] == pytest.approx(60.11, abs=0.05)
    assert hand["slope_outer"] == pytest.approx(-2.627, abs=0.001)
    assert hand["slope_outer"] == pytest.approx(-(2.46 + 2.89 / math.cosh(2.5 * 0.8409) ** 2), abs=0.001)


def test_symmetric_diode(results):
    figures, hand = check_hand_values(results, "symmetric")
    assert abs(figures["asym_mv"]) < 0.05
    assert figures["idd_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["slope_outer"] > figures["slope_inner"]
    assert figures["estimate_pos_mv"] == pytest.approx(-figures["estimate_neg_mv"], abs=EDGE_MV)


@pytest.mark.parametrize("name, offset_mv", [("offset_positive", 4.0), ("offset_negative", -6.0)])
def test_offset_moves_both_breakpoints(results, name, offset_mv):
    # the tanh is symmetric about the offset, so the breakpoints are too
    figures, hand = check_hand_values(results, name)
    assert hand["asym_mv"] == pytest.approx(2 * offset_mv, abs=1e-6)
    assert figures["asym_mv"] == pytest.approx(2 * offset_mv, abs=EDGE_MV)


@pytest.mark.parametrize("name, sign", [("positive_wider", 1), ("negative_wider", -1)])
def test_unequal_sides(results, name, sign):
    figures, hand = check_hand_values(results, name)
    assert sign * figures["asym_mv"] > 10
    assert sign * (figures["e_pos_mv"] + figures["e_neg_mv"]) == pytest.approx(abs(hand["asym_mv"]), abs=EDGE_MV)


def test_sides_swap_with_the_diode(results):
    positive = results["positive_wider"].figures
    negative = results["negative_wider"].figures
    assert positive["e_pos_mv"] == pytest.approx(-negative["e_neg_mv"], abs=EDGE_MV)
    assert positive["asym_mv"] == pytest.approx(-negative["asym_mv"], abs=2 * EDGE_MV)
    assert positive["slope_outer"] == pytest.approx(negative["slope_outer"], rel=SLOPE)


def test_linear_resistor_fails(results):
    result = results["linear"]
    check_failed(result, "e_pos_mv", "slope at 0.175 V differs from its value at vgnd by less than 10 % of it")
    assert result.figures["slope_inner"] == pytest.approx(-5.35, rel=SLOPE)
    assert "asym_mv" not in result.figures


def test_side_without_breakpoint_fails(results):
    result = results["no_breakpoint_below"]
    check_failed(result, "e_neg_mv", "slope at -0.175 V differs from its value at vgnd by less than 10 % of it")
    assert "slope_outer" not in result.figures and "asym_mv" not in result.figures


def test_breakpoint_just_inside_the_ramp(results):
    # 2.5 E settles 4 mV inside the end of the ramp, E about 138 mV
    figures, hand = check_hand_values(results, "reach_inside")
    assert 2.5 * (figures["e_pos_mv"] - figures["e_neg_mv"]) / 2 == pytest.approx(346.0, abs=2 * EDGE_MV)
    assert hand["e_pos_mv"] == pytest.approx(138.4, abs=0.1)


def test_breakpoint_just_past_the_ramp_fails(results):
    result = results["reach_past"]
    check_failed(result, "slope_outer", "2.5 E lies beyond the ramp")
    assert "slope_inner" in result.figures and "e_pos_mv" not in result.figures


def test_slope_turning_down_at_the_end(results):
    # the first pass reads the slope at half the ramp, not at its end
    figures, hand = check_hand_values(results, "turning_end")
    diode = CASES["turning_end"]
    assert diode.slope(-SPAN) < diode.slope(0.0) - 2
    assert figures["asym_mv"] == pytest.approx(0.0, abs=EDGE_MV)
    assert figures["estimate_neg_mv"] == pytest.approx(-figures["estimate_pos_mv"], abs=1.0)


def test_capacitance(results):
    figures = results["symmetric"].figures
    assert figures["c_v1_ff"] == pytest.approx(CAPACITANCE * 1e15, rel=0.02)
    assert results["offset_positive"].figures["c_v1_ff"] == pytest.approx(CAPACITANCE * 1e15, rel=0.02)


def test_capacitance_coupled_to_vgnd(results):
    # the replica moves vgnd through the coupling, and the negative slope must
    # not turn that motion into capacitance on v1
    figures = results["coupled_to_vgnd"].figures
    assert figures["c_v1_ff"] == pytest.approx((CAPACITANCE + COUPLING) * 1e15, rel=0.02)
    assert figures["slope_inner"] == pytest.approx(results["symmetric"].figures["slope_inner"], rel=SLOPE)


def test_missing_capacitance_fails(results):
    result = results["no_capacitor"]
    check_failed(result, "c_v1_ff", "imaginary part of the admittance of v1 at 100 kHz is not positive and finite")
    assert "asym_mv" in result.figures


# generator; the committed bench follows the symbol of the cell
def test_project_bench_current():
    result = run(["tclsh", ROOT / "scripts" / "nres_bench.tcl", "-check"], ROOT)
    assert result.returncode == 0, result.stderr


def test_bench_notice():
    text = (ROOT / "benches" / f"{BENCH}.sch").read_text()
    assert text.startswith("v {xschem version=")
    assert "generated by scripts/nres_bench.tcl from cells/arkos_ota_a/sizes.tcl and cells/arkos_ota_b/sizes.tcl" in text
    assert f"{{{CELL}/{CELL}.sym}}" in text


def test_generate_leaves_the_ota_benches(tmp_path):
    project = make_nres_project(tmp_path / "project", symbol_text())
    result = generate(project)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (project / "benches").iterdir()) == ["nres.sch"]
    text = (project / "benches" / "nres.sch").read_text()
    assert ".param itail_a=1.35e-07 ifold_a=2e-07\n.param itail_b=3e-06 ifold_b=1.5e-06\n" in text
    assert generate(project, "-check").returncode == 0


def test_generate_without_symbol_fails(tmp_path):
    project = make_nres_project(tmp_path / "project")
    result = generate(project)
    assert result.returncode == 1
    assert f"nres_bench: missing cell symbol {project / 'cells' / CELL / (CELL + '.sym')}" in result.stderr
    assert not (project / "benches" / "nres.sch").exists()


@pytest.mark.parametrize("pins", [
    PINS[:2] + ["vbp_a", "vbn_a"] + PINS[4:],
    PINS[:-1],
    PINS + ["vsub"],
    ["vin" if pin == "v1" else pin for pin in PINS],
], ids=["swapped", "missing", "extra", "renamed"])
def test_generate_refuses_other_pins(tmp_path, pins):
    project = make_nres_project(tmp_path / "project", symbol_text(pins))
    result = generate(project)
    assert result.returncode == 1
    assert f"pins {' '.join(pins)}, expected {' '.join(PINS)}" in result.stderr
    assert not (project / "benches" / "nres.sch").exists()


def test_generate_refuses_bad_sizes(tmp_path):
    project = make_nres_project(tmp_path / "project", symbol_text())
    (project / "cells" / "arkos_ota_b" / "sizes.tcl").write_text(SIZES["arkos_ota_b"].replace("fold 1.5e-06 ", ""))
    result = generate(project)
    assert result.returncode == 1
    assert "cells/arkos_ota_b/sizes.tcl: missing bias key fold" in result.stderr


# the bench in plain ngspice on the cell, after make has built the netlists and decks
@pytest.mark.built
def test_bench_sim(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "-s", "--no-print-directory", "sim", f"BENCH={BENCH}", "CORNER=tt",
                             f"SIM_DIR={tmp_path}"], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=600, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", (tmp_path / "figures.txt").read_text(), re.M))
    assert {"idd_ua", "vgnd_v", "slope_inner", "slope_outer", "e_pos_mv", "e_neg_mv", "asym_mv", "c_v1_ff"} <= set(figures)
    assert float(figures["slope_inner"]) < float(figures["slope_outer"]) < 0
