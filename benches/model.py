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
              a few uV of threshold); a third run with TN driven gives TN's own
              capacitance, which with the same wire and preamp gate sets TN's
              kT/C (c_tn);
  DEM units   the front end in its six DEM states (benches/dem.py) at the seven
              temperatures: each unit's current error eps_k (melsense.model.units;
              zero on a nominal die, whose six units are equal instances) and
              dem_fit_uv, the largest |model - run| of E_L and E_H over the
              states and temperatures;
  comparator  benches/comparator_offset.sp (trip point after auto-zero: vos) and
              benches/comparator_noise.sp (.noise: vn_rms, an ESTIMATE).

Transistors: four runs of the whole macro (spice/melsense.spice, every block
as transistors, the array as extracted) at this corner's process and supply,
each PD release and one conversion (12.33 us): a temperature conversion at
each of -20, 45 and 110 C, and a process conversion at 27 C (MODE high
through 1k). They run side by side, one thread each, at most $MELSENSE_JOBS
ngspice runs at once (default 4: all four together; the block runs below take
one of the places while they run). Their code is read as the conversion bench
reads it (melsense.conversion).

Model: model/ with rtl/sar_logic.sv, compiled by Icarus; the sweep bench runs
one conversion a temperature in both modes over -20..110 C in 1 C steps, and at
the two trim temperatures (1.67 and 88.33 C), without noise and with the
seeded noise estimate; and one conversion at each transistor run's temperature
and mode, noise off.

Figures ("name = number"):
  code_diff_lsb        largest |model - transistor| code over the four runs (three
                       temperature conversions, one process conversion)
  code_tr_<R>, code_model_<R>, ideal_tr_<R>   each pair, and the code of the
                       transistor run's own sampled ratio; R is the temperature's
                       tag (m20, 45, 110) for a temperature conversion, proc_27
                       for the process conversion
  err_trim_c           the model's error after a two-point trim of its codes
                       (1.67 and 88.33 C), largest over -20..110 C in 1 C steps,
                       quantisation included, comparator noise off
  err_trim_noise_c     the same with the seeded noise on (seed 1): the comparator's
                       .noise estimate and kT/C on TP and TN, both estimates
  trim_a, trim_b       the trim line T = a*D/1023 + b (noise off)
  sweep_ideal_misses   points of the noise-off sweep whose code is not the
                       model's own ideal code (the logic's check; 0 expected)
  code_lo, code_hi     the model's temperature codes at -20 and 110 C
  proc_code_27         the model's process code at 27 C
  p_<block>_uw_<R>     power by block over the conversion of each run:
                       frontend, switches, preamp, latch (each its own VDDA
                       port of melsense_core), logic (VDDD) and bias (the 10 uA
                       source); p_total_uw_<R> their sum
  eps_<k>_pct          each DEM unit's current error, % (0 on a nominal die)
  fit residuals (uV), dem_fit_uv, vos_uv, vn_rms_uv, and the capacitors in fF.
Exits non-zero when a simulation fails or a value is missing.
"""

from __future__ import annotations

import importlib.util
import os
import subprocess
import time
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from melsense import array, conversion, model, trim, waves  # noqa: E402
from melsense.bench import BenchError, check, emit, env, need, values  # noqa: E402

FE_TEMPS = tuple(float(t) for t in range(-20, 111, 10))
TR_TEMPS = (-20.0, 45.0, 110.0)
# the macro's outputs in melsense_core's port order (deck node names)
OUTPUTS = [f"d{i}" for i in range(10)] + ["dvalid", "dmode"] + [f"s{i}" for i in range(15)] + ["dsvalid"]
# The transistor runs: (temperature C, MODE), three temperature conversions and
# one process conversion at 27 C.
TR_RUNS = tuple((t, 0) for t in TR_TEMPS) + ((27.0, 1),)
SWEEP = (-20, 110, 1)
SEED = 1
C_WIRE_TP = 25e-15                  # spice/melsense.spice, CwTP
C_PREAMP_IN = 2 / 3 * 52 * 8.4e-15  # 4 x 13/1 um PMOS, Cox ~8.4 fF/um2 (tox ~4.1 nm): a hand estimate
FREQ = 1e6
DRIVEN = ("TP", "S", "TN")          # the array's nodes driven in turn for their capacitances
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

def run_tag(temp: float, mode: int) -> str:
    """The name suffix of a transistor run: m20, 45, 110 (temperature), proc_27 (process)."""
    return f"proc_{trim.tag(temp)}" if mode else trim.tag(temp)


def conversion_deck(header: str, netlist: str, temp: float, mode: int = 0) -> str:
    """PD release and one conversion of the whole macro at `temp` in `mode`
    (the conversion bench's sources, loads and timing; MODE held at 0 or VDDD through 1k)."""
    kind = "process" if mode else "temperature"
    level = "{vddd}" if mode else "0"
    return f"""* model bench: whole macro, PD release and one {kind} conversion at {temp:g} C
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
VMO mo0 0 {level}
RMO mo0 mode 1k
* FINE low through 1k: a plain word, unit 0 on E_L
VFI fi0 0 0
RFI fi0 fine 1k
* melsense_core: melsense with each block's analog supply on its own port, each
* from its own source at VDDA's level (as in the power-down bench), which reads
* its current
VSFE vfe 0 {{vdd}}
VSSW vsw 0 {{vdd}}
VSPA vpa 0 {{vdd}}
VSSA vsa 0 {{vdd}}
Xdut vfe vsw vpa vsa vddd 0 ibias clk pd mode fine {" ".join(OUTPUTS)} melsense_core
* the receiver: one kit inverter on each output
""" + "\n".join(f"XL{n} {n} 0 0 vddd vddd r_{n} sky130_fd_sc_hd__inv_1" for n in OUTPUTS) + f"""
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


class Runs:
    """The transistor runs, started side by side, at most `jobs` ngspice runs at once
    (the block runs of this bench count as one while they go)."""

    def __init__(self, header: str, netlist: str, folder: Path, jobs: int):
        if jobs < 1:
            raise BenchError(f"MELSENSE_JOBS = {jobs}: at least one run at a time")
        self.jobs, self.todo, self.going, self.logs = jobs, [], {}, []
        for temp, mode in TR_RUNS:
            where = folder / f"conversion_{run_tag(temp, mode)}"
            where.mkdir(parents=True, exist_ok=True)
            (where / "run.sp").write_text(conversion_deck(header, netlist, temp, mode))
            self.todo.append(((temp, mode), where))

    def fill(self, busy: int = 0) -> None:
        """Start waiting runs while fewer than jobs - busy are going."""
        while self.todo and sum(p.poll() is None for _, p in self.going.values()) < self.jobs - busy:
            key, where = self.todo.pop(0)
            with open(where / "run.log", "w") as log:         # the child keeps its own handle
                self.going[key] = (where, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                                           stderr=subprocess.STDOUT, text=True))

    def wait(self) -> dict:
        """Every run to its end (in order of start); {(temp, mode): (folder, process)}."""
        while self.todo:
            self.fill()
            time.sleep(1.0)
        for _, proc in self.going.values():
            proc.wait()
        return self.going

    def kill(self) -> None:
        self.todo = []
        for _, proc in self.going.values():
            if proc.poll() is None:
                proc.kill()


def jobs() -> int:
    text = os.environ.get("MELSENSE_JOBS", "4")
    try:
        return int(text)
    except ValueError as error:
        raise BenchError(f"MELSENSE_JOBS = {text!r} is not a count") from error


BLOCKS = ("frontend", "switches", "preamp", "latch", "logic", "bias")


def finish_conversions(runs: Runs, vdd: float) -> tuple[dict, dict]:
    """Each run's conversion, and its power by block (uW): VDDA of each block, VDDD,
    the bias source; both keyed by (temperature, mode)."""
    out, power = {}, {}
    for (temp, mode), (where, proc) in runs.wait().items():
        code = proc.returncode
        log = (where / "run.log").read_text(errors="replace")
        what = f"the transistor conversion at {temp:g} C in mode {mode} ({where})"
        check(log, code, what)
        if f"Doing analysis at TEMP = {temp:.6f}" not in log:
            raise BenchError(f"{what} did not run at {temp:g} C")
        found = conversion.conversions(waves.read(where / "conversion.txt"), vdd)
        if len(found) != 1 or found[0].mode != mode:
            raise BenchError(f"{what} holds {len(found)} conversions, not one in mode {mode}")
        out[temp, mode] = found[0]
        got = values(log.split("@@ power", 1)[1]) if "@@ power" in log else {}
        power[temp, mode] = {b: need(got, f"p_{b}_uw", f"the power of {what}") for b in BLOCKS}
    if set(out) != set(TR_RUNS):
        raise BenchError(f"transistor runs read: {sorted(out)}, expected {list(TR_RUNS)}")
    return out, power


# ---- blocks: front end, array, comparator ---------------------------------------

def frontend(header: str, netlist: str, folder: Path, units: model.Units) -> dict[str, tuple[list[float], float]]:
    """Cubic fits of the base curves and VPROC from the front end in DEM state 0 at FE_TEMPS;
    state 0 carries unit 0's error, which the base curves leave out (model.base_from_state)."""
    bench = load("melsense_temperature_bench", ROOT / "benches" / "temperature.py")
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench.load_deck("* model bench: front-end operating points", header, netlist, FE_TEMPS,
                           samp=1, h=1, vl=0, vp=0, state=0)
    pts = bench.run(deck, "frontend", folder, FE_TEMPS)
    vbe, dvbe = model.base_from_state(FE_TEMPS, [p["v(e_l)"] for p in pts],
                                      [p["v(e_h)"] - p["v(e_l)"] for p in pts], units.eps[0], units.eps_m,
                                      units.n_h)
    return {"vbe": model.cubic(FE_TEMPS, vbe), "dvbe": model.cubic(FE_TEMPS, dvbe),
            "vproc": model.cubic(FE_TEMPS, [p["v(vproc)"] for p in pts])}


def dem_units(header: str, netlist: str, folder: Path, switches: bool = True
              ) -> tuple[model.Units, list[float], list[float]]:
    """The front end in its six DEM states at the specification's seven temperatures, one DC
    run (the dem bench's deck, benches/dem.py, loaded by the switch block unless
    switches=False): the six units (melsense.model.units), and VPROC(T) of state 0 (the
    sense diode is outside the DEM group). Each point's SEL pattern must be its state's,
    as the dem bench checks it."""
    dem = load("melsense_dem_bench", ROOT / "benches" / "dem.py")
    folder.mkdir(parents=True, exist_ok=True)
    temps, states = trim.SWEEP, tuple(range(model.UNITS))
    vddd = dem.vddd_of(header)
    reads = ("v(e_l)", "v(e_h)", "v(vproc)") + dem.SEL_READS
    pts = dem.run(dem.deck("* front end in its six DEM states", header, netlist, temps, states, switches), "dem", folder,
                  tuple(t for _ in states for t in temps), reads, swept=True)
    vbe, dvbe = [[0.0] * len(temps) for _ in states], [[0.0] * len(temps) for _ in states]
    for k in states:
        for j, t in enumerate(temps):
            p = pts[k * len(temps) + j]
            high = [n for n in states if p[f"v(sel{n})"] > 0.5 * vddd]
            if high != [k]:
                raise BenchError(f"DEM run: the point of state {k} at {t:g} C has SEL high on {high}")
            vbe[k][j], dvbe[k][j] = p["v(e_l)"], p["v(e_h)"] - p["v(e_l)"]
    return model.units(temps, vbe, dvbe), list(temps), [pts[j]["v(vproc)"] for j in range(len(temps))]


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
    for driven in DRIVEN:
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
    if set(runs) != set(DRIVEN):
        raise BenchError(f"array runs read: {sorted(runs)}, expected {', '.join(DRIVEN)}")
    # C(X, P) = Im(I_P)/w on a held port; the driven source delivers the node's own: -Im(I_X)/w
    tp, s, tn = ({p: v for p, v in runs[x].items() if p != x} | {"self": -runs[x][x]} for x in DRIVEN)
    return model.capacitors(tp, s, C_WIRE_TP + C_PREAMP_IN, tn)


def block_deck(path: Path, header: str, netlist: str) -> str:
    """A block bench's deck with the corner's header and the netlist in front (its title kept as a comment)."""
    title, _, body = path.read_text().partition("\n")
    return f"* model bench: {title.strip()}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def comparator_offset(header: str, netlist: str, folder: Path) -> float:
    """The comparator's offset after auto-zero, from its slow-ramp bench (one transient)."""
    off = values(ngspice(block_deck(ROOT / "benches" / "comparator_offset.sp", header, netlist),
                         folder, "comparator_offset"))
    return 1e-6 * need(off, "offset_uv", "comparator_offset")


def comparator_noise(header: str, netlist: str, folder: Path) -> float:
    """The comparator's input-referred noise, an ESTIMATE from .noise."""
    noise = values(ngspice(block_deck(ROOT / "benches" / "comparator_noise.sp", header, netlist),
                           folder, "comparator_noise"))
    return 1e-6 * need(noise, "noise_uvrms", "comparator_noise")


def comparator(header: str, netlist: str, folder: Path) -> tuple[float, float]:
    return comparator_offset(header, netlist, folder), comparator_noise(header, netlist, folder)


# ---- the model --------------------------------------------------------------------

def run_model(vvp: Path, params: Path, folder: Path, name: str, tmin: float, tmax: float, tstep: float,
              noise: int, modes: str = "01") -> list[model.Point]:
    return model.run_sweep(vvp, params, folder / f"{name}.log", tmin, tmax, tstep, noise=noise, seed=SEED,
                           modes=modes)


def model_runs(vvp: Path, params: Path, folder: Path) -> dict[tuple[float, int], int]:
    """The model's code at each transistor run's temperature and mode, noise off."""
    out = {}
    for temp, mode in TR_RUNS:
        found = run_model(vvp, params, folder, f"run_{run_tag(temp, mode)}", temp, temp, 1.0, noise=0,
                          modes=str(mode))
        got = model.codes(found, mode)
        if list(got) != [temp]:
            raise BenchError(f"the model gave codes at {list(got)} C, not at {temp:g} C")
        out[temp, mode] = got[temp]
    return out


def main() -> int:
    header, netlist, folder = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), Path(env("SIGNOFF_DIR"))
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDDD"))
    runs = Runs(header, netlist, folder, jobs())
    runs.fill(busy=1)                                          # the long runs first, side by side
    try:
        return judge(runs, header, netlist, folder, corner, vdd)
    finally:
        runs.kill()                                            # a failure elsewhere ends them


def judge(runs: Runs, header: str, netlist: str, folder: Path, corner: str, vdd: float) -> int:
    # the six states of the front end alone (benches/dem.py: the switch block's leakage
    # load moves mu by < 0.003 C); the base curves below come from the loaded front end
    units, _, _ = dem_units(header, netlist, folder / "dem", switches=False)
    runs.fill(busy=1)
    fe = frontend(header, netlist, folder / "frontend", units)
    runs.fill(busy=1)
    caps = array_caps(header, netlist, folder / "array")
    runs.fill(busy=1)
    vos, vn = comparator(header, netlist, folder / "comparator")
    runs.fill()
    params = {f"{n}_{k}": fe[n][0][k] for n in ("vbe", "dvbe", "vproc") for k in range(4)}
    params |= caps | {"vos": vos, "vn_rms": vn} | {f"eps_{k}": e for k, e in enumerate(units.eps)}
    params |= {"eps_m": units.eps_m, "n_h": units.n_h}
    where = folder / "model"
    where.mkdir(parents=True, exist_ok=True)
    pfile = where / "params.txt"
    model.write_params(pfile, params, [
        f"melsense model parameters at corner {corner}, written by benches/model.py from its own runs:",
        "front-end operating points (cubic fits), the DEM units' errors (six states, benches/dem.py),",
        "the extracted array's short-circuit capacitances (TP, S, TN), comparator offset",
        "(comparator_offset.sp) and noise (comparator_noise.sp, an ESTIMATE from .noise)."])
    vvp = model.compile_sweep(where / "sweep.vvp")
    sweep = run_model(vvp, pfile, where, "sweep", *SWEEP, noise=0)
    at = run_model(vvp, pfile, where, "trim", trim.TRIM_AT[0], trim.TRIM_AT[1],
                   trim.TRIM_AT[1] - trim.TRIM_AT[0], noise=0)
    sweep_n = run_model(vvp, pfile, where, "sweep_noise", *SWEEP, noise=1)
    at_n = run_model(vvp, pfile, where, "trim_noise", trim.TRIM_AT[0], trim.TRIM_AT[1],
                     trim.TRIM_AT[1] - trim.TRIM_AT[0], noise=1)
    mcodes = model_runs(vvp, pfile, where)
    line, errs = model.trimmed_errors(model.codes(sweep), model.codes(at))
    _, errs_n = model.trimmed_errors(model.codes(sweep_n), model.codes(at_n))
    misses = sum(1 for p in sweep if p.code != p.ideal)
    conv, power = finish_conversions(runs, vdd)
    pairs = {key: (mcodes[key], conv[key].code) for key in TR_RUNS}
    temp_codes, proc_codes = model.codes(sweep, 0), model.codes(sweep, 1)
    out = [("code_diff_lsb", model.worst_diff(pairs), "d")]
    for key, (m, c) in pairs.items():
        tag = run_tag(*key)
        out += [(f"code_tr_{tag}", c, "d"), (f"code_model_{tag}", m, "d"), (f"ideal_tr_{tag}", conv[key].ideal, "d")]
    out += [("err_trim_c", trim.worst(errs), ".4f"), ("err_trim_noise_c", trim.worst(errs_n), ".4f"),
            ("trim_a", line.a, ".4f"), ("trim_b", line.b, ".4f"), ("sweep_ideal_misses", misses, "d"),
            ("sweep_points", len(sweep), "d"),
            ("code_lo", temp_codes[float(SWEEP[0])], "d"), ("code_hi", temp_codes[float(SWEEP[1])], "d"),
            ("proc_code_27", proc_codes[27.0], "d"),
            ("vbe_fit_uv", 1e6 * fe["vbe"][1], ".3f"), ("dvbe_fit_uv", 1e6 * fe["dvbe"][1], ".3f"),
            ("vproc_fit_uv", 1e6 * fe["vproc"][1], ".3f"), ("vos_uv", 1e6 * vos, ".3f"),
            ("vn_rms_uv", 1e6 * vn, ".3f"), ("dem_fit_uv", 1e6 * units.residual, ".3f")]
    out += [(f"eps_{k}_pct", 100 * e, ".4f") for k, e in enumerate(units.eps)]
    out += [("eps_m", units.eps_m, ".4f"), ("n_h", units.n_h, ".4f")]
    for key in TR_RUNS:
        out += [(f"p_{b}_uw_{run_tag(*key)}", power[key][b], ".3f") for b in BLOCKS]
        out.append((f"p_total_uw_{run_tag(*key)}", sum(power[key].values()), ".3f"))
    out += [(f"{k}_ff", 1e15 * v, ".4f") for k, v in caps.items()]
    emit(out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, array.ArrayError, trim.TrimError, waves.WaveError, OSError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
