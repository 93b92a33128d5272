#!/usr/bin/env python3
"""TIARA-BIOZ model bench."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tiara  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = "ac dec 20 1 100meg"
NOISE_SWEEP = "dec 10 10 100meg"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# deck fragments
def preamble(title, vdd, gain_hi):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n.param vdd={vdd}\n.param gain_hi={gain_hi}\n")


def supply():
    return ("Vsup vdd 0 dc {vdd} ac 0\nIbias vdd ibias 10u\nXbias ibias nbias vdd 0 bias\n"
            "Xrange gsel 0 range_select level={gain_hi}\n")


def reference(noisy=True):
    return "Vref vref_src 0 0.5\nRref vref_src vref 1k" + ("" if noisy else " noisy=0") + "\n"


R2_CHAIN = ("s3", "r2a", "r2b", "r2c", "r2d", "s4")


def input_stage(s3, s4, negative="srcn", loop="d2", noisy=True):
    """Electrodes, the input core and loop A's capacitor, with s3 and s4 held at the given levels."""
    quiet = "" if noisy else " noisy=0"
    return f"""Xep srcp inp electrode scale=1{quiet}
Xen {negative} inn electrode scale=1.1{quiet}
Xcore inp inn s3 s4 d2 {loop} nbias vdd 0 input_core
Xcomp d2 0 comp_a
Cw_d2 d2 0 30f
Vs3 s3 0 dc {s3} ac 0
Vs4 s4 0 dc {s4} ac 0 180
"""


def output_stage(divided="fb", noisy=True, r2_noiseless=None):
    """gm_out, amplifier B, the divider and the servo, with the integrator held so that the servo only loads e1 and e2.

    Mo1 and the servo sense fb, and the divider drives the node divided, which is fb itself
    unless a deck opens loop B there.
    R2 lies in the input core, so the output stage takes a copy of its five units between s3 and s4.
    The noise deck gives it as one noiseless resistor instead, because the input stage's noise
    deck holds s3 and s4 and so already carries R2's noise."""
    if r2_noiseless is None:
        r2 = "".join(f"XR2{index} {a} {b} 0 sky130_fd_pr__res_high_po_5p73 l=16.3\n"
                     for index, (a, b) in enumerate(zip(R2_CHAIN, R2_CHAIN[1:])))
    else:
        r2 = f"R2 s3 s4 {r2_noiseless:.6g} noisy=0\n"
    return reference(noisy) + r2 + f"""Xout fb vref s3 s4 e1 e2 nbias vdd 0 gm_out
Xb e1 e2 out gsel nbias vdd 0 amp_b
Xservo fb vref e1 e2 nbias vdd 0 servo
Xdiv out vref {divided} gsel nbias vdd 0 fb_div
Xload out 0 load
Ehold hold 0 xservo.vfix 0 1
Vholdp hold xservo.vintp dc 0
Vholdn hold xservo.vintn dc 0
Cw_s3 s3 0 100f
Cw_s4 s4 0 100f
Cw_e1 e1 0 60f
Cw_e2 e2 0 60f
Cw_out out 0 80f
Cw_fb fb 0 40f
Cw_gsel gsel 0 20f
Cw_vref vref 0 80f
Cw_nbias nbias 0 100f
"""


def top_level():
    """The tiara_bioz subcircuit without its includes, since the netlist brings the leaves."""
    lines = (ROOT / "cells" / "tiara_bioz.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def whole_deck(vdd, gain_hi):
    return preamble("TIARA-BIOZ model comparison, whole amplifier", vdd, gain_hi) + top_level() + f"""
Vsup supply 0 dc {{vdd}}
Xgrid supply vdda vssa vddl vssl grid
Ibias vdda ibias 10u
Vref vref_src vssa 0.5
Rref vref_src vref 1k
Xrange gsel vssa range_select level={{gain_hi}}
Vcm cm vssa dc 0.5
Vdp srcp cm dc 0 ac 0.5
Vdn srcn cm dc 0 ac 0.5 180
Xep srcp inp electrode scale=1
Xen srcn inn electrode scale=1.1
Xdut inp inn vref ibias gsel out vdda vssa tiara_bioz
Xload out vssa load

.control
op
let s3 = v(xdut.s3)-v(vssa)
let s4 = v(xdut.s4)-v(vssa)
let e1 = v(xdut.e1)-v(vssa)
let e2 = v(xdut.e2)-v(vssa)
let vout = v(out)-v(vssa)
let vfb = v(xdut.fb)-v(vssa)
print s3 s4 e1 e2 vout vfb
{SWEEP}
let h = (v(out)-v(vssa))/(v(srcp)-v(srcn))
wrdata whole.txt h
.endc
.end
"""


def input_deck(vdd, gain_hi, s3, s4):
    return preamble("TIARA-BIOZ model, input stage", vdd, gain_hi) + supply() + input_stage(s3, s4, loop="d2s") + """
Vcm cm 0 dc 0.5 ac 0
Vdp srcp cm dc 0 ac 0.5
Vdn srcn cm dc 0 ac 0.5 180

* loop A opened between d2 and d2s
Vprobe d2s d2 dc 0 ac 0
Iprobe 0 d2s dc 0 ac 0

* one resistor unit at the level of R1 and R2, in case the poly's resistance follows its bias to the substrate
""" + f"""Vru ru 0 dc {s3 + 0.005}
Vrl rl 0 dc {s3 - 0.005}
XRu ru rl 0 sky130_fd_pr__res_high_po_5p73 l=16.3

.control
op
let i3 = i(vs3)
let i4 = i(vs4)
let r_unit = 10m/(-i(vru))
print i3 i4 r_unit
{SWEEP}
let gm = (i(vs3)-i(vs4))/(v(srcp)-v(srcn))
let track = (v(xcore.s1)-v(xcore.s2))/(v(srcp)-v(srcn))
alter vdp acmag=0
alter vdn acmag=0
alter vprobe acmag=1
{SWEEP}
let tv = -v(d2)/v(d2s)
alter vprobe acmag=0
alter iprobe acmag=1
{SWEEP}
let ti = i(vprobe)/(1-i(vprobe))
let loop = (ac2.tv*ti-1)/(ac2.tv+ti+2)
alter iprobe acmag=0
alter vcm acmag=1
{SWEEP}
let gcm = (i(vs3)-i(vs4))/v(cm)
alter vcm acmag=0
alter vsup acmag=1
{SWEEP}
let gsup = (i(vs3)-i(vs4))/v(vdd)
alter vsup acmag=0
* drive s3 and s4 together, so that R2 inside the core carries no signal
alter vs3 acmag=0.5
alter vs4 acmag=0.5
alter vs4 acphase=0
{SWEEP}
let gtail = -(i(vs3)+i(vs4))/(v(s3)+v(s4))
wrdata input.txt ac1.gm ac3.loop ac4.gcm ac5.gsup ac6.gtail ac1.track
.endc
.end
"""


def output_deck(vdd, gain_hi, tail):
    return preamble("TIARA-BIOZ model, output stage", vdd, gain_hi) + supply() + output_stage(divided="fbd") + f"""
* output tails as ideal sources, their conductance comes from the input stage
It3 vdd s3 dc {tail} ac 0.5
It4 vdd s4 dc {tail} ac 0.5 180

* loop B opened at fb, after the divider
* The tap's 7.5 kOhm is not small against fb's gates above a few MHz, so the loop gain is
* taken from a voltage and a current injection together, as for loop A.
Vinj fb fbd dc 0 ac 0
Iinj 0 fb dc 0 ac 0

* current steered from e1 to e2
Ie1 e1 0 dc 0 ac 0
Ie2 e2 0 dc 0 ac 0 180

.control
op
let e1 = v(e1)
let e2 = v(e2)
let vout = v(out)
let vfb = v(fb)
print e1 e2 vout vfb
{SWEEP}
let zs = v(out)
let zf = v(fb)
let track = (v(s3)-v(s4))/(v(fb)-v(vref))
let ratio = (v(fb)-v(vref))/(v(out)-v(vref))
alter it3 acmag=0
alter it4 acmag=0
alter vinj acmag=1
{SWEEP}
let tv = -v(fbd)/v(fb)
alter vinj acmag=0
alter iinj acmag=1
{SWEEP}
let ti = i(vinj)/(1-i(vinj))
let loop = (ac2.tv*ti-1)/(ac2.tv+ti+2)
alter iinj acmag=0
alter ie1 acmag=0.5
alter ie2 acmag=0.5
{SWEEP}
let ze = v(fb)
alter ie1 acmag=0
alter ie2 acmag=0
alter vsup acmag=1
{SWEEP}
let psup = v(out)
wrdata output.txt ac1.zs ac3.loop ac4.ze ac5.psup ac1.track ac1.ratio ac1.zf
.endc
.end
"""


def servo_deck(vdd, gain_hi, e1, e2, fb):
    return preamble("TIARA-BIOZ model, servo", vdd, gain_hi) + supply() + reference() + f"""
Vfb fb 0 dc {fb} ac 1
Ve1 e1 0 dc {e1}
Ve2 e2 0 dc {e2}
Xservo fb vref e1 e2 nbias vdd 0 servo

* integrator nodes held at the fixed gate, then driven apart about it
Ehold hold 0 xservo.vfix 0 1
Vholdp hold xservo.vintp dc 0 ac 0
Vholdn hold xservo.vintn dc 0 ac 0 180

.control
op
{SWEEP}
let gms = -(i(vholdp)-i(vholdn))/2/v(fb)
alter vfb acmag=0
alter vholdp acmag=0.5
alter vholdn acmag=0.5
{SWEEP}
let vdiff = v(xservo.vintp)-v(xservo.vintn)
let y = (i(vholdp)-i(vholdn))/2/vdiff
let gmi = -(i(ve1)-i(ve2))/vdiff
wrdata servo.txt ac1.gms ac2.y ac2.gmi
.endc
.end
"""


def noise_decks(vdd, gain_hi, s3, s4, tail, r_unit):
    """Input-referred noise of each stage; .noise keeps the default solver."""
    first = preamble("TIARA-BIOZ model, input stage noise", vdd, gain_hi) + supply() + input_stage(s3, s4, negative="cm", noisy=False) + f"""
Vcm cm 0 dc 0.5
Vdiff srcp cm dc 0 ac 1

* tail current difference as a voltage
H3 h3 0 Vs3 1
H4 h3 h4 Vs4 1

.control
noise v(h4) vdiff {NOISE_SWEEP}
setplot noise1
wrdata noise_input.txt inoise_spectrum
.endc
.end
"""
    second = preamble("TIARA-BIOZ model, output stage noise", vdd, gain_hi) + supply() + output_stage(noisy=False, r2_noiseless=tiara.R2_UNITS * r_unit) + f"""
It3 vdd s3 dc {tail} ac 1
It4 vdd s4 dc {tail}

.control
noise v(out) it3 {NOISE_SWEEP}
setplot noise1
wrdata noise_output.txt inoise_spectrum
.endc
.end
"""
    return first, second


def linearity_decks(vdd, gain_hi, s3, s4, tail):
    """DC transfer of each stage over the output range, for the records."""
    # Narrow both sweeps by the divider at gain 80, where the same output needs a quarter of the input
    share = 1 / tiara.DIVIDER_UNITS if gain_hi else 1
    first = preamble("TIARA-BIOZ model, input stage transfer", vdd, gain_hi) + supply() + input_stage(s3, s4, negative="cm") + f"""
Vcm cm 0 dc 0.5
Vdiff srcp cm dc 0

.control
dc vdiff {-15e-3 * share:.6g} {15e-3 * share:.6g} {0.25e-3 * share:.6g}
let di = i(vs3)-i(vs4)
wrdata transfer_input.txt di
.endc
.end
"""
    second = preamble("TIARA-BIOZ model, output stage transfer", vdd, gain_hi) + supply() + output_stage() + f"""
It3 vdd s3 dc {tail}
It4 vdd s4 dc {tail}
Idiff s4 s3 dc 0

.control
dc idiff {-130e-6 * share:.6g} {130e-6 * share:.6g} {2e-6 * share:.6g}
let vout = v(out)
wrdata transfer_output.txt vout
.endc
.end
"""
    return first, second


# running and reading
def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"model: simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered or "no convergence" in lowered:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def printed(log, names, deck):
    """Values printed by ngspice's print as 'name = value'."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"{deck}: can't read {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: ngspice printed no {', '.join(missing)}")
    return values


def read_complex(path, count):
    """Frequency and count complex columns of a wrdata file (frequency, real, imaginary per vector)."""
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {3 * count} finite columns, found shape {data.shape}")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_real(path):
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected two finite columns, found shape {data.shape}")
    return data[:, 0], data[:, 1]


def band(frequency, values, low, high):
    """Median of values between low and high Hz."""
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise BenchError(f"no points between {low:g} and {high:g} Hz")
    return float(np.median(values[inside]))


def at(frequency, values, point):
    """Complex value at point Hz, interpolated on a log axis."""
    x = np.log10(frequency)
    return complex(np.interp(math.log10(point), x, np.real(values)) + 1j * np.interp(math.log10(point), x, np.imag(values)))


# the bench
def range_setting(environment):
    """gain_hi as signoff passes it, 0 (gain 20) when the run sets none, as in the decks."""
    text = environment.get("SIGNOFF_GAIN_HI", "0").strip()
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"gain_hi must be 0 or 1, not {text!r}") from None
    if value not in (0, 1):
        raise BenchError(f"gain_hi must be 0 or 1, not {text!r}")
    return int(value)


def characterise(folder, vdd, gain_hi=0, records=False):
    (folder / ".spiceinit").write_text(SPICEINIT)

    # whole amplifier, for its operating point and the comparison
    log = run(folder, "whole", whole_deck(vdd, gain_hi))
    point = printed(log, ["s3", "s4", "e1", "e2", "vout", "vfb"], "whole")
    frequency, (whole,) = read_complex(folder / "whole.txt", 1)

    # input stage
    log = run(folder, "input", input_deck(vdd, gain_hi, point["s3"], point["s4"]))
    bias = printed(log, ["i3", "i4", "r_unit"], "input")
    f_in, (gm, loop_a, g_cm, g_sup, g_tail, track_in) = read_complex(folder / "input.txt", 6)

    # output stage
    tail = (bias["i3"] + bias["i4"]) / 2
    log = run(folder, "output", output_deck(vdd, gain_hi, tail))
    level = printed(log, ["e1", "e2", "vout", "vfb"], "output")
    f_out, (z_s, loop_b, z_e, p_sup, track_out, ratio, z_f) = read_complex(folder / "output.txt", 7)

    # servo
    run(folder, "servo", servo_deck(vdd, gain_hi, level["e1"], level["e2"], level["vfb"]))
    f_servo, (gm_s, y_int, gm_i) = read_complex(folder / "servo.txt", 3)

    # noise of each stage
    first, second = noise_decks(vdd, gain_hi, point["s3"], point["s4"], tail, bias["r_unit"])
    run(folder, "noise_input", first)
    run(folder, "noise_output", second)
    f_noise, noise_in = read_real(folder / "noise_input.txt")
    f_noise_out, noise_out = read_real(folder / "noise_output.txt")
    if not np.allclose(f_noise, f_noise_out):
        raise BenchError("the two noise sweeps have different frequencies")

    transfer = {}
    if records:
        first, second = linearity_decks(vdd, gain_hi, point["s3"], point["s4"], tail)
        run(folder, "transfer_input", first)
        run(folder, "transfer_output", second)
        vin, di = read_real(folder / "transfer_input.txt")
        steered, vout = read_real(folder / "transfer_output.txt")
        # Idiff adds to I3 what it takes from I4
        di_out = 2 * steered
        transfer = {"vin": vin.tolist(), "di": di.tolist(), "di_out": di_out.tolist(), "vout": vout.tolist()}

    for name, values in (("input", f_in), ("output", f_out), ("servo", f_servo)):
        if not np.allclose(values, frequency):
            raise BenchError(f"the {name} sweep's frequencies differ from the whole amplifier's")

    # fit the loops, then the scalars that they leave
    fitted_a, error_a = tiara.fit_loop(frequency, loop_a, top=1e6)
    fitted_b, error_b = tiara.fit_loop(frequency, loop_b, zeros=2, top=1e6)
    r_unit = bias["r_unit"]
    r1 = tiara.R1_UNITS * r_unit
    divider_ratio = band(frequency, np.real(ratio), 1e3, 1e4)
    tracking_in = band(frequency, np.real(track_in), 1e3, 1e4)
    output_ratio = band(frequency, np.abs(z_f) / (tiara.R2_UNITS * r_unit / 2) / np.abs(fitted_b.closed(frequency)), 1e3, 1e4)
    copy_ratio = band(frequency, np.abs(gm) * r1 / 2 / tracking_in / np.abs(fitted_a.closed(frequency)), 1e3, 1e4)
    r_inject = band(frequency, np.real(z_e / fitted_b.closed(frequency)), 1e3, 1e4)
    gm_servo = band(frequency, np.real(gm_s), 1, 100)
    g_integrator = band(frequency, np.real(y_int), 1, 10)
    c_integrator = band(frequency, np.imag(y_int) / (2 * math.pi * frequency), 100, 1e4)
    gm_correction = band(frequency, np.real(gm_i), 1, 1e3)
    ideal = gm_servo * gm_correction / (g_integrator + 2j * math.pi * frequency * c_integrator)
    shape = gm_s * gm_i / y_int / ideal
    upper = frequency <= 1e6
    servo_shape, error_servo = tiara.fit_loop(frequency[upper], shape[upper], poles=2, zeros=2, floor=0, top=2e5)
    g_common = band(frequency, np.real(g_cm), 1e3, 1e4)
    c_common = band(frequency, np.imag(g_cm) / (2 * math.pi * frequency), 1e4, 1e6)
    parameters = tiara.Parameters(
        r_unit=r_unit, tracking_in=tracking_in, output_ratio=output_ratio, divider_ratio=divider_ratio,
        copy_ratio=copy_ratio, g_tail=band(frequency, np.real(g_tail), 1e3, 1e5),
        loop_a=fitted_a, loop_b=fitted_b, r_inject=r_inject, gm_servo=gm_servo,
        g_integrator=g_integrator, c_integrator=c_integrator, gm_correction=gm_correction, servo_shape=servo_shape,
        g_common=g_common, c_common=c_common)

    curves = {
        "frequency": frequency.tolist(),
        "whole": [whole.real.tolist(), whole.imag.tolist()],
        "supply_in": [g_sup.real.tolist(), g_sup.imag.tolist()],
        "supply_out": [p_sup.real.tolist(), p_sup.imag.tolist()],
        "noise_frequency": f_noise.tolist(),
        "noise_in": noise_in.tolist(),
        "noise_out": noise_out.tolist(),
    }
    checks = {
        "loop_a_fit_error_pct": 100 * error_a,
        "loop_b_fit_error_pct": 100 * error_b,
        "servo_fit_error_pct": 100 * error_servo,
        "tracking_out": band(frequency, np.real(track_out), 1e3, 1e4),
        "zs_error_pct": 100 * (abs(at(frequency, z_s, 1e5)) / abs(tiara.forward_transimpedance(
            tiara.Parameters(**{**parameters.__dict__, "g_tail": 0.0}), 1e5)) - 1),
        "input_gm_error_pct": 100 * (abs(at(frequency, gm, 1e5)) / abs(tiara.input_transconductance(parameters, 1e5)) - 1),
    }
    curves["transfer"] = transfer
    return parameters, curves, checks


def upper_corner(frequency, response):
    """Last frequency where the magnitude falls through the gain at 100 kHz over root 2."""
    magnitude = np.abs(response)
    target = abs(at(frequency, response, 1e5)) / math.sqrt(2)
    above = np.nonzero(magnitude >= target)[0]
    last = above[-1]
    if last + 1 >= len(frequency):
        raise BenchError("the whole amplifier's gain stays up to the end of the sweep")
    x0, x1 = math.log10(frequency[last]), math.log10(frequency[last + 1])
    y0, y1 = magnitude[last], magnitude[last + 1]
    return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def figures(parameters, curves):
    frequency = np.array(curves["frequency"])
    whole = np.array(curves["whole"][0]) + 1j * np.array(curves["whole"][1])
    supply_in = np.array(curves["supply_in"][0]) + 1j * np.array(curves["supply_in"][1])
    supply_out = np.array(curves["supply_out"][0]) + 1j * np.array(curves["supply_out"][1])
    p = parameters

    transistors = abs(at(frequency, whole, 1e5))
    model = abs(tiara.gain(p, 1e5))
    psrr = tiara.psrr(p, frequency, supply_in, supply_out)
    noise_frequency = np.array(curves["noise_frequency"])
    noise = tiara.input_noise(p, noise_frequency, np.array(curves["noise_in"]), np.array(curves["noise_out"]))
    return {
        "gain_diff_db": abs(20 * math.log10(model / transistors)),
        "gain_100k": model,
        "transistor_gain_100k": transistors,
        "gain_10k": abs(tiara.gain(p, 1e4)),
        "transistor_gain_10k": abs(at(frequency, whole, 1e4)),
        "rej_50hz_db": 20 * math.log10(abs(tiara.gain(p, 1e4)) / abs(tiara.gain(p, 50))),
        "transistor_rej_50hz_db": 20 * math.log10(abs(at(frequency, whole, 1e4)) / abs(at(frequency, whole, 50))),
        "hp_corner_hz": tiara.highpass_corner_hz(p),
        "lower_corner_hz": tiara.lower_corner_hz(p),
        "bw_mhz": tiara.upper_corner_hz(p) / 1e6,
        "transistor_bw_mhz": upper_corner(frequency, whole) / 1e6,
        "integrator_gain_db": 20 * math.log10(tiara.integrator_gain(p)),
        "loop_a_dc_gain": p.loop_a.dc_gain,
        "loop_b_dc_gain": p.loop_b.dc_gain,
        "loop_b_crossover_mhz": p.loop_b.crossover_hz() / 1e6,
        "divider_ratio": p.divider_ratio,
        "copy_ratio": p.copy_ratio,
        "tracking_in": p.tracking_in,
        "output_ratio": p.output_ratio,
        "c_integrator_pf": p.c_integrator * 1e12,
        "cmrr_100k_db": 20 * math.log10(tiara.cmrr(p, 1e5)),
        "psrr_10k_db": 20 * math.log10(float(np.interp(4, np.log10(frequency), psrr))),
        "psrr_1m_db": 20 * math.log10(float(np.interp(6, np.log10(frequency), psrr))),
        "noise_100k_nv": 1e9 * float(np.interp(5, np.log10(noise_frequency), noise)),
    }


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run it through signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    records = sys.argv[1:] == ["--records"]
    if sys.argv[1:] and not records:
        print(f"model: unknown arguments {sys.argv[1:]}; the only one is --records", file=sys.stderr)
        return 2
    try:
        gain_hi = range_setting(os.environ)
        print(f"model: gain_hi = {gain_hi}, gain {80 if gain_hi else 20}", flush=True)
        parameters, curves, checks = characterise(folder, float(os.environ["SIGNOFF_VDD"]), gain_hi, records)
        results = figures(parameters, curves)
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "gain_hi": gain_hi, "parameters": parameters.as_dict(),
              "checks": checks, "figures": results, "curves": curves}
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in {**results, **checks}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
