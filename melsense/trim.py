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
Untrimmed: one fixed line for every die, through the nominal hand model's
           mu at the ends of the range: mu(VBE, dVBE) with VBE = 0.82 V,
           dVBE = 37.5 mV at -20 C and VBE = 0.59 V, dVBE = 57.5 mV at 110 C
           (the hand evaluation of the model card in the architecture's
           principle); err_raw is the largest |error| against that line.

Curvature: mu(T) is not a straight line (with alpha = 16 the two-point line
           leaves ~0.5 C at the ends and the middle). curved() adds a fixed
           second-order term that is zero at the die's own trim points,

               T = A*mu + B + C*(mu - mu1)*(mu - mu2),

           so A and B are still the line through (mu1, 1.67 C) and
           (mu2, 88.33 C); C is one number for every die (C_CURV).
One-point: the tt die's whole curved reading f(mu) (A, B, mu1, mu2 of the
           nominal tt die, C_CURV) and one point of the die at 45 C, as a gain
           on the kelvin scale: T + 273.15 = g*(f(mu) + 273.15), g from the
           die's mu at 45 C. Mismatch and process move mu roughly in
           proportion to absolute temperature, which a gain follows and an
           offset does not.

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
HAND_ENDS = {-20.0: (0.82, 0.0375), 110.0: (0.59, 0.0575)}   # T: (VBE, dVBE) of the hand model
TOL_C = 0.005                                                # temperatures match within this
KELVIN = 273.15
ONE_POINT_AT = 45.0

# C of the curved trim, fitted once by least squares (fit_curvature) on the
# nominal tt die of `signoff sim signoff/melsense.toml temperature --corner tt
# --samples 0` (front end as transistors, schematic, unit 0 on E_L); the same
# run gives the tt reading that the one-point trim starts from:
C_CURV = 92.85                                               # C
TT_MU1, TT_MU2 = 0.4540119, 0.5775618                        # mu of that die at 1.67 and 88.33 C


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
    """T = a*mu + b + c*(mu - mu1)*(mu - mu2), read as a gain g on the kelvin scale."""
    a: float
    b: float
    c: float
    mu1: float
    mu2: float
    g: float = 1.0

    def __call__(self, mu: float) -> float:
        bent = self.a * mu + self.b + self.c * (mu - self.mu1) * (mu - self.mu2)
        return self.g * (bent + KELVIN) - KELVIN


def curved(sweep: Mapping[float, float], at: tuple[float, float] = TRIM_AT, c: float = C_CURV) -> Curve:
    """The two-point trim with the fixed curvature term, through the die's own mu at the trim points."""
    line = two_point(sweep, at)
    return Curve(line.a, line.b, c, _mu_at(sweep, at[0]), _mu_at(sweep, at[1]))


def tt_curve() -> Curve:
    """The nominal tt die's curved reading (TT_MU1, TT_MU2 at the trim points, C_CURV)."""
    line = through((TT_MU1, TRIM_AT[0]), (TT_MU2, TRIM_AT[1]))
    return Curve(line.a, line.b, C_CURV, TT_MU1, TT_MU2)


def one_point(sweep: Mapping[float, float], at: float = ONE_POINT_AT) -> Curve:
    """One-point trim at `at`: the tt reading scaled on the kelvin scale through the die's mu there."""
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
    """The fixed untrimmed line through the hand model's mu at -20 and 110 C."""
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
