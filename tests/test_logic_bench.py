"""Tests of the logic bench's figure reading (benches/logic.py). No simulator is needed here."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import logic  # noqa: E402

LOG = """\
      1000 FAIL after D5 S/H cap 3: P 2 N 1, table P 1 N 2
conversions = 1236
failures = 7
tests/logic/tb_sar_ctrl.sv:221: $finish called at 618610375 (1ps)
"""


def test_figures_known_log():
    assert logic.figures(LOG, ["failures", "conversions"]) == {"failures": 7, "conversions": 1236}


def test_missing_figure_line_fails():
    with pytest.raises(logic.BenchError, match="x_outputs"):
        logic.figures(LOG, ["failures", "x_outputs"])


def test_empty_log_fails():
    with pytest.raises(logic.BenchError, match="missing"):
        logic.figures("", ["failures"])


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures ="])
def test_garbled_figure_fails(line):
    with pytest.raises(logic.BenchError):
        logic.figures(line + "\n", ["failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures("failures = 0\nfailures = 3\n", ["failures"])


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2)])
def test_failures_of_both_benches_add(first, second):
    out = logic.combine({"failures": first, "conversions": 10}, {"failures": second, "x_outputs": 3})
    assert out == {"conversions": 10, "failures": 7, "x_outputs": 3}


def test_x_outputs_come_from_the_reset_test():
    out = logic.combine({"failures": 0, "conversions": 10}, {"failures": 0, "x_outputs": 4})
    assert out["x_outputs"] == 4 and out["failures"] == 0


def test_a_command_that_fails_raises(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.run(["false"], str(tmp_path / "false.log"))
