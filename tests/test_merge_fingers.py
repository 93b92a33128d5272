"""Finger merging of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=2
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29
+ w=10 l=2
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=4.06 pd=28.29 as=4.06 ps=28.29 w=28 l=1
X4 b g vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=2
X5 a b vss sky130_fd_pr__res_high_po_5p73 l=16.3
Cw0 a b 1.2e-15
.ends pair
"""


def devices(lines):
    return {fields[0]: fields for fields in (line.split() for line in lines) if fields and fields[0].startswith("X")}


def test_parallel_fingers_become_one_device():
    print("merging two fingers of one width, one flipped")
    lines, report = merge_fingers.merge(merge_fingers.read_lines_from_text(NETLIST))
    merged = devices(lines)["X0"]
    params = dict(field.split("=") for field in merged[6:])
    assert merged[1:5] == ["a", "g", "vss", "vss"]
    assert float(params["w"]) == pytest.approx(40)
    assert params["nf"] == "2"
    # the flipped finger's source is the group's drain
    assert float(params["ad"]) == pytest.approx(5.8)
    assert float(params["as"]) == pytest.approx(8.7)
    assert report == {"fingers": 5, "devices": 3, "dropped": 1}


def test_other_widths_nets_and_elements_stay_apart():
    print("keeping other widths, other nets, resistors and capacitors")
    lines, _ = merge_fingers.merge(merge_fingers.read_lines_from_text(NETLIST))
    names = devices(lines)
    assert "X2" in names and names["X2"][6].startswith("w=10")
    assert "X4" in names
    assert "X5" in names
    assert "X3" not in names
    assert any(line.startswith("Cw0 a b") for line in lines)
    assert lines[-1] == ".ends pair"


def test_multiplier_is_refused():
    print("refusing a device with m")
    text = NETLIST.replace("w=20 l=2\nX1", "w=20 l=2 m=2\nX1")
    with pytest.raises(ValueError):
        merge_fingers.merge(merge_fingers.read_lines_from_text(text))


def test_command_line(tmp_path):
    print("running the script on a file")
    source = tmp_path / "pair.spice"
    source.write_text(NETLIST)
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(source), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 fingers into 3 devices" in result.stdout
    assert output.read_text().count("\nX") == 4


def test_netlist_with_no_transistor_fails(tmp_path):
    print("failing on a netlist with no transistor")
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a\n.ends empty\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(source),
                             "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
