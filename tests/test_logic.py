import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from logic import BenchError, read_failures  # noqa: E402

RUN = """\
pass reset_outputs_known
  search_result_12: trim 12 (predicted 12, wanted 12), cal_done 1 cal_fail 0, 10 conversions
FAIL search_result_15
pass search_result_16
FAIL window_follows_trigger
failures = 2
logic_tb.sv:900: $finish called at 236132000 (1ps)
"""


def test_known_count_is_read():
    assert read_failures(RUN) == 2


def test_clean_run_reads_zero():
    assert read_failures("pass a\npass b\nfailures = 0\n") == 0


def test_count_of_ten_is_not_cut_to_one_digit():
    text = "".join(f"FAIL case_{i}\n" for i in range(10)) + "failures = 10\n"
    assert read_failures(text) == 10


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no 'failures = N'"):
        read_failures("pass a\nFAIL b\n")


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_failures("")


@pytest.mark.parametrize("count", ["two", "2.5", "-1", "", "2 3", "0x2"])
def test_garbled_count_fails(count):
    with pytest.raises(BenchError):
        read_failures(f"FAIL a\nFAIL b\nfailures = {count}\n")


def test_two_count_lines_fail():
    with pytest.raises(BenchError, match="2 'failures = N' lines"):
        read_failures("failures = 0\nfailures = 0\n")


@pytest.mark.parametrize("listed, counted", [(1, 2), (2, 1), (0, 1)])
def test_count_that_disagrees_with_the_listed_failures_fails(listed, counted):
    with pytest.raises(BenchError, match="listed"):
        read_failures("".join(f"FAIL case_{i}\n" for i in range(listed)) + f"failures = {counted}\n")


def test_count_in_the_middle_of_a_line_is_not_taken():
    with pytest.raises(BenchError):
        read_failures("FAIL a\nno failures = 1 here\n")
