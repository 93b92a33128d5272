# Tests of the rejection and noise curves

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_curves  # noqa: E402

CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(1, 8, 141)


def write_wrdata(path, vector, frequency, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [f" frequency         {vector}"] + [f" {f:.10e}  {v:.10e}" for f, v in zip(frequency, value)]
    path.write_text("\n".join(rows) + "\n")


def white(density):
    return SWEEP, np.full_like(SWEEP, density)


def test_three_point_cmrr():
    frequency, cmrr = plot_curves.read_wrdata(CASES / "cmrr_three_points.txt", "cmrr")
    decibels = [20 * math.log10(plot_curves.value_at(frequency, cmrr, point)) for point in (1e4, 1e5, 1e6)]
    print(decibels)
    assert decibels == pytest.approx([100, 80, 60], abs=1e-9)
    # halfway on a log axis, the straight line gives 90 dB
    assert 20 * math.log10(plot_curves.value_at(frequency, cmrr, math.sqrt(1e9))) == pytest.approx(90, abs=1e-9)


def test_corner_figures_from_known_curves():
    cmrr = plot_curves.read_wrdata(CASES / "cmrr_three_points.txt", "cmrr")
    psrr = (np.array([1e3, 1e7]), np.array([1e4, 1e0]))
    noise = (SWEEP, 20e-9 * np.sqrt(1 + 1e4 / SWEEP))
    figures = plot_curves.corner_figures(cmrr, psrr, noise)
    print(figures)
    assert figures["cmrr_10k_db"] == pytest.approx(100)
    assert figures["cmrr_100k_db"] == pytest.approx(80)
    assert figures["cmrr_1m_db"] == pytest.approx(60)
    assert figures["psrr_10k_db"] == pytest.approx(60)
    assert figures["psrr_1m_db"] == pytest.approx(20)
    assert figures["noise_1k_nv"] == pytest.approx(20 * math.sqrt(11), rel=1e-3)
    assert figures["noise_10k_nv"] == pytest.approx(20 * math.sqrt(2), rel=1e-3)
    assert figures["noise_100k_nv"] == pytest.approx(20 * math.sqrt(1.1), rel=1e-3)
    # white part over 990 kHz and the 1/f part over two decades
    expected = 20e-9 * math.sqrt(990e3 + 1e4 * math.log(100))
    assert figures["noise_band_uvrms"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_integrated_white_and_flicker_noise():
    frequency = np.logspace(3, 7, 21)
    white_rms = plot_curves.integrated_noise(frequency, np.full(21, 10e-9), 10e3, 1e6)
    flicker_rms = plot_curves.integrated_noise(frequency, 100e-9 * np.sqrt(1e3 / frequency), 10e3, 1e6)
    print(white_rms, flicker_rms)
    assert white_rms == pytest.approx(10e-9 * math.sqrt(990e3), rel=1e-9)
    assert flicker_rms == pytest.approx(math.sqrt(1e-11 * math.log(100)), rel=1e-9)

    # bounds between the points of the sweep
    assert plot_curves.integrated_noise(frequency, np.full(21, 10e-9), 12e3, 0.9e6) == pytest.approx(
        10e-9 * math.sqrt(888e3), rel=1e-9)


def test_point_outside_the_sweep_fails():
    frequency, cmrr = plot_curves.read_wrdata(CASES / "cmrr_three_points.txt", "cmrr")
    with pytest.raises(plot_curves.CurveError):
        plot_curves.value_at(frequency, cmrr, 1e3)


@pytest.mark.parametrize("text", [
    "",
    " frequency cmrr\n",
    " frequency psrr\n 1e4 1e5\n 1e5 1e4\n",
    " frequency cmrr\n 1e4 1e5 3\n 1e5 1e4\n",
    " frequency cmrr\n 1e5 1e5\n 1e4 1e4\n",
    " frequency cmrr\n 1e4 -1e5\n 1e5 1e4\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "cmrr_sweep.txt"
    path.write_text(text)
    with pytest.raises(plot_curves.CurveError) as error:
        plot_curves.read_wrdata(path, "cmrr")
    print(error.value)


def test_garbled_case_and_missing_file_fail(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="line 3"):
        plot_curves.read_wrdata(CASES / "cmrr_garbled.txt", "cmrr")
    with pytest.raises(plot_curves.CurveError, match="missing"):
        plot_curves.read_wrdata(tmp_path / "none.txt", "cmrr")


def make_runs(runs):
    for index, corner in enumerate(plot_curves.CORNERS):
        shift = 1 + 0.1 * index
        write_wrdata(runs / "cmrr_sweep" / corner / "cmrr_sweep.txt", "cmrr", SWEEP, 1e9 / SWEEP * shift)
        write_wrdata(runs / "psrr_sweep" / corner / "psrr_sweep.txt", "psrr", SWEEP, 1e8 / SWEEP * shift)
        write_wrdata(runs / "noise_sweep" / corner / "noise_sweep.txt", "density", *white(10e-9 * shift))
        (runs / "cmrr_sweep" / corner / "commit").write_text("abc1234\n")
        (runs / "cmrr_sweep" / corner / "seconds").write_text("21\n")


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_whole_run_writes_plots_and_table(tmp_path, capsys):
    runs, doc = tmp_path / "runs", tmp_path / "doc"
    make_runs(runs)
    assert plot_curves.main(["--runs", str(runs), "--doc", str(doc), "--config", str(ROOT / "signoff" / "tiara_bioz.toml")]) == 0
    print(capsys.readouterr().out)

    for name in ("cmrr.png", "psrr.png", "noise.png"):
        assert png_size(doc / name) == (600, 360)
        assert (doc / name).stat().st_size < 60 * 1024
    text = (doc / "curves.md").read_text()
    assert "generated by scripts/plot_curves.py" in text
    assert "| cmrr_sweep | abc1234, 21 s |" in text
    assert "commit not recorded" in text
    # 1e9/f is 100 dB at 10 kHz, and white 10 nV/rtHz gives 9.95 uVrms
    assert "| tt | 100.0 | 80.0 | 60.0 | 80.0 | 40.0 |" in text
    assert "| tt | 10.0 | 10.0 | 10.0 | 10.0 | 9.95 |" in text
    assert "input_core from its extracted layout" in text


def test_whole_run_fails_on_a_garbled_or_missing_run(tmp_path, capsys):
    runs, doc = tmp_path / "runs", tmp_path / "doc"
    make_runs(runs)
    (runs / "psrr_sweep" / "ss_hot" / "psrr_sweep.txt").write_text(" frequency psrr\n 1e4 oops\n")
    assert plot_curves.main(["--runs", str(runs), "--doc", str(doc)]) == 1
    assert "psrr_sweep.txt" in capsys.readouterr().err

    (runs / "psrr_sweep" / "ss_hot" / "psrr_sweep.txt").unlink()
    assert plot_curves.main(["--runs", str(runs), "--doc", str(doc)]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (doc / "curves.md").exists()
