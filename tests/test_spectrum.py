# Tests of the transient spectrum measurement

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_main_gain_over_one_period():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    figures = spectrum.main_figures(time, output, source)
    print(figures)
    # one period can't part the 117 kHz line from the signal, so its 0.1% leaks in
    assert figures["gain"] == pytest.approx(20.0, rel=2e-3)
    assert "counter_line_pct" not in figures


def test_main_gain_of_a_short_run():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    short = time <= 15e-6
    figures = spectrum.main_figures(time[short], output[short], source[short])
    assert figures["gain"] == pytest.approx(20.0, rel=2e-3)


def test_long_gain_and_counter_line():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    figures = spectrum.long_figures(time, output, source)
    print(figures)
    assert figures["gain"] == pytest.approx(20.0, rel=1e-3)
    # the 117 kHz line is 0.1 mV against a 100 mV fundamental
    assert figures["counter_line_pct"] == pytest.approx(0.1, rel=0.05)
    assert figures["counter_line_khz"] == pytest.approx(3 * 39.0625, rel=1e-6)


def test_main_gain_sees_halved_and_inverted_output():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    halved = spectrum.main_figures(time, 0.5 + (output - 0.5) / 2, source)["gain"]
    inverted = spectrum.main_figures(time, 1.0 - output, source)["gain"]
    assert halved == pytest.approx(10.0, rel=3e-3)
    # a swapped sign keeps the magnitude, and the phase shows it
    assert inverted == pytest.approx(20.0, rel=2e-3)
    phase = np.angle(spectrum.tones(time, 1.0 - output, [1e5], 20e-6, time[-1])[0] /
                     spectrum.tones(time, output, [1e5], 20e-6, time[-1])[0])
    assert abs(abs(phase) - math.pi) < 1e-3


def test_main_phase_of_straight_output_is_zero():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    phase = spectrum.main_figures(time, output, source)["phase_deg"]
    print(f"phase {phase:.4f} deg")
    assert phase == pytest.approx(0.0, abs=0.05)


def test_main_phase_of_inverted_output_is_180():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    figures = spectrum.main_figures(time, 1.0 - output, source)
    print(f"phase {figures['phase_deg']:.4f} deg")
    assert figures["gain"] == pytest.approx(20.0, rel=2e-3)
    assert figures["phase_deg"] == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("delay, expected", [(0.5e-6, 18.0), (2e-6, 72.0), (7e-6, 108.0)])
def test_main_phase_of_delayed_output(delay, expected):
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")

    # Delay the output. Seven microseconds is 252 degrees of lag, which folds to 108.
    delayed = np.interp(time - delay, time, output)
    phase = spectrum.main_figures(time, delayed, source)["phase_deg"]
    print(f"output {delay * 1e6:g} us late: phase {phase:.4f} deg")
    assert phase == pytest.approx(expected, abs=0.05)


def test_main_phase_of_leading_output():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")

    # Delay the source instead, so the output leads by 18 degrees.
    delayed = np.interp(time - 0.5e-6, time, source)
    phase = spectrum.main_figures(time, output, delayed)["phase_deg"]
    print(f"output 0.5 us early: phase {phase:.4f} deg")
    assert phase == pytest.approx(18.0, abs=0.05)


def test_largest_counter_line_is_picked_in_either_order():
    time, (output, source) = spectrum.read_wrdata(CASES / "main_gain20_line0p1pct.txt")
    swapped = output + 0.3e-3 * np.sin(2 * math.pi * 11 * spectrum.COUNTER_HZ * time)
    figures = spectrum.long_figures(time, swapped, source)
    assert figures["counter_line_khz"] == pytest.approx(11 * 39.0625, rel=1e-6)
    assert figures["counter_line_pct"] == pytest.approx(0.32, rel=0.05)


def test_thd_known_answer():
    time, (output,) = spectrum.read_wrdata(CASES / "thd_minus59dbc.txt")
    figures = spectrum.thd_figures(time, output)
    expected = 20 * math.log10(math.hypot(0.1e-3, 0.05e-3) / 0.1)
    assert figures["thd_dbc"] == pytest.approx(expected, abs=0.1)


def test_missing_file_fails(tmp_path, capsys):
    assert spectrum.main(["main", str(tmp_path / "absent.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert spectrum.main(["thd", str(CASES / "garbled_wave.txt")]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_main_needs_two_columns(capsys):
    assert spectrum.main(["main", str(CASES / "thd_minus59dbc.txt")]) == 1
    assert "columns found" in capsys.readouterr().err


def test_long_needs_a_counter_period():
    time = np.linspace(0, 15e-6, 3000)
    signal = np.sin(2 * math.pi * spectrum.SIGNAL_HZ * time)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.long_figures(time, signal, signal)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-6, 100)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tones(time, np.sin(time), [1e5], -1e-6, 10e-6)
