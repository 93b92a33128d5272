"""Tests of the long spectrum's figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_spectrum  # noqa: E402


def write_wave(path, duration, counter_amplitude, second=0.0):
    time = np.arange(0, duration, 5e-9)
    output = 0.1 * np.sin(2 * math.pi * 1e5 * time) + second * np.sin(2 * math.pi * 2e5 * time)
    output += counter_amplitude * np.sin(2 * math.pi * 5 * 1e7 / 256 * time + 0.3)
    output += 0.005 * np.exp(-time / 130e-6)
    source = 0.005 * np.sin(2 * math.pi * 1e5 * time)
    np.savetxt(path, np.column_stack([time, output, time, source]))


def test_known_lines(tmp_path, capsys):
    print("spectrum: a sine with a counter line at 195 kHz, a second harmonic and a settling tail")
    path = tmp_path / "long_wave.txt"
    write_wave(path, 660e-6, 1e-5, second=1e-3)
    assert plot_spectrum.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert abs(float(printed["out_amplitude_mv"]) - 100) < 0.5
    assert abs(float(printed["counter_line_pct"]) - 0.01) < 0.0005
    assert abs(float(printed["counter_line_khz"]) - 195.3125) < 0.01
    assert abs(float(printed["hd2_dbc"]) + 40) < 0.2


def test_short_run_fails(tmp_path):
    path = tmp_path / "long_wave.txt"
    write_wave(path, 60e-6, 1e-5)
    assert plot_spectrum.main([str(path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "long_wave.txt"
    path.write_text("0 0.5 0 0\n1e-9 oops 1e-9 0\n" * 20)
    assert plot_spectrum.main([str(path)]) == 1
    assert plot_spectrum.main([str(tmp_path / "absent.txt")]) == 1
