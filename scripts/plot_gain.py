#!/usr/bin/env python3
"""Plots the differential gain of the ac bench at each corner of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/tiara_bioz/spec/ac", help="folder of the ac bench's runs")
    parser.add_argument("--out", default="doc/gain.png")
    arguments = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = Path(arguments.runs) / corner / "ac_gain.txt"
        if not path.is_file():
            print(f"plot_gain: {path} is missing; run the sign-off first", file=sys.stderr)
            return 1
        data = np.loadtxt(path)
        print(f"plot_gain: read {len(data)} points at {corner}")
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=corner)

    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(0, 30)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot_gain: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
