# Netlist writer tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "scripts" / "verilog_to_spice.py"
CASES = Path(__file__).resolve().parent / "cases"
KIT = CASES / "counter_kit.spice"
TINY = CASES / "counter_tiny.v"

EXPECTED = """\
.subckt tiny clk rst_n sel q0 q1 vdd vss
X_2_ q0 vss vss vdd vdd _1_0 kit__inv_1
X_3_ q1 one sel vss vss vdd vdd _0_ kit__mux2_1
X_4_ clk _1_0 rst_n vss vss vdd vdd q0 kit__dfrtp_1
X_5_ clk _0_ rst_n vss vss vdd vdd q1 kit__dfrtp_1
X_6_ vss vss vdd vdd one _6__LO_open kit__conb_1
.ends tiny
"""


def run_writer(netlist, output, kit=KIT):
    return subprocess.run(
        [sys.executable, str(WRITER), str(netlist), str(kit), "-o", str(output)],
        capture_output=True,
        text=True,
    )


def body(path):
    return "".join(line + "\n" for line in path.read_text().splitlines() if line and not line.startswith("*"))


def edited(tmp_path, old, new):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def test_known_answer(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run_writer(TINY, output)
    assert result.returncode == 0, result.stderr
    assert body(output) == EXPECTED
    assert "read 4 cells" in result.stdout
    assert "wrote 5 instances" in result.stdout


def test_header_names_command(tmp_path):
    output = tmp_path / "tiny.spice"
    run_writer(TINY, output)
    first, second = output.read_text().splitlines()[:2]
    assert first.startswith("* Generated") and "verilog_to_spice.py" in first
    assert second.startswith("* Command:") and str(TINY) in second


def test_power_pins_mapped(tmp_path):
    output = tmp_path / "tiny.spice"
    run_writer(TINY, output)
    kit_pins = {}
    for line in KIT.read_text().replace("\n+", " ").splitlines():
        if line.startswith(".subckt"):
            words = line.split()
            kit_pins[words[1]] = words[2:]
    rails = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

    instances = [line.split() for line in output.read_text().splitlines() if line.startswith("X")]
    assert len(instances) == 5
    for words in instances:
        pins = kit_pins[words[-1]]
        nodes = words[1:-1]
        assert len(nodes) == len(pins)
        for pin, node in zip(pins, nodes):
            if pin in rails:
                assert node == rails[pin], f"{words[0]} {pin}"
            else:
                assert node not in ("vdd", "vss")


@pytest.mark.parametrize(
    "missing, message",
    [("netlist", "netlist file not found"), ("kit", "kit SPICE file not found")],
)
def test_missing_file(tmp_path, missing, message):
    absent = tmp_path / "absent"
    output = tmp_path / "out.spice"
    result = run_writer(absent if missing == "netlist" else TINY, output, kit=absent if missing == "kit" else KIT)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_unknown_cell(tmp_path):
    output = tmp_path / "out.spice"
    result = run_writer(CASES / "counter_unknown.v", output)
    assert result.returncode != 0
    assert "unknown cell kit__mux4_1" in result.stderr
    assert not output.exists()


def test_garbled_netlist(tmp_path):
    output = tmp_path / "out.spice"
    result = run_writer(CASES / "counter_garbled.v", output)
    assert result.returncode != 0
    assert "counter_garbled.v:10: garbled netlist" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("    .D(_0_),\n", "", "pin D of cell kit__dfrtp_1 is missing"),
        (".A(q[0])", ".A(q)", "bus q (2 bits) on a single-bit pin"),
        (".A(q[0])", ".A(q[1:0])", "bus slice"),
        (".A(q[0])", ".A(q[2])", "outside [1:0]"),
        (".S(sel)", ".S(1'b0)", "tied to a constant"),
        (".S(sel)", ".S(other)", "net other is not declared"),
        (".S(sel)", ".Z(sel)", "cell kit__mux2_1 has no pin Z"),
    ],
)
def test_unmappable_connection(tmp_path, old, new, message):
    output = tmp_path / "out.spice"
    result = run_writer(edited(tmp_path, old, new), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
