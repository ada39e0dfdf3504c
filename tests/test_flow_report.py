import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402

SLOW = (CASES / "flow_timing_slow.rpt").read_text()
FAST = (CASES / "flow_timing_fast.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()


# timing

def test_slack_known_answer():
    assert flow.parse_slack(SLOW) == {"setup": pytest.approx(1.25, abs=1e-6), "hold": pytest.approx(0.48, abs=1e-6)}
    assert flow.parse_slack(FAST) == {"setup": pytest.approx(3.5, abs=1e-6), "hold": pytest.approx(-0.075, abs=1e-6)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    reports = dict(zip(order, (SLOW, FAST)))
    least = flow.worst({corner: flow.parse_slack(reports[corner]) for corner in ("slow", "fast")})
    assert least["setup"] == (pytest.approx(1.25, abs=1e-6), order[0])
    assert least["hold"] == (pytest.approx(-0.075, abs=1e-6), order[1])


@pytest.mark.parametrize("line", ["worst slack max 1.250", "worst slack min 0.480"], ids=["setup", "hold"])
def test_missing_slack_fails(line):
    with pytest.raises(flow.ReportError, match="holds no worst"):
        flow.parse_slack(SLOW.replace(line + "\n", ""))


@pytest.mark.parametrize("garbled", ["worst slack max 1.2.50", "worst slack max INF", "worst slack maximum 1.250"])
def test_garbled_slack_fails(garbled):
    with pytest.raises(flow.ReportError, match="not understood"):
        flow.parse_slack(SLOW.replace("worst slack max 1.250", garbled))


def test_repeated_slack_fails():
    with pytest.raises(flow.ReportError, match="repeats"):
        flow.parse_slack(SLOW + "worst slack min 5.000\n")


@pytest.mark.parametrize("warning", ["Warning: There are 2 unconstrained endpoints.",
                                     "Warning: There is 1 unclocked register/latch pin."], ids=["endpoint", "register"])
def test_untimed_path_fails(warning):
    text = SLOW.replace("worst slack max", f"{warning}\nworst slack max")
    with pytest.raises(flow.ReportError, match="timing report line 5"):
        flow.parse_slack(text)


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst({})


# routing

def test_violations_known_answer():
    assert flow.parse_violations(ROUTE_DRC, ROUTE_LOG) == 2


def test_clean_route():
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.parse_violations("", log) == 0


def test_count_disagreeing_with_log_fails():
    with pytest.raises(flow.ReportError, match="lists 0 violations"):
        flow.parse_violations("", ROUTE_LOG)


def test_missing_count_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.ReportError, match="no count"):
        flow.parse_violations(ROUTE_DRC, log)


def test_garbled_route_report_fails():
    with pytest.raises(flow.ReportError, match="line 4"):
        flow.parse_violations(ROUTE_DRC.replace("violation type: Short\n\tsrcs: net:bias_en", "violation Short\n\tsrcs: net:bias_en"),
                              ROUTE_LOG)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")
