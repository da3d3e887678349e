"""The capacitor array's bit weights, the SAR transfer they make, its DNL and alpha.

Temperature mode. TP floats; the delta-VBE bank's bottom plates BH_i sample E_H
and move to E_L (bit 0) or stay at E_H (bit 1); the VBE bank's BV_i sample VSS
and stay at VSS (bit 0) or move to E_L (bit 1); bits 3..0 of the VBE bank sit
on node S, which reaches TP through the one-unit bridge. The charge a trial
puts on TP is

    Q = sum_i b_i (wH_i*dVBE + wV_i*VBE) - dVBE * sum_i wH_i

where wH_i, wV_i are the effective weights of BH_i and BV_i at TP: the charge
delivered to TP, held at ground, per volt on the line, with S and TN floating,
every parasitic capacitance of the extracted array included (a line's own
coupling to TP, to S, S's capacitance to ground). TP > TN (Q > 0) clears the
trial bit. With r = VBE/dVBE the SAR keeps the largest code D whose bits give

    sum_i b_i (wH_i + wV_i*r) <= W_H,      W_H = sum_i wH_i.

Ideally wH_i = 2^i and wV_i = 2^i/16 (in units), so D*(1 + r/16) <= 1023 and
D = floor(1023*mu) with mu = 16/(16 + r) = alpha*dVBE/(VBE + alpha*dVBE).

alpha = W_H / W_V, the ratio of the banks (16 by unit counts).
DNL of code k = (width of code k in mu) / (mean width) - 1, over the codes that
lie wholly inside the temperature range, mu(-20 C) .. mu(110 C) of the hand
model (about 0.42 .. 0.61). The transfer is found exactly: every SAR decision
is a threshold in r, so the range splits into the intervals of each code.

The netlist helpers read the flat netlist of cdac_array (the kit's MIM devices,
parasitic capacitors, and the resistors with which Magic ties an untied
substrate to ground) and refuse what they can't read.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from melsense import ratio, trim

BITS = 10
FULL = 2 ** BITS - 1                       # 1023
ALPHA = ratio.ALPHA                        # 16, by unit counts
LINES = tuple(f"BH{i}" for i in range(BITS)) + tuple(f"BV{i}" for i in range(BITS))
PORTS = ("TP", "TN", "S") + LINES + ("BD",)
MIMS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
# Node names that an extraction gives the substrate; the array's ground is BD (VSS).
SUBSTRATE = ("0", "gnd", "vsubs", "vsub", "sub", "substrate")

# The hand model's ends of the range (architecture, principle), and 27 C.
MU_AT = {-20.0: ratio.mu(*trim.HAND_ENDS[-20.0]),
         27.0: ratio.mu(0.74, 0.0446),
         110.0: ratio.mu(*trim.HAND_ENDS[110.0])}
MU_LO, MU_HI = MU_AT[-20.0], MU_AT[110.0]


class ArrayError(ValueError):
    """A netlist or a set of weights that can't be judged."""


# ---- The flat netlist of cdac_array ---------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$", re.I)


def value(text: str) -> float:
    """A SPICE number: 1.5f, 2e-15, 0.3fF, 4.2p."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ArrayError(f"'{text}' is not a number")
    number = float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise ArrayError(f"'{text}' is not a finite number")
    return number


@dataclass
class Netlist:
    """The cdac_array subcircuit as read: its ports, MIM devices and parasitic capacitors."""
    ports: list[str]
    mims: list[tuple[str, str, str, str]] = field(default_factory=list)    # name, top, bottom, line
    caps: list[tuple[str, str, str, float]] = field(default_factory=list)  # name, a, b, farads
    resistors: list[str] = field(default_factory=list)                      # cards, as read

    @property
    def parasitic_f(self) -> float:
        return sum(c for *_, c in self.caps)

    def subckt(self, name: str, parasitics: bool = True) -> str:
        """The array as a subcircuit `name`: its MIMs, and unless parasitics=False its capacitors and resistors.

        Substrate nodes (VSUBS and the like) go to ground, as the array's BD does.
        """
        ground = lambda node: "0" if node.lower() in SUBSTRATE else node     # noqa: E731
        out = [f".subckt {name} " + " ".join(self.ports)]
        for dev, top, bottom, text in self.mims:
            rest = text.split(None, 3)[3]
            out.append(f"{dev} {ground(top)} {ground(bottom)} {rest}")
        if parasitics:
            for dev, a, b, c in self.caps:
                out.append(f"{dev} {ground(a)} {ground(b)} {c:.6e}")
            out += self.resistors
        out.append(f".ends {name}")
        return "\n".join(out)


def cards(text: str) -> list[str]:
    """SPICE cards: comments dropped, '+' continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()            # inline comments
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise ArrayError(f"a continuation with nothing to continue: '{raw.strip()}'")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def read(text: str, cell: str = "cdac_array") -> Netlist:
    """The subcircuit `cell` of a flat netlist. Refuses any card it can't read."""
    netlist: Netlist | None = None
    inside = done = False
    for card in cards(text):
        words = card.split()
        key = words[0].lower()
        if key == ".subckt":
            if inside:
                raise ArrayError(f"a .subckt inside .subckt {cell}: the netlist is not flat")
            if len(words) > 1 and words[1] == cell:
                if done:
                    raise ArrayError(f"two .subckt {cell}")
                ports = [w for w in words[2:] if "=" not in w]
                extra = [p for p in ports if p not in PORTS and p.lower() not in SUBSTRATE]
                if extra or sorted(p for p in ports if p in PORTS) != sorted(PORTS):
                    raise ArrayError(f".subckt {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
                netlist, inside = Netlist(ports), True
            continue
        if key == ".ends":
            if inside:
                inside, done = False, True
            continue
        if not inside:
            continue
        if key.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 3 or nodes[-1] not in MIMS:
                raise ArrayError(f"not a MIM capacitor of the kit: '{card}'")
            netlist.mims.append((words[0], nodes[0], nodes[1], card))
        elif key.startswith("c"):
            if len(words) < 4:
                raise ArrayError(f"a capacitor without a value: '{card}'")
            farads = value(words[3].split("=")[-1])
            if farads < 0:
                raise ArrayError(f"a negative capacitance: '{card}'")
            netlist.caps.append((words[0], words[1], words[2], farads))
        elif key.startswith("r"):
            if len(words) < 4:
                raise ArrayError(f"a resistor without a value: '{card}'")
            value(words[3].split("=")[-1])
            netlist.resistors.append(card)          # Magic ties its untied substrate to ground through 1 mOhm
        else:
            raise ArrayError(f"'{card}': the array holds MIM devices, capacitors and resistors only")
    if netlist is None or not done:
        raise ArrayError(f"no complete .subckt {cell}")
    if not netlist.mims:
        raise ArrayError(f".subckt {cell} holds no MIM device")
    return netlist


# ---- Weights -> transfer -> DNL --------------------------------------------

def ideal() -> tuple[list[float], list[float]]:
    """The schematic's weights in units: wH_i = 2^i, wV_i = 2^i/16."""
    return [2.0 ** i for i in range(BITS)], [2.0 ** i / ALPHA for i in range(BITS)]


def _check(wh, wv) -> None:
    if len(wh) != BITS or len(wv) != BITS:
        raise ArrayError(f"{BITS} weights a bank expected, got {len(wh)} and {len(wv)}")
    for w in list(wh) + list(wv):
        if not isinstance(w, (int, float)) or not math.isfinite(w) or w <= 0:
            raise ArrayError(f"weight {w!r} is not a positive number")


def alpha(wh, wv) -> float:
    """alpha = W_H / W_V."""
    _check(wh, wv)
    return sum(wh) / sum(wv)


def r_of(mu: float) -> float:
    """r = VBE/dVBE from mu = 16/(16 + r)."""
    return ALPHA * (1.0 / mu - 1.0)


def mu_of(r: float) -> float:
    return ALPHA / (ALPHA + r)


def sar_code(wh, wv, mu: float) -> int:
    """The SAR's decisions at one mu: bit i kept while sum b (wH + wV*r) <= W_H."""
    _check(wh, wv)
    r, w_h = r_of(mu), sum(wh)
    code = 0
    for i in range(BITS - 1, -1, -1):
        trial = code | 1 << i
        if sum(wh[j] + wv[j] * r for j in range(BITS) if trial >> j & 1) <= w_h:
            code = trial
    return code


def transfer(wh, wv, mu_lo: float = MU_LO, mu_hi: float = MU_HI) -> list[tuple[float, float, int]]:
    """Exact transfer over [mu_lo, mu_hi]: (mu from, mu to, code) in rising mu.

    Each trial of bit i after the kept bits K compares A + B*r with W_H
    (A = sum_K wH + wH_i, B = sum_K wV + wV_i > 0): the bit is kept for
    r <= r_t = (W_H - A)/B. Splitting the r interval at every r_t gives each
    code's interval.
    """
    _check(wh, wv)
    w_h = sum(wh)
    out: list[tuple[float, float, int]] = []

    def split(r_a: float, r_b: float, bit: int, code: int, a: float, b: float) -> None:
        if r_a >= r_b:
            return
        if bit < 0:
            out.append((mu_of(r_b), mu_of(r_a), code))
            return
        a_t, b_t = a + wh[bit], b + wv[bit]
        r_t = (w_h - a_t) / b_t
        split(r_a, min(r_b, r_t), bit - 1, code | 1 << bit, a_t, b_t)     # kept below r_t
        split(max(r_a, r_t), r_b, bit - 1, code, a, b)                    # cleared above

    split(r_of(mu_hi), r_of(mu_lo), BITS - 1, 0, 0.0, 0.0)
    return sorted(out)


def widths(wh, wv, mu_lo: float = MU_LO, mu_hi: float = MU_HI) -> dict[int, float]:
    """Width in mu of every code that lies wholly inside the range (missing codes: 0)."""
    steps = transfer(wh, wv, mu_lo, mu_hi)
    codes = [c for _, _, c in steps]
    if any(b < a for a, b in zip(codes, codes[1:])):
        raise ArrayError("the transfer is not monotonic")
    first, last = codes[0], codes[-1]
    out = {k: 0.0 for k in range(first + 1, last)}
    for lo, hi, c in steps:
        if first < c < last:
            out[c] += hi - lo
    if len(out) < 2:
        raise ArrayError(f"only {len(out)} whole codes between mu {mu_lo:.4f} and {mu_hi:.4f}")
    return out


def dnl(wh, wv, mu_lo: float = MU_LO, mu_hi: float = MU_HI) -> dict[int, float]:
    """DNL of each whole code in the range: width / mean width - 1, in LSB."""
    width = widths(wh, wv, mu_lo, mu_hi)
    mean = sum(width.values()) / len(width)
    return {k: w / mean - 1.0 for k, w in width.items()}


def worst(values: dict[int, float]) -> tuple[int, float]:
    """The code of largest |DNL| and its DNL."""
    return max(values.items(), key=lambda item: abs(item[1]))


def step(values: dict[int, float], bit: int) -> float:
    """The DNL at the carry into `bit`: codes k with k mod 2^(bit+1) = 2^bit - 1, the one of largest |DNL|.

    The width of such a code is w_bit - sum_{j<bit} w_j: bit 3 over bits 2..0
    (codes 7, 23, 39, ...), bit 4 on TP over bits 3..0 behind the bridge
    (codes 15, 47, 79, ...).
    """
    found = {k: d for k, d in values.items() if k % 2 ** (bit + 1) == 2 ** bit - 1}
    if not found:
        raise ArrayError(f"no carry into bit {bit} inside the range")
    return worst(found)[1]


def bit_errors(wh, wv, mu: float) -> list[float]:
    """Each bit's weight error in LSB at one mu: (wH_i + wV_i*r)/LSB - 2^i, LSB = (W_H + W_V*r)/1023."""
    _check(wh, wv)
    r = r_of(mu)
    lsb = (sum(wh) + sum(wv) * r) / FULL
    return [(wh[i] + wv[i] * r) / lsb - 2 ** i for i in range(BITS)]
