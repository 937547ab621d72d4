import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import branches  # noqa: E402
import crosscheck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crosscheck"


def currents(source=4e-6, pair=3e-6, pcasc=1e-6, total=8e-6):
    return dict(tail=pair, pair=pair, source=source, pcasc=pcasc, ncasc=pcasc, mirror=pcasc, total=total)


def test_balanced_branches_pass():
    assert branches.consistent(currents()) == []


@pytest.mark.parametrize("total", [8e-6 * 1.021, 8e-6 / 1.021])
def test_supply_just_past_tolerance_fails_either_side(total):
    assert len(branches.consistent(currents(total=total))) == 1


@pytest.mark.parametrize("pair, pcasc", [(3.09e-6, 1e-6), (3e-6, 0.91e-6)])
def test_source_node_just_past_tolerance_fails_either_side(pair, pcasc):
    assert len(branches.consistent(currents(pair=pair, pcasc=pcasc))) == 1


def test_supply_within_tolerance_passes():
    assert branches.consistent(currents(total=8e-6 * 1.019)) == []


def test_zero_supply_is_refused():
    with pytest.raises(crosscheck.CheckError):
        branches.consistent(currents(total=0.0))


def test_zero_branch_is_refused():
    values = currents()
    values["mirror"] = 0.0
    with pytest.raises(crosscheck.CheckError, match="mirror"):
        branches.consistent(values)


# each comparison with the group that enters only that one, or only slightly elsewhere
@pytest.mark.parametrize("label, name", [("tail", "tail"), ("pcasc", "PMOS cascode"), ("mirror", "NMOS cascode")])
@pytest.mark.parametrize("factor", [1.021, 1 / 1.021])
def test_new_comparison_just_past_tolerance_fails_either_side(label, name, factor):
    values = currents()
    values[label] *= factor
    faults = branches.consistent(values)
    assert len(faults) == 1
    assert faults[0].startswith(name)


@pytest.mark.parametrize("label", ["tail", "pcasc", "mirror"])
@pytest.mark.parametrize("factor", [1.019, 1 / 1.019])
def test_new_comparison_just_inside_tolerance_passes(label, factor):
    values = currents()
    values[label] *= factor
    assert branches.consistent(values) == []


@pytest.mark.parametrize("label", branches.COLUMNS)
def test_reversed_branch_fails(label):
    values = currents()
    values[label] = -values[label]
    faults = branches.consistent(values)
    assert faults == [f"{branches.NAMES[label]} current is reversed ({values[label] * 1e6:.3f} uA)"]


def test_reversed_supply_names_the_supply():
    assert branches.consistent(currents(total=-8e-6)) == ["supply current is reversed (-8.000 uA)"]


def groups_of_a():
    return crosscheck.parse_sizes(ROOT / "cells" / "arkos_ota_a" / "sizes.tcl")


def values_of_a(skip=None, vds=0.3):
    groups = groups_of_a()
    values = {"idd_ua": 0.45}
    for _, prefix, group in branches.BRANCHES:
        for unit in crosscheck.units(prefix, groups[group]["units"]):
            for quantity, value in (("id", 1e-7), ("vds", vds)):
                name = crosscheck.probe(unit, groups[group]["device"], quantity)
                if name != skip:
                    values[name] = value
    return groups, values


def test_units_of_a_group_add():
    groups, values = values_of_a()
    result = branches.branch_currents(values, groups)
    assert result["source"] == pytest.approx(2e-7)
    assert result["total"] == pytest.approx(0.45e-6)


def test_missing_device_current_fails():
    groups, values = values_of_a(skip=crosscheck.probe("xm11b", "nfet_01v8_lvt", "id"))
    with pytest.raises(crosscheck.CheckError, match="missing"):
        branches.branch_currents(values, groups)


def test_missing_device_vds_fails():
    groups, values = values_of_a(skip=crosscheck.probe("xm5a", "pfet_01v8_lvt", "vds"))
    with pytest.raises(crosscheck.CheckError, match="missing"):
        branches.branch_currents(values, groups)


def test_negative_vds_reverses_the_current():
    groups, values = values_of_a(vds=-0.3)
    values["idd_ua"] = -0.45
    result = branches.branch_currents(values, groups)
    assert result["source"] == pytest.approx(-2e-7)
    assert result["tail"] == pytest.approx(-1e-7)
    assert result["total"] == pytest.approx(-0.45e-6)


def test_one_reversed_device_lowers_its_group():
    groups, values = values_of_a()
    values[crosscheck.probe("xm1b", "nfet_05v0_nvt", "vds")] = -0.01
    assert branches.branch_currents(values, groups)["pair"] == pytest.approx(2e-7)


def test_garbled_device_current_fails():
    groups, _ = values_of_a()
    values = crosscheck.figures("@m.xdut.xm3a.msky130_fd_pr__nfet_01v8_lvt[id] = 1.2.3\n")
    with pytest.raises(crosscheck.CheckError, match="garbled figure @m.xdut.xm3a"):
        branches.branch_currents(values, groups)


def test_garbled_ngspice_output_gives_no_current():
    values = crosscheck.figures((CASES / "garbled_output.txt").read_text())
    with pytest.raises(crosscheck.CheckError):
        branches.branch_currents(values, groups_of_a())


def test_garbled_sizes_fail():
    with pytest.raises(crosscheck.CheckError):
        crosscheck.parse_sizes(CASES / "sizes_garbled.tcl")


@pytest.mark.built
def test_branches_of_ota_a_at_tt(capsys):
    assert branches.main(["ota_a", "--corners", "tt", "--jobs", "1"]) == 0
    assert "| ota_a | tt |" in capsys.readouterr().out
