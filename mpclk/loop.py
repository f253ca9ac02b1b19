"""Linear loop model"""

import itertools
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize, signal

FREF = 250e6
N_RANGE = (10, 11, 12, 13)
KVCO_RANGE = (0.9e9, 1.5e9)
SPREAD = 0.2


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units (A, ohm, F, Hz/V, s, Hz).

    Component values are the nominal ones; rscale and cscale apply the
    corner's spread, and the pump current follows 1 / rscale. A c1 of
    math.inf makes the integrating branch a plain resistor, and c2 = c3 = 0
    with r3 = 0 removes the ripple poles.
    """

    icp: float = 200e-6
    r1: float = 2.5e3
    c1: float = 47e-12
    c2: float = 0.7e-12
    r3: float = 4e3
    c3: float = 0.2e-12
    kvco: float = 1.2e9
    n: int = 12
    td: float = 2e-9
    fpole: float | None = None
    rscale: float = 1.0
    cscale: float = 1.0

    def __post_init__(self):
        positive = ("icp", "r1", "c1", "kvco", "rscale", "cscale")
        non_negative = ("c2", "r3", "c3", "td")
        for name in positive + non_negative:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"{name} must be a number, got {value!r}")
            if math.isnan(value):
                raise ValueError(f"{name} is NaN")
            if name in positive and not value > 0:
                raise ValueError(f"{name} must be positive, got {value}")
            if name in non_negative and not value >= 0:
                raise ValueError(f"{name} must not be negative, got {value}")
            if math.isinf(value) and name != "c1":
                raise ValueError(f"{name} must be finite")
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ValueError(f"n must be a positive integer, got {self.n!r}")
        if self.fpole is not None:
            if isinstance(self.fpole, bool) or not isinstance(self.fpole, (int, float)):
                raise TypeError(f"fpole must be a number or None, got {self.fpole!r}")
            if not (self.fpole > 0 and math.isfinite(self.fpole)):
                raise ValueError(f"fpole must be positive and finite, got {self.fpole}")


def _as_frequency(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    return f


def impedance(loop, f):
    """Transimpedance vctrl / Icp of the filter at frequency f (Hz)."""
    s = 2j * np.pi * _as_frequency(f)
    r1, r3 = loop.r1 * loop.rscale, loop.r3 * loop.rscale
    c1, c2, c3 = loop.c1 * loop.cscale, loop.c2 * loop.cscale, loop.c3 * loop.cscale

    if math.isinf(c1):
        y1 = np.full_like(s, 1.0 / r1)
    else:
        y1 = s * c1 / (1 + s * r1 * c1)
    y2 = s * c2
    y3 = s * c3 / (1 + s * r3 * c3)
    return 1.0 / (y1 + y2 + y3) / (1 + s * r3 * c3)


def open_loop(loop, f):
    """Open-loop gain G at frequency f (Hz).

    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N * exp(-s Td) / (1 + s / wp),
    with Td the detector's sampling delay (half a reference period) and wp
    the optional vring pole.
    """
    f = _as_frequency(f)
    s = 2j * np.pi * f
    icp = loop.icp / loop.rscale
    gain = icp / (2 * np.pi) * impedance(loop, f) * 2 * np.pi * loop.kvco / s / loop.n
    gain = gain * np.exp(-s * loop.td)
    if loop.fpole is not None:
        gain = gain / (1 + s / (2 * np.pi * loop.fpole))
    return gain


def at_corner(icp, kvco, n, td, rscale=1.0, cscale=1.0, **components):
    """A Loop from a pump current measured at the corner, which already carries the corner's 1 / rscale."""
    return Loop(icp=icp * rscale, kvco=kvco, n=n, td=td, rscale=rscale, cscale=cscale, **components)


def crossover(loop, fmin=1e3, fmax=1e10):
    """Unity-gain frequency in Hz."""

    def excess(log_f):
        return np.log(abs(open_loop(loop, 10.0**log_f)[()]))

    low, high = math.log10(fmin), math.log10(fmax)
    if not excess(low) > 0 > excess(high):
        raise ValueError("open-loop gain does not cross unity between fmin and fmax")
    return 10.0 ** optimize.brentq(excess, low, high, xtol=1e-12)


def phase_deg(loop, f):
    """Unwrapped phase of G in degrees at f, followed from 1 Hz upwards."""
    f = float(_as_frequency(f))
    grid = np.geomspace(1.0, f, 4000)
    rational = replace(loop, td=0.0)
    angle = np.unwrap(np.angle(open_loop(rational, grid)))
    return math.degrees(angle[-1]) - 360.0 * f * loop.td


def bw_mhz(loop):
    """Unity-gain bandwidth in MHz."""
    return crossover(loop) / 1e6


def pm_deg(loop):
    """Phase margin in degrees."""
    return 180.0 + phase_deg(loop, crossover(loop))


def worst_pm(loop, n_values=N_RANGE, kvco_range=KVCO_RANGE, spread=SPREAD, points=5):
    """Least phase margin over N, Kvco and independent R and C spreads.

    Returns the margin in degrees and the Loop that gives it. The spreads are
    taken around the loop's own rscale and cscale.
    """
    if not n_values or len(kvco_range) != 2 or not 0 <= spread < 1 or points < 2:
        raise ValueError("bad sweep ranges")
    kvco_values = np.linspace(kvco_range[0], kvco_range[1], points)
    scales = np.linspace(1 - spread, 1 + spread, points)

    worst = None
    for n, kvco, rs, cs in itertools.product(n_values, kvco_values, scales, scales):
        case = replace(loop, n=int(n), kvco=float(kvco),
                       rscale=loop.rscale * float(rs), cscale=loop.cscale * float(cs))
        margin = pm_deg(case)
        if worst is None or margin < worst[0]:
            worst = (margin, case)
    return worst


def _polynomials(loop, pade_order=4):
    """Numerator and denominator of G(s), the delay by a Pade approximant."""
    r1, r3 = loop.r1 * loop.rscale, loop.r3 * loop.rscale
    c1, c2, c3 = loop.c1 * loop.cscale, loop.c2 * loop.cscale, loop.c3 * loop.cscale
    if math.isinf(c1):
        raise ValueError("the step response needs a finite c1")
    P = np.polynomial.Polynomial

    # Z(s) = (1 + s R1 C1) / (s (C1 (1 + s R3 C3) + C2 (1 + s R1 C1)(1 + s R3 C3) + C3 (1 + s R1 C1)))
    zero = P([1, r1 * c1])
    pole3 = P([1, r3 * c3])
    shunt = c1 * pole3 + c2 * zero * pole3 + c3 * zero
    numerator = (loop.icp / loop.rscale) * loop.kvco / loop.n * zero
    denominator = P([0, 0, 1]) * shunt

    if loop.fpole is not None:
        denominator = denominator * P([1, 1 / (2 * np.pi * loop.fpole)])
    if loop.td > 0:
        coefficients = [1.0]
        for k in range(1, pade_order + 1):
            coefficients.append(coefficients[-1] * (pade_order - k + 1)
                                / (k * (2 * pade_order - k + 1)) * loop.td)
        ahead = P(coefficients)
        behind = P([c * (-1) ** k for k, c in enumerate(coefficients)])
        numerator, denominator = numerator * behind, denominator * ahead
    return numerator, denominator


def phase_step(loop, step_s, duration, fref=FREF, points=20000):
    """Closed-loop response to a step of the reference's timing.

    A positive step delays the reference. Returns time (s), the phase error
    (fb edge minus reference edge, s) and the VCO frequency deviation
    averaged over each reference period (Hz).
    """
    if not (math.isfinite(step_s) and math.isfinite(duration) and duration > 0):
        raise ValueError("step and duration must be finite, duration positive")
    numerator, denominator = _polynomials(loop)
    closed = signal.lti((numerator).coef[::-1], (numerator + denominator).coef[::-1])

    period = 1.0 / fref
    time = np.linspace(0.0, duration + period, points)
    _, follow = signal.step(closed, T=time)
    fb_shift = step_s * follow
    error = fb_shift - step_s

    # Average over one period, as the fb edge interval does
    # A later fb edge means a longer interval, so a lower frequency.
    later = np.interp(time + period, time, fb_shift)
    deviation = -loop.n * fref * (later - fb_shift) / period
    keep = time <= duration
    return time[keep], error[keep], deviation[keep]


def step_figures(loop, step_s=100e-12, duration=1.5e-6, tolerance=5e-12, fref=FREF):
    """Peak frequency deviation (Hz) and settling time (s) of a phase step."""
    time, error, deviation = phase_step(loop, step_s, duration, fref)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise ValueError("the phase step has not settled within the duration")
    settle = time[outside[-1] + 1] if outside.size else 0.0
    return float(np.max(np.abs(deviation))), float(settle)
