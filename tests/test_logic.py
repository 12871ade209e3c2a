from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_passing_checks():
    passed, failed = logic.check_results(case("logic_pass.log"))
    assert (passed, failed) == (6, [])
    assert logic.failure_count(passed, failed, 6) == 0


def test_failed_checks_are_counted():
    passed, failed = logic.check_results(case("logic_fault.log"))
    assert passed == 1
    assert len(failed) == 5
    assert failed[0].startswith("config pins")
    assert logic.failure_count(passed, failed, 6) == 5


def test_checks_that_never_ran_count_as_failed():
    assert logic.failure_count(6, [], 70) == 64
    assert logic.failure_count(1, ["a", "b"], 5) == 4


def test_more_checks_than_expected_fail():
    with pytest.raises(logic.BenchError):
        logic.failure_count(6, [], 5)


def test_unfinished_testbench_fails():
    with pytest.raises(logic.BenchError):
        logic.check_results(case("logic_truncated.log"))


def test_summary_must_match_the_lines():
    text = case("logic_pass.log").replace("6 passed, 0 failed", "7 passed, 0 failed")
    with pytest.raises(logic.BenchError):
        logic.check_results(text)


def test_known_outputs_after_reset():
    assert logic.unknown_outputs(case("reset_known.log"), 3) == set()


def test_unknown_outputs_are_named_once():
    assert logic.unknown_outputs(case("reset_unknown.log"), 3) == {"sdo", "fdn", "tsel1"}


@pytest.mark.parametrize("expected", [2, 4])
def test_reset_read_count_must_match(expected):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(case("reset_known.log"), expected)


def test_garbled_reset_read_fails():
    text = case("reset_known.log").replace("= 0000000", "= 000000", 1)
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(text, 3)
