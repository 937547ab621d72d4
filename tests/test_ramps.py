import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402


def origin(vector):
    """ngspice lines that set k0 to the first sweep point of vector within half a step of 0 V."""
    return f"""let n = length({vector})
let half = ({vector}[1] - {vector}[0]) / 2
let k0 = 0
while k0 < n - 1
  if {vector}[k0] >= -half
    break
  end
  let k0 = k0 + 1
end
"""


# the same figures from dc sweeps, without the hspice mode in which those sweeps fail
DC_CONTROL = f""".control
dc vx -0.4 0.4 0.002
let vin = v(inp) - v(vgnd)
{origin("vin")}let g = deriv(i(vo))
let gm_us = g[k0] * 1e6
print gm_us
meas dc offset_v when i(vo)=0
let offset_mv = offset_v * 1e3
print offset_mv
alterparam tr=1
reset
dc vx -0.4 0.4 0.002
let vin = v(inp) - v(vgnd)
{origin("vin")}let gtrack = deriv(i(vo))
let err = abs(gtrack / gtrack[k0] - 1)
let k = k0
while k < n - 1
  if err[k + 1] >= 0.05
    break
  end
  let k = k + 1
end
let range_pos_mv = (vin[k] + (0.05 - err[k]) * (vin[k + 1] - vin[k]) / (err[k + 1] - err[k])) * 1e3
print range_pos_mv
alterparam tr=0
reset
dc vo -0.01 0.01 0.001
let vout = v(out) - v(ob)
{origin("vout")}let gout = -deriv(i(vo))
let gain = dc1.gm_us * 1e-6 / gout[k0]
print gain
"""


@pytest.mark.built
def test_ramps_agree_with_dc_sweeps_for_ota_g_at_tt():
    deck = crosscheck.simdeck("ota_g", "tt")
    work = ROOT / "build" / "ramps"
    ramps = crosscheck.ngspice(deck.read_text(), work / "ramps")
    text = crosscheck.replace_control(deck.read_text(), DC_CONTROL)
    sweeps = crosscheck.ngspice(text, work / "sweeps", behavior=None)
    for name in ("gm_us", "gain"):
        assert crosscheck.need(ramps, name) == pytest.approx(crosscheck.need(sweeps, name), rel=0.02), name
    assert crosscheck.need(ramps, "offset_mv") == pytest.approx(crosscheck.need(sweeps, "offset_mv"), abs=0.05)
    assert abs(crosscheck.need(ramps, "range_pos_mv") - crosscheck.need(sweeps, "range_pos_mv")) <= 4
