"""Tests of the flow bench's report parsing (benches/flow.py)."""
import pytest

from benches import flow

STA_REPORT = """\
OpenROAD v2.0
corner slow
worst slack 138.2114
worst slack 0.3127
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Number of violations = 57.
[INFO DRT-0195] Start 1st optimization iteration.
    Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
    Number of violations = 0.
"""


def test_known_report_gives_its_slacks():
    assert flow.parse_slacks(STA_REPORT) == (138.2114, 0.3127)


LABELLED_REPORT = """\
corner fast
worst slack max 160.0021
worst slack min 0.1852
"""


def test_labelled_report_in_either_order():
    assert flow.parse_slacks(LABELLED_REPORT) == (160.0021, 0.1852)
    swapped = "corner fast\nworst slack min 0.1852\nworst slack max 160.0021\n"
    assert flow.parse_slacks(swapped) == (160.0021, 0.1852)


def test_two_setup_slacks_fail():
    with pytest.raises(ValueError):
        flow.parse_slacks(LABELLED_REPORT.replace("slack min", "slack max"))


def test_negative_slack_keeps_its_sign():
    text = STA_REPORT.replace("138.2114", "-1.5000").replace("0.3127", "-0.0200")
    assert flow.parse_slacks(text) == (-1.5, -0.02)


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack 138.2114\n",
    STA_REPORT.replace("0.3127", "INF?"),
    STA_REPORT + "worst slack 1.0\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(ValueError):
        flow.parse_slacks(text)


def test_route_violations_are_the_last_count():
    assert flow.parse_route_violations(ROUTE_LOG) == 0
    assert flow.parse_route_violations(ROUTE_LOG.rsplit("Number", 1)[0]) == 3
    with pytest.raises(ValueError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_count():
    assert flow.parse_antenna("[INFO ANT-0002] Found 2 net violations.\n") == 2
    assert flow.parse_antenna("[INFO ANT-0002] Found 0 net violations.\n") == 0
    with pytest.raises(ValueError):
        flow.parse_antenna("check_antennas\n")


def test_unrouted_nets_count_as_violations():
    assert flow.parse_unrouted("[WARNING GRT-0001] 4 unrouted nets.\n") == 4
    assert flow.parse_unrouted(ROUTE_LOG) == 0


@pytest.mark.parametrize("values,want", [([0.4, -0.1], -0.1), ([-0.1, 0.4], -0.1),
                                         ([3.0, 2.0], 2.0), ([2.0, 3.0], 2.0)])
def test_worst_is_the_smallest_in_either_order(values, want):
    assert flow.worst(values) == want


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        flow.worst([])
