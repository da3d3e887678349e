"""Temperature bench: the front-end ratio at seven temperatures, two-point trim.

Command bench, run once per corner and mismatch sample. Each temperature is one
ngspice deck that .includes $SIGNOFF_HEADER (models, supply, seed) and
$SIGNOFF_NETLIST (frontend, cdac_switches), sets the temperature in .control
and reads E_L and E_H from the DC operating point (PD = 0). The frontend is
loaded as in clock 0 of a temperature conversion: cdac_switches in its sample
state (SAMP = 1, H[9:0] = 1, VL = 0, VP = 0, PD = 0: levels 0 / vdd from sources
through 1 kOhm) with its own devices at the corner, the array as one kit MIM
per bit (2.5 um square units), TP/TN/S held by the switches' own resets, and IBP
loaded by a preamp-like PMOS diode. A transient to the same state took ~100 s
a temperature with the switch cell's delay lines, the operating point seconds;
wake-up and settling are the frontend_dc bench's.

Figures:
  err_trim_c      largest |error| over the seven temperatures after a two-point
                  trim T = A*mu + B through the die's own mu at 1.67 and 88.33 C
  err_raw_c       largest |error| before trim: against one fixed line through the
                  nominal hand model's mu at -20 C (VBE 0.82 V, dVBE 37.5 mV) and
                  110 C (VBE 0.59 V, dVBE 57.5 mV), the same for every die
  dvbe_ratio_min, dvbe_ratio_max   dVBE / ((kT/q) ln 5) over the seven
  el_leak_na      current from E_L into cdac_switches at 110 C (0 V sense source)
and per temperature vbe_*, dvbe_mv_*, mu_*, err_c_* (after trim).
mu = alpha*dVBE / (VBE + alpha*dVBE) with VBE = V(E_L), dVBE = V(E_H) - V(E_L).

Exits non-zero when a simulation fails or a value is missing.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from melsense import ratio, trim  # noqa: E402

K_Q = 8.617333262e-5           # k/q, V/K
UNIT_SIDE = 2.5                # um, square cap_mim_m3_1 unit of the array
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|^Undefined parameter|failed!", re.M)
VALUE = re.compile(r"^\s*([\w()]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def env(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def tag(temp: float) -> str:
    """-20 -> m20, 1.67 -> 1p67."""
    return f"{temp:g}".replace("-", "m").replace(".", "p")


def controls(samp: int, h: int, vl: int, vp: int) -> str:
    """Bench sources for PD and the switch controls: static levels 0 / vdd through 1 kOhm."""
    lines = []

    def drive(node: str, level: int) -> None:
        lines.append(f"V{node} {node}_s 0 {'{vdd}' if level else '0'}")
        lines.append(f"R{node} {node}_s {node} 1k")

    drive("PD", 0)
    drive("SAMP", samp)
    for i in range(10):
        drive(f"H{i}", h)
        drive(f"VL{i}", vl)
    for i in range(4, 10):
        drive(f"VP{i}", vp)
    return "\n".join(lines)


def array() -> str:
    """The capacitor array as one kit MIM per bit (top plate first), sample state TP/TN/S reset."""
    lines = []

    def mim(name: str, top: str, bottom: str, units: float) -> None:
        side = UNIT_SIDE * math.sqrt(units)
        lines.append(f"XC{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}")

    for i in range(10):
        mim(f"H{i}", "TP", f"BH{i}", 2 ** i)                  # delta-VBE bank, 1023 u
    for i in range(4, 10):
        mim(f"V{i}", "TP", f"BV{i}", 2 ** (i - 4))           # VBE bank bits 9..4, 63 u
    for i in range(4):
        mim(f"V{i}", "S", f"BV{i}", 2 ** i)                  # VBE bank bits 3..0 on S
    mim("BR", "TP", "S", 1)                                  # bridge, 1 u
    mim("TN", "TN", "0", 1087)                               # TN dummy, equal capacitance
    lines.append("CAZ AZ 0 20f")                             # AZ into the preamp's gates
    return "\n".join(lines)


def load_deck(title: str, header: str, netlist: str, temp: float, samp: int, h: int, vl: int, vp: int,
              reads: str) -> str:
    """Frontend with cdac_switches in a clock-0 state and the array; `reads` is the .control tail."""
    bits = lambda p, r: " ".join(f"{p}{i}" for i in r)   # noqa: E731
    return f"""{title}
.include "{header}"
.include "{netlist}"
.options reltol=1e-6 vntol=1e-9
Vdda VDDA 0 {{vdd}}
Ibias 0 IBIAS 10u
Xfe VDDA 0 IBIAS PD E_L E_H VPROC IBP frontend
XMPIBP IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsel E_L ELS 0
Vseh E_H EHS 0
Vsvp VPROC VPS 0
Xsw VDDA 0 PD ELS EHS VPS SAMP {bits('H', range(10))} {bits('VL', range(10))} {bits('VP', range(4, 10))} AZ {bits('BH', range(10))} {bits('BV', range(10))} TP TN S cdac_switches
{controls(samp, h, vl, vp)}
{array()}
.control
set temp = {temp}
op
{reads}
.endc
.end
"""


def run(deck_text: str, name: str, folder: Path) -> dict[str, float]:
    """Run one deck with ngspice -b in the bench's folder; its 'name = number' values."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else f'exit {done.returncode}'}")
    return {k.lower(): float(v) for k, v in VALUE.findall(log)}


def need(values: dict[str, float], key: str, where: str) -> float:
    if key not in values or not math.isfinite(values[key]):
        raise BenchError(f"{key} missing from {where}")
    return values[key]


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    reads = "print v(E_L) v(E_H) i(Vsel)"
    sweep, vbe, dvbe, leak = {}, {}, {}, {}
    for temp in trim.SWEEP:
        name = f"temperature_{tag(temp)}"
        values = run(load_deck(f"* {name}", header, netlist, temp, samp=1, h=1, vl=0, vp=0, reads=reads), name, folder)
        vbe[temp] = need(values, "v(e_l)", name)
        dvbe[temp] = need(values, "v(e_h)", name) - vbe[temp]
        leak[temp] = need(values, "i(vsel)", name)
        sweep[temp] = ratio.mu(vbe[temp], dvbe[temp])
    line = trim.two_point(sweep)
    errs = trim.errors(sweep, line)
    ideal = {t: dvbe[t] / (K_Q * (t + 273.15) * math.log(5)) for t in trim.SWEEP}
    for t in trim.SWEEP:
        print(f"vbe_{tag(t)} = {vbe[t]:.6f}")
        print(f"dvbe_mv_{tag(t)} = {1e3 * dvbe[t]:.5f}")
        print(f"mu_{tag(t)} = {sweep[t]:.7f}")
        print(f"err_c_{tag(t)} = {errs[t]:.4f}")
    print(f"trim_a = {line.a:.4f}")
    print(f"trim_b = {line.b:.4f}")
    print(f"err_trim_c = {trim.worst(errs):.4f}")
    print(f"err_raw_c = {trim.err_raw(sweep):.4f}")
    print(f"dvbe_ratio_min = {min(ideal.values()):.5f}")
    print(f"dvbe_ratio_max = {max(ideal.values()):.5f}")
    print(f"el_leak_na = {1e9 * leak[max(trim.SWEEP)]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ratio.RatioError, trim.TrimError, subprocess.TimeoutExpired) as error:
        print(f"temperature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
