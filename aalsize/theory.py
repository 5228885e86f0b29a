"""Equations of the tuning-inductor paper and the study of the LO quad's f_LO and 2f_LO currents.

The paper is Analysis and Evaluation of Using a Tuning Inductance on the Performance of Gilbert Cell-Based
CMOS Sub-Harmonic Mixer, section LO Distortion Improvement (Eq. 1 to 5) and section Simulation Results (Eq. 6).
"""
import math
import numbers

import numpy as np
import sympy as sp

from aalsize.mixer.core import CONNECTIONS

X = sp.Symbol("x", real=True)
DELTA_V, A, THETA1, THETA2, DELTA = sp.symbols("Delta_V a theta1 theta2 delta", real=True)
CG, IIP3, NF, POWER = sp.symbols("CG IIP3 NF P_diss", real=True)

# Eq. 1: the phases of lo_0, lo_90, lo_180 and lo_270, each driven with a/2 cos(x + phase)
PAPER_PHASES = {"lo_0": 0, "lo_90": sp.pi / 2 + THETA2, "lo_180": sp.pi + THETA1, "lo_270": 3 * sp.pi / 2 + THETA2 + THETA1}
IDEAL_PHASES = {"lo_0": 0, "lo_90": sp.pi / 2, "lo_180": sp.pi, "lo_270": 3 * sp.pi / 2}
# +1 for the devices on e_p (M1 and M2), -1 for those on e_n (M3 and M4)
SIDE = {gate: 1 if drain == "e_p" else -1 for drain, gate, _ in (CONNECTIONS[device] for device in (1, 2, 3, 4))}

# Eq. 3 as printed, divided by beta_n / 2
EQ3 = (A ** 2 / 8 * (1 + sp.cos(2 * THETA1)) * (sp.cos(2 * X) + sp.cos(2 * X + 2 * THETA2))
       - A ** 2 / 8 * sp.sin(2 * THETA1) * (sp.sin(2 * X) + sp.sin(2 * X + 2 * THETA2))
       + DELTA_V * A * (1 - sp.cos(THETA1)) * (sp.cos(X) + sp.sin(X + THETA2))
       + DELTA_V * A * sp.sin(THETA1) * (sp.sin(X) - sp.cos(X + THETA2)))
# Eq. 4 and Eq. 5 as printed, unwanted power at f_LO over wanted power at 2f_LO
EQ4 = (64 * DELTA_V ** 2 * (1 - sp.cos(THETA1)) * (1 + sp.sin(THETA2))
       / (A ** 2 * (1 + sp.cos(2 * THETA1)) * (1 + sp.cos(2 * THETA2))))
EQ5 = (16 * DELTA_V ** 2 * (1 - sp.cos(THETA1)) * (1 + sp.sin(THETA2))
       / (A ** 2 * (1 + sp.cos(2 * THETA1)) * (1 + sp.cos(2 * THETA2))))
# Eq. 6, with CG and NF in dB, IIP3 in dBm and the power in watts
EQ6 = 10 * sp.log(10 ** (CG / 20) * 10 ** ((IIP3 - 10) / 20) / (10 ** (NF / 10) * POWER), 10)
# the study's result for lo_180 alone shifted by delta, from the same square-law currents
SINGLE_PHASE = 128 * DELTA_V ** 2 * (1 - sp.cos(DELTA)) / (A ** 2 * (10 + 6 * sp.cos(2 * DELTA)))


class TheoryError(ValueError):
    pass


def number(name, value, low=None, above=None):
    """value as a float, or TheoryError when it is missing, not a finite number, or out of its range."""
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TheoryError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TheoryError(f"{name} is {value}, not a finite number")
    if low is not None and value < low:
        raise TheoryError(f"{name} is {value:g}, below {low:g}")
    if above is not None and not value > above:
        raise TheoryError(f"{name} is {value:g}, not above {above:g}")
    return value


def _angle(name, value):
    value = number(name, value)
    if abs(value) >= math.pi / 2:
        raise TheoryError(f"{name} is {value:g} rad; at 90 degrees or more the 2f_LO term vanishes")
    return value


def lo_distortion(delta_v, a, theta1, theta2, tuned=False):
    """Eq. 4, or Eq. 5 when tuned, as a power ratio. Angles in radians, delta_v and a in volts."""
    values = {DELTA_V: number("Delta V", delta_v, above=0), A: number("a", a, above=0),
              THETA1: _angle("theta1", theta1), THETA2: _angle("theta2", theta2)}
    return float((EQ5 if tuned else EQ4).subs(values))


def fom(cg_db, iip3_dbm, nf_db, power_w):
    """Eq. 6 in dB."""
    values = {CG: number("CG", cg_db), IIP3: number("IIP3", iip3_dbm), NF: number("NF", nf_db, low=0),
              POWER: number("power", power_w, above=0)}
    return float(EQ6.subs(values))


def differential_current(phases):
    """Ie1 - Ie2 of Eq. 3 over beta_n / 2, from the square-law currents of Eq. 2 with every device on."""
    return sum(SIDE[name] * (DELTA_V + A / 2 * sp.cos(X + phase)) ** 2 for name, phase in phases.items())


def harmonic(expression, order):
    """The cosine and sine coefficients of expression at order times the LO frequency."""
    def project(wave):
        integrand = sp.expand(sp.expand_trig(expression * wave(order * X)))
        return sp.simplify(sp.integrate(integrand, (X, 0, 2 * sp.pi)) / sp.pi)
    return project(sp.cos), project(sp.sin)


def power(expression, order):
    cosine, sine = harmonic(expression, order)
    return sp.expand(sp.expand_trig(cosine ** 2 + sine ** 2))


def same(first, second):
    """True when two trigonometric expressions are equal for every value of their symbols."""
    return sp.simplify(sp.expand(sp.expand_trig(first - second))) == 0


def with_error(delta, on="lo_180"):
    """IDEAL_PHASES with one phase moved by delta radians."""
    phases = dict(IDEAL_PHASES)
    phases[on] = phases[on] + delta
    return phases


def single_phase_ratio(delta_v, a, delta):
    """The study's f_LO over 2f_LO power ratio for lo_180 alone shifted by delta radians, every device on."""
    values = {DELTA_V: number("Delta V", delta_v, above=0), A: number("a", a, above=0), DELTA: _angle("delta", delta)}
    return float(SINGLE_PHASE.subs(values))


def rectified_ratio(delta_v, a, errors, points=4096):
    """f_LO over 2f_LO power ratio of square-law devices that switch off while delta_v + v < 0.

    errors maps a phase name to its error in radians. Every device conducts throughout the cycle while
    delta_v >= a/2, and there the result equals the closed forms. Below that the devices rectify the LO.
    """
    delta_v = number("Delta V", delta_v)
    a = number("a", a, above=0)
    unknown = set(errors) - set(IDEAL_PHASES)
    if unknown:
        raise TheoryError(f"no LO phase named {', '.join(sorted(unknown))}")
    if delta_v + a / 2 <= 0:
        raise TheoryError(f"Delta V of {delta_v:g} V leaves every device off through the whole cycle")
    x = 2 * math.pi * np.arange(points) / points
    current = np.zeros(points)
    for name, ideal in IDEAL_PHASES.items():
        phase = float(ideal) + number(f"error of {name}", errors.get(name, 0.0))
        drive = delta_v + a / 2 * np.cos(x + phase)
        current += SIDE[name] * np.where(drive > 0, drive, 0.0) ** 2
    spectrum = np.fft.rfft(current) / points
    return float(abs(spectrum[1]) ** 2 / abs(spectrum[2]) ** 2)


def decibels(ratio):
    return 10 * math.log10(ratio)
