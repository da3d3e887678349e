"""DEM bench: the front end in its six DEM states at seven temperatures, one run.

Command bench (cell frontend), run once per corner and mismatch sample. One
ngspice run holds all six states, so every state sees the same mismatch draw
(the same die): the front end of the temperature bench's deck, SEL[5:0] at
VDDD levels through 1 kOhm, and in its control block, for each state
k = 0..5: `alter` of the six SEL sources to state k (SEL[k] at vddd, the
others at 0 V), then one DC sweep of the temperature over the seven of the
specification (-20, 1.67, 23.33, 45, 66.67, 88.33, 110 C).

The front end runs without the switch block that loads it in the temperature
bench: that load is leakage (0.13 nA from E_L at 110 C, ff_hot; temperature
bench, row el_leakage), and on the ff_hot sample 1 die it moved mu by at most
4.6e-6 (0.003 C) at any state and temperature, err_trim_mean_c from 0.0651
to 0.0666 C and err_1pt_mean_c from 0.191 to 0.193 C (the same deck run with
and without it, 2026-12-26). With it a run cost ~58 s of a loaded 8-core
machine (the switch block's latches send most operating points through
ngspice's gmin stepping), 29 CPU-minutes over the rows' 30 runs and as much
again for the planted fault that reruns them.
Every point also prints the six SEL nodes, and the bench refuses a point
whose SEL pattern is not its state's (an alter that missed).

Functions for other benches: deck() writes the deck, simulate() runs it and
returns {state: {T: (VBE, dVBE)}}, which melsense.dem judges (figures()).

Figures (melsense.dem): err_trim_s<k>_c, err_trim_mean_c, err_1pt_mean_c,
state_spread_c, state_spread_codes, s0_offset_c, unit_eps_pct_<k>,
mu_s<k>_<T>, mu_mean_<T>; and per state and temperature vbe_s<k>_<T>,
dvbe_mv_s<k>_<T> (what the model's front end takes).
Mismatch samples draw the MOS (the six units, their cascodes, the reference)
and each pnp instance: the kit's pnp_05v5_W3p40L3p40 card carries a local
mismatch of bf, ise, vaf, is and xti (models_bjt.spice, mm_bf and mm_is). DEM
removes the units' share; the pnp pair's share stays in the mean.

Exits non-zero when the simulation fails or a value is missing.
"""

from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from temperature import READS, circuit, run, sweep  # noqa: E402
from melsense import dem, ratio, trim  # noqa: E402
from melsense.bench import BenchError, env  # noqa: E402

STATES = dem.STATES
SEL_READS = tuple(f"v(sel{k})" for k in range(STATES))
# Most points reach their operating point through ngspice's gmin stepping (the
# gate drivers' latches are hard for Newton from its first guess, and ngspice
# starts each temperature of a sweep afresh); now and then a step meets a
# singular matrix at a pnp's inner emitter node, which voids the run. A shunt
# from every node to ground keeps the matrix regular: 1 TOhm did on the
# schematic, but on the drawn front end one die (ff_hot, sample 6) still met the
# singular step, and at 100 GOhm one die of the planted fault dem_el_gate_on_vcp
# did; 30 GOhm passed every deck of the dem and fine benches and of that fault
# (93 decks of one CI run, each at its own seed; doc/failures/
# dem-bench-singular-gmin-step.md). Against 1 TOhm, 100 GOhm moved E_L by
# 0.6 uV and E_H by 0.2 uV (mu by ~2e-6, 0.001 C); 10 GOhm ten times that. The
# emitters carry 10 and 50 uA.
SHUNT = ".options rshunt=3e10\n"
VDDD = re.compile(r"(?m)^\.param\s+vddd\s*=\s*([-+0-9.eE]+)\s*$")


def vddd_of(header: str) -> float:
    """The logic supply that the header sets (.param vddd=...)."""
    found = VDDD.findall(Path(header).read_text())
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} '.param vddd=' lines, one needed")
    return float(found[0])


def alters(state: int, vddd: float) -> str:
    """Control lines that put the SEL sources (VSEL<k>) in DEM state `state`."""
    return "\n".join(f"alter @vsel{k}[dc] = {vddd if k == state else 0:.6g}" for k in range(STATES))


def deck(title: str, header: str, netlist: str, temps: tuple[float, ...] = trim.SWEEP,
         states: tuple[int, ...] = tuple(range(STATES)), switches: bool = True) -> str:
    """One deck: each state of `states` in turn, a DC sweep of the temperature over `temps`.
    Point index = position of the state in `states` * len(temps) + position of the temperature."""
    vddd = vddd_of(header)
    lines = ["set numdgt = 12"]
    for i, k in enumerate(states):
        lines.append(alters(k, vddd))
        lines.append(sweep(i * len(temps), temps, READS + SEL_READS))
    body = "\n".join(lines)
    return f"""{circuit(title, header, netlist, samp=1, h=1, vl=0, vp=0, state=states[0], switches=switches)}{SHUNT}.control
{body}
.endc
.end
"""


def simulate(header: str, netlist: str, folder: Path, temps: tuple[float, ...] = trim.SWEEP,
             states: tuple[int, ...] = tuple(range(STATES)), name: str = "dem",
             switches: bool = False) -> dict[int, dict[float, tuple[float, float]]]:
    """Run the deck in `folder`: {state: {T: (VBE, dVBE)}} with VBE = V(E_L), dVBE = V(E_H) - V(E_L)."""
    folder.mkdir(parents=True, exist_ok=True)
    vddd = vddd_of(header)
    flat = tuple(t for _ in states for t in temps)
    points = run(deck(f"* {name}: front end in DEM states {list(states)}", header, netlist, temps, states, switches),
                 name, folder, flat, READS + SEL_READS, swept=True)
    out: dict[int, dict[float, tuple[float, float]]] = {}
    for i, k in enumerate(states):
        out[k] = {}
        for j, t in enumerate(temps):
            p = points[i * len(temps) + j]
            high = [n for n in range(STATES) if p[f"v(sel{n})"] > 0.5 * vddd]
            if high != [k]:
                raise BenchError(f"{name}: point of state {k} at {t:g} C has SEL high on {high}, not [{k}]")
            out[k][t] = (p["v(e_l)"], p["v(e_h)"] - p["v(e_l)"])
    return out


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    states = simulate(header, netlist, folder)
    for k in range(STATES):
        for t in trim.SWEEP:
            vbe, dvbe = states[k][t]
            print(f"vbe_s{k}_{trim.tag(t)} = {vbe:.7f}")
            print(f"dvbe_mv_s{k}_{trim.tag(t)} = {1e3 * dvbe:.6f}")
    for key, value in dem.figures(states).items():
        print(f"{key} = {value:.7f}" if key.startswith("mu_") else f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dem.DemError, ratio.RatioError, trim.TrimError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"dem bench failed: {error}", file=sys.stderr)
        sys.exit(1)
