"""tools/flow_report.py: the flow bench's figures from an ORFS run folder, made here as ORFS writes it."""

import json
import os

import pytest

import flow_report
from wrdata import MeasureError

FINISH = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max {setup}

Startpoint: a (rising edge-triggered flip-flop clocked by chip)
Path Type: min
Corner: fast
  0.12   slack (MET)

Startpoint: CHIP (clock source 'chip')
Path Type: max
Corner: slow
  0.77   slack (MET)
"""

DRC = """violation type: Short
	srcs: net1 net2
	bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
violation type: Metal2 spacing
	srcs: net3
	bbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer Metal2
"""


def make_run(root, setup=0.768647, hold=0.123261, drc_metric=2, drc_text=DRC, finish=None, drop=None):
    logs = root / "logs" / "ihp-sg13g2" / "lira_seq" / "base"
    reports = root / "reports" / "ihp-sg13g2" / "lira_seq" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 40,
                                                     "detailedroute__route__drc_errors": drc_metric}))
    final = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold, "finish__timing__setup__tns": 0,
             "finish__timing__hold__tns": -0.5, "finish__timing__drv__max_slew": 1, "finish__timing__drv__max_cap": 0,
             "finish__timing__drv__max_fanout": 2}
    if drop:
        del final[drop]
    (logs / "6_report.json").write_text(json.dumps(final))
    (reports / "5_route_drc.rpt").write_text(drc_text)
    (reports / "6_finish.rpt").write_text(finish if finish is not None else FINISH.format(setup=f"{setup:.2f}"))
    return str(root)


def test_known_run(tmp_path):
    figures = flow_report.figures(make_run(tmp_path))
    assert figures == {"route_violations": 2, "setup_slack_ns": 0.768647, "hold_slack_ns": 0.123261,
                       "setup_tns_ns": 0.0, "hold_tns_ns": -0.5, "drv_violations": 3}


def test_negative_slack_kept(tmp_path):
    figures = flow_report.figures(make_run(tmp_path, setup=-0.31, hold=-0.02))
    assert figures["setup_slack_ns"] == -0.31 and figures["hold_slack_ns"] == -0.02


def test_clean_route(tmp_path):
    assert flow_report.figures(make_run(tmp_path, drc_metric=0, drc_text=""))["route_violations"] == 0


def test_drc_report_disagrees(tmp_path):
    with pytest.raises(MeasureError):
        flow_report.figures(make_run(tmp_path, drc_metric=0))


def test_finish_report_disagrees(tmp_path):
    with pytest.raises(MeasureError):
        flow_report.figures(make_run(tmp_path, finish=FINISH.format(setup="0.19")))


def test_one_corner_only_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow_report.figures(make_run(tmp_path, finish=FINISH.format(setup="0.77").replace("Corner: fast", "Corner: slow")))


@pytest.mark.parametrize("drop", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_metric_fails(tmp_path, drop):
    with pytest.raises(MeasureError):
        flow_report.figures(make_run(tmp_path, drop=drop))


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "5_route_drc.rpt", "6_finish.rpt"])
def test_missing_file_fails(tmp_path, name):
    root = make_run(tmp_path)
    for folder in ("logs", "reports"):
        path = os.path.join(root, folder, "ihp-sg13g2", "lira_seq", "base", name)
        if os.path.exists(path):
            os.remove(path)
    with pytest.raises(MeasureError):
        flow_report.figures(root)


def test_garbled_json_fails(tmp_path):
    root = make_run(tmp_path)
    with open(os.path.join(root, "logs", "ihp-sg13g2", "lira_seq", "base", "6_report.json"), "w") as handle:
        handle.write('{"finish__timing__setup__ws": 0.7')
    with pytest.raises(MeasureError):
        flow_report.figures(root)


def test_not_a_number_fails(tmp_path):
    root = make_run(tmp_path)
    path = os.path.join(root, "logs", "ihp-sg13g2", "lira_seq", "base", "5_2_route.json")
    with open(path, "w") as handle:
        json.dump({"detailedroute__route__drc_errors": "ERR"}, handle)
    with pytest.raises(MeasureError):
        flow_report.figures(root)


def test_command_exits_2_on_missing_run(tool, tmp_path):
    code, figures, err = tool("flow_report", str(tmp_path / "none"))
    assert code == 2 and not figures and "cannot read" in err
