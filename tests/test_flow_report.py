import json
from pathlib import Path

import pytest

from opal_pump.flow_report import ReportError, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def test_slacks_in_order():
    setup, hold = worst_slacks((CASES / "timing_slow.log").read_text())
    assert setup == pytest.approx(298.4071)
    assert hold == pytest.approx(0.8325)


def test_negative_slack_keeps_its_sign():
    setup, hold = worst_slacks("worst slack min -0.0500\nworst slack max 12.5\n")
    assert (setup, hold) == (12.5, -0.05)


def test_missing_or_doubled_slack_fails():
    with pytest.raises(ReportError):
        worst_slacks("worst slack max 1.0\n")
    with pytest.raises(ReportError):
        worst_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")
    with pytest.raises(ReportError):
        worst_slacks("[ERROR STA-0001] no liberty\nworst slack max 1.0\nworst slack min 0.1\n")


def test_route_violations():
    assert route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(ReportError):
        route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 3}))
    with pytest.raises(ValueError):
        route_violations("{not json")
