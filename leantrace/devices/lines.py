"""Least-squares lines and dot products summed in a fixed order

numpy's polyfit solves through LAPACK and its dot through BLAS, whose sums follow the kernel that
OpenBLAS picks for the host. These sum with math.fsum, so a printed figure is the same on every
host."""

from __future__ import annotations

import math
from typing import Sequence


class LineError(ValueError):
    """A line through too few points, or through points all at one abscissa."""


def dot(x: Sequence[float], y: Sequence[float]) -> float:
    if len(x) != len(y):
        raise LineError(f"vectors of {len(x)} and {len(y)} values")
    return math.fsum(float(a) * float(b) for a, b in zip(x, y))


def line(x: Sequence[float], y: Sequence[float]) -> tuple[float, float]:
    """Slope and intercept of the least-squares line of y on x."""
    x = [float(value) for value in x]
    y = [float(value) for value in y]
    if len(x) != len(y) or len(x) < 2:
        raise LineError(f"a line needs two or more points, got {len(x)} abscissas and {len(y)} ordinates")
    mean_x = math.fsum(x) / len(x)
    mean_y = math.fsum(y) / len(y)
    spread = math.fsum((a - mean_x) * (a - mean_x) for a in x)
    if not spread > 0:
        raise LineError("every point lies at one abscissa")
    slope = math.fsum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x
