# Input core layout

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/gds/input_core.gds"
WORK = ROOT / "build/gds/devices"

# Small devices, one a line: name, kind, finger width, length, fingers, drain, gate, source, body.
# A repeated name is one more unit in parallel, and a dummy has every terminal on one net.
# The replica row under the input quads holds the first four, the small row the others in this order.
SMALL = [
    ("dummy", "pfet", 8, 0.22, 6, "s1", "s1", "s1", "s1"),
    ("Mr1", "pfet", 8, 0.22, 6, "g1", "g1", "s1", "s1"),
    ("Mr2", "pfet", 8, 0.22, 6, "g2", "g2", "s2", "s2"),
    ("dummy", "pfet", 8, 0.22, 6, "s2", "s2", "s2", "s2"),
    ("dummy", "nfet", 20, 4, 2, "vss", "vss", "vss", "vss"),
    ("Mk1", "nfet", 20, 4, 10, "g1", "vk", "vss", "vss"),
    ("Mk2", "nfet", 20, 4, 10, "g2", "vk", "vss", "vss"),
    ("dummy", "nfet", 20, 4, 2, "vss", "vss", "vss", "vss"),
    ("Mkd", "nfet", 20, 4, 10, "vk", "vk", "vss", "vss"),
    ("Mkp", "pfet", 16, 1, 1, "vk", "pb", "vdd", "vdd"),
    ("Mjt", "pfet", 8.5, 1, 1, "jt", "pb", "vdd", "vdd"),
    ("Mj1", "pfet", 10, 0.25, 2, "g1", "d1", "jt", "jt"),
    ("Mj2", "pfet", 10, 0.25, 2, "g2", "d2", "jt", "jt"),
    ("Mq1", "nfet", 4, 1, 2, "pb", "nbias", "vss", "vss"),
    ("Mq2", "nfet", 4, 1, 2, "vcp", "nbias", "vss", "vss"),
    ("Mta1", "nfet", 14, 1, 3, "pg1", "na1", "vss", "vss"),
    ("Mta2", "nfet", 14, 1, 3, "pg2", "na2", "vss", "vss"),
    ("dummy", "nfet", 4, 1, 2, "vss", "vss", "vss", "vss"),
    ("Mna1", "nfet", 4, 1, 2, "na1", "na1", "vss", "vss"),
    ("Mx1", "nfet", 3, 1, 2, "na1", "na2", "vss", "vss"),
    ("Mx2", "nfet", 3, 1, 2, "na2", "na1", "vss", "vss"),
    ("Mna2", "nfet", 4, 1, 2, "na2", "na2", "vss", "vss"),
    ("dummy", "nfet", 4, 1, 2, "vss", "vss", "vss", "vss"),
    ("Mpb", "pfet", 10, 1, 1, "pb", "pb", "vdd", "vdd"),
    ("Mcb", "pfet", 2, 1, 1, "vcp", "vcp", "vdd", "vdd"),
    ("Mat", "pfet", 20, 1, 2, "at", "pb", "vdd", "vdd"),
    ("dummy", "pfet", 10, 0.15, 1, "at", "at", "at", "at"),
    ("Ma1", "pfet", 10, 0.15, 1, "na1", "d1", "at", "at"),
    ("Ma2", "pfet", 10, 0.15, 1, "na2", "d2s", "at", "at"),
    ("Ma2", "pfet", 10, 0.15, 1, "na2", "d2s", "at", "at"),
    ("Ma1", "pfet", 10, 0.15, 1, "na1", "d1", "at", "at"),
    ("dummy", "pfet", 10, 0.15, 1, "at", "at", "at", "at"),
]

# Matched groups
# Every line, bus and track order below reads the same with sides 1 and 2 swapped and the order reversed,
# or alternates with its swapped copy, so each matched node sees the other side's nodes alike.
REPLICAS = SMALL[:4]
SMALL = SMALL[4:]
QUAD = ("ABAB", "BABA")
QUAD_NETS = {"A": dict(g="inp", s="s1", x="x1", c="g1", d="d1"), "B": dict(g="inn", s="s2", x="x2", c="g2", d="d2")}
SWAP = {"1": "2", "2": "1", "inp": "inn", "inn": "inp"}
QUAD_TRACKS = ("s1", "inp", "x1", "inn", "s2", "g1", "d1", "d2", "x2", "g2")
QUAD_BUSES = ("inp", "s1", "g1", "x1", "d1", "d2", "x2", "g2", "s2", "inn")
CHANNEL = ["vss", "nbias", "pb", "vk", "jt", "pg1", "na1", "g1", "d1", "d2", "d2s", "g2", "na2", "pg2", "vcp", "at", "vdd"]
TAILS = "1234M1234N12341234N1234M"
TAIL_DRAIN = dict(zip("1234MN", ("xt1", "xt2", "xt3", "xt4", "xm1", "xm2")))
TAIL_GATE = dict(zip("1234MN", ("pg1", "pg2", "pg1", "pg2", "pg1", "pg2")))
CASCODES = "D1234MN4321D"
CASCODE_NETS = dict(zip("1234MN", (("xt1", "s1"), ("xt2", "s2"), ("xt3", "s3"), ("xt4", "s4"), ("xm1", "pg1"), ("xm2", "pg2"))))
MIRROR = "ABBA" * 8
# R1's two groups (A, B) and R2's five units (C), common-centroid with a dummy at each end
RES_UNITS = "D" + "ABBAC" * 2 + "C" + "CABBA" * 2 + "D"
R2_CHAIN = ("s3", "r2a", "r2b", "r2c", "r2d", "s4")

SPINE = ["vdd", "pg1", "g1", "d1", "vcp", "d2", "g2", "pg2", "vss"]
GAP = 1.4

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("input_core")
LAYERS = {name: layout.layer(*number) for name, number in dict(
    li=(67, 20), m1=(68, 20), m2=(69, 20), m3=(70, 20), m4=(71, 20), m5=(72, 20),
    mcon=(67, 44), via1=(68, 44), via2=(69, 44), via3=(70, 44), via4=(71, 44)).items()}
LABELS = {"m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PINS = {"m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# Cuts: lower metal, upper metal, size, spacing, and the enclosure kept on both metals
VIAS = {
    "mcon": ("li", "m1", 0.17, 0.19, 0.06),
    "via1": ("m1", "m2", 0.15, 0.17, 0.085),
    "via2": ("m2", "m3", 0.20, 0.20, 0.085),
    "via3": ("m3", "m4", 0.20, 0.20, 0.09),
    "via4": ("m4", "m5", 0.80, 0.80, 0.31),
}
ORDER = ["li", "m1", "m2", "m3", "m4", "m5"]


def um(value):
    return int(round(value / 0.005)) * 5


def rect(layer, x0, y0, x1, y1):
    top.shapes(LAYERS[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def via(kind, x0, y0, x1, y1, margin=None):
    lower, upper, size, space, enclosure = VIAS[kind]
    margin = enclosure if margin is None else margin
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    rect(lower, x0, y0, x1, y1)
    rect(upper, x0, y0, x1, y1)
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        sys.exit(f"draw_core: {kind} at {x0:.3f} {y0:.3f} is too small")
    left = um((x0 + x1 - (columns - 1) * pitch - size) / 2) / 1000
    bottom = um((y0 + y1 - (rows - 1) * pitch - size) / 2) / 1000
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(kind, x, y, x + size, y + size)


def stack(lower, upper, x0, y0, x1, y1):
    kinds = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}
    for below, above in zip(ORDER[ORDER.index(lower):ORDER.index(upper)], ORDER[ORDER.index(lower) + 1:ORDER.index(upper) + 1]):
        via(kinds[below, above], x0, y0, x1, y1)


def label(text, layer, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, um(x), um(y)))


def pin(text, layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*PINS[layer])).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    label(text, layer, (x0 + x1) / 2, (y0 + y1) / 2)


def swapped(net):
    if net in SWAP:
        return SWAP[net]
    return net[:-1] + SWAP[net[-1]] if net[-1] in "12" else net


# Generate the devices with the kit's Magic procedures
def generate(requests):
    WORK.mkdir(parents=True, exist_ok=True)
    for old in WORK.glob("*"):
        old.unlink()
    lines = ["drc off"]
    for name, (kind, parameters) in requests.items():
        words = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines += [f"load {name}", "box 0 0 0 0", f"magic::gencell sky130::sky130_fd_pr__{kind} {name}_0 {words}",
                  f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    (WORK / "devices.tcl").write_text("\n".join(lines) + "\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"],
                         cwd=WORK, capture_output=True, text=True)
    for name in requests:
        if not (WORK / f"{name}.gds").exists():
            sys.exit(f"draw_core: Magic did not write {name}.gds\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        layout.read(str(WORK / f"{name}.gds"))


def boxes(cell, number, holes=None):
    flat = layout.create_cell("flat")
    flat.copy_tree(cell)
    flat.flatten(True)
    found = []
    for polygon in db.Region(flat.begin_shapes_rec(layout.layer(*number))).merged().each():
        if holes is None or bool(polygon.holes()) == holes:
            found.append(polygon.bbox().to_dtype(layout.dbu))
    layout.delete_cell(flat.cell_index())
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Device:
    """One generated device and where its strips, gate pads and ring lie, in its cell's coordinates."""

    def __init__(self, name):
        self.cell = layout.cell(name)
        self.box = self.cell.dbbox()
        self.kind = "res" if boxes(self.cell, (66, 13)) else "mos"
        # The ring's metal is centred on its tap and 0.03 um wider on each side
        self.ring = boxes(self.cell, (65, 44), holes=True)[0].enlarged(0.03, 0.03)
        inside = self.ring.enlarged(-0.23, -0.23)
        inner = [box for box in boxes(self.cell, (68, 20)) if inside.contains(box.center())]
        self.mcons = [box.center() for box in boxes(self.cell, (67, 44))]
        if self.kind == "mos":
            diff = boxes(self.cell, (65, 20))[0]
            self.y0, self.y1 = diff.bottom, diff.top
            self.strips = sorted(box.center().x for box in inner if box.height() > 0.9 * diff.height())
            self.fingers = sorted(box.center().x for box in boxes(self.cell, (66, 20)) if box.height() > diff.height())
            self.top = {self.finger(box): box for box in inner if box.bottom >= self.y1}
            self.bottom = {self.finger(box): box for box in inner if box.top <= self.y0}
        else:
            self.units = boxes(self.cell, (66, 13))
            self.heads = [(max((box for box in inner if box.center().y < unit.bottom and box.left < unit.center().x < box.right),
                               key=lambda box: box.top),
                           min((box for box in inner if box.center().y > unit.top and box.left < unit.center().x < box.right),
                               key=lambda box: box.bottom)) for unit in self.units]

    def finger(self, box):
        return min(range(len(self.fingers)), key=lambda index: abs(self.fingers[index] - box.center().x))


class Placed:
    """A device placed with its lower left corner at x, y."""

    def __init__(self, device, x, y):
        # Keep the cell on the 5 nm grid, or its shapes and the straps miss by a few nm
        self.device = device
        self.dx, self.dy = round((x - device.box.left) / 0.005) * 0.005, round((y - device.box.bottom) / 0.005) * 0.005
        x, y = device.box.left + self.dx, device.box.bottom + self.dy
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(self.dx, self.dy)))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + device.box.width(), y + device.box.height()
        self.ring = device.ring.moved(self.dx, self.dy)
        self.mcons = [(point.x + self.dx, point.y + self.dy) for point in device.mcons]
        if device.kind == "mos":
            self.strips = [x + self.dx for x in device.strips]
            self.fingers = [x + self.dx for x in device.fingers]
            self.bottom_y, self.top_y = device.y0 + self.dy, device.y1 + self.dy
            self.pads = {side: {finger: box.moved(self.dx, self.dy) for finger, box in pads.items()}
                         for side, pads in (("top", device.top), ("bottom", device.bottom))}
        else:
            self.units = [box.moved(self.dx, self.dy) for box in device.units]
            self.heads = [(low.moved(self.dx, self.dy), high.moved(self.dx, self.dy)) for low, high in device.heads]

    def on_mcons(self, x0, y0, x1, y1):
        """via1 over the generator's own mcon cuts inside a box, one on each, with m1 and m2 over the box.
        Magic splits an mcon that a via1 covers only in part, so every via1 on device metal sits on one."""
        rect("m1", x0, y0, x1, y1)
        rect("m2", x0, y0, x1, y1)
        # Magic wants 0.085 um of metal on both sides of a via1 in one direction and 0.055 um in the other
        def inside(x, y, across, along):
            return x0 + across <= x <= x1 - across and y0 + along <= y <= y1 - along
        found = [(x, y) for x, y in self.mcons if inside(x, y, 0.159, 0.129) or inside(x, y, 0.129, 0.159)]
        if not found:
            sys.exit(f"draw_core: no mcon under the via1 box {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        for x, y in found:
            rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def ring_via(self, side, at):
        """via1 on the top or bottom of the ring, as near at as the ring allows, with an m2 piece on to at.
        The landing grows outward, away from the gate pads. Returns the y of the piece."""
        ring = self.ring
        x = min(max(at, ring.left + 0.6), ring.right - 0.6)
        y0 = ring.bottom - 0.09 if side == "bottom" else ring.top - 0.245
        self.on_mcons(x - 0.4, y0, x + 0.4, y0 + 0.335)
        rect("m2", min(x, at) - 0.25, y0, max(x, at) + 0.25, y0 + 0.335)
        return y0 + 0.1675

    def bar(self, strips, y0, y1, reach=()):
        """An m2 bar over y0..y1 with via1 on the given strips, long enough to reach each x in reach."""
        xs = [self.strips[index] for index in strips] + list(reach)
        rect("m2", min(xs) - 0.25, y0, max(xs) + 0.25, y1)
        for x in [self.strips[index] for index in strips]:
            self.on_mcons(x - 0.16, y0, x + 0.16, y1)

    def tie_off(self, at=None):
        """Every strip, gate and the ring of a dummy on one net; returns the y of the ring's landing."""
        y0, y1 = self.bottom_y + 0.1, self.top_y - 0.1
        middle = (y0 + y1) / 2
        self.bar(range(0, len(self.strips), 2), y0, middle - 0.1)
        self.bar(range(1, len(self.strips), 2), middle + 0.1, y1)
        rect("m2", self.strips[0] - 0.25, y0, self.strips[-1] + 0.25, y1)
        x = (self.strips[0] + self.strips[-1]) / 2
        target = x if at is None else at
        y = self.ring_via("bottom", target)
        rect("m2", min(x, target) - 0.25, y - 0.1675, max(x, target) + 0.25, y + 0.1675)
        rect("m2", x - 0.25, y, x + 0.25, y0)
        self.tie_gates(range(len(self.fingers)))
        return y

    def gate(self, fingers, side, reach=()):
        """via1 on each gate pad of the fingers on one side, joined by an m2 bar; returns the bar's centre."""
        pads = [self.pads[side][finger] for finger in fingers if finger in self.pads[side]]
        if not pads:
            return None
        # The pads lie 0.16 um from the strips, so each landing grows away from them.
        y0 = pads[0].center().y - (0.13 if side == "top" else 0.16)
        for pad in pads:
            xs = [x for x, y in self.mcons if pad.left <= x <= pad.right and pad.bottom <= y <= pad.top]
            self.on_mcons(min(xs) - 0.16, y0, max(xs) + 0.16, y0 + 0.29)
        xs = [pad.center().x for pad in pads] + list(reach)
        rect("m2", min(xs) - 0.25, y0, max(xs) + 0.25, y0 + 0.29)
        return y0 + 0.145

    def tie_gates(self, fingers):
        """Short the pads of dummy fingers to the ring in first metal."""
        for finger in fingers:
            for side, pads in self.pads.items():
                if finger in pads:
                    pad = pads[finger]
                    if side == "top":
                        rect("m1", pad.left, pad.bottom, pad.right, self.ring.top)
                    else:
                        rect("m1", pad.left, self.ring.bottom, pad.right, pad.top)


def land(x, y, width=0.5):
    """via2 from an m2 bar at x, y into an m3 line of the given width."""
    via("via2", x - width / 2, y - 0.16, x + width / 2, y + 0.16, margin=0.06)


def drop(x, y, width=0.5):
    """via3 from an m3 line at x, y onto an m4 bus."""
    via("via3", x - width / 2, y - 0.25, x + width / 2, y + 0.25)


def vline(layer, x, y0, y1, width):
    rect(layer, x - width / 2, y0, x + width / 2, y1)


# Devices
def parameters(kind, w, l, nf):
    if kind == "res":
        return "res_high_po_5p73", dict(l=l, nx=nf, guard=1, viagl=100, viagr=100, viagb=0, viagt=0)
    # Only the top and bottom of a ring get metal, since mcon cuts on two sides that meet lie too close at the corner
    return f"{kind}_01v8", dict(w=w, l=l, nf=nf, guard=1, viagl=0, viagr=0, viagt=100, viagb=100)


WANTED = {
    "input": ("pfet", 50, 0.15, 8),
    "mirror": ("nfet", 20, 2, len(MIRROR) * 2 + 4),
    "tail": ("pfet", 28, 1, len(TAILS) * 2 + 4),
    "cascode": ("pfet", 50, 0.5, 2),
    "master_cascode": ("pfet", 40, 0.5, 2),
    "resistors": ("res", None, 16.3, len(RES_UNITS)),
}
for kind, w, l, nf in {entry[1:5] for entry in SMALL + REPLICAS}:
    WANTED[f"{kind}_{w}_{l}_{nf}".replace(".", "p")] = (kind, w, l, nf)
generate({f"dev_{name}": parameters(*entry) for name, entry in WANTED.items()})
DEVICES = {name: Device(f"dev_{name}") for name in WANTED}


def small(entry):
    kind, w, l, nf = entry[1:5]
    return DEVICES[f"{kind}_{w}_{l}_{nf}".replace(".", "p")]


def draw_small(p, entry, xs, ring_side="bottom"):
    """Bars, gate bars and ring tie of one small device; xs gives the x of the m3 line for each terminal.
    Returns the y of each terminal's via2."""
    name, kind, w, l, nf, drain, gate, source, body = entry
    height = max(0.4, min(2.0, 0.35 * w))
    sources, drains = range(0, nf + 1, 2), range(1, nf + 1, 2)
    if name == "dummy":
        land(xs["s"], p.tie_off(xs["s"]))
        return {"s": [p.ring.bottom]}
    lands = {}
    p.bar(sources, p.bottom_y + 0.1, p.bottom_y + 0.1 + height, reach=[xs["s"]])
    lands["s"] = [p.bottom_y + 0.1 + height / 2]
    p.bar(drains, p.top_y - 0.1 - height, p.top_y - 0.1, reach=[xs["d"]])
    lands["d"] = p.top_y - 0.1 - height / 2
    lands["g"] = [y for y in (p.gate(range(nf), "bottom", [xs["g"]]), p.gate(range(nf), "top", [xs["g"]])) if y]
    if body == source:
        lands["s"].append(p.ring_via(ring_side, xs["s"]))
    else:
        lands["b"] = p.ring_via(ring_side, xs["b"])
    for terminal, ys in lands.items():
        for y in ys if isinstance(ys, list) else [ys]:
            land(xs[terminal], y)
    return lands


# Place the blocks from the bottom up, centred on one line
CENTRE = 90.0
bus_ends = []  # m4 buses that run on to the spine: net, y, where they end


def bus(net, y, x0, x1, width=1.6, spine=False):
    rect("m4", x0, y - width / 2, x1, y + width / 2)
    if spine:
        bus_ends.append((net, y, x1))


# Small row and its channel
row_y = 0.0
cells, x = [], 0.0
for entry in SMALL:
    device = small(entry)
    cells.append((entry, device, x))
    x += device.box.width() + GAP
row_x0 = CENTRE - (x - GAP) / 2
row_x1 = row_x0 + x - GAP
row_top = max(device.box.height() for _, device, _ in cells)
track_y = {net: row_top + 2.0 + 2.0 * index for index, net in enumerate(CHANNEL)}
for entry, device, x in cells:
    p = Placed(device, row_x0 + x, row_y)
    xs = {terminal: p.x0 + 0.6 + 0.85 * index for index, terminal in enumerate("gsdb")}
    lands = draw_small(p, entry, xs)
    for terminal, ys in lands.items():
        net = dict(zip("dgsb", entry[5:9]))[terminal]
        low = min(ys) if isinstance(ys, list) else ys
        vline("m3", xs[terminal], low - 0.25, track_y[net] + 0.25, 0.5)
        drop(xs[terminal], track_y[net])
for net, y in track_y.items():
    bus(net, y, row_x0 - 2, row_x1 + 1, spine=net in SPINE)
ports = [(net, "m4", track_y[net], row_x0 - 2) for net in ("nbias", "d2", "d2s")]
y_next = max(track_y.values()) + 4.0

# NMOS mirror, two rows of fingers in point symmetry, two dummy fingers at each end
# The fingers are 20 um, not 40, so that no drain lies more than 15 um from the ring's tap.
mirror = DEVICES["mirror"]
fingers = len(MIRROR) * 2 + 4
mirror_x0 = CENTRE - mirror.box.width() / 2
stub_x = {net: mirror_x0 + mirror.box.width() + 1.0 + index for index, net in enumerate(("d1", "d2", "vss"))}
mirror_bus = {"d1": y_next + 30, "d2": y_next + 22, "vss": y_next + 14}
for row, sequence in enumerate((MIRROR[::-1], MIRROR)):
    p = Placed(mirror, mirror_x0, y_next + row * (mirror.box.height() + 0.5))
    drain_of = {3 + 2 * index: "d1" if side == "A" else "d2" for index, side in enumerate(sequence)}
    bars = {"d1": p.top_y - 3.1, "d2": p.top_y - 7.1, "vss": p.bottom_y + 0.1}
    for net, y in bars.items():
        strips = [index for index, drain in drain_of.items() if drain == net]
        if net == "vss":
            strips = list(range(0, fingers + 1, 2)) + [1, fingers - 1]
        p.bar(strips, y, y + 3.0, reach=[stub_x[net]])
        land(stub_x[net], y + 1.5)
    land(stub_x["vss"], p.ring_via("bottom", stub_x["vss"]))
    gate_y = p.gate(range(2, fingers - 2), "top")
    rect("m2", p.strips[2], bars["d1"], p.strips[fingers - 2], gate_y)
    p.tie_gates([0, 1, fingers - 2, fingers - 1])
for net, y in mirror_bus.items():
    vline("m3", stub_x[net], y_next, p.y1, 0.5)
    drop(stub_x[net], y)
    bus(net, y, stub_x[net] - 1, stub_x[net] + 1, spine=True)
y_next = p.y1 + 3.0

# Replica diodes side by side under the middle columns, a dummy under each outer one
mi = DEVICES["input"]
island = 2 * mi.box.width()
pitch = island + GAP
quad_x0 = CENTRE - (4 * pitch - GAP) / 2
mr = small(REPLICAS[1])
replica_y = y_next
quad_y0 = replica_y + mr.box.height() + 3.0
rows_y = [quad_y0 + mi.box.height() + GAP, quad_y0]
quad_y1 = rows_y[0] + mi.box.height()

# Ten vertical m3 tracks in each column, five over each device; odd columns take the swapped order
tracks = {}
for column in range(4):
    x0 = quad_x0 + column * pitch
    for index, net in enumerate(QUAD_TRACKS):
        net = swapped(net) if column % 2 else net
        tracks[column, net] = x0 + 0.755 + index + (index >= 5) * (mi.box.width() - 5.0)
reach_down = {}
for column, entry in enumerate(REPLICAS):
    nets = dict(zip("dgsb", entry[5:9]))
    xs = {terminal: tracks[column, net] for terminal, net in nets.items()}
    middle = quad_x0 + column * pitch + (tracks[1, "s1"] + tracks[1, "g1"]) / 2 - (quad_x0 + pitch)
    p = Placed(mr, middle - mr.box.width() / 2, replica_y)
    lands = draw_small(p, entry, xs, "bottom")
    for terminal, ys in lands.items():
        net = nets[terminal]
        low = min(ys) if isinstance(ys, list) else ys
        reach_down[column, net] = min(reach_down.get((column, net), quad_y0), low - 0.25)
for (column, net), x in tracks.items():
    vline("m3", x, reach_down.get((column, net), quad_y0), quad_y1, 0.5)

bar_rows = 7
for row, sides in enumerate(QUAD):
    for column, side in enumerate(sides):
        nets = QUAD_NETS[side]
        x0 = quad_x0 + column * pitch
        left = Placed(mi, x0, rows_y[row])
        right = Placed(mi, x0 + mi.box.width(), rows_y[row])
        rect("m1", left.ring.right - 0.23, left.ring.bottom, right.ring.left + 0.23, left.ring.top)
        span = (left.top_y - left.bottom_y - 0.2) / bar_rows
        for index in range(bar_rows):
            y0 = left.bottom_y + 0.1 + index * span + 0.5
            y1 = y0 + span - 1.0
            if index % 2 == 0:
                left.bar(range(0, 9, 2), y0, y1, reach=[tracks[column, nets["s"]]])
                land(tracks[column, nets["s"]], (y0 + y1) / 2, 0.5)
                right.bar(range(1, 9, 2), y0, y1, reach=[tracks[column, nets["d"]]])
                land(tracks[column, nets["d"]], (y0 + y1) / 2, 0.5)
            else:
                left.bar(range(1, 9, 2), y0, y1)
                right.bar(range(0, 9, 2), y0, y1)
                rect("m2", left.strips[1], y0, right.strips[-1], y1)
                land(tracks[column, nets["x"]], (y0 + y1) / 2, 0.5)
        for side_name in ("top", "bottom"):
            y = left.gate(range(8), side_name, [tracks[column, nets["g"]]])
            land(tracks[column, nets["g"]], y, 0.5)
            y = right.gate(range(8), side_name, [tracks[column, nets["c"]]])
            land(tracks[column, nets["c"]], y, 0.5)
        # Grow the ring landings outward, away from the gate bars
        for side_name in ("top", "bottom"):
            land(tracks[column, nets["s"]], left.ring_via(side_name, tracks[column, nets["s"]]), 0.5)

quad_bus = {}
for index, net in enumerate(QUAD_BUSES):
    y = (quad_y0 + quad_y1) / 2 - 10.8 + 2.4 * index
    quad_bus[net] = y
    for column in range(4):
        drop(tracks[column, net], y, 0.5)
    bus(net, y, quad_x0 - 2, quad_x0 + 4 * pitch, spine=net in SPINE)
ports += [(net, "m4", quad_bus[net], quad_x0 - 2) for net in ("inp", "inn")]
y_next = quad_y1 + 3.0

# Resistor array, R1's groups and R2's units in one row with a dummy unit at each end
array = DEVICES["resistors"]
p = Placed(array, CENTRE - array.box.width() / 2, y_next + 12.0)
low = [heads[0] for heads in p.heads]
high = [heads[1] for heads in p.heads]
r1_units = [unit for unit, side in enumerate(RES_UNITS) if side in "AB"]
r2_units = [unit for unit, side in enumerate(RES_UNITS) if side == "C"]
first, last = low[r1_units[0]], low[r1_units[-1]]
for end, heads in ((0, p.heads[0]), (-1, p.heads[-1])):
    for head in heads:
        x_ring = p.ring.left if end == 0 else p.ring.right
        rect("m1", min(head.left, x_ring), head.bottom, max(head.right, x_ring), head.top)

# Short a dummy inside the row from head to head
for unit, side in enumerate(RES_UNITS[1:-1], start=1):
    if side == "D":
        rect("m1", low[unit].left, low[unit].bottom, high[unit].right, high[unit].top)

# Join R1's lower heads in second metal only, so R2's heads pass under it in first metal
rect("m2", first.left, first.bottom - 3.0, last.right, first.top)
for unit in r1_units:
    p.on_mcons(low[unit].left, low[unit].bottom, low[unit].right, low[unit].top)
rail = {"s1": (p.ring.top + 0.8, p.ring.top + 6.8), "s2": (p.ring.top + 7.6, p.ring.top + 13.6)}
for unit in r1_units:
    net = "s1" if RES_UNITS[unit] == "A" else "s2"
    head = high[unit]
    rect("m1", head.left, head.bottom, head.right, rail[net][1])
    via("via1", head.left, rail[net][0], head.right, rail[net][1])
for net, (y0, y1) in rail.items():
    rect("m2", first.left, y0, last.right, y1)
    stack("m2", "m4", first.left, y0, last.right, y1)

# R2 in series, each unit turning at the head where the last one left
strap_low = (first.bottom - 6.5, first.bottom - 3.5)
joint_low = (first.bottom - 10.5, first.bottom - 7.0)
joint_high = (rail["s2"][1] + 0.6, rail["s2"][1] + 4.1)
turns = {}
for step, unit in enumerate(r2_units):
    ends = (R2_CHAIN[step], R2_CHAIN[step + 1])
    top_net, bottom_net = ends if step % 2 == 0 else ends[::-1]
    turns.setdefault(top_net, []).append(("top", unit))
    turns.setdefault(bottom_net, []).append(("bottom", unit))
r2_joints = {}
for net, heads in turns.items():
    if len(heads) == 2:
        (side, one), (_, other) = heads
        if side == "top":
            for unit in (one, other):
                p.on_mcons(high[unit].left, high[unit].bottom, high[unit].right, high[unit].top)
            rect("m2", high[one].left, high[one].bottom, high[other].right, high[one].top)
        else:
            for unit in (one, other):
                rect("m1", low[unit].left, strap_low[0], low[unit].right, low[unit].top)
                via("via1", low[unit].left, strap_low[0], low[unit].right, strap_low[1])
            rect("m2", low[one].left, strap_low[0], low[other].right, strap_low[1])
        continue
    (side, unit), = heads
    head = high[unit] if side == "top" else low[unit]
    y0, y1 = joint_high if side == "top" else joint_low
    rect("m1", head.left, min(y0, head.bottom), head.right, max(y1, head.top))
    stack("m1", "m4", head.left + 0.5, y0, head.right - 0.5, y1)
    via("via4", head.center().x - 2.0, y0, head.center().x + 2.0, y1)
    label(net, "m5", head.center().x, (y0 + y1) / 2)
    r2_joints[net] = (head.center().x, (y0 + y1) / 2)

kelvin = {"s1": CENTRE - 6.0, "s2": CENTRE + 6.0}
for net, x in kelvin.items():
    y0, y1 = rail[net]
    via("via4", x - 4.0, y0, x + 4.0, y1)
    label(net, "m5", x, (y0 + y1) / 2)
vss_y = p.ring.bottom + 1.2
for side in ("left", "right"):
    x0 = p.ring.left - 0.09 if side == "left" else p.ring.right - 0.245
    p.on_mcons(x0, vss_y - 0.4, x0 + 0.335, vss_y + 0.4)
    stack("m2", "m4", x0 - 0.2, vss_y - 0.4, x0 + 0.535, vss_y + 0.4)
bus("vss", vss_y, p.ring.left - 0.5, p.ring.right + 0.5, spine=True)
r1_top = joint_high[1]
y_next = r1_top + 3.0

# Tail cascodes
units = [DEVICES["master_cascode"] if unit in "MN" else DEVICES["cascode"] for unit in CASCODES]
width = sum(device.box.width() for device in units)
x = CENTRE - width / 2
cascode_y = y_next
cascode_top = cascode_y + max(device.box.height() for device in units)
cascode_bus = {net: cascode_y + 8.0 + 2.4 * index for index, net in enumerate(
    ("s3", "s1", "xt1", "xt3", "pg1", "xm1", "vcp", "vdd", "xm2", "pg2", "xt4", "xt2", "s2", "s4"))}
placed = []
for unit, device in zip(CASCODES, units):
    p = Placed(device, x, cascode_y)
    placed.append(p)
    x = p.x1
    if unit == "D":
        p.tie_off()
        continue
    source, drain = CASCODE_NETS[unit]
    middle = (p.strips[0] + p.strips[2]) / 2
    lands = []
    for net, strips, y0, x_line in ((source, [0, 2], p.bottom_y + 1.0, middle - 0.85),
                                    (drain, [1], p.top_y - 4.0, middle + 0.85)):
        p.bar(strips, y0, y0 + 3.0, reach=[x_line])
        lands.append((net, x_line, y0 + 1.5))
    lands.append(("vcp", middle, p.gate(range(2), "top")))
    for net, x_line, y in lands:
        land(x_line, y)
        y_bus = cascode_bus[net]
        vline("m3", x_line, min(y, y_bus) - 0.25, max(y, y_bus) + 0.25, 0.5)
        drop(x_line, y_bus)
for p in placed:
    vdd_y = p.ring_via("bottom", p.ring.center().x)
rect("m2", placed[0].x0, vdd_y - 0.1675, placed[-1].x1 + 2.25, vdd_y + 0.1675)
x_vdd = placed[-1].x1 + 2.0
land(x_vdd, vdd_y)
vline("m3", x_vdd, vdd_y - 0.25, cascode_bus["vdd"] + 0.25, 0.5)
drop(x_vdd, cascode_bus["vdd"])
y_next = cascode_top + 3.0

# Tails and masters, two rows in point symmetry with a dummy pair at each end
tail = DEVICES["tail"]
tail_x0 = CENTRE - tail.box.width() / 2
risers = {net: tail_x0 + tail.box.width() + 1.0 + 1.0 * index for index, net in enumerate(
    ("xt1", "xt2", "xt3", "xt4", "xm1", "xm2", "vdd", "pg1", "pg2"))}
order = ("xt1", "xt2", "vdd", "xt3", "xt4", "xm1", "xm2")
tail_rows = []
for row, sequence in enumerate(("D" + TAILS[::-1] + "D", "D" + TAILS + "D")):
    p = Placed(tail, tail_x0, y_next + row * tail.box.height())
    tail_rows.append(p)
    span = (p.top_y - p.bottom_y - 0.2) / len(order)
    for index, net in enumerate(order):
        y0 = p.bottom_y + 0.1 + index * span + 0.5
        y1 = y0 + span - 1.0
        if net == "vdd":
            strips = list(range(0, len(sequence) * 2 + 1, 2)) + [1, len(sequence) * 2 - 1]
        else:
            strips = [2 * pair + 1 for pair, unit in enumerate(sequence) if unit != "D" and TAIL_DRAIN[unit] == net]
        p.bar(strips, y0, y1, reach=[risers[net]])
        land(risers[net], (y0 + y1) / 2)
    land(risers["vdd"], p.ring_via("top", risers["vdd"]))
    for net, side in (("pg1", "top"), ("pg2", "bottom")):
        fingers = [finger for pair, unit in enumerate(sequence) if unit != "D" and TAIL_GATE[unit] == net
                   for finger in (2 * pair, 2 * pair + 1)]
        land(risers[net], p.gate(fingers, side, [risers[net]]))
    p.tie_gates([0, 1, len(sequence) * 2 - 2, len(sequence) * 2 - 1])
tail_top = tail_rows[-1].y1
for net, x in risers.items():
    vline("m3", x, cascode_bus[net] - 0.25, tail_top, 0.5)
    drop(x, cascode_bus[net])
for net, y in cascode_bus.items():
    x_end = risers[net] + 0.5 if net in risers else placed[-1].x1 + 3.0
    x_start = placed[0].x0 - 2.0
    if net in r2_joints:
        x_start, x_end = min(x_start, r2_joints[net][0] - 2.0), max(x_end, r2_joints[net][0] + 2.0)
    bus(net, y, x_start, x_end, spine=net in SPINE)
ports += [(net, "m4", cascode_bus[net], min(placed[0].x0 - 2.0, r2_joints[net][0] - 2.0)) for net in ("s3", "s4")]

# Kelvin lines from the tail cascodes through R1's joints to the input pair
# Both start at the lower of the two source buses, so they lie over the quads alike.
kelvin_bottom = min(quad_bus["s1"], quad_bus["s2"]) - 1.0
for net, x in kelvin.items():
    vline("m5", x, kelvin_bottom, cascode_bus[net] + 1.0, 4.0)
    for y in (quad_bus[net], cascode_bus[net]):
        via("via4", x - 2.0, y - 0.8, x + 2.0, y + 0.8)

# Kelvin lines from the tails I3 and I4 to R2's ends
for net, (x, y) in r2_joints.items():
    vline("m5", x, y - 1.75, cascode_bus[net] + 1.0, 4.0)
    via("via4", x - 2.0, cascode_bus[net] - 0.8, x + 2.0, cascode_bus[net] + 0.8)

# Spine
spine_x0 = max(row_x1, risers["pg2"], CENTRE + DEVICES["mirror"].box.width() / 2 + 4.0) + 4.0
spine = {net: spine_x0 + 3.6 * index for index, net in enumerate(SPINE)}
for net, x in spine.items():
    vline("m5", x, 0.0, tail_top, 1.8)
for net, y, x_end in bus_ends:
    rect("m4", x_end - 0.5, y - 0.8, spine[net] + 0.9, y + 0.8)
    via("via4", spine[net] - 0.9, y - 0.8, spine[net] + 0.9, y + 0.8)

# Pins on the boundary, the signals on the left edge and the supplies on the top edge
edge = top.dbbox().left
for net, layer, y, x_end in ports:
    rect(layer, edge, y - 0.8, x_end, y + 0.8)
    pin(net, layer, edge, y - 0.8, edge + 1.6, y + 0.8)
for net in ("vdd", "vss"):
    pin(net, "m5", spine[net] - 0.9, tail_top - 1.8, spine[net] + 0.9, tail_top)

# Close the gaps between the implants of abutted cells, which may be no narrower than 0.38 um
implants = {number: db.Region(top.begin_shapes_rec(layout.layer(*number))) for number in ((93, 44), (94, 20))}
for number, other in (((93, 44), (94, 20)), ((94, 20), (93, 44))):
    closed = implants[number].sized(190).sized(-190)
    top.shapes(layout.layer(*number)).insert(closed - implants[number] - implants[other])

OUT.parent.mkdir(parents=True, exist_ok=True)
top.write(str(OUT))
box = top.dbbox()
print(f"draw_core: wrote {OUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")
