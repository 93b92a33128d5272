# Tests of the antenna check

import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import antenna_check  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("magic") is None, reason="Magic is not installed")


def gate_layout(path, line_um):
    """A bare 0.42/0.15 um nfet whose gate reaches a first-metal line of the given length."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gate")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    box((65, 20), 0, 0, 1.0, 0.42)
    box((93, 44), -0.3, -0.3, 1.3, 0.72)
    box((66, 20), 0.425, -0.3, 0.575, 1.2)
    box((66, 20), 0.3, 1.0, 0.7, 1.4)
    box((66, 44), 0.415, 1.115, 0.585, 1.285)
    box((95, 20), 0.25, 0.95, 0.75, 1.45)
    box((67, 20), 0.3, 1.03, 0.7, 1.37)
    box((67, 44), 0.415, 1.115, 0.585, 1.285)
    box((68, 20), 0.34, 1.06, 0.66, 1.34 + line_um)
    layout.write(str(path))
    return path


def run(capsys, gds, tmp_path):
    code = antenna_check.main([str(gds), "--cell", "gate", "--work", str(tmp_path / "work")])
    return code, capsys.readouterr().out


def test_short_line_passes(tmp_path, capsys):
    code, text = run(capsys, gate_layout(tmp_path / "short.gds", 1.0), tmp_path)
    print(text)
    assert code == 0
    assert "PASS" in text


def test_long_line_on_a_small_gate_fails(tmp_path, capsys):
    # 100 um of first metal gives about 72 um^2 of sidewall over 0.063 um^2 of gate, against a ratio of 400
    code, text = run(capsys, gate_layout(tmp_path / "long.gds", 100.0), tmp_path)
    print(text)
    assert code == 1
    assert "antenna violations" in text


def test_missing_layout_fails(tmp_path, capsys):
    code, text = run(capsys, tmp_path / "none.gds", tmp_path)
    print(text)
    assert code == 2
    assert "missing" in text
