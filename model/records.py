#!/usr/bin/env python3
"""TIARA-BIOZ model records."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tiara  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DECADES = [1, 10, 50, 100, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]


class RecordError(Exception):
    pass


def load(folder, corner):
    path = Path(folder) / corner / "model.json"
    if not path.is_file():
        raise RecordError(f"{path}: missing; run make model-records")
    try:
        record = json.loads(path.read_text())
        parameters = tiara.Parameters.from_dict(record["parameters"])
        curves = record["curves"]
        frequency = np.array(curves["frequency"])
        whole = np.array(curves["whole"][0]) + 1j * np.array(curves["whole"][1])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: can't read it ({error})") from None
    if record.get("corner") != corner:
        raise RecordError(f"{path}: written at corner {record.get('corner')!r}, not {corner}")
    if record.get("gain_hi") != 0:
        raise RecordError(f"{path}: written at gain_hi {record.get('gain_hi')!r}; the records are of gain 20")
    if not curves.get("transfer"):
        raise RecordError(f"{path}: has no DC transfers; it comes from the model bench, not model_records")
    return record, parameters, frequency, whole


def complex_curve(curves, name):
    return np.array(curves[name][0]) + 1j * np.array(curves[name][1])


def transfer(curves):
    """Output against input, composed from the two stages' DC transfers."""
    t = curves["transfer"]
    vin, di = np.array(t["vin"]), np.array(t["di"])
    di_out, vout = np.array(t["di_out"]), np.array(t["vout"])
    if np.any(np.diff(di) <= 0) and np.any(np.diff(di) >= 0):
        raise RecordError("the input stage's transfer is not monotonic")
    order = np.argsort(di_out)
    return vin, np.interp(di, di_out[order], vout[order])


def linearity(vin, vout, low=0.3, high=0.7):
    """Largest deviation from the straight line through the output range, and the THD of a 200 mVpp sine."""
    inside = (vout >= low) & (vout <= high)
    if inside.sum() < 5:
        raise RecordError("the composed transfer has fewer than five points in the output range")
    slope, offset = np.polyfit(vin[inside], vout[inside], 1)
    error = vout[inside] - (slope * vin[inside] + offset)
    middle = float(np.interp(0.5, vout, vin))
    phase = np.linspace(0, 2 * math.pi, 512, endpoint=False)
    swing = 0.1 / slope
    wave = np.interp(middle + swing * np.sin(phase), vin, vout)
    spectrum = np.abs(np.fft.rfft(wave)) / len(phase) * 2
    thd = math.sqrt(float(np.sum(spectrum[2:6] ** 2))) / spectrum[1]
    return slope, float(np.max(np.abs(error))), 20 * math.log10(thd)


def plot(records, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=90, sharex=True)
    for corner, (record, parameters, frequency, whole) in records.items():
        model = tiara.gain(parameters, frequency)
        line, = magnitude.semilogx(frequency, 20 * np.log10(np.abs(model)), label=f"{corner} model")
        magnitude.semilogx(frequency[::4], 20 * np.log10(np.abs(whole[::4])), "o", markersize=2.5,
                           color=line.get_color())
        band = frequency <= 2e7
        phase.semilogx(frequency[band], np.degrees(np.unwrap(np.angle(model[band]))), color=line.get_color())
        phase.semilogx(frequency[band][::4], np.degrees(np.unwrap(np.angle(whole[band])))[::4], "o", markersize=2.5,
                       color=line.get_color())
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-10, 30)
    magnitude.legend(fontsize=7, ncol=2, title="lines model, dots transistors", title_fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def report(records, source):
    columns = ["figure"] + list(records)

    def row(name, values, form):
        return [name] + [form.format(value) for value in values]

    every = {corner: value for corner, value in records.items()}
    parameters = {corner: value[1] for corner, value in every.items()}
    figures = {corner: value[0]["figures"] for corner, value in every.items()}

    fitted = [
        row("R unit (Ohm)", [p.r_unit for p in parameters.values()], "{:.1f}"),
        row("tracking of Mi sources", [p.tracking_in for p in parameters.values()], "{:.4f}"),
        row("tail copy ratio", [p.copy_ratio for p in parameters.values()], "{:.4f}"),
        row("output ratio", [p.output_ratio for p in parameters.values()], "{:.4f}"),
        row("output tail conductance (nS)", [1e9 * p.g_tail for p in parameters.values()], "{:.0f}"),
        row("loop A DC gain", [p.loop_a.dc_gain for p in parameters.values()], "{:.0f}"),
        row("loop A first pole (Hz)", [p.loop_a.poles_hz[0] for p in parameters.values()], "{:.0f}"),
        row("loop B DC gain", [p.loop_b.dc_gain for p in parameters.values()], "{:.0f}"),
        row("loop B first pole (Hz)", [p.loop_b.poles_hz[0] for p in parameters.values()], "{:.0f}"),
        row("servo OTA Gm_s (nA/V)", [1e9 * p.gm_servo for p in parameters.values()], "{:.1f}"),
        row("integrator capacitance (pF)", [1e12 * p.c_integrator for p in parameters.values()], "{:.2f}"),
        row("integrator DC gain (dB)", [20 * math.log10(tiara.integrator_gain(p)) for p in parameters.values()], "{:.1f}"),
        row("correction pair Gm_i (uA/V)", [1e6 * p.gm_correction for p in parameters.values()], "{:.0f}"),
        row("R2/2 + 1/gm_Mo (Ohm)", [abs(p.r_inject) for p in parameters.values()], "{:.0f}"),
    ]

    response = []
    for point in DECADES:
        model = [abs(tiara.gain(p, point)) for p in parameters.values()]
        whole = []
        for record, p, frequency, values in every.values():
            index = int(np.argmin(np.abs(np.log10(frequency / point))))
            whole.append(abs(values[index]))
        response.append([f"{point:g}"] + [f"{m:.3f} / {w:.3f}" for m, w in zip(model, whole)])

    summary = [
        row("gain at 100 kHz, model (V/V)", [f["gain_100k"] for f in figures.values()], "{:.3f}"),
        row("gain at 100 kHz, transistors (V/V)", [f["transistor_gain_100k"] for f in figures.values()], "{:.3f}"),
        row("difference (dB)", [f["gain_diff_db"] for f in figures.values()], "{:.4f}"),
        row("gain at 10 kHz, model (V/V)", [f["gain_10k"] for f in figures.values()], "{:.3f}"),
        row("gain at 10 kHz, transistors (V/V)", [f["transistor_gain_10k"] for f in figures.values()], "{:.3f}"),
        row("high-pass corner, Gm_s Gm_i R/(2 pi C) (Hz)", [f["hp_corner_hz"] for f in figures.values()], "{:.0f}"),
        row("lower -3 dB corner (Hz)", [f["lower_corner_hz"] for f in figures.values()], "{:.0f}"),
        row("50 Hz rejection, model (dB)", [f["rej_50hz_db"] for f in figures.values()], "{:.1f}"),
        row("50 Hz rejection, transistors (dB)", [f["transistor_rej_50hz_db"] for f in figures.values()], "{:.1f}"),
        row("upper -3 dB corner, model (MHz)", [f["bw_mhz"] for f in figures.values()], "{:.2f}"),
        row("upper -3 dB corner, transistors (MHz)", [f["transistor_bw_mhz"] for f in figures.values()], "{:.2f}"),
        row("CMRR at 100 kHz, no mismatch (dB)", [f["cmrr_100k_db"] for f in figures.values()], "{:.1f}"),
        row("PSRR at 10 kHz (dB)", [f["psrr_10k_db"] for f in figures.values()], "{:.1f}"),
        row("PSRR at 1 MHz (dB)", [f["psrr_1m_db"] for f in figures.values()], "{:.1f}"),
        row("input noise at 100 kHz (nV/rtHz)", [f["noise_100k_nv"] for f in figures.values()], "{:.1f}"),
        row("fit error of loop A up to 1 MHz (%)", [value[0]["checks"]["loop_a_fit_error_pct"] for value in every.values()], "{:.2f}"),
        row("fit error of loop B up to 1 MHz (%)", [value[0]["checks"]["loop_b_fit_error_pct"] for value in every.values()], "{:.2f}"),
        row("fit error of the servo path up to 200 kHz (%)", [value[0]["checks"]["servo_fit_error_pct"] for value in every.values()], "{:.2f}"),
    ]

    sweeps = []
    for point in (1e3, 1e4, 1e5, 1e6, 1e7):
        cells = []
        for record, p, frequency, values in every.values():
            curves = record["curves"]
            supply = tiara.psrr(p, frequency, complex_curve(curves, "supply_in"), complex_curve(curves, "supply_out"))
            noise_frequency = np.array(curves["noise_frequency"])
            noise = tiara.input_noise(p, noise_frequency, np.array(curves["noise_in"]), np.array(curves["noise_out"]))
            cells.append("{:.1f} / {:.1f} / {:.1f}".format(
                20 * math.log10(tiara.cmrr(p, point)),
                20 * math.log10(float(np.interp(math.log10(point), np.log10(frequency), supply))),
                1e9 * float(np.interp(math.log10(point), np.log10(noise_frequency), noise))))
        sweeps.append([f"{point:g}"] + cells)

    linear = []
    for corner, (record, p, frequency, whole) in every.items():
        vin, vout = transfer(record["curves"])
        slope, error, thd = linearity(vin, vout)
        linear.append([corner, f"{slope:.3f}", f"{1e3 * error:.2f}", f"{100 * error / 0.4:.2f}", f"{thd:.1f}"])

    return f"""# Model records

Generated by model/records.py from the model_records bench (`make model-records`), {source}. Every figure here is
the model's at gain 20, fitted to block simulations at the corner, with the input core from its extracted layout and
the other blocks from their schematics. The transistor figures beside them are the whole amplifier's ac deck that
the same bench runs.

## Fitted parameters

{table(columns, fitted)}

## Main figures

{table(columns, summary)}

## Gain against frequency, model / transistors (V/V)

{table(["Hz"] + list(records), response)}

## CMRR (dB) / input-referred PSRR (dB) / input noise (nV/rtHz) of the model

{table(["Hz"] + list(records), sweeps)}

The model's CMRR has no mismatch: it is the input stage's own conversion of common mode with the electrodes
10% apart. Its noise adds the input stage's input-referred noise and the output stage's, referred through the
input transconductance; the servo's integrator is held, so its OTA adds nothing.

## Linearity over the output range, 0.3 to 0.7 V

{table(["corner", "DC gain (V/V)", "largest deviation (mV)", "of the 0.4 V range (%)", "THD of 200 mVpp, static (dBc)"], linear)}

The DC transfers of the two stages are composed, so the deviation is static. It leaves out the servo, which
holds the output's DC level, and every dynamic term.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with CORNER/model.json for each corner")
    parser.add_argument("--doc", default="doc", help="folder for model.md and model_gain.png")
    parser.add_argument("--source", default="runs of the working tree", help="the runs, for the page's first line")
    arguments = parser.parse_args(argv)
    try:
        records = {}
        for corner in CORNERS:
            print(f"records: reading {corner}", flush=True)
            records[corner] = load(arguments.runs, corner)
        page = report(records, arguments.source)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (Path(arguments.doc) / "model.md").write_text(page)
    print(f"records: wrote {Path(arguments.doc) / 'model.md'}")
    plot(records, Path(arguments.doc) / "model_gain.png")
    print(f"records: wrote {Path(arguments.doc) / 'model_gain.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
