"""Moments and reductions of an RC tree"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from leantrace.rc.trees import RCTree

LN2 = float(np.log(2.0))


class ReductionError(ValueError):
    """Moments that give no usable reduction."""


def transfer_moments(tree: RCTree, order: int = 3) -> np.ndarray:
    """Moments of the voltage transfer from the root to every node, as positive numbers:
    H(s) = 1 - m1 s + m2 s^2 - m3 s^3 ... Row k - 1 holds mk, one column a node."""
    size = len(tree.names)
    coefficients = np.zeros((order + 1, size))
    coefficients[0] = 1.0
    children_last = np.arange(size - 1, 0, -1)
    for k in range(1, order + 1):
        # charge below each node: its subtree's capacitance times the previous coefficient
        below = tree.capacitance * coefficients[k - 1]
        for node in children_last:
            below[tree.parent[node]] += below[node]

        # walk down from the root, dropping R times the charge below
        for node in range(1, size):
            coefficients[k, node] = coefficients[k, tree.parent[node]] - tree.resistance[node] * below[node]
    signs = np.array([(-1) ** k for k in range(1, order + 1)])
    return coefficients[1:] * signs[:, None]


def admittance_moments(tree: RCTree) -> tuple[float, float, float]:
    """y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 at the root."""
    moments = transfer_moments(tree, 2)
    y1 = float(tree.capacitance.sum())
    y2 = float(-(tree.capacitance * moments[0]).sum())
    y3 = float((tree.capacitance * moments[1]).sum())
    return y1, y2, y3


def elmore(tree: RCTree) -> np.ndarray:
    return transfer_moments(tree, 1)[0]


def d2m(m1, m2):
    """D2M delay, ln 2 m1^2 / sqrt(m2)."""
    m1, m2 = np.asarray(m1, dtype=float), np.asarray(m2, dtype=float)
    if not (np.all(np.isfinite(m1)) and np.all(np.isfinite(m2)) and np.all(m1 > 0) and np.all(m2 > 0)):
        raise ReductionError("D2M needs finite positive m1 and m2")
    return LN2 * m1 ** 2 / np.sqrt(m2)


@dataclass(frozen=True)
class PiModel:
    """O'Brien and Savarino's pi: near capacitance at the pin, resistance, far capacitance."""
    near: float
    resistance: float
    far: float


def pi_model(tree: RCTree) -> PiModel:
    y1, y2, y3 = admittance_moments(tree)
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ReductionError(f"net {tree.net}: admittance moments y1 {y1:.3e}, y2 {y2:.3e}, y3 {y3:.3e} "
                             "give no pi-model")
    far = y2 ** 2 / y3
    return PiModel(near=y1 - far, resistance=-y3 ** 2 / y2 ** 3, far=far)


@dataclass(frozen=True)
class Poles:
    """A transfer H(s) = sum of residue / (s - pole), from the pin to one sink. one_pole says that
    the two-pole match failed and the Elmore pole stands in."""
    poles: tuple[float, ...]
    residues: tuple[float, ...]
    one_pole: bool


def two_pole(m1: float, m2: float, m3: float) -> Poles:
    """Pade [1/2] matched to m1, m2 and m3: (1 + b1 s) / (1 + a1 s + a2 s^2). Where its poles are
    not both real and negative, one pole at -1/m1 stands in."""
    if not (np.isfinite(m1) and np.isfinite(m2) and np.isfinite(m3)):
        raise ReductionError(f"moments {m1}, {m2}, {m3} must be finite")
    if not m1 > 0:
        raise ReductionError(f"first moment {m1:.3e} s must be positive")
    fallback = Poles((-1.0 / m1,), (1.0 / m1,), True)

    # a single pole has m2 = m1^2, where the match has no second pole; rounding decides nothing
    denominator = m2 - m1 ** 2
    if abs(denominator) <= 1e-9 * m1 ** 2:
        return fallback
    a1 = (m3 - m1 * m2) / denominator
    a2 = a1 * m1 - m2
    b1 = a1 - m1
    discriminant = a1 ** 2 - 4 * a2
    if not (a2 > 0 and a1 > 0 and discriminant > 0):
        return fallback
    root = np.sqrt(discriminant)
    poles = ((-a1 + root) / (2 * a2), (-a1 - root) / (2 * a2))
    if not all(p < 0 for p in poles):
        return fallback

    # residues of (1 + b1 s) / (a2 (s - p1)(s - p2))
    p1, p2 = poles
    residues = ((1 + b1 * p1) / (a2 * (p1 - p2)), (1 + b1 * p2) / (a2 * (p2 - p1)))
    return Poles(poles, residues, False)
