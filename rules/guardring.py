#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db

# gates whose boxes are no more than this far apart (um) in x and in y form one device group
GROUP_SPACING = 2.0

DRAWING = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}

TEXTS = {
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
}


class DeckError(Exception):
    pass


class Ring:
    def __init__(self, polygon, kind, dbu):
        self.polygon = polygon
        self.kind = kind
        self.where = span(polygon.bbox(), dbu)
        self.region = db.Region(polygon)
        self.holes = []
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            self.holes.append(Hole(self, hole))
        self.contacted = False
        self.names = []


class Hole:
    def __init__(self, ring, polygon):
        self.ring = ring
        self.region = db.Region(polygon)
        self.box = polygon.bbox()
        self.area = polygon.area()
        self.nested = False


def load(path, top_name):
    if not os.path.isfile(path):
        raise DeckError(f"layout file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise DeckError(f"top cell {top_name} not found in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise DeckError(f"{path} has {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def read_layers(layout, top):
    layers = {}
    for name, (number, datatype) in DRAWING.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index)).merged()
        layers[name] = region
    for name, specs in TEXTS.items():
        texts = db.Texts()
        for number, datatype in specs:
            index = layout.find_layer(number, datatype)
            if index is not None:
                texts += db.Texts(top.begin_shapes_rec(index))
        layers[name + "_text"] = texts
    return layers


def device_groups(gates, spacing):
    # an odd spacing is split unevenly, so gates exactly the spacing apart still touch
    low = spacing // 2
    high = spacing - low
    boxes = db.Region()
    for polygon in gates.each():
        box = polygon.bbox()
        boxes.insert(db.Box(box.left - low, box.bottom - low, box.right + high, box.top + high))
    return [gates.interacting(db.Region(cluster)) for cluster in boxes.merged().each()]


def find_rings(taps, kind, dbu):
    return [Ring(polygon, kind, dbu) for polygon in taps.merged().each() if polygon.holes()]


def label_ring(ring, layers):
    contacts = layers["licon1"] & ring.region
    if contacts.is_empty():
        return
    li = layers["li1"].interacting(contacts)
    if li.is_empty():
        return
    ring.contacted = True

    # walk li1 and met1 through mcon until the net stops growing
    metal = db.Region()
    while True:
        li = layers["li1"].interacting(contacts + layers["mcon"].interacting(metal))
        grown = layers["met1"].interacting(layers["mcon"].interacting(li))
        if grown.count() == metal.count():
            break
        metal = grown

    texts = layers["li1_text"].interacting(li) + layers["met1_text"].interacting(metal)
    ring.names = sorted({text.string for text in texts.each()})


def enclosing(holes, extent):
    box = extent.bbox()
    return [hole for hole in holes if box.inside(hole.box) and (extent - hole.region).is_empty()]


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def net_problem(ring, substrate, supplies):
    nets = {}
    for name in ring.names:
        nets.setdefault(name.casefold(), name)
    labels = sorted(nets.values())
    where = f"{ring.kind} ring {ring.where}"
    if len(labels) > 1:
        return f"{where} shorts the nets {listed(labels)}"

    # a p+ ring carries the substrate net, an n+ ring one of the supply nets
    if ring.kind == "p+":
        if labels[0].casefold() != substrate.casefold():
            return f"{where} is labelled {labels[0]}, expected the substrate net {substrate}"
    elif labels[0].casefold() not in {supply.casefold() for supply in supplies}:
        expected = f"the supply net {supplies[0]}" if len(supplies) == 1 else f"a supply net {' or '.join(supplies)}"
        return f"{where} is labelled {labels[0]}, expected {expected}"
    return None


def judge(kind, extent, gates, rings, tap_rings, nwell, substrate, supplies):
    want = "p+" if kind == "NMOS" else "n+"
    around = enclosing([hole for ring in rings if ring.kind == want for hole in ring.holes], extent)

    if kind == "PMOS" and around:
        well = nwell.interacting(gates)
        around = [hole for hole in around if not hole.ring.region.interacting(well).is_empty()]
        if not around:
            return None, "n+ ring around it lies in another n-well"

    if not around:
        if enclosing([hole for ring in tap_rings for hole in ring.holes], extent):
            return None, f"tap ring around it is not a closed {want} ring"
        return None, f"not inside a closed {want} ring"

    hole = min(around, key=lambda item: item.area)
    ring = hole.ring
    where = ring.where
    if hole.nested:
        return None, f"no own {want} ring, the {want} ring {where} around it also encloses other rings"
    if not ring.contacted:
        return None, f"{want} ring {where} has no licon1 and li1 contact"
    if not ring.names:
        return None, f"{want} ring {where} has no net label"
    problem = net_problem(ring, substrate, supplies)
    if problem:
        return None, problem
    return ring, None


def span(box, dbu):
    return "[{:.3f} {:.3f} {:.3f} {:.3f}]".format(box.left * dbu, box.bottom * dbu,
                                                  box.right * dbu, box.top * dbu)


def check(layout, top, substrate="vss", supplies=("vdd",)):
    dbu = layout.dbu
    layers = read_layers(layout, top)

    # device groups
    gates = layers["poly"] & layers["diff"]
    nwell = layers["nwell"]
    spacing = int(round(GROUP_SPACING / dbu))
    groups = []
    for kind, kind_gates in (("NMOS", gates - nwell), ("PMOS", gates & nwell)):
        for members in device_groups(kind_gates.merged(), spacing):
            extent = (members + layers["diff"].interacting(members)).merged()
            groups.append((kind, extent, members))
    groups.sort(key=lambda item: (item[0], item[1].bbox().bottom, item[1].bbox().left))

    # rings
    tap = layers["tap"]
    rings = find_rings((tap & layers["psdm"]) - nwell, "p+", dbu)
    rings += find_rings(tap & layers["nsdm"] & nwell, "n+", dbu)
    tap_rings = find_rings(tap, "tap", dbu)
    every_ring = db.Region()
    for ring in rings:
        every_ring.insert(ring.polygon)
    # a ring that holds other rings is an outer ring and never counts as a group's own ring,
    # so removing a group's ring inside a larger substrate ring is still caught
    for ring in rings:
        for hole in ring.holes:
            hole.nested = not every_ring.inside(hole.region).is_empty()
        label_ring(ring, layers)

    lines = []
    violations = 0
    if not groups:
        lines.append("no transistor found (no poly over diff)")
        violations += 1
    for kind, extent, members in groups:
        ring, problem = judge(kind, extent, members, rings, tap_rings, nwell, substrate, supplies)
        if problem:
            lines.append(f"{kind} {span(extent.bbox(), dbu)} FAIL {problem}")
            violations += 1
        else:
            lines.append(f"{kind} {span(extent.bbox(), dbu)} {ring.kind} ring {','.join(ring.names)}")

    if violations:
        lines.append(f"guardring: FAIL ({violations} violations)")
    else:
        lines.append(f"guardring: PASS ({len(groups)} groups, {len(rings)} rings)")
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="guardring", description="check that every device group sits in its own guard ring",
        epilog="A p+ ring in the substrate must be labelled with the substrate net, an n+ ring in an n-well with "
               "a supply net. Net names are compared without regard to case. A ring labelled with two different "
               "nets fails, because it shorts them.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="top cell, default the single top cell of the file")
    parser.add_argument("--substrate", default="vss", metavar="NET", help="net of the p+ rings, default vss")
    parser.add_argument("--supply", action="append", metavar="NET",
                        help="a net the n+ rings may carry, repeat it for wells on several supplies, default vdd")
    args = parser.parse_args(argv)

    supplies = args.supply or ["vdd"]
    for name in [args.substrate, *supplies]:
        if not name.strip():
            parser.error("a net name is empty")
    if args.substrate.casefold() in {supply.casefold() for supply in supplies}:
        parser.error(f"{args.substrate} is given as substrate and as supply net")

    try:
        layout, top = load(args.layout, args.top)
    except DeckError as error:
        print(f"guardring: error: {error}", file=sys.stderr)
        return 2

    lines, violations = check(layout, top, args.substrate, supplies)
    print("\n".join(lines))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
