"""Flow report parsing tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_last_iteration():
    print("reading the last of two detailed route counts")
    assert run_flow.route_violations(case("flow_route.log")) == 3


def test_route_violations_missing_count():
    print("refusing a route log that stops before its count")
    with pytest.raises(run_flow.ReportError, match="no DRT-0199"):
        run_flow.route_violations(case("flow_route_missing.log"))


def test_route_violations_garbled_count():
    print("refusing a garbled route count")
    with pytest.raises(run_flow.ReportError, match="not a count"):
        run_flow.route_violations(case("flow_route_garbled.log"))


def test_worst_slacks_known_answer():
    print("reading setup and hold slack at both corners")
    setup, hold = run_flow.worst_slacks(case("flow_timing_slow.log"))
    assert setup == pytest.approx(0.0604, abs=1e-6)
    assert hold == pytest.approx(0.4109, abs=1e-6)
    setup, hold = run_flow.worst_slacks(case("flow_timing_fast.log"))
    assert setup == pytest.approx(0.5463, abs=1e-6)
    assert hold == pytest.approx(-0.0213, abs=1e-6)


def test_worst_corner_in_both_orders():
    print("picking the least slack whichever corner comes first")
    slow = run_flow.worst_slacks(case("flow_timing_slow.log"))
    fast = run_flow.worst_slacks(case("flow_timing_fast.log"))
    for order in (("slow", "fast"), ("fast", "slow")):
        reports = {"slow": slow, "fast": fast}
        setup = {corner: reports[corner][0] for corner in order}
        hold = {corner: reports[corner][1] for corner in order}
        assert run_flow.worst(setup) == ("slow", pytest.approx(0.0604, abs=1e-6))
        assert run_flow.worst(hold) == ("fast", pytest.approx(-0.0213, abs=1e-6))
    assert run_flow.worst({"slow": 0.2, "fast": 0.1}) == ("fast", 0.1)
    assert run_flow.worst({"fast": 0.1, "slow": 0.2}) == ("fast", 0.1)


def test_worst_of_no_corner():
    print("refusing a worst slack over no corner")
    with pytest.raises(run_flow.ReportError):
        run_flow.worst({})


def test_worst_slacks_missing_hold():
    print("refusing a timing report without its hold line")
    with pytest.raises(run_flow.ReportError, match="worst slack min"):
        run_flow.worst_slacks(case("flow_timing_missing.log"))


def test_worst_slacks_garbled_number():
    print("refusing a garbled slack")
    with pytest.raises(run_flow.ReportError, match="not a number"):
        run_flow.worst_slacks(case("flow_timing_garbled.log"))


@pytest.mark.parametrize("value", ["INF", "nan", "1e+30"])
def test_worst_slacks_untimed(value):
    print(f"refusing a slack of {value}, which times no path")
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slacks(f"worst slack max {value}\nworst slack min 0.1\n")


def test_worst_slacks_repeated_line():
    print("refusing a report with two setup lines")
    with pytest.raises(run_flow.ReportError, match="two"):
        run_flow.worst_slacks("worst slack max 0.1\nworst slack max -0.2\nworst slack min 0.1\n")


def test_metrics_known_answer():
    print("reading cell count and core area from the metrics")
    metrics = case("flow_metrics.json")
    assert run_flow.metric(metrics, "finish__design__instance__count__stdcell") == 85
    assert run_flow.metric(metrics, "finish__design__core__area") == pytest.approx(3919.1)


def test_metrics_missing_and_garbled():
    print("refusing a missing metric, a text value and a file that is not JSON")
    with pytest.raises(run_flow.ReportError, match="no finish__design__core__area"):
        run_flow.metric('{"finish__design__instance__count": 85}', "finish__design__core__area")
    with pytest.raises(run_flow.ReportError, match="not a number"):
        run_flow.metric('{"finish__design__core__area": "ERR"}', "finish__design__core__area")
    with pytest.raises(run_flow.ReportError, match="not JSON"):
        run_flow.metric('{"finish__design__core__area": 39', "finish__design__core__area")
