"""Report reading of the flow bench (benches/flow.py) on excerpts with known answers.

The excerpts in tests/cases/flow/ come from one run of the flow; each states
its answer in its first lines. A report that is garbled, cut short or missing
must raise, never read as zero.
"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ---- Timing -------------------------------------------------------------------

def test_worst_slack_known_answer():
    assert flow.worst_slack(case("sta_slow.log")) == (8.0923, 0.4244)


def test_control_spread_known_answer():
    assert flow.control_spread(case("sta_slow.log")) == pytest.approx(3.6398 - 2.6064, abs=1e-9)


def test_worst_slack_negative_is_read():
    text = case("sta_slow.log").replace("worst slack min 0.4244", "worst slack min -0.0312")
    assert flow.worst_slack(text) == (8.0923, -0.0312)


@pytest.mark.parametrize("edit", [
    ("worst slack max 8.0923\n", ""),                      # line missing
    ("worst slack min 0.4244", "worst slack min INF?"),    # not a number
    ("worst slack max 8.0923\n", "worst slack max 8.0923\nworst slack max 1.0\n"),  # two answers
])
def test_worst_slack_garbled_raises(edit):
    with pytest.raises(FlowError):
        flow.worst_slack(case("sta_slow.log").replace(*edit))


def test_control_spread_short_table_raises():
    text = case("sta_slow.log").replace("SAMP (output)", "SAMP (input)")
    with pytest.raises(FlowError):
        flow.control_spread(text)


def test_timing_log_with_a_warning_is_refused():
    text = case("sta_slow.log") + "Warning: sar_logic.sdc line 40, port 'VQ[*]' not found.\n"
    with pytest.raises(FlowError):
        flow.clean_log(text, "sta_slow.log")
    flow.clean_log(case("sta_slow.log"), "sta_slow.log")


# ---- Routing DRC and antennas ----------------------------------------------------

def test_drc_count_last_iteration_and_empty_report():
    assert flow.drc_count(case("route.log"), "") == 0


def test_drc_count_with_violations_listed():
    assert flow.drc_count(case("route_two.log"), case("drc_two.rpt")) == 2


def test_drc_count_log_and_report_disagree_raises():
    with pytest.raises(FlowError):
        flow.drc_count(case("route_two.log"), "")


def test_drc_count_missing_line_raises():
    with pytest.raises(FlowError):
        flow.drc_count("[INFO DRT-0195] Start 3rd guides tiles iteration.\n", "")


def test_antenna_count_takes_the_last_check():
    assert flow.antenna_count(case("route.log")) == (0, 0)
    assert flow.antenna_count(case("route_two.log")) == (1, 1)


def test_antenna_count_missing_raises():
    text = "\n".join(l for l in case("route.log").splitlines() if "ANT-" not in l)
    with pytest.raises(FlowError):
        flow.antenna_count(text)


# ---- Cells and area ----------------------------------------------------------------

def test_cell_usage_known_answer():
    assert flow.cell_usage(case("report.log")) == (903 - 593 - 75, 2606.0)


def test_cell_usage_garbled_row_raises():
    text = case("report.log").replace("Inverter                                  9", "Inverter   nine")
    with pytest.raises(FlowError):
        flow.cell_usage(text)


def test_cell_usage_without_total_or_area_raises():
    with pytest.raises(FlowError):
        flow.cell_usage(case("report.log").replace("  Total", "  Sum"))
    with pytest.raises(FlowError):
        flow.cell_usage(case("report.log").replace("Design area", "Core area"))


def test_die_area_known_answer():
    assert flow.die_area(case("final.def")) == pytest.approx(86.485**2)


def test_die_area_missing_raises():
    with pytest.raises(FlowError):
        flow.die_area(case("final.def").replace("DIEAREA", "COMPONENTS"))


def test_missing_report_raises(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "5_2_route.log")


def test_gds_drc_count():
    assert flow.gds_drc_count("0\n") == 0
    assert flow.gds_drc_count("12\n") == 12
    for garbled in ("", "12 13\n", "grep: no such file\n"):
        with pytest.raises(FlowError):
            flow.gds_drc_count(garbled)


# ---- Design rules: max slew, capacitance, fanout ------------------------------------

def test_violators_known_answer():
    # three unequal counts: a swapped rule reads wrong
    assert flow.violators(case("sta_rules.log")) == {"slew": 3, "cap": 2, "fanout": 7}


@pytest.mark.parametrize("edit", [
    ("max fanout violators 7\n", ""),                                  # count line missing
    ("max slew violators 3", "max slew violators three"),              # not a count
    ("max capacitance violators 2\n", "max capacitance violators 2\nmax capacitance violators 2\n"),
    ("max slew violators 3", "max slew violators 2"),                  # count and table disagree
    ("place104/X                               15     16        (VIOLATED)\n", ""),   # a row cut out
])
def test_violators_garbled_raises(edit):
    text = case("sta_rules.log")
    assert edit[0] in text
    with pytest.raises(FlowError):
        flow.violators(text.replace(*edit, 1))


def test_violators_zero_needs_no_table():
    text = "max slew violators 0\nmax capacitance violators 0\nmax fanout violators 0\n"
    assert flow.violators(text) == {"slew": 0, "cap": 0, "fanout": 0}


# ---- KLayout DRC on the final GDS -----------------------------------------------------

def test_gds_drc_items_known_answer():
    assert flow.gds_drc_items(case("drc_two.lyrdb")) == 2
    assert flow.gds_drc_items(case("drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("edit", [
    ("</report-database>", ""),                                        # cut short: not XML
    ("<name>m1.1</name>", "<name>m1.x</name>"),                        # item of an unlisted rule
    (" <items>", " <things>"),                                         # no items section
])
def test_gds_drc_items_garbled_raises(edit):
    text = case("drc_two.lyrdb")
    assert edit[0] in text
    with pytest.raises(FlowError):
        flow.gds_drc_items(text.replace(*edit))


def test_gds_drc_items_without_rules_raises():
    text = re.sub(r"<categories>.*</categories>", "<categories>\n </categories>", case("drc_clean.lyrdb"), flags=re.S)
    with pytest.raises(FlowError):
        flow.gds_drc_items(text)


def test_drc_log_done():
    flow.drc_log_done(case("drc.log"))
    with pytest.raises(FlowError):
        flow.drc_log_done(case("drc.log").replace("Writing report database", "Reading report database"))
    with pytest.raises(FlowError):
        flow.drc_log_done(case("drc.log") + "ERROR: In sky130hd.lydrc:80: undefined layer\n")
    with pytest.raises(FlowError):
        flow.drc_log_done("")
