"""Array bench: the bit weights of the extracted capacitor array, its DNL and alpha.

Command bench (cell cdac_array), run once per corner. It reads the flat
netlist of cdac_array in $SIGNOFF_NETLIST and refuses one that holds no
parasitic capacitor (a schematic: its DNL would be that of ideal units) or that
it can't read. The MIM devices keep the kit's model at the corner, which
$SIGNOFF_HEADER loads, so the units follow the cap corner.

One ngspice run, one AC analysis at 1 MHz for each of the 20 bit lines and one
for S. The array is instantiated four times:
  a  the netlist as extracted: TP held at 0 V by a source, S and TN floating
     (1e15 Ohm to ground for the operating point), BD on ground; the TP
     current per volt on a line is that line's effective weight (wH_i, wV_i);
  c  its MIM devices alone, held as a: the weights of the units themselves;
  b  the netlist as extracted, every port held at 0 V: the direct
     (short-circuit) capacitance of a line, or of S, to TP;
  d  its MIM devices alone, held as b.
Weights are Im(I_TP)/(2*pi*f); at 1 MHz the 1e15 Ohm paths err by 1e-9.
Every line is driven in each copy at once (each copy has its own sources).

Figures ("name = number"):
  dnl_lsb          worst |DNL| of the SAR transfer over mu(-20 C)..mu(110 C)
                   (melsense.array), from the weights of copy a
  dnl_code         the code where it sits
  alpha            W_H / W_V from the weights of a; alpha_err_pct = 100*(alpha/16 - 1)
  bit3_step_lsb    DNL at the carry into bit 3 (codes 16k+7), worst in range
  bit4_step_lsb    DNL at the carry from bits 3..0 (on S) into bit 4 (codes 32k+15)
  bh{i}_tp_ff      a line's parasitic coupling to TP as the comparator sees it:
  bv{i}_tp_ff      its weight (a) less its units' own (c, times k below), fF;
                   for BV0..3 this includes what S's own parasitics take
  bv{i}_tp_direct_ff (i = 0..3) the direct BV_i -> TP capacitance (b), fF
  bv_tp_sum_ff     the sum over the VBE bank: what moves alpha
  s_tp_ff          S -> TP capacitance besides the bridge (b - k*d), fF
  s_gnd_ff         S's capacitance to BD and ground (b: S's own capacitance
                   less its capacitance to every other port), fF
  bit{i}_err_lsb_{T} each bit's weight error in LSB at mu(-20), mu(27), mu(110 C)
  unit_ff          one unit of the kit's model at the corner (d)
  unit_extracted_ff  one unit as extracted: k*unit_ff, k = W_H/W_H,MIM (a over c)
  parasitic_ff     the sum of the netlist's parasitic capacitors
Units as extracted: Magic puts each unit's own plate-to-plate fringe between
its nets, alike for every unit, so it moves no ratio; the couplings are taken
beyond it, the units counted at k times the model's value.
Exits non-zero when the netlist is refused, ngspice fails or a value is missing.
"""

from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

# This file shares its name with the standard library's array module: keep its
# own folder off the module path, and the project's root on it.
HERE = Path(__file__).resolve().parent
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
from melsense import array  # noqa: E402
from melsense.bench import BenchError, env, failures  # noqa: E402

FREQ = 1e6
COPIES = {"a": ("array_ext", False), "b": ("array_ext", True), "c": ("array_mim", False), "d": ("array_mim", True)}
MARK = "@@ run"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(netlist: array.Netlist, header: str) -> str:
    """Four copies of the array, a source on every held port, one AC run a driven line (and S)."""
    lines = [f"* array bench: bit weights of cdac_array at {FREQ:g} Hz",
             f'.include "{header}"',
             netlist.subckt("array_ext", parasitics=True),
             netlist.subckt("array_mim", parasitics=False),
             ".options rshunt=1e15"]            # any floating wire piece: a DC path for the operating point
    for copy, (cell, held) in COPIES.items():
        nodes = []
        for port in netlist.ports:
            grounded = port == "BD" or port.lower() in array.SUBSTRATE       # VSS, or an extracted substrate port
            node = "0" if grounded else f"{copy}_{port}"
            nodes.append(node)
            if grounded:
                continue
            if port in ("S", "TN") and not held:
                lines.append(f"R{copy}_{port} {node} 0 1e15")
            else:
                lines.append(f"V{copy}_{port} {node} 0 dc 0 ac 0")
        lines.append(f"X{copy} {' '.join(nodes)} {cell}")
    runs = []
    omega = f"(2*pi*{FREQ:g})"
    for driven in array.LINES + ("S",):
        copies = [c for c, (_, held) in COPIES.items() if held or driven != "S"]
        on = "\n".join(f"alter @v{c}_{driven.lower()}[acmag] = 1" for c in copies)
        off = "\n".join(f"alter @v{c}_{driven.lower()}[acmag] = 0" for c in copies)
        reads = [f"let w{c} = imag(i(v{c}_tp))/{omega}" for c in copies]
        names = [f"w{c}" for c in copies]
        if driven == "S":
            for port in array.PORTS:
                if port not in ("BD", "TP"):
                    reads.append(f"let b_{port.lower()} = imag(i(vb_{port.lower()}))/{omega}")
                    names.append(f"b_{port.lower()}")
        runs.append("\n".join([on, f"ac lin 1 {FREQ:g} {FREQ:g}", *reads, f'echo "{MARK} {driven}"',
                               *(f"print {n}" for n in names), off]))
    lines += [".control", "set numdgt = 12", *runs, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text: str, folder: Path) -> dict[str, dict[str, float]]:
    """Run the deck in `folder`; {driven port: {vector: value}}."""
    path = folder / "array.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "array.log").write_text(log)
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path}: {bad[0] if bad else f'exit {done.returncode}'}")
    out = {}
    for part in done.stdout.split(MARK)[1:]:
        driven, _, body = part.partition("\n")
        out[driven.strip()] = {k.lower(): float(v) for k, v in VALUE.findall(body)}
    return out


def pick(runs: dict[str, dict[str, float]], driven: str, vector: str) -> float:
    value = runs.get(driven, {}).get(vector)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{vector} missing from the run that drives {driven}")
    return value


def measure(netlist_path: str, header: str, folder: Path, allow_unextracted: bool = False) -> dict:
    """Weights and couplings of the array in `netlist_path` at the corner of `header`, in farads.

    A netlist without parasitic capacitors is refused unless allow_unextracted
    (the tests' ideal schematic array).
    """
    path = Path(netlist_path)
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    try:
        netlist = array.read(path.read_text(errors="replace"))
    except array.ArrayError as error:
        raise BenchError(f"{path} can't be read as cdac_array: {error}") from error
    if netlist.parasitic_f <= 0 and not allow_unextracted:
        raise BenchError(f"{path} holds no parasitic capacitance: it is not an extracted array, "
                         "and its DNL would be that of ideal units")
    runs = simulate(deck(netlist, header), folder)
    w = lambda copy, driven: pick(runs, driven, f"w{copy}")     # noqa: E731
    bh = [f"BH{i}" for i in range(array.BITS)]
    bv = [f"BV{i}" for i in range(array.BITS)]
    bh0_units = sum(1 for _, top, bottom, _ in netlist.mims if {top, bottom} == {"TP", "BH0"})
    if not bh0_units:
        raise BenchError("no MIM unit between TP and BH0")
    others = [p for p in array.PORTS if p not in ("BD", "TP", "S")]
    return {
        "wh": [w("a", p) for p in bh], "wv": [w("a", p) for p in bv],
        "wh_mim": [w("c", p) for p in bh], "wv_mim": [w("c", p) for p in bv],
        "short": {p: w("b", p) for p in bh + bv + ["S"]},         # line (or S) -> TP, every port held
        "short_mim": {p: w("d", p) for p in bh + bv + ["S"]},
        "s_self": -pick(runs, "S", "b_s"),                         # the source delivers S's charge
        "s_others": sum(pick(runs, "S", f"b_{p.lower()}") for p in others),
        "unit": w("d", "BH0") / bh0_units,
        "parasitic": netlist.parasitic_f,
    }


def figures(m: dict) -> list[tuple[str, float, str]]:
    """(name, value, format) of everything the bench prints.

    Units as drawn: Magic extracts each unit's own plate-to-plate fringe as a
    capacitor between its nets, the same for every unit, so it changes no ratio.
    The couplings are therefore taken beyond k times the MIM devices' own
    weights, with k = W_H / W_H,MIM, the delta-VBE bank's extracted unit over
    the model's.
    """
    ff = 1e15
    wh, wv = m["wh"], m["wv"]
    k = sum(wh) / sum(m["wh_mim"])
    dnl = array.dnl(wh, wv)
    code, worst = array.worst(dnl)
    a = array.alpha(wh, wv)
    bh_tp = [wh[i] - k * m["wh_mim"][i] for i in range(array.BITS)]
    bv_tp = [wv[i] - k * m["wv_mim"][i] for i in range(array.BITS)]
    out = [("dnl_lsb", abs(worst), ".4f"), ("dnl_code", code, "d"),
           ("alpha", a, ".6f"), ("alpha_err_pct", 100 * (a / array.ALPHA - 1), ".4f"),
           ("bit3_step_lsb", array.step(dnl, 3), ".4f"), ("bit4_step_lsb", array.step(dnl, 4), ".4f")]
    out += [(f"bh{i}_tp_ff", ff * c, ".4f") for i, c in enumerate(bh_tp)]
    out += [(f"bv{i}_tp_ff", ff * c, ".4f") for i, c in enumerate(bv_tp)]
    out += [(f"bv{i}_tp_direct_ff", ff * (m["short"][f"BV{i}"] - k * m["short_mim"][f"BV{i}"]), ".4f")
            for i in range(4)]
    out += [("bv_tp_sum_ff", ff * sum(bv_tp), ".4f"),
            ("s_tp_ff", ff * (m["short"]["S"] - k * m["short_mim"]["S"]), ".4f"),
            ("s_gnd_ff", ff * (m["s_self"] - m["short"]["S"] - m["s_others"]), ".4f")]
    for temp, mu in array.MU_AT.items():
        for i, e in enumerate(array.bit_errors(wh, wv, mu)):
            out.append((f"bit{i}_err_lsb_{'m' if temp < 0 else ''}{abs(temp):g}", e, ".4f"))
    out += [("unit_ff", ff * m["unit"], ".4f"), ("unit_extracted_ff", ff * k * m["unit"], ".4f"),
            ("parasitic_ff", ff * m["parasitic"], ".3f")]
    return out


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    for name, number, form in figures(measure(netlist, header, folder)):
        if not math.isfinite(number):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {number:{form}}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, array.ArrayError, OSError, subprocess.TimeoutExpired) as error:
        print(f"array bench failed: {error}", file=sys.stderr)
        sys.exit(1)
