import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_figures  # noqa: E402

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

FINISH = """==========================================================================
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 0

max fanout violation count 2

max cap violation count 1
"""

CORNERS = """slow setup 17.3557
slow hold 1.0606
fast setup 18.9762
fast hold -0.0500
"""


def flow_run(root, route_log=ROUTE_LOG, finish=FINISH, corners=CORNERS):
    logs = root / "logs" / "sky130hd" / "saptca_seq" / "base"
    reports = root / "reports" / "sky130hd" / "saptca_seq" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for folder, name, text in [(logs, "5_2_route.log", route_log), (reports, "6_finish.rpt", finish),
                               (reports, "6_corners.rpt", corners)]:
        if text is not None:
            (folder / name).write_text(text)
    return str(root)


def test_known_run(tmp_path):
    result = flow_figures.figures(flow_run(tmp_path))
    assert result["route_violations"] == 0
    assert result["antenna_violations"] == 0
    assert result["violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(17.3557)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)
    assert result["hold_slack_slow_ns"] == pytest.approx(1.0606)


def test_last_routing_iteration_counts(tmp_path):
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 4.")
    assert flow_figures.figures(flow_run(tmp_path, route_log=log))["route_violations"] == 4


@pytest.mark.parametrize("missing", ["route_log", "finish", "corners"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.figures(flow_run(tmp_path, **{missing: None}))


def test_missing_corner_fails(tmp_path):
    corners = "slow setup 17.3557\nslow hold 1.0606\n"
    with pytest.raises(flow_figures.FlowError, match="fast"):
        flow_figures.figures(flow_run(tmp_path, corners=corners))


def test_garbled_corner_line_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="unparsed"):
        flow_figures.figures(flow_run(tmp_path, corners=CORNERS.replace("-0.0500", "INF")))


def test_unconstrained_slack_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="no constrained path"):
        flow_figures.figures(flow_run(tmp_path, corners=CORNERS.replace("17.3557", "1000000000000000019884624838656.0000")))


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="violation count"):
        flow_figures.figures(flow_run(tmp_path, route_log="[INFO ANT-0002] Found 0 net violations.\n"))


def test_missing_electrical_count_fails(tmp_path):
    with pytest.raises(flow_figures.FlowError, match="max cap"):
        flow_figures.figures(flow_run(tmp_path, finish=FINISH.replace("max cap violation count 1", "")))


def test_main_exits_non_zero(tmp_path, capsys):
    assert flow_figures.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
