"""Model bench: the real-number model against whole-circuit transistor conversions.

Command bench, run at one corner (its row: tt). Everything the model takes
comes from simulations made here, at this corner, on the blocks that signoff
lists in the bench's `cell` ($SIGNOFF_HEADER, $SIGNOFF_NETLIST):

  front end   operating points of frontend loaded by cdac_switches in the
              sampling state (the temperature bench's deck) at -20..110 C in
              10 C steps; VBE = V(E_L), dVBE = V(E_H) - V(E_L) and VPROC, each
              fitted with a cubic in T (melsense.model.cubic);
  array       the extracted cdac_array (refused if not extracted), every port
              held at 0 V, one AC run with TP driven and one with S driven: the
              short-circuit capacitance from TP and from S to every line, and
              each node's own, give the charge equation's capacitors
              (melsense.model.capacitors); outside the array TP carries 25 fF of
              wire (the estimate in spice/melsense.spice) and the preamp's input
              gate, 2/3 W L Cox of its 52 um2 PMOS input device, 0.29 pF (a hand
              estimate: it scales TP's swing, moving no decision by more than
              a few uV of threshold);
  comparator  benches/comparator_offset.sp (trip point after auto-zero: vos) and
              benches/comparator_noise.sp (.noise: vn_rms, an ESTIMATE).

Transistors: three runs of the whole macro (spice/melsense.spice, every block
as transistors, the array as extracted), one at each of -20, 45 and 110 C at
this corner's process and supply: PD release and one temperature conversion
(12.33 us), side by side, one thread each. Their code is read as the
conversion bench reads it (melsense.conversion).

Model: model/ with rtl/sar_logic.sv, compiled by Icarus; the sweep bench runs
one conversion a temperature in both modes over -20..110 C in 1 C steps, and at
the two trim temperatures (1.67 and 88.33 C), without noise and with the
seeded noise estimate.

Figures ("name = number"):
  code_diff_lsb        largest |model - transistor| code at the three temperatures
  code_tr_<T>, code_model_<T>, ideal_tr_<T>   each pair, and the code of the
                       transistor run's own sampled ratio
  err_trim_c           the model's error after a two-point trim of its codes
                       (1.67 and 88.33 C), largest over -20..110 C in 1 C steps,
                       quantisation included, comparator noise off
  err_trim_noise_c     the same with the seeded noise estimate on (seed 1)
  trim_a, trim_b       the trim line T = a*D/1023 + b (noise off)
  sweep_ideal_misses   points of the noise-off sweep whose code is not the
                       model's own ideal code (the logic's check; 0 expected)
  code_lo, code_hi     the model's temperature codes at -20 and 110 C
  proc_code_27         the model's process code at 27 C
  p_<block>_uw_<T>     power by block over the conversion at each temperature:
                       frontend, switches, preamp, latch (each its own VDDA
                       port of melsense_core), logic (VDDD) and bias (the 10 uA
                       source); p_total_uw_<T> their sum
  fit residuals (uV), vos_uv, vn_rms_uv, and the capacitors in fF.
Exits non-zero when a simulation fails or a value is missing.
"""

from __future__ import annotations

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from melsense import array, conversion, model, trim, waves  # noqa: E402
from melsense.bench import BenchError, check, env, need, values  # noqa: E402

FE_TEMPS = tuple(float(t) for t in range(-20, 111, 10))
TR_TEMPS = (-20.0, 45.0, 110.0)
SWEEP = (-20, 110, 1)
SEED = 1
C_WIRE_TP = 25e-15                  # spice/melsense.spice, CwTP
C_PREAMP_IN = 2 / 3 * 52 * 8.4e-15  # 4 x 13/1 um PMOS, Cox ~8.4 fF/um2 (tox ~4.1 nm): a hand estimate
FREQ = 1e6
def load(name: str, path: Path):
    """A bench script as a module (benches/ stays off the module path)."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ngspice(text: str, folder: Path, name: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, done.returncode, f"ngspice on {folder / name}.sp")
    return done.stdout


# ---- transistors: one conversion a temperature --------------------------------

def conversion_deck(header: str, netlist: str, temp: float) -> str:
    """PD release and one temperature conversion of the whole macro at `temp`
    (the conversion bench's sources, loads and timing; MODE held at 0)."""
    return f"""* model bench: whole macro, PD release and one temperature conversion at {temp:g} C
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'spice' / 'melsense.spice'}"
.param tclk = {{1/1.2e6}}
VDDD vddd 0 {{vddd}}
VBS vbsup 0 {{vdd}}
IB vbsup ibias 10u
RIB vbsup ibias 100meg
VCK ck0 0 pulse(0 {{vddd}} {{0.5*tclk}} 1n 1n {{0.5*tclk - 1n}} {{tclk}})
RCK ck0 clk 200
VPD pd0 0 pwl(0 {{vdd}} {{1.2*tclk}} {{vdd}} {{1.2*tclk + 5n}} 0)
RPD pd0 pd 1k
RMO mode 0 1k
* melsense_core: melsense with each block's analog supply on its own port, each
* from its own source at VDDA's level (as in the power-down bench), which reads
* its current
VSFE vfe 0 {{vdd}}
VSSW vsw 0 {{vdd}}
VSPA vpa 0 {{vdd}}
VSSA vsa 0 {{vdd}}
Xdut vfe vsw vpa vsa vddd 0 ibias clk pd mode d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dvalid dmode melsense_core
* the receiver: one kit inverter on each output
""" + "\n".join(f"XL{n} {n} 0 0 vddd vddd r_{n} sky130_fd_sc_hd__inv_1"
                for n in [f"d{i}" for i in range(10)] + ["dvalid", "dmode"]) + f"""
.save v(clk) v(dvalid) v(dmode) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9)
.save v(xdut.samp) v(xdut.e_l) v(xdut.e_h) v(xdut.vproc)
.save i(vsfe) i(vssw) i(vspa) i(vssa) i(vddd) i(vbs) v(vfe) v(vddd)
.options klu
.control
set temp = {temp:g}
set wr_singlescale
set wr_vecnames
tran 20n 12.33u
* power by block over the one conversion (2.5 to 14.5 clocks), uW
let t0 = 2.5/1.2e6
let t1 = 14.5/1.2e6
meas tran i_fe avg i(vsfe) from=$&t0 to=$&t1
meas tran i_sw avg i(vssw) from=$&t0 to=$&t1
meas tran i_pa avg i(vspa) from=$&t0 to=$&t1
meas tran i_sa avg i(vssa) from=$&t0 to=$&t1
meas tran i_lg avg i(vddd) from=$&t0 to=$&t1
meas tran i_bs avg i(vbs) from=$&t0 to=$&t1
meas tran va avg v(vfe) from=$&t0 to=$&t1
meas tran vd avg v(vddd) from=$&t0 to=$&t1
let p_frontend_uw = -i_fe*va*1e6
let p_switches_uw = -i_sw*va*1e6
let p_preamp_uw = -i_pa*va*1e6
let p_latch_uw = -i_sa*va*1e6
let p_logic_uw = -i_lg*vd*1e6
let p_bias_uw = -i_bs*va*1e6
echo "@@ power"
print p_frontend_uw p_switches_uw p_preamp_uw p_latch_uw p_logic_uw p_bias_uw
""" + "\n".join(f"let dout{i} = v(d{i})" for i in range(10)) + """
let samp = v(xdut.samp)
let e_l = v(xdut.e_l)
let e_h = v(xdut.e_h)
let vproc = v(xdut.vproc)
wrdata conversion.txt v(clk) v(dvalid) v(dmode) dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 samp e_l e_h vproc
.endc
.end
"""


def start_conversions(header: str, netlist: str, folder: Path) -> dict[float, tuple[Path, subprocess.Popen]]:
    runs = {}
    for temp in TR_TEMPS:
        where = folder / f"conversion_{trim.tag(temp)}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "run.sp").write_text(conversion_deck(header, netlist, temp))
        with open(where / "run.log", "w") as log:                 # the child keeps its own handle
            runs[temp] = (where, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                                  stderr=subprocess.STDOUT, text=True))
    return runs


BLOCKS = ("frontend", "switches", "preamp", "latch", "logic", "bias")


def finish_conversions(runs, vdd: float) -> tuple[dict[float, conversion.Conversion], dict[float, dict[str, float]]]:
    """Each run's conversion, and its power by block (uW): VDDA of each block, VDDD, the bias source."""
    out, power = {}, {}
    for temp, (where, proc) in runs.items():
        code = proc.wait()
        log = (where / "run.log").read_text(errors="replace")
        check(log, code, f"the transistor conversion at {temp:g} C ({where})")
        if f"Doing analysis at TEMP = {temp:.6f}" not in log:
            raise BenchError(f"the transistor conversion in {where} did not run at {temp:g} C")
        found = conversion.conversions(waves.read(where / "conversion.txt"), vdd)
        if len(found) != 1 or found[0].mode != 0:
            raise BenchError(f"the run at {temp:g} C holds {len(found)} conversions, not one in mode 0")
        out[temp] = found[0]
        got = values(log.split("@@ power", 1)[1]) if "@@ power" in log else {}
        power[temp] = {b: need(got, f"p_{b}_uw", f"the power of the run at {temp:g} C") for b in BLOCKS}
    return out, power


# ---- blocks: front end, array, comparator ---------------------------------------

def frontend(header: str, netlist: str, folder: Path) -> dict[str, tuple[list[float], float]]:
    bench = load("melsense_temperature_bench", ROOT / "benches" / "temperature.py")
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench.load_deck("* model bench: front-end operating points", header, netlist, FE_TEMPS,
                           samp=1, h=1, vl=0, vp=0)
    pts = bench.run(deck, "frontend", folder, FE_TEMPS)
    vbe = [p["v(e_l)"] for p in pts]
    return {"vbe": model.cubic(FE_TEMPS, vbe),
            "dvbe": model.cubic(FE_TEMPS, [p["v(e_h)"] - p["v(e_l)"] for p in pts]),
            "vproc": model.cubic(FE_TEMPS, [p["v(vproc)"] for p in pts])}


def array_caps(header: str, netlist_path: str, folder: Path) -> dict[str, float]:
    net = array.read(Path(netlist_path).read_text(errors="replace"))
    if net.parasitic_f <= 0:
        raise BenchError(f"{netlist_path}: cdac_array holds no parasitic capacitance, it is not the extracted array")
    lines = ["* model bench: short-circuit capacitances of the extracted array", f'.include "{header}"',
             net.subckt("arr", parasitics=True), ".options rshunt=1e15"]
    nodes, held = [], []
    for port in net.ports:
        if port == "BD" or port.lower() in array.SUBSTRATE:
            nodes.append("0")
        else:
            nodes.append(f"n_{port}")
            held.append(port)
            lines.append(f"V_{port} n_{port} 0 dc 0 ac 0")
    lines.append(f"Xa {' '.join(nodes)} arr")
    omega = f"(2*pi*{FREQ:g})"
    lines += [".control", "set numdgt = 12"]
    for driven in ("TP", "S"):
        lines += [f"alter @v_{driven.lower()}[acmag] = 1", f"ac lin 1 {FREQ:g} {FREQ:g}"]
        lines += [f"let c_{p.lower()} = imag(i(v_{p.lower()}))/{omega}" for p in held]
        lines.append(f'echo "@@ drive {driven}"')
        lines += [f"print c_{p.lower()}" for p in held]
        lines.append(f"alter @v_{driven.lower()}[acmag] = 0")
    lines += [".endc", ".end"]
    out = ngspice("\n".join(lines) + "\n", folder, "array")
    runs = {}
    for part in out.split("@@ drive ")[1:]:
        driven, _, body = part.partition("\n")
        found = values(body)
        runs[driven.strip()] = {p: need(found, f"c_{p.lower()}", f"the array run driving {driven.strip()}")
                                for p in held}
    if set(runs) != {"TP", "S"}:
        raise BenchError(f"array runs read: {sorted(runs)}, expected TP and S")
    # C(X, P) = Im(I_P)/w on a held port; the driven source delivers the node's own: -Im(I_X)/w
    tp = {p: v for p, v in runs["TP"].items() if p != "TP"} | {"self": -runs["TP"]["TP"]}
    s = {p: v for p, v in runs["S"].items() if p != "S"} | {"self": -runs["S"]["S"]}
    return model.capacitors(tp, s, C_WIRE_TP + C_PREAMP_IN)


def block_deck(path: Path, header: str, netlist: str) -> str:
    """A block bench's deck with the corner's header and the netlist in front (its title kept as a comment)."""
    title, _, body = path.read_text().partition("\n")
    return f"* model bench: {title.strip()}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def comparator(header: str, netlist: str, folder: Path) -> tuple[float, float]:
    off = values(ngspice(block_deck(ROOT / "benches" / "comparator_offset.sp", header, netlist),
                         folder, "comparator_offset"))
    noise = values(ngspice(block_deck(ROOT / "benches" / "comparator_noise.sp", header, netlist),
                           folder, "comparator_noise"))
    return (1e-6 * need(off, "offset_uv", "comparator_offset"),
            1e-6 * need(noise, "noise_uvrms", "comparator_noise"))


# ---- the model --------------------------------------------------------------------

def run_model(vvp: Path, params: Path, folder: Path, name: str, tmin: float, tmax: float, tstep: float,
              noise: int) -> list[model.Point]:
    return model.run_sweep(vvp, params, folder / f"{name}.log", tmin, tmax, tstep, noise=noise, seed=SEED)


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDDD"))
    runs = start_conversions(header, netlist, folder)          # the long runs first, side by side
    try:
        return judge(runs, header, netlist, folder, corner, vdd)
    finally:
        for _, proc in runs.values():                          # a failure elsewhere ends them
            if proc.poll() is None:
                proc.kill()


def judge(runs, header: str, netlist: str, folder: Path, corner: str, vdd: float) -> int:
    fe = frontend(header, netlist, folder / "frontend")
    caps = array_caps(header, netlist, folder / "array")
    vos, vn = comparator(header, netlist, folder / "comparator")
    params = {f"{n}_{k}": fe[n][0][k] for n in ("vbe", "dvbe", "vproc") for k in range(4)}
    params |= caps | {"vos": vos, "vn_rms": vn}
    where = folder / "model"
    where.mkdir(parents=True, exist_ok=True)
    pfile = where / "params.txt"
    model.write_params(pfile, params, [
        f"melsense model parameters at corner {corner}, written by benches/model.py from its own runs:",
        "front-end operating points (cubic fits), the extracted array's short-circuit capacitances,",
        "comparator offset (comparator_offset.sp) and noise (comparator_noise.sp, an ESTIMATE from .noise)."])
    vvp = model.compile_sweep(where / "sweep.vvp")
    sweep = run_model(vvp, pfile, where, "sweep", *SWEEP, noise=0)
    at = run_model(vvp, pfile, where, "trim", trim.TRIM_AT[0], trim.TRIM_AT[1],
                   trim.TRIM_AT[1] - trim.TRIM_AT[0], noise=0)
    sweep_n = run_model(vvp, pfile, where, "sweep_noise", *SWEEP, noise=1)
    at_n = run_model(vvp, pfile, where, "trim_noise", trim.TRIM_AT[0], trim.TRIM_AT[1],
                     trim.TRIM_AT[1] - trim.TRIM_AT[0], noise=1)
    tr3 = run_model(vvp, pfile, where, "three", TR_TEMPS[0], TR_TEMPS[2], TR_TEMPS[1] - TR_TEMPS[0], noise=0)
    line, errs = model.trimmed_errors(model.codes(sweep), model.codes(at))
    _, errs_n = model.trimmed_errors(model.codes(sweep_n), model.codes(at_n))
    misses = sum(1 for p in sweep if p.code != p.ideal)
    mcodes = model.codes(tr3)
    conv, power = finish_conversions(runs, vdd)
    pairs = {}
    for t in TR_TEMPS:
        m = [c for tt, c in mcodes.items() if abs(tt - t) < 1e-6]
        if len(m) != 1:
            raise BenchError(f"the model gave no code at {t:g} C")
        pairs[t] = (m[0], conv[t].code)
    temp_codes, proc_codes = model.codes(sweep, 0), model.codes(sweep, 1)
    out = [("code_diff_lsb", model.worst_diff(pairs), "d")]
    for t, (m, c) in pairs.items():
        out += [(f"code_tr_{trim.tag(t)}", c, "d"), (f"code_model_{trim.tag(t)}", m, "d"),
                (f"ideal_tr_{trim.tag(t)}", conv[t].ideal, "d")]
    out += [("err_trim_c", trim.worst(errs), ".4f"), ("err_trim_noise_c", trim.worst(errs_n), ".4f"),
            ("trim_a", line.a, ".4f"), ("trim_b", line.b, ".4f"), ("sweep_ideal_misses", misses, "d"),
            ("sweep_points", len(sweep), "d"),
            ("code_lo", temp_codes[float(SWEEP[0])], "d"), ("code_hi", temp_codes[float(SWEEP[1])], "d"),
            ("proc_code_27", proc_codes[27.0], "d"),
            ("vbe_fit_uv", 1e6 * fe["vbe"][1], ".3f"), ("dvbe_fit_uv", 1e6 * fe["dvbe"][1], ".3f"),
            ("vproc_fit_uv", 1e6 * fe["vproc"][1], ".3f"), ("vos_uv", 1e6 * vos, ".3f"),
            ("vn_rms_uv", 1e6 * vn, ".3f")]
    for t in TR_TEMPS:
        out += [(f"p_{b}_uw_{trim.tag(t)}", power[t][b], ".3f") for b in BLOCKS]
        out.append((f"p_total_uw_{trim.tag(t)}", sum(power[t].values()), ".3f"))
    out += [(f"{k}_ff", 1e15 * v, ".4f") for k, v in caps.items()]
    for name, number, form in out:
        if not math.isfinite(number):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {number:{form}}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, array.ArrayError, trim.TrimError, waves.WaveError, OSError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
