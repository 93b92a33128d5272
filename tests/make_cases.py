#!/usr/bin/env python3
"""Writes the self-made waveforms in tests/cases/ (run by hand; the files are committed)."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent / "cases"
SIGNAL_HZ = 100e3
COUNTER_HZ = 10e6 / 256


def write(name, columns, time):
    rows = []
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{moment:.9e} {column[index]:.9e}" for column in columns))
    (HERE / name).write_text("\n".join(rows) + "\n")
    print(f"wrote tests/cases/{name}")


def main():
    # uneven steps, as ngspice writes them
    steps = np.random.default_rng(7).uniform(10e-9, 30e-9, 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 60e-6]
    source = 0.005 * np.sin(2 * math.pi * SIGNAL_HZ * time)
    output = (0.5 + 20.0 * source - 0.002 * np.exp(-time / 160e-6)
              + 0.1e-3 * np.sin(2 * math.pi * 3 * COUNTER_HZ * time + 0.4)
              + 0.02e-3 * np.sin(2 * math.pi * 11 * COUNTER_HZ * time))
    write("main_gain20_line0p1pct.txt", [output, source], time)
    distorted = 0.1 * np.sin(2 * math.pi * SIGNAL_HZ * time) + 0.1e-3 * np.sin(2 * math.pi * 2 * SIGNAL_HZ * time) \
        + 0.05e-3 * np.sin(2 * math.pi * 3 * SIGNAL_HZ * time + 1.0)
    write("thd_minus59dbc.txt", [distorted + 0.5], time)
    (HERE / "garbled_wave.txt").write_text("0.0 0.5 0.0 0.0\n1e-9 0.5 1e-9 nan?\n")
    print("wrote tests/cases/garbled_wave.txt")


if __name__ == "__main__":
    main()
