import dataclasses
import math
import os
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "arkos.limits.toml"
SECTIONS = {"typical": "nom", "high": "high", "low": "low"}

# kit parameters of cap_mim_m3_1: C = ca (w + dw) (l + dw), corner_factor is 1 in every section
PARAMETER = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*"
                       r"\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}", re.M)

# capm.2a, spacing of two plates on one bottom plate
SPACING_UM = 0.84

# estimates until the cells that add them are built: the off reset switch, an lvt
# W 1 L 1 device (0.71 fF in an ngspice ac run of model/switch_capacitance.spice at
# tt), and the route of each node, 300 um of 0.5 um met2 over field plus 300 um of
# 1 um met4 over the array's met3 bottom plate, at the kit's magic extraction rules
SWITCH_FF = 0.71
MET2_AF_PER_UM = 0.5 * 17.5 + 2 * 37.76
MET4_AF_PER_UM = 1.0 * 84.03 + 2 * 70.52
ROUTE_FF = 300 * (MET2_AF_PER_UM + MET4_AF_PER_UM) * 1e-3

# the OTA testbenches read phase and capacitances at this frequency
BENCH_HZ = 100e3


class CapacitanceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mim:
    """area capacitance in fF per um2 and width offset in um of one cap corner"""

    area_ff: float
    offset_um: float

    def unit_ff(self, side_um):
        return self.area_ff * (side_um + self.offset_um) ** 2


def kit_mim(pdk_root=None):
    """the MIM parameters of the typical, high and low cap sections of the kit's combined library"""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CapacitanceError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    sections = {}
    for name, suffix in SECTIONS.items():
        path = folder / f"parameters_cap_{suffix}.spice"
        if not path.is_file():
            raise CapacitanceError(f"{path} not found")
        found = {}
        for match in PARAMETER.finditer(path.read_text()):
            key, base, delta = match.groups()
            if key in found:
                raise CapacitanceError(f"{path}: {key} defined twice")
            try:
                found[key] = float(base) + float(delta)
            except ValueError as error:
                raise CapacitanceError(f"{path}: {key}: {error}") from None
        for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            if key not in found:
                raise CapacitanceError(f"{path}: no {key} of the form {{BASE+corner_factor*DELTA}}")
        # ca is given in F per um2 and dw in m
        sections[name] = Mim(found["sw_cap_mim_ca"] * 1e15, found["sw_cap_mim_dw"] * 1e6)
    return sections


def cap_corners(path=LIMITS):
    """cap section of every corner of the specification: typical, high or low"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} not found")
    try:
        corners = tomllib.loads(path.read_text())["corner"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CapacitanceError(f"{path}: no [[corner]] tables ({error})") from None
    result = {}
    for corner in corners:
        if "name" not in corner:
            raise CapacitanceError(f"{path}: a corner without a name")
        cap = corner.get("cap", "typical")
        if cap not in SECTIONS:
            raise CapacitanceError(f"{path}: corner {corner['name']}: unknown cap {cap!r}")
        result[corner["name"]] = cap
    return result


def lag_ff(gm_us, phase_mrad):
    """capacitance in fF that the lag of a transconductance looks like, from the phase of its
    output current at the bench frequency; it adds to a node where the transconductance is a
    negative conductance and takes away where it is a positive one"""
    if not math.isfinite(phase_mrad) or phase_mrad > 0:
        raise CapacitanceError(f"phase {phase_mrad} mrad is not a lag")
    return gm_us * 1e-6 * math.sin(-phase_mrad * 1e-3) / (2 * math.pi * BENCH_HZ) * 1e15


def node_parts(figures, nres, corner, gm_us):
    """capacitance in fF on v1, v2 and v3 at a corner, part by part, for the transconductances
    gm_us (keys gA, gB, gR, gl) of the circuit at that corner; figures are the OTA figures by
    (cell, corner), nres the nres figures by corner"""
    def ota(cell, name):
        row = figures.get(("arkos_ota_" + cell, corner))
        value = None if row is None else row.get(name)
        if value is None or not math.isfinite(value):
            raise CapacitanceError(f"arkos_ota_{cell} {corner}: no {name}")
        return value

    if corner not in nres or "c_v1_ff" not in nres[corner]:
        raise CapacitanceError(f"nres figures have no c_v1_ff at {corner}")
    resistor = 2 * ota("r", "cin_ff") + ota("r", "cout_ff")
    gyrator = ota("g", "cin_ff") + ota("g", "cout_ff")

    # the nres testbench ran OTA A and B at their built gm, so only the change of their lag is added
    change = (lag_ff(gm_us["gA"] - ota("a", "gm_us"), ota("a", "phase_mrad"))
              + lag_ff(gm_us["gB"] - ota("b", "gm_us"), ota("b", "phase_mrad")))
    common = {"reset switch": SWITCH_FF, "route": ROUTE_FF, "external load": 200.0}
    return {
        "v1": {"nres, measured": nres[corner]["c_v1_ff"], "nres, lag change to the centre's gm": change,
               "res, two inputs and an output": resistor, "res, lag": -lag_ff(gm_us["gR"], ota("r", "phase_mrad")),
               "servo, sense input and correction output": ota("r", "cin_ff") + ota("r", "cout_ff"), **common},
        "v2": {"res, two inputs and an output": resistor, "res, lag": -lag_ff(gm_us["gR"], ota("r", "phase_mrad")),
               "gyrator, OTA C input and OTA D output": gyrator, **common},
        "v3": {"gyrator, OTA C output and OTA D input": gyrator, "loss, input and output": gyrator,
               "loss, lag": -lag_ff(gm_us["gl"], ota("g", "phase_mrad")), **common},
    }


def node_totals(parts):
    return {node: sum(values.values()) for node, values in parts.items()}


@dataclasses.dataclass(frozen=True)
class Array:
    """unit sides in um and unit counts of C1, C2 and C3"""

    sides: dict
    counts: dict

    def drawn_ff(self, mim):
        return {node: self.counts[node] * mim.unit_ff(self.sides[node]) for node in self.counts}


def draw(targets_ff, parasitic_ff, mim, sides):
    """whole unit counts nearest to the target total on each node less its parasitics at the
    compensating corner"""
    counts = {}
    for node, target in targets_ff.items():
        drawn = target - parasitic_ff[node]
        if drawn <= 0:
            raise CapacitanceError(f"{node}: parasitics of {parasitic_ff[node]:.0f} fF exceed the "
                                   f"{target:.0f} fF that the centre needs")
        counts[node] = max(1, round(drawn / mim.unit_ff(sides[node])))
    return Array(dict(sides), counts)


def totals_at(array, mim, parasitic_ff):
    drawn = array.drawn_ff(mim)
    return {node: drawn[node] + parasitic_ff[node] for node in drawn}


def ratios(totals):
    """alpha = C2 / C1 and the ratio C2 / C3 on which beta depends, from the node totals"""
    return {"alpha": totals["v2"] / totals["v1"], "c2 over c3": totals["v2"] / totals["v3"]}


def steps(array, mim, totals):
    """change of alpha for one unit more of C1 and of C2, and of C2 / C3 for one unit more of C3"""
    unit = {node: mim.unit_ff(array.sides[node]) for node in array.sides}
    alpha = totals["v2"] / totals["v1"]
    return {
        "alpha, one unit of C1": (totals["v2"] / (totals["v1"] + unit["v1"])) / alpha - 1,
        "alpha, one unit of C2": ((totals["v2"] + unit["v2"]) / totals["v1"]) / alpha - 1,
        "c2 over c3, one unit of C3": (totals["v3"] / (totals["v3"] + unit["v3"])) - 1,
    }


def array_area_um2(units):
    """area of one array on a shared bottom plate from (side in um, count) pairs: every unit at its
    pitch, and a ring of dummy units of the largest side around the whole"""
    area = sum(count * (side + SPACING_UM) ** 2 for side, count in units)
    ring = max(side for side, _ in units) + SPACING_UM
    return (math.sqrt(area) + 2 * ring) ** 2
