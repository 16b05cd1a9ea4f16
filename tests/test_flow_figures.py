import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import flow_figures  # noqa: E402
from flow_cases import DESIGN, make_work  # noqa: E402


def test_known_answer(tmp_path):
    work = make_work(tmp_path, {"slow": (0.0975, 0.35), "fast": (2.1, 0.12)})
    result = flow_figures.figures(work, DESIGN)
    assert result["setup_slack_ns"] == pytest.approx(0.0975)
    assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert result["violations"] == 6
    assert result["counts"] == {"routing DRC": 1, "antenna": 2, "slew": 0, "capacitance": 3, "fanout": 0}


@pytest.mark.parametrize("slow, fast", [((-0.2, 0.4), (0.5, 0.1)), ((0.5, 0.1), (-0.2, 0.4))])
def test_worst_in_both_orders(tmp_path, slow, fast):
    work = make_work(tmp_path, {"slow": slow, "fast": fast})
    result = flow_figures.figures(work, DESIGN)
    assert result["setup_slack_ns"] == pytest.approx(-0.2)
    assert result["hold_slack_ns"] == pytest.approx(0.1)


def test_printed_figures(tmp_path, capsys):
    work = make_work(tmp_path, {"slow": (0.25, 0.5), "fast": (3.0, 0.125)}, counts={
        "detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
        "finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0})
    assert flow_figures.main([work, DESIGN]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["violations = 0", "setup_slack_ns = 0.2500", "hold_slack_ns = 0.1250"]


def test_missing_flow_output(tmp_path, capsys):
    assert flow_figures.main([str(tmp_path), DESIGN]) == 1
    assert "6_corners.rpt not found" in capsys.readouterr().err


def test_garbled_corner_line(tmp_path):
    work = make_work(tmp_path, {"slow": (0.1, 0.1), "fast": (0.2, 0.2)},
                     corner_text="corner slow setup_slack 0.1 hold_slack 0.1\nworst slack 0.2\n")
    with pytest.raises(flow_figures.FigureError, match="unreadable line"):
        flow_figures.figures(work, DESIGN)


def test_missing_corner(tmp_path):
    work = make_work(tmp_path, {"slow": (0.1, 0.1), "fast": (0.2, 0.2)},
                     corner_text="corner slow setup_slack 0.1 hold_slack 0.1\n")
    with pytest.raises(flow_figures.FigureError, match="no line for fast"):
        flow_figures.figures(work, DESIGN)


def test_untimed_corner(tmp_path):
    work = make_work(tmp_path, {"slow": (0.1, 0.1), "fast": (0.2, 0.2)}, setup_ws=0.1, hold_ws=0.1,
                     corner_text="corner slow setup_slack 0.1 hold_slack 0.1\n"
                                 "corner fast setup_slack INF hold_slack 0.2\n")
    with pytest.raises(flow_figures.FigureError, match="not a number|no path"):
        flow_figures.figures(work, DESIGN)


def test_disagreement_with_flow_metric(tmp_path):
    work = make_work(tmp_path, {"slow": (0.1, 0.3), "fast": (0.2, 0.4)}, setup_ws=-0.1)
    with pytest.raises(flow_figures.FigureError, match="finish__timing__setup__ws"):
        flow_figures.figures(work, DESIGN)


def test_missing_metric(tmp_path):
    work = make_work(tmp_path, {"slow": (0.1, 0.3), "fast": (0.2, 0.4)},
                     drop=("detailedroute__route__drc_errors",))
    with pytest.raises(flow_figures.FigureError, match="has no detailedroute__route__drc_errors"):
        flow_figures.figures(work, DESIGN)


def test_garbled_metrics(tmp_path):
    work = make_work(tmp_path, {"slow": (0.1, 0.3), "fast": (0.2, 0.4)})
    path = os.path.join(work, "logs", "sky130hd", DESIGN, "base", "5_2_route.json")
    with open(path, "w") as handle:
        handle.write('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow_figures.FigureError, match="not valid JSON"):
        flow_figures.figures(work, DESIGN)
