import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from conftest import ROOT, make_project, run

BENCH = "ota_t"
GM = 10e-6
GO = 0.02e-6
CIN = 100e-15
COUT = 40e-15
RAMP_END = 0.4
STEP_MV = 2.0
# a tenth of a ramp step, so a figure taken at the last sample before a
# crossing, without interpolation, fails
EDGE_MV = STEP_MV / 10
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NOTE = re.compile(r"^not measured: (\w+), \S.*$", re.M)
ERROR = re.compile(r"^error: (\w+) not measured, \S.*$", re.M)

SIZES = """set sizes {
    pair {device nfet_05v0_nvt w 10 l 2 units 2}
    tail {device nfet_01v8_lvt w 2 l 4 units 2}
    source {device pfet_01v8_lvt w 4 l 2 units 3}
    pcasc {device pfet_01v8_lvt w 8 l 1 units 2}
    ncasc {device nfet_01v8_lvt w 2 l 1 units 1}
    mirror {device nfet_01v8_lvt w 2 l 4 units 2}
}

set bias {tail 3e-06 fold 1.5e-06 margin_p 0.14 margin_n 0.16}
"""


def sizes_text():
    return SIZES


# behavioural OTA in place of xdut: output current
#   gm * (x - offset - x^5 / (5 s^4)) - go * (v(out) - v(vgnd)),  x = v(inp) - v(vgnd),
# with s the compression scale of each side (None for no compression), so
# the slope falls as 1 - (x / s)^4. The current comes from ground, so the
# vgnd replica is not loaded, and a fixed 5 uA stands for the supply current.
# Capacitors to ground on inp and out, and any further elements in load,
# stand for the cell's own capacitances.
@dataclass
class Ota:
    gm: float = GM
    go: float = GO
    offset: float = 0.0
    positive: float | None = None
    negative: float | None = None
    input_capacitance: float = CIN
    output_capacitance: float = COUT
    load: str = ""

    def element(self):
        x = "v(inp,vgnd)"
        current = f"{x} - {self.offset:.12g}"
        if self.positive or self.negative:
            scale = [side ** 4 if side else 1e12 for side in (self.positive, self.negative)]
            current += f" - {x}*{x}*{x}*{x}*{x} / (5 * ({x} > 0 ? {scale[0]:.12g} : {scale[1]:.12g}))"
        lines = [f"Bdut 0 out I={self.gm:.12g} * ({current}) - {self.go:.12g} * v(out,vgnd)", "Idut vdd_dut 0 5u"]
        if self.input_capacitance:
            lines.append(f"Cdut_inp inp 0 {self.input_capacitance:.12g}")
        if self.output_capacitance:
            lines.append(f"Cdut_out out 0 {self.output_capacitance:.12g}")
        if self.load:
            lines.append(self.load)
        return "\n".join(lines)

    # hand values, mV
    def half_slope(self, side):
        return side * 0.5 ** 0.25 * 1e3

    def range_edge(self, side):
        # with the output following the input the slope is gm (1 - (x / s)^4) - go
        return side * (0.05 * (self.gm - self.go) / self.gm) ** 0.25 * 1e3


# compression scales: a slope ratio, or a slope error, reached at the end
# of the ramp, or a 5 % slope error at a given input
def ratio_at_end(ratio):
    return RAMP_END / (1 - ratio) ** 0.25


def error_at_end(error, gm=GM, go=GO):
    return RAMP_END / (error * (gm - go) / gm) ** 0.25


def range_at(volts, gm=GM, go=GO):
    return volts / (0.05 * (gm - go) / gm) ** 0.25


CASES = {
    "positive_side_smaller": Ota(offset=1.5e-3, positive=0.4, negative=ratio_at_end(0.51)),
    "negative_side_smaller": Ota(offset=-1.5e-3, positive=ratio_at_end(0.49), negative=0.4),
    "range_at_ramp_ends": Ota(positive=range_at(0.396), negative=error_at_end(0.049)),
    "range_inside_both_ends": Ota(positive=error_at_end(0.049), negative=error_at_end(0.049)),
    "linear": Ota(),
    "no_zero_crossing": Ota(offset=0.5),
    "output_conductance_negative": Ota(go=-GO, positive=0.4, negative=0.4),
    "inverted": Ota(gm=-GM),
    "capacitances": Ota(go=2.5 * GO, positive=0.4, negative=0.4),
    "input_capacitor_missing": Ota(input_capacitance=0, positive=0.4, negative=0.4),
    # 10 mH and 1 nF in series are inductive at 100 kHz, and 10 kohm damps the
    # ringing that the corners of the gain ramp would start
    "output_inductive": Ota(positive=0.4, negative=0.4, load="Lload out nl 10m\nRload nl nc 10k\nCload nc 0 1n"),
}


@dataclass
class Result:
    status: int
    output: str
    figures: dict
    notes: list
    errors: list


def simulate(folder, deck):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.spice").write_text(deck)
    result = run(["ngspice", "-b", "deck.spice"], folder)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    return Result(result.returncode, output, {name: float(value) for name, value in FIGURE.findall(output)},
                  NOTE.findall(output), ERROR.findall(output))


# the project's own bench and control block, netlisted once, with the
# behavioural OTA of each case in place of xdut; two ngspice runs at a time
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    project = make_project(tmp_path_factory.mktemp("figures") / "project", sizes_text())
    result = run(["tclsh", project / "scripts" / "bench.tcl", BENCH], project)
    assert result.returncode == 0, result.stderr
    result = run(["sh", project / "scripts" / "netlist.sh", f"benches/{BENCH}.sch"], project)
    assert result.returncode == 0, result.stderr
    text = (project / "build" / "benches" / f"{BENCH}.spice").read_text()
    instances = re.findall(r"^xdut .*$", text, re.M)
    assert len(instances) == 1, "the bench netlist must hold exactly one xdut"
    return project, {name: text.replace(instances[0], ota.element()) for name, ota in CASES.items()}


@pytest.fixture(scope="module")
def results(decks):
    project, texts = decks
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, project / "runs" / name, text) for name, text in texts.items()}
    return {name: future.result() for name, future in runs.items()}


def check_passed(result):
    assert result.status == 0, result.output
    assert result.errors == []


def check_failed(result, figure):
    assert result.status == 1, result.output
    assert result.errors == [figure], result.output
    assert len(re.findall(r"^error:", result.output, re.M)) == 1


def test_figures_at_hand_values(results):
    result = results["positive_side_smaller"]
    check_passed(result)
    figures = result.figures
    assert figures["gm_us"] == pytest.approx(GM * 1e6, rel=1e-3)
    assert figures["gain"] == pytest.approx(GM / GO, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["phase_mrad"] == pytest.approx(0.0, abs=1.0)


def test_offset_sign(results):
    result = results["negative_side_smaller"]
    check_passed(result)
    assert result.figures["offset_mv"] == pytest.approx(-1.5, abs=0.01)


def test_range_positive_side_smaller(results):
    ota = CASES["positive_side_smaller"]
    figures = results["positive_side_smaller"].figures
    assert figures["range_pos_mv"] == pytest.approx(ota.range_edge(ota.positive), abs=EDGE_MV)
    assert figures["range_neg_mv"] == pytest.approx(-ota.range_edge(ota.negative), abs=EDGE_MV)
    assert figures["range_mv"] == pytest.approx(figures["range_pos_mv"], abs=0.001)
    assert figures["range_mv"] < -figures["range_neg_mv"] - 10


def test_range_negative_side_smaller(results):
    ota = CASES["negative_side_smaller"]
    figures = results["negative_side_smaller"].figures
    assert figures["range_pos_mv"] == pytest.approx(ota.range_edge(ota.positive), abs=EDGE_MV)
    assert figures["range_neg_mv"] == pytest.approx(-ota.range_edge(ota.negative), abs=EDGE_MV)
    assert figures["range_mv"] == pytest.approx(-figures["range_neg_mv"], abs=0.001)
    assert figures["range_mv"] < figures["range_pos_mv"] - 10


def test_half_slope_measured(results):
    ota = CASES["positive_side_smaller"]
    result = results["positive_side_smaller"]
    assert result.figures["e_pos_mv"] == pytest.approx(ota.half_slope(ota.positive), abs=EDGE_MV)
    ota = CASES["negative_side_smaller"]
    result = results["negative_side_smaller"]
    assert result.figures["e_neg_mv"] == pytest.approx(-ota.half_slope(ota.negative), abs=EDGE_MV)


def test_half_slope_just_inside_ramp_end(results):
    # the slope ratio reaches 0.49 at the end of the ramp and half at 398.0 mV.
    # The last sample is the only one on a transient time point (the others
    # fall midway between two), and the slopes of the last two samples read
    # 0.1 % and 0.4 % of gm low, so this case holds to one step.
    ota = CASES["negative_side_smaller"]
    value = results["negative_side_smaller"].figures["e_pos_mv"]
    assert ota.half_slope(ota.positive) == pytest.approx(398.0, abs=0.1)
    assert value == pytest.approx(ota.half_slope(ota.positive), abs=STEP_MV)


def test_half_slope_not_reached(results):
    # the slope ratio stays at 0.51 or above on the negative side
    result = results["positive_side_smaller"]
    assert "e_neg_mv" not in result.figures
    assert result.notes == ["e_neg_mv"]
    assert "not measured: e_neg_mv, slope stays above half of its value at 0 V down to the end of the ramp" \
        in result.output.splitlines()


def test_range_just_inside_ramp_end(results):
    ota = CASES["range_at_ramp_ends"]
    result = results["range_at_ramp_ends"]
    assert ota.range_edge(ota.positive) == pytest.approx(396.0)
    assert result.figures["range_pos_mv"] == pytest.approx(ota.range_edge(ota.positive), abs=EDGE_MV)


def test_range_one_side_beyond_ramp(results):
    # the slope error stays at 4.9 % or below on the negative side, which is
    # then longer than the measured positive side
    result = results["range_at_ramp_ends"]
    check_passed(result)
    assert "range_neg_mv" not in result.figures
    assert "range_neg_mv" in result.notes
    assert result.figures["range_mv"] == pytest.approx(result.figures["range_pos_mv"], abs=0.001)


def test_range_not_reached_on_either_side_fails(results):
    result = results["range_inside_both_ends"]
    check_failed(result, "range_mv")
    assert {"range_pos_mv", "range_neg_mv"} <= set(result.notes)
    assert "range_mv" not in result.figures and "gain" not in result.figures


def test_linear_ota_fails(results):
    result = results["linear"]
    check_failed(result, "range_mv")
    assert result.notes == ["e_pos_mv", "e_neg_mv", "range_pos_mv", "range_neg_mv"]
    assert result.figures["gm_us"] == pytest.approx(GM * 1e6, rel=1e-3)
    assert "range_pos_mv" not in result.figures and "range_mv" not in result.figures


def test_no_zero_crossing_fails(results):
    result = results["no_zero_crossing"]
    check_failed(result, "offset_mv")
    assert "offset_mv" not in result.figures and "range_mv" not in result.figures


def test_negative_output_conductance_fails(results):
    result = results["output_conductance_negative"]
    check_failed(result, "gain")
    assert "range_mv" in result.figures and "gain" not in result.figures


def test_inverted_ota_fails(results):
    result = results["inverted"]
    check_failed(result, "gm_us")
    assert "gm_us" not in result.figures


# within 2 %, which catches a factor of 2 or a sign swap
def test_capacitances_and_output_conductance(results):
    ota = CASES["capacitances"]
    result = results["capacitances"]
    check_passed(result)
    figures = result.figures
    assert figures["cin_ff"] == pytest.approx(ota.input_capacitance * 1e15, rel=0.02)
    assert figures["cout_ff"] == pytest.approx(ota.output_capacitance * 1e15, rel=0.02)
    assert figures["gout_ns"] == pytest.approx(ota.go * 1e9, rel=0.02)
    assert figures["gout_ns"] == pytest.approx(figures["gm_us"] / figures["gain"] * 1e3, rel=0.02)


def test_capacitances_of_each_case(results):
    # the default capacitors, read by a run with its own output conductance
    figures = results["positive_side_smaller"].figures
    assert figures["cin_ff"] == pytest.approx(CIN * 1e15, rel=0.02)
    assert figures["cout_ff"] == pytest.approx(COUT * 1e15, rel=0.02)
    assert figures["gout_ns"] == pytest.approx(GO * 1e9, rel=0.02)


def test_no_input_capacitance_fails(results):
    result = results["input_capacitor_missing"]
    check_failed(result, "cin_ff")
    assert "error: cin_ff not measured, imaginary part of the input admittance at 100 kHz is not positive and finite" \
        in result.output.splitlines()
    assert "phase_mrad" in result.figures
    assert "cin_ff" not in result.figures and "cout_ff" not in result.figures


def test_inductive_output_fails(results):
    result = results["output_inductive"]
    check_failed(result, "cout_ff")
    assert "error: cout_ff not measured, imaginary part of the output admittance at 100 kHz is not positive and finite" \
        in result.output.splitlines()
    assert result.figures["cin_ff"] == pytest.approx(CIN * 1e15, rel=0.02)
    assert "gain" in result.figures
    assert "cout_ff" not in result.figures and "gout_ns" not in result.figures


# make sim on a behavioural deck: its exit status, and the notes in figures.txt
def make_sim(deck, folder):
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run(["make", "-s", "--no-print-directory", "sim", f"BENCH={BENCH}", "CORNER=tt",
                           f"SIM_DECK={deck}", f"SIM_DIR={folder}", "SIM_NETLISTS="], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)


@pytest.mark.built
def test_make_sim_keeps_notes(decks, tmp_path):
    texts = decks[1]
    deck = tmp_path / "deck.spice"
    deck.write_text(texts["positive_side_smaller"])
    result = make_sim(deck, tmp_path / "sim")
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "sim" / "figures.txt").read_text()
    assert NOTE.findall(text) == ["e_neg_mv"]
    assert "e_pos_mv" in dict(FIGURE.findall(text))
    assert "not measured: e_neg_mv," in result.stdout


@pytest.mark.built
def test_make_sim_fails_on_unmeasured(decks, tmp_path):
    texts = decks[1]
    deck = tmp_path / "deck.spice"
    deck.write_text(texts["no_zero_crossing"])
    result = make_sim(deck, tmp_path / "sim")
    assert result.returncode != 0
    assert "error: offset_mv not measured, output current does not cross zero on the ramp" in result.stdout
    assert not (tmp_path / "sim" / "figures.txt").exists()
