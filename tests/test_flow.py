import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 158.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
	srcs: net:_169_ net:_170_
	bbox = (88.7000, 96.9200) - (88.9000, 97.5400) on Layer Metal2
violation type: Short
	srcs: net:_046_ net:_114_
	bbox = (97.3400, 100.2350) - (97.5400, 100.5250) on Layer Metal2
"""

EXTRACT_LOG = """[INFO ORD-0030] Using 1 thread(s).
== antennas
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO RCX-0443] 430 nets finished
== written
"""

STA_LOG = """OpenSTA 3.1.0
== checks
== setup
worst slack max {setup}
== hold
worst slack min {hold}
Startpoint: rst_n (input port clocked by lclk)
== done
"""


# routing

def test_clean_route_gives_zero():
    assert flow.route_violations(ROUTE_LOG.format(final=0), "") == 0


def test_violations_left_are_counted():
    assert flow.route_violations(ROUTE_LOG.format(final=2), DRC_REPORT) == 2


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG.format(final=2), ""),
    (ROUTE_LOG.format(final=0), DRC_REPORT),
    (ROUTE_LOG.format(final=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    (ROUTE_LOG.format(final="x"), ""),
])
def test_garbled_or_disagreeing_route_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, report)


# antennas

def test_antenna_nets_are_counted():
    assert flow.antenna_violations(EXTRACT_LOG.format(nets=0)) == 0
    assert flow.antenna_violations(EXTRACT_LOG.format(nets=3)) == 3


@pytest.mark.parametrize("text", [
    "",
    EXTRACT_LOG.format(nets=0).replace("== antennas\n", ""),
    EXTRACT_LOG.format(nets="some"),
    EXTRACT_LOG.format(nets=0).replace("== written\n", ""),
])
def test_garbled_extraction_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


# timing

def test_slacks_are_read():
    assert flow.corner_slacks(STA_LOG.format(setup="4.3221", hold="0.3734")) == (4.3221, 0.3734)
    assert flow.corner_slacks(STA_LOG.format(setup="-0.0500", hold="-1.2e-02")) == (-0.05, -0.012)


@pytest.mark.parametrize("text", [
    "",
    STA_LOG.format(setup="INF", hold="0.3"),
    STA_LOG.format(setup="4.3", hold="0.3").replace("== hold\nworst slack min 0.3\n", ""),
    STA_LOG.format(setup="4.3", hold="0.3").replace("== done\n", ""),
    STA_LOG.format(setup="4.3", hold="0.3").replace("== checks\n", ""),
    STA_LOG.format(setup="4.3", hold="0.3").replace("== checks\n", "== checks\nWarning: There is 1 unclocked register/latch pin.\n"),
])
def test_garbled_or_incomplete_timing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("slow, fast", [((4.3, 0.37), (6.4, 0.097)), ((6.4, 0.097), (4.3, 0.37))])
def test_worst_slack_is_the_smallest_in_either_order(slow, fast):
    assert flow.worst({"slow": slow, "fast": fast}) == (4.3, 0.097)
    assert flow.worst({"fast": fast, "slow": slow}) == (4.3, 0.097)


def test_negative_slack_is_worst():
    assert flow.worst({"slow": (-0.2, 0.5), "fast": (3.0, -0.01)}) == (-0.2, -0.01)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})
