"""Wake-up time from a run that releases PD and converts (design review R10).

benches/wakeup.sp writes wakeup.txt with the columns of the conversion record
(see melsense.conversion) and the PD pin; benches/wakeup.py gives the settled
ratio from the powered-up macro's own operating point. A code is valid when it
lies within 3 LSB of the settled code, floor(1023 * settled ratio), and within
3 LSB of the code of its own sampled ratio. wake_us is the time from PD's
falling crossing of half the supply to the rising DVALID of the first code
from which every later code of the record is valid too; the record must hold
at least two conversions after release, so that one later code stands behind
the first valid one.
"""

from . import ratio as R
from .conversion import conversions
from .waves import WaveError

LIMIT_LSB = 3
MIN_CONVERSIONS = 2


def wake(waves, vdd, settled_mu):
    falls = waves.crossings("pd", vdd / 2, "fall")
    if len(falls) != 1:
        raise WaveError(f"PD falls {len(falls)} times in the record, not once")
    released = falls[0]
    found = [c for c in conversions(waves, vdd) if c.t_sample > released]
    if len(found) < MIN_CONVERSIONS:
        raise WaveError(f"{len(found)} conversions after PD release; the rule needs {MIN_CONVERSIONS}")
    if any(c.mode for c in found):
        raise WaveError("the wake-up run converts in temperature mode only")
    settled = R.code(settled_mu)
    valid = [abs(c.code - settled) <= LIMIT_LSB and abs(c.error) <= LIMIT_LSB for c in found]
    first = next((k for k in range(len(found)) if all(valid[k:])), None)
    if first is None:
        raise WaveError(f"no code of the {len(found)} after release is valid (settled code {settled})")
    t_valid = found[first].t_code - 1 / 2.4e6        # the rising DVALID edge, half a clock before mid-pulse
    values = {"wake_us": (t_valid - released) * 1e6, "first_valid": first + 1, "settled_code": settled}
    for k, c in enumerate(found):
        values[f"code_{k}"] = c.code
        values[f"ideal_{k}"] = c.ideal
    return values
