from pathlib import Path

import pytest

from flow import BenchError, parse_antenna, parse_derate, parse_design, parse_route, parse_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slack_known_sessions():
    assert parse_slack(case("flow_slack_slow.txt"), "slow") == (0.8123, 0.1210)
    assert parse_slack(case("flow_slack_fast.txt"), "fast") == (3.7702, 0.0930)


def test_slack_worst_in_either_order():
    lines = case("flow_slack_slow.txt").splitlines()
    reordered = "\n".join(lines[:3] + lines[3:][::-1]) + "\n"
    assert parse_slack(reordered, "slow") == (0.8123, 0.1210)


def test_slack_session_of_the_other_corner_fails():
    with pytest.raises(BenchError):
        parse_slack(case("flow_slack_fast.txt"), "slow")
    with pytest.raises(BenchError):
        parse_slack(case("flow_slack_slow.txt"), "fast")


def test_two_sessions_in_one_log_fail():
    with pytest.raises(BenchError):
        parse_slack(case("flow_slack_slow.txt") + case("flow_slack_slow.txt"), "slow")


@pytest.mark.parametrize("name", ["flow_slack_no_hold.txt", "flow_slack_garbled.txt"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(BenchError):
        parse_slack(case(name), "slow")


def test_negative_slack_is_kept():
    text = "corner slow\nslack setup a/D 0.5000\nslack setup b/D -0.0420\nslack hold a/D 0.1000\n"
    assert parse_slack(text, "slow") == (-0.0420, 0.1000)


def test_derate_known():
    assert parse_derate(case("flow_derate_known.txt")) == pytest.approx(5.0)


def test_derate_takes_the_weakest_in_either_order():
    text = case("flow_derate_split.txt")
    assert parse_derate(text) == pytest.approx(3.0)
    assert parse_derate("\n".join(text.splitlines()[::-1])) == pytest.approx(3.0)
    late_weaker = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0400\n"
    assert parse_derate(late_weaker) == pytest.approx(4.0)


@pytest.mark.parametrize("text", [
    case("flow_derate_late_missing.txt"),
    "",
    "set_timing_derate -early\nset_timing_derate -late 1.0500\n",
    "set_timing_derate 0.9500\nset_timing_derate -late 1.0500\n",
])
def test_missing_or_garbled_derate_fails(text):
    with pytest.raises(BenchError):
        parse_derate(text)


def test_route_known_log():
    assert parse_route(case("flow_route_clean.txt"), "") == 0


def test_route_counts_the_last_iteration_and_its_report():
    log = case("flow_route_clean.txt")
    last = log.rindex("Number of violations = 0")
    two = log[:last] + "Number of violations = 2" + log[last + len("Number of violations = 0"):]
    assert parse_route(two, case("flow_route_drc_two.txt")) == 2


@pytest.mark.parametrize("log, report", [
    ("flow_route_clean.txt", "flow_route_drc_two.txt"),   # report disagrees with the router
    ("flow_route_unfinished.txt", None),                  # routing never completed
    ("flow_slack_slow.txt", None),                        # no router output at all
])
def test_route_missing_or_disagreeing_fails(log, report):
    with pytest.raises(BenchError):
        parse_route(case(log), case(report) if report else "")


def test_route_stopped_after_a_second_pass_fails():
    log = case("flow_route_clean.txt")
    cut = log[:log.index("Number of violations = 4")] + "Number of violations = 4.\n"
    with pytest.raises(BenchError):
        parse_route(cut, "")


def test_antenna_known_log():
    assert parse_antenna(case("flow_route_clean.txt")) == 0


def test_antenna_takes_the_last_check_and_the_larger_count():
    text = ("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
            "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    assert parse_antenna(text) == 3
    reversed_counts = text.replace("Found 2 net", "Found 4 net").replace("Found 3 pin", "Found 1 pin")
    assert parse_antenna(reversed_counts) == 4


@pytest.mark.parametrize("text", [
    "[INFO ANT-0002] Found 0 net violations.\n",
    case("flow_route_unfinished.txt").replace("ANT-", "XXX-"),
])
def test_missing_antenna_check_fails(text):
    with pytest.raises(BenchError):
        parse_antenna(text)


def test_design_metrics():
    metrics = {"finish__design__instance__count__stdcell": 7012, "finish__design__core__area": 151234.5}
    assert parse_design(metrics) == (7012, 151234.5)
    with pytest.raises(BenchError):
        parse_design({"finish__design__core__area": 1.0})
