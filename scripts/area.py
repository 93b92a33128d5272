#!/usr/bin/env python3
"""Area estimate of the amplifier."""

import argparse
import re
import sys
import textwrap
from pathlib import Path

SCHEMATIC_CELLS = ["bias", "comp_a", "gm_out", "amp_b", "servo"]
DRAWN_CELL = "input_core"

# Spacing, guard rings and wiring, as a multiple of the bare device area
LAYOUT_FACTOR = {"mos": 2.0, "resistor": 2.0, "mim": 1.2}

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]")
RESISTOR = re.compile(r"sky130_fd_pr__res_x?high_po_(\d+)p(\d+)")


class AreaError(Exception):
    pass


def logical_lines(text):
    """Lines with comments removed and continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def number(parameters, key, where):
    if key not in parameters:
        raise AreaError(f"{where}: no {key}=")
    try:
        value = float(parameters[key])
    except ValueError:
        raise AreaError(f"{where}: {key}={parameters[key]} is not a plain number of um") from None
    if value <= 0:
        raise AreaError(f"{where}: {key}={parameters[key]} is not positive")
    return value


def device_area(line, where="device"):
    """The kind of one instance line and its drawn area in um^2.

    W in these netlists is the total over the fingers (Mk1 is w=200 nf=10, drawn as ten 20 um fingers by
    draw_core.py), so nf does not multiply it. Resistor widths are the kit's fixed ones, read from the name.
    """
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    model = positional[-1]
    count = 1.0
    for key in ("m", "mult"):
        if key in parameters:
            count *= number(parameters, key, where)

    if MOS.fullmatch(model):
        return "mos", count * number(parameters, "w", where) * number(parameters, "l", where)
    if MIM.fullmatch(model):
        return "mim", count * number(parameters, "w", where) * number(parameters, "l", where)
    match = RESISTOR.fullmatch(model)
    if match:
        width = float(f"{match.group(1)}.{match.group(2)}")
        return "resistor", count * width * number(parameters, "l", where)
    raise AreaError(f"{where}: unknown device {model}")


def cell_areas(path, cell):
    """Device areas of one subcircuit, summed by kind, and the number of devices."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    sums = {"mos": 0.0, "resistor": 0.0, "mim": 0.0}
    devices = 0
    inside = found = False

    for line_number, line in logical_lines(path.read_text()):
        where = f"{path}:{line_number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
        elif keyword[0] == "x":
            kind, area = device_area(line, where)
            sums[kind] += area
            devices += 1
        elif keyword[0] == "c":
            # Wire estimates have no area of their own
            continue
        else:
            raise AreaError(f"{where}: unexpected line {line!r}")

    if not found:
        raise AreaError(f"{path} has no subcircuit {cell}")
    if inside:
        raise AreaError(f"{path}: subcircuit {cell} has no .ends")
    if devices == 0:
        raise AreaError(f"{path}: subcircuit {cell} has no devices")
    return sums, devices


def estimate(sums):
    return sum(LAYOUT_FACTOR[kind] * area for kind, area in sums.items())


def layout_size(gds):
    """Width and height of the top cell's bounding box in um."""
    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds} is missing; run make layout, or pass the size that draw_core.py printed with --core-size")
    try:
        import klayout.db as db
    except ImportError:
        db = None
    if db is not None:
        layout = db.Layout()
        layout.read(str(gds))
        tops = layout.top_cells()
        if len(tops) != 1:
            raise AreaError(f"{gds} has {len(tops)} top cells, expected one")
        box = tops[0].dbbox()
        if box.empty():
            raise AreaError(f"{gds}: the top cell is empty")
        return box.width(), box.height()

    try:
        import gdstk
    except ImportError:
        raise AreaError("neither klayout nor gdstk can be imported; pass --core-size") from None
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        raise AreaError(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].bounding_box()
    if box is None:
        raise AreaError(f"{gds}: the top cell is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return (right - left) * scale, (top - bottom) * scale


def parse_size(text):
    match = re.fullmatch(r"\s*([\d.]+)\s*x\s*([\d.]+)\s*", text)
    if not match:
        raise AreaError(f"--core-size {text!r} is not WIDTHxHEIGHT in um")
    return float(match.group(1)), float(match.group(2))


def write_document(path, rows, core, total, source):
    width, height, core_devices = core
    core_ratio = width * height / core_devices
    spread = width * height + sum(core_ratio * (sums["mos"] + sums["resistor"]) + LAYOUT_FACTOR["mim"] * sums["mim"]
                                  for _, sums, _, _ in rows)
    paragraphs = [
        "This file is generated by scripts/area.py (`make area`) from the cell netlists in cells/ and the "
        f"input core's layout ({source}).",
        f"The drawn input core is taken at its layout's bounding box, {width:.1f} x {height:.1f} um. Every other cell "
        "is still a schematic, so its area is estimated from the sum of its device areas: W x L for each MOS "
        "(W is the total over the fingers), w x l for each MIM capacitor, and the kit's fixed width times l for "
        "each poly resistor. Spacing, guard rings and wiring are allowed for by a layout factor of "
        f"{LAYOUT_FACTOR['mos']:g} on MOS and resistor area and {LAYOUT_FACTOR['mim']:g} on MIM area. The factors are "
        "an estimate, not a drawn result, so the total will move once these cells are drawn.",
    ]
    lines = ["# Area estimate", ""]
    for paragraph in paragraphs:
        lines += [textwrap.fill(paragraph, 110), ""]
    lines += [
        "| cell | devices | MOS (um²) | resistors (um²) | MIM (um²) | estimate (um²) |",
        "|---|---|---|---|---|---|",
    ]
    for cell, sums, devices, area in rows:
        lines.append(f"| {cell} | {devices} | {sums['mos']:.0f} | {sums['resistor']:.0f} | {sums['mim']:.0f} | {area:.0f} |")
    lines += [
        f"| {DRAWN_CELL} (layout) | | | | | {width * height:.0f} |",
        f"| total | | | | | {total:.0f} ({total / 1e6:.3f} mm²) |",
        "",
        textwrap.fill(
            f"Note that the devices of the input core sum to {core_devices:.0f} um² by the same rule, and its layout is "
            f"{core_ratio:.1f} times that. The core has a guard ring around every device, dummies and common-centroid "
            "arrays, so a factor of 2 is likely low for cells drawn in the same way. With the core's own ratio on the "
            f"MOS and resistor area of the other cells, the total would be {spread:.0f} um² ({spread / 1e6:.3f} mm²).",
            110),
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"area: wrote {path}")
    return spread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells", help="folder of the cell netlists")
    parser.add_argument("--gds", default="build/gds/input_core.gds")
    parser.add_argument("--core-size", help="input core size as WIDTHxHEIGHT in um, in place of reading the GDS")
    parser.add_argument("--out", default="doc/area.md")
    arguments = parser.parse_args(argv)
    cells = Path(arguments.cells)

    try:
        # Size of the drawn core
        if arguments.core_size:
            width, height = parse_size(arguments.core_size)
            source = f"the size given, {arguments.core_size}"
        else:
            width, height = layout_size(arguments.gds)
            source = f"read from {arguments.gds}"
        print(f"area: {DRAWN_CELL} layout {width:.1f} x {height:.1f} um, {width * height:.0f} um²")
        core_sums, _ = cell_areas(cells / f"{DRAWN_CELL}.spice", DRAWN_CELL)

        # Device sums of the schematic cells
        rows = []
        for cell in SCHEMATIC_CELLS:
            sums, devices = cell_areas(cells / f"{cell}.spice", cell)
            rows.append((cell, sums, devices, estimate(sums)))

        # Print the table
        print(f"{'cell':<12}{'devices':>8}{'MOS':>10}{'resistor':>10}{'MIM':>10}{'estimate':>11}  (um²)")
        for cell, sums, devices, area in rows:
            print(f"{cell:<12}{devices:>8}{sums['mos']:>10.0f}{sums['resistor']:>10.0f}{sums['mim']:>10.0f}{area:>11.0f}")
        print(f"{DRAWN_CELL:<12}{'layout':>8}{'':>30}{width * height:>11.0f}")
        total = width * height + sum(row[3] for row in rows)
        print(f"{'total':<12}{'':>38}{total:>11.0f}  ({total / 1e6:.3f} mm²)")

        core_devices = sum(core_sums.values())
        spread = write_document(arguments.out, rows, (width, height, core_devices), total, source)
        print(f"area: input core layout over its devices {width * height / core_devices:.1f}, "
              f"total at that ratio {spread:.0f} um² ({spread / 1e6:.3f} mm²)")
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
