# Tests of the counter logic bench

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import CannotRun  # noqa: E402

BENCH = ROOT / "scripts" / "logic_bench.py"
OUTPUT = """\
checks 4221, resets 11, wraps 11
failures = 3
logic/counter_tb.sv:102: $finish called at 421001000 (1ps)
"""


def run_bench(tmp_path, path):
    environment = {**os.environ, "PATH": path, "SIGNOFF_DIR": str(tmp_path / "run")}
    return subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=environment)


def fake_tools(tmp_path, iverilog="touch \"$5\"", vvp="echo 'failures = 0'; echo 'unknowns = 0'"):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, body in (("iverilog", iverilog), ("vvp", vvp)):
        path = folder / name
        path.write_text(f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
    return f"{folder}:/bin:/usr/bin"


def test_known_count():
    assert logic_bench.figure("failures", OUTPUT) == 3


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("failures = 3", "failures = x"),
    OUTPUT.replace("failures = 3", "failures = -3"),
    OUTPUT.replace("failures = 3", "failures: 3"),
    OUTPUT + "failures = 0\n",
])
def test_unreadable_count(text):
    with pytest.raises(CannotRun):
        logic_bench.figure("failures", text)


def test_other_name_ignored():
    with pytest.raises(CannotRun):
        logic_bench.figure("unknowns", OUTPUT)


def test_counter_passes(tmp_path):
    result = run_bench(tmp_path, os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknowns = 0"]


def test_missing_simulator(tmp_path):
    result = run_bench(tmp_path, "/nonexistent")
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("tools, message", [
    ({"iverilog": "echo 'syntax error' >&2; exit 2"}, "iverilog exited with 2"),
    ({"vvp": "echo 'failures = 0'; kill -SEGV $$"}, "vvp exited with -11"),
    ({"vvp": "echo 'unknowns = 0'"}, "'failures = N' 0 times"),
])
def test_broken_run(tmp_path, tools, message):
    result = run_bench(tmp_path, fake_tools(tmp_path, **tools))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
