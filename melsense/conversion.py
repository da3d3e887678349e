"""Figures of a whole-circuit conversion run, from the waveform the deck wrote.

The deck (benches/conversion.sp) writes conversion.txt in its run folder with
the columns time, clk, dvalid, dmode, dout0..dout9 and the inner nodes
samp, e_l, e_h, vproc (inner nodes of the macro).

For each conversion:
- the sample instant is the rising CLK edge that ends the sampling clock (the
  last rising CLK crossing before SAMP falls), where E_L, E_H and VPROC are read
  (design review R8: the ratio is taken from the nodes at the end of clock 0);
- its code is read from DOUT in the middle of the DVALID pulse that follows;
  the pulse must last one clock;
- its ideal code is floor(1023 * ratio) of its own sampled ratio (melsense.ratio);
- the pre-sample values are the same nodes 2 ns before the rising CLK edge that
  starts the sampling clock, when the plates have stood still for at least a
  clock (the output clock, or the second synchroniser clock for the first
  conversion). sample_err_lsb = 1023 * (ratio at the sample instant - ratio
  from the pre-sample values): how far sampling itself moved the ratio.

Prints code_err_lsb (the largest |code - ideal| over the conversions),
sample_err_lsb (the largest |...| as above, signed value of that conversion),
and per conversion code_k, ideal_k, mode_k.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ratio as R
from .waves import WaveError, read

CLOCK_HZ = 1.2e6
PERIOD = 1 / CLOCK_HZ


@dataclass
class Conversion:
    t_sample: float
    t_code: float
    code: int
    mode: int
    nodes: dict          # at the sample instant: e_l, e_h, vproc
    before: dict         # 2 ns before the sampling clock began

    def ideal_ratio(self, nodes=None):
        n = nodes or self.nodes
        vbe, dvbe = n["e_l"], n["e_h"] - n["e_l"]
        if self.mode == 0:
            return R.mu(vbe, dvbe)
        return R.process_ratio(n["vproc"], vbe, dvbe)

    @property
    def ideal(self):
        return R.code(self.ideal_ratio())

    @property
    def error(self):
        return self.code - self.ideal

    @property
    def sample_error(self):
        return R.FULL * (self.ideal_ratio() - self.ideal_ratio(self.before))


def conversions(waves, vdd, period=PERIOD):
    """The conversions in a record, each with its code and its sampled nodes."""
    half = vdd / 2
    clk_rise = waves.crossings("clk", half, "rise")
    samp_rise = waves.crossings("samp", half, "rise")
    samp_fall = waves.crossings("samp", half, "fall")
    valid_rise = waves.crossings("dvalid", half, "rise")
    valid_fall = waves.crossings("dvalid", half, "fall")
    if not valid_rise:
        raise WaveError("DVALID never rises: no conversion in the record")
    found = []
    for start in valid_rise:
        ends = [t for t in valid_fall if t > start]
        if not ends:
            raise WaveError(f"the DVALID pulse at {start * 1e6:.3f} us never ends: the record is cut short")
        width = ends[0] - start
        if abs(width - period) > 0.1 * period:
            raise WaveError(f"the DVALID pulse at {start * 1e6:.3f} us lasts {width * 1e9:.0f} ns, not one clock")
        falls = [t for t in samp_fall if t < start]
        if not falls:
            raise WaveError(f"no sampling clock ends before the DVALID pulse at {start * 1e6:.3f} us")
        t_fall = falls[-1]
        if not 9.5 * period < start - t_fall < 11.5 * period:
            raise WaveError(f"DVALID at {start * 1e6:.3f} us comes {(start - t_fall) / period:.2f} clocks "
                            "after the sampling ended, not 10")
        edges = [t for t in clk_rise if t <= t_fall + 0.25 * period]
        rises = [t for t in samp_rise if t < t_fall]
        if not edges:
            raise WaveError(f"no CLK edge ends the sampling clock before {t_fall * 1e6:.3f} us")
        t_sample = edges[-1]
        starts = [t for t in clk_rise if t < t_sample - 0.5 * period]
        if not starts:
            raise WaveError(f"the sampling clock before {t_sample * 1e6:.3f} us has no starting edge in the record")
        t_before = starts[-1] - 2e-9
        if rises and rises[-1] > t_before + 0.5 * period:
            raise WaveError(f"SAMP rose at {rises[-1] * 1e6:.3f} us, inside the clock it should have sampled all through")
        t_code = start + period / 2
        bits = [waves.at(f"dout{i}", t_code) for i in range(10)]
        for i, level in enumerate(bits):
            if 0.2 * vdd < level < 0.8 * vdd:
                raise WaveError(f"DOUT{i} sits at {level:.3f} V in the middle of DVALID: neither 0 nor 1")
        mode_level = waves.at("dmode", t_code)
        if 0.2 * vdd < mode_level < 0.8 * vdd:
            raise WaveError(f"DMODE sits at {mode_level:.3f} V in the middle of DVALID")
        code = sum(1 << i for i, level in enumerate(bits) if level > half)
        nodes = {name: waves.at(name, t_sample) for name in ("e_l", "e_h", "vproc")}
        before = {name: waves.at(name, t_before) for name in ("e_l", "e_h", "vproc")}
        found.append(Conversion(t_sample, t_code, code, int(mode_level > half), nodes, before))
    return found


def figures(found, modes):
    """The bench's figures; modes is the sequence the deck asked for, e.g. '001'."""
    got = "".join(str(c.mode) for c in found)
    if got != modes:
        raise WaveError(f"the record holds conversions of modes {got or 'none'}, the deck asked for {modes}")
    worst = max(found, key=lambda c: abs(c.error))
    sampled = max(found, key=lambda c: abs(c.sample_error))
    values = {"code_err_lsb": abs(worst.error), "sample_err_lsb": abs(sampled.sample_error)}
    for k, c in enumerate(found):
        values[f"code_{k}"] = c.code
        values[f"ideal_{k}"] = c.ideal
        values[f"mode_{k}"] = c.mode
        values[f"mu_{k}"] = c.ideal_ratio()
    return values


def print_figures(values):
    """Print a post's figures as `name = number` (floats to 6 significant digits, counts whole)."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-circuit conversion run")
    parser.add_argument("--modes", required=True, help="the modes the deck converts, in order, e.g. 001")
    parser.add_argument("--file", default="conversion.txt", help="wrdata file in the run folder")
    parser.add_argument("--vdd", type=float, default=None, help="logic supply, volts (default: $SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDDD"])
    try:
        values = figures(conversions(read(folder / args.file), vdd), args.modes)
    except (WaveError, R.RatioError) as error:
        print(f"conversion: cannot measure: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
