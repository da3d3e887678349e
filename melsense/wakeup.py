"""Wake-up time from a run that releases PD and converts (design review R10).

benches/wakeup.sp writes wakeup.txt with the columns of the conversion record
(see melsense.conversion) and the PD pin. A code is valid when it lies within
3 LSB of the settled code, the mean of the third to fifth conversions after
release, and within 3 LSB of the code of its own sampled ratio. wake_us is
the time from PD's falling crossing of half the supply to the rising DVALID of
the first code from which every later code is valid too.
"""

import argparse
import os
import sys
from pathlib import Path

from . import ratio as R
from .conversion import conversions, print_figures
from .waves import WaveError, read

LIMIT_LSB = 3


def wake(waves, vdd, count=5):
    falls = waves.crossings("pd", vdd / 2, "fall")
    if len(falls) != 1:
        raise WaveError(f"PD falls {len(falls)} times in the record, not once")
    released = falls[0]
    found = [c for c in conversions(waves, vdd) if c.t_sample > released]
    if len(found) < count:
        raise WaveError(f"{len(found)} conversions after PD release; the settled code needs {count}")
    if any(c.mode for c in found):
        raise WaveError("the wake-up run converts in temperature mode only")
    settled = sum(c.code for c in found[2:5]) / 3
    valid = [abs(c.code - settled) <= LIMIT_LSB and abs(c.error) <= LIMIT_LSB for c in found]
    first = next((k for k in range(len(found)) if all(valid[k:])), None)
    if first is None:
        raise WaveError("no code after release is valid")
    t_valid = found[first].t_code - 1 / 2.4e6        # the rising DVALID edge, half a clock before mid-pulse
    values = {"wake_us": (t_valid - released) * 1e6, "first_valid": first + 1, "settled_code": settled}
    for k, c in enumerate(found):
        values[f"code_{k}"] = c.code
        values[f"ideal_{k}"] = c.ideal
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time from PD release to the first valid code")
    parser.add_argument("--file", default="wakeup.txt")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply, volts (default: $SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDDD"])
    try:
        values = wake(read(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file), vdd)
    except (WaveError, R.RatioError) as error:
        print(f"wakeup: cannot measure: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
