"""flow: the SAR logic through the kit's stock OpenROAD flow (ORFS, sky130hd).

Command bench (its rows run at tt; the routed layout depends on no simulation
corner). It runs ORFS's `make finish` and `make drc` on flow/config.mk, one thread, inside
$SIGNOFF_DIR/orfs (emptied first), then times the final database at each corner
in OpenROAD (flow/sta.tcl): that corner's Liberty alone, the project's derated
SDC (flow/sar_logic.sdc), propagated clocks, the flow's own RCX extraction.
The corners: slow and fast, the flow's own (SLOW_LIB_FILES, FAST_LIB_FILES),
and ffcold (FFCOLD_LIB_FILES, the kit's ff -40 C 1.95 V Liberty), where hold is
shortest.

Figures:
  setup_slow_ns, hold_slow_ns, slack_slow_ns (the worse of the two), and the
  same at the fast corner; setup_ffcold_ns and hold_ffcold_ns;
  ctrl_spread_slow_ns and ctrl_spread_fast_ns (latest
  less earliest arrival of SAMP, H, VL and VP after the CLK rise, derates and
  both edges included: a bound on their skew at the ordered release);
  max_slew_violators, max_cap_violators, max_fanout_violators (OpenSTA's counts
  of pins past the Liberty's and the SDC's design rules, the most at any of
  the three corners; each corner's count is printed too);
  drc_violations (the detailed router's final count); antenna_violations and
  antenna_pins (the flow's last check_antennas on the routed design);
  gds_drc_violations (the platform's KLayout deck, ORFS's `make drc`, on the
  final GDS: the items of its report database, which must list the deck's
  rules and agree with the flow's own count); cells
  (instances without fill and tap cells), area_um2 (the flow's design area:
  standard cells and taps), die_area_um2; flow_cpu_s (CPU seconds of the flow
  and the timing runs).

Exits non-zero when the flow or a timing run fails, a report is missing, or a
line it needs can't be read.
"""

from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sar_logic.sdc"
STA_TCL = ROOT / "flow" / "sta.tcl"
PLATFORM, NICK = "sky130hd", "melsense_sar_logic"   # as flow/config.mk sets them
CORNERS = ("slow", "fast", "ffcold")
SETUP_HOLD_CORNERS = ("slow", "fast")               # slack_CORNER_ns, the locked rows
RULES = (("slew", "max slew"), ("cap", "max capacitance"), ("fanout", "max fanout"))
CONTROLS = 27                                        # SAMP, H[9:0], VL[9:0], VP[9:4]


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or can't be read."""


# ---- Report reading ----------------------------------------------------------

def _last(pattern: str, text: str, what: str) -> re.Match:
    hits = list(re.finditer(pattern, text, re.M))
    if not hits:
        raise FlowError(f"no {what} found")
    return hits[-1]


def worst_slack(text: str) -> tuple[float, float]:
    """(setup, hold) from OpenSTA's 'worst slack max X' and 'worst slack min X', each exactly once."""
    out = []
    for kind in ("max", "min"):
        hits = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(hits)}")
        try:
            out.append(float(hits[0]))
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {hits[0]!r}") from None
    return out[0], out[1]


def control_spread(text: str) -> float:
    """Latest late arrival less earliest early arrival over the control ports, from the end-format tables."""
    spans = {}
    for kind in ("min_delay/hold", "max_delay/setup"):
        m = re.search(rf"^{kind} group CLK\n\n.*?\n-+\n((?:\S+ \(output\)\s+\S+\s+\S+\s+\S+ \((?:MET|VIOLATED)\)\n)+)",
                      text, re.M | re.S)
        if not m:
            raise FlowError(f"no {kind} table of the control ports")
        spans[kind] = [float(line.split()[3]) for line in m.group(1).splitlines()]
    if {len(v) for v in spans.values()} != {CONTROLS}:
        raise FlowError(f"the control tables list {[len(v) for v in spans.values()]} ports, not {CONTROLS}")
    return max(spans["max_delay/setup"]) - min(spans["min_delay/hold"])


def violators(text: str) -> dict[str, int]:
    """{slew, cap, fanout}: design-rule violators from flow/sta.tcl's log.

    Each count is read from its one 'max ... violators N' line and must equal the
    rows marked VIOLATED in that rule's table of report_check_types (a table that
    OpenSTA prints only when the count is not zero).
    """
    listed: dict[str, int] = {}
    current = None
    for line in text.splitlines():
        head = re.fullmatch(r"(max slew|max capacitance|max fanout)\s*", line)
        if head:
            if head.group(1) in listed:
                raise FlowError(f"two '{head.group(1)}' tables")
            current = head.group(1)
            listed[current] = 0
        elif re.match(r"(max \w+ violators|worst slack|Startpoint:|\S+ group )", line):
            current = None
        elif current and line.rstrip().endswith("(VIOLATED)"):
            listed[current] += 1
    out = {}
    for key, words in RULES:
        hits = re.findall(rf"^{words} violators (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise FlowError(f"expected one '{words} violators' line, found {len(hits)}")
        if not re.fullmatch(r"\d+", hits[0]):
            raise FlowError(f"{words} violators is not a count: {hits[0]!r}")
        out[key] = int(hits[0])
        if listed.get(words, 0) != out[key]:
            raise FlowError(f"{words}: {out[key]} violators counted, {listed.get(words, 0)} listed")
    return out


def drc_log_done(text: str) -> None:
    """KLayout's DRC log (6_drc.log) must end with its report written and hold no error."""
    bad = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if bad:
        raise FlowError("KLayout DRC: " + "; ".join(bad[:5]))
    if not re.search(r"^Writing report database: ", text, re.M) or not re.search(r"^Total elapsed: ", text, re.M):
        raise FlowError("KLayout DRC log does not show the report written and the run finished")


def clean_log(text: str, what: str) -> None:
    """A timing run whose log warns or errs (an SDC line that matched nothing, say) is not read."""
    bad = [line for line in text.splitlines() if re.search(r"warning|error", line, re.I)]
    if bad:
        raise FlowError(f"{what}: " + "; ".join(bad[:5]))


def drc_count(route_log: str, drc_report: str) -> int:
    """The detailed router's last 'Number of violations = N' (DRT-0199), checked against its DRC report."""
    n = int(_last(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log,
                  "detailed-route violation count (DRT-0199)").group(1))
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != n:
        raise FlowError(f"router log says {n} violations, its DRC report lists {listed}")
    return n


def gds_drc_count(count_report: str) -> int:
    """The flow's KLayout DRC count (6_drc_count.rpt: one integer, the markers in 6_drc.lyrdb)."""
    m = re.fullmatch(r"\s*(\d+)\s*", count_report)
    if not m:
        raise FlowError(f"unreadable KLayout DRC count: {count_report[:40]!r}")
    return int(m.group(1))


def gds_drc_items(lyrdb: str) -> int:
    """Markers in KLayout's report database (6_drc.lyrdb): the items, each with its rule among the categories.

    A database that is not XML, lists no rules (the deck did not run) or holds an
    item of a rule it does not list is refused.
    """
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as e:
        raise FlowError(f"KLayout DRC report is not readable XML: {e}") from None
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report's root is <{root.tag}>, not <report-database>")
    rules = {c.findtext("name") for c in root.iter("category")}
    if not rules:
        raise FlowError("KLayout DRC report lists no rules: the deck did not run")
    items = root.find("items")
    if items is None:
        raise FlowError("KLayout DRC report has no <items> section")
    n = 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise FlowError(f"KLayout DRC item of an unlisted rule {rule!r}")
        n += 1
    return n


def antenna_count(route_log: str) -> tuple[int, int]:
    """(nets, pins) from the flow's last check_antennas (ANT-0002, ANT-0001) in the routing log."""
    nets = _last(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "antenna net count (ANT-0002)")
    pins = _last(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log, "antenna pin count (ANT-0001)")
    if pins.start() < nets.start():
        raise FlowError("antenna pin count does not follow the last net count")
    return int(nets.group(1)), int(pins.group(1))


def cell_usage(report_log: str) -> tuple[int, float]:
    """(instances without fill and tap cells, design area um^2) from the final report's log."""
    table = _last(r"^Cell type report:\s+Count\s+Area\s*\n((?:[ \t]+\S.*\n)+)", report_log,
                  "cell type report").group(1)
    rows = {}
    for line in table.splitlines():
        m = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+([\d.]+)\s*", line)
        if not m:
            raise FlowError(f"unreadable cell type row: {line!r}")
        rows[m.group(1)] = int(m.group(2))
    if "Total" not in rows:
        raise FlowError("cell type report has no Total row")
    cells = rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)
    area = float(_last(r"^Design area ([\d.]+) um\^2", report_log, "design area").group(1))
    return cells, area


def die_area(def_text: str) -> float:
    """Die area in um^2 from a DEF's DIEAREA rectangle and its database units."""
    dbu = int(_last(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, "DEF units").group(1))
    m = _last(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, "DEF die area")
    x0, y0, x1, y1 = (int(v) for v in m.groups())
    return (x1 - x0) * (y1 - y0) / dbu**2


# ---- Running -------------------------------------------------------------------

def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path.read_text(errors="replace")


def run(cmd: list[str], log: Path, env: dict) -> None:
    with log.open("w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=log.parent).returncode
    if rc != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{cmd[0]} exited {rc}; see {log}\n{tail}")


def main() -> int:
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home)   # yosys's abc hangs under a long TMPDIR
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_HOME={flow_home}", "NUM_CORES=1"]

    run(make + ["finish"], work / "make.log", env)
    run(make + ["drc"], work / "drc.log", env)         # the platform's KLayout deck on the final GDS
    libs = {}
    for line in subprocess.run(make + ["-s"] + [f"print-{c.upper()}_LIB_FILES" for c in CORNERS], env=env,
                               capture_output=True, text=True, check=True).stdout.splitlines():
        m = re.fullmatch(r"(\w+)_LIB_FILES: (\S+)", line.strip())
        if m and m.group(1).lower() in CORNERS:
            libs[m.group(1).lower()] = m.group(2)
    if set(libs) != set(CORNERS) or not all(Path(f).is_file() for f in libs.values()):
        raise FlowError(f"could not read the corners' Liberty from {CONFIG}: {libs}")

    results = work / "results" / PLATFORM / NICK / "base"
    reports = work / "reports" / PLATFORM / NICK / "base"
    logs = work / "logs" / PLATFORM / NICK / "base"
    figures = {}
    for corner in CORNERS:
        sta_env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_LIB=libs[corner], FLOW_SDC=str(SDC))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA_TCL)], log, sta_env)
        text = read(log)
        clean_log(text, log.name)
        setup, hold = worst_slack(text)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        if corner in SETUP_HOLD_CORNERS:
            figures[f"slack_{corner}_ns"] = min(setup, hold)
            figures[f"ctrl_spread_{corner}_ns"] = control_spread(text)
        for key, count in violators(text).items():
            figures[f"max_{key}_violators_{corner}"] = count
    for key, _ in RULES:
        figures[f"max_{key}_violators"] = max(figures[f"max_{key}_violators_{c}"] for c in CORNERS)

    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")          # the flow's final antenna check must have run
    figures["drc_violations"] = drc_count(route_log, read(reports / "5_route_drc.rpt"))
    figures["antenna_violations"], figures["antenna_pins"] = antenna_count(route_log)
    drc_log_done(read(logs / "6_drc.log"))
    items = gds_drc_items(read(reports / "6_drc.lyrdb"))
    counted = gds_drc_count(read(reports / "6_drc_count.rpt"))
    if counted != items:
        raise FlowError(f"KLayout DRC: the flow counted {counted} markers, its report database holds {items}")
    figures["gds_drc_violations"] = items
    figures["cells"], figures["area_um2"] = cell_usage(read(logs / "6_report.log"))
    figures["die_area_um2"] = die_area(read(results / "6_final.def"))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["flow_cpu_s"] = ru.ru_utime + ru.ru_stime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, subprocess.CalledProcessError, OSError) as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
