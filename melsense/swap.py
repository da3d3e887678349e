"""Figures of the DEM swap run (benches/conversion_dem.sp), from its record.

The deck converts three times with FINE = 1 after PD release; SEL moves from
state 0 to state 1 at the rising CLK edge that starts clock 11 of the second
conversion, and the third conversion samples after it. The record has the
columns of the conversion record (melsense.conversion) and sel0, sel1, vcp and
vsd0..vsd5 (each DEM unit's mirror VSD).

Figures of the conversion after the swap:
  code_err_lsb       |code - floor(1023 * its own sampled ratio)|
  sample_err_lsb     |1023 * (mu at the sample instant - mu settled)|, where the
                     settled mu is read 2 ns before the edge that ends the
                     conversion's last trial (the DVALID edge): the same state,
                     ten clocks later, the plates still for a clock
  presample_err_lsb  the conversion record's own sample error (R8), against the
                     nodes 2 ns before the sampling clock starts
and of the swap itself, from the edge at which SEL1 rises:
  vcp_kick_mv        the largest |V(VCP) - V(VCP) 2 ns before the swap| after it
  vcp_settle_ns      the swap's own recovery: from the swap to the last time,
                     before the sampling clock begins, that V(VCP) lies more
                     than 1 mV from its value 2 ns before that clock (print
                     step of the record: 20 ns)
  vcp_sample_mv      |V(VCP) at the sample instant - V(VCP) 2 ns before the
                     sampling clock|: what the sampling clock's own plate
                     switching leaves on VCP (sample_err_lsb shows its effect)
  vsd_min_v          the smallest mirror VSD of the six units from the swap to
                     the sample instant
  vsd_before_v       the same in the clock before the swap (to 2 ns before it)
and code_k, ideal_k of every conversion.
"""

import argparse
import os
import sys
from pathlib import Path

from . import ratio as R
from .conversion import PERIOD, conversions, print_figures
from .waves import WaveError, read

UNITS = 6
SETTLE_V = 1e-3


def swap_time(waves, vdd):
    """The one time SEL moves from state 0 to state 1: SEL1 rises while SEL0 falls."""
    rises = waves.crossings("sel1", vdd / 2, "rise")
    falls = waves.crossings("sel0", vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise WaveError(f"SEL1 rises {len(rises)} and SEL0 falls {len(falls)} times: not one swap in the record")
    if abs(rises[0] - falls[0]) > 0.05 * PERIOD:
        raise WaveError(f"SEL0 falls at {falls[0] * 1e6:.3f} us and SEL1 rises at {rises[0] * 1e6:.3f} us: not one swap")
    return rises[0]


def figures(waves, vdd):
    found = conversions(waves, vdd)
    if [c.mode for c in found] != [0] * len(found) or len(found) != 3:
        raise WaveError(f"the record holds {len(found)} conversions of modes "
                        f"{''.join(str(c.mode) for c in found)}, the deck asked for 000")
    t_swap = swap_time(waves, vdd)
    after = [c for c in found if c.t_sample > t_swap]
    if len(after) != 1 or not found[1].t_code - PERIOD < t_swap < after[0].t_sample:
        raise WaveError(f"the swap at {t_swap * 1e6:.3f} us is not between the second and third conversions")
    conv = after[0]
    if not 0.5 * PERIOD < conv.t_sample - t_swap < 2.5 * PERIOD:
        raise WaveError(f"the third conversion samples {(conv.t_sample - t_swap) / PERIOD:.2f} clocks after the swap, "
                        "not 2")
    t_settled = conv.t_code - PERIOD / 2 - 2e-9
    settled = {name: waves.at(name, t_settled) for name in ("e_l", "e_h", "vproc")}
    sample_err = R.FULL * (conv.ideal_ratio() - conv.ideal_ratio(settled))
    time = waves.time
    window = (time >= t_swap) & (time <= conv.t_sample)
    before = (time >= t_swap - PERIOD) & (time < t_swap - 2e-9)
    if window.sum() < 2 or before.sum() < 2:
        raise WaveError("the record has too few points around the swap")
    vcp = waves["vcp"]
    v0 = waves.at("vcp", t_swap - 2e-9)
    t_pre = conv.t_sample - PERIOD - 2e-9              # 2 ns before the sampling clock begins
    v_pre = waves.at("vcp", t_pre)
    kick = float(abs(vcp[window] - v0).max())
    recovery = (time >= t_swap) & (time <= t_pre)
    off = time[recovery][abs(vcp[recovery] - v_pre) > SETTLE_V]
    settle = float(off[-1] - t_swap) if off.size else 0.0
    vsd = [waves[f"vsd{k}"] for k in range(UNITS)]
    values = {
        "code_err_lsb": abs(conv.error),
        "sample_err_lsb": abs(sample_err),
        "presample_err_lsb": abs(conv.sample_error),
        "vcp_kick_mv": 1e3 * kick,
        "vcp_settle_ns": 1e9 * settle,
        "vcp_sample_mv": 1e3 * abs(waves.at("vcp", conv.t_sample) - v_pre),
        "vsd_min_v": float(min(v[window].min() for v in vsd)),
        "vsd_before_v": float(min(v[before].min() for v in vsd)),
        "swap_us": 1e6 * t_swap,
    }
    for k, c in enumerate(found):
        values[f"code_{k}"] = c.code
        values[f"ideal_{k}"] = c.ideal
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the DEM swap run")
    parser.add_argument("--file", default="conversion_dem.txt", help="wrdata file in the run folder")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply, volts (default: $SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDDD"])
        values = figures(read(folder / args.file), vdd)
    except (WaveError, R.RatioError, KeyError, ValueError) as error:
        print(f"conversion_dem: cannot measure: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
