# Tests of the resistor wiring check

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import resistor_wiring  # noqa: E402

LAYERS = dict(poly=(66, 20), body=(66, 13), licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
              m2=(69, 20), diff=(65, 20))


def strap_layout(path, length=50.0, drop=(), broken=False, foreign=False, labels=("s1", "s2")):
    """One 2 x 6 um poly resistor. A 1 um m1 strap runs from its lower head to an m2 pad labelled s1,
    and its upper head meets an m2 pad labelled s2. Each end has two mcons over two licons and two via1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strap")

    def box(name, x0, y0, x1, y1):
        if name not in drop:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def cut(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    box("poly", 0, 0, 2, 10)
    box("body", 0, 2, 2, 8)
    for y in (1.0, 9.0):
        box("li", 0, y - 0.5, 2, y + 0.5)
        for x in (0.5, 1.5):
            cut("licon", x, y, 0.17)
            cut("mcon", x, y, 0.17)
    if broken:
        box("m1", -length, 0.5, -length / 2, 1.5)
        box("m1", -length / 2 + 1, 0.5, 2, 1.5)
    else:
        box("m1", -length, 0.5, 2, 1.5)
    box("m1", 0, 8.5, 2, 9.5)
    for y in (0.84, 1.16):
        cut("via1", -length + 0.5, y, 0.15)
    for x in (0.84, 1.16):
        cut("via1", x, 9.0, 0.15)
    box("m2", -length - 1, 0.3, -length + 0.8, 1.7)
    box("m2", -0.5, 8.3, 2.5, 9.7)
    if foreign:
        box("diff", -20.5, -2, -19.5, 0)
        box("li", -20.5, -2, -19.5, 1.2)
        cut("licon", -20, -1, 0.17)
        cut("mcon", -20, 1, 0.17)
    for text, x, y in zip(labels, (-length, 1.0), (1.0, 9.0)):
        cell.shapes(layout.layer(69, 5)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def parallel_layout(path, missing_via=False):
    """Two 2 x 6 um poly resistors side by side. Their lower heads share an m1 strap to an m2 pad labelled s1,
    and each upper head reaches an m2 bar labelled s2 through two via1, which missing_via leaves out on the second."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))

    def cut(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    for left in (0.0, 4.0):
        box("poly", left, 0, left + 2, 10)
        box("body", left, 2, left + 2, 8)
        for y in (1.0, 9.0):
            box("li", left, y - 0.5, left + 2, y + 0.5)
            for x in (left + 0.5, left + 1.5):
                cut("licon", x, y, 0.17)
                cut("mcon", x, y, 0.17)
        box("m1", left, 8.5, left + 2, 11.5)
        if not (missing_via and left > 0):
            for x in (left + 0.84, left + 1.16):
                cut("via1", x, 11.0, 0.15)
    box("m1", -10, 0.5, 6, 1.5)
    for y in (0.84, 1.16):
        cut("via1", -9.5, y, 0.15)
    box("m2", -11, 0.3, -8.2, 1.7)
    box("m2", -0.5, 10.5, 6.5, 11.5)
    for text, x, y in (("s1", -10.0, 1.0), ("s2", 1.0, 11.0)):
        cell.shapes(layout.layer(69, 5)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def schematic(path, *units):
    """A netlist with one poly resistor line for each pair of nets."""
    lines = ["* resistors", ".subckt resistors s1 s2 vss"]
    lines += [f"XR{index} {a} {b} vss sky130_fd_pr__res_high_po w=2 l=6" for index, (a, b) in enumerate(units)]
    path.write_text("\n".join(lines + [".ends resistors", ""]))
    return path


def run(capsys, *argv, units=(("s1", "s2"),), limit=100):
    tmp = Path(str(argv[0])).parent
    options = ["--schematic", schematic(tmp / "resistors.spice", *units), "--path", "R1", "s1", "s2", limit]
    code = resistor_wiring.main([str(word) for word in [*argv, *options]])
    return code, capsys.readouterr().out


def wiring_ohm(text):
    return float(re.search(r"wiring in series with R1 (\S+) Ohm", text)[1])


def test_known_strap(tmp_path, capsys):
    # m1 about 50.7 squares at 0.125 Ohm, two mcon at 9.3 Ohm and two via1 at 4.5 Ohm at each end
    expected = 0.125 * 50.7 + 2 * 9.3 / 2 + 2 * 4.5 / 2
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds"))
    print(text)
    assert code == 0
    assert wiring_ohm(text) == pytest.approx(expected, rel=0.05)
    assert "R1 bodies 959.40 Ohm" in text
    assert re.search(r"^m1\s+6\.\d+\s+5\d\.\d+", text, re.M)


def test_longer_strap_adds_its_squares(tmp_path, capsys):
    short = wiring_ohm(run(capsys, strap_layout(tmp_path / "short.gds", 50.0))[1])
    long = wiring_ohm(run(capsys, strap_layout(tmp_path / "long.gds", 90.0))[1])
    assert long - short == pytest.approx(0.125 * 40, rel=0.03)


def test_above_limit_fails(tmp_path, capsys):
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds"), limit=0.5)
    print(text)
    assert code == 1
    assert "above the limit of 0.5 Ohm" in text


@pytest.mark.parametrize("layer", ["via1", "mcon", "body"])
def test_missing_layer_fails(tmp_path, capsys, layer):
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds", drop=[layer]))
    print(text)
    assert code == 2
    assert "FAIL" in text


def test_broken_strap_fails(tmp_path, capsys):
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds", broken=True))
    print(text)
    assert code == 2
    assert "path is broken" in text


def test_current_joining_the_strap_fails(tmp_path, capsys):
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds", foreign=True))
    print(text)
    assert code == 2
    assert "a contact other than R1's" in text


def test_missing_label_fails(tmp_path, capsys):
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds", labels=("s1", "other")))
    print(text)
    assert code == 2
    assert "no label s2" in text


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    code, text = run(capsys, garbled)
    print(text)
    assert code == 2
    assert "can't be read" in text


def test_parallel_units_pass(tmp_path, capsys):
    code, text = run(capsys, parallel_layout(tmp_path / "pair.gds"), units=[("s1", "s2")] * 2)
    print(text)
    assert code == 0
    assert "2 of them carrying current" in text
    assert "R1 bodies 479.70 Ohm (schematic 479.70 Ohm from 2 units)" in text


def test_unit_with_missing_via_fails(tmp_path, capsys):
    # The second unit still touches the path at its lower head, but carries no current
    code, text = run(capsys, parallel_layout(tmp_path / "pair.gds", missing_via=True), units=[("s1", "s2")] * 2)
    print(text)
    assert code == 2
    assert "2 poly resistor units between s1 and s2, 1 of them carrying current" in text
    assert "units carrying current 1, in the schematic 2" in text


def test_bodies_unlike_the_schematic_fail(tmp_path, capsys):
    code, text = run(capsys, strap_layout(tmp_path / "strap.gds"), units=[("s1", "m"), ("m", "s2")])
    print(text)
    assert code == 2
    assert "units carrying current 1, in the schematic 2" in text

