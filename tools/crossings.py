"""Crossings run: each block's shortest bench at the crossing corners, once.

Outside CI (make crossings). The corners are those of tools/crossings.toml:
the specification's three (tt, ss_cold, ff_hot), run here again as the
reference beside each crossing, and six crossings: ss_cold_hv (ss, -20 C,
1.98 V), ff_hot_lv (ff, 110 C, 1.62 V), ss_rc_low and ff_rc_high (27 C, 1.8 V,
passives against the transistors), tt_vdda_lo and tt_vdda_hi (27 C, VDDA
1.62 / 1.98 V under VDDD 1.98 / 1.62 V); and, for power-down alone (the block
benches take no VDDD), ff_hot_vddd_lo and ff_hot_vddd_hi (ff, 110 C, the two
supplies apart at the power-down row's corner).

Every run is `signoff sim tools/crossings.toml BENCH --corner C --samples 0
-j 1 --out build/crossings/BENCH/C`, one ngspice thread, at most --jobs of them
at once (2 by default, 3 at most); the whole-circuit conversions are started
first. The netlists are the configuration's: each drawn block extracted from
its layout, the others their schematics (frontend_dc runs on the schematics,
SCHEMATIC below); the document says which each run simulated. The script reads each run's logs for the printed
figures ("name = number"), judges them against the design targets and limits
in TARGETS below and writes doc/crossings.md. It exits non-zero when a run
fails or a figure that TARGETS names is missing; a miss of a target is a
result, written into the document, not an error of the run.

    python3 tools/crossings.py               run everything, then write the document
    python3 tools/crossings.py --report      write the document from the runs already made
    python3 tools/crossings.py --rerun conversion/ff_hot_lv    run one again, then write it
"""

from __future__ import annotations

import argparse
import datetime
import hashlib
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")

NAMED = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ss_cold_hv", "ff_hot_lv", "ss_rc_low", "ff_rc_high", "tt_vdda_lo", "tt_vdda_hi"]
# the two supplies apart at the power-down corner: only decks that take VDDD see them
SPLIT_HOT = ["ff_hot_vddd_lo", "ff_hot_vddd_hi"]
CORNER_TEXT = {
    "tt": "tt, 27 C, 1.8 V (specification corner)",
    "ss_cold": "ss, -20 C, 1.62 V, R and C high (specification corner)",
    "ff_hot": "ff, 110 C, 1.98 V, R and C low (specification corner)",
    "ss_cold_hv": "ss, -20 C, 1.98 V, R and C high",
    "ff_hot_lv": "ff, 110 C, 1.62 V, R and C low",
    "ss_rc_low": "ss, 27 C, 1.8 V, R and C low",
    "ff_rc_high": "ff, 27 C, 1.8 V, R and C high",
    "tt_vdda_lo": "tt, 27 C, VDDA 1.62 V, VDDD 1.98 V",
    "tt_vdda_hi": "tt, 27 C, VDDA 1.98 V, VDDD 1.62 V",
    "ff_hot_vddd_lo": "ff, 110 C, VDDA 1.98 V, VDDD 1.62 V, R and C low",
    "ff_hot_vddd_hi": "ff, 110 C, VDDA 1.62 V, VDDD 1.98 V, R and C low",
}


@dataclass
class Run:
    bench: str
    corner: str
    at: str = ""                      # --at argument, e.g. "temp=110"
    rc: int | None = None
    cpu_s: float = 0.0
    figures: dict[str, float] = field(default_factory=dict)
    netlist: str = ""
    versions: dict[str, str] = field(default_factory=dict)   # cell -> hash of the netlist simulated
    extracted: list[str] = field(default_factory=list)        # cells simulated from their layouts' extraction
    missed_rows: list[str] = field(default_factory=list)      # signoff's lines for rows missed in this run

    @property
    def ran(self) -> bool:
        """The simulation finished: exit 0, or exit 1 with only rows missed (its figures stand)."""
        return self.rc == 0 or (self.rc == 1 and bool(self.missed_rows) and bool(self.figures))

    @property
    def folder(self) -> Path:
        return OUT / self.bench / self.corner

    @property
    def command(self) -> list[str]:
        cmd = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, "--samples", "0",
               "-j", "1", "--out", str(self.folder)]
        if self.at:
            cmd += ["--at", self.at]
        if self.bench in SCHEMATIC:
            cmd += ["--schematic"]
        return cmd


# Benches: what each stands for, and where it runs. Block benches run at every
# corner; power-down (the whole macro with PD high) also with the supplies apart
# at its own corner; the conversion where the block benches can't reach.
BENCHES = {
    "conversion": ("whole macro at 100 kS/s: a temperature and a process conversion after PD release",
                   ["ff_hot_lv", "tt_vdda_lo", "tt_vdda_hi"]),
    "frontend_dc": ("frontend (its schematic: the bench reads device parameters by the schematic's names): "
                    "operating point, mirror margins, power-down, wake-up, DAC kicks",
                    NAMED + CROSSINGS),
    "vcp_load": ("frontend as drawn and extracted: VCP's load over its wake-up swing, and a DEM swap "
                 "(state 0 to 1) with the converter's sampling loads",
                 NAMED + CROSSINGS),
    "temperature": ("frontend loaded by cdac_switches: ratio at seven temperatures -20..110 C, two-point trim",
                    NAMED + CROSSINGS),
    "release": ("cdac_switches: release order, break-before-make, rail wake-up, power-down",
                NAMED + CROSSINGS),
    "preamp_gain": ("preamp and strongarm: gain, decisions, overload recovery, supply current",
                    NAMED + CROSSINGS),
    "comparator": ("preamp and strongarm: input-referred noise, an estimate from .noise",
                   NAMED + CROSSINGS),
    "powerdown": ("whole macro with PD high: VDDA current by block, IBIAS pin",
                  NAMED + CROSSINGS + SPLIT_HOT),
}
# Benches that run on the schematics (--schematic): frontend_dc probes devices by
# their schematic names (@m.xdut.xmu0...[vdsat]), which an extraction renumbers.
SCHEMATIC = {"frontend_dc"}
# The conversion runs at its corner's own temperature: without --at, its rows
# would add runs at 27 C (conversion) and 110 C (conversion_hot).
TEMP = {"ff_hot_lv": 110, "tt_vdda_lo": 27, "tt_vdda_hi": 27}

# Targets: (figure, kind, bound, unit, source). kind: min, max, absmax, eq, or
# "print" (no bound; shown for reference).
LSB_AT_TP = "half the code step at TP (Principle: one code is 80-87 uV at TP)"
TARGETS = {
    "conversion": [
        ("code_err_lsb", "max", 3, "LSB", "specification rows conversion, conversion_hot (limit); budget target 2"),
        ("sample_err_lsb", "max", 0.5, "LSB", "Budgets: sampled vs settled ratio"),
        ("power_uw", "max", 400, "uW", "specification row active_power (set at tt only: reference here)"),
        ("code_0", "print", None, "", "temperature conversion"),
        ("ideal_0", "print", None, "", "code of its own sampled ratio"),
        ("code_1", "print", None, "", "process conversion"),
        ("ideal_1", "print", None, "", "code of its own sampled ratio"),
    ],
    "frontend_dc": [
        ("e_l", "print", None, "V", "Principle: VBE 0.82 / 0.74 / 0.59 V at -20 / 27 / 110 C"),
        ("dvbe_mv", "print", None, "mV", "Principle: 37.5 / 44.6 / 57.5 mV at -20 / 27 / 110 C"),
        ("i_ratio", "print", None, "", "E_H / E_L current, 5 by unit count"),
        ("vproc", "print", None, "V", "sense diode"),
        ("ivdda_ua", "max", 90, "uA", "Budgets, active power: pnp 60 uA, mirror and sense 30 uA"),
        ("marg_el_mir", "min", 0, "V", "Budgets, headroom: mirror saturated (VSD - Vdsat)"),
        ("marg_el_cas", "min", 0, "V", "the same, cascode"),
        ("marg_eh_mir", "min", 0, "V", "the same, E_H branch"),
        ("marg_eh_cas", "min", 0, "V", "the same, E_H cascode"),
        ("marg_vp_mir", "min", 0, "V", "the same, sense branch"),
        ("marg_vp_cas", "min", 0, "V", "the same, sense cascode"),
        ("marg_mn1", "min", 0, "V", "the same, NMOS of the bias"),
        ("wake_us", "max", 1.667, "us", "Budgets, wake-up: bias and emitters settle within the synchroniser's 2 clocks"),
        ("kick_settle_ns", "max", 400, "ns", "Budgets, DAC settling per trial: 400 ns (bench bands 10 uV on dVBE, 0.2 mV on E_L)"),
        ("kick_dvbe_uv", "max", 10, "uV", "the bench's band on dVBE, 400 ns after a kick"),
        ("kick_el_mv", "max", 0.2, "mV", "the bench's band on E_L, 400 ns after a kick"),
        ("ipd_ua", "max", 0.3, "uA", "Budgets, PD current: preamp, mirror and latch together 0.3 uA"),
        ("ibias_pd_v", "max", 0.1, "V", "design review R5: IBIAS pin in PD"),
    ],
    "vcp_load": [
        ("c_pf", "max", 1.0, "pF", "project row vcp_load (signoff/frontend.toml); VCP budget, design review R19"),
        ("c_op_pf", "print", None, "pF", "small-signal capacitance at the operating point"),
        ("vcp_kick_mv", "print", None, "mV", "VCP's kick in a swap (R19: about 0.2 V)"),
        ("vcp_settle_ns", "max", 1667, "ns", "R19: VCP back within 1 mV inside clocks 11 and 0"),
        ("dvbe_settle_ns", "max", 1667, "ns", "E_H - E_L back within 10 uV inside clocks 11 and 0"),
        ("dvbe_sample_uv", "print", None, "uV", "E_H - E_L at the sample against 0.43 us later"),
    ],
    "temperature": [
        ("err_trim_c", "max", 2.0, "C", "specification row temperature (limit); budget and stretch 1.0 C"),
        ("err_raw_c", "print", None, "C", "before trim (printed)"),
        ("dvbe_ratio_worst", "print", None, "", "dVBE / ((kT/q) ln 5), design review R11"),
        ("el_leak_na", "max", 10, "nA", "project row el_leakage (set at ff_hot)"),
        ("vbe_m20", "print", None, "V", "VBE at -20 C"),
        ("vbe_110", "print", None, "V", "VBE at 110 C"),
    ],
    "release": [
        ("gap_rst_az_ns", "min", 1, "ns", "project row release_rst_az; Timing, design review R6"),
        ("gap_az_plate_ns", "min", 3, "ns", "project row release_az_plate; Timing, design review R6"),
        ("gap_az_break_ns", "print", None, "ns", "AZ off to the first old path leaving its rail"),
        ("bbm_ns", "min", 0, "ns", "break-before-make of BH9: old path off before the new conducts"),
        ("bbm_bv_ns", "min", 0, "ns", "break-before-make of BV9"),
        ("delay_total_ns", "print", None, "ns", "SAMP fall to the new paths fully on"),
        ("rail_wake_ns", "max", 1667, "ns", "Budgets, wake-up: within the synchroniser's 2 clocks"),
        ("ivdda_pd_na", "max", 100, "nA", "Budgets, PD current: driver rail 0.1 uA (here the whole block)"),
        ("plate_pd_mv", "print", None, "mV", "largest plate voltage in PD"),
    ],
    "preamp_gain": [
        ("gain_db", "min", 30, "dB", "Budgets, comparator offset: preamp gain 30 dB"),
        ("dec_ok", "eq", 1, "", "four decisions after full-scale trials right"),
        ("az_res_uv", "absmax", 30, "uV", "Budgets, comparator offset: 30 uV (residual after auto-zero, nominal)"),
        ("ovl2_err_uv", "absmax", 40, "uV", "overload recovery error: " + LSB_AT_TP),
        ("ovl4_err_uv", "absmax", 40, "uV", "overload recovery error: " + LSB_AT_TP),
        ("t_dec0_ns", "max", 417, "ns", "Timing: decided within the half clock before the next edge"),
        ("t_dec2_ns", "max", 417, "ns", "the same, after overload"),
        ("t_dec4_ns", "max", 417, "ns", "the same, after overload"),
        ("settle_pct", "print", None, "%", "step settled at the strobe"),
        ("kick_in_uv", "print", None, "uV", "latch kick referred to the input"),
        ("i_vdda_ua", "max", 30, "uA", "Budgets, active power: preamp 30 uA (its bias diode's 2.5 uA included)"),
        ("i_pd_na", "max", 300, "nA", "Budgets, PD current: preamp, mirror and latch together 0.3 uA"),
    ],
    "comparator": [
        ("noise_uvrms", "max", 35, "uV", "Budgets, comparator noise (specification row comparator_noise prints it)"),
        ("noise_gain_db", "print", None, "dB", "gain at 10 kHz"),
        ("f3db_mhz", "print", None, "MHz", "bandwidth"),
    ],
    "powerdown": [
        ("ivdda_ua", "max", 1.0, "uA", "specification row powerdown (set at ff_hot); budget target 0.5 uA"),
        ("i_sw_ua", "max", 0.1, "uA", "Budgets, PD current: driver rail behind the header 0.1 uA"),
        ("i_fe_ua", "print", None, "uA", "front end (with preamp and latch: 0.3 uA budget)"),
        ("i_pa_ua", "print", None, "uA", "preamp"),
        ("i_sa_ua", "print", None, "uA", "latch"),
        ("ibias_v", "max", 0.1, "V", "design review R5: IBIAS pin in PD"),
        ("i_vddd_ua", "print", None, "uA", "logic supply (not in the row)"),
    ],
}

# "name = number", and ngspice's measures: "name = number from= ... to= ..." or "at= ..."
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:from|at|targ|trig)\s*=.*)?\s*$", re.M)


def runs() -> list[Run]:
    out = []
    for bench in ("conversion",) + tuple(b for b in BENCHES if b != "conversion"):
        for corner in BENCHES[bench][1]:
            out.append(Run(bench, corner, f"temp={TEMP[corner]}" if bench == "conversion" else ""))
    return out


def read(run: Run) -> None:
    """Figures from the run's logs (deck, post script or command bench)."""
    spec = run.folder / "spec" / run.bench
    logs = sorted(spec.glob("*/run.log")) + sorted(spec.glob("*/post.log")) + sorted(spec.glob("*/command.log"))
    for log in logs:
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            run.figures[name] = float(value)
    stdout = run.folder.parent / f"{run.corner}.log"
    if stdout.exists():
        text = stdout.read_text(errors="replace")
        m = re.search(r"Not a sign-off\. (.*?); runs in", text)
        run.netlist = m.group(1) if m else ""
        run.missed_rows = [line.strip() for line in text.splitlines()
                           if line.startswith("row ") and ", missed on " in line]
    nets = run.folder / "netlists"
    for net in sorted(nets.glob("*.spice")):
        cell = net.name.split(".")[0]
        drawn = "extracted" in net.read_text(errors="replace")[:200]
        if drawn:
            run.extracted.append(cell)
        kind = "extracted" if drawn else "schematic"
        run.versions[f"{cell} ({kind})"] = hashlib.sha256(net.read_bytes()).hexdigest()[:10]
    meta = run.folder.parent / f"{run.corner}.meta"
    if meta.exists():
        rc, cpu = meta.read_text().split()
        run.rc, run.cpu_s = int(rc), float(cpu)


def execute(todo: list[Run], jobs: int) -> None:
    waiting = list(todo)
    active: dict[int, tuple[Run, subprocess.Popen, object]] = {}
    while waiting or active:
        while waiting and len(active) < jobs:
            run = waiting.pop(0)
            run.folder.parent.mkdir(parents=True, exist_ok=True)
            log = open(run.folder.parent / f"{run.corner}.log", "w")
            print(f"start {run.bench} {run.corner}: {' '.join(run.command)}", flush=True)
            proc = subprocess.Popen(run.command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            active[proc.pid] = (run, proc, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        run, proc, log = active.pop(pid)
        log.close()
        run.rc = os.waitstatus_to_exitcode(status)
        proc.returncode = run.rc
        run.cpu_s = usage.ru_utime + usage.ru_stime
        (run.folder.parent / f"{run.corner}.meta").write_text(f"{run.rc} {run.cpu_s:.1f}\n")
        print(f"done  {run.bench} {run.corner}: exit {run.rc}, {run.cpu_s / 60:.1f} CPU-min", flush=True)


def fmt(value: float) -> str:
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    a = abs(value)
    if a >= 1000 or a < 0.001:
        return f"{value:.3g}"
    if a >= 100:
        return f"{value:.1f}"
    if a >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}" if a < 1 else f"{value:.3f}"


def judge(kind: str, bound: float | None, value: float) -> bool | None:
    if kind == "min":
        return value >= bound
    if kind == "max":
        return value <= bound
    if kind == "absmax":
        return abs(value) <= bound
    if kind == "eq":
        return value == bound
    return None


def bound_text(kind: str, bound: float | None, unit: str) -> str:
    u = f" {unit}" if unit else ""
    if bound is None:
        return "printed"
    return {"min": f">= {bound:g}{u}", "max": f"<= {bound:g}{u}", "absmax": f"abs <= {bound:g}{u}",
            "eq": f"= {bound:g}", "print": "printed"}[kind]


def report(all_runs: list[Run]) -> tuple[str, list[str]]:
    problems: list[str] = []
    by = {(r.bench, r.corner): r for r in all_runs}
    cpu_total = sum(r.cpu_s for r in all_runs)
    lines = [
        "# Crossings: each block's shortest bench beyond the three corners",
        "",
        "Generated by `tools/crossings.py` (`make crossings`) from the runs in",
        f"`build/crossings/`; do not edit by hand. Written {datetime.date.today().isoformat()}.",
        "",
        "Every figure here is from a nominal simulation (no mismatch), one run per bench",
        "and corner: `signoff sim tools/crossings.toml BENCH --corner C",
        "--samples 0 -j 1 --out build/crossings/BENCH/C`; the conversions add `--at temp=T`,",
        "their corner's own temperature (110 C at ff_hot_lv, 27 C at tt_vdda_lo and",
        "tt_vdda_hi). Below each table: the netlists that each run simulated.",
        "The specification's three corners are run again beside the crossings as the",
        "reference: a miss that they share is not a crossing's.",
        "",
        "| corner | process, temperature, supplies |",
        "|---|---|",
    ]
    lines += [f"| {c} | {CORNER_TEXT[c]} |" for c in NAMED + CROSSINGS + SPLIT_HOT]
    lines += [
        "",
        "Targets are the architecture's budgets (Budgets, Timing, Principle), the design",
        "review's findings and the specification's rows, as named in each table; where a",
        "bench's own band or a hand value is used, the table says so. A row of the",
        "specification set at one corner is shown at all of them as a reference.",
        "",
        "Not run here: switch_ron, comparator_offset (the mismatch runs, in their own",
        "document), wakeup, process (it sets its own process and supply), the array, dem,",
        "fine and the model (command benches with their own rows at the three corners).",
        "The block benches drive their controls from ideal sources",
        "at VDDA, so at tt_vdda_lo and tt_vdda_hi only the decks that take VDDD (the",
        "conversions and power-down) see the two supplies apart; power-down also runs with",
        "the two apart at its own corner (ff, 110 C): ff_hot_vddd_lo and ff_hot_vddd_hi.",
        "",
    ]
    misses: list[str] = []
    for bench, (what, corners) in BENCHES.items():
        lines += [f"## {bench}", "", what + ".", ""]
        head = "| figure | target or limit | " + " | ".join(corners) + " | source |"
        lines += [head, "|" + "---|" * (len(corners) + 3)]
        for figure, kind, bound, unit, source in TARGETS[bench]:
            cells, missed = [], []
            for corner in corners:
                run = by[(bench, corner)]
                if not run.ran:
                    cells.append("run failed")
                    continue
                if figure not in run.figures:
                    cells.append("missing")
                    problems.append(f"{bench} at {corner}: figure {figure} not printed")
                    continue
                value = run.figures[figure]
                ok = judge(kind, bound, value)
                if ok is False:
                    cells.append(f"**{fmt(value)} MISS**")
                    missed.append((corner, value))
                else:
                    cells.append(fmt(value))
            if missed:
                shared = [c for c in NAMED if c in corners and c in dict(missed)]
                crossed = [c for c, _ in missed if c not in NAMED]
                values = ", ".join(f"{c} {fmt(v)}" for c, v in missed)
                if shared:
                    why = (f"missed at the specification's corners too ({', '.join(shared)}): the block misses "
                           "it as it stands, not only at the crossings")
                else:
                    why = f"missed at the crossings only ({', '.join(crossed)})"
                misses.append(f"- {bench}.{figure}, against {bound_text(kind, bound, unit)} ({source}): "
                              f"{why}. Values ({unit or 'no unit'}): {values}.")
            unit_text = f" ({unit})" if unit and kind == "print" else ""
            lines.append(f"| {figure}{unit_text} | {bound_text(kind, bound, unit)} | " + " | ".join(cells)
                         + f" | {source} |")
        lines.append("")
        for corner in corners:
            run = by[(bench, corner)]
            for row in run.missed_rows:
                misses.append(f"- signoff, {bench} at {corner}: {row}.")
            if not run.ran:
                problems.append(f"{bench} at {corner}: signoff sim exit {run.rc}")
                misses.append(f"- {bench} at {corner}: the run failed (exit {run.rc}); see "
                              f"build/crossings/{bench}/{corner}.log.")
        cpu = sum(by[(bench, c)].cpu_s for c in corners) / 60
        lines.append(f"Runs: `build/crossings/{bench}/<corner>/`, {len(corners)} runs, {cpu:.1f} CPU-minutes.")
        kinds: dict[str, list[str]] = {}
        for c in corners:
            r = by[(bench, c)]
            drawn = (f"extracted from their layouts (Magic, capacitance only): {', '.join(r.extracted)}"
                     if r.extracted else "no block extracted")
            kinds.setdefault(f"{drawn}; signoff: {r.netlist or 'netlists not reported'}", []).append(c)
        for text, where in kinds.items():
            place = "At every corner" if len(where) == len(corners) > 1 else f"At {', '.join(where)}"
            lines.append(f"{place}: {text}.")
        lines.append("")
    lines += ["## Misses", ""]
    lines += misses if misses else ["None: every figure with a target meets it at every corner run."]
    if not any("at the crossings only" in m for m in misses):
        lines += ["", "No figure misses its target at a crossing while meeting it at the specification's "
                  "three corners."]
    lines += ["", "## Netlist versions", "",
              "The tree is shared and its blocks change while a run lasts: each run's netlists",
              "(build/crossings/BENCH/CORNER/netlists/) are hashed here (SHA-256, first ten digits).", ""]
    cells: dict[str, dict[str, list[str]]] = {}
    for r in all_runs:
        for cell, digest in r.versions.items():
            cells.setdefault(cell, {}).setdefault(digest, []).append(f"{r.bench}/{r.corner}")
    for cell in sorted(cells):
        groups = cells[cell]
        if len(groups) == 1:
            (digest, names), = groups.items()
            lines.append(f"- {cell}: one version, {digest}, in all {len(names)} runs that hold it.")
        else:
            lines.append(f"- {cell}: {len(groups)} versions; the figures of these runs are not of one circuit:")
            for digest, names in groups.items():
                lines.append(f"  - {digest}: {', '.join(names)}")
    lines += ["", f"The whole run: {len(all_runs)} simulations, {cpu_total / 60:.1f} CPU-minutes.", ""]
    return "\n".join(lines), problems


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", action="store_true", help="only write the document from existing runs")
    parser.add_argument("--jobs", "-j", type=int, default=2, help="simulations at once (1 to 3)")
    parser.add_argument("--rerun", default="", help="BENCH/CORNER,...: run only these again, then write the document")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs takes 1, 2 or 3")
    os.chdir(ROOT)
    all_runs = runs()
    if args.rerun:
        wanted = set(args.rerun.split(","))
        todo = [r for r in all_runs if f"{r.bench}/{r.corner}" in wanted]
        if len(todo) != len(wanted):
            parser.error(f"--rerun names runs that this script does not make: {args.rerun}")
        execute(todo, args.jobs)
    elif not args.report:
        execute(all_runs, args.jobs)
    for run in all_runs:
        read(run)
    text, problems = report(all_runs)
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)
    print(f"wrote {DOC}")
    for p in problems:
        print(f"error: {p}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
