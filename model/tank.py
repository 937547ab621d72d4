import math

import numpy as np
from scipy.optimize import brentq

# the OTA testbenches read the phase at this frequency, and a lag that comes from poles far above
# the resonance grows in proportion to the frequency
BENCH_HZ = 100e3


class TankError(Exception):
    pass


def lag_at(phase_mrad, frequency):
    """lag in rad at a frequency from the phase measured at the bench frequency"""
    if not math.isfinite(phase_mrad) or phase_mrad > 0:
        raise TankError(f"phase {phase_mrad} mrad is not a lag")
    return -phase_mrad * 1e-3 * frequency / BENCH_HZ


def port_impedance(omega, gc, gd, c3, g3, go_d, lag_c=0.0, lag_d=0.0):
    """impedance of the gyrator port at v2: OTA C drives v3 from v2, OTA D drives v2 from v3,
    g3 is every conductance on v3 and go_d the output conductance of OTA D on v2; the lags are
    in rad at omega"""
    loop = gc * gd * np.exp(-1j * (lag_c + lag_d))
    return 1 / (go_d + loop / (1j * omega * c3 + g3))


def resonance(gc, gd, c3, c2, g3, go_d, phases=(0.0, 0.0)):
    """frequency in Hz where the port's reactance equals that of c2; phases in mrad at the bench
    frequency"""
    def mismatch(frequency):
        omega = 2 * math.pi * frequency
        lags = [lag_at(phase, frequency) if phase else 0.0 for phase in phases]
        return port_impedance(omega, gc, gd, c3, g3, go_d, *lags).imag - 1 / (omega * c2)

    ideal = math.sqrt(gc * gd / (c2 * c3)) / (2 * math.pi)
    low, high = ideal / 3, ideal * 3
    if mismatch(low) * mismatch(high) > 0:
        raise TankError(f"no resonance between {low:.0f} Hz and {high:.0f} Hz")
    return brentq(mismatch, low, high, xtol=1e-6 * ideal)


def quality(gc, gd, c3, c2, g3, go_d, phases=(0.0, 0.0)):
    """Im(Z) / Re(Z) of the port at the tank resonance, and that frequency in Hz"""
    frequency = resonance(gc, gd, c3, c2, g3, go_d, phases)
    omega = 2 * math.pi * frequency
    lags = [lag_at(phase, frequency) if phase else 0.0 for phase in phases]
    impedance = port_impedance(omega, gc, gd, c3, g3, go_d, *lags)
    return impedance.imag / impedance.real, frequency


def loss_for(target, gc, gd, c3, c2, go_c, go_d, phases=(0.0, 0.0)):
    """conductance at v3 besides OTA C's own that gives the port a Q of target"""
    def error(g3):
        return 1 / quality(gc, gd, c3, c2, g3, go_d, phases)[0] - 1 / target

    omega = math.sqrt(gc * gd / (c2 * c3))
    high = 2 * omega * c3 * (abs(1 / target) + 0.05)
    low = -high
    if error(low) * error(high) > 0:
        raise TankError(f"no loss gives a Q of {target}")
    return brentq(error, low, high, xtol=1e-9 * omega * c3) - go_c
