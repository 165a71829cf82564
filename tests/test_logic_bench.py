import pytest

from logic import BenchError, parse_cases, parse_reset, total

BENCH_OUTPUT = """PASS registers read back what was written
  PRBS7 checker: 37 errors in 8752 bits
PASS PRBS7 checker locks and counts injected errors exactly
  discard window after a code change: eye area 12 with the default window, expected 40
FAIL discard window after a code change (1 checks)
cases = 3
failures = 1
- logic_tb.sv:859: Verilog $finish
"""


def test_cases_and_failures():
    assert parse_cases(BENCH_OUTPUT) == (3, 1)


def test_all_passed():
    text = "PASS a\nPASS b\ncases = 2\nfailures = 0\n"
    assert parse_cases(text) == (2, 0)


@pytest.mark.parametrize("text", [
    "PASS a\nfailures = 0\n",                                # no case count
    "PASS a\ncases = 1\n",                                   # no failure count
    "PASS a\nPASS b\ncases = 1\nfailures = 0\n",              # a case line too many
    "PASS a\nFAIL b (1 checks)\ncases = 2\nfailures = 0\n",   # a failure not counted
    "PASS a\ncases = 1\nfailures = 0\ncases = 1\n",           # repeated
    "PASS a\ncases = one\nfailures = 0\n",                    # garbled
    "",
])
def test_garbled_bench_output_fails(text):
    with pytest.raises(BenchError):
        parse_cases(text)


def test_reset_unknowns():
    assert parse_reset("unknown output wc\nreset_checks = 8528\nreset_unknown_outputs = 1\n") == 1
    assert parse_reset("reset_checks = 10\nreset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "reset_checks = 0\nreset_unknown_outputs = 0\n",   # nothing sampled
    "reset_checks = 12\n",                             # no figure
    "reset_checks = 12\nreset_unknown_outputs = -1\n",
])
def test_reset_without_result_fails(text):
    with pytest.raises(BenchError):
        parse_reset(text)


def test_total_sums_runs():
    assert total([(27, 2), (1, 0), (1, 1)], expected=29) == (29, 3)
    assert total([(1, 1), (27, 0)], expected=28) == (28, 1)


def test_short_case_count_fails():
    with pytest.raises(BenchError):
        total([(26, 0), (1, 0)], expected=28)
