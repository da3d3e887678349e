"""Two-point temperature trim of the front-end ratio, and its errors.

The reading is a straight line in the ratio mu (the code over 1023):

    T = A*mu + B        (T in C; A in C per unit of mu, B in C)

so a code D reads T = A*D/1023 + B. The temperature bench prints A and B as
trim_a and trim_b.

Sweep:     the seven temperatures of the specification, -20 to 110 C in six
           equal steps of 130/6 C (-20, 1.67, 23.33, 45, 66.67, 88.33, 110).
Trimmed:   A and B from the die's own mu at the second and sixth of them
           (1.67 and 88.33 C); the error at each temperature of the sweep is
           (A*mu + B) - T, and err_trim is the largest |error|.
Untrimmed: one fixed line for every die, through the nominal tt front end's
           mu at the ends of the range: mu(VBE, dVBE) with VBE = 0.773 V,
           dVBE = 35.7 mV at -20 C and VBE = 0.523 V, dVBE = 54.2 mV at 110 C
           (HAND_ENDS); err_raw is the largest |error| against that line.

Curvature: mu(T) is not a straight line (with alpha = 16 the two-point line
           leaves ~0.5 C at the ends and the middle). curved() adds a fixed
           second-order term that is zero at the die's own trim points,

               T = A*mu + B + C*(mu - mu1)*(mu - mu2),

           so A and B are still the line through (mu1, 1.67 C) and
           (mu2, 88.33 C); C is one number for every die (C_CURV).
One-point: the tt die's whole curved reading f(mu) (A, B, mu1, mu2 of the
           nominal tt die, C_CURV) and one point of the die at 45 C. The kind
           used is an offset of VBE against alpha*dVBE: with
           1/mu = 1 + VBE/(alpha*dVBE), a spread of the pnp's saturation
           current moves VBE by (kT/q)*ln(ratio), proportional to absolute
           temperature as dVBE is, so it is one constant r in 1/mu:
               T = f(mu'),   1/mu' = 1/mu - r,   r from the die's mu at 45 C.
           The process corners move VBE so (the nominal ff die reads 0.30 C
           off through a kelvin gain and 0.05 C through this offset; dem
           bench, schematic). The other kind, a gain on the kelvin scale,
           T + 273.15 = g*(f(mu) + 273.15), follows an error of the current
           ratio instead (one_point_gain; printed beside it).

Sweeps are {temperature in C: mu}. A sweep that lacks a temperature, holds a
value that is not a finite number, or gives equal mu at the two trim points
raises TrimError.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping

from melsense import ratio

T_MIN, T_MAX, STEPS = -20.0, 110.0, 6
SWEEP = tuple(T_MIN + k * (T_MAX - T_MIN) / STEPS for k in range(STEPS + 1))
TRIM_AT = (SWEEP[1], SWEEP[5])                               # 1.67 and 88.33 C
# T: (VBE, dVBE) of the nominal tt front end at the ends of the range (frontend_dc
# bench, tt, schematic, eight pnp a side): the fixed untrimmed line, and the mu
# range over which the array bench judges the DAC
HAND_ENDS = {-20.0: (0.773, 0.0357), 110.0: (0.523, 0.0542)}
TOL_C = 0.005                                                # temperatures match within this
KELVIN = 273.15
ONE_POINT_AT = 45.0

# C of the curved trim, fitted once by least squares (fit_curvature) on the
# nominal tt die of `signoff sim signoff/melsense.toml temperature --corner tt
# --samples 0` (front end as transistors, schematic, unit 0 on E_L, pnp pair of
# eight devices a side; with one device a side, high injection bent mu more and
# the fit was C = 92.85, mu 0.4540119 / 0.5775618); the same run gives the tt
# reading that the one-point trim starts from:
C_CURV = 20.81                                               # C
TT_MU1, TT_MU2 = 0.4582959, 0.5909481                        # mu of that die at 1.67 and 88.33 C


class TrimError(ValueError):
    """A sweep that can't be trimmed or judged."""


@dataclass(frozen=True)
class Line:
    """T = a*mu + b."""
    a: float
    b: float

    def __call__(self, mu: float) -> float:
        return self.a * mu + self.b


def _finite(value: object, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"{what} = {value!r} is not a finite number")
    return float(value)


def _mu_at(sweep: Mapping[float, float], temp: float) -> float:
    found = [mu for t, mu in sweep.items() if abs(_finite(t, "temperature") - temp) <= TOL_C]
    if len(found) != 1:
        raise TrimError(f"the sweep has {len(found)} points at {temp:.4g} C, not one")
    return _finite(found[0], f"mu at {temp:.4g} C")


def through(p: tuple[float, float], q: tuple[float, float]) -> Line:
    """The line through two (mu, T) points."""
    (mu1, t1), (mu2, t2) = p, q
    if mu1 == mu2:
        raise TrimError(f"equal mu {mu1:.6g} at {t1:.4g} and {t2:.4g} C: no line")
    a = (t2 - t1) / (mu2 - mu1)
    return Line(a, t1 - a * mu1)


def two_point(sweep: Mapping[float, float], at: tuple[float, float] = TRIM_AT) -> Line:
    """The trim line through the sweep's own points at the two trim temperatures."""
    t1, t2 = at
    return through((_mu_at(sweep, t1), t1), (_mu_at(sweep, t2), t2))


@dataclass(frozen=True)
class Curve:
    """T = a*mu' + b + c*(mu' - mu1)*(mu' - mu2), 1/mu' = 1/mu - r, read as a gain g on the kelvin scale."""
    a: float
    b: float
    c: float
    mu1: float
    mu2: float
    g: float = 1.0
    r: float = 0.0

    def bent(self, mu: float) -> float:
        return self.a * mu + self.b + self.c * (mu - self.mu1) * (mu - self.mu2)

    def __call__(self, mu: float) -> float:
        if self.r:
            mu = 1.0 / (1.0 / mu - self.r)
        return self.g * (self.bent(mu) + KELVIN) - KELVIN


def curved(sweep: Mapping[float, float], at: tuple[float, float] = TRIM_AT, c: float = C_CURV) -> Curve:
    """The two-point trim with the fixed curvature term, through the die's own mu at the trim points."""
    line = two_point(sweep, at)
    return Curve(line.a, line.b, c, _mu_at(sweep, at[0]), _mu_at(sweep, at[1]))


def tt_curve() -> Curve:
    """The nominal tt die's curved reading (TT_MU1, TT_MU2 at the trim points, C_CURV)."""
    line = through((TT_MU1, TRIM_AT[0]), (TT_MU2, TRIM_AT[1]))
    return Curve(line.a, line.b, C_CURV, TT_MU1, TT_MU2)


def one_point(sweep: Mapping[float, float], at: float = ONE_POINT_AT) -> Curve:
    """One-point trim at `at`, offset of VBE: the tt reading of 1/mu - r, r so that the die's mu there reads `at`."""
    base = tt_curve()
    # the mu that the tt reading maps to `at`: the root of c*mu^2 + (a - c*(mu1 + mu2))*mu + (b + c*mu1*mu2 - at)
    qa, qb, qc = base.c, base.a - base.c * (base.mu1 + base.mu2), base.b + base.c * base.mu1 * base.mu2 - at
    if qa == 0:
        target = -qc / qb
    else:
        disc = qb * qb - 4 * qa * qc
        if disc < 0:
            raise TrimError(f"the tt reading never reaches {at:.4g} C")
        roots = [(-qb + sign * math.sqrt(disc)) / (2 * qa) for sign in (1, -1)]
        target = min(roots, key=lambda m: abs(m - (base.mu1 + base.mu2) / 2))
    mu = _mu_at(sweep, at)
    if not 0 < target < 1 or not 0 < mu < 1:
        raise TrimError(f"mu {mu:.6g} of the die or {target:.6g} of the tt reading at {at:.4g} C is out of (0, 1)")
    return Curve(base.a, base.b, base.c, base.mu1, base.mu2, r=1.0 / mu - 1.0 / target)


def one_point_gain(sweep: Mapping[float, float], at: float = ONE_POINT_AT) -> Curve:
    """One-point trim at `at`, gain on the kelvin scale: the tt reading scaled through the die's mu there."""
    base = tt_curve()
    read = base(_mu_at(sweep, at))
    if read + KELVIN <= 0:
        raise TrimError(f"the tt reading of mu at {at:.4g} C is {read:.4g} C: no gain")
    return Curve(base.a, base.b, base.c, base.mu1, base.mu2, (at + KELVIN) / (read + KELVIN))


def fit_curvature(sweep: Mapping[float, float], at: tuple[float, float] = TRIM_AT,
                  temps: tuple[float, ...] = SWEEP) -> float:
    """The least-squares C of the curved trim on one die's sweep (how C_CURV was found)."""
    line = two_point(sweep, at)
    mu1, mu2 = _mu_at(sweep, at[0]), _mu_at(sweep, at[1])
    num = den = 0.0
    for t in temps:
        mu = _mu_at(sweep, t)
        q = (mu - mu1) * (mu - mu2)
        num += q * (t - line(mu))
        den += q * q
    if den == 0:
        raise TrimError("the sweep has no point off the trim points: C can't be fitted")
    return num / den


def hand_line() -> Line:
    """The fixed untrimmed line through the nominal tt front end's mu at -20 and 110 C (HAND_ENDS)."""
    (t1, n1), (t2, n2) = HAND_ENDS.items()
    return through((ratio.mu(*n1), t1), (ratio.mu(*n2), t2))


def errors(sweep: Mapping[float, float], line: Line | Curve, temps: tuple[float, ...] = SWEEP) -> dict[float, float]:
    """{T: line(mu) - T} at every temperature of the sweep; each one must be there."""
    return {t: line(_mu_at(sweep, t)) - t for t in temps}


def worst(errs: Mapping[float, float]) -> float:
    """The largest |error|."""
    if not errs:
        raise TrimError("no errors to judge")
    return max(abs(_finite(e, f"error at {t} C")) for t, e in errs.items())


def err_trim(sweep: Mapping[float, float], temps: tuple[float, ...] = SWEEP) -> float:
    return worst(errors(sweep, two_point(sweep), temps))


def err_raw(sweep: Mapping[float, float], temps: tuple[float, ...] = SWEEP) -> float:
    return worst(errors(sweep, hand_line(), temps))


def err_trim_curved(sweep: Mapping[float, float], temps: tuple[float, ...] = SWEEP) -> float:
    return worst(errors(sweep, curved(sweep), temps))


def tag(temp: float) -> str:
    """The name suffix of a temperature in printed figures: -20 -> m20, 1.667 -> 1p67, 45 -> 45."""
    text = f"{temp:.2f}".rstrip("0").rstrip(".")
    return text.replace("-", "m").replace(".", "p")
