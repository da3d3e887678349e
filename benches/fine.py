"""Fine bench: fine words (24 conversions over the six DEM states) on the real-number model.

Command bench, run at each corner for the nominal die and for each mismatch
sample. Cells (signoff lists them in the bench's `cell`): frontend (in its six
DEM states), cdac_array (as drawn and extracted), preamp and strongarm (the
comparator).
Everything the model takes comes from block runs made here, at this corner and
sample ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

  DEM units   the front end in its six states at the seven temperatures of
              the specification (benches/dem.py's functions, one DC run), the
              front end alone: the switch block's load is leakage, 0.13 nA from
              E_L at 110 C, ff_hot (temperature bench, el_leak_na), which moves
              VBE by ~0.4 uV and mu by < 0.01 C; left out, the run costs a fifth
              (ngspice's expansion of the switch block's 685 kit MOS);
              each unit's current error eps_k against the six units' mean (at
              27 C; eps_m its temperature exponent), E_H's ideality n_h and
              the base curves VBE(T), dVBE(T) (melsense.model.units; cubic fits
              through the seven temperatures), and VPROC(T) of the same run
              (benches/model.py, dem_units);
              dem_fit_uv, the largest |model - run| of E_L and E_H over the
              states and temperatures, says how well the model's equation
              E_L = VBE + V_T ln(1 + e_k), E_H = VBE + dVBE + n_h V_T ln(1 - e_k/5),
              e_k = eps_k (300.15 K/T)^eps_m, follows the transistors;
  array       the extracted array's capacitances (benches/model.py, array_caps):
              the charge equation's capacitors, and C on TP and TN for kT/C;
  comparator  noise (.noise, an ESTIMATE) at every die; offset after auto-zero
              (slow-ramp bench, one 34 s transient) on the nominal die only:
              a constant offset moves every code of a die alike, and the
              die's own two-point trim takes a common shift of mu out whole
              (A and B absorb it; the curvature term depends on mu - mu1 and
              mu - mu2 alone), so sample runs take it as zero
              (benches/model.py, comparator_offset and comparator_noise).

Model (model/ with rtl/sar_logic.sv, Icarus), noise on: the comparator's
.noise estimate and kT/C on TP and TN, both estimates, seeded (seed 1):

  fine words  FINE = 1, one word at each of the seven temperatures; read as
              D = DSUM/24, mu = D/1023; trimmed on its own words with the
              two-point trim and the curvature term (melsense.trim.curved,
              through the die's fine-word mu at 1.67 and 88.33 C);
  plain words FINE = 0 (unit 0 on E_L), one conversion at each of the seven
              temperatures, trimmed on its own words the same way (design
              review R17: each kind of word is trimmed on its own words);
On the nominal die only ($SIGNOFF_SEED empty; signoff runs each mismatch
sample as a run of its own with $SIGNOFF_SEED = 1..10, and the nominal die
once a corner for the row without samples):
  noise       NOISE_WORDS fine words at 27 C, each a run with its own seed,
              read through the die's fine-word trim: their spread in C rms;
  1 C sweep   fine words and plain words at -20..110 C in 1 C steps, each
              kind read through its own trim from the seven temperatures above.

Figures ("name = number"):
  err_trim_c              fine words, largest |error| at the seven temperatures
  plain_err_trim_c        plain words, the same
  noise_c_rms             rms spread of the fine words at 27 C [C] (nominal die only)
  sweep_err_trim_c        fine words over the 1 C sweep (nominal die only)
  plain_sweep_err_trim_c  plain words over the 1 C sweep (nominal die only)
  err_trim_quiet_c        fine words with noise off (quantisation not dithered)
  eps_<k>_pct             each unit's current error at 27 C, %; eps_m, n_h
  dem_fit_uv, vos_uv, vn_rms_uv, c_tp_pf, c_tn_pf, ktc_tp_uv, ktc_tn_uv (at 27 C)
Cost: a sample run is the six-state DC run (one temperature sweep a state;
most of it ngspice's expansion of the front end with the switch block), the
array, .noise and the model; a nominal run adds the comparator's offset run
and the model's 1 C sweep and noise words (CPU count by bench in the README).

Exits non-zero when a simulation fails or a value is missing.
"""

from __future__ import annotations

import importlib.util
import math
import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from melsense import array, model, ratio, trim, waves  # noqa: E402
from melsense.bench import BenchError, emit, env  # noqa: E402

SEED = 1                      # the model's noise draws of the trim and sweep words
NOISE_AT = 27.0               # C
NOISE_WORDS = 24              # words, seeds 1..24
SWEEP = (-20.0, 110.0, 1.0)   # the 1 C sweep of the nominal die
K_B = 1.380649e-23


def load(name: str, path: Path):
    """A bench script as a module (benches/ stays off the module path)."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL_BENCH = load("melsense_model_bench", ROOT / "benches" / "model.py")


def mus_of(found: list[model.Point]) -> dict[float, float]:
    return {t: c / model.FULL for t, c in model.codes(found, 0).items()}


def at_seven(vvp: Path, params: Path, where: Path, name: str, fine: bool, noise: int) -> dict[float, float]:
    """{T: mu} of one word of a kind at each of the seven temperatures."""
    temps = trim.SWEEP
    step = (temps[-1] - temps[0]) / (len(temps) - 1)
    log = where / f"{name}.log"
    if fine:
        got = model.word_mus(model.run_words(vvp, params, log, temps[0], temps[-1], step, noise=noise, seed=SEED))
    else:
        got = mus_of(model.run_sweep(vvp, params, log, temps[0], temps[-1], step, noise=noise, seed=SEED, modes="0"))
    if len(got) != len(temps):
        raise BenchError(f"{name}: {len(got)} words, not one at each of the seven temperatures")
    # the bench printed each temperature to %g: key them by the specification's own
    return {t: got[min(got, key=lambda g: abs(g - t))] for t in temps}


def noise_rms(vvp: Path, params: Path, where: Path, curve: trim.Curve) -> float:
    """Spread in C rms of NOISE_WORDS fine words at NOISE_AT, each with its own seed."""
    reads = []
    for s in range(1, NOISE_WORDS + 1):
        found = model.run_words(vvp, params, where / f"noise_{s}.log", NOISE_AT, NOISE_AT, 1.0, noise=1, seed=s)
        if len(found) != 1:
            raise BenchError(f"noise word with seed {s}: {len(found)} words")
        reads.append(curve(found[0].d / model.FULL))
    return statistics.stdev(reads)


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    sample = os.environ.get("SIGNOFF_SEED", "")
    nominal = sample == ""

    units, temps, vproc = MODEL_BENCH.dem_units(header, netlist, folder / "dem", switches=False)
    caps = MODEL_BENCH.array_caps(header, netlist, folder / "array")
    vn = MODEL_BENCH.comparator_noise(header, netlist, folder / "comparator")
    vos = MODEL_BENCH.comparator_offset(header, netlist, folder / "comparator") if nominal else 0.0
    fits = {"vbe": model.cubic(temps, units.vbe), "dvbe": model.cubic(temps, units.dvbe),
            "vproc": model.cubic(temps, vproc)}
    params = {f"{n}_{k}": fits[n][0][k] for n in fits for k in range(4)}
    params |= caps | {"vos": vos, "vn_rms": vn} | {f"eps_{k}": e for k, e in enumerate(units.eps)}
    params |= {"eps_m": units.eps_m, "n_h": units.n_h}
    where = folder / "model"
    where.mkdir(parents=True, exist_ok=True)
    pfile = where / "params.txt"
    die = "nominal die" if nominal else f"mismatch sample {sample}"
    model.write_params(pfile, params, [
        f"melsense model parameters at corner {corner}, {die}, written by benches/fine.py from its own runs:",
        "the front end in its six DEM states (unit errors, base curves as cubics through seven temperatures),",
        "the extracted array's capacitances, comparator noise (an ESTIMATE from .noise) and offset",
        "(measured on the nominal die; zero in a sample run, where the die's trim takes it out whole)."])
    vvp = model.compile_sweep(where / "sweep.vvp")

    fine = at_seven(vvp, pfile, where, "fine", True, noise=1)
    plain = at_seven(vvp, pfile, where, "plain", False, noise=1)
    quiet = at_seven(vvp, pfile, where, "fine_quiet", True, noise=0)
    f_curve, p_curve = trim.curved(fine), trim.curved(plain)
    f_errs, p_errs = trim.errors(fine, f_curve), trim.errors(plain, p_curve)
    q_errs = trim.errors(quiet, trim.curved(quiet))

    c_tp = sum(caps[k] for k in caps if k.startswith(("c_h_", "c_v_"))) + caps["c_b"] + caps["c_tg"]
    kt = K_B * (NOISE_AT + model.KELVIN)
    out = [("err_trim_c", trim.worst(f_errs), ".4f"), ("plain_err_trim_c", trim.worst(p_errs), ".4f"),
           ("err_trim_quiet_c", trim.worst(q_errs), ".4f")]
    if nominal:
        out.append(("noise_c_rms", noise_rms(vvp, pfile, where, f_curve), ".4f"))
        t0, t1, dt = SWEEP
        n = int(round((t1 - t0) / dt)) + 1
        fw = model.word_mus(model.run_words(vvp, pfile, where / "sweep_fine.log", t0, t1, dt, noise=1, seed=SEED))
        pw = mus_of(model.run_sweep(vvp, pfile, where / "sweep_plain.log", t0, t1, dt, noise=1, seed=SEED,
                                    modes="0"))
        if len(fw) != n or len(pw) != n:
            raise BenchError(f"the 1 C sweep gave {len(fw)} fine and {len(pw)} plain words, not {n}")
        out += [("sweep_err_trim_c", trim.worst(trim.errors(fw, f_curve, tuple(fw))), ".4f"),
                ("plain_sweep_err_trim_c", trim.worst(trim.errors(pw, p_curve, tuple(pw))), ".4f"),
                ("sweep_words", n, "d")]
    out += [(f"eps_{k}_pct", 100 * e, ".4f") for k, e in enumerate(units.eps)]
    out += [("eps_m", units.eps_m, ".4f"), ("n_h", units.n_h, ".4f")]
    out += [("dem_fit_uv", 1e6 * units.residual, ".3f"), ("vos_uv", 1e6 * vos, ".3f"), ("vn_rms_uv", 1e6 * vn, ".3f"),
            ("c_tp_pf", 1e12 * c_tp, ".4f"), ("c_tn_pf", 1e12 * caps["c_tn"], ".4f"),
            ("ktc_tp_uv", 1e6 * math.sqrt(kt / c_tp), ".3f"), ("ktc_tn_uv", 1e6 * math.sqrt(kt / caps["c_tn"]), ".3f"),
            ("trim_a", f_curve.a, ".4f"), ("trim_b", f_curve.b, ".4f"),
            ("plain_trim_a", p_curve.a, ".4f"), ("plain_trim_b", p_curve.b, ".4f")]
    emit(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, array.ArrayError, trim.TrimError, ratio.RatioError, waves.WaveError,
            OSError, ValueError) as error:
        print(f"fine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
