# Tests of the counter flow's report reading

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import counter_flow  # noqa: E402
from counter_flow import CannotRun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "counter_corners.rpt").read_text()
FINAL = {"finish__timing__setup__ws": 78.1757, "finish__timing__hold__ws": -0.0266}
ROUTE = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}


def flow_folder(tmp_path, report=REPORT, final=FINAL, route=ROUTE):
    parts = (counter_flow.PLATFORM, counter_flow.DESIGN, counter_flow.VARIANT)
    reports = tmp_path.joinpath("reports", *parts)
    logs = tmp_path.joinpath("logs", *parts)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report is not None:
        (reports / "6_corners.rpt").write_text(report)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    return tmp_path


def test_known_slacks():
    # The slow corner lists its worst groups last and the fast corner first.
    slacks = counter_flow.corner_slacks(REPORT)
    assert slacks == {"slow": {"hold": 0.9331, "setup": 78.1757}, "fast": {"hold": -0.0266, "setup": 79.4103}}


def test_figures_in_order(tmp_path):
    values = counter_flow.figures(flow_folder(tmp_path))
    assert values == [
        ("setup_slack_slow_ns", 78.1757),
        ("setup_slack_fast_ns", 79.4103),
        ("hold_slack_slow_ns", 0.9331),
        ("hold_slack_fast_ns", -0.0266),
        ("violations", 3),
    ]


def test_missing_corner():
    with pytest.raises(CannotRun, match="fast"):
        counter_flow.corner_slacks(REPORT[:REPORT.index("corner fast")])


def test_missing_hold_section():
    slow_only = REPORT[:REPORT.index("corner fast")]
    setup_only = slow_only[slow_only.index("max_delay/setup"):]
    with pytest.raises(CannotRun, match="hold"):
        counter_flow.corner_slacks("corner slow\n" + setup_only, corners=("slow",))


@pytest.mark.parametrize("old, new", [
    ("78.1757 (MET)", "78.17x7 (MET)"),
    ("78.1757 (MET)", "-78.1757 (MET)"),
    ("80.0000    1.8243", "1.8243    80.0000"),
    ("corner fast", "fast"),
    ("max_delay/setup group clk", "max_delay group clk"),
])
def test_garbled_report(old, new):
    assert old in REPORT
    with pytest.raises(CannotRun):
        counter_flow.corner_slacks(REPORT.replace(old, new, 1))


def test_empty_report():
    with pytest.raises(CannotRun):
        counter_flow.corner_slacks("")


def test_violations_add_up():
    assert counter_flow.violations(ROUTE) == 3
    assert counter_flow.violations({**ROUTE, "detailedroute__route__drc_errors": 0}) == 1


@pytest.mark.parametrize("route", [
    {"detailedroute__route__drc_errors": 2},
    {"detailedroute__antenna__violating__nets": 1},
    {**ROUTE, "detailedroute__route__drc_errors": "N/A"},
    {**ROUTE, "detailedroute__route__drc_errors": -1},
])
def test_violations_unreadable(route):
    with pytest.raises(CannotRun):
        counter_flow.violations(route)


def test_worst_differs_from_flow():
    slacks = counter_flow.corner_slacks(REPORT)
    counter_flow.check_worst(slacks, FINAL)
    with pytest.raises(CannotRun, match="setup"):
        counter_flow.check_worst(slacks, {**FINAL, "finish__timing__setup__ws": 79.4103})
    with pytest.raises(CannotRun, match="hold"):
        counter_flow.check_worst(slacks, {**FINAL, "finish__timing__hold__ws": 0.0266})


@pytest.mark.parametrize("missing", ["report", "final", "route"])
def test_missing_file(tmp_path, missing):
    with pytest.raises(CannotRun, match="missing"):
        counter_flow.figures(flow_folder(tmp_path, **{missing: None}))


def test_garbled_metrics(tmp_path):
    folder = flow_folder(tmp_path)
    path = folder.joinpath("logs", counter_flow.PLATFORM, counter_flow.DESIGN, counter_flow.VARIANT, "5_2_route.json")
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(CannotRun, match="can't be read"):
        counter_flow.figures(folder)
