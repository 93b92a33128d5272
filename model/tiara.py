"""TIARA-BIOZ small-signal model."""

import math
from dataclasses import dataclass, field, fields

import numpy as np

# R1 is two series groups of eight units in parallel, R2 five units in series
R1_UNITS = 2 / 8
R2_UNITS = 5

# fb takes the lowest of the divider's four units at gain 80
DIVIDER_UNITS = 4


@dataclass
class Loop:
    """Loop gain T(s) = T0 (1 + s/wz)... / (1 + s/wp)..., corners in Hz.

    A negative zero stands for one in the right half-plane, (1 - s/|wz|)."""

    dc_gain: float
    poles_hz: list
    zeros_hz: list = field(default_factory=list)

    def __call__(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        value = self.dc_gain * np.ones_like(s)
        for zero in self.zeros_hz:
            value = value * (1 + s / (2 * math.pi * zero))
        for pole in self.poles_hz:
            value = value / (1 + s / (2 * math.pi * pole))
        return value

    def closed(self, frequency):
        """T / (1 + T), the share of the ideal transfer that the loop delivers."""
        loop = self(frequency)
        return loop / (1 + loop)

    def crossover_hz(self, low=1.0, high=1e10):
        """Where |T| falls through one, searched on a log axis between low and high Hz."""
        if abs(self(low)) <= 1 or abs(self(high)) >= 1:
            raise ValueError(f"the loop gain does not fall through one between {low:g} and {high:g} Hz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)


LOOPS = ("loop_a", "loop_b", "servo_shape")


@dataclass
class Parameters:
    """Fitted at one corner from the block simulations; units are SI."""

    r_unit: float          # one res_high_po_5p73 unit, Ohm
    tracking_in: float     # voltage across R1 per volt of input, Mi1/Mi2 sources following their gates
    output_ratio: float    # fb per volt of (I3 - I4) R2/2: Mo1/Mo2 tracking and the replica currents on s3, s4
    divider_ratio: float   # fb per volt of out about vref: 1 at gain 20, near 1/4 at gain 80
    copy_ratio: float      # (I3 - I4) / (I1 - I2), tails of the output over the input
    g_tail: float          # output conductance of one cascoded output tail, S
    loop_a: Loop
    loop_b: Loop           # through the divider, so its gain falls with divider_ratio
    r_inject: float        # fb volts per amp steered between e1 and e2, R2/2 + 1/gm_Mo
    gm_servo: float        # integrator OTA, amps into the capacitor per volt of fb - vref
    g_integrator: float    # conductance across the integrator, sets the OTA's finite gain
    c_integrator: float    # capacitance across the integrator, F
    gm_correction: float   # correction pair, amps steered from e1 to e2 per volt across the integrator
    servo_shape: Loop      # the servo path above its integrator: the OTA's fold pole and the zero of its source nodes
    g_common: float        # differential tail current per volt of common mode, conductive part
    c_common: float        # the same, capacitive part (electrode imbalance on the input capacitance)

    @property
    def r1(self):
        return R1_UNITS * self.r_unit

    @property
    def r2(self):
        return R2_UNITS * self.r_unit

    def as_dict(self):
        values = {}
        for item in fields(self):
            value = getattr(self, item.name)
            values[item.name] = value.__dict__ if isinstance(value, Loop) else value
        return values

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        if set(values) != names:
            raise ValueError(f"parameters differ from the model's: missing {sorted(names - set(values))}, "
                             f"unknown {sorted(set(values) - names)}")
        values = dict(values)
        for name in LOOPS:
            values[name] = Loop(**values[name])
        for name, value in values.items():
            if name not in LOOPS and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"parameter {name} is not a finite number: {value!r}")
        return cls(**values)


def input_transconductance(p, frequency):
    """Tail current difference I3 - I4 per volt of input, s3 and s4 held."""
    return 2 * p.copy_ratio * p.tracking_in / p.r1 * p.loop_a.closed(frequency)


def forward_transimpedance(p, frequency):
    """Output per amp of I3 - I4, loop B closed, the output tails' conductance included.

    Loop B holds fb, and the tails see fb's swing, so only the last step to out divides by the ratio."""
    delivered = p.loop_b.closed(frequency)
    feedback = p.r2 / 2 * p.output_ratio * delivered / (1 + p.g_tail * p.r2 / 2 * p.output_ratio * delivered)
    return feedback / p.divider_ratio


def servo_loop(p, frequency):
    """Loop gain of the servo: fb to the integrator, the correction pair, and back through loop B."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    integrator = p.gm_servo / (p.g_integrator + s * p.c_integrator)
    return -integrator * p.servo_shape(frequency) * p.gm_correction * p.r_inject * p.loop_b.closed(frequency)


def gain(p, frequency):
    """Closed-loop transfer from the differential source to the output."""
    forward = input_transconductance(p, frequency) * forward_transimpedance(p, frequency)
    return forward / (1 + servo_loop(p, frequency))


def highpass_corner_hz(p):
    """First-order corner, Gm_s Gm_i (R2/2 + 1/gm_Mo) / (2 pi C)."""
    return abs(p.gm_servo * p.gm_correction * p.r_inject) / (2 * math.pi * p.c_integrator)


def integrator_gain(p):
    """DC gain of the integrator OTA, Gm_s / G."""
    return abs(p.gm_servo) / p.g_integrator


def cmrr(p, frequency):
    """Differential over common-mode transconductance of the input stage."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.abs(input_transconductance(p, frequency) / (p.g_common + s * p.c_common))


def psrr(p, frequency, supply_in, supply_out):
    """Input-referred supply rejection.

    supply_in is the tail current difference per supply volt with s3 and s4 held, supply_out
    the output per supply volt of the output stage, both complex at the given frequencies."""
    output = supply_in * forward_transimpedance(p, frequency) + supply_out
    return np.abs(gain(p, frequency) / (output / (1 + servo_loop(p, frequency))))


def input_noise(p, frequency, noise_in, noise_out):
    """Input-referred noise density, V/rtHz, from the two stages' own densities.

    noise_in is the input stage's input-referred voltage density, noise_out the output stage's
    input-referred current density at s3 and s4."""
    return np.sqrt(noise_in ** 2 + (noise_out / np.abs(input_transconductance(p, frequency))) ** 2)


def band_edge_hz(p, inside, outside):
    """Where the gain falls 3 dB under its value at 100 kHz, between a frequency in the band and one outside it."""
    target = abs(gain(p, 1e5)) / math.sqrt(2)
    if abs(gain(p, outside)) >= target:
        return outside
    for _ in range(200):
        middle = math.sqrt(inside * outside)
        if abs(gain(p, middle)) >= target:
            inside = middle
        else:
            outside = middle
    return math.sqrt(inside * outside)


def lower_corner_hz(p):
    return band_edge_hz(p, inside=1e5, outside=0.1)


def upper_corner_hz(p):
    return band_edge_hz(p, inside=1e5, outside=1e9)


def fit_loop(frequency, loop, poles=3, zeros=1, floor=0.3, top=None):
    """Fit T0 and real poles and zeros to a simulated loop gain where its magnitude exceeds floor.

    Returns the fit and its largest relative error up to top Hz (all points when top is None)."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    keep = np.abs(loop) > floor
    if keep.sum() < poles + zeros + 4:
        raise ValueError(f"only {int(keep.sum())} points of the loop gain lie above {floor}")
    frequency, loop = frequency[keep], loop[keep]
    dc_gain = abs(loop[0])
    if np.real(loop[0]) <= 0:
        raise ValueError("the loop gain is not positive at its lowest frequency; the loop's sense is wrong")
    half = np.nonzero(np.abs(loop) < dc_gain / math.sqrt(2))[0]
    first = frequency[half[0]] if len(half) else frequency[-1]
    crossing = np.nonzero(np.abs(loop) < 1)[0]
    unity = frequency[crossing[0]] if len(crossing) else frequency[-1]

    # Poles are fitted as log frequencies, zeros as signed time constants (microseconds),
    # so that a zero can cross into the right half-plane.
    def unpack(x):
        zeros = [1 / (2 * math.pi * 1e-6 * tau) if abs(tau) > 1e-9 else 1e15 for tau in x[1 + poles:]]
        return Loop(10 ** x[0], list(10 ** x[1:1 + poles]), zeros)

    def residual(x):
        ratio = unpack(x)(frequency) / loop
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    best = None
    base = max(unity, first)
    for spread in (2, 5, 20, 100):
        for sign in (1, -1):
            start = [math.log10(dc_gain), math.log10(first)]
            start += [math.log10(base * spread ** k) for k in range(1, poles)]
            start += [sign / (2 * math.pi * base * spread * 2 ** k) * 1e6 for k in range(zeros)]
            bounds = ([-3] + [-2] * poles + [-1e6] * zeros, [9] + [11] * poles + [1e6] * zeros)
            result = least_squares(residual, start, bounds=bounds)
            if best is None or result.cost < best.cost:
                best = result
    fitted = unpack(best.x)
    fitted.poles_hz.sort()
    error = np.abs(fitted(frequency) / loop - 1)
    if top is not None:
        error = error[frequency <= top]
    return fitted, float(error.max())
