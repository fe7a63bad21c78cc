import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow"
STAGE = Path("sky130hd") / "wilrom_seq" / "base"
PLACES = {
    "6_report.json": "logs",
    "5_2_route.json": "logs",
    "6_corner_slack.rpt": "reports",
    "6_finish.rpt": "reports",
    "6_final.sdc": "results",
    "6_final.v": "results",
}


@pytest.fixture
def work(tmp_path):
    for name, folder in PLACES.items():
        target = tmp_path / folder / STAGE
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASE / name, target / name)
    return tmp_path


def path(work, name):
    return work / PLACES[name] / STAGE / name


def edit(work, name, old, new):
    target = path(work, name)
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new))


def slack_report(work, slow_setup, fast_setup, slow_hold, fast_hold):
    path(work, "6_corner_slack.rpt").write_text(
        f"slow setup {slow_setup}\nslow hold {slow_hold}\nfast setup {fast_setup}\nfast hold {fast_hold}\n"
    )
    edit(work, "6_report.json", "598.604", str(min(slow_setup, fast_setup)))
    edit(work, "6_report.json", "0.172667", str(min(slow_hold, fast_hold)))


def test_known_run_reads_as_printed(work):
    assert flow_figures.figures(work) == {
        "setup_slack_ns": "598.6035",
        "hold_slack_ns": "0.1727",
        "route_violations": "0",
        "derate_percent": "5",
        "power_uw": "5.32",
        "cells": "7",
        "flops": "2",
        "latches": "1",
        "clock_buffers": "1",
        "delay_buffers": "1",
    }


def test_cells_counted_by_type(work):
    edit(work, "6_final.v", " sky130_fd_sc_hd__inv_1 _2_", " sky130_fd_sc_hd__dfrtp_1 \\extra  (.D(Q), .Q(), .RESET_B(EN), .CLK(CLK));\n"
         " sky130_fd_sc_hd__inv_1 _2_")
    found = flow_figures.figures(work)
    assert (found["cells"], found["flops"], found["latches"]) == ("8", "3", "1")


def test_netlist_without_cells_fails(work):
    path(work, "6_final.v").write_text("module wilrom_seq (CLK);\n input CLK;\nendmodule\n")
    with pytest.raises(FigureError, match="no standard cell"):
        flow_figures.figures(work)


@pytest.mark.parametrize("slow, fast", [(0.3, 0.8), (0.8, 0.3)])
def test_worst_hold_of_either_corner(work, slow, fast):
    slack_report(work, 600.0, 601.0, slow, fast)
    assert flow_figures.figures(work)["hold_slack_ns"] == "0.3000"


@pytest.mark.parametrize("slow, fast", [(-1.5, 2.5), (2.5, -1.5)])
def test_worst_setup_of_either_corner(work, slow, fast):
    slack_report(work, slow, fast, 0.5, 0.6)
    assert flow_figures.figures(work)["setup_slack_ns"] == "-1.5000"


def test_missing_corner_fails(work):
    edit(work, "6_corner_slack.rpt", "fast hold 0.17266710772127938\n", "")
    with pytest.raises(FigureError, match="no hold slack at fast"):
        flow_figures.figures(work)


def test_missing_route_count_fails(work):
    edit(work, "5_2_route.json", '\t"detailedroute__route__drc_errors": 0,\n', "")
    with pytest.raises(FigureError, match="drc_errors"):
        flow_figures.figures(work)


def test_missing_derate_fails(work):
    edit(work, "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FigureError, match="-late"):
        flow_figures.figures(work)


def test_missing_report_fails(work):
    path(work, "6_finish.rpt").unlink()
    with pytest.raises(FigureError):
        flow_figures.figures(work)


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("6_corner_slack.rpt", "slow setup 598.6035090376042", "slow setup 598.6O35"),
        ("6_corner_slack.rpt", "fast hold 0.17266710772127938", "fast hold inf"),
        ("5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "none"'),
        ("6_final.sdc", "-early 0.9500", "-early 0.95OO"),
        ("6_finish.rpt", "5.32e-06 100.0%", "5.3?e-06 100.0%"),
    ],
)
def test_garbled_value_fails(work, name, old, new):
    edit(work, name, old, new)
    with pytest.raises(FigureError):
        flow_figures.figures(work)


def test_slack_apart_from_flow_metric_fails(work):
    edit(work, "6_report.json", "0.172667", "0.272667")
    with pytest.raises(FigureError, match="hold slack"):
        flow_figures.figures(work)


def test_unequal_derates_fail(work):
    edit(work, "6_final.sdc", "-late 1.0500", "-late 1.1000")
    with pytest.raises(FigureError, match="differ"):
        flow_figures.figures(work)


def test_failure_exits_non_zero_and_prints_nothing(work, capsys):
    path(work, "6_corner_slack.rpt").write_text("")
    assert flow_figures.main(["flow_figures.py", str(work)]) == 1
    assert capsys.readouterr().out == ""
