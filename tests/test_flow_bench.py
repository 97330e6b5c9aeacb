import importlib.util
import json
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CORNERS_TEXT = """corner slow setup_slack_ps 12.345 hold_slack_ps 38.102
corner fast setup_slack_ps 165.539 hold_slack_ps 14.830
"""

FINISH = {
    "finish__timing__drv__setup_violation_count": 0,
    "finish__timing__drv__hold_violation_count": 0,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 0,
    "finish__timing__drv__max_fanout": 0,
    "finish__timing__setup__ws": 12.3451,
    "finish__timing__hold__ws": 14.8301,
    "finish__design__instance__count__stdcell": 5670,
    "finish__design__instance__area__stdcell": 656.362,
}

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}

DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 4.2 ) - ( 10.2, 4.3 ) on Layer M2
violation type: EOL
	srcs: net7
	bbox = ( 3.0, 1.0 ) - ( 3.1, 1.1 ) on Layer M3
"""

SDC = """create_clock -name sym_clk -period 500.0000 [get_ports {sym_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def flow_tree(tmp_path, corners=CORNERS_TEXT, finish=None, route=None, drc="", sdc=SDC):
    texts = {
        ("reports", "6_corners.rpt"): corners,
        ("logs", "6_report.json"): json.dumps(FINISH if finish is None else finish),
        ("logs", "5_2_route.json"): json.dumps(ROUTE if route is None else route),
        ("reports", "5_route_drc.rpt"): drc,
        ("results", "6_final.sdc"): sdc,
    }
    for (kind, name), text in texts.items():
        folder = tmp_path / kind / flow.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return tmp_path


# corner report

def test_corner_slacks_of_a_known_report():
    assert flow.corner_slacks(CORNERS_TEXT) == {"slow": (12.345, 38.102), "fast": (165.539, 14.83)}


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_slack_ps 12.3 hold_slack_ps 38.1\n",
    CORNERS_TEXT + "corner slow setup_slack_ps 1.0 hold_slack_ps 1.0\n",
    CORNERS_TEXT.replace("hold_slack_ps 14.830", "hold_slack_ps INF"),
    CORNERS_TEXT + "worst slack max -70.14\n",
    CORNERS_TEXT.replace("fast", "typical"),
])
def test_garbled_corner_reports_fail(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


# worst of the corners

def test_worst_picks_the_worse_in_both_orders():
    assert flow.worst([-70.1, 165.5]) == -70.1
    assert flow.worst([165.5, -70.1]) == -70.1
    with pytest.raises(flow.FlowError):
        flow.worst([])


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_figures_take_the_worse_corner_for_setup_and_hold(tmp_path, order):
    lines = ["corner slow setup_slack_ps -31.000 hold_slack_ps 38.000",
             "corner fast setup_slack_ps 165.000 hold_slack_ps 14.000"]
    if order == "fast first":
        lines.reverse()
    finish = dict(FINISH, **{"finish__timing__setup__ws": -31.0, "finish__timing__hold__ws": 14.0})
    lines = flow.figures(flow_tree(tmp_path, corners="\n".join(lines) + "\n", finish=finish))
    assert lines["setup_slack_ns"] == "-0.0310"
    assert lines["hold_slack_ns"] == "0.0140"
    assert lines["setup_slack_slow_ns"] == "-0.0310"
    assert lines["hold_slack_fast_ns"] == "0.0140"


def test_figures_of_a_known_flow(tmp_path):
    assert flow.figures(flow_tree(tmp_path)) == {
        "setup_slack_ns": "0.0123",
        "hold_slack_ns": "0.0148",
        "setup_slack_slow_ns": "0.0123",
        "hold_slack_slow_ns": "0.0381",
        "setup_slack_fast_ns": "0.1655",
        "hold_slack_fast_ns": "0.0148",
        "violations": "0",
        "route_violations": "0",
        "timing_violations": "0",
        "electrical_violations": "0",
        "derate_pct": "5.000",
        "cells": "5670",
        "area_um2": "656.4",
    }


def test_violations_add_routing_timing_and_electrical(tmp_path):
    finish = dict(FINISH, **{"finish__timing__drv__setup_violation_count": 3,
                             "finish__timing__drv__max_slew": 4})
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 2,
                           "detailedroute__antenna__violating__nets": 1})
    lines = flow.figures(flow_tree(tmp_path, finish=finish, route=route, drc=DRC_TWO))
    assert (lines["route_violations"], lines["timing_violations"], lines["electrical_violations"]) == ("3", "3", "4")
    assert lines["violations"] == "10"


# route report

def test_drc_count_of_a_known_report():
    assert flow.drc_count(DRC_TWO) == 2
    assert flow.drc_count("") == 0


def test_a_drc_report_that_disagrees_with_the_router_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="DRC report"):
        flow.figures(flow_tree(tmp_path, drc=DRC_TWO))


# derate

def test_derate_of_the_flows_sdc():
    assert flow.derate_percent(SDC) == 5.0


def test_derate_takes_the_smaller_side():
    assert flow.derate_percent("set_timing_derate -early 0.9750\nset_timing_derate -late 1.0500\n") == 2.5
    assert flow.derate_percent("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0250\n") == 2.5


def test_derate_the_wrong_way_is_negative():
    assert flow.derate_percent("set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n") == -5.0


def test_derate_left_out_of_nets_or_clocks_counts_as_none():
    cells_only = "set_timing_derate -cell_delay -early 0.95\nset_timing_derate -cell_delay -late 1.05\n"
    assert flow.derate_percent(cells_only) == 0.0
    data_only = "set_timing_derate -data -early 0.95\nset_timing_derate -data -late 1.05\n"
    assert flow.derate_percent(data_only) == 0.0
    split = ("set_timing_derate -cell_delay -early 0.95\nset_timing_derate -net_delay -early 0.95\n"
             "set_timing_derate -cell_delay -late 1.05\nset_timing_derate -net_delay -late 1.05\n")
    assert flow.derate_percent(split) == 5.0
    assert flow.derate_percent("create_clock -period 500 [get_ports sym_clk]\n") == 0.0


def test_derate_on_some_cells_only_is_not_the_designs():
    text = SDC.replace("-early 0.9500", "-early 0.9500 [get_cells {u1}]")
    assert flow.derate_percent(text) == 0.0


@pytest.mark.parametrize("line", [
    "set_timing_derate -early",
    "set_timing_derate -early x0.95",
    "set_timing_derate 0.95",
    "set_timing_derate -early -late 0.95",
    "set_timing_derate -early -sideways 0.95",
])
def test_garbled_derates_fail(line):
    with pytest.raises(flow.FlowError):
        flow.derate_percent(line + "\n")


# missing or garbled reports

@pytest.mark.parametrize("kind, name", [
    ("reports", "6_corners.rpt"),
    ("logs", "6_report.json"),
    ("logs", "5_2_route.json"),
    ("reports", "5_route_drc.rpt"),
    ("results", "6_final.sdc"),
])
def test_a_missing_report_fails(tmp_path, kind, name):
    work = flow_tree(tmp_path)
    (work / kind / flow.STAGE / name).unlink()
    with pytest.raises(flow.FlowError, match="no report"):
        flow.figures(work)


def test_a_metrics_file_without_a_figure_fails(tmp_path):
    finish = {key: value for key, value in FINISH.items() if key != "finish__timing__drv__hold_violation_count"}
    with pytest.raises(flow.FlowError, match="hold_violation_count"):
        flow.figures(flow_tree(tmp_path, finish=finish))
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.metrics("{finish", flow.FINISH_KEYS, "6_report.json")


def test_corners_that_disagree_with_the_flows_metrics_fail(tmp_path):
    finish = dict(FINISH, **{"finish__timing__setup__ws": 24.69})
    with pytest.raises(flow.FlowError, match="worst setup"):
        flow.figures(flow_tree(tmp_path, finish=finish))
