"""Compiled card equations

numpy evaluates exp, log, log1p and power with kernels of its own on hosts with AVX-512 and with
the C library elsewhere, and the two differ in the last bit. The fit amplifies such a bit into
the second printed digit of a worst-point error, so the card's equations are compiled here with
numba, without fast-math, and every transcendental comes from the C library on every host."""

from __future__ import annotations

import math

import numpy as np
from numba import njit

LOG_2 = math.log(2.0)

# parameter positions, in model.NAMES order
(VT0, GAMMA, K2, ETA, ETA_BODY, ETA2, N0, N_BODY, N_DRAIN, VOFF, MSTAR, LOG_CDEP, LOG_BETA,
 ABULK0, ABULK_GATE, ABULK_BODY, ESAT_L, DELTA, VDSAT_LAMBDA, FIELD0, UA, UB, UC, PCLM, VCLM,
 VCLM_GATE, PDIBL, VDIBL, PDIBL_BODY, RDS_BETA, PRWG) = range(31)
PARAMETER_COUNT = 31

# Body potential of the square-root body term, held fixed; gamma, k2 and the body terms of
# n and Abulk take up the rest of the body dependence.
BODY_PHI = 0.8


@njit(cache=True, error_model="numpy")
def _softplus(z):
    """logaddexp(0, z) as numpy's npy_logaddexp forms it."""
    if z == 0.0:
        return LOG_2
    if z < 0.0:
        return math.log1p(math.exp(z))
    if z > 0.0:
        return z + math.log1p(math.exp(-z))
    return z


@njit(cache=True, error_model="numpy")
def _floor(x, low, width):
    return low + width * _softplus((x - low) / width)


@njit(cache=True, error_model="numpy")
def _minimum(a, b):
    # NaN passes through, as in np.minimum
    if a != a or b != b:
        return a + b
    return a if a < b else b


@njit(cache=True, error_model="numpy")
def _maximum(a, b):
    if a != a or b != b:
        return a + b
    return a if a > b else b


@njit(cache=True, error_model="numpy")
def _card_log_current(c, vgs, vds, vsb, ut, out):
    # parameter terms shared by every bias point
    root0 = math.sqrt(BODY_PHI)
    mstar = _minimum(_maximum(c[MSTAR], 0.02), 0.98)
    esat = _floor(c[ESAT_L], 0.01, 1e-3)
    lam = _minimum(_maximum(c[VDSAT_LAMBDA], 0.1), 1.9)
    rds_floor = _floor(c[RDS_BETA], 0.0, 1e-4)
    delta = _floor(c[DELTA], 1e-4, 1e-4)
    pclm = _floor(c[PCLM], 0.0, 1e-4)
    vclm = _floor(c[VCLM], 1e-3, 1e-4)
    pdibl = _floor(c[PDIBL], 0.0, 1e-4)
    vdibl = _floor(c[VDIBL], 1e-3, 1e-4)

    for i in range(vgs.size):
        gate, drain, body = vgs[i], vds[i], vsb[i]

        # threshold with the square-root body term, and the slope factor
        root = math.sqrt(BODY_PHI + body)
        vth = (c[VT0] + c[GAMMA] * (root - root0) + c[K2] * body
               - (c[ETA] + c[ETA_BODY] * body) * drain - c[ETA2] * (drain * drain))
        n = _floor(c[N0] + c[N_BODY] * (root0 / root - 1) + c[N_DRAIN] * drain, 0.5, 0.02)
        nut = n * ut

        # effective overdrive
        overdrive = gate - vth
        numerator = nut * _softplus(mstar * overdrive / nut)
        denominator = mstar + n * math.exp(_minimum(c[LOG_CDEP] - (1 - mstar) * (overdrive - c[VOFF]) / nut, 600.0))
        veff = numerator / denominator

        # bulk charge, mobility and saturation velocity
        abulk = _floor(1 + (root0 / root) * (c[ABULK0] + c[ABULK_GATE] * veff)
                       / _floor(1 + c[ABULK_BODY] * body, 0.1, 0.02), 0.1, 0.02)
        field = veff + 2 * (vth - c[VT0]) + c[FIELD0]
        mobility = _floor(1 + (c[UA] + c[UC] * body) * field + c[UB] * (field * field), 0.1, 0.02)
        esat_eff = esat * mobility

        # saturation voltage with the source-drain resistance
        vgst2 = veff + 2 * ut
        rds = rds_floor / _floor(1 + c[PRWG] * veff, 0.1, 0.02)
        rv = rds * esat / 2
        a = (abulk * abulk) * rv + (1 / lam - 1) * abulk
        b = -(vgst2 * (2 / lam - 1) + abulk * esat_eff + 3 * abulk * vgst2 * rv)
        q = vgst2 * esat_eff + 2 * (vgst2 * vgst2) * rv
        vdsat = 2 * q / (-b + math.sqrt(_maximum(b * b - 4 * a * q, 0.0)))
        gap = vdsat - drain - delta
        vdseff = vdsat - 0.5 * (gap + math.sqrt(gap * gap + 4 * delta * vdsat))

        # drain current below saturation, then the resistance
        core = (veff * vdseff * _floor(1 - abulk * vdseff / (2 * vgst2), 1e-3, 1e-4)
                / (mobility * (1 + vdseff / esat_eff)))
        core = core / (1 + rds * core / _maximum(vdseff, 1e-12))

        # output conductance beyond saturation
        beyond = drain - vdseff
        clm = 1 + pclm * math.log1p(beyond / (vclm * _floor(1 + c[VCLM_GATE] * veff, 0.05, 0.005)))
        dibl = 1 + pdibl * _floor(1 + c[PDIBL_BODY] * body, 0.0, 0.005) * beyond / (vdibl + veff)
        out[i] = c[LOG_BETA] + math.log(core) + math.log(clm * dibl)


@njit(cache=True, error_model="numpy")
def log_currents(cards, vgs, vds, vsb, ut):
    """Log drain current of each card (a row each) at every bias point (a column each)."""
    out = np.empty((cards.shape[0], vgs.size))
    for k in range(cards.shape[0]):
        _card_log_current(cards[k], vgs, vds, vsb, ut, out[k])
    return out


EXP, EXPM1, LOG = range(3)


@njit(cache=True, error_model="numpy")
def _elementwise(values, function):
    out = np.empty(values.size)
    for i in range(values.size):
        if function == EXP:
            out[i] = math.exp(values[i])
        elif function == EXPM1:
            out[i] = math.expm1(values[i])
        else:
            out[i] = math.log(values[i])
    return out


def _apply(values, function: int) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    return _elementwise(np.ascontiguousarray(array).reshape(-1), function).reshape(array.shape)


def exp(values) -> np.ndarray:
    """exp of every element from the C library, in the input's shape."""
    return _apply(values, EXP)


def expm1(values) -> np.ndarray:
    return _apply(values, EXPM1)


def log(values) -> np.ndarray:
    return _apply(values, LOG)
