"""Process bench: the process path at the slow, typical and fast process, 27 C.

Command bench (its row runs at tt). Three dies, one ngspice run each. The bench
reads $SIGNOFF_HEADER, which writes out the kit's model section, and makes a
header per die by swapping the process in the file names that carry it
(continuous/parameters_fet_<p>.spice, corners/<p>.spice, corners/<p>/...), the
supply (.param vdd and vddd: 1.62 / 1.8 / 1.98 V) and the temperature (27 C); a
swap that finds nothing stops the bench. The three dies are three mismatch
draws: with a sample seed s ($SIGNOFF_SEED set, the header then loads the
kit's mismatch terms) the dies get the seeds 3s, 3s+1 and 3s+2, so no two
dies of any sample share a draw; without one (--samples 0) there is no
mismatch and the header's seed stays.

Each die's deck .includes its header and $SIGNOFF_NETLIST: the frontend loaded
by cdac_switches held in clock 0 of a process conversion (architecture, sample
state: SAMP = 1, delta-VBE bank H = 0 so every BH on E_L, VBE bank bits 9..4
on VPROC (VP = 1), bits 3..0 on VSS (VL = 0), PD = 0), the deck of the
temperature bench at one temperature. Nodes from the DC operating point.

Figures: code_ss, code_tt, code_ff (floor(1023*(63/63.9375)*VPROC/VREF),
VREF = VBE + 16*dVBE, each die against its own reference), vproc_ss/tt/ff,
vref_ss/tt/ff, and gap_codes = min(code_ss - code_tt, code_tt - code_ff),
negative when the order is wrong. Exits non-zero when a simulation fails or a
value is missing.
"""

from __future__ import annotations

import os
import re
import sys
import subprocess
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from temperature import BenchError, env, load_deck, run  # noqa: E402
from melsense import ratio  # noqa: E402

DIES = (("ss", 1.62), ("tt", 1.8), ("ff", 1.98))
TEMP = 27.0


def swap(text: str, process: str, new: str, vdd: float, seed: int | None) -> str:
    """The header with another process, supply, temperature and seed; refuses a header it can't change."""
    rules = [
        (rf"continuous/parameters_fet_{process}\.spice", f"continuous/parameters_fet_{new}.spice"),
        (rf"corners/{process}\.spice", f"corners/{new}.spice"),
        (rf"corners/{process}/", f"corners/{new}/"),
        (r"(?m)^\.param vdd=\S+", f".param vdd={vdd}"),
        (r"(?m)^\.temp \S+", f".temp {TEMP:g}"),
    ]
    if seed is not None:
        rules.append((r"(?m)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}"))
    for pattern, replacement in rules:
        text, found = re.subn(pattern, replacement, text)
        if not found:
            raise BenchError(f"the header holds no '{pattern}' to change for process {new}")
    return re.sub(r"(?m)^\.param vddd=\S+", f".param vddd={vdd}", text)


def main() -> int:
    header, netlist, folder = Path(env("SIGNOFF_HEADER")), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    process = env("SIGNOFF_PROCESS")
    text = header.read_text()
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    base = int(seed_text) if seed_text else None
    code, vproc, vref = {}, {}, {}
    for k, (new, vdd) in enumerate(DIES):
        die_header = folder / f"header_{new}.spice"
        die_header.write_text(swap(text, process, new, vdd, None if base is None else 3 * base + k))
        name = f"process_{new}"
        (point,) = run(load_deck(f"* {name}", str(die_header), netlist, (TEMP,), samp=1, h=0, vl=0, vp=1),
                       name, folder, (TEMP,))
        vbe, dvbe = point["v(e_l)"], point["v(e_h)"] - point["v(e_l)"]
        vproc[new] = point["v(vproc)"]
        vref[new] = ratio.vref(vbe, dvbe)
        code[new] = ratio.process_code(vproc[new], vbe, dvbe)
    for new, _ in DIES:
        print(f"vproc_{new} = {vproc[new]:.6f}")
        print(f"vref_{new} = {vref[new]:.6f}")
        print(f"code_{new} = {code[new]}")
    print(f"gap_codes = {min(code['ss'] - code['tt'], code['tt'] - code['ff'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ratio.RatioError, OSError, subprocess.TimeoutExpired) as error:
        print(f"process bench failed: {error}", file=sys.stderr)
        sys.exit(1)
