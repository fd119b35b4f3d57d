"""Bounded least squares against scipy and by hand"""

import numpy as np
import pytest
from scipy.optimize import least_squares

from leantrace.devices import solver

TIMES = np.linspace(0.0, 4.0, 41)
# a decaying exponential with a floor, its data rippled so the fit has a residual
DATA = 2.5 * np.exp(-1.3 * TIMES) + 0.2 + 0.01 * np.sin(7 * TIMES)


def residual(x):
    return x[0] * np.exp(-x[1] * TIMES) + x[2] - DATA


def jacobian(x):
    decay = np.exp(-x[1] * TIMES)
    return np.column_stack([decay, -x[0] * TIMES * decay, np.ones_like(TIMES)])


# linear algebra
def test_householder_gives_r_and_projected_right_side():
    rng = np.random.default_rng(2)
    matrix = rng.normal(size=(9, 4))
    right = rng.normal(size=9)
    triangle, projected = solver.householder(matrix.copy(), right.copy())
    q, r = np.linalg.qr(matrix)
    print(f"R diagonal {np.round(np.diag(triangle), 4)}")
    assert np.allclose(np.abs(triangle), np.abs(r), atol=1e-12)
    assert np.allclose(np.triu(triangle), triangle)
    # the least-squares solution from the triangle equals numpy's
    assert np.allclose(np.linalg.solve(triangle, projected), np.linalg.lstsq(matrix, right, rcond=None)[0], atol=1e-12)


def test_jacobi_svd_reconstructs_in_descending_order():
    rng = np.random.default_rng(3)
    matrix = rng.normal(size=(6, 6)) @ np.diag([5.0, 3.0, 1.0, 0.5, 1e-3, 2.0])
    left, values, right = solver.jacobi_svd(matrix, solver.JACOBI_SWEEPS)
    print(f"singular values {np.round(values, 6)}")
    assert np.allclose(left @ np.diag(values) @ right.T, matrix, atol=1e-12)
    assert np.allclose(left.T @ left, np.eye(6), atol=1e-12)
    assert np.allclose(right.T @ right, np.eye(6), atol=1e-12)
    assert np.all(np.diff(values) <= 0)
    assert np.allclose(values, np.linalg.svd(matrix, compute_uv=False), rtol=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_jacobi_svd_orders_unequal_columns_either_way(order):
    matrix = np.zeros((2, 2))
    matrix[:, order[0]] = [3.0, 0.0]
    matrix[:, order[1]] = [0.0, 1.0]
    _, values, right = solver.jacobi_svd(matrix, solver.JACOBI_SWEEPS)
    print(f"columns in order {order}: singular values {values}")
    assert values.tolist() == [3.0, 1.0]
    assert abs(right[order[0], 0]) == 1.0


@pytest.mark.parametrize("a, b, low, high, expected", [
    (1.0, -2.0, 0.0, 5.0, 1.0),    # the interior minimum
    (1.0, -20.0, 0.0, 5.0, 5.0),   # past the upper end
    (1.0, 4.0, 0.0, 5.0, 0.0),     # below the lower end
    (-1.0, 1.0, 0.0, 5.0, 5.0),    # concave: the lower value of the two ends
    (-1.0, 9.0, 0.0, 5.0, 0.0),
])
def test_one_dimensional_minimum_in_both_orders(a, b, low, high, expected):
    found, value = solver._minimise_1d(a, b, low, high)
    print(f"{a} t^2 + {b} t on [{low}, {high}]: t = {found}, value {value}")
    assert found == expected
    assert value == expected * (a * expected + b)


@pytest.mark.parametrize("step, stride, hits", [
    (np.array([1.0, 0.5]), 1.0, [1, 0]),
    (np.array([0.5, 1.0]), 1.0, [0, 1]),
    (np.array([-2.0, 0.0]), 0.5, [-1, 0]),
])
def test_step_to_bound_takes_the_nearest_bound(step, stride, hits):
    x = np.zeros(2)
    lower, upper = np.array([-1.0, -1.0]), np.array([1.0, 1.0])
    found, hit = solver._step_to_bound(x, step, lower, upper)
    print(f"step {step}: stride {found}, bounds met {hit.tolist()}")
    assert found == stride
    assert hit.tolist() == hits


# the method against scipy's
@pytest.mark.parametrize("bounds", [
    ([0.0, 0.0, -1.0], [10.0, 10.0, 1.0]),    # the optimum inside
    ([0.0, 0.0, 0.25], [10.0, 10.0, 1.0]),    # the floor pressed on its lower bound
    ([0.0, 1.5, -1.0], [10.0, 10.0, 1.0]),    # the decay pressed on its lower bound
])
def test_solution_matches_scipy_trust_region_reflective(bounds):
    lower, upper = (np.array(bound) for bound in bounds)
    start = np.clip(np.array([1.0, 2.0, 0.5]), lower, upper)
    found = solver.minimise(residual, jacobian, start, lower, upper, 200)
    expected = least_squares(residual, start, jac=jacobian, bounds=(lower, upper), x_scale="jac", max_nfev=200)
    print(f"bounds {bounds}: {np.round(found.x, 6)} after {found.evaluations} evaluations ({found.message}), "
          f"scipy {np.round(expected.x, 6)}")
    assert found.message != "evaluation bound of 200 reached"
    assert np.all(found.x >= lower) and np.all(found.x <= upper)
    assert np.allclose(found.x, expected.x, rtol=1e-6, atol=1e-8)
    assert found.cost == pytest.approx(expected.cost, rel=1e-8)


def test_evaluation_bound_is_a_count():
    lower, upper = np.array([0.0, 0.0, -1.0]), np.array([10.0, 10.0, 1.0])
    start = np.array([1.0, 2.0, 0.5])
    seen = []

    def counted(x):
        seen.append(x.copy())
        return residual(x)

    for bound in (1, 2, 5):
        seen.clear()
        found = solver.minimise(counted, jacobian, start, lower, upper, bound)
        print(f"bound {bound}: {found.evaluations} evaluations, {found.message}")
        assert found.evaluations == len(seen) == bound
        assert found.message == f"evaluation bound of {bound} reached"
    # the bound of one returns the start, moved just inside any bound it touched
    assert np.array_equal(solver.minimise(residual, jacobian, start, lower, upper, 1).x, start)


def test_repeats_to_the_last_bit():
    lower, upper = np.array([0.0, 0.0, 0.25]), np.array([10.0, 10.0, 1.0])
    first = solver.minimise(residual, jacobian, np.array([1.0, 2.0, 0.5]), lower, upper, 12)
    second = solver.minimise(residual, jacobian, np.array([1.0, 2.0, 0.5]), lower, upper, 12)
    assert first.x.tobytes() == second.x.tobytes()


@pytest.mark.parametrize("start, lower, upper, bound, message", [
    ([1.0, 2.0, 2.0], [0, 0, -1], [10, 10, 1], 10, "inside the bounds"),
    ([1.0, np.nan, 0.5], [0, 0, -1], [10, 10, 1], 10, "finite and inside"),
    ([1.0, 2.0, 0.5], [0, 3, -1], [10, 3, 1], 10, "lower bound below"),
    ([1.0, 2.0, 0.5], [0, 0, -np.inf], [10, 10, 1], 10, "every bound must be finite"),
    ([1.0, 2.0], [0, 0, -1], [10, 10, 1], 10, "differ in shape"),
    ([1.0, 2.0, 0.5], [0, 0, -1], [10, 10, 1], 0, "at least 1"),
])
def test_garbled_problem_fails(start, lower, upper, bound, message):
    with pytest.raises(solver.SolverError, match=message):
        solver.minimise(residual, jacobian, np.array(start, dtype=float), np.array(lower, dtype=float),
                        np.array(upper, dtype=float), bound)


def test_non_finite_start_residual_and_wrong_jacobian_fail():
    lower, upper = np.array([0.0, 0.0, -1.0]), np.array([10.0, 10.0, 1.0])
    start = np.array([1.0, 2.0, 0.5])
    with pytest.raises(solver.SolverError, match="residual at the start is not finite"):
        solver.minimise(lambda x: residual(x) * np.nan, jacobian, start, lower, upper, 10)
    with pytest.raises(solver.SolverError, match="Jacobian's shape"):
        solver.minimise(residual, lambda x: jacobian(x)[:, :2], start, lower, upper, 10)
