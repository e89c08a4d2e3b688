import json
import shutil
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases"
PLACES = {"5_2_route.json": "logs", "6_report.json": "logs", "6_drc.lyrdb": "reports", "6_corners.rpt": "reports"}


def lay_out(work, corners="flow_corners.rpt", finish=None, drc="flow_drc.lyrdb"):
    """A run's folder as the flow leaves it, filled from the cases."""
    sources = {"5_2_route.json": CASES / "flow_route.json", "6_report.json": CASES / "flow_finish.json",
               "6_drc.lyrdb": CASES / drc, "6_corners.rpt": CASES / corners}
    for name, source in sources.items():
        folder = work / PLACES[name] / flow.RUN
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, folder / name)
    if finish is not None:
        (work / "logs" / flow.RUN / "6_report.json").write_text(json.dumps(finish))
    return work


def corners_text(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slow setup {slow_setup} up_s$_DFF_PN0_/D\nslow hold {slow_hold} clr$_DFF_PN0_/D\n"
            f"fast setup {fast_setup} up_s$_DFF_PN0_/D\nfast hold {fast_hold} clr$_DFF_PN0_/D\n")


def test_known_answer(tmp_path):
    found = flow.figures(lay_out(tmp_path))
    assert found["violations"] == 6
    assert found["route_drc_violations"] == 2
    assert found["antenna_violations"] == 1
    assert found["drc_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(12.4908)
    assert found["hold_slack_ns"] == pytest.approx(0.2750)
    assert found["slow_hold_slack_ns"] == pytest.approx(1.0356)


def test_clean_run_counts_nothing(tmp_path):
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    assert flow.route_violations(tmp_path / "route.json") == {"route_drc_violations": 0, "antenna_violations": 0}
    assert flow.drc_violations(CASES / "flow_clean.lyrdb") == 0


def test_negative_slack_keeps_its_sign(tmp_path):
    work = lay_out(tmp_path, "flow_negative.rpt", {"finish__timing__setup__ws": -0.412466, "finish__timing__hold__ws": -0.041981})
    found = flow.figures(work)
    assert found["setup_slack_ns"] == pytest.approx(-0.4125)
    assert found["hold_slack_ns"] == pytest.approx(-0.0420)


@pytest.mark.parametrize("slow, fast, expected", [(0.31, 0.74, 0.31), (0.74, 0.31, 0.31), (-0.2, 0.5, -0.2), (0.5, -0.2, -0.2)])
def test_worst_corner_is_picked_in_either_order(tmp_path, slow, fast, expected):
    path = tmp_path / "6_corners.rpt"
    path.write_text(corners_text(slow, fast, slow + 1, fast + 1))
    slacks = flow.corner_slacks(path)
    assert flow.worst(slacks, "setup") == pytest.approx(expected)
    assert flow.worst(slacks, "hold") == pytest.approx(expected + 1)


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    work = lay_out(tmp_path)
    (work / PLACES[name] / flow.RUN / name).unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(work)


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(flow.ReportError, match=":2 cannot be read"):
        flow.figures(lay_out(tmp_path, "flow_garbled.rpt"))


@pytest.mark.parametrize("text, says", [
    ("slow setup 1.0 a\nslow hold 1.0 a\nfast setup 1.0 a\n", "no slack for hold at fast"),
    ("slow setup 1.0 a\nslow hold 1.0 a\nfast setup 1.0 a\nfast hold 1.0 a\nfast hold 2.0 a\n", "second time"),
    ("slow setup 1.0 a\nslow hold 1.0 a\ntypical setup 1.0 a\nfast setup 1.0 a\nfast hold 1.0 a\n", "cannot be read"),
    ("slow setup 1.0\n", "cannot be read"),
    ("", "no slack"),
])
def test_incomplete_corners_report_fails(tmp_path, text, says):
    path = tmp_path / "6_corners.rpt"
    path.write_text(text)
    with pytest.raises(flow.ReportError, match=says):
        flow.corner_slacks(path)


@pytest.mark.parametrize("text", ["DRC not supported on this platform\n", "<report-database>\n <items>\n  <item>\n"])
def test_garbled_drc_report_fails(tmp_path, text):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(flow.ReportError, match="report database"):
        flow.drc_violations(path)


@pytest.mark.parametrize("value", ["N/A", None, 1.5, -1, True])
def test_route_count_must_be_a_count(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": value, "detailedroute__antenna__violating__nets": 0}))
    with pytest.raises(flow.ReportError, match="detailedroute__route__drc_errors"):
        flow.route_violations(path)


def test_slack_that_disagrees_with_the_metrics_fails(tmp_path):
    work = lay_out(tmp_path, finish={"finish__timing__setup__ws": 12.4908, "finish__timing__hold__ws": 0.1})
    with pytest.raises(flow.ReportError, match="worst hold slack"):
        flow.figures(work)


def test_main_prints_figures_of_an_earlier_run(tmp_path, capsys):
    assert flow.main(["--read", "--work", str(lay_out(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 6", "setup_slack_ns = 12.4908", "hold_slack_ns = 0.275"]


def test_failed_flow_prints_no_figure(tmp_path, capsys, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo floorplan failed\nexit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    work = lay_out(tmp_path / "work")
    assert flow.main(["--work", str(work)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "exit code 3" in err and "floorplan failed" in err
