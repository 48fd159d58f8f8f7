import pytest

from measure.data import MeasurementError
from measure.logic import read_counts


def test_counts_of_a_bench_log(case):
    counts = read_counts(case("logic_bench.log"), ["checks", "failures"])
    assert counts == {"checks": 66683, "failures": 3}


def test_a_missing_count_fails(case):
    with pytest.raises(MeasurementError, match="unknown_outputs"):
        read_counts(case("logic_bench.log"), ["failures", "unknown_outputs"])


def test_a_garbled_count_fails():
    with pytest.raises(MeasurementError):
        read_counts("failures = x\n", ["failures"])
    with pytest.raises(MeasurementError):
        read_counts("failures = -1\n", ["failures"])


def test_a_count_printed_twice_fails():
    with pytest.raises(MeasurementError):
        read_counts("failures = 0\nfailures = 2\n", ["failures"])


def test_an_empty_log_fails():
    with pytest.raises(MeasurementError):
        read_counts("", ["failures"])
