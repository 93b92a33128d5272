#!/usr/bin/env python3
"""Rejection and noise curves over corners."""

import argparse
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VECTORS = {"cmrr_sweep": "cmrr", "psrr_sweep": "psrr", "noise_sweep": "density"}
BAND = (10e3, 1e6)


class CurveError(Exception):
    pass


def read_wrdata(path, vector):
    """Frequency and values of one vector that ngspice's wrdata wrote with wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path} is empty")
    if lines[0].split() != ["frequency", vector]:
        raise CurveError(f"{path}: header {lines[0].strip()!r}, expected frequency and {vector}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != 2:
            raise CurveError(f"{path}: line {number} is not two numbers: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} points, at least 2 needed")

    frequency, value = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
        raise CurveError(f"{path}: a value is not finite")
    if np.any(frequency <= 0) or np.any(value <= 0):
        raise CurveError(f"{path}: a frequency or value is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise CurveError(f"{path}: frequencies do not rise")
    return frequency, value


def value_at(frequency, value, point):
    """The curve at one frequency, interpolated on log-log axes."""
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise CurveError(f"{point:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(value))))


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high.

    Each step is taken as a power law, which is exact for white and 1/f noise.
    """
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([value_at(frequency, density, point) for point in points]) ** 2

    total = 0.0
    for f0, f1, s0, s1 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def corner_figures(cmrr, psrr, noise):
    """The datasheet figures of one corner, from its three curves as (frequency, value)."""
    figures = {}
    for point, label in ((10e3, "10k"), (100e3, "100k"), (1e6, "1m")):
        figures[f"cmrr_{label}_db"] = 20 * math.log10(value_at(*cmrr, point))
    for point, label in ((10e3, "10k"), (1e6, "1m")):
        figures[f"psrr_{label}_db"] = 20 * math.log10(value_at(*psrr, point))
    for point, label in ((1e3, "1k"), (10e3, "10k"), (100e3, "100k"), (1e6, "1m")):
        figures[f"noise_{label}_nv"] = value_at(*noise, point) * 1e9
    figures["noise_band_uvrms"] = integrated_noise(*noise, *BAND) * 1e6
    return figures


def read_record(folder, name):
    path = folder / name
    return path.read_text().strip() if path.is_file() else None


def netlist_words(config):
    """Which cells are simulated from layout, read from the models configuration."""
    path = Path(config)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    project = tomllib.loads(path.read_text())
    cells = project.get("library", {}).get("cells")
    if not cells:
        raise CurveError(f"{path} lists no library cells")
    drawn = [cell["name"] for cell in project.get("cell", []) if cell.get("layout")]
    schematic = [cell for cell in cells if cell not in drawn]
    if not drawn:
        return f"every cell ({', '.join(schematic)}) as a schematic"
    return f"{', '.join(drawn)} from its extracted layout and {', '.join(schematic)} as schematics"


def plot(curves, path, ylabel, scale, logarithmic):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.axvspan(*BAND, color="0.92", lw=0)
    for corner, (frequency, value) in curves.items():
        shown = scale(value)
        if logarithmic:
            axis.loglog(frequency, shown, label=corner, lw=1.2)
        else:
            axis.semilogx(frequency, shown, label=corner, lw=1.2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_xlim(10, 100e6)
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    size = Path(path).stat().st_size
    print(f"plot_curves: wrote {path} ({size / 1024:.0f} kB)")
    if size > 60 * 1024:
        raise CurveError(f"{path} is {size / 1024:.0f} kB, more than 60 kB")


def runs_table(runs, corners):
    lines = ["| bench | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for bench in VECTORS:
        cells = []
        for corner in corners:
            commit = read_record(runs / bench / corner, "commit") or "commit not recorded"
            seconds = read_record(runs / bench / corner, "seconds")
            cells.append(f"{commit}, {seconds} s" if seconds else commit)
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


def wrap(text):
    return textwrap.fill(text, 110).splitlines()


def decibels(value):
    return 20 * np.log10(value)


def nanovolts(value):
    return value * 1e9


def write_table(path, figures, runs, netlist):
    corners = list(figures)
    lines = [
        "# Rejection and noise curves",
        "",
        *wrap("This file is generated by scripts/plot_curves.py from the runs below, each given as the commit that "
              "it ran on and its run time. You can run the sweeps again and rewrite it with `make curves`."),
        "",
        *runs_table(runs, corners),
        "",
        *wrap("Each run is one ngspice sweep from 10 Hz to 100 MHz of a deck in benches/curves/ at one corner, "
              f"without mismatch, with {netlist}. The curves are in doc/cmrr.png, doc/psrr.png and doc/noise.png."),
        "",
        "## Rejection",
        "",
        *wrap("CMRR is the differential gain over the common-mode gain with the electrodes 10% apart, and PSRR is "
              "the differential gain over the gain from the supply. Both are in dB."),
        "",
        "| corner | CMRR 10 kHz | CMRR 100 kHz | CMRR 1 MHz | PSRR 10 kHz | PSRR 1 MHz |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figure in figures.items():
        values = [figure[key] for key in ("cmrr_10k_db", "cmrr_100k_db", "cmrr_1m_db", "psrr_10k_db", "psrr_1m_db")]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    lines += [
        "",
        "## Input noise",
        "",
        *wrap("Densities are in nV/rtHz, from .noise with noiseless electrodes. The last column is the density "
              "integrated from 10 kHz to 1 MHz, in uVrms."),
        "",
        "| corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 kHz to 1 MHz |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figure in figures.items():
        values = [figure[key] for key in ("noise_1k_nv", "noise_10k_nv", "noise_100k_nv", "noise_1m_nv")]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in values)
                     + f" | {figure['noise_band_uvrms']:.2f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"plot_curves: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/curves", help="folder holding BENCH/CORNER/BENCH.txt for each sweep")
    parser.add_argument("--doc", default="doc", help="folder for the plots and curves.md")
    parser.add_argument("--config", default="signoff/tiara_bioz.toml", help="models configuration of the runs")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args(argv)
    runs, doc = Path(arguments.runs), Path(arguments.doc)

    try:
        # Read every curve
        curves = {bench: {} for bench in VECTORS}
        for bench, vector in VECTORS.items():
            for corner in arguments.corners:
                curves[bench][corner] = read_wrdata(runs / bench / corner / f"{bench}.txt", vector)
                print(f"plot_curves: read {len(curves[bench][corner][0])} points of {bench} at {corner}")

        # Take the figures of each corner
        figures = {}
        for corner in arguments.corners:
            figures[corner] = corner_figures(*(curves[bench][corner] for bench in VECTORS))
            print(f"plot_curves: {corner}: " + ", ".join(f"{key}={value:.4g}" for key, value in figures[corner].items()))

        # Draw the plots and the table
        netlist = netlist_words(arguments.config)
        doc.mkdir(parents=True, exist_ok=True)
        plot(curves["cmrr_sweep"], doc / "cmrr.png", "CMRR (dB)", decibels, False)
        plot(curves["psrr_sweep"], doc / "psrr.png", "PSRR, input-referred (dB)", decibels, False)
        plot(curves["noise_sweep"], doc / "noise.png", "input noise (nV/rtHz)", nanovolts, True)
        write_table(doc / "curves.md", figures, runs, netlist)
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
