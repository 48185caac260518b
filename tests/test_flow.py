# ==============================================================================
# test_flow.py
# Report readers of the routed sequencer
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------------
# Route and DRC violations
# ------------------------------------------------------------------------------

def test_route_clean_reads_zero():
    assert flow.route_violations(case("route_clean.json")) == (0, 0)


def test_route_errors_and_antenna_nets_kept_apart():
    # 3 DRC errors and 2 antenna nets, not the 40 of the first iteration
    # or the 5 antenna pins
    assert flow.route_violations(case("route_dirty.json")) == (3, 2)


def test_route_without_antenna_count_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(case("route_no_antenna.json"))


def test_route_truncated_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_truncated.json"))


def test_route_missing_fails():
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.route_violations(case("route_absent.json"))


def test_drc_clean_reads_zero():
    assert flow.drc_items(case("drc_clean.lyrdb")) == 0


def test_drc_counts_items():
    assert flow.drc_items(case("drc_two.lyrdb")) == 2


def test_drc_without_items_fails():
    with pytest.raises(flow.FlowError, match="items"):
        flow.drc_items(case("drc_no_items.lyrdb"))


def test_drc_truncated_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_items(case("drc_truncated.lyrdb"))


def test_drc_missing_fails():
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.drc_items(case("drc_absent.lyrdb"))


def test_block_size_leaves_out_tap_cells():
    area, cells = flow.block_size(case("finish.json"))
    assert area == pytest.approx(3275.85)
    assert cells == 118


def test_block_size_without_area_fails():
    with pytest.raises(flow.FlowError, match="die area"):
        flow.block_size(case("route_clean.json"))


# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

def test_worst_setup_and_hold_slow_corner_worse():
    slacks, _ = flow.read_timing(case("timing_slow_worse.txt"))
    assert flow.worst_slack(slacks["setup_slack_ns"]) == pytest.approx(76.5)
    assert flow.worst_slack(slacks["hold_slack_ns"]) == pytest.approx(0.13)


def test_worst_setup_and_hold_fast_corner_worse():
    slacks, _ = flow.read_timing(case("timing_fast_worse.txt"))
    assert flow.worst_slack(slacks["setup_slack_ns"]) == pytest.approx(76.5)
    assert flow.worst_slack(slacks["hold_slack_ns"]) == pytest.approx(0.13)


def test_negative_slack_keeps_its_sign():
    slacks, _ = flow.read_timing(case("timing_negative.txt"))
    assert flow.worst_slack(slacks["setup_slack_ns"]) == pytest.approx(-0.2)
    assert flow.worst_slack(slacks["hold_slack_ns"]) == pytest.approx(-0.05)


def test_slack_missing_at_a_corner_fails():
    with pytest.raises(flow.FlowError, match="hold_slack_ns at fast"):
        flow.read_timing(case("timing_no_fast_hold.txt"))


def test_arrival_missing_for_a_port_fails():
    with pytest.raises(flow.FlowError, match="frame"):
        flow.read_timing(case("timing_no_frame.txt"))


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_timing(case("timing_twice.txt"))


def test_garbled_line_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.read_timing(case("timing_garbled.txt"))


def test_timing_missing_fails():
    with pytest.raises(flow.FlowError, match="no such file"):
        flow.read_timing(case("timing_absent.txt"))


# ------------------------------------------------------------------------------
# Output delays
# ------------------------------------------------------------------------------

def test_output_delays_from_the_report():
    _, arrivals = flow.read_timing(case("timing_slow_worse.txt"))
    assert flow.output_delays(arrivals, "slow", flow.SEL_PORTS) == pytest.approx((3.5, 1.5))
    assert flow.output_delays(arrivals, "fast", flow.SEL_PORTS) == pytest.approx((1.225, 0.525))
    assert flow.output_delays(arrivals, "slow", ("frame",)) == pytest.approx((3.25, 2.25))


def arrivals_with(latest_port, earliest_port):
    late  = {port: 3.0 for port in flow.SEL_PORTS}
    early = {port: 2.0 for port in flow.SEL_PORTS}
    late[latest_port]    = 4.0
    early[earliest_port] = 1.0
    return {("arrival_max_ns", "slow"): late, ("arrival_min_ns", "slow"): early}


@pytest.mark.parametrize("latest_port, earliest_port", [("sel[0]", "sel[16]"),
                                                        ("sel[16]", "sel[0]")])
def test_output_delays_either_order(latest_port, earliest_port):
    arrivals = arrivals_with(latest_port, earliest_port)
    assert flow.output_delays(arrivals, "slow", flow.SEL_PORTS) == (4.0, 1.0)
