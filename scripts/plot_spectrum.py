#!/usr/bin/env python3
"""Output spectrum of the long run."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spectrum import COUNTER_HZ, SIGNAL_HZ, SpectrumError, read_wrdata  # noqa: E402

COUNTER_PERIODS = 25


def spectrum(time, output, periods=COUNTER_PERIODS):
    """Frequencies and peak amplitudes of the output over the last whole counter periods.

    The window holds whole periods of the counter and the signal alike, so every line
    falls on a bin. A Hann window still keeps the servo's slow settling, which is not
    periodic in the window, from leaking into the counter's lines."""
    window = periods / COUNTER_HZ
    stop = time[-1]
    start = stop - window
    if start < time[0] - 1e-12:
        raise SpectrumError(f"the run lasts {1e6 * (stop - time[0]):.1f} us, less than the {1e6 * window:.0f} us window")
    count = 2 ** int(math.ceil(math.log2(window / 2e-9)))
    grid = start + np.arange(count) * window / count
    values = np.interp(grid, time, output)
    weights = np.hanning(count + 1)[:-1]
    amplitudes = np.abs(np.fft.rfft((values - values.mean()) * weights)) * 2 / weights.sum()
    return np.arange(len(amplitudes)) / window, amplitudes


def figures(frequency, amplitudes):
    resolution = frequency[1]

    def line(hz):
        return amplitudes[int(round(hz / resolution))]

    fundamental = line(SIGNAL_HZ)
    harmonics = {round(SIGNAL_HZ * n / resolution) for n in range(1, 11)}
    counter = [k * COUNTER_HZ for k in range(1, 52) if round(k * COUNTER_HZ / resolution) not in harmonics]
    largest = max(counter, key=line)
    # Search the band of use for other lines, clear of the signal's Hann skirts
    skirts = {index + step for index in harmonics for step in (-1, 0, 1)}
    others = [index for index in range(1, len(amplitudes))
              if index not in skirts and 1e4 <= frequency[index] <= 2e6]
    spur = max(others, key=lambda index: amplitudes[index])
    return {
        "out_amplitude_mv": 1e3 * fundamental,
        "counter_line_pct": 100 * line(largest) / fundamental,
        "counter_line_khz": largest / 1e3,
        "largest_other_dbc": 20 * math.log10(amplitudes[spur] / fundamental),
        "largest_other_khz": frequency[spur] / 1e3,
        "hd2_dbc": 20 * math.log10(line(2 * SIGNAL_HZ) / fundamental),
        "hd3_dbc": 20 * math.log10(line(3 * SIGNAL_HZ) / fundamental),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata file of the long run: time, output, time, source")
    parser.add_argument("--out", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        print(f"spectrum: reading {arguments.wave}", flush=True)
        time, columns = read_wrdata(arguments.wave)
        if len(columns) != 2:
            raise SpectrumError(f"{arguments.wave}: expected the output and the source, found {len(columns)} columns")
        frequency, amplitudes = spectrum(time, columns[0])
        results = figures(frequency, amplitudes)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if arguments.out:
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        keep = (frequency > 0) & (frequency <= 2e6)
        relative = 20 * np.log10(np.maximum(amplitudes[keep], 1e-12) / amplitudes[int(round(SIGNAL_HZ / frequency[1]))])
        figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
        axis.plot(frequency[keep] / 1e3, relative, linewidth=0.7)
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylabel("level (dBc)")
        axis.set_ylim(-160, 5)
        axis.grid(True, alpha=0.3)
        figure.tight_layout()
        figure.savefig(arguments.out)
        print(f"spectrum: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
