#!/usr/bin/env python3
"""Summary of the main job: the codes of one conversion run at tt, their ratios,
and a temperature estimate.

Reads what `signoff sim ... conversion` and `signoff sim ... temperature`
printed (lines 'BENCH CORNER: name=value, ...'). The estimate uses the
two-point trim line T = trim_a * mu + trim_b that the temperature bench
fitted on the front end at the same corner (schematic), so it is the
temperature of the die as the trimmed front end sees it.
"""

import re
import sys


def values(path, bench):
    found = {}
    for line in open(path):
        match = re.match(rf"{bench} \S+: (.*)", line.strip())
        if match:
            for name, number in re.findall(r"(\w+)=([-+0-9.eE]+|nan)", match[1]):
                found[name] = float(number)
    if not found:
        raise SystemExit(f"{path}: no line of bench {bench}")
    return found


def main(conversion_log, temperature_log):
    conv = values(conversion_log, "conversion")
    temp = values(temperature_log, "temperature")
    for key in ("trim_a", "trim_b"):
        if key not in temp:
            raise SystemExit(f"{temperature_log}: the temperature bench printed no {key}")
    print("melsense at tt (schematic, benches conversion and temperature):")
    k = 0
    while f"code_{k}" in conv:
        mode = int(conv[f"mode_{k}"])
        mu = conv[f"mu_{k}"]
        line = f"  conversion {k}: mode {'process' if mode else 'temperature'}, code {int(conv[f'code_{k}'])}" \
               f" (ideal {int(conv[f'ideal_{k}'])} from its sampled ratio {mu:.5f})"
        if mode == 0:
            line += f", estimated temperature {temp['trim_a'] * mu + temp['trim_b']:.2f} C"
        print(line)
        k += 1
    if k == 0:
        raise SystemExit(f"{conversion_log}: no codes")
    print(f"  code_err_lsb {conv['code_err_lsb']:g}, sample_err_lsb {conv['sample_err_lsb']:.3f}, "
          f"power_uw {conv.get('power_uw', float('nan')):.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: convert_summary.py CONVERSION_LOG TEMPERATURE_LOG")
    main(*sys.argv[1:])
