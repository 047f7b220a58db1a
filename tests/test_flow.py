import json
from pathlib import Path

import pytest

from ktm import MeasureError
from ktm import flow

CASES = Path(__file__).parent / "cases"
STA_LOG = (CASES / "flow_sta.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 10, flow.ROUTE_METRIC: count})


# ROUTE VIOLATIONS

def test_route_violations_known():
    assert flow.route_violations(metrics(2), DRC_REPORT) == 2
    assert flow.route_violations(metrics(0), "") == 0


@pytest.mark.parametrize("text, message", [
    ("{", "not JSON"),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 10}), "not a count"),
    (json.dumps({flow.ROUTE_METRIC: "2"}), "not a count"),
    (json.dumps({flow.ROUTE_METRIC: -1}), "not a count"),
    (json.dumps([2]), "not a count"),
])
def test_garbled_route_metrics_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.route_violations(text, DRC_REPORT)


def test_route_report_must_agree_with_metrics():
    with pytest.raises(MeasureError, match="lists 2"):
        flow.route_violations(metrics(0), DRC_REPORT)


# SLACK

def test_worst_slacks_known():
    setup, hold = flow.worst_slacks(STA_LOG, "fast")
    assert setup == pytest.approx(7.7376)
    assert hold == pytest.approx(0.1096)
    flow.check_setup_clean(STA_LOG, "fast")


def test_negative_slack_is_read_with_its_sign():
    text = STA_LOG.replace("worst slack min 0.1096", "worst slack min -0.2500")
    assert flow.worst_slacks(text, "slow") == (pytest.approx(7.7376), pytest.approx(-0.25))


@pytest.mark.parametrize("text, message", [
    (STA_LOG.replace("worst slack min 0.1096\n", ""), "no worst min slack"),
    (STA_LOG.replace("worst slack max 7.7376\n", ""), "no worst max slack"),
    (STA_LOG.replace("worst slack min 0.1096", "worst slack min 0.1O96"), "as '0.1O96'"),
    (STA_LOG.replace("worst slack min 0.1096", "worst slack min INF"), "found no min path"),
    (STA_LOG + "worst slack max 1.0\n", "max slack twice"),
])
def test_missing_or_garbled_slack_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.worst_slacks(text, "slow")


def test_check_setup_findings_fail():
    text = STA_LOG.replace("CHECK SETUP END", "Warning: There is 1 input port missing set_input_delay.\n"
                                              "  rst_n\nCHECK SETUP END")
    with pytest.raises(MeasureError, match="missing set_input_delay"):
        flow.check_setup_clean(text, "slow")
    with pytest.raises(MeasureError, match="did not finish check_setup"):
        flow.check_setup_clean(STA_LOG.replace("CHECK SETUP END", ""), "slow")


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_bad_core_count_fails(value):
    with pytest.raises(MeasureError, match="NUM_CORES"):
        flow.cores_from({"NUM_CORES": value})
    assert flow.cores_from({}) == 2
