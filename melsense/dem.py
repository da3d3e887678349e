"""Figures of dynamic element matching (DEM) from the front end's six states.

In DEM state k (SEL[k] = 1) unit k of the six-unit mirror feeds E_L and the
other five feed E_H. A state's sweep is {T in C: mu}, mu = alpha*dVBE /
(VBE + alpha*dVBE) from that state's VBE = V(E_L) and dVBE = V(E_H) - V(E_L).
A fine word sums four cycles of the six states, so it reads the six-state mean

    mu_mean(T) = (1/6) * sum_k mu_k(T)

in which each unit's current error eps_k cancels to first order.

Figures (all from melsense.trim's curved and one-point trims):
  err_trim_s<k>_c   worst |error| of state k's own sweep, two-point trim with the
                    fixed curvature term (trim.curved)
  err_trim_mean_c   the same for the mean's sweep
  err_1pt_mean_c    worst |error| of the mean's sweep after the one-point kelvin
                    gain trim at 45 C (trim.one_point)
  state_spread_c    the largest minus the smallest state's reading at 45 C, each
                    state's mu read through the mean's curved trim
  state_spread_codes the same spread of mu at 45 C in codes (1023 * mu)
  s0_offset_c       state 0's reading at 45 C minus the mean's, through the
                    mean's curved trim (signed; design review R17: plain words
                    carry state 0, fine words the mean)
  unit_eps_pct_<k>  unit k's current against the six units' mean, percent, from
                    the E_L emitter voltage of state k at 45 C (the E_L pnp carries
                    unit k alone, at a fixed total): I_k / I_mean = exp(dVBE_k / Vt)
                    normalised so the six average to 1; ideality 1 (the kit card's
                    nf = 1.000), base and emitter resistance neglected (~0.1 mV at
                    10 uA against a 26 uV step a 0.1 %)

States are given as {k: {T: (vbe, dvbe)}} for k = 0..5, every state at every
temperature of trim.SWEEP. A missing state or temperature, a value that is not a
finite number, or a ratio that no working front end makes raises DemError.
"""

from __future__ import annotations

import math
from typing import Mapping

from melsense import ratio, trim

STATES = 6
K_Q = 8.617333262e-5          # k/q, V/K
AT = trim.ONE_POINT_AT        # 45 C: the spread, the offset and the unit errors are read here


class DemError(ValueError):
    """State sweeps that can't be judged."""


Point = tuple[float, float]                      # (VBE, dVBE) in V
States = Mapping[int, Mapping[float, Point]]     # {state: {T: (VBE, dVBE)}}


def _point(states: States, k: int, temp: float) -> Point:
    if k not in states:
        raise DemError(f"state {k} is missing (states {sorted(states)})")
    found = [p for t, p in states[k].items() if abs(t - temp) <= trim.TOL_C]
    if len(found) != 1:
        raise DemError(f"state {k} has {len(found)} points at {temp:.4g} C, not one")
    vbe, dvbe = found[0]
    for name, value in (("VBE", vbe), ("dVBE", dvbe)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DemError(f"state {k} at {temp:.4g} C: {name} = {value!r} is not a finite number")
    return float(vbe), float(dvbe)


def check(states: States, temps: tuple[float, ...] = trim.SWEEP) -> None:
    """Every state 0..5 at every temperature, and nothing else."""
    extra = set(states) - set(range(STATES))
    if extra:
        raise DemError(f"states {sorted(extra)} are not DEM states 0..{STATES - 1}")
    for k in range(STATES):
        for t in temps:
            _point(states, k, t)


def sweeps(states: States, temps: tuple[float, ...] = trim.SWEEP) -> dict[int, dict[float, float]]:
    """{k: {T: mu}} of every state."""
    check(states, temps)
    return {k: {t: ratio.mu(*_point(states, k, t)) for t in temps} for k in range(STATES)}


def mean_sweep(mus: Mapping[int, Mapping[float, float]], temps: tuple[float, ...] = trim.SWEEP) -> dict[float, float]:
    """The six-state mean of mu at each temperature: what a fine word reads."""
    if sorted(mus) != list(range(STATES)):
        raise DemError(f"states {sorted(mus)} given, 0..{STATES - 1} needed")
    out = {}
    for t in temps:
        vals = []
        for k in range(STATES):
            found = [m for tt, m in mus[k].items() if abs(tt - t) <= trim.TOL_C]
            if len(found) != 1:
                raise DemError(f"state {k} has {len(found)} ratios at {t:.4g} C, not one")
            vals.append(found[0])
        out[t] = sum(vals) / STATES
    return out


def unit_errors(states: States, temp: float = AT) -> dict[int, float]:
    """{k: I_k / I_mean - 1} of the six units from state k's VBE at `temp` (see the module's note)."""
    vt = K_Q * (temp + trim.KELVIN)
    vbe = {k: _point(states, k, temp)[0] for k in range(STATES)}
    ref = sum(vbe.values()) / STATES
    rel = {k: math.exp((v - ref) / vt) for k, v in vbe.items()}
    norm = sum(rel.values()) / STATES
    return {k: r / norm - 1 for k, r in rel.items()}


def figures(states: States, temps: tuple[float, ...] = trim.SWEEP) -> dict[str, float]:
    """Every figure of the DEM bench, by its printed name."""
    mus = sweeps(states, temps)
    mean = mean_sweep(mus, temps)
    out: dict[str, float] = {}
    for k in range(STATES):
        out[f"err_trim_s{k}_c"] = trim.worst(trim.errors(mus[k], trim.curved(mus[k]), temps))
    curve = trim.curved(mean)
    out["err_trim_mean_c"] = trim.worst(trim.errors(mean, curve, temps))
    out["err_1pt_mean_c"] = trim.worst(trim.errors(mean, trim.one_point(mean), temps))
    at = [t for t in temps if abs(t - AT) <= trim.TOL_C]
    if len(at) != 1:
        raise DemError(f"the sweep holds {len(at)} points at {AT:g} C, not one")
    mu_at = {k: mus[k][at[0]] for k in range(STATES)}
    read = {k: curve(m) for k, m in mu_at.items()}
    out["state_spread_c"] = max(read.values()) - min(read.values())
    out["state_spread_codes"] = ratio.FULL * (max(mu_at.values()) - min(mu_at.values()))
    out["s0_offset_c"] = read[0] - curve(mean[at[0]])
    for k, e in unit_errors(states, at[0]).items():
        out[f"unit_eps_pct_{k}"] = 100 * e
    for k in range(STATES):
        for t in temps:
            out[f"mu_s{k}_{trim.tag(t)}"] = mus[k][t]
    for t in temps:
        out[f"mu_mean_{trim.tag(t)}"] = mean[t]
    return out
