import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "rpm": (86, 20),
}


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.cell = self.top

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(string, db.DTrans(db.DVector(x, y))))

    def save(self, folder, name):
        path = Path(folder) / f"{name}.gds"
        self.layout.write(str(path))
        return path


def transistor(sketch, x, y, implant):
    # 1 um square diff, gate 0.15 um long in the middle
    sketch.box("diff", x, y, x + 1.0, y + 1.0)
    sketch.box("poly", x + 0.425, y - 0.2, x + 0.575, y + 1.2)
    sketch.box(implant, x - 0.125, y - 0.125, x + 1.125, y + 1.125)


def ring(sketch, left, bottom, right, top, implant, gap=False, contacts=True, label="VSS"):
    width = 0.3
    bars = [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (right - width, bottom, right, top),
    ]
    if gap:
        middle = (bottom + top) / 2
        bars += [(left, bottom, left + width, middle - 0.25), (left, middle + 0.25, left + width, top)]
    else:
        bars.append((left, bottom, left + width, top))
    for bar in bars:
        sketch.box("tap", *bar)
        sketch.box(implant, bar[0] - 0.125, bar[1] - 0.125, bar[2] + 0.125, bar[3] + 0.125)

    if contacts:
        x = left + 0.5
        while x + 0.17 < right - 0.5:
            sketch.box("licon1", x, bottom + 0.065, x + 0.17, bottom + 0.235)
            x += 0.5
        sketch.box("li1", left, bottom, right, bottom + width)
    # a tuple of labels is spread along the bottom bar
    labels = (label,) if isinstance(label, str) else label or ()
    for index, name in enumerate(labels):
        x = left + (right - left) * (index + 1) / (len(labels) + 1)
        sketch.text("li1_label", name, x, bottom + width / 2)


def named(name, label, usual):
    if label == usual:
        return name
    return "_".join([name, *((label,) if isinstance(label, str) else label)])


def nmos_ringed(folder, label="VSS"):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", label=label)
    return sketch.save(folder, named("nmos_ringed", label, "VSS"))


def pmos_ringed(folder, label="VDD"):
    sketch = Sketch()
    sketch.box("nwell", -2.0, -2.0, 3.0, 3.0)
    transistor(sketch, 0, 0, "psdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "nsdm", label=label)
    return sketch.save(folder, named("pmos_ringed", label, "VDD"))


def ring_gap(folder):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", gap=True)
    return sketch.save(folder, "ring_gap")


def pmos_in_p_ring(folder):
    sketch = Sketch()
    sketch.box("nwell", -2.0, -2.0, 3.0, 3.0)
    transistor(sketch, 0, 0, "psdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", label="VDD")
    return sketch.save(folder, "pmos_in_p_ring")


def nmos_in_n_ring(folder):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "nsdm")
    return sketch.save(folder, "nmos_in_n_ring")


def pmos_in_substrate_ring(folder):
    sketch = Sketch()
    sketch.box("nwell", -0.5, -0.5, 1.5, 1.5)
    transistor(sketch, 0, 0, "psdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm")
    return sketch.save(folder, "pmos_in_substrate_ring")


def well_ring(sketch):
    for bar in ((-2.0, -2.0, 3.0, -0.9), (-2.0, 1.9, 3.0, 3.0), (-2.0, -2.0, -0.9, 3.0), (1.9, -2.0, 3.0, 3.0)):
        sketch.box("nwell", *bar)


def nmos_in_well_ring(folder):
    # n+ ring on a ring of n-well, with no p+ ring inside it
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    well_ring(sketch)
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "nsdm", label="VDD")
    return sketch.save(folder, "nmos_in_well_ring")


def pmos_ring_other_well(folder):
    sketch = Sketch()
    sketch.box("nwell", -0.5, -0.5, 1.5, 1.5)
    transistor(sketch, 0, 0, "psdm")
    well_ring(sketch)
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "nsdm", label="VDD")
    return sketch.save(folder, "pmos_ring_other_well")


def two_nmos(folder, ringed_first):
    sketch = Sketch()
    ringed, bare = (0, 10) if ringed_first else (10, 0)
    for x in sorted((ringed, bare), reverse=not ringed_first):
        transistor(sketch, x, 0, "nsdm")
        if x == ringed:
            ring(sketch, x - 1.5, -1.5, x + 2.5, 2.5, "psdm")
    name = "two_nmos_ringed_first" if ringed_first else "two_nmos_bare_first"
    return sketch.save(folder, name)


def ring_unlabelled(folder):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", label=None)
    return sketch.save(folder, "ring_unlabelled")


def ring_uncontacted(folder):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", contacts=False)
    return sketch.save(folder, "ring_uncontacted")


def label_off_net(folder):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", label=None)
    sketch.box("li1", 4.0, 0, 5.0, 1.0)
    sketch.text("li1_label", "VSS", 4.5, 0.5)
    return sketch.save(folder, "label_off_net")


def met1_label(folder):
    # label sits on a met1 strap tied to the ring li1 through one mcon
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm", label=None)
    sketch.box("mcon", 0.0, -1.45, 0.17, -1.28)
    sketch.box("met1", -0.1, -6.0, 0.3, -1.2)
    sketch.text("met1_label", "VSS", 0.1, -5.5)
    return sketch.save(folder, "met1_label")


def near_gates(folder, gap, ring_both):
    sketch = Sketch()
    offset = gap + 0.15
    transistor(sketch, 0, 0, "nsdm")
    transistor(sketch, offset, 0, "nsdm")
    if ring_both:
        ring(sketch, -1.5, -1.5, offset + 2.5, 2.5, "psdm")
    else:
        ring(sketch, -1.0, -1.0, offset - 0.2, 2.0, "psdm")
    return sketch.save(folder, f"near_gates_{gap}_{'both' if ring_both else 'one'}")


def outer_ring(folder, inner_both, outer_first=False):
    sketch = Sketch()
    if outer_first:
        ring(sketch, -3.0, -3.0, 10.0, 4.0, "psdm")
    for x in (0, 6):
        transistor(sketch, x, 0, "nsdm")
        if x == 0 or inner_both:
            ring(sketch, x - 1.5, -1.5, x + 2.5, 2.5, "psdm")
    if not outer_first:
        ring(sketch, -3.0, -3.0, 10.0, 4.0, "psdm")
    order = "outer_first" if outer_first else "inner_first"
    return sketch.save(folder, f"outer_ring_{'both' if inner_both else 'one'}_{order}")


def no_transistor(folder):
    sketch = Sketch()
    sketch.box("poly", 0, 0, 0.35, 4.0)
    sketch.box("rpm", -0.5, 0.5, 0.85, 3.5)
    sketch.box("psdm", -0.5, 0.5, 0.85, 3.5)
    ring(sketch, -1.5, -1.5, 2.0, 5.5, "psdm")
    return sketch.save(folder, "no_transistor")


def hierarchy(folder):
    sketch = Sketch()
    device = sketch.layout.create_cell("device")
    sketch.cell = device
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm")
    sketch.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(0, 0))))
    sketch.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(20, 0))))
    return sketch.save(folder, "hierarchy")


def two_tops(folder):
    sketch = Sketch()
    transistor(sketch, 0, 0, "nsdm")
    ring(sketch, -1.5, -1.5, 2.5, 2.5, "psdm")
    sketch.layout.create_cell("spare")
    return sketch.save(folder, "two_tops")


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    return path


def truncated(folder):
    path = nmos_ringed(folder)
    data = path.read_bytes()
    target = Path(folder) / "truncated.gds"
    target.write_bytes(data[: len(data) // 2])
    return target


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for build in (nmos_ringed, pmos_ringed, ring_gap, pmos_in_p_ring, nmos_in_n_ring, pmos_in_substrate_ring,
                  nmos_in_well_ring, pmos_ring_other_well, ring_unlabelled,
                  ring_uncontacted, label_off_net, met1_label, no_transistor, hierarchy, two_tops, garbled, truncated):
        print(build(folder))
    for ringed_first in (True, False):
        print(two_nmos(folder, ringed_first))
    for label in ("vss", ("VSS", "vss"), "VDD", ("VDD", "VSS"), "GND"):
        print(nmos_ringed(folder, label))
    for label in ("vdd", "VDDA", "VSS"):
        print(pmos_ringed(folder, label))
    for gap in (1.9, 2.0, 2.001, 2.1):
        for ring_both in (True, False):
            print(near_gates(folder, gap, ring_both))
    for inner_both in (True, False):
        for outer_first in (True, False):
            print(outer_ring(folder, inner_both, outer_first))
