"""The counter bench's reading of its testbench log."""

import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "counter")
spec = importlib.util.spec_from_file_location("counter", os.path.join(ROOT, "benches", "counter.py"))
counter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_of_a_known_log():
    failures, count_error, unknowns = counter.figures(read("good.log"))
    assert failures == 1
    assert count_error == pytest.approx(0.9)
    assert unknowns == 3


def test_largest_error_in_either_order():
    lines = read("good.log").splitlines()
    cases, summary = lines[:-1], lines[-1]
    reordered = "\n".join(list(reversed(cases)) + [summary])
    assert counter.figures(reordered)[1] == pytest.approx(0.9)


def test_error_is_taken_on_both_sides():
    # the largest error lies under the exact count, then over it
    text = read("good.log").replace("count=66 exact=65.625", "count=66 exact=66.000")
    assert counter.figures(text)[1] == pytest.approx(0.9)
    text = read("good.log").replace("count=65 exact=65.900", "count=65 exact=65.000")
    assert counter.figures(text)[1] == pytest.approx(0.375)


def test_error_of_a_large_count_in_either_order():
    # a band-2 tester count, past 2^16, whose error is the largest
    line = ("case band2_top_tester: PASS ref_mhz=50.000 window=4095 carrier_ghz=6.020000 phase=0.19 min=61628 "
            "max=61631 count=61630 exact=61629.050 error=0.950 done=1 pass=1 expect=1 unknown=0")
    lines = read("good.log").splitlines()
    cases, summary = lines[:-1], "counter_tb: 7 cases, 1 failed"
    for order in (cases + [line], [line] + cases):
        assert counter.figures("\n".join(order + [summary]))[1] == pytest.approx(0.95)


def test_log_without_summary_fails():
    with pytest.raises(counter.BenchError, match="summary"):
        counter.figures(read("truncated.log"))


def test_summary_that_disagrees_fails():
    text = read("good.log").replace("6 cases, 1 failed", "7 cases, 1 failed")
    with pytest.raises(counter.BenchError, match="7 cases"):
        counter.figures(text)


def test_garbled_case_line_fails():
    text = read("good.log").replace("case whole_run: PASS", "case whole_run PASS")
    with pytest.raises(counter.BenchError, match="unreadable"):
        counter.figures(text)


def test_unknown_count_fails():
    with pytest.raises(counter.BenchError, match="COUNT reads x"):
        counter.figures(read("unknown_count.log"))


def test_log_without_exact_counts_fails():
    lines = [line for line in read("good.log").splitlines() if "exact=" not in line or "exact=none" in line]
    lines[-1] = "counter_tb: 3 cases, 0 failed"
    with pytest.raises(counter.BenchError, match="no case has an exact count"):
        counter.figures("\n".join(lines))


def test_values_at_time_zero_are_found():
    found = counter.initial_values(read("preset.sv"))
    assert found == ["logic [1:0] next = 2'b01;", "initial state = 2'b00;"]


def test_counter_rtl_sets_nothing_at_time_zero():
    with open(os.path.join(ROOT, "rtl", "freq_counter.sv")) as handle:
        assert counter.initial_values(handle.read()) == []
