import pytest

from kitebridge import flow

SLOW = """\
Startpoint: rst_n (input port clocked by clk)
            11.1501   slack (MET)
worst slack max 10.2322
worst slack min 0.4310
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

ROUTE_REPORT = """\
violation type: Metal Spacing
	srcs: net:VDD net:clk
	bbox = (96.3800, 37.4800) - (96.5800, 37.7000) on Layer Metal3
violation type: Short
	srcs: net:clknet_1_0__leaf_clk net:clknet_0_clk
	bbox = (60.1050, 35.8450) - (60.3800, 35.9000) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 24.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_known_slack():
    assert flow.parse_slack(SLOW) == (10.2322, 0.4310)


def test_negative_slack_is_read_with_its_sign():
    assert flow.parse_slack("worst slack max -0.0125\nworst slack min 0.2\n") == (-0.0125, 0.2)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 10.2322\n",
    "worst slack min 0.4310\n",
    "worst slack max 10.2322\nworst slack min INF\n",
    "worst slack max 10.23.22\nworst slack min 0.4310\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


@pytest.mark.parametrize("corners, worst", [
    ({"slow": (10.2, 0.43), "fast": (11.1, 0.15)}, 0.15),
    ({"slow": (10.2, 0.15), "fast": (11.1, 0.43)}, 0.15),
    ({"slow": (-0.3, 0.15), "fast": (11.1, 0.43)}, -0.3),
    ({"slow": (10.2, 0.43), "fast": (-0.3, 0.15)}, -0.3),
])
def test_worst_slack_over_corners_and_sides(corners, worst):
    assert flow.worst_slack(corners) == worst


def test_worst_slack_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": (10.2, 0.43)})


def test_known_antenna_count():
    assert flow.parse_antenna(SLOW) == 0
    assert flow.parse_antenna("[INFO ANT-0002] Found 3 net violations.\n") == 3


def test_missing_antenna_summary_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_antenna("worst slack max 1.0\n")


def test_known_route_violations():
    assert flow.parse_route(ROUTE_REPORT, ROUTE_LOG) == 2


def test_clean_route():
    assert flow.parse_route("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    (ROUTE_REPORT, ""),
    (ROUTE_REPORT, "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("", ROUTE_LOG),
    ("garbled\n\tbbox = (1, 2) - (3, 4)\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_garbled_or_inconsistent_route_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.parse_route(report, log)
