import argparse
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "study" / "results.json"
OFFSETS = ROOT / "model" / "offset_split.csv"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
HOT = ("ff_hot", "sf_hot")
CASES = {"none": "no cancellation", "servo": "slow servo alone", "autozero": "auto-zero and servo"}
PARAMETERS = ("alpha", "beta", "a", "b")
NODES = ("v1", "v2", "v3")


class TablesError(Exception):
    pass


def need(data, *keys):
    """data[keys[0]][keys[1]]..., a missing key or a null raises"""
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise TablesError(f"results have no {' / '.join(map(str, keys[:depth + 1]))}")
        value = value[key]
    if value is None:
        raise TablesError(f"results have no value for {' / '.join(map(str, keys))}")
    return value


def number(value, digits=3):
    if isinstance(value, str) and value in ("inf", "-inf"):
        value = float(value)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TablesError(f"{value!r} is not a number")
    if math.isinf(value):
        return "unbounded" if value > 0 else "-unbounded"
    if math.isnan(value):
        raise TablesError("a figure is not a number")
    return f"{value:.{digits}g}"


def fixed(value, places=1):
    number(value)
    return f"{value:.{places}f}"


def percent(value):
    return f"{number(value * 100, 3)} %"


def grid(title, headers, rows):
    """a simple reStructuredText table"""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(cells):
        return ("   " + "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths))).rstrip()

    body = [f".. table:: {title}", "", rule, line(headers), rule] + [line(row) for row in rows] + [rule, ""]
    return "\n".join(body) + "\n"


def distance(pair, largest):
    """a distance to the edge, and 'at least' where the scan ran out of steps"""
    return " / ".join(f"at least {percent(side)}" if side >= largest else percent(side) for side in pair)


def centre(results):
    values = need(results, "centre", "centre")
    edges = need(results, "centre", "edges")
    largest = max(max(pair) for name, pair in edges.items() if name != "s")
    rows = [(name, number(need(values, name), 4), distance(need(edges, name), largest)) for name in PARAMETERS]
    rows.append(("Q0 at tt", number(need(values, "quality"), 3), "see the window of Q"))
    joint = [(name, "", distance(pair, largest)) for name, pair in edges.items()
             if name not in PARAMETERS and name != "s"]
    s = need(edges, "s")
    rows += joint + [("s", "0", " / ".join(f"{number(side)}" for side in s))]
    smallest = need(results, "centre", "smallest")
    left = need(results, "centre", "left after corners")
    title = (f"Design centre, distances to the edge minus / plus (smallest {percent(smallest)}, "
             f"{percent(left)} left after the corners)")
    return grid(title, ("Parameter", "Value", "Distance to the edge"), rows)


def finalists(results):
    rows = []
    for item in need(results, "finalist monte carlo"):
        values = need(item, "centre")
        kept = need(item, "autozero kept")
        window = item.get("quality window", False)
        if window is False:
            raise TablesError("results have no quality window of a finalist")
        span = "none" if window is None else f"{number(window[0])} to {number(window[1])}"
        rows.append((", ".join(number(need(values, name), 4) for name in PARAMETERS), percent(need(item, "left")),
                     span, number(need(item, "largest corner quality"), 3), number(need(item, "detector gain"), 3))
                    + tuple(str(need(kept, corner)) for corner in CORNERS) + (str(sum(kept.values())),))
    return grid("Finalists with the auto-zero Monte Carlo, 30 samples a corner, first the centre chosen",
                ("alpha, beta, a, b", "Left after corners", "Q window", "Largest corner Q", "Detector gain")
                + tuple(f"``{corner}``" for corner in CORNERS) + ("Kept",), rows)


def time_constants(results):
    table = need(results, "slow time constants")
    rows = [(value, f"{need(row, 'double scroll')} of {need(row, 'samples')}", fixed(need(row, "ripple mV"), 2),
             optional(row, "residual s rms")) for value, row in sorted(table.items(), key=lambda item: float(item[0]))]
    return grid("Slow time constant at ``tt``, auto-zero and servo, residual s over the samples kept", ("Periods", "Double scroll", "Ripple mV",
                                                                      "Residual s, rms"), rows)


def quality(results):
    table = need(results, "quality")
    corners = need(table, "corners")
    bare = need(table, "bare gyrator")
    resonance = need(table, "resonance Hz")
    rows = [(f"``{corner}``", number(need(corners, corner)), number(need(bare, corner)),
             fixed(need(resonance, corner) * 1e-3, 2)) for corner in CORNERS]
    window = need(table, "window")
    inverse = need(table, "window in 1/Q")
    title = (f"Q of the tank over the corners, loss {number(need(table, 'loss uA/V'))} uA/V "
             f"(double scroll for Q from {number(window[0])} to {number(window[1])}, "
             f"1/Q from {number(inverse[0])} to {number(inverse[1])})")
    return grid(title, ("Corner", "Q with the loss", "Q of the gyrator alone", "Resonance kHz"), rows)


def capacitances(results):
    table = need(results, "capacitances")
    parts = need(table, "parts at tt fF")
    names = []
    for node in NODES:
        for name in need(parts, node):
            if name not in names:
                names.append(name)
    rows = [(name,) + tuple(fixed(parts[node][name]) if name in parts[node] else "" for node in NODES)
            for name in names]
    drawn = need(table, "drawn at tt fF")
    rows.append(("drawn capacitor",) + tuple(fixed(need(drawn, node)) for node in NODES))
    totals = need(table, "totals fF", "tt")
    rows.append(("total",) + tuple(fixed(need(totals, node)) for node in NODES))
    return grid("Capacitance on each node at ``tt``, fF", ("Part", "v1", "v2", "v3"), rows)


def ratios(results):
    table = need(results, "capacitances")
    rows = []
    for corner in CORNERS:
        totals = need(table, "totals fF", corner)
        ratio = need(table, "ratios", corner)
        rows.append((f"``{corner}``", f"``{need(table, 'cap corner', corner)}``",
                     fixed(need(totals, "v1")), fixed(need(totals, "v2")), fixed(need(totals, "v3")),
                     number(need(ratio, "alpha"), 4)))
    steps = need(table, "steps")
    title = "Node capacitances and alpha over the corners (" + ", ".join(
        f"{name} {percent(value)}" for name, value in steps.items()) + ")"
    return grid(title, ("Corner", "MIM corner", "v1 fF", "v2 fF", "v3 fF", "alpha"), rows)


def offsets(results, split):
    sigma = need(results, "offset s sigma")
    rows = []
    for cell in ("arkos_ota_a", "arkos_ota_b", "arkos_ota_r", "arkos_ota_g"):
        for corner in CORNERS:
            part = need(split, cell, corner)
            rows.append((cell, f"``{corner}``", fixed(need(part, "offset_sigma_mv"), 2),
                         fixed(need(part, "window_sigma_mv"), 2), fixed(need(part, "current_sigma_mv"), 2),
                         fixed(need(part, "current_window_rms_mv"), 2), fixed(need(part, "superposition_mv"), 2)))
    text = grid("Offset sigma in mV over 30 samples, whole and in its parts",
                ("Cell", "Corner", "Whole", "Window part", "Current part", "Window move, rms", "Sum error"), rows)
    rows = [(f"``{corner}``", number(need(sigma, corner))) for corner in CORNERS]
    return text + "\n" + grid("Sigma of s, the constant offset on v1 in units of E", ("Corner", "Sigma of s"), rows)


def montecarlo(results):
    table = need(results, "monte carlo")
    rows = []
    for corner in CORNERS:
        for case, label in CASES.items():
            row = need(table, corner, case)
            rows.append((f"``{corner}``", label, f"{need(row, 'double scroll')} of 30",
                         optional(row, "residual s rms"), optional(row, "residual s worst")))
    return grid("Monte Carlo of 30 samples at every corner, residual s over the samples kept",
                ("Corner", "Case", "Double scroll", "Residual s, rms", "Residual s, worst"), rows)


def optional(row, name):
    """a figure of the kept samples, which is null where no sample was kept"""
    if name not in row:
        raise TablesError(f"results have no {name}")
    return "none kept" if row[name] is None else number(row[name], 2)


def sweeps(results):
    leakage = need(results, "leakage sweep")
    rows = [(number(float(value)), f"{need(counts, 'plus')}", f"{need(counts, 'minus')}")
            for value, counts in sorted(leakage.items(), key=lambda item: float(item[0]))]
    text = grid("Double scroll of 30 samples at ``ff_hot`` after the auto-zero with a leakage on Cs",
                ("Leakage pA", "Charging", "Discharging"), rows)
    sense = need(results, "sense sweep")
    corners = list(need(sense, sorted(sense, key=float)[0]))
    rows = [(number(float(value)),) + tuple(str(need(counts, corner)) for corner in corners)
            for value, counts in sorted(sense.items(), key=lambda item: float(item[0]))]
    return text + "\n" + grid("Double scroll of 30 samples after the auto-zero with a sense offset",
                              ("Sense offset, 1 sigma mV",) + tuple(f"``{corner}``" for corner in corners), rows)


def budget(results):
    table = need(results, "budget")
    drift_rows = []
    for corner in CORNERS[1:]:
        drift = need(table, "corners", corner, "drift")
        drift_rows.append((f"``{corner}``",) + tuple(percent(need(drift, name)) for name in PARAMETERS))
    text = grid("Drift of the normalised parameters from ``tt``", ("Corner",) + PARAMETERS, drift_rows)
    mismatch = need(table, "mismatch 3 sigma s")
    rows = [("corners", number(need(table, "corner share"), 2), "1/3"),
            ("mismatch after cancellation (3 sigma of the residual s of the kept samples, worst "
             f"{number(max(need(mismatch, corner) for corner in CORNERS), 2)})",
             number(need(table, "mismatch share"), 2), "1/3"),
            ("output conductances at ``tt``", number(need(table, "output conductance share at tt"), 2), "1/6")]
    return text + "\n" + grid("Error budget at the centre", ("Source", "Share", "Allowed"), rows)


def circuit(results):
    values = need(results, "targets", "circuit")
    rows = [
        ("C1, C2, C3", "see the capacitance table"),
        ("R", f"{number(1 / need(values, 'gR') * 1e-3, 4)} kohm (gR {number(need(values, 'gR') * 1e6, 4)} uA/V)"),
        ("gA, gB", f"{number(need(values, 'gA') * 1e6, 4)} uA/V, {number(need(values, 'gB') * 1e6, 4)} uA/V"),
        ("gc = gd", f"{number(need(values, 'gc') * 1e6, 4)} uA/V"),
        ("loss gl", f"{number(need(values, 'gl') * 1e6, 3)} uA/V"),
    ]
    return grid("Circuit values at the centre, ``tt``", ("Quantity", "Value"), rows)


def otas(results):
    table = need(results, "targets", "otas")
    rows = []
    for name in ("A", "B", "R", "G"):
        row = need(table, name)
        if "swing mV" in row:
            rows.append((name, number(need(row, "gm uA/V"), 4), fixed(need(row, "swing mV")),
                         fixed(need(row, "smallest range over the samples mV")),
                         fixed(need(row, "window part 3 sigma mV")), number(need(row, "gain"))))
        else:
            rows.append((name, number(need(row, "gm uA/V"), 4), "", "", "", number(need(row, "gain"))))
    return grid("OTA targets (swings and ranges at the hot corners)",
                ("OTA", "gm uA/V", "Swing mV", "Smallest range of the samples mV", "Window move, 3 sigma mV",
                 "Gain"), rows)


def servo(results):
    table = need(results, "targets", "servo")
    rows = [(name, "not found in the sweep" if value is None else number(value, 4)) for name, value in table.items()]
    return grid("Servo targets", ("Quantity", "Value"), rows)


def supply(results):
    table = need(results, "targets", "supply")
    rows = [(name, number(value)) for name, value in need(table, "allocations uA").items()]
    rows += [("total at ``tt``", number(need(table, "total at tt uA"))),
             ("budget at ``tt``", number(need(table, "budget at tt uA"))),
             ("estimate at ``ff_hot``", number(need(table, "estimate at ff_hot uA"))),
             ("budget at ``ff_hot``", number(need(table, "budget at ff_hot uA")))]
    return grid("Supply allocations, uA", ("Part", "Current uA"), rows)


def area(results):
    table = need(results, "targets", "area")
    counts = need(table, "units of C1, C2, C3")
    rows = [("unit", f"{number(need(table, 'unit side um'))} um side, {fixed(need(table, 'unit fF'), 1)} fF"),
            ("units of C1, C2, C3", ", ".join(str(need(counts, node)) for node in NODES)),
            ("units of Cs and the vgnd bypass", str(need(table, "units of Cs and bypass"))),
            ("array with its dummy ring", f"{fixed(need(table, 'array um2'), 0)} um2"),
            ("cells", f"{fixed(need(table, 'cells um2'), 0)} um2 ("
             + ", ".join(f"{count} {cell}" for cell, count in need(table, "cells counted").items()) + ")"),
            ("with routing", f"{fixed(need(table, 'with routing um2'), 0)} um2"),
            ("limit", f"{fixed(need(table, 'limit um2'), 0)} um2")]
    return grid("Area budget", ("Part", "Area"), rows)


def swings(results):
    table = need(results, "swings at the hot corners mV")
    rows = [(f"``{corner}``",) + tuple(fixed(need(table, corner, node)) for node in ("x", "x-y", "y", "v3"))
            for corner in HOT]
    return grid("Peak swings at the hot corners, mV", ("Corner", "v1", "v1 - v2", "v2", "v3"), rows)


def corners(results):
    table = need(results, "corners")
    rows = [(f"``{corner}``", fixed(need(table, "bias target", corner, "E mV"), 1),
             need(table, "stand-in bias", corner, "verdict"), need(table, "bias target", corner, "verdict"),
             need(table, "bias target", corner, "open from the release")) for corner in CORNERS]
    return grid("Each corner after the auto-zero with one sigma of the stand-in sense offset and no other offset, "
                "and with the bias target opened from the release point with no offset",
                ("Corner", "E mV", "Stand-in bias", "Bias target", "Bias target, open"), rows)


def autozero(results):
    growth = need(results, "autozero growth per period")
    hold = need(results, "autozero hold")
    rows = [(mode, number(need(growth, mode), 3), number(need(hold, mode), 3))
            for mode in ("integrator alone", "proportional and integral")]
    return grid("Auto-zero loop at ``tt``: real part of its pole per resonance period, and the largest abs(x) in E "
                "during the auto-zero", ("Fast mode", "Pole per period", "Largest abs(x)"), rows)


def outside(results):
    table = need(results, "outside equations")
    rows = [(effect, need(table, effect).replace("|x|", "of abs(x)")) for effect in table]
    return grid("Table I at R = 1750 ohm, one effect at a time", ("Effect", "Result"), rows)


def limits(results):
    table = need(results, "limits")
    rows = [(f"OTA {name.upper()}", number(need(table, name), 3)) for name in ("b", "r", "g")]
    return grid("Linear ranges of the built OTAs at 125 C in units of E, the smaller side", ("OTA", "Range"), rows)


def tables(results, split):
    run = need(results, "run")
    stamp = f"make study at commit {need(run, 'commit')} on {need(run, 'date')}"
    made = {"centre": centre(results), "finalists": finalists(results), "time_constants": time_constants(results),
            "quality": quality(results), "capacitances": capacitances(results),
            "ratios": ratios(results), "offsets": offsets(results, split), "montecarlo": montecarlo(results),
            "sweeps": sweeps(results), "budget": budget(results), "circuit": circuit(results),
            "otas": otas(results), "servo": servo(results), "supply": supply(results), "area": area(results),
            "swings": swings(results),
            "outside": outside(results), "corners": corners(results),
            "autozero": autozero(results), "limits": limits(results)}
    note = f".. generated by model/study_tables.py from doc/study/results.json ({stamp}), edits are overwritten\n\n"
    return {name: note + text for name, text in made.items()}


def main(argv=None):
    sys.path.insert(0, str(ROOT / "model"))
    import split_table

    parser = argparse.ArgumentParser(description="tables of the study for the chapter Study")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--split", default=str(OFFSETS))
    parser.add_argument("--output", default=None, help="folder for the tables, the results' folder by default")
    arguments = parser.parse_args(argv)
    path = pathlib.Path(arguments.results)
    try:
        results = json.loads(path.read_text())
        made = tables(results, split_table.load(arguments.split))
    except (OSError, ValueError, TablesError, split_table.TableError) as error:
        print(f"study_tables: {error}", file=sys.stderr)
        return 2
    output = pathlib.Path(arguments.output) if arguments.output else path.parent / "tables"
    output.mkdir(parents=True, exist_ok=True)
    for name, text in made.items():
        (output / f"{name}.rst").write_text(text)
    print(f"study_tables: {len(made)} tables in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
