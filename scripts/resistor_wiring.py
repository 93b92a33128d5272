#!/usr/bin/env python3
# Wiring in series with R1 and R2

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg
import klayout.db as db

METALS = {"li": 67, "m1": 68, "m2": 69, "m3": 70, "m4": 71, "m5": 72}
CUTS = {"mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}
LICON, POLY, RESISTOR = (66, 44), (66, 20), (66, 13)
# Names in the extract section of the kit's Magic technology file
TECH_NAMES = {"li": "(allli)/locali", "m1": "(allm1)/metal1", "m2": "(allm2)/metal2", "m3": "(allm3)/metal3",
              "m4": "(allm4)/metal4", "m5": "(allm5)/metal5", "mcon": "mcon", "via1": "m2c", "via2": "m3c",
              "via3": "via3", "via4": "via4", "poly": "xhrpoly/active"}
IDEAL = 1e3
REACH_UM = 10.0
SCHEMATIC = Path(__file__).resolve().parent.parent / "cells/input_core.spice"

# Name, the labels of the two Kelvin joints, and the most wiring allowed in series, in Ohm
PATHS = [
    ("R1", "s1", "s2", 0.5),
    # R2 is 5 kOhm against R1's 250 Ohm, so 10 Ohm on R2 is the same 0.2% of gain as 0.5 Ohm on R1
    ("R2", "s3", "s4", 10.0),
]
# A unit that carries less than this share of the 1 A driven through its path hangs from one head only
CARRIES = 1e-6
# Largest difference between the bodies' resistance in the layout and in the schematic
BODY_TOLERANCE = 0.005


class CannotRun(Exception):
    pass


def kit_resistances(tech):
    """Typical sheet (Ohm/sq) and cut (Ohm) resistances: the first ngspice style of the extract section."""
    if not tech.is_file():
        raise CannotRun(f"the kit's Magic technology file {tech} is missing")
    text = tech.read_text()
    start = text.find("\nextract")
    start = text.find("style ngspice", start)
    if start < 0:
        raise CannotRun(f"{tech} has no extract style ngspice")
    found = {}
    for line in text[start:].splitlines()[1:]:
        if re.match(r"\s*style\s", line):
            break
        words = line.split()
        if len(words) >= 3 and words[0] in ("resist", "contact"):
            for name, key in TECH_NAMES.items():
                if name not in found and key in words[1].split(","):
                    found[name] = float(words[2]) / 1000
    missing = sorted(set(TECH_NAMES) - set(found))
    if missing:
        raise CannotRun(f"{tech} gives no resistance for {', '.join(missing)}")
    return found


def read(path, cell_name):
    if not path.is_file():
        raise CannotRun(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} can't be read: {error}")
    cells = [cell for cell in layout.top_cells() if cell_name in (None, cell.name)]
    if len(cells) != 1:
        raise CannotRun(f"{path} has no single top cell{'' if cell_name is None else ' named ' + cell_name}")
    top = cells[0]
    top.flatten(True)
    return layout, top


class Drawing:
    """The flattened conductors, cuts and resistor bodies of one cell."""

    def __init__(self, layout, top):
        self.layout, self.dbu = layout, layout.dbu

        def region(number, merged=True):
            found = db.Region(top.begin_shapes_rec(layout.layer(*number)))
            return found.merged() if merged else found

        self.metal = {name: region((number, 20)) for name, number in METALS.items()}
        self.cuts = {name: region((METALS[lower], 44), merged=False) for name, (lower, _) in CUTS.items()}
        self.licon, self.poly, self.bodies = region(LICON, False), region(POLY), region(RESISTOR, False)
        for name, shapes in [("poly resistor (66/13)", self.bodies), ("licon (66/44)", self.licon),
                             ("li (67/20)", self.metal["li"]), ("mcon (67/44)", self.cuts["mcon"])]:
            if shapes.is_empty():
                raise CannotRun(f"the layout has no {name} shapes")
        self.labels = {}
        for name, number in METALS.items():
            for purpose in (5, 16, 20):
                for shape in top.shapes(layout.layer(number, purpose)).each(db.Shapes.STexts):
                    self.labels.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))

    def um(self, value):
        return value * self.dbu

    def label_piece(self, text):
        # Take the label on the highest metal first, because a port's pin lower down is not the joint
        for layer, point in sorted(self.labels.get(text, []), key=lambda entry: -list(METALS).index(entry[0])):
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            piece = self.metal[layer].interacting(probe)
            if not piece.is_empty():
                return layer, piece, point
        raise CannotRun(f"no label {text} sits on metal")


class Unit:
    """One poly resistor: its body and the licons of its two heads."""

    def __init__(self, drawing, body):
        self.body = body.bbox()
        poly = drawing.poly.interacting(db.Region(body))
        licons = [cut.bbox() for cut in drawing.licon.interacting(poly).each()]
        if self.body.height() >= self.body.width():
            self.squares = self.body.height() / self.body.width()
            sides = ([c for c in licons if c.center().y < self.body.bottom], [c for c in licons if c.center().y > self.body.top])
        else:
            self.squares = self.body.width() / self.body.height()
            sides = ([c for c in licons if c.center().x < self.body.left], [c for c in licons if c.center().x > self.body.right])
        self.heads = [db.Region([db.Polygon(cut) for cut in side]) for side in sides]
        self.ok = all(not head.is_empty() for head in self.heads)


def flood(drawing, seed_layer, seed, blocked):
    """Every conductor joined to seed through metal and cuts, without entering the blocked pieces."""
    free = {name: region - blocked.get(name, db.Region()) for name, region in drawing.metal.items()}
    found = {name: db.Region() for name in METALS}
    found[seed_layer] = free[seed_layer].interacting(seed)
    changed = True
    while changed:
        changed = False
        for cut, (lower, upper) in CUTS.items():
            for near, far in ((lower, upper), (upper, lower)):
                if found[near].is_empty():
                    continue
                touching = drawing.cuts[cut].interacting(found[near])
                grown = free[far].interacting(touching) - found[far]
                if not grown.is_empty():
                    found[far] = (found[far] + grown).merged()
                    changed = True
    return found


def trace(drawing, ends, name, texts):
    """The pieces of metal between the labelled ends, through every resistor unit that carries current."""
    blocked = {}
    for layer, piece, _ in ends:
        blocked[layer] = blocked.get(layer, db.Region()) + piece
    units = [Unit(drawing, body) for body in drawing.bodies.each()]
    units = [unit for unit in units if unit.ok]
    if not units:
        raise CannotRun("no poly resistor has a contact at each end")

    # Explore from the first end, stopping at both
    pieces, links, touches = [], [], {0: [], 1: []}
    seen = {name: db.Region() for name in METALS}
    start_layer, start_piece, _ = ends[0]
    queue = [(far, db.Region(polygon))
             for cut, (lower, upper) in CUTS.items()
             for near, far in ((lower, upper), (upper, lower)) if near == start_layer
             for polygon in drawing.metal[far].interacting(drawing.cuts[cut].interacting(start_piece)).each()]
    while queue:
        layer, seed = queue.pop()
        if seed.is_empty() or not seen[layer].interacting(seed).is_empty():
            continue
        region = flood(drawing, layer, seed, blocked)
        if all(part.is_empty() for part in region.values()):
            continue
        index = len(pieces)
        pieces.append(region)
        for name in METALS:
            seen[name] += region[name]
        for end, (end_layer, end_piece, _) in enumerate(ends):
            for cut, (lower, upper) in CUTS.items():
                for near, far in ((lower, upper), (upper, lower)):
                    if far == end_layer:
                        joint = drawing.cuts[cut].interacting(end_piece).interacting(region[near])
                        if not joint.is_empty():
                            touches[end].append((index, cut, near, joint))
        for number, unit in enumerate(units):
            for side, head in enumerate(unit.heads):
                if not region["li"].interacting(head).is_empty():
                    links.append((number, side, index))
                    for polygon in drawing.metal["li"].interacting(unit.heads[1 - side]).each():
                        queue.append(("li", db.Region(polygon)))
    if not touches[1]:
        raise CannotRun(f"the path is broken: no conductor leads from the {texts[0]} label through {name} to the {texts[1]} label")

    # Keep the pieces that lie between the two ends
    neighbours = {index: set() for index in range(len(pieces))}
    by_unit = {}
    for number, side, index in links:
        by_unit.setdefault(number, {})[side] = index
    for number, sides in by_unit.items():
        if len(sides) == 2:
            neighbours[sides[0]].add(sides[1])
            neighbours[sides[1]].add(sides[0])

    def reach(starts):
        found, stack = set(starts), list(starts)
        while stack:
            for other in neighbours[stack.pop()] - found:
                found.add(other)
                stack.append(other)
        return found

    on_path = reach({index for index, *_ in touches[0]}) & reach({index for index, *_ in touches[1]})
    path_units = []
    for number, sides in by_unit.items():
        if len(sides) == 2 and set(sides.values()) <= on_path:
            units[number].pieces = (sides[0], sides[1])
            path_units.append(units[number])
    return pieces, on_path, path_units, touches


def check_kelvin(drawing, pieces, on_path, units, touches, ends, name, texts):
    """Only the units' own heads and the two labelled joints may touch the path."""
    heads = db.Region()
    for unit in units:
        for head in unit.heads:
            heads += head
    for index in on_path:
        foreign = drawing.licon.interacting(pieces[index]["li"]) - drawing.licon.interacting(heads)
        if not foreign.is_empty():
            spot = foreign.bbox().center()
            raise CannotRun(f"a contact other than {name}'s joins its path at ({drawing.um(spot.x):.2f}, {drawing.um(spot.y):.2f}) um, "
                            f"so current other than {name}'s would flow in its straps")
    for end, (_, _, point) in enumerate(ends):
        joints = db.Region()
        for index, _, _, joint in touches[end]:
            if index in on_path:
                joints += joint
        box = joints.bbox()
        far = max(abs(x - point.x) + abs(y - point.y) for x in (box.left, box.right) for y in (box.bottom, box.top))
        if drawing.um(far) > REACH_UM:
            raise CannotRun(f"the path leaves the label {texts[end]} over {drawing.um(box.width()):.1f} x "
                            f"{drawing.um(box.height()):.1f} um, not at one joint within {REACH_UM:g} um of it")


class Grid:
    """Square cells over one piece of metal, each a node of the network."""

    def __init__(self, polygon, dbu, first, finest):
        box = polygon.bbox()
        narrow = min(box.width(), box.height()) * dbu
        self.pitch = min(0.2 if narrow >= 4 else 0.1, finest, narrow / 8)
        step = self.pitch / dbu
        self.x0, self.y0 = box.left, box.bottom
        columns, rows = max(1, int(round(box.width() / step))), max(1, int(round(box.height() / step)))
        inside = np.zeros((columns, rows), dtype=bool)
        for part in polygon.decompose_trapezoids(0):
            b = part.bbox()
            c0, c1 = int(np.ceil((b.left - self.x0) / step - 0.5)), int(np.floor((b.right - self.x0) / step - 0.5))
            r0, r1 = int(np.ceil((b.bottom - self.y0) / step - 0.5)), int(np.floor((b.top - self.y0) / step - 0.5))
            inside[max(c0, 0):min(c1, columns - 1) + 1, max(r0, 0):min(r1, rows - 1) + 1] = True
        if not inside.any():
            inside[columns // 2, rows // 2] = True
        self.index = np.full(inside.shape, -1)
        self.index[inside] = first + np.arange(inside.sum())
        self.count, self.step = int(inside.sum()), step

    def edges(self):
        pairs = []
        for a, b in ((self.index[:-1, :], self.index[1:, :]), (self.index[:, :-1], self.index[:, 1:])):
            both = (a >= 0) & (b >= 0)
            pairs.append(np.stack([a[both], b[both]], axis=1))
        return np.concatenate(pairs)

    def nodes(self, box):
        """The cells whose centres lie in box, or the one nearest its centre."""
        c0 = max(int(np.ceil((box.left - self.x0) / self.step - 0.5)), 0)
        c1 = min(int(np.floor((box.right - self.x0) / self.step - 0.5)), self.index.shape[0] - 1)
        r0 = max(int(np.ceil((box.bottom - self.y0) / self.step - 0.5)), 0)
        r1 = min(int(np.floor((box.top - self.y0) / self.step - 0.5)), self.index.shape[1] - 1)
        found = self.index[c0:c1 + 1, r0:r1 + 1].ravel() if c0 <= c1 and r0 <= r1 else np.array([])
        found = found[found >= 0]
        if found.size:
            return [int(index) for index in found]
        column = min(max(int((box.center().x - self.x0) / self.step), 0), self.index.shape[0] - 1)
        row = min(max(int((box.center().y - self.y0) / self.step), 0), self.index.shape[1] - 1)
        columns, rows = np.nonzero(self.index >= 0)
        nearest = np.argmin((columns - column) ** 2 + (rows - row) ** 2)
        return [int(self.index[columns[nearest], rows[nearest]])]


def solve(drawing, pieces, on_path, units, touches, sheet):
    """Resistance between the two ends, with the wiring as drawn and with ideal wiring; power by layer."""
    # li is meshed finer, because it is the most resistive and its cuts are 0.17 um
    grids, count = {name: [] for name in METALS}, 2
    for index in on_path:
        for layer, region in pieces[index].items():
            for polygon in region.each():
                grid = Grid(polygon, drawing.dbu, count, 0.05 if layer == "li" else 0.2)
                grids[layer].append((db.Region(polygon), grid))
                count += grid.count

    def nodes(layer, box):
        probe = db.Region(db.Box(box.center().x - 1, box.center().y - 1, box.center().x + 1, box.center().y + 1))
        for region, grid in grids[layer]:
            if not region.interacting(probe).is_empty():
                return grid.nodes(box)
        return []

    rows, columns, values, kinds = [], [], [], []

    def link(a, b, conductance, kind):
        rows.append(a)
        columns.append(b)
        values.append(conductance)
        kinds.append(kind)

    for layer, entries in grids.items():
        for _, grid in entries:
            for a, b in grid.edges():
                link(a, b, 1 / sheet[layer], layer)
    path_metal = {layer: db.Region() for layer in METALS}
    for index in on_path:
        for layer in METALS:
            path_metal[layer] += pieces[index][layer]
    # A cut is half its resistance on each side of a node of its own, spread over the cells under it
    def spread(cells, node, conductance, kind):
        for cell in cells:
            link(cell, node, conductance / len(cells), kind)

    cut_count = {}
    for cut, (lower, upper) in CUTS.items():
        for shape in drawing.cuts[cut].interacting(path_metal[lower]).interacting(path_metal[upper]).each():
            below, above = nodes(lower, shape.bbox()), nodes(upper, shape.bbox())
            if below and above:
                spread(below, count, 2 / sheet[cut], cut)
                spread(above, count, 2 / sheet[cut], cut)
                count += 1
                cut_count[cut] = cut_count.get(cut, 0) + 1
    for end in (0, 1):
        for index, cut, near, joint in touches[end]:
            if index in on_path:
                for shape in joint.each():
                    below = nodes(near, shape.bbox())
                    if below:
                        spread(below, end, 1 / sheet[cut], cut)
                        cut_count[cut] = cut_count.get(cut, 0) + 1
    for unit in units:
        terminals = []
        for head in unit.heads:
            for cut in head.each():
                spread(nodes("li", cut.bbox()), count, IDEAL, "contact")
            terminals.append(count)
            count += 1
        link(terminals[0], terminals[1], 1 / (unit.squares * sheet["poly"]), "unit")

    rows, columns, values, kinds = np.array(rows), np.array(columns), np.array(values), np.array(kinds)
    voltage = potentials(rows, columns, values, count)
    power = values * (voltage[rows] - voltage[columns]) ** 2
    by_kind = {kind: float(power[kinds == kind].sum()) for kind in set(kinds) - {"unit", "contact"}}

    # The same units with each piece of wiring as one ideal node
    order = sorted(on_path)
    node_of = {index: 2 + position for position, index in enumerate(order)}
    rows, columns, values = [], [], []
    for end in (0, 1):
        for index, *_ in touches[end]:
            if index in on_path:
                rows.append(end)
                columns.append(node_of[index])
                values.append(IDEAL * 1e3)
    for unit in units:
        rows.append(node_of[unit.pieces[0]])
        columns.append(node_of[unit.pieces[1]])
        values.append(1 / (unit.squares * sheet["poly"]))
    ideal = potentials(np.array(rows), np.array(columns), np.array(values), len(order) + 2)
    currents = [abs(ideal[node_of[unit.pieces[0]]] - ideal[node_of[unit.pieces[1]]]) / (unit.squares * sheet["poly"])
                for unit in units]
    return float(voltage[0]), float(ideal[0]), by_kind, cut_count, count, currents


def potentials(rows, columns, values, count):
    """Node voltages with the second end grounded and 1 A driven into the first."""
    matrix = sparse.coo_matrix((np.concatenate([values, values, -values, -values]),
                                (np.concatenate([rows, columns, rows, columns]),
                                 np.concatenate([rows, columns, columns, rows]))), shape=(count, count)).tocsc()
    kept = np.delete(np.arange(count), 1)
    current = np.zeros(count - 1)
    current[0] = 1.0
    voltage = np.zeros(count)
    voltage[kept] = linalg.spsolve(matrix[kept][:, kept], current)
    return voltage


def schematic_path(path, ends, sheet):
    """Units and resistance of the poly resistors between two nets of the schematic, bodies only."""
    if not path.is_file():
        raise CannotRun(f"the schematic {path} is missing")
    units = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) < 5 or not words[0].upper().startswith("X") or "res_high_po" not in words[4]:
            continue
        values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        width = values.get("w") or re.search(r"_(\d+)p(\d+)$", words[4])
        if width is None or "l" not in values:
            raise CannotRun(f"{path}: {words[0]} has no width or length")
        width = float(width) if isinstance(width, str) else float(f"{width[1]}.{width[2]}")
        units.append((words[1], words[2], float(values["l"]) / width * sheet["poly"]))
    nets = sorted({net for a, b, _ in units for net in (a, b)} | set(ends))
    index = {net: position for position, net in enumerate(nets)}
    if len(nets) < 2 or not units:
        raise CannotRun(f"{path} has no poly resistor between {ends[0]} and {ends[1]}")
    # Move the two ends to nodes 0 and 1, which potentials() drives and grounds
    order = [ends[0], ends[1]] + [net for net in nets if net not in ends]
    index = {net: position for position, net in enumerate(order)}
    rows = np.array([index[a] for a, _, _ in units])
    columns = np.array([index[b] for _, b, _ in units])
    values = np.array([1 / ohm for _, _, ohm in units]) + 1e-12
    grounded = np.concatenate([values, np.full(len(order), 1e-12)])
    voltage = potentials(np.concatenate([rows, np.arange(len(order))]), np.concatenate([columns, np.ones(len(order), int)]),
                         grounded, len(order))
    carrying = sum(abs(voltage[a] - voltage[b]) / ohm > CARRIES for (a, b, ohm) in
                   ((index[a], index[b], ohm) for a, b, ohm in units))
    if carrying == 0:
        raise CannotRun(f"{path} has no poly resistor between {ends[0]} and {ends[1]}")
    return carrying, float(voltage[0])


def check_path(drawing, sheet, schematic, name, texts, limit):
    """Trace one resistor's path, print its wiring by layer and return 0 (pass), 1 (above the limit) or 2."""
    tag = f"resistor_wiring: {name}"
    try:
        ends = [drawing.label_piece(text) for text in texts]
        pieces, on_path, units, touches = trace(drawing, ends, name, texts)
        if not units:
            raise CannotRun(f"no resistor unit lies between the labels {texts[0]} and {texts[1]}")
        check_kelvin(drawing, pieces, on_path, units, touches, ends, name, texts)
        total, ideal, by_kind, cut_count, nodes, currents = solve(drawing, pieces, on_path, units, touches, sheet)
        expected_units, expected_ohm = schematic_path(schematic, texts, sheet)
    except CannotRun as problem:
        print(f"{tag}: FAIL, {problem}")
        return 2
    carrying = sum(current > CARRIES for current in currents)
    print(f"{tag}: {len(units)} poly resistor units between {texts[0]} and {texts[1]}, {carrying} of them carrying current, "
          f"joined by {len(on_path)} separate pieces of metal; solved {nodes} nodes")
    print(f"{'layer':8}{'Ohm':>10}{'squares':>10}{'cuts':>8}")
    for kind in [*METALS, *CUTS]:
        if kind in by_kind:
            squares = f"{by_kind[kind] / sheet[kind]:10.3f}" if kind in METALS else f"{'':10}"
            print(f"{kind:8}{by_kind[kind]:10.4f}{squares}{cut_count.get(kind, ''):>8}")
    wiring = total - ideal
    error = 100 * wiring / ideal
    print(f"{tag}: wiring in series with {name} {wiring:.4f} Ohm, {name} bodies {ideal:.2f} Ohm "
          f"(schematic {expected_ohm:.2f} Ohm from {expected_units} units), gain error {error:.3f}%")
    if carrying != expected_units:
        print(f"{tag}: FAIL, units carrying current {carrying}, in the schematic {expected_units}")
        return 2
    if abs(ideal - expected_ohm) > BODY_TOLERANCE * expected_ohm:
        print(f"{tag}: FAIL, the bodies give {ideal:.2f} Ohm where the schematic gives {expected_ohm:.2f} Ohm")
        return 2
    if wiring > limit:
        print(f"{tag}: FAIL, above the limit of {limit:g} Ohm")
        return 1
    print(f"{tag}: PASS, within the limit of {limit:g} Ohm")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance of the wiring in series with R1 and R2, from the drawn layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default=None, help="top cell (default: the only one)")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="netlist that gives each path's units")
    parser.add_argument("--path", nargs=4, action="append", metavar=("NAME", "END", "END", "LIMIT"),
                        help="a resistor, the labels of its two Kelvin joints and its limit in Ohm (default: R1 and R2)")
    args = parser.parse_args(argv)
    paths = [(name, (first, second), float(limit)) for name, first, second, limit in args.path] if args.path else \
        [(name, (first, second), limit) for name, first, second, limit in PATHS]
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
    try:
        print(f"resistor_wiring: reading {args.gds}")
        sheet = kit_resistances(tech)
        print(f"resistor_wiring: sheet and cut resistances from the typical extract style of {tech}")
        drawing = Drawing(*read(args.gds, args.cell))
    except CannotRun as problem:
        print(f"resistor_wiring: FAIL, {problem}")
        return 2
    return max(check_path(drawing, sheet, args.schematic, name, texts, limit) for name, texts, limit in paths)


if __name__ == "__main__":
    sys.exit(main())
