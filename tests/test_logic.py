"""Tests of the logic bench's log reading and running (notac.logic).

The logs under tests/cases/logic/ are excerpts in the form that tests/rtl/notac_logic_tb.sv and
tests/rtl/notac_reset_tb.sv print (a passing run, a run with two failures, a time-out)."""
import os
import sys

import pytest

from notac import logic

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_bench_known_answers():
    assert logic.parse_bench(case("bench_pass.log")) == (0, 1035)
    assert logic.parse_bench(case("bench_fail.log")) == (2, 1035)


def test_reset_known_answers():
    assert logic.parse_reset(case("reset_pass.log")) == 0
    assert logic.parse_reset(case("reset_fail.log")) == 1


def test_time_out_log_has_no_figures():
    with pytest.raises(logic.LogicError, match="no failures, checks"):
        logic.parse_bench(case("bench_timeout.log"))


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("checks = 1035\n", ""), "no checks"),
    (lambda t: t.replace("failures = 2\n", ""), "no failures"),
    (lambda t: t.replace("failures = 2", "failures = two"), "not a whole number"),
    (lambda t: t.replace("failures = 2", "failures = -2"), "not a whole number"),
    (lambda t: t.replace("checks = 1035", "checks = 1035.0"), "not a whole number"),
    (lambda t: t + "checks = 1035\n", "twice"),
    (lambda t: t.replace("failures = 2", "failures = 1"), "FAIL lines"),
    (lambda t: t.replace("failures = 2", "failures = 3"), "FAIL lines"),
    (lambda t: t.replace("checks = 1035", "checks = 0"), "no check"),
    (lambda t: "", "no failures, checks"),
])
def test_garbled_bench_log_raises(edit, match):
    with pytest.raises(logic.LogicError, match=match):
        logic.parse_bench(edit(case("bench_fail.log")))


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("reset_unknowns = 1\n", ""), "no reset_unknowns"),
    (lambda t: t.replace("reset_samples = 27649\n", ""), "no reset_samples"),
    (lambda t: t.replace("reset_samples = 27649", "reset_samples = 0"), "no output was looked at"),
    (lambda t: t.replace("reset_unknowns = 1", "reset_unknowns = 0"), "FAIL lines"),
    (lambda t: t.replace("reset_unknowns = 1", "reset_unknowns = x"), "not a whole number"),
])
def test_garbled_reset_log_raises(edit, match):
    with pytest.raises(logic.LogicError, match=match):
        logic.parse_reset(edit(case("reset_fail.log")))


def test_failed_missing_or_slow_command_raises(tmp_path):
    log = str(tmp_path / "x.log")
    with pytest.raises(logic.LogicError, match="exit 3"):
        logic._run([sys.executable, "-c", "import sys; sys.exit(3)"], log, 30, "crash")
    with pytest.raises(logic.LogicError, match="not found"):
        logic._run(["nokit-no-such-tool"], log, 30, "missing")
    with pytest.raises(logic.LogicError, match="time-out"):
        logic._run([sys.executable, "-c", "import time; time.sleep(30)"], log, 0.5, "slow")


def test_missing_source_raises(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(logic.LogicError, match="not found"):
        logic.run(str(tmp_path / "work"))
    assert logic.main(["logic", str(tmp_path / "work")]) == 1
