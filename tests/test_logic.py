from pathlib import Path

import pytest

from benches import logic
from benches.logic import LogicError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# testbench log

def test_failing_log_gives_its_failures_and_checks():
    text = case("logic_bench_failing.log")
    assert logic.bench_failures(text) == 99637
    assert logic.checked(text) == 471510


def test_passing_log_gives_no_failures():
    assert logic.bench_failures(case("logic_bench_passing.log")) == 0


def test_summary_keeps_a_few_failures_and_the_coverage():
    lines = logic.summary(case("logic_bench_failing.log"))
    failures = [line for line in lines if " ns " in line]
    assert len(failures) == logic.SHOWN
    assert failures[0].startswith("1826.149 ns  sample 1 slot 20: int_cds is 1")
    assert "TEST_RUN: 384 swept changes, 0 slot and edge positions missed" in lines
    assert not any(" = " in line for line in lines)


def test_truncated_log_fails():
    with pytest.raises(LogicError):
        logic.bench_failures(case("logic_bench_truncated.log"))


def test_garbled_count_fails():
    with pytest.raises(LogicError):
        logic.bench_failures(case("logic_bench_garbled.log"))


def test_repeated_count_fails():
    with pytest.raises(LogicError):
        logic.bench_failures(case("logic_bench_twice.log"))


def test_empty_log_fails():
    with pytest.raises(LogicError):
        logic.bench_failures("")


# reset test log

def test_reset_log_gives_its_unknown_outputs():
    assert logic.reset_unknowns(case("logic_reset_unknown.log")) == 1


def test_reset_log_without_checks_fails():
    with pytest.raises(LogicError):
        logic.reset_unknowns(case("logic_reset_no_checks.log"))


def test_logs_are_not_read_for_each_other():
    with pytest.raises(LogicError):
        logic.reset_unknowns(case("logic_bench_passing.log"))
    with pytest.raises(LogicError):
        logic.bench_failures(case("logic_reset_unknown.log"))


# simulations

def test_testbench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "logic_broken_tb", [CASES / "logic_broken_tb.sv"])


def test_simulation_that_stops_with_an_error_fails(tmp_path):
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "logic_fatal_tb", [CASES / "logic_fatal_tb.sv"])


def test_bench_exits_non_zero_when_a_simulation_cannot_be_built(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "LOGIC", CASES)
    monkeypatch.setattr(logic, "TESTBENCH", ("logic_broken_tb", ["logic_broken_tb.sv"]))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out
