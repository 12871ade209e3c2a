from pathlib import Path

import pytest

from flow import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_slacks():
    text = case("flow_sta_slow.log")
    assert flow.worst_slack(text, "max") == pytest.approx(9.6835)
    assert flow.worst_slack(text, "min") == pytest.approx(0.3731)
    assert flow.setup_warnings(text) == []
    assert flow.electrical_violations(text) == 0


def test_negative_slacks_and_violations():
    text = case("flow_sta_negative.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-1.25)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.042)
    assert flow.electrical_violations(text) == 6


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    values = {"slow": 0.3731, "fast": 0.0960}
    slacks = {corner: values[corner] for corner in order}
    assert flow.worst_of(slacks) == ("fast", pytest.approx(0.0960))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_corner_wins(order):
    values = {"slow": -1.25, "fast": 10.4}
    assert flow.worst_of({corner: values[corner] for corner in order}) == ("slow", pytest.approx(-1.25))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


def test_unconstrained_design_fails():
    text = case("flow_sta_unconstrained.log")
    assert flow.setup_warnings(text)
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_truncated_timing_log_fails():
    text = case("flow_sta_truncated.log")
    assert flow.worst_slack(text, "max") == pytest.approx(9.6)
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "min")
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(text)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\nworst slack max 2.0\n", "worst slack max nine\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_no_check_setup_section_fails():
    with pytest.raises(flow.FlowError):
        flow.setup_warnings("worst slack max 1.0\n")


def test_router_count_is_the_last_pass():
    assert flow.router_violations(case("flow_route.log")) == 0
    assert flow.router_violations(case("flow_route_left.log")) == 2


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.router_violations(case("flow_sta_slow.log"))


def test_antenna_nets():
    assert flow.antenna_violations(case("flow_route.log")) == 0
    assert flow.antenna_violations(case("flow_antenna.log")) == 3


def test_antenna_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("flow_route_left.log"))
