"""Tests of the channel run's figures from its logs (notac.chanrun), used by the channel
crossing's report (tools/channel_crossing.py)."""
import os

import pytest

from notac import chanrun

CASES = os.path.join(os.path.dirname(__file__), "cases", "chanrun")


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def test_known_figures():
    figs, problems = chanrun.summary(read("run_ok.log"), read("post_ok.log"))
    assert problems == []
    assert figs == pytest.approx({"offset_mv": 2.2301, "trim_code": 22, "span_v": 0.94180,
                                  "search_margin_mv": 3.412, "offset_pretrim_mv": 111.708,
                                  "iavdd_ua": 94.8612}, abs=1e-9)
    # offset_at_ready_mv is not offset_mv, and a comment line is no figure
    assert "offset_at_ready_mv" not in figs


def test_post_error_is_a_problem():
    figs, problems = chanrun.summary(read("run_ok.log"), read("post_wrong.log"))
    assert figs["trim_code"] == 24
    assert "search_margin_mv printed 0 times" in problems
    assert any(p.startswith("ERROR: the comparator decided against") for p in problems)


def test_stopped_run_is_a_problem():
    figs, problems = chanrun.summary(read("run_stopped.log"), "")
    assert figs == {}
    assert len([p for p in problems if "printed 0 times" in p]) == len(chanrun.REPORTED)
    assert any("Timestep too small" in p for p in problems)


def test_figure_printed_twice_is_a_problem():
    figs, problems = chanrun.summary(read("run_ok.log") + "iavdd_ua = 90.0\n", read("post_ok.log"))
    assert figs["iavdd_ua"] == 90.0
    assert problems == ["iavdd_ua printed 2 times"]


def test_garbled_value_is_not_a_figure():
    _, problems = chanrun.summary(read("run_ok.log"), read("post_ok.log").replace("= 0.94180", "= 0.94l80"))
    assert problems == ["span_v printed 0 times"]
