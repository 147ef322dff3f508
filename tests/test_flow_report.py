import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

RULE = "=" * 74
DASHES = "-" * 74


def path_text(group, corner, slack, kind):
    return f"""Startpoint: tick[0]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: code[1]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: {kind}
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.00    0.00   clock clk (rise edge)
                                  0.41   data arrival time
-----------------------------------------------------------------------------
                                  0.30   data required time
                                 -0.41   data arrival time
-----------------------------------------------------------------------------
{slack:>38.2f}   slack ({"MET" if slack >= 0 else "VIOLATED"})

"""


def section_text(title, paths, kind):
    body = "".join(path_text(group, corner, slack, kind) for group, corner, slack in paths)
    return f"\n{RULE}\nfinish {title}\n{DASHES}\n{body}"


def finish_text(setup, hold, hold_first=False):
    parts = [
        f"\n{RULE}\nfinish report_worst_slack\n{DASHES}\nworst slack max 0.00\n",
        section_text("report_checks -path_delay max", setup, "max"),
        section_text("report_checks -path_delay min", hold, "min"),
    ]
    if hold_first:
        parts[1], parts[2] = parts[2], parts[1]
    parts.append(section_text("report_checks -unconstrained", [("clk", "fast", -9.0)], "max"))
    return "".join(parts)


ROUTE_TEXT = """[INFO DRT-0195] Start detail routing.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

SETUP = [("asynchronous", "slow", 7.72), ("clk", "slow", 6.89)]
HOLD = [("asynchronous", "fast", 0.19), ("clk", "fast", 0.13)]


def work_area(tmp_path, finish=None, route=ROUTE_TEXT):
    if finish is None:
        finish = finish_text(SETUP, HOLD)
    files = {report.FINISH_REPORT: finish, report.ROUTE_LOG: route}
    for name, text in files.items():
        if text is None:
            continue
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return tmp_path


def test_known_figures(tmp_path):
    values = report.figures(work_area(tmp_path))
    assert values == {"setup_slack_ns": 6.89, "hold_slack_ns": 0.13, "route_violations": 0}


def test_prints_three_lines_from_the_root(tmp_path):
    result = subprocess.run(
        [sys.executable, "flow/report.py", str(work_area(tmp_path))],
        cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 6.89", "hold_slack_ns = 0.13", "route_violations = 0"]


def test_picks_each_corner_and_the_worst_path(tmp_path):
    setup = [("clk", "fast", 8.10), ("asynchronous", "slow", 5.25), ("clk", "slow", 6.40)]
    hold = [("asynchronous", "slow", 0.31), ("clk", "fast", 0.22), ("asynchronous", "fast", 0.07)]
    values = report.figures(work_area(tmp_path, finish_text(setup, hold, hold_first=True)))
    assert values["setup_slack_ns"] == pytest.approx(5.25)
    assert values["hold_slack_ns"] == pytest.approx(0.07)


def test_negative_slack_is_read(tmp_path):
    setup = [("clk", "slow", -0.42)]
    hold = [("clk", "fast", -0.03)]
    values = report.figures(work_area(tmp_path, finish_text(setup, hold)))
    assert values["setup_slack_ns"] == pytest.approx(-0.42)
    assert values["hold_slack_ns"] == pytest.approx(-0.03)


def test_last_violation_count_is_read(tmp_path):
    route = ROUTE_TEXT.replace("Number of violations = 0.", "Number of violations = 12.")
    assert report.figures(work_area(tmp_path, route=route))["route_violations"] == 12


def test_worse_path_at_the_other_corner_fails(tmp_path):
    hold = [("asynchronous", "slow", 0.02), ("clk", "fast", 0.13)]
    with pytest.raises(report.ReportError, match="worse path at corner slow"):
        report.figures(work_area(tmp_path, finish_text(SETUP, hold)))


def test_corner_without_a_path_fails(tmp_path):
    setup = [("clk", "fast", 6.89)]
    with pytest.raises(report.ReportError, match="no path at corner slow"):
        report.figures(work_area(tmp_path, finish_text(setup, HOLD)))


@pytest.mark.parametrize("name", [report.FINISH_REPORT, report.ROUTE_LOG])
def test_missing_file_fails(tmp_path, name):
    work = work_area(tmp_path)
    (work / name).unlink()
    with pytest.raises(report.ReportError, match="missing report"):
        report.figures(work)
    result = subprocess.run(
        [sys.executable, "flow/report.py", str(work)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing report" in result.stderr


def test_missing_section_fails(tmp_path):
    finish = finish_text(SETUP, HOLD).replace("report_checks -path_delay min", "report_checks")
    with pytest.raises(report.ReportError, match="no section"):
        report.figures(work_area(tmp_path, finish))


@pytest.mark.parametrize("old, new", [
    ("6.89   slack (MET)", "6.8.9   slack (MET)"),
    ("0.13   slack (MET)", "slack (MET)"),
    ("Corner: fast", "Corner:"),
])
def test_garbled_timing_line_fails(tmp_path, old, new):
    finish = finish_text(SETUP, HOLD).replace(old, new)
    with pytest.raises(report.ReportError, match="unreadable"):
        report.figures(work_area(tmp_path, finish))


def test_garbled_violation_count_fails(tmp_path):
    route = ROUTE_TEXT.replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(report.ReportError, match="unreadable violation count"):
        report.figures(work_area(tmp_path, route=route))


def test_unfinished_route_fails(tmp_path):
    route = ROUTE_TEXT.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(report.ReportError, match="did not complete"):
        report.figures(work_area(tmp_path, route=route))


def test_refuses_to_start_outside_the_root(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "report.py")], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "project's root" in result.stderr
