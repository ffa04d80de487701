from pathlib import Path

import pytest

from mahclk import flow
from mahclk.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def without(text, fragment):
    return "\n".join(line for line in text.splitlines() if fragment not in line) + "\n"


# routing and antenna violations

def test_route_violations_takes_the_last_pass():
    assert flow.route_violations(case("flow_route.log")) == 3


def test_route_violations_of_an_unfinished_router_fail():
    with pytest.raises(FlowError, match="did not complete"):
        flow.route_violations(without(case("flow_route.log"), "DRT-0198"))


def test_route_violations_without_a_count_fail():
    with pytest.raises(FlowError, match="violation count"):
        flow.route_violations(without(case("flow_route.log"), "DRT-0199"))


def test_drc_entries_count_the_report():
    assert flow.drc_entries(case("flow_route_drc.rpt")) == 3


def test_drc_entries_of_a_clean_route():
    assert flow.drc_entries("") == 0


def test_drc_entries_of_an_unread_report_fail():
    with pytest.raises(FlowError, match="no violation"):
        flow.drc_entries("bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2\n")


def test_antenna_violations_take_the_last_check():
    assert flow.antenna_violations(case("flow_route.log")) == (1, 4)


@pytest.mark.parametrize("fragment", ["ANT-0002", "ANT-0001"])
def test_antenna_violations_without_a_check_fail(fragment):
    with pytest.raises(FlowError, match="antenna"):
        flow.antenna_violations(without(case("flow_route.log"), fragment))


# slack of one corner

def test_worst_slacks_keep_the_sign():
    assert flow.worst_slacks(case("flow_sta.log")) == (-12.345, 48.722)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 48.722\n", ""),
    ("worst slack max -12.345\n", ""),
    ("worst slack max -12.345\n", "worst slack max -12.345\nworst slack max 3.0\n"),
    ("worst slack max -12.345", "worst slack max nan"),
    ("worst slack min 48.722", "worst slack min INF"),
    ("worst slack min 48.722", "worst slack min 1e+30"),
    ("worst slack max -12.345", "worst slack max -12.3.45"),
    (" time 1ps", " time 1ns"),
    (" time 1ps\n", ""),
])
def test_worst_slacks_of_a_garbled_log_fail(old, new):
    text = case("flow_sta.log")
    assert old in text
    with pytest.raises(FlowError):
        flow.worst_slacks(text.replace(old, new))


# worse corner

def test_summary_takes_the_worse_corner_each_way():
    figures = flow.summary({"slow": (-5.0, 40.0), "fast": (300.0, 12.0)})
    assert figures["setup_slack_ps"] == -5.0
    assert figures["hold_slack_ps"] == 12.0
    assert figures["setup_slack_slow_ps"] == -5.0
    assert figures["hold_slack_fast_ps"] == 12.0


def test_summary_takes_the_worse_corner_swapped():
    figures = flow.summary({"slow": (300.0, 12.0), "fast": (-5.0, 40.0)})
    assert figures["setup_slack_ps"] == -5.0
    assert figures["hold_slack_ps"] == 12.0
    assert figures["setup_slack_fast_ps"] == -5.0
    assert figures["hold_slack_slow_ps"] == 12.0


def test_summary_without_a_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        flow.summary({"slow": (10.0, 10.0)})


# cells, area and power

def test_cell_usage_leaves_out_fill_and_tap():
    assert flow.cell_usage(case("flow_report.log")) == 7123 - 3910 - 258


def test_cell_usage_without_a_total_fails():
    with pytest.raises(FlowError, match="no total"):
        flow.cell_usage(without(case("flow_report.log"), "Total"))


def test_cell_usage_with_a_wrong_total_fails():
    with pytest.raises(FlowError, match="sum"):
        flow.cell_usage(case("flow_report.log").replace("7123", "7124"))


def test_cell_usage_without_a_report_fails():
    with pytest.raises(FlowError, match="cell type"):
        flow.cell_usage("Design area 346 um^2 44% utilization.\n")


def test_design_area():
    assert flow.design_area(case("flow_report.log")) == (346.0, 44.0)


def test_design_area_missing_fails():
    with pytest.raises(FlowError, match="design area"):
        flow.design_area(without(case("flow_report.log"), "Design area"))


def test_corner_power_in_milliwatts():
    power = flow.corner_power(case("flow_finish.rpt"))
    assert power["slow"] == pytest.approx(0.710)
    assert power["fast"] == pytest.approx(1.14)


def test_corner_power_without_a_corner_fails():
    text = case("flow_finish.rpt")
    with pytest.raises(FlowError, match="fast"):
        flow.corner_power(text[:text.index("Corner: fast")])


def test_corner_power_without_a_total_fails():
    with pytest.raises(FlowError, match="total power at slow"):
        flow.corner_power(case("flow_finish.rpt").replace("Total                  3.66e-04", "Sum 3.66e-04"))


def test_corner_power_without_its_section_fails():
    with pytest.raises(FlowError, match="report_power"):
        flow.corner_power(case("flow_finish.rpt").replace("finish report_power", "finish report_wns"))


# the flow's own variables

def test_printed_variables():
    text = "SLOW_LIB_FILES: /lib/a_SS.lib /lib/b_SS.lib\nFAST_LIB_FILES: /lib/a_FF.lib\n"
    assert flow.printed_variables(text) == {"SLOW_LIB_FILES": ["/lib/a_SS.lib", "/lib/b_SS.lib"],
                                            "FAST_LIB_FILES": ["/lib/a_FF.lib"]}


def test_printed_variables_empty_fail():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow.printed_variables("SLOW_LIB_FILES: /lib/a_SS.lib\nFAST_LIB_FILES: \n")


# reason of a failed run

def test_failure_line_names_the_first_error():
    text = ("make[1]: Entering directory '/opt/orfs/flow'\n"
            "[INFO DPL-0001] Placed 2955 instances\n"
            "[ERROR DPL-0036] Detailed placement failed.\n"
            "Error: detail_place.tcl, 58 DPL-0036\n"
            "make[1]: *** [Makefile:520: do-3_5_place_dp] Error 1\n"
            "make[1]: Leaving directory '/opt/orfs/flow'\n")
    assert flow.failure_line(text) == "[ERROR DPL-0036] Detailed placement failed."


def test_failure_line_without_an_error_takes_the_last_line():
    assert flow.failure_line("Killed\nmake: Leaving directory '/opt/orfs/flow'\n") == "Killed"
