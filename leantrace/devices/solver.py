"""Bounded least squares in fixed-order arithmetic

The fit used scipy's least_squares (trust-region reflective, Jacobian scaling), which solves each
step in OpenBLAS and LAPACK. Their kernels are picked at run time by the host, and a fit that
stops on its evaluation bound carries their last-bit differences into the card. This module
takes the same method, the trust-region reflective algorithm of Branch, Coleman and Li with
scipy's step selection and exact trust-region solve, and forms every product, factorisation and
singular value decomposition in compiled loops of fixed order, so that the same residuals give
the same steps on every host."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np
from numba import njit

EPS = float(np.finfo(float).eps)

# scipy's default tolerances
COST_TOLERANCE = 1e-8
STEP_TOLERANCE = 1e-8
GRADIENT_TOLERANCE = 1e-8

# sweeps of the Jacobi singular value decomposition
JACOBI_SWEEPS = 60


class SolverError(ValueError):
    """A problem the solver cannot start on."""


@dataclass
class Result:
    x: np.ndarray
    cost: float
    evaluations: int
    iterations: int
    message: str


# compiled linear algebra
@njit(cache=True, error_model="numpy")
def dot(a, b):
    total = 0.0
    for i in range(a.size):
        total += a[i] * b[i]
    return total


@njit(cache=True, error_model="numpy")
def product(matrix, vector):
    """matrix times vector, each row summed in order."""
    out = np.zeros(matrix.shape[0])
    for i in range(matrix.shape[0]):
        total = 0.0
        for k in range(vector.size):
            total += matrix[i, k] * vector[k]
        out[i] = total
    return out


@njit(cache=True, error_model="numpy")
def transposed_product(matrix, vector):
    """matrix' times vector, each column summed in row order."""
    out = np.zeros(matrix.shape[1])
    for i in range(matrix.shape[0]):
        for k in range(matrix.shape[1]):
            out[k] += matrix[i, k] * vector[i]
    return out


@njit(cache=True, error_model="numpy")
def column_norms(matrix):
    out = np.zeros(matrix.shape[1])
    for i in range(matrix.shape[0]):
        for k in range(matrix.shape[1]):
            out[k] += matrix[i, k] * matrix[i, k]
    return np.sqrt(out)


@njit(cache=True, error_model="numpy")
def householder(matrix, right):
    """Triangularise matrix (rows >= columns) in place by Householder reflections, applying them
    to right as well. Returns R and the leading part of Q'right."""
    rows, columns = matrix.shape
    for j in range(columns):
        norm = 0.0
        for i in range(j, rows):
            norm += matrix[i, j] * matrix[i, j]
        norm = np.sqrt(norm)
        if norm == 0.0:
            continue
        alpha = -norm if matrix[j, j] >= 0 else norm
        matrix[j, j] -= alpha
        length = 0.0
        for i in range(j, rows):
            length += matrix[i, j] * matrix[i, j]
        for k in range(j + 1, columns):
            total = 0.0
            for i in range(j, rows):
                total += matrix[i, j] * matrix[i, k]
            factor = 2.0 * total / length
            for i in range(j, rows):
                matrix[i, k] -= factor * matrix[i, j]
        total = 0.0
        for i in range(j, rows):
            total += matrix[i, j] * right[i]
        factor = 2.0 * total / length
        for i in range(j, rows):
            right[i] -= factor * matrix[i, j]
        matrix[j, j] = alpha
        for i in range(j + 1, rows):
            matrix[i, j] = 0.0
    return matrix[:columns, :].copy(), right[:columns].copy()


@njit(cache=True, error_model="numpy")
def jacobi_svd(matrix, sweeps):
    """One-sided Jacobi SVD of a square matrix: U, s (descending) and V with matrix = U diag(s) V'.
    Column pairs are rotated in a fixed order until every pair is orthogonal to working
    precision or the sweeps run out."""
    size = matrix.shape[1]
    work = matrix.copy()
    right = np.eye(size)
    for _ in range(sweeps):
        rotated = False
        for p in range(size - 1):
            for q in range(p + 1, size):
                alpha = 0.0
                beta = 0.0
                gamma = 0.0
                for i in range(work.shape[0]):
                    alpha += work[i, p] * work[i, p]
                    beta += work[i, q] * work[i, q]
                    gamma += work[i, p] * work[i, q]
                if gamma == 0.0 or abs(gamma) <= 1e-15 * np.sqrt(alpha * beta):
                    continue
                rotated = True
                zeta = (beta - alpha) / (2.0 * gamma)
                tangent = (1.0 if zeta >= 0 else -1.0) / (abs(zeta) + np.sqrt(1.0 + zeta * zeta))
                cosine = 1.0 / np.sqrt(1.0 + tangent * tangent)
                sine = cosine * tangent
                for i in range(work.shape[0]):
                    first = work[i, p]
                    work[i, p] = cosine * first - sine * work[i, q]
                    work[i, q] = sine * first + cosine * work[i, q]
                for i in range(size):
                    first = right[i, p]
                    right[i, p] = cosine * first - sine * right[i, q]
                    right[i, q] = sine * first + cosine * right[i, q]
        if not rotated:
            break

    # singular values in descending order, the first index first on a tie
    values = np.sqrt(np.array([dot(work[:, k], work[:, k]) for k in range(size)]))
    order = np.argsort(-values, kind="mergesort")
    left = np.zeros(work.shape)
    for position in range(size):
        k = order[position]
        if values[k] > 0:
            for i in range(work.shape[0]):
                left[i, position] = work[i, k] / values[k]
    return left, values[order], right[:, order].copy()


def _norm(vector: np.ndarray) -> float:
    return math.sqrt(dot(vector, vector))


# trust-region steps, as scipy.optimize._lsq forms them
def _lsq_trust_region(n: int, m: int, uf: np.ndarray, s: np.ndarray, v: np.ndarray, radius: float,
                      initial_alpha: float | None, rtol: float = 0.01, max_iter: int = 10) -> tuple[np.ndarray, float]:
    """The regularised least-squares step of norm radius, or the Gauss-Newton step inside it."""
    def phi_and_derivative(alpha):
        denominator = s * s + alpha
        p_norm = _norm(suf / denominator)
        return p_norm - radius, -math.fsum(suf * suf / (denominator * denominator * denominator)) / p_norm

    suf = s * uf
    full_rank = m >= n and s[-1] > EPS * m * s[0]
    if full_rank:
        step = -product(v, uf / s)
        if _norm(step) <= radius:
            return step, 0.0

    alpha_upper = _norm(suf) / radius
    if full_rank:
        phi, phi_prime = phi_and_derivative(0.0)
        alpha_lower = -phi / phi_prime
    else:
        alpha_lower = 0.0
    if initial_alpha is None or not full_rank and initial_alpha == 0:
        alpha = max(0.001 * alpha_upper, math.sqrt(alpha_lower * alpha_upper))
    else:
        alpha = initial_alpha

    for _ in range(max_iter):
        if alpha < alpha_lower or alpha > alpha_upper:
            alpha = max(0.001 * alpha_upper, math.sqrt(alpha_lower * alpha_upper))
        phi, phi_prime = phi_and_derivative(alpha)
        if phi < 0:
            alpha_upper = alpha
        ratio = phi / phi_prime
        alpha_lower = max(alpha_lower, alpha - ratio)
        alpha -= (phi + radius) * ratio / radius
        if abs(phi) < rtol * radius:
            break

    step = -product(v, suf / (s * s + alpha))
    return step * (radius / _norm(step)), alpha


def _scaling_vector(x, gradient, lower, upper):
    """Coleman and Li's distance to the bound the gradient points at, and its derivative."""
    v = np.ones_like(x)
    dv = np.zeros_like(x)
    mask = (gradient < 0) & np.isfinite(upper)
    v[mask] = upper[mask] - x[mask]
    dv[mask] = -1
    mask = (gradient > 0) & np.isfinite(lower)
    v[mask] = x[mask] - lower[mask]
    dv[mask] = 1
    return v, dv


def _step_to_bound(x, step, lower, upper):
    """Largest multiple of step that keeps x + t step within bounds, and which bounds it meets."""
    moving = np.flatnonzero(step)
    strides = np.full(x.size, np.inf)
    with np.errstate(over="ignore"):
        strides[moving] = np.maximum((lower - x)[moving] / step[moving], (upper - x)[moving] / step[moving])
    least = float(np.min(strides))
    return least, np.equal(strides, least) * np.sign(step).astype(int)


def _intersect_trust_region(x, step, radius):
    a = dot(step, step)
    if a == 0:
        raise SolverError("a zero step cannot meet the trust region")
    b = dot(x, step)
    c = dot(x, x) - radius * radius
    if c > 0:
        raise SolverError("the point lies outside the trust region")
    d = math.sqrt(b * b - a * c)
    q = -(b + math.copysign(d, b))
    first, second = q / a, c / q
    return (first, second) if first < second else (second, first)


def _quadratic_1d(jacobian, gradient, step, diagonal, start=None):
    """Coefficients of the model along start + t step."""
    moved = product(jacobian, step)
    a = 0.5 * (dot(moved, moved) + dot(step * diagonal, step))
    b = dot(gradient, step)
    if start is None:
        return a, b, 0.0
    base = product(jacobian, start)
    b += dot(base, moved) + dot(start * diagonal, step)
    c = 0.5 * dot(base, base) + dot(gradient, start) + 0.5 * dot(start * diagonal, start)
    return a, b, c


def _minimise_1d(a, b, low, high, c=0.0):
    candidates = [low, high]
    if a != 0:
        extremum = -0.5 * b / a
        if low < extremum < high:
            candidates.append(extremum)
    values = [t * (a * t + b) + c for t in candidates]
    best = int(np.argmin(values))
    return candidates[best], values[best]


def _model_value(jacobian, gradient, step, diagonal):
    moved = product(jacobian, step)
    return 0.5 * (dot(moved, moved) + dot(step * diagonal, step)) + dot(step, gradient)


def _select_step(x, jacobian_h, diagonal_h, gradient_h, p, p_h, d, radius, lower, upper, theta):
    """The best of the trust-region step (cut at the bound), its reflection and the scaled
    gradient, with the model's predicted reduction."""
    if np.all((x + p >= lower) & (x + p <= upper)):
        return p, p_h, -_model_value(jacobian_h, gradient_h, p_h, diagonal_h)

    p_stride, hits = _step_to_bound(x, p, lower, upper)
    r_h = p_h.copy()
    r_h[hits.astype(bool)] *= -1
    r = d * r_h
    p = p * p_stride
    p_h = p_h * p_stride
    on_bound = x + p
    _, to_region = _intersect_trust_region(p_h, r_h, radius)
    to_bound, _ = _step_to_bound(on_bound, r, lower, upper)
    r_stride = min(to_bound, to_region)
    if r_stride > 0:
        r_low = (1 - theta) * p_stride / r_stride
        r_high = theta * to_bound if r_stride == to_bound else to_region
    else:
        r_low, r_high = 0.0, -1.0
    if r_low <= r_high:
        a, b, c = _quadratic_1d(jacobian_h, gradient_h, r_h, diagonal_h, start=p_h)
        r_stride, r_value = _minimise_1d(a, b, r_low, r_high, c)
        r_h = r_h * r_stride + p_h
        r = r_h * d
    else:
        r_value = np.inf

    p = p * theta
    p_h = p_h * theta
    p_value = _model_value(jacobian_h, gradient_h, p_h, diagonal_h)

    ag_h = -gradient_h
    ag = d * ag_h
    to_region = radius / _norm(ag_h)
    to_bound, _ = _step_to_bound(x, ag, lower, upper)
    ag_stride = theta * to_bound if to_bound < to_region else to_region
    a, b, _ = _quadratic_1d(jacobian_h, gradient_h, ag_h, diagonal_h)
    ag_stride, ag_value = _minimise_1d(a, b, 0.0, ag_stride)
    ag_h = ag_h * ag_stride
    ag = ag * ag_stride

    if p_value < r_value and p_value < ag_value:
        return p, p_h, -p_value
    if r_value < p_value and r_value < ag_value:
        return r, r_h, -r_value
    return ag, ag_h, -ag_value


def _strictly_feasible(x, lower, upper, rstep=1e-10):
    """x moved just inside any bound it lies on (within rstep of it, relative)."""
    if rstep == 0:
        on_lower, on_upper = x <= lower, x >= upper
    else:
        lower_gap, upper_gap = x - lower, upper - x
        on_lower = lower_gap <= np.minimum(upper_gap, rstep * np.maximum(1, np.abs(lower)))
        on_upper = upper_gap <= np.minimum(lower_gap, rstep * np.maximum(1, np.abs(upper)))
    found = x.copy()
    if rstep == 0:
        found[on_lower] = np.nextafter(lower[on_lower], upper[on_lower])
        found[on_upper] = np.nextafter(upper[on_upper], lower[on_upper])
    else:
        found[on_lower] = lower[on_lower] + rstep * np.maximum(1, np.abs(lower[on_lower]))
        found[on_upper] = upper[on_upper] - rstep * np.maximum(1, np.abs(upper[on_upper]))
    tight = (found < lower) | (found > upper)
    found[tight] = 0.5 * (lower[tight] + upper[tight])
    return found


def minimise(residual: Callable[[np.ndarray], np.ndarray], jacobian: Callable[[np.ndarray], np.ndarray],
             start, lower, upper, max_evaluations: int) -> Result:
    """Least squares of residual(x) with lower <= x <= upper, with the variables scaled by the
    largest column norms of the Jacobian seen so far. The count of residual evaluations is
    bounded, the start's included and the Jacobian's own aside."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    x = np.asarray(start, dtype=float).copy()
    if not (x.shape == lower.shape == upper.shape) or x.ndim != 1:
        raise SolverError(f"start and bounds differ in shape: {x.shape}, {lower.shape}, {upper.shape}")
    if not np.all(np.isfinite(lower) & np.isfinite(upper) & (lower < upper)):
        raise SolverError("every bound must be finite and every lower bound below its upper bound")
    if not np.all(np.isfinite(x)) or np.any(x < lower) or np.any(x > upper):
        raise SolverError("the start must be finite and inside the bounds")
    if max_evaluations < 1:
        raise SolverError("the evaluation bound must be at least 1")

    x = _strictly_feasible(x, lower, upper)
    f = np.ascontiguousarray(residual(x), dtype=float)
    if not np.all(np.isfinite(f)):
        raise SolverError("the residual at the start is not finite")
    evaluations, iterations = 1, 0
    matrix = np.ascontiguousarray(jacobian(x), dtype=float)
    m, n = matrix.shape
    if f.shape != (m,) or n != x.size:
        raise SolverError(f"the Jacobian's shape {matrix.shape} does not match {f.size} residuals and {x.size} parameters")
    cost = 0.5 * dot(f, f)
    gradient = transposed_product(matrix, f)
    scale_inv = column_norms(matrix)
    scale_inv[scale_inv == 0] = 1
    scale = 1 / scale_inv

    v, dv = _scaling_vector(x, gradient, lower, upper)
    v[dv != 0] *= scale_inv[dv != 0]
    radius = _norm(x * scale_inv / np.sqrt(v))
    if radius == 0:
        radius = 1.0
    alpha = 0.0
    message = None

    while True:
        v, dv = _scaling_vector(x, gradient, lower, upper)
        gradient_norm = float(np.max(np.abs(gradient * v)))
        if gradient_norm < GRADIENT_TOLERANCE:
            message = "gradient tolerance met"
        if message is not None:
            return Result(x, cost, evaluations, iterations, message)
        if evaluations >= max_evaluations:
            return Result(x, cost, evaluations, iterations, f"evaluation bound of {max_evaluations} reached")
        iterations += 1

        # scaled problem and its decomposition
        v[dv != 0] *= scale_inv[dv != 0]
        d = np.sqrt(v) * scale
        diagonal_h = gradient * dv * scale
        gradient_h = d * gradient
        jacobian_h = np.ascontiguousarray(matrix * d)
        augmented = np.zeros((m + n, n))
        augmented[:m] = jacobian_h
        augmented[m:] = np.diag(np.sqrt(diagonal_h))
        right = np.zeros(m + n)
        right[:m] = f
        triangle, projected = householder(augmented, right)
        left, singular, vectors = jacobi_svd(triangle, JACOBI_SWEEPS)
        uf = transposed_product(left, projected)
        theta = max(0.995, 1 - gradient_norm)

        # trial steps until one lowers the cost
        reduction = -1.0
        while reduction <= 0 and evaluations < max_evaluations:
            p_h, alpha = _lsq_trust_region(n, m, uf, singular, vectors, radius, alpha)
            p = d * p_h
            step, step_h, predicted = _select_step(x, jacobian_h, diagonal_h, gradient_h, p, p_h, d,
                                                   radius, lower, upper, theta)
            trial = _strictly_feasible(x + step, lower, upper, rstep=0)
            f_trial = np.ascontiguousarray(residual(trial), dtype=float)
            evaluations += 1
            step_h_norm = _norm(step_h)
            if not np.all(np.isfinite(f_trial)):
                radius = 0.25 * step_h_norm
                continue
            cost_trial = 0.5 * dot(f_trial, f_trial)
            reduction = cost - cost_trial

            # radius update
            if predicted > 0:
                ratio = reduction / predicted
            elif predicted == reduction == 0:
                ratio = 1.0
            else:
                ratio = 0.0
            new_radius = radius
            if ratio < 0.25:
                new_radius = 0.25 * step_h_norm
            elif ratio > 0.75 and step_h_norm > 0.95 * radius:
                new_radius = 2.0 * radius

            # tolerances
            cost_met = reduction < COST_TOLERANCE * cost and ratio > 0.25
            step_met = _norm(step) < STEP_TOLERANCE * (STEP_TOLERANCE + _norm(x))
            if cost_met or step_met:
                message = "cost and step tolerances met" if cost_met and step_met else \
                    "cost tolerance met" if cost_met else "step tolerance met"
                break
            alpha *= radius / new_radius
            radius = new_radius

        if reduction > 0:
            x, f, cost = trial, f_trial, cost_trial
            matrix = np.ascontiguousarray(jacobian(x), dtype=float)
            gradient = transposed_product(matrix, f)
            scale_inv = np.maximum(column_norms(matrix), scale_inv)
            scale = 1 / scale_inv
