#!/usr/bin/env python3
"""Tone amplitudes from a transient written by ngspice's wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SIGNAL_HZ = 100e3
COUNTER_HZ = 10e6 / 256


class SpectrumError(Exception):
    pass


def read_wrdata(path):
    """Return time and the signal columns of a wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
    if len(rows) < 16:
        raise SpectrumError(f"{path}: only {len(rows)} rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() % 2:
        raise SpectrumError(f"{path}: rows are not time and value pairs of one width")
    data = np.array(rows)
    return data[:, 0], data[:, 1::2].T


def tones(time, signal, frequencies, start, stop):
    """Complex amplitudes (peak) of the given frequencies by a least-squares fit over [start, stop].

    The fit also takes an offset and a linear drift, so a slowly settling baseline
    does not leak into the tones."""
    if stop <= start or start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise SpectrumError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    grid = np.linspace(start, stop, max(4096, 8 * int(inside.sum())))
    values = np.interp(grid, time, signal)
    middle = (start + stop) / 2
    columns = [np.ones_like(grid), grid - middle]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.array(columns).T
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    cosines, sines = solution[2::2], solution[3::2]
    return cosines - 1j * sines


def main_figures(time, output, source, periods=1):
    """Gain and phase at the signal frequency over the last periods of the run.

    The phase is the magnitude of the output's angle against the source's, 0 to 180 degrees.
    The fit takes the signal's harmonics only, so a short run can be judged; the counter's
    lines are read from the long run (long_figures)."""
    stop = time[-1]
    start = stop - periods / SIGNAL_HZ
    harmonics = [SIGNAL_HZ * n for n in (1, 2, 3)]
    output_tones = tones(time, output, harmonics, start, stop)
    transfer = output_tones[0] / tones(time, source, harmonics, start, stop)[0]
    return {
        "gain": abs(transfer),
        "phase_deg": abs(math.degrees(np.angle(transfer))),
        "out_amplitude_mv": 1e3 * abs(output_tones[0]),
    }


def long_figures(time, output, source, periods=4):
    """Gain and phase over the last periods, and the largest counter line over whole counter periods."""
    stop = time[-1]
    counter_periods = math.floor((stop - time[0]) * COUNTER_HZ)
    if counter_periods < 1:
        raise SpectrumError("the run is shorter than one counter period")
    window = counter_periods / COUNTER_HZ
    harmonics = [SIGNAL_HZ * n for n in (1, 2, 3)]

    # Fit the counter lines together with the signal. Lines within half a bin of a
    # signal harmonic are left out, since the window can't tell them apart.
    lines = [k * COUNTER_HZ for k in range(1, 26)
             if all(abs(k * COUNTER_HZ - harmonic) > 0.5 / window for harmonic in harmonics)]
    start = stop - periods / SIGNAL_HZ
    transfer = tones(time, output, harmonics + lines, start, stop)[0] / tones(time, source, harmonics, start, stop)[0]

    amplitudes = np.abs(tones(time, output, harmonics + lines, stop - window, stop))
    fundamental = amplitudes[0]
    largest = int(np.argmax(amplitudes[len(harmonics):]))
    return {
        "gain": abs(transfer),
        "phase_deg": abs(math.degrees(np.angle(transfer))),
        "counter_line_pct": 100 * amplitudes[len(harmonics) + largest] / fundamental,
        "counter_line_khz": lines[largest] / 1e3,
        "out_amplitude_mv": 1e3 * fundamental,
    }


def thd_figures(time, output, periods=4, harmonics=5):
    stop = time[-1]
    amplitudes = np.abs(tones(time, output, [SIGNAL_HZ * n for n in range(1, harmonics + 1)], stop - periods / SIGNAL_HZ, stop))
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]
    return {"thd_dbc": 20 * math.log10(distortion), "out_amplitude_mv": 1e3 * amplitudes[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("main", "long", "thd"))
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.file
    try:
        time, columns = read_wrdata(path)
        if arguments.kind in ("main", "long"):
            if len(columns) != 2:
                raise SpectrumError(f"{path}: the main bench writes out and the source, {len(columns)} columns found")
            measure = main_figures if arguments.kind == "main" else long_figures
            figures = measure(time, columns[0], columns[1])
        else:
            figures = thd_figures(time, columns[0])
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
