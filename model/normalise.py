import argparse
import math
import sys
from dataclasses import dataclass

# An IC Chip of Chua's Circuit, Table I: C1, C2, L, R, m1 (outer slope), m2 (inner slope), E1
TABLE_I = {
    "c1": 150e-12,
    "c2": 2000e-12,
    "inductance": 0.33e-3,
    "resistance": 1750.0,
    "inner": -0.78e-3,
    "outer": -0.41e-3,
    "breakpoint": 0.7,
}


@dataclass(frozen=True)
class Normalised:
    """The normalised parameters with the units that turn x, y, z and time back into circuit values.

    v1 = x * x_scale and v2 = y * y_scale in volts, iL = z * z_scale in amperes, t = tau * time_unit in seconds.
    """
    alpha: float
    beta: float
    a: float
    b: float
    time_unit: float
    x_scale: float
    y_scale: float
    z_scale: float


@dataclass(frozen=True)
class Circuit:
    """Element values of the oscillator in SI units, transconductances in A/V."""
    c1: float
    c2: float
    c3: float
    inductance: float
    resistance: float
    ga: float
    gb: float
    gr: float
    gc: float
    gd: float
    breakpoint: float
    resonance: float


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")


def finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")


def tank_resonance(inductance, c2):
    positive("inductance", inductance)
    positive("c2", c2)
    return 1 / (2 * math.pi * math.sqrt(inductance * c2))


def normalise(c1, c2, inductance, resistance, inner, outer, breakpoint):
    """alpha = C2/C1, beta = R^2 C2/L, a = R inner, b = R outer, with x = v1/E, y = v2/E, z = R iL/E, tau = t/(R C2)"""
    for name, value in (("c1", c1), ("c2", c2), ("inductance", inductance), ("resistance", resistance),
                        ("breakpoint", breakpoint)):
        positive(name, value)
    finite("inner slope", inner)
    finite("outer slope", outer)
    return Normalised(alpha=c2 / c1, beta=resistance ** 2 * c2 / inductance,
                      a=resistance * inner, b=resistance * outer,
                      time_unit=resistance * c2, x_scale=breakpoint, y_scale=breakpoint,
                      z_scale=breakpoint / resistance)


def circuit(alpha, beta, a, b, breakpoint, c2, c3, resonance=None, gr=None):
    """Circuit values of a centre, from the tank resonance with C2 or from the resistor transconductance gr.

    Exactly one of resonance and gr is given. gc = gd is chosen, so L = C3/gc^2.
    """
    for name, value in (("alpha", alpha), ("beta", beta), ("breakpoint", breakpoint), ("c2", c2), ("c3", c3)):
        positive(name, value)
    finite("a", a)
    finite("b", b)
    if a >= b:
        raise ValueError(f"a ({a}) must be below b ({b}), else gA = (b - a)/R is not positive")
    if b >= 0:
        raise ValueError(f"b ({b}) must be negative, else gB = -b/R is not positive")
    if (resonance is None) == (gr is None):
        raise ValueError("give exactly one of resonance and gr")

    if gr is None:
        positive("resonance", resonance)
        inductance = 1 / ((2 * math.pi * resonance) ** 2 * c2)
        resistance = math.sqrt(beta * inductance / c2)
    else:
        positive("gr", gr)
        resistance = 1 / gr
        inductance = resistance ** 2 * c2 / beta
        resonance = tank_resonance(inductance, c2)
    gyrator = math.sqrt(c3 / inductance)

    return Circuit(c1=c2 / alpha, c2=c2, c3=c3, inductance=inductance, resistance=resistance,
                   ga=(b - a) / resistance, gb=-b / resistance, gr=1 / resistance,
                   gc=gyrator, gd=gyrator, breakpoint=breakpoint, resonance=resonance)


def centre(values):
    """Normalised parameters of a Circuit from its elements: L = C3/(gc gd), R = 1/gR, inner -(gA + gB), outer -gB"""
    for name in ("c3", "ga", "gb", "gr", "gc", "gd"):
        positive(name, getattr(values, name))
    return normalise(c1=values.c1, c2=values.c2, inductance=values.c3 / (values.gc * values.gd),
                     resistance=1 / values.gr, inner=-(values.ga + values.gb), outer=-values.gb,
                     breakpoint=values.breakpoint)


PREFIXES = ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def engineering(value, unit):
    for factor, prefix in PREFIXES:
        if abs(value) >= factor:
            break
    return f"{value / factor:.4g} {prefix}{unit}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Normalised parameters of Table I, and circuit values of a centre.")
    parser.add_argument("--centre", nargs=4, type=float, metavar=("ALPHA", "BETA", "A", "B"))
    parser.add_argument("--breakpoint", type=float, help="E in volts")
    parser.add_argument("--c2", type=float, help="farads")
    parser.add_argument("--c3", type=float, help="farads")
    parser.add_argument("--resonance", type=float, help="tank resonance with C2 in hertz")
    parser.add_argument("--gr", type=float, help="resistor transconductance in A/V, instead of --resonance")
    options = parser.parse_args(arguments)

    values = None
    if options.centre is None:
        given = [name for name in ("breakpoint", "c2", "c3", "resonance", "gr") if getattr(options, name) is not None]
        if given:
            parser.error(", ".join("--" + name for name in given) + " only with --centre")
    else:
        missing = [name for name in ("breakpoint", "c2", "c3") if getattr(options, name) is None]
        if missing:
            parser.error("--centre needs " + ", ".join("--" + name for name in missing))
        try:
            values = circuit(*options.centre, breakpoint=options.breakpoint, c2=options.c2, c3=options.c3,
                             resonance=options.resonance, gr=options.gr)
        except ValueError as error:
            parser.error(str(error))

    paper = normalise(**TABLE_I)
    print(f"alpha = {paper.alpha:.4g}")
    print(f"beta = {paper.beta:.4g}")
    print(f"a = {paper.a:.4g}")
    print(f"b = {paper.b:.4g}")
    tank = tank_resonance(TABLE_I["inductance"], TABLE_I["c2"])
    print(f"tank resonance = {engineering(tank, 'Hz')} from L and C2 (the paper quotes about 160 kHz)")
    if values is None:
        return 0

    alpha, beta, a, b = options.centre
    print(f"centre alpha {alpha:.4g}, beta {beta:.4g}, a {a:.4g}, b {b:.4g}")
    rows = (("C1", values.c1, "F"), ("C2", values.c2, "F"), ("C3", values.c3, "F"),
            ("L", values.inductance, "H"), ("R", values.resistance, "ohm"),
            ("gA", values.ga, "A/V"), ("gB", values.gb, "A/V"), ("gR", values.gr, "A/V"),
            ("gc", values.gc, "A/V"), ("gd", values.gd, "A/V"),
            ("E", values.breakpoint, "V"), ("resonance", values.resonance, "Hz"))
    for name, value, unit in rows:
        print(f"{name} = {engineering(value, unit)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
