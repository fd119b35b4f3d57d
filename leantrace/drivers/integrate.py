"""A stiff integrator whose result does not depend on the host's BLAS

The driver model integrated its node equations with scipy's odeint (LSODA). LSODA solves its
Newton systems through BLAS routines, and OpenBLAS picks their kernel by the host's processor, so
the same run gave pin waveforms that differed in the last bits from one kernel to the next. Once
the step sequence parts, the waveforms differ by as much as the tolerance, which moves printed
slews in their last digit (a run with OPENBLAS_CORETYPE=SkylakeX against the machine's own kernel
moved a pi-model sink slew by 0.036 ps). This integrator takes every step with Python floats and
numpy's elementwise arithmetic, sums its norms with math.fsum, and solves its linear systems by
the fixed-order elimination of kernel.solve, so a run gives the same bits on any host.

The method is TR-BDF2 written as a three-stage singly diagonal implicit Runge-Kutta method, with
the embedded third-order estimate and its filter through the iteration matrix of Hosea and
Shampine ("Analysis and implementation of TR-BDF2", Applied Numerical Mathematics 20, 1996).
Its stages are a trapezoidal step to t + gamma h and a BDF2 step to t + h; it is L-stable, so the
fast node time constants of a cell do not hold the step down. Between steps the solution is the
cubic Hermite polynomial through both ends and their rates."""

from __future__ import annotations

import math
from typing import Callable

import numpy as np

from leantrace.drivers import kernel

GAMMA = 2.0 - math.sqrt(2.0)
D = GAMMA / 2.0
W = math.sqrt(2.0) / 4.0
# the main weights b = (W, W, D) less the embedded (1 - W) / 3, (3 W + 1) / 3, D / 3
ERROR_WEIGHTS = ((4.0 * W - 1.0) / 3.0, -1.0 / 3.0, 2.0 * D / 3.0)

NEWTON_ITERATIONS = 6
# a Newton update this small against the error scale ends the iteration
NEWTON_TOLERANCE = 0.01
NEWTON_FLOOR = 1e-5
# the least rate a carried rate is taken at
MIN_RATE = 0.05
SAFETY = 0.9
MAX_GROWTH = 5.0
MIN_SHRINK = 0.2
REJECT_SHRINK = 0.25
JACOBIAN_STEP = math.sqrt(2.0 ** -52)
# a step whose Newton iteration took this many updates, or that was tried again, refreshes the Jacobian
SLOW_NEWTON = 3
LAST_STRETCH = 0.01


class IntegrationError(RuntimeError):
    """An integration that cannot start or did not finish within its bounds."""


Rates = Callable[[float, np.ndarray], np.ndarray]


def _norm(values: np.ndarray, scale: np.ndarray) -> float:
    """Root mean square of values over scale, summed in order."""
    ratios = (values / scale).tolist()
    return math.sqrt(math.fsum(r * r for r in ratios) / len(ratios))


def _jacobian(rates: Rates, t: float, y: np.ndarray, at: np.ndarray, floor: np.ndarray) -> np.ndarray:
    """Forward differences of the rates, one state at a time."""
    found = np.empty((y.size, y.size))
    for j in range(y.size):
        moved = y.copy()
        delta = JACOBIAN_STEP * max(abs(float(y[j])), float(floor[j]))
        moved[j] += delta
        delta = float(moved[j] - y[j])
        found[:, j] = (np.asarray(rates(t, moved), dtype=float) - at) / delta
    return found


def _solve(matrix: np.ndarray, right: np.ndarray) -> np.ndarray:
    found, singular = kernel.solve(matrix, right)
    if singular:
        raise IntegrationError("the Newton matrix of a step is singular")
    return found


def _stage(rates: Rates, t: float, known: np.ndarray, guess: np.ndarray, dh: float, matrix: np.ndarray,
           scale: np.ndarray, carried: float | None) -> tuple[np.ndarray, int, float | None] | None:
    """z = known + dh f(t, z) by Newton's method on the matrix I - dh J. carried is the rate at
    which the last iteration's updates shrank, which lets a first update end the iteration.
    Returns z, the rate evaluations it took and the rate to carry on, or None where the iteration
    does not converge."""
    z = guess.copy()
    previous = None
    rate = max(carried, MIN_RATE) if carried is not None else None
    for iteration in range(1, NEWTON_ITERATIONS + 1):
        residual = z - known - dh * np.asarray(rates(t, z), dtype=float)
        update = _solve(matrix, -residual)
        z = z + update
        size = _norm(update, scale)
        if not math.isfinite(size):
            return None
        if size <= NEWTON_FLOOR:
            # an update this far below the tolerance is rounding, whatever its rate
            return z, iteration, carried
        if previous is not None:
            rate = size / previous
            if rate >= 1.0:
                return None
        # the distance left to the root, from the rate at which the updates shrink
        if rate is not None and rate / (1.0 - rate) * size <= NEWTON_TOLERANCE:
            return z, iteration, rate
        previous = size
    return None


def _hermite(theta: np.ndarray, h: float, y0: np.ndarray, f0: np.ndarray, y1: np.ndarray, f1: np.ndarray
             ) -> np.ndarray:
    """The cubic through (y0, f0) and (y1, f1) at fractions theta of the step, one row a fraction."""
    theta = theta[:, None]
    theta2 = theta * theta
    theta3 = theta2 * theta
    return ((2.0 * theta3 - 3.0 * theta2 + 1.0) * y0 + (theta3 - 2.0 * theta2 + theta) * (h * f0)
            + (3.0 * theta2 - 2.0 * theta3) * y1 + (theta3 - theta2) * (h * f1))


def integrate(rates: Rates, start, begin: float, end: float, samples, rtol: float, atol: float,
              hmax: float = math.inf, max_steps: int = 100_000) -> tuple[np.ndarray, np.ndarray]:
    """y' = rates(t, y) from y(begin) = start to end. Returns y at each of samples (rows, in the
    order given, each within [begin, end]) and y(end). Steps never pass end and last at most
    hmax, or 1% more where a step is stretched to reach end; the error estimate of each step is
    held within atol + rtol |y|."""
    y = np.array(start, dtype=float)
    times = np.asarray(samples, dtype=float)
    if y.ndim != 1 or y.size == 0 or not np.all(np.isfinite(y)):
        raise IntegrationError("the start must be a nonempty vector of finite numbers")
    if not (math.isfinite(begin) and math.isfinite(end) and end > begin):
        raise IntegrationError(f"the span from {begin!r} to {end!r} must be finite and forward")
    if not (rtol > 0 and atol > 0 and hmax > 0 and max_steps > 0):
        raise IntegrationError("rtol, atol, hmax and max_steps must be positive")
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(times < begin) or np.any(times > end):
        raise IntegrationError(f"every sample time must lie from {begin!r} to {end!r}")
    order = np.argsort(times, kind="stable")
    ordered = times[order]
    out = np.empty((times.size, y.size))
    out[times == begin] = y
    next_sample = int(np.count_nonzero(ordered == begin))

    floor = np.full(y.size, atol / rtol)
    t = float(begin)
    f = np.asarray(rates(t, y), dtype=float)
    if f.shape != y.shape or not np.all(np.isfinite(f)):
        raise IntegrationError("the rates at the start are not a finite vector of the state's size")

    # a first step that moves the state by about a hundredth of its scale
    scale = atol + rtol * np.abs(y)
    speed = _norm(f, scale)
    h = 0.01 * _norm(np.maximum(np.abs(y), floor), scale) / speed if speed > 0 else (end - begin)
    h = min(h, hmax, end - begin)

    jacobian = _jacobian(rates, t, y, f, floor)
    fresh = True
    rejected = False
    carried = None
    identity = np.eye(y.size)
    steps = 0
    while t < end:
        steps += 1
        if steps > max_steps:
            raise IntegrationError(f"no end after {max_steps} steps (t = {t!r} of {end!r})")
        # a step that would leave a sliver before the end runs to the end
        if t + h * (1 + LAST_STRETCH) >= end:
            h = end - t
        if not h > 1e-15 * max(abs(t), abs(end) + (end - begin)):
            raise IntegrationError(f"the step fell to {h!r} at t = {t!r}")
        matrix = identity - (D * h) * jacobian

        # the trapezoidal stage to t + GAMMA h, then the BDF2 stage to t + h
        known = y + (D * h) * f
        second = _stage(rates, t + GAMMA * h, known, y + (GAMMA * h) * f, D * h, matrix, scale, carried)
        third = None
        if second is not None:
            z2 = second[0]
            k2 = (z2 - known) / (D * h)
            known = y + (W * h) * f + (W * h) * k2
            third = _stage(rates, t + h, known, y + (z2 - y) / GAMMA, D * h, matrix, scale, second[2])
        if third is None:
            carried = None
            # refresh a stale Jacobian before giving up the step size
            rejected = True
            if fresh:
                h *= REJECT_SHRINK
            else:
                jacobian = _jacobian(rates, t, y, f, floor)
                fresh = True
            continue
        z3 = third[0]
        carried = third[2]
        k3 = (z3 - known) / (D * h)

        # the embedded estimate, filtered through the iteration matrix
        raw = h * (ERROR_WEIGHTS[0] * f + ERROR_WEIGHTS[1] * k2 + ERROR_WEIGHTS[2] * k3)
        estimate = _solve(matrix, raw)
        scale = atol + rtol * np.maximum(np.abs(y), np.abs(z3))
        error = _norm(estimate, scale)
        if not math.isfinite(error):
            h *= REJECT_SHRINK
            rejected = True
            continue
        factor = SAFETY * error ** (-1.0 / 3.0) if error > 0 else MAX_GROWTH
        if error > 1.0:
            h *= max(MIN_SHRINK, factor)
            rejected = True
            continue

        # accepted: fill the samples the step covers
        after = t + h if t + h < end else end
        last = int(np.searchsorted(ordered, after, side="right"))
        if last > next_sample:
            chosen = order[next_sample:last]
            out[chosen] = _hermite((times[chosen] - t) / h, h, y, f, z3, k3)
            next_sample = last
        t, y, f = after, z3, k3
        fresh = False
        if max(second[1], third[1]) >= SLOW_NEWTON or rejected:
            jacobian = _jacobian(rates, t, y, np.asarray(rates(t, y), dtype=float), floor)
            fresh = True
        rejected = False
        h = min(h * min(MAX_GROWTH, max(MIN_SHRINK, factor)), hmax)
    return out, y
