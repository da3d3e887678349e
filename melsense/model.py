"""The real-number model's parameters, its output, and its trimmed error.

The model (model/, SystemVerilog, run in Icarus) takes a parameter file of
`key value` lines in SI units (model/README.md lists the keys). This module:

- fits the front end's node voltages against temperature with a cubic,
      V(T) = p0 + p1*T + p2*T^2 + p3*T^3      (T in C),
  from operating points at the same corner (benches/model.py);
- finds the six DEM units' current errors eps_k, their temperature exponent
  eps_m, E_H's ideality n_h and the base curves from the front end's six
  states (units(): E_L = VBE + V_T ln(1 + e_k), E_H = VBE + dVBE +
  n_h V_T ln(1 - e_k/5), e_k = eps_k (300.15 K / T)^eps_m, sum eps_k = 0);
- turns the array's short-circuit capacitances into the charge equation's
  capacitors (c_h_i, c_v_i, c_s_i, c_b, c_sg, c_tg, c_tn);
- writes the parameter file and reads the sweep bench's lines
      point t_c=<T> mode=<m> code=<D> ideal=<D>          (plain words)
      word t_c=<T> mode=<m> dsum=<S> ideal=<S>           (fine words)
      sweep done points=<N>
  refusing a record that is garbled, cut short or holds a count it did not print;
- trims the model's codes with two points, as a user of the macro does:
      T = A*D/1023 + B through the codes at 1.67 and 88.33 C (melsense.trim),
  and gives the error at every temperature of the sweep, quantisation included.
"""

from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

from melsense import trim

ROOT = Path(__file__).resolve().parent.parent
FILES = ROOT / "model" / "sweep.f"           # the sweep bench, the model and rtl/sar_logic.sv
BITS = 10
FULL = 1023
POINT = re.compile(r"^point t_c=(\S+) mode=(\S+) code=(\S+) ideal=(\S+)\s*$")
WORD_LINE = re.compile(r"^word t_c=(\S+) mode=(\S+) dsum=(\S+) ideal=(\S+)\s*$")
WORD = 24                                    # conversions in a fine word
UNITS = 6                                    # DEM units
K_Q = 8.617333262e-5                         # k/q, V/K
KELVIN = 273.15
DONE = re.compile(r"^sweep done points=(\d+)\s*$")
KEYS = ([f"{n}_{k}" for n in ("vbe", "dvbe", "vproc") for k in range(4)]
        + [f"c_h_{i}" for i in range(BITS)] + [f"c_v_{i}" for i in range(BITS)]
        + [f"c_s_{i}" for i in range(4)] + ["c_b", "c_sg", "c_tg", "vos", "vn_rms"]
        + [f"eps_{k}" for k in range(UNITS)] + ["eps_m", "n_h", "c_tn"])


class ModelError(ValueError):
    """Parameters or model output that can't be used."""


@dataclass(frozen=True)
class Point:
    t_c: float
    mode: int
    code: int
    ideal: int


@dataclass(frozen=True)
class Word:
    """A fine word: the sum of its 24 codes, and the model's own ideal sum."""
    t_c: float
    mode: int
    dsum: int
    ideal: int

    @property
    def d(self) -> float:
        """The word read as a code, D = DSUM/24."""
        return self.dsum / WORD


def _finite(value: float, what: str) -> float:
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"{what} = {value!r} is not a finite number")
    return float(value)


def cubic(temps: Sequence[float], values: Sequence[float]) -> tuple[list[float], float]:
    """Least-squares cubic V(T) = p0 + p1*T + p2*T^2 + p3*T^3; (p0..p3, largest |residual|)."""
    if len(temps) != len(values) or len(temps) < 6:
        raise ModelError(f"a cubic fit needs at least 6 points, got {len(temps)} temperatures, {len(values)} values")
    t = np.array([_finite(x, "temperature") for x in temps])
    v = np.array([_finite(x, "voltage") for x in values])
    if np.ptp(t) <= 0:
        raise ModelError("the temperatures of a fit must differ")
    p = np.polynomial.polynomial.polyfit(t, v, 3)
    residual = float(np.max(np.abs(np.polynomial.polynomial.polyval(t, p) - v)))
    return [float(x) for x in p], residual


def capacitors(tp: Mapping[str, float], s: Mapping[str, float], extra_tg: float,
               tn: Mapping[str, float] | None = None) -> dict[str, float]:
    """The charge equation's capacitors from short-circuit runs of the array.

    tp, s, tn: with TP (or S, or TN) driven and every other port held, {port:
    capacitance to it} and {"self": the driven node's whole capacitance}. Lines
    that move are BH0..9 and BV0..9; TP's and S's capacitance to anything else
    (BD, TN, and for S the delta-VBE lines, which it barely sees) counts as
    held: c_tg and c_sg. extra_tg adds what lies outside the array on TP (wiring,
    preamp input); TN carries the same outside the array (its wire is as long,
    and it is the preamp's other input), so c_tn = TN's own + extra_tg (the
    capacitance that sets TN's kT/C). Without tn, c_tn is left out.
    """
    def get(run: Mapping[str, float], key: str, what: str) -> float:
        if key not in run:
            raise ModelError(f"{what}: no capacitance to {key}")
        return _finite(run[key], f"{what} to {key}")

    c = {f"c_h_{i}": get(tp, f"BH{i}", "TP") for i in range(BITS)}
    c.update({f"c_v_{i}": get(tp, f"BV{i}", "TP") for i in range(BITS)})
    c.update({f"c_s_{i}": get(s, f"BV{i}", "S") for i in range(4)})
    c["c_b"] = get(tp, "S", "TP")
    c_b_s = get(s, "TP", "S")
    if abs(c["c_b"] - c_b_s) > 1e-3 * abs(c["c_b"]) + 1e-18:
        raise ModelError(f"TP->S {c['c_b']:.6g} F and S->TP {c_b_s:.6g} F differ: the two runs disagree")
    c["c_sg"] = get(s, "self", "S") - c["c_b"] - sum(c[f"c_s_{i}"] for i in range(4))
    c["c_tg"] = (get(tp, "self", "TP") - sum(c[f"c_h_{i}"] + c[f"c_v_{i}"] for i in range(BITS))
                 - c["c_b"] + _finite(extra_tg, "extra_tg"))
    if tn is not None:
        c["c_tn"] = get(tn, "self", "TN") + _finite(extra_tg, "extra_tg")
    for key, value in c.items():
        if value < 0:
            raise ModelError(f"{key} = {value:.6g} F is negative")
    return c


@dataclass(frozen=True)
class Units:
    """The six DEM units from the front end's six states at a set of temperatures."""
    eps: tuple[float, ...]          # each unit's current error at T_REF against the six units' mean; sum 0
    eps_m: float                    # the errors' temperature exponent: eps_k(T) = eps_k*(T_REF/T)^eps_m (kelvin)
    n_h: float                      # E_H's ideality against E_L's for a current step
    vbe: tuple[float, ...]          # base VBE(T): every unit at the mean current [V]
    dvbe: tuple[float, ...]         # base dVBE(T) [V]
    residual: float                 # largest |model - run| of E_L and E_H over states and temperatures [V]


T_REF = 27.0                                 # C, where eps_k are stated


def unit_eps(eps: float, eps_m: float, t_c: float) -> float:
    """A unit's error at t_c: eps*((T_REF + 273.15)/(t_c + 273.15))^eps_m (its Vth mismatch times gm/ID,
    which falls with temperature)."""
    return eps * ((T_REF + KELVIN) / (t_c + KELVIN)) ** eps_m


def unit_nodes(eps: float, vbe: float, dvbe: float, t_c: float, eps_m: float = 0.0, n_h: float = 1.0
               ) -> tuple[float, float]:
    """(E_L, E_H) of the state whose unit on E_L has error eps at T_REF (the model's front-end equation)."""
    vt = K_Q * (t_c + KELVIN)
    e = unit_eps(eps, eps_m, t_c)
    return vbe + vt * math.log1p(e), vbe + dvbe + n_h * vt * math.log1p(-e / 5)


def units(temps: Sequence[float], vbe: Sequence[Sequence[float]], dvbe: Sequence[Sequence[float]],
          rounds: int = 30) -> Units:
    """eps_0..eps_5, eps_m, n_h and the base curves that fit the six states' VBE and dVBE best.

    vbe[k][i], dvbe[k][i]: V(E_L) and V(E_H) - V(E_L) in state k (unit k on E_L)
    at temps[i]. Model, state k at T (V_T = kT/q, e_k = eps_k*(T_REF/T)^eps_m):
        E_L = VBE(T) + V_T ln(1 + e_k),   E_H = VBE(T) + dVBE(T) + n_h V_T ln(1 - e_k/5),
    with sum_k eps_k = 0 (a common error of all six units is the base curves').
    Least squares over E_L and E_H of every state and temperature, by Gauss-Newton
    on (eps_0..5, eps_m, n_h), the base curves at each temperature being the mean
    over states of what the units leave. On a die whose states agree (a nominal
    die) eps_m and n_h are not seen and stay at 0 and 1.
    """
    if len(vbe) != UNITS or len(dvbe) != UNITS:
        raise ModelError(f"units need {UNITS} states, got {len(vbe)} VBE and {len(dvbe)} dVBE sets")
    n = len(temps)
    if n < 3:
        raise ModelError(f"units need at least 3 temperatures, got {n}")
    if any(len(row) != n for row in list(vbe) + list(dvbe)):
        raise ModelError(f"every state needs a value at each of the {n} temperatures")
    t = np.array([_finite(x, "temperature") for x in temps])
    el = np.array([[_finite(v, "VBE") for v in row] for row in vbe])
    eh = el + np.array([[_finite(v, "dVBE") for v in row] for row in dvbe])
    if np.any(eh <= el):
        raise ModelError("dVBE is not positive in some state: E_H must sit above E_L")
    vt = K_Q * (t + KELVIN)

    def parts(x):
        e = np.outer(x[:UNITS], ((T_REF + KELVIN) / (t + KELVIN)) ** x[UNITS])
        if np.any(np.abs(e) >= 0.5):
            raise ModelError("a unit's error passes 50 %: the states disagree beyond any working mirror")
        al, ah = np.log1p(e) * vt, x[UNITS + 1] * np.log1p(-e / 5) * vt
        return al, ah, (el - al).mean(axis=0), (eh - ah).mean(axis=0)

    def residuals(x):
        al, ah, bl, bh = parts(x)
        return np.concatenate([(el - al - bl).ravel(), (eh - ah - bh).ravel(), [x[:UNITS].sum()]])

    x = np.array([0.0] * UNITS + [0.0, 1.0])
    for _ in range(rounds):
        r = residuals(x)
        jac = np.empty((r.size, x.size))
        for i in range(x.size):
            step = np.zeros(x.size)
            step[i] = 1e-7
            jac[:, i] = (residuals(x + step) - r) / 1e-7
        dx = np.linalg.lstsq(jac, -r, rcond=1e-9)[0]
        x = x + dx
        if np.max(np.abs(dx[:UNITS])) < 1e-12:
            break
    x[:UNITS] -= x[:UNITS].mean()
    al, ah, bl, bh = parts(x)
    residual = float(max(np.max(np.abs(al + bl - el)), np.max(np.abs(ah + bh - eh))))
    return Units(tuple(float(e) for e in x[:UNITS]), float(x[UNITS]), float(x[UNITS + 1]),
                 tuple(float(v) for v in bl), tuple(float(v) for v in bh - bl), residual)


def base_from_state(temps: Sequence[float], e_l: Sequence[float], dvbe: Sequence[float], eps: float,
                    eps_m: float = 0.0, n_h: float = 1.0) -> tuple[list[float], list[float]]:
    """The base curves (every unit at the six units' mean) from one state's E_L and dVBE,
    the state whose unit on E_L has error eps: the model's equation solved backwards."""
    if not (len(temps) == len(e_l) == len(dvbe)):
        raise ModelError("one E_L and one dVBE at each temperature")
    vbe, dv = [], []
    for t, el, d in zip(temps, e_l, dvbe):
        t = _finite(t, "temperature")
        vt = K_Q * (t + KELVIN)
        e = unit_eps(eps, eps_m, t)
        vbe.append(_finite(el, "E_L") - vt * math.log1p(e))
        dv.append(_finite(d, "dVBE") - vt * (n_h * math.log1p(-e / 5) - math.log1p(e)))
    return vbe, dv


def write_params(path: Path, params: Mapping[str, float], header: Iterable[str]) -> None:
    """The parameter file: a comment header, then every key of KEYS once."""
    missing = [k for k in KEYS if k not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    lines += [f"{k} {_finite(params[k], k):.10e}" for k in KEYS]
    path.write_text("\n".join(lines) + "\n")


def read_params(path: Path) -> dict[str, float]:
    """Read a parameter file back; every key of KEYS, once, as a finite number."""
    found: dict[str, float] = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        parts = text.split()
        if len(parts) != 2 or parts[0] not in KEYS or parts[0] in found:
            raise ModelError(f"{path}:{n}: can't read {line!r}")
        try:
            found[parts[0]] = _finite(float(parts[1]), parts[0])
        except ValueError as error:
            raise ModelError(f"{path}:{n}: {error}") from error
    missing = [k for k in KEYS if k not in found]
    if missing:
        raise ModelError(f"{path}: parameters missing: {', '.join(missing)}")
    return found


def points(text: str) -> list[Point]:
    """The sweep bench's points; the record must end with its own count."""
    found, done = [], None
    for line in text.splitlines():
        if line.startswith("point"):
            m = POINT.match(line)
            if not m:
                raise ModelError(f"garbled point line: {line!r}")
            try:
                p = Point(float(m[1]), int(m[2]), int(m[3]), int(m[4]))
            except ValueError as error:
                raise ModelError(f"garbled point line: {line!r}") from error
            if not math.isfinite(p.t_c) or p.mode not in (0, 1) or not (0 <= p.code <= FULL and 0 <= p.ideal <= FULL):
                raise ModelError(f"point out of range: {line!r}")
            found.append(p)
        elif line.startswith("sweep done"):
            m = DONE.match(line)
            if not m:
                raise ModelError(f"garbled end line: {line!r}")
            done = int(m[1])
    if done is None:
        raise ModelError("the sweep never printed its end line: cut short")
    if done != len(found) or not found:
        raise ModelError(f"the sweep printed {len(found)} points but says {done}")
    return found


def words(text: str) -> list[Word]:
    """The sweep bench's fine words (+fine=1); the record must end with its own count."""
    found, done = [], None
    for line in text.splitlines():
        if line.startswith("point"):
            raise ModelError(f"a plain conversion in a record of fine words: {line!r}")
        if line.startswith("word"):
            m = WORD_LINE.match(line)
            if not m:
                raise ModelError(f"garbled word line: {line!r}")
            try:
                w = Word(float(m[1]), int(m[2]), int(m[3]), int(m[4]))
            except ValueError as error:
                raise ModelError(f"garbled word line: {line!r}") from error
            if (not math.isfinite(w.t_c) or w.mode not in (0, 1)
                    or not (0 <= w.dsum <= WORD * FULL and 0 <= w.ideal <= WORD * FULL)):
                raise ModelError(f"word out of range: {line!r}")
            found.append(w)
        elif line.startswith("sweep done"):
            m = DONE.match(line)
            if not m:
                raise ModelError(f"garbled end line: {line!r}")
            done = int(m[1])
    if done is None:
        raise ModelError("the sweep never printed its end line: cut short")
    if done != len(found) or not found:
        raise ModelError(f"the sweep printed {len(found)} words but says {done}")
    return found


def word_mus(found: Sequence[Word], mode: int = 0) -> dict[float, float]:
    """{T: mu} of one mode's fine words, mu = D/1023 with D = DSUM/24; a temperature twice is an error."""
    out: dict[float, float] = {}
    for w in found:
        if w.mode == mode:
            if w.t_c in out:
                raise ModelError(f"two words at {w.t_c} C in mode {mode}")
            out[w.t_c] = w.d / FULL
    if not out:
        raise ModelError(f"no word in mode {mode}")
    return out


def codes(found: Sequence[Point], mode: int = 0) -> dict[float, int]:
    """{T: code} of one mode; a temperature twice is an error."""
    out: dict[float, int] = {}
    for p in found:
        if p.mode == mode:
            if p.t_c in out:
                raise ModelError(f"two points at {p.t_c} C in mode {mode}")
            out[p.t_c] = p.code
    if not out:
        raise ModelError(f"no point in mode {mode}")
    return out


def trimmed_errors(sweep: Mapping[float, int], at: Mapping[float, float]) -> tuple[trim.Line, dict[float, float]]:
    """Two-point trim through the codes at the trim temperatures (`at`: {T: code}),
    and the error (A*D/1023 + B) - T at every temperature of `sweep`."""
    line = trim.two_point({t: c / FULL for t, c in at.items()})
    mus = {t: c / FULL for t, c in sweep.items()}
    return line, trim.errors(mus, line, tuple(sweep))


def worst_diff(pairs: Mapping[float, tuple[int, int]]) -> int:
    """The largest |model - transistor| code over {T: (model, transistor)}."""
    if not pairs:
        raise ModelError("no pair of codes to compare")
    return max(abs(m - t) for m, t in pairs.values())


def compile_sweep(out: Path, root: Path = ROOT) -> Path:
    """The sweep bench compiled by Icarus (iverilog -g2012 -f model/sweep.f) into `out`;
    `root` is the tree whose model/ and rtl/ are compiled (the project's own by default)."""
    files = Path(root) / FILES.relative_to(ROOT)
    if not files.is_file():
        raise ModelError(f"no file list at {files}")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), "-f", str(files)], cwd=root,
                          capture_output=True, text=True)
    out.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.is_file():
        raise ModelError(f"iverilog failed on the model: {(done.stdout + done.stderr).strip()[:300]}")
    return out


def _sweep(vvp: Path, params: Path, log: Path, tmin: float, tmax: float, tstep: float, noise: int, seed: int,
           modes: str, fine: int, repeat: int = 1) -> str:
    args = ["vvp", "-n", str(Path(vvp).resolve()), f"+params={Path(params).resolve()}", f"+tmin={tmin:.10g}",
            f"+tmax={tmax:.10g}", f"+tstep={tstep:.10g}", f"+modes={modes}", f"+seed={seed}", f"+noise={noise}",
            f"+fine={fine}", f"+repeat={repeat}"]
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(args, cwd=log.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"FATAL|ERROR", done.stdout + done.stderr):
        raise ModelError(f"the model's sweep failed (see {log})")
    return done.stdout


def run_sweep(vvp: Path, params: Path, log: Path, tmin: float, tmax: float, tstep: float,
              noise: int = 0, seed: int = 1, modes: str = "01") -> list[Point]:
    """One run of the sweep bench, plain words; its points (the whole record is kept in `log`)."""
    return points(_sweep(vvp, params, log, tmin, tmax, tstep, noise, seed, modes, fine=0))


def run_words(vvp: Path, params: Path, log: Path, tmin: float, tmax: float, tstep: float,
              noise: int = 0, seed: int = 1, modes: str = "0", repeat: int = 1) -> list[Word]:
    """One run of the sweep bench, fine words (FINE high); its words (the record is kept in `log`)."""
    return words(_sweep(vvp, params, log, tmin, tmax, tstep, noise, seed, modes, fine=1, repeat=repeat))
