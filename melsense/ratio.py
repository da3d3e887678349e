"""The converter's ideal transfer, from the pnp nodes and the sense diode.

Temperature mode:  D * (VBE + alpha*dVBE) = alpha*dVBE,
                   mu = alpha*dVBE / (VBE + alpha*dVBE),  code = floor(1023*mu)
Process mode:      code = floor(1023 * (63/63.9375) * VPROC / VREF),  VREF = VBE + alpha*dVBE

alpha = 1023 / 63.9375 = 16 is set by unit counts: the delta-VBE bank holds
1023 units, the VBE bank 63 units on the top plate plus 15 units behind a
one-unit bridge (15/16 of a unit). VBE = V(E_L), dVBE = V(E_H) - V(E_L).
"""

import math

FULL = 1023
VBE_UNITS = 63 + 15 / 16
ALPHA = FULL / VBE_UNITS          # 16.0
PROCESS_GAIN = 63 / VBE_UNITS     # the six sampled VBE-bank bits hold 63 of the 63.9375 units


class RatioError(ValueError):
    """Node voltages that no working front end produces."""


def _check(vbe, dvbe):
    for name, value in (("VBE", vbe), ("dVBE", dvbe)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RatioError(f"{name} = {value!r} is not a number")
    if not 0.2 < vbe < 1.2:
        raise RatioError(f"VBE = {vbe:.4g} V lies outside a forward-biased pnp's 0.2..1.2 V")
    if dvbe <= 0:
        raise RatioError(f"dVBE = {dvbe:.4g} V is not positive: E_H must sit above E_L (pnp pair swapped?)")
    if dvbe > 0.15:
        raise RatioError(f"dVBE = {dvbe:.4g} V is beyond a 1:5 pnp pair's reach")


def mu(vbe, dvbe, alpha=ALPHA):
    """The temperature ratio alpha*dVBE / (VBE + alpha*dVBE)."""
    _check(vbe, dvbe)
    return alpha * dvbe / (vbe + alpha * dvbe)


def mu_from_nodes(e_l, e_h, alpha=ALPHA):
    """mu from the two emitter voltages."""
    return mu(e_l, e_h - e_l, alpha)


def vref(vbe, dvbe, alpha=ALPHA):
    _check(vbe, dvbe)
    return vbe + alpha * dvbe


def code(ratio):
    """The ideal SAR code of a ratio in [0, 1): the largest D with D/1023 <= ratio."""
    if not isinstance(ratio, (int, float)) or not math.isfinite(ratio):
        raise RatioError(f"ratio {ratio!r} is not a number")
    if not 0 <= ratio < 1:
        raise RatioError(f"ratio {ratio:.6g} lies outside the converter's range [0, 1)")
    return min(FULL, math.floor(FULL * ratio + 1e-12))


def process_ratio(vproc, vbe, dvbe, alpha=ALPHA):
    """The process-mode ratio (63/63.9375) * VPROC / VREF."""
    if not isinstance(vproc, (int, float)) or not math.isfinite(vproc) or not 0.1 < vproc < 1.2:
        raise RatioError(f"VPROC = {vproc!r} V is not a working sense diode's voltage")
    return PROCESS_GAIN * vproc / vref(vbe, dvbe, alpha)


def process_code(vproc, vbe, dvbe, alpha=ALPHA):
    return code(process_ratio(vproc, vbe, dvbe, alpha))
