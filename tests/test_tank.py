import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import tank  # noqa: E402

# the tank of the review's probe: two G at 12.16 uA/V, C3 24.6 pF, C2 60.9 pF
GC = 12.157e-6
C3 = 24.6e-12
C2 = 60.9e-12
GO = GC / 335.0


def hand_inverse_q(g3, go_d, lag, frequency):
    omega = 2 * math.pi * frequency
    return g3 / (omega * C3) + go_d / (omega * C2) - lag


def test_lag_grows_with_frequency():
    assert tank.lag_at(-10.0, 50e3) == pytest.approx(5e-3)


@pytest.mark.parametrize("phase", [2.0, math.inf, math.nan])
def test_lead_or_garbled_phase_fails(phase):
    with pytest.raises(tank.TankError):
        tank.lag_at(phase, 50e3)


def test_lossless_resonance_by_hand():
    frequency = tank.resonance(GC, GC, C3, C2, 0.0, 0.0)
    assert frequency == pytest.approx(GC / math.sqrt(C2 * C3) / (2 * math.pi), rel=1e-6)


@pytest.mark.parametrize("phase", [0.0, -7.12])
def test_quality_against_the_hand_formula(phase):
    g3 = 0.28e-6 + GO
    quality, frequency = tank.quality(GC, GC, C3, C2, g3, GO, (phase, phase))
    lag = 2 * -phase * 1e-3 * frequency / 1e5
    assert 1 / quality == pytest.approx(hand_inverse_q(g3, GO, lag, frequency), rel=2e-3)


def test_lag_raises_the_quality():
    plain, _ = tank.quality(GC, GC, C3, C2, 0.28e-6 + GO, GO)
    lagging, _ = tank.quality(GC, GC, C3, C2, 0.28e-6 + GO, GO, (-7.12, -7.12))
    assert lagging > plain * 1.1


def test_an_active_port_has_a_negative_quality():
    quality, _ = tank.quality(GC, GC, C3, C2, GO, GO, (-20.0, -20.0))
    assert quality < 0


def test_loss_for_a_quality_round_trip():
    loss = tank.loss_for(27.5, GC, GC, C3, C2, GO, GO, (-7.12, -7.12))
    quality, _ = tank.quality(GC, GC, C3, C2, loss + GO, GO, (-7.12, -7.12))
    assert quality == pytest.approx(27.5, rel=1e-6)
    # the review's probe: about 0.28 uA/V for a Q near 28
    assert loss == pytest.approx(0.285e-6, rel=0.02)


def test_no_resonance_fails():
    with pytest.raises(tank.TankError, match="no resonance"):
        tank.resonance(GC, GC, C3, C2, 0.0, 1e-3)


def test_loss_for_an_active_port_round_trip():
    # a port that is active at a hot corner keeps a negative Q, which the model's loss must give too
    loss = tank.loss_for(-500.0, GC, GC, C3, C2, GO, GO)
    quality, _ = tank.quality(GC, GC, C3, C2, loss + GO, GO)
    assert quality == pytest.approx(-500.0, rel=1e-5)
    assert loss < 0
