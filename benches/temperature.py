"""Temperature bench: the front-end ratio at seven temperatures, two-point trim.

Command bench, run once per corner and mismatch sample. One ngspice run: the
deck .includes $SIGNOFF_HEADER (models, supply, seed) and $SIGNOFF_NETLIST
(frontend, cdac_switches) and takes seven DC operating points, one at each
temperature of the specification (-20, 1.67, 23.33, 45, 66.67, 88.33, 110 C),
all on the one parsed circuit, so every temperature sees the same mismatch
draw: the same die.

Load: the frontend drives cdac_switches (transistor level, the corner's models
and mismatch) held in clock 0 of a temperature conversion, as the architecture
sets the sample state: SAMP = 1 (TP/TN/S resets on, AZ high), delta-VBE bank
H[9:0] = 1 (every BH on E_H), VBE bank VL = VP = 0 (every BV on VSS), PD = 0.
The controls are DC levels (0 / vdd) through 1 kOhm. The front end's SEL[5:0] is held
in DEM state 0 (000001 at VDDD levels through 1 kOhm: unit 0 on E_L), the state of
every word without FINE. Off across E_L sit the
BH paths to E_L (E_H - E_L across) and the BV paths to E_L (E_L across, to
VSS): their hot leakage is what lowers E_L. The array's capacitors carry no
DC current, so they are left out. IBP is loaded by a preamp-like PMOS diode.
Each of E_L, E_H and VPROC reaches the switch cell through a 0 V sense source
that reads the current lost into it.

Figures ("name = number"):
  err_trim_c      largest |error| over the seven temperatures after a two-point
                  trim through the die's own mu at 1.67 and 88.33 C
  err_trim_curv_c the same after the two-point trim with the fixed curvature
                  term, T = A*mu + B + C*(mu - mu1)*(mu - mu2) (melsense.trim.curved)
  err_raw_c       largest |error| before trim, against one fixed line through the
                  nominal hand model's mu at -20 C (VBE 0.82 V, dVBE 37.5 mV) and
                  110 C (VBE 0.59 V, dVBE 57.5 mV), the same for every die
  trim_a, trim_b  the trim line of this die: T [C] = trim_a * mu + trim_b, with
                  mu = code / 1023 (melsense.trim)
  dvbe_ratio_<T>  dVBE / ((kT/q) ln 5) at each temperature (design review R11),
                  dvbe_ratio_worst the one furthest from 1
  el_leak_na      current from E_L into cdac_switches at 110 C, nA
                  (eh_leak_na, vproc_leak_na: the same for E_H and VPROC)
and per temperature vbe_<T>, dvbe_mv_<T>, mu_<T>, err_c_<T> (after trim).
mu = alpha*dVBE / (VBE + alpha*dVBE), VBE = V(E_L), dVBE = V(E_H) - V(E_L).

Exits non-zero when the simulation fails or a value is missing.
"""

from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from melsense import ratio, trim  # noqa: E402
from melsense.bench import VALUE, BenchError, env, failures, need  # noqa: E402

K_Q = 8.617333262e-5           # k/q, V/K
MARK = "@@ point"
TEMP = re.compile(r"^Doing analysis at TEMP = ([-+0-9.eE]+)", re.M)
INDEX = re.compile(r"\[\d+\](\s*=)")
READS = ("v(e_l)", "v(e_h)", "v(vproc)", "i(vsel)", "i(vseh)", "i(vsvp)")


STATES = 6                     # DEM states: SEL one-hot, state k = SEL[k] high


def controls(samp: int, h: int, vl: int, vp: int, state: int = 0) -> str:
    """Bench sources for PD, SEL and the switch controls: static levels through 1 kOhm,
    0 / vdd for the switch controls and PD, 0 / vddd (logic levels) for SEL in DEM state
    `state` (SEL[state] high, the others low). Source of SEL[k]: VSEL<k>."""
    if not 0 <= state < STATES:
        raise BenchError(f"DEM state {state} is not one of 0..{STATES - 1}")
    lines = []

    def drive(node: str, level: int, rail: str = "{vdd}") -> None:
        lines.append(f"V{node} {node}_s 0 {rail if level else '0'}")
        lines.append(f"R{node} {node}_s {node} 1k")

    drive("PD", 0)
    for k in range(STATES):
        drive(f"SEL{k}", int(k == state), "{vddd}")
    drive("SAMP", samp)
    for i in range(10):
        drive(f"H{i}", h)
        drive(f"VL{i}", vl)
    for i in range(4, 10):
        drive(f"VP{i}", vp)
    return "\n".join(lines)


def circuit(title: str, header: str, netlist: str, samp: int, h: int, vl: int, vp: int, state: int = 0,
            switches: bool = True) -> str:
    """The deck without its control block: frontend (SEL in DEM state `state`) loaded by
    cdac_switches in a clock-0 state, E_L, E_H and VPROC through 0 V sense sources.
    switches=False leaves the switch block out (the front end alone, unloaded)."""
    bits = lambda p, r: " ".join(f"{p}{i}" for i in r)   # noqa: E731
    load = (f"Xsw VDDA 0 PD ELS EHS VPS SAMP {bits('H', range(10))} {bits('VL', range(10))} "
            f"{bits('VP', range(4, 10))} AZ {bits('BH', range(10))} {bits('BV', range(10))} TP TN S cdac_switches"
            if switches else "* no switch block: E_L, E_H and VPROC unloaded")
    return f"""{title}
.include "{header}"
.include "{netlist}"
* KLU: the ~11k-equation operating point converges in ~60 Newton steps (seconds);
* the default sparse solver needed gmin stepping and minutes.
.options klu reltol=1e-6 vntol=1e-9
Vdda VDDA 0 {{vdd}}
Vddd VDDD 0 {{vddd}}
Ibias 0 IBIAS 10u
Xfe VDDA VDDD 0 IBIAS PD {bits('SEL', range(STATES))} E_L E_H VPROC IBP frontend
XMPIBP IBP IBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsel E_L ELS 0
Vseh E_H EHS 0
Vsvp VPROC VPS 0
{load}
{controls(samp, h, vl, vp, state)}
"""


def point(index: int, temp: float, reads: tuple[str, ...] = READS) -> str:
    """Control lines of one operating point at `temp`, marked with its index."""
    return f"set temp = {temp:.10g}\nop\necho \"{MARK} {index}\"\nprint {' '.join(reads)}"


def sweep(first: int, temps: tuple[float, ...], reads: tuple[str, ...] = READS) -> str:
    """Control lines of a DC sweep of the temperature over `temps` (equal steps, rising), one
    marked point a temperature from index `first`; each point prints its sweep temperature as
    sweep_temp. ngspice solves each temperature of the sweep afresh, as it does a lone
    operating point: the sweep gives the same values and costs about the same."""
    step = (temps[-1] - temps[0]) / (len(temps) - 1)
    if len(temps) < 2 or step <= 0 or any(abs(t - (temps[0] + k * step)) > 1e-9 for k, t in enumerate(temps)):
        raise BenchError(f"a temperature sweep needs equal rising steps, not {list(temps)}")
    lines = [f"dc temp {temps[0]:.10g} {temps[-1] + 1e-6 * step:.10g} {step:.10g}"]
    for j in range(len(temps)):
        lines += [f'let sweep_temp = "temp-sweep"[{j}]', f'echo "{MARK} {first + j}"',
                  "print sweep_temp " + " ".join(f"{r}[{j}]" for r in reads)]
    return "\n".join(lines)


def load_deck(title: str, header: str, netlist: str, temps: tuple[float, ...], samp: int, h: int, vl: int,
              vp: int, state: int = 0) -> str:
    """Frontend with SEL in DEM state `state` (default state 0, the plain state of a word
    without FINE), loaded by cdac_switches in a clock-0 state; one operating point a temperature."""
    points = "\n".join(point(k, t) for k, t in enumerate(temps))
    return f"""{circuit(title, header, netlist, samp, h, vl, vp, state)}.control
set numdgt = 12
{points}
.endc
.end
"""


def run(deck_text: str, name: str, folder: Path, temps: tuple[float, ...],
        reads: tuple[str, ...] = READS, swept: bool = False) -> list[dict[str, float]]:
    """Run one deck with ngspice -b in the bench's folder; the `reads` of its point at each of `temps`,
    in the order the deck takes them (point k at temps[k]; a temperature may come back).
    swept: the deck's points come from DC sweeps of the temperature (sweep()), each point with
    its printed sweep_temp, in place of one operating point a temperature."""
    count = len(temps)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck}: {bad[0] if bad else f'exit {done.returncode}'}")
    if not swept:
        ran = [float(t) for t in TEMP.findall(done.stdout)]
        if len(ran) != count or any(abs(r - t) > 1e-4 for r, t in zip(ran, temps)):
            raise BenchError(f"{deck}: operating points at {ran} C, not at {list(temps)} C")
    parts = done.stdout.split(MARK)[1:]
    if len(parts) != count:
        raise BenchError(f"{deck}: {len(parts)} operating points read, {count} expected")
    points = []
    for k, part in enumerate(parts):
        index, _, body = part.partition("\n")
        if index.strip() != str(k):
            raise BenchError(f"{deck}: point {index.strip()!r} where {k} was expected")
        if swept:
            body = INDEX.sub(r"\1", body)                      # v(e_l)[3] = ... reads as v(e_l) = ...
        values = {}
        for key, value in VALUE.findall(body):
            values.setdefault(key.lower(), float(value))      # first print after the mark only
        if swept and abs(need(values, "sweep_temp", f"{name} point {k}") - temps[k]) > 1e-4:
            raise BenchError(f"{deck}: point {k} swept at {values['sweep_temp']} C, not at {temps[k]} C")
        points.append({key: need(values, key, f"{name} point {k}") for key in reads})
    return points


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    temps = trim.SWEEP
    points = run(load_deck("* temperature", header, netlist, temps, samp=1, h=1, vl=0, vp=0),
                 "temperature", folder, temps)
    vbe = {t: p["v(e_l)"] for t, p in zip(temps, points)}
    dvbe = {t: p["v(e_h)"] - p["v(e_l)"] for t, p in zip(temps, points)}
    sweep = {t: ratio.mu(vbe[t], dvbe[t]) for t in temps}
    line = trim.two_point(sweep)
    errs = trim.errors(sweep, line)
    ideal = {t: dvbe[t] / (K_Q * (t + 273.15) * math.log(5)) for t in temps}
    for t in temps:
        print(f"vbe_{trim.tag(t)} = {vbe[t]:.6f}")
        print(f"dvbe_mv_{trim.tag(t)} = {1e3 * dvbe[t]:.5f}")
        print(f"dvbe_ratio_{trim.tag(t)} = {ideal[t]:.5f}")
        print(f"mu_{trim.tag(t)} = {sweep[t]:.7f}")
        print(f"err_c_{trim.tag(t)} = {errs[t]:.4f}")
    # T [C] = trim_a * mu + trim_b, mu = code / 1023
    print(f"trim_a = {line.a:.4f}")
    print(f"trim_b = {line.b:.4f}")
    print(f"err_trim_c = {trim.worst(errs):.4f}")
    print(f"err_trim_curv_c = {trim.err_trim_curved(sweep):.4f}")
    print(f"err_raw_c = {trim.err_raw(sweep):.4f}")
    print(f"dvbe_ratio_worst = {max(ideal.values(), key=lambda r: abs(r - 1)):.5f}")
    hot = points[-1]
    print(f"el_leak_na = {1e9 * hot['i(vsel)']:.4f}")
    print(f"eh_leak_na = {1e9 * hot['i(vseh)']:.4f}")
    print(f"vproc_leak_na = {1e9 * hot['i(vsvp)']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ratio.RatioError, trim.TrimError, OSError, subprocess.TimeoutExpired) as error:
        print(f"temperature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
