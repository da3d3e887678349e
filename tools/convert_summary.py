#!/usr/bin/env python3
"""Summary of the main job: the codes of one conversion run at tt, their ratios,
and a temperature estimate.

Reads the 'name = value' lines that the benches wrote in their run folders
under `signoff sim ... --out DIR`: the conversion deck's run.log (power_uw)
and its post's post.log (codes, ratios, code_err_lsb), and the temperature
bench's command.log (trim_a, trim_b). The estimate uses the two-point trim
line T = trim_a * mu + trim_b that the temperature bench fitted on the front
end at the same corner (schematic), on the code (mu taken at the middle of the
code's step) and on the sampled ratio itself.
"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan)\s*$")


def values(*paths):
    found = {}
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"{path}: missing")
        for line in path.read_text().splitlines():
            match = LINE.match(line)
            if match:
                found.setdefault(match[1], float(match[2]))
    return found


def one_run(out, bench):
    """The single run folder of BENCH under a signoff sim --out folder."""
    runs = sorted(p for p in (Path(out) / "spec" / bench).glob("*") if p.is_dir())
    if len(runs) != 1:
        raise SystemExit(f"{out}: {len(runs)} runs of bench {bench}, not one")
    return runs[0]


def main(conversion_out, temperature_out):
    conv_dir = one_run(conversion_out, "conversion")
    conv = values(conv_dir / "post.log", conv_dir / "run.log")
    temp = values(one_run(temperature_out, "temperature") / "command.log")
    for key, where in (("trim_a", temp), ("trim_b", temp), ("code_err_lsb", conv), ("power_uw", conv)):
        if key not in where:
            raise SystemExit(f"no {key} in the run folders")
    print(f"melsense at tt (blocks from their schematics, the capacitor array as extracted; benches conversion and temperature, {conv_dir.name}):")
    k = 0
    while f"code_{k}" in conv:
        mode = int(conv[f"mode_{k}"])
        mu = conv[f"mu_{k}"]
        line = f"  conversion {k}: mode {'process' if mode else 'temperature'}, code {int(conv[f'code_{k}'])}" \
               f" (ideal {int(conv[f'ideal_{k}'])} from its sampled ratio mu = {mu:.5f})"
        if mode == 0:
            # the code stands for mu in [code, code + 1) / 1023: take the middle
            from_code = temp["trim_a"] * (conv[f"code_{k}"] + 0.5) / 1023 + temp["trim_b"]
            from_mu = temp["trim_a"] * mu + temp["trim_b"]
            line += f", estimated temperature {from_code:.2f} C from the code ({from_mu:.2f} C from mu)"
        print(line)
        k += 1
    if k == 0:
        raise SystemExit(f"{conv_dir}: no codes")
    print(f"  code_err_lsb {conv['code_err_lsb']:g}, sample_err_lsb {conv['sample_err_lsb']:.2g}, "
          f"power_uw {conv['power_uw']:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: convert_summary.py CONVERSION_OUT TEMPERATURE_OUT")
    main(*sys.argv[1:])
