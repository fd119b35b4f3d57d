"""Compiled card equations against their numpy form"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import card_points, known_card

from leantrace.devices import fit, kernel, model

ROOT = Path(__file__).resolve().parents[1]


def _floor(x, low, width=0.02):
    """Smooth max(x, low), rounded over about width."""
    return low + width * np.logaddexp(0.0, (x - low) / width)


def _soft_min(x, top, delta):
    """Smooth min(x, top), BSIM4's Vdseff."""
    a = top - x - delta
    return top - 0.5 * (a + np.sqrt(a * a + 4 * delta * top))


def numpy_log_current(values, vgs, vds, vsb, temp_c: float) -> np.ndarray:
    """The card's equations in numpy, as the fit evaluated them before they were compiled."""
    (vt0, gamma, k2, eta, eta_body, eta2, n0, n_body, n_drain, voff, mstar, log_cdep, log_beta,
     abulk0, abulk_gate, abulk_body, esat_l, delta, vdsat_lambda, field0, ua, ub, uc, pclm, vclm, vclm_gate,
     pdibl, vdibl, pdibl_body, rds_beta, prwg) = values
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    ut = model.thermal_voltage(temp_c)

    # threshold (3.2) with a square-root body term, and the slope factor
    root = np.sqrt(model.BODY_PHI + vsb)
    root0 = np.sqrt(model.BODY_PHI)
    vth = vt0 + gamma * (root - root0) + k2 * vsb - (eta + eta_body * vsb) * vds - eta2 * vds ** 2
    n = _floor(n0 + n_body * (root0 / root - 1) + n_drain * vds, 0.5)
    nut = n * ut

    # effective overdrive, BSIM4's Vgsteff
    mstar = np.minimum(np.maximum(mstar, 0.02), 0.98)
    overdrive = vgs - vth
    numerator = nut * np.logaddexp(0.0, mstar * overdrive / nut)
    denominator = mstar + n * np.exp(np.minimum(log_cdep - (1 - mstar) * (overdrive - voff) / nut, 600.0))
    veff = numerator / denominator

    # bulk charge, mobility and saturation velocity
    abulk = _floor(1 + (root0 / root) * (abulk0 + abulk_gate * veff) / _floor(1 + abulk_body * vsb, 0.1), 0.1)
    # The vertical field follows BSIM4's (Vgsteff + 2 Vth), with the constant part of 2 Vth fitted
    # on its own, because the card's vt0 can go below zero on the low-threshold devices.
    field = veff + 2 * (vth - vt0) + field0
    mobility = _floor(1 + (ua + uc * vsb) * field + ub * field ** 2, 0.1)
    esat = _floor(esat_l, 0.01, 1e-3)
    esat_eff = esat * mobility

    # saturation voltage with source-drain resistance, BSIM4 with its lambda
    vgst2 = veff + 2 * ut
    lam = np.minimum(np.maximum(vdsat_lambda, 0.1), 1.9)
    rds = _floor(rds_beta, 0.0, 1e-4) / _floor(1 + prwg * veff, 0.1)
    rv = rds * esat / 2
    a = abulk ** 2 * rv + (1 / lam - 1) * abulk
    b = -(vgst2 * (2 / lam - 1) + abulk * esat_eff + 3 * abulk * vgst2 * rv)
    c = vgst2 * esat_eff + 2 * vgst2 ** 2 * rv
    vdsat = 2 * c / (-b + np.sqrt(np.maximum(b * b - 4 * a * c, 0.0)))
    vdseff = _soft_min(vds, vdsat, _floor(delta, 1e-4, 1e-4))

    # drain current below saturation, then the resistance
    core = (veff * vdseff * _floor(1 - abulk * vdseff / (2 * vgst2), 1e-3, 1e-4)
            / (mobility * (1 + vdseff / esat_eff)))
    core = core / (1 + rds * core / np.maximum(vdseff, 1e-12))

    # output conductance beyond saturation
    beyond = vds - vdseff
    clm = 1 + _floor(pclm, 0.0, 1e-4) * np.log1p(beyond / (_floor(vclm, 1e-3, 1e-4) * _floor(1 + vclm_gate * veff, 0.05, 0.005)))
    dibl = 1 + _floor(pdibl, 0.0, 1e-4) * _floor(1 + pdibl_body * vsb, 0.0, 0.005) * beyond / (_floor(vdibl, 1e-3, 1e-4) + veff)
    return log_beta + np.log(core) + np.log(clm * dibl)


def drawn_cards(count, seed=5):
    """Cards spread around the start values, each parameter inside its bounds."""
    rng = np.random.default_rng(seed)
    lower = np.array([bound[1] for bound in model.PARAMETERS.values()])
    upper = np.array([bound[2] for bound in model.PARAMETERS.values()])
    start = np.array([bound[0] for bound in model.PARAMETERS.values()])
    return np.clip(start + rng.normal(0, 0.05, (count, start.size)) * (upper - lower), lower, upper)


def test_parameter_positions_follow_the_card():
    names = [name.upper() for name in model.NAMES]
    positions = [getattr(kernel, name) for name in names]
    print(f"{len(names)} parameters, kernel positions {positions[0]} to {positions[-1]}")
    assert positions == list(range(len(model.NAMES)))
    assert kernel.PARAMETER_COUNT == len(model.NAMES)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 150.0])
def test_kernel_matches_numpy_form(temp):
    points = card_points(known_card(), temp)
    worst = 0.0
    for values in drawn_cards(40):
        with np.errstate(all="ignore"):
            expected = numpy_log_current(values, points.vgs, points.vds, points.vsb, temp)
            found = model.log_current(values, points.vgs, points.vds, points.vsb, temp)
        finite = np.isfinite(expected)
        assert np.array_equal(finite, np.isfinite(found))
        worst = max(worst, float(np.max(np.abs(found[finite] - expected[finite]), initial=0.0)))
    print(f"{temp:g} C: worst difference of the log current over 40 cards {worst:.2e}")
    assert worst < 1e-12


def test_several_cards_give_a_row_each():
    points = card_points(known_card())
    cards = drawn_cards(3)
    rows = model.log_current(cards, points.vgs, points.vds, points.vsb, 27.0)
    print(f"rows of shape {rows.shape}")
    assert rows.shape == (3, points.vgs.size)
    for row, values in zip(rows, cards):
        assert np.array_equal(row, model.log_current(values, points.vgs, points.vds, points.vsb, 27.0))


def test_bias_shapes_broadcast():
    values = known_card().at(27.0)
    grid = model.log_current(values, np.array([[0.9], [1.2]]), np.array([0.3, 0.9, 1.8]), 0.0, 27.0)
    single = model.log_current(values, 1.2, 0.9, 0.0, 27.0)
    print(f"grid {grid.shape}, scalar {np.shape(single)}")
    assert grid.shape == (2, 3)
    assert grid[1, 1] == single[()]


@pytest.mark.parametrize("shape", [(30,), (2, 32), (2, 3, 31)])
def test_wrong_parameter_count_fails(shape):
    with pytest.raises(ValueError, match="a card holds 31 parameters"):
        model.log_current(np.zeros(shape), 1.0, 1.0, 0.0, 27.0)


def test_elementwise_functions_are_the_c_library_functions():
    values = np.linspace(-5.0, 5.0, 2001).reshape(3, 667)
    positive = np.abs(values) + 1e-3
    print("exp, expm1 and log of a 3 by 667 array against the math module")
    assert np.array_equal(kernel.exp(values), np.vectorize(math.exp)(values))
    assert np.array_equal(kernel.expm1(values), np.vectorize(math.expm1)(values))
    assert np.array_equal(kernel.log(positive), np.vectorize(math.log)(positive))
    assert kernel.exp(values).shape == values.shape


FIT_SCRIPT = """
import dataclasses, hashlib, math, sys
import numpy as np
sys.path.insert(0, "tests")
from synthetic import card_points, known_card
from leantrace.devices import fit, model
drawn = known_card()
drawn.base[model.POSITION["vt0"]] += 0.05
points = {}
for temp in (-40.0, 27.0, 150.0):
    clean = card_points(drawn, temp)
    ripple = np.array([1 + 0.02 * math.sin(0.7 * k) for k in range(clean.current.size)])
    points[temp] = dataclasses.replace(clean, current=clean.current * ripple)
fit.START_EVALUATIONS = 8
fit.fit_one_temperature.__defaults__ = (8,)
record = fit.fit(points, max_evaluations=8)
probe = np.linspace(-3.0, 3.0, 1001)
print(hashlib.sha256(record.card.vector().tobytes()).hexdigest(), hashlib.sha256(np.exp(probe).tobytes()).hexdigest())
"""


def test_card_follows_no_numpy_kernel():
    # numpy picks its own exp and log kernels on hosts with AVX-512; here one run may use them
    # and the other is held to the AVX2 kernels, which take the C library's functions
    runs = []
    for disabled in ("", "X86_V4 AVX512_ICL"):
        environment = dict(os.environ, NPY_DISABLE_CPU_FEATURES=disabled)
        print(f"fitting a drawn card with NPY_DISABLE_CPU_FEATURES={disabled!r}")
        done = subprocess.run([sys.executable, "-c", FIT_SCRIPT], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stderr
        runs.append(done.stdout.split())
    (card_one, exp_one), (card_two, exp_two) = runs
    print(f"numpy's exp {'differs' if exp_one != exp_two else 'agrees'} between the runs; cards {card_one[:16]} "
          f"and {card_two[:16]}")
    assert card_one == card_two
