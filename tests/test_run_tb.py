import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "rtl"))
import run_tb  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_passing_run():
    assert run_tb.read_figures(read("tune_tb_pass.log")) == {"failures": 0, "cases": 36, "not_nearest": 3}


def test_failing_run():
    assert run_tb.read_figures(read("tune_tb_fail.log")) == {"failures": 2, "cases": 3, "not_nearest": 1}


@pytest.mark.parametrize("name", ["tune_tb_truncated.log", "tune_tb_failures_unprinted.log"])
def test_broken_run_fails(name):
    with pytest.raises(run_tb.ReportError):
        run_tb.read_figures(read(name))


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\ncases = 36\nnot_nearest = 0\nfailures = 0\n",
    "failures = -1\ncases = 36\nnot_nearest = 0\n",
    "failures = 0\ncases = 0\nnot_nearest = 0\n",
    "failures = 0\ncases = 36\n",
    "failures = 0.5\ncases = 36\nnot_nearest = 0\n",
])
def test_garbled_figures_fail(text):
    with pytest.raises(run_tb.ReportError):
        run_tb.read_figures(text)
