"""Tests of the small-signal model and the reading of its bench's simulations."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import tiara  # noqa: E402


def ideal(**changes):
    """An amplifier with stiff loops, 1 kOhm units and a 1 kHz servo corner."""
    values = dict(
        r_unit=1000.0, tracking_in=1.0, output_ratio=1.0, divider_ratio=1.0, copy_ratio=1.0, g_tail=0.0,
        loop_a=tiara.Loop(1e9, [1e12]), loop_b=tiara.Loop(1e9, [1e12]),
        r_inject=-2500.0, gm_servo=1e-7, g_integrator=1e-15, c_integrator=20e-12,
        gm_correction=2 * math.pi * 20e-12 * 1e3 / (1e-7 * 2500),
        servo_shape=tiara.Loop(1.0, [1e15]), g_common=1e-9, c_common=0.0)
    values.update(changes)
    return tiara.Parameters(**values)


# known answers
def test_midband_gain_is_the_unit_ratio():
    print("model: midband gain of an ideal amplifier")
    assert abs(abs(tiara.gain(ideal(), 1e5)) - 20) < 0.01
    assert abs(abs(tiara.gain(ideal(r_unit=2000.0), 1e5)) - 20) < 0.01


def test_ratios_scale_the_gain():
    assert abs(abs(tiara.gain(ideal(copy_ratio=0.99), 1e5)) - 19.8) < 0.01
    assert abs(abs(tiara.gain(ideal(output_ratio=1.02), 1e5)) - 20.4) < 0.01
    assert abs(abs(tiara.gain(ideal(tracking_in=0.5), 1e5)) - 10) < 0.01


def test_finite_loop_gain():
    flat = tiara.Loop(100.0, [1e12])
    assert abs(abs(tiara.gain(ideal(loop_a=flat), 1e5)) - 20 * 100 / 101) < 0.01
    assert abs(abs(tiara.gain(ideal(loop_b=flat), 1e5)) - 20 * 100 / 101) < 0.01


def test_gain_80_divides_fb_and_keeps_the_corner():
    print("model: gain 80 through a quarter divider")
    quarter = ideal(divider_ratio=0.25)
    assert abs(abs(tiara.gain(quarter, 1e5)) - 80) < 0.04
    assert abs(tiara.lower_corner_hz(quarter) / tiara.lower_corner_hz(ideal()) - 1) < 0.001
    # the trimmed string reads 10.0 kOhm over 40.474 kOhm
    trimmed = ideal(divider_ratio=10.0 / 40.474)
    assert abs(abs(tiara.gain(trimmed, 1e5)) - 80.948) < 0.04
    # the output tails see fb's swing, not out's
    leaky = 1 / (1 + 1e-5 * 2500)
    assert abs(abs(tiara.gain(ideal(g_tail=1e-5), 1e5)) - 20 * leaky) < 0.01
    assert abs(abs(tiara.gain(ideal(g_tail=1e-5, divider_ratio=0.25), 1e5)) - 80 * leaky) < 0.04


def test_crossover():
    assert abs(tiara.Loop(100.0, [1e3]).crossover_hz() / (1e3 * math.sqrt(100 ** 2 - 1)) - 1) < 1e-6
    with pytest.raises(ValueError):
        tiara.Loop(0.5, [1e3]).crossover_hz()


def test_highpass_corner():
    p = ideal()
    assert abs(tiara.highpass_corner_hz(p) - 1e3) < 1
    assert abs(tiara.lower_corner_hz(p) / 1e3 - 1) < 0.01
    expected = 20 / math.sqrt(1 + 0.1 ** 2)
    assert abs(abs(tiara.gain(p, 1e4)) - expected) < 0.01
    # a tenth of the capacitor moves the corner tenfold
    assert abs(tiara.lower_corner_hz(ideal(c_integrator=2e-12)) / 1e4 - 1) < 0.01


def test_servo_feedback_is_negative():
    p = ideal()
    assert np.real(tiara.servo_loop(p, 1.0)) > 0
    assert abs(tiara.gain(p, 50)) < abs(tiara.gain(p, 1e4)) / 10
    flipped = ideal(r_inject=2500.0)
    assert np.real(tiara.servo_loop(flipped, 1.0)) < 0


def test_integrator_gain_sets_the_floor():
    p = ideal(g_integrator=1e-9)
    assert abs(tiara.integrator_gain(p) - 100) < 1e-6
    floor = 20 / (1 + 1e-7 * p.gm_correction * 2500 / 1e-9)
    assert abs(abs(tiara.gain(p, 1e-4)) / floor - 1) < 0.01


def test_cmrr_and_noise():
    p = ideal(g_common=8e-3 * 1e-4)
    assert abs(20 * math.log10(tiara.cmrr(p, 1e5)) - 80) < 0.1
    noise = tiara.input_noise(p, np.array([1e5]), np.array([3e-9]), np.array([4e-9 * 8e-3]))
    assert abs(noise[0] - 5e-9) < 1e-11


def test_fit_recovers_a_loop():
    print("model: fitting a known loop gain")
    known = tiara.Loop(1000.0, [1e3, 2e7], [-5e7])
    frequency = np.logspace(0, 8, 161)
    fitted, error = tiara.fit_loop(frequency, known(frequency), poles=2, zeros=1, top=1e6)
    assert abs(fitted.dc_gain / 1000 - 1) < 0.01
    assert abs(fitted.poles_hz[0] / 1e3 - 1) < 0.02
    assert error < 0.01


def test_fit_refuses_a_wrong_sense():
    frequency = np.logspace(0, 8, 161)
    with pytest.raises(ValueError):
        tiara.fit_loop(frequency, -tiara.Loop(1000.0, [1e3, 2e7])(frequency))


# missing and garbled inputs
def test_parameters_round_trip_and_refuse_gaps():
    values = ideal().as_dict()
    assert tiara.Parameters.from_dict(values).copy_ratio == 1.0
    missing = dict(values)
    del missing["c_integrator"]
    with pytest.raises(ValueError):
        tiara.Parameters.from_dict(missing)
    with pytest.raises(ValueError):
        tiara.Parameters.from_dict({**values, "gm_servo": float("nan")})


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "input.txt"
    path.write_text("1 2 3\n4 5\n")
    with pytest.raises((bench.BenchError, ValueError)):
        bench.read_complex(path, 1)
    path.write_text("".join(f"{f} 1 0\n" for f in range(1, 20)))
    with pytest.raises(bench.BenchError):
        bench.read_complex(path, 2)
    with pytest.raises(bench.BenchError):
        bench.read_complex(tmp_path / "absent.txt", 1)


def test_missing_printed_value_fails():
    log = "s3 = 1.14\ns4 = 1.14\n"
    assert bench.printed(log, ["s3", "s4"], "whole")["s3"] == 1.14
    with pytest.raises(bench.BenchError):
        bench.printed(log, ["s3", "e1"], "whole")
    with pytest.raises(bench.BenchError):
        bench.printed("s3 = nan-ish\n", ["s3"], "whole")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "signoff" in result.stderr


def test_range_setting():
    print("model: reading gain_hi")
    assert bench.range_setting({}) == 0
    assert bench.range_setting({"SIGNOFF_GAIN_HI": "0"}) == 0
    assert bench.range_setting({"SIGNOFF_GAIN_HI": "1"}) == 1
    assert bench.range_setting({"SIGNOFF_GAIN_HI": "1.0"}) == 1
    for garbled in ("2", "0.5", "high", ""):
        with pytest.raises(bench.BenchError):
            bench.range_setting({"SIGNOFF_GAIN_HI": garbled})


def test_decks_carry_the_range(monkeypatch):
    print("model: decks at gain 80")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.output_deck(1.8, 1, 150e-6)
    assert ".param gain_hi=1\n" in deck
    assert "Xrange gsel 0 range_select level={gain_hi}" in deck
    assert "Xdiv out vref fbd gsel nbias vdd 0 fb_div" in deck
    assert "Xb e1 e2 out gsel nbias vdd 0 amp_b" in deck
    assert "Xservo fb vref e1 e2 nbias vdd 0 servo" in deck
    assert "Xout fb vref s3 s4 e1 e2 nbias vdd 0 gm_out" in deck
    assert ".param gain_hi=0\n" in bench.output_deck(1.8, 0, 150e-6)
    whole = bench.whole_deck(1.8, 1)
    assert "Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz" in whole
    assert "Xdiv out vref fb gain_hi nbias vdd vss fb_div" in whole
    first, second = bench.linearity_decks(1.8, 1, 1.1, 1.1, 150e-6)
    assert "dc vdiff -0.00375 0.00375 6.25e-05" in first
    assert "dc idiff -3.25e-05 3.25e-05 5e-07" in second
