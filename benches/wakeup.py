"""Wake-up bench: PD release to the first valid code (design review R10).

Command bench (cell: every block), run at ss_cold. Two ngspice runs side by
side, on the same header and netlist:

  release  benches/wakeup.sp: the whole macro on transistors, powered down at
           its operating point, PD released at 2.2 T, two temperature
           conversions (FINE low) and their codes; it writes wakeup.txt
  settled  the powered-up macro's own operating point at the bench's
           temperature: the front end loaded by cdac_switches in the
           sampling state, PD low, DEM state 0 (the temperature bench's
           deck), one operating point; its E_L and E_H give the settled ratio

A code is valid when it lies within 3 LSB of the settled code, floor(1023 *
the settled ratio), and within 3 LSB of the code of its own sampled ratio
(melsense.wakeup). The settled code used to be the mean of the third to fifth
conversions after release, which took 53 us of transient; the operating
point gives it in seconds, and the record ends after the second code.

Prints wake_us, first_valid, settled_code, settled_mu, and code_k, ideal_k of
each conversion. Exits non-zero when a run fails or a value is missing.
"""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
from temperature import circuit, point, run  # noqa: E402
from melsense import ratio, wakeup  # noqa: E402
from melsense.bench import BenchError, check, env  # noqa: E402
from melsense.conversion import print_figures  # noqa: E402
from melsense.waves import WaveError, read  # noqa: E402

DECK = ROOT / "benches" / "wakeup.sp"
INCLUDE = ".include ../spice/melsense.spice"
SETTLED_READS = ("v(e_l)", "v(e_h)")


def release_deck(header: str, netlist: str) -> str:
    """benches/wakeup.sp with the corner's header, the netlist and the top level in front."""
    title, _, body = DECK.read_text().partition("\n")
    if body.count(INCLUDE) != 1:
        raise BenchError(f"{DECK}: expected one line '{INCLUDE}'")
    top = f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT / "spice" / "melsense.spice"}"'
    return f"{title}\n{body.replace(INCLUDE, top)}"


def settled_deck(header: str, netlist: str, temp: float) -> str:
    """The front end and the switch block in the sampling state, PD low, one operating point."""
    return (circuit("* wakeup: the powered-up macro's operating point", header, netlist, samp=1, h=1, vl=0, vp=0)
            + f".control\nset numdgt = 12\n{point(0, temp, SETTLED_READS)}\n.endc\n.end\n")


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    temp, vddd = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDDD"))
    where = folder / "release"
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(release_deck(header, netlist))
    with open(where / "run.log", "w") as log:
        release = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    try:
        settled = run(settled_deck(header, netlist, temp), "settled", folder, (temp,), SETTLED_READS)[0]
    except BaseException:
        release.kill()
        release.wait()
        raise
    release.wait()
    check((where / "run.log").read_text(errors="replace"), release.returncode, f"the release run ({where})")
    mu = ratio.mu_from_nodes(settled["v(e_l)"], settled["v(e_h)"])
    values = wakeup.wake(read(where / "wakeup.txt"), vddd, mu)
    values["settled_mu"] = mu
    print_figures(values)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveError, ratio.RatioError, OSError, subprocess.TimeoutExpired) as error:
        print(f"wakeup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
