import pytest

from oshtap import flow

SLACK = """corner slow setup_slack_ns 996.1193 hold_slack_ns 0.6957
corner fast setup_slack_ns 998.1211 hold_slack_ns 0.2054
"""

# two entries in the form that the detailed router wrote after its first iteration
DRC = """violation type: Short
\tsrcs: net:count\\[4\\] net:count\\[5\\]
\tbbox = (29.1400, 15.0600) - (29.2800, 15.2000) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net2
\tbbox = (48.2150, 33.7600) - (48.2300, 33.9450) on Layer met1
"""

LOG = """[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""


def test_slack_is_the_worst_of_both_corners():
    assert flow.worst_slack(SLACK) == (pytest.approx(996.1193), pytest.approx(0.2054))


def test_negative_slack_passes_through():
    text = SLACK.replace("hold_slack_ns 0.2054", "hold_slack_ns -0.0312")
    assert flow.worst_slack(text)[1] == pytest.approx(-0.0312)


@pytest.mark.parametrize("text, message", [
    (SLACK.replace("0.2054", "0.2O54"), "not a number"),
    (SLACK.splitlines()[0], "lacks corners"),
    (SLACK + "Error: no paths\n", "unparsed line"),
    (SLACK.replace("0.6957", "1e+30"), "no constrained path"),
    (SLACK.replace("corner fast", "corner typical"), "lacks corners"),
    ("", "lacks corners"),
])
def test_a_garbled_slack_report_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slack(text)


def test_violations_are_counted():
    assert flow.route_violations(DRC, LOG.format(count=2)) == 2


def test_an_empty_report_is_zero_when_the_log_agrees():
    assert flow.route_violations("", LOG.format(count=0)) == 0


@pytest.mark.parametrize("report, log, message", [
    (DRC, LOG.format(count=0), "log 0"),
    ("", "", "no count"),
    (DRC.replace("on Layer met1", "on met1", 1), LOG.format(count=2), "unparsed line"),
    (DRC[: DRC.index("\tbbox")] + "garbage\n", LOG.format(count=1), "unparsed line"),
])
def test_a_garbled_route_report_fails(report, log, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(report, log)


def test_a_missing_report_fails(tmp_path, capsys):
    assert flow.main(["flow", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_figures_of_a_whole_run(tmp_path, capsys):
    reports = tmp_path / "reports" / flow.PLACE
    logs = tmp_path / "logs" / flow.PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "oshtap_slack.rpt").write_text(SLACK)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(LOG.format(count=0))
    assert flow.main(["flow", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [
        "setup_slack_ns = 996.1193", "hold_slack_ns = 0.2054", "route_violations = 0"]
