# ----------------------------------------------------------------------------
# test_stimulus.py   PWL corners of stepped bench inputs
# ----------------------------------------------------------------------------

import pytest

from twbench.stimulus import steps


def test_each_change_holds_then_ramps():
    points = steps([0.0, 0.0, 1.0, 0.5], lambda index: 10.0 * index, 1.0)
    assert points == [(0.0, 0.0), (20.0, 0.0), (21.0, 1.0), (30.0, 1.0), (31.0, 0.5)]


def test_start_is_asked_for_the_decision_changed_into():
    asked = []
    steps([0, 1, 1, 2], lambda index: asked.append(index) or float(index), 0.5)
    assert asked == [1, 3]


def test_constant_input_is_one_point():
    assert steps([0.3] * 5, lambda index: pytest.fail("no change to start"), 1.0) == [(0.0, 0.3)]
