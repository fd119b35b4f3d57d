"""Least-squares lines and dot products summed in a fixed order"""

import pytest

from leantrace.devices import lines
from leantrace.devices.lines import LineError


def test_line_by_hand():
    # through (0, 1), (1, 0), (2, 5): mean x 1, mean y 2, slope (-1 * -1 + 1 * 3) / 2 = 2, intercept 0
    slope, intercept = lines.line([0.0, 1.0, 2.0], [1.0, 0.0, 5.0])
    assert slope == pytest.approx(2.0, rel=1e-15)
    assert intercept == pytest.approx(0.0, abs=1e-15)
    # the same points in the other order give the same line
    assert lines.line([2.0, 1.0, 0.0], [5.0, 0.0, 1.0]) == (slope, intercept)


def test_line_of_a_falling_law():
    slope, intercept = lines.line([-0.2, 0.0, 0.3], [0.836, 0.8, 0.746])
    assert slope == pytest.approx(-0.18, rel=1e-12)
    assert intercept == pytest.approx(0.8, rel=1e-12)


def test_dot_by_hand():
    assert lines.dot([1.0, 2.0, 3.0], [4.0, -5.0, 6.0]) == 12.0


@pytest.mark.parametrize("x, y, match", [
    ([1.0], [2.0], "two or more"),
    ([1.0, 2.0], [2.0], "two or more"),
    ([1.0, 1.0, 1.0], [2.0, 3.0, 4.0], "one abscissa"),
])
def test_bad_lines_fail(x, y, match):
    with pytest.raises(LineError, match=match):
        lines.line(x, y)


def test_dot_of_unequal_lengths_fails():
    with pytest.raises(LineError, match="2 and 3"):
        lines.dot([1.0, 2.0], [1.0, 2.0, 3.0])
