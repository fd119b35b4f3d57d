"""Keeper width and three-stage delay of the domino model"""

import numpy as np
import pytest

from leantrace.devices.thesis import Row
from leantrace.domino import model

PULLDOWN = Row(vdd=1.8, vth0=0.4, alpha=1.5, id0=1e-4, lam=0.1, ioff=1e-10, vd0=0.6)
KEEPER = Row(vdd=1.8, vth0=0.5, alpha=1.4, id0=5e-5, lam=0.2, ioff=1e-12, vd0=0.6)


def test_appendix_a_expansion_by_hand():
    # tau = 50 ps, middle 25 ps, base 0.75 VDD - VTH0 = 0.95 V, slope VDD / rise = 1.8e10 V/s
    poly = model.taylor(PULLDOWN, 100e-12)
    a0, a1, a2 = 0.95 ** 1.5, 1.5 * 0.95 ** 0.5 * 1.8e10, 0.375 * 0.95 ** -0.5 * 1.8e10 ** 2
    print(f"B0 {poly.b0:.6g}, B1 {poly.b1:.6g}, B2 {poly.b2:.6g}")
    assert poly(25e-12) == pytest.approx(a0, rel=1e-9)
    assert poly(50e-12) == pytest.approx(0.925945 + 0.657907 + 0.077910, rel=1e-5)
    # the expansion stays within 2.5% of the exact power over the stage, worst at its start
    for t in np.linspace(0, 50e-12, 11):
        exact = (0.9 + 1.8e10 * t - 0.4) ** 1.5
        assert poly(t) == pytest.approx(exact, rel=0.025)


def test_appendix_b_closed_form_by_hand():
    n = Row(vdd=1.8, vth0=0.4, alpha=1.3, id0=2e-4, lam=0.1, ioff=1e-10, vd0=0.6)
    t3 = model.stage3(n, KEEPER, 1.0, 10e-15, 1.2)
    print(f"stage 3 from 1.2 V to 0.9 V: {t3 * 1e12:.4f} ps")
    # G0 = 5e-5 - 2e-4 / 1.18, G1 = -(0.2 * 5e-5 / 1.36 + 0.1 * 2e-4 / 1.18)
    assert t3 == pytest.approx(20.694e-12, rel=2e-4)


def test_stage_2_against_a_plain_sum():
    start, end = 1.5, 1.8 - KEEPER.vd0
    t2 = model.stage2(PULLDOWN, KEEPER, 1.0, 10e-15, start)
    volts = np.linspace(end, start, 20001)
    held = PULLDOWN.id0 / 1.18
    net = model.keeper_linear(KEEPER, 1.8 - volts, 1.0) - held * (1 + 0.1 * volts)
    by_sum = float(np.trapezoid(-10e-15 / net, volts))
    print(f"stage 2: {t2 * 1e12:.4f} ps, by a trapezoid sum {by_sum * 1e12:.4f} ps")
    assert t2 == pytest.approx(by_sum, rel=1e-6)


@pytest.mark.parametrize("width", [0.5, 1.0, 2.0])
def test_three_stages_against_direct_integration(width):
    staged = model.delay(PULLDOWN, KEEPER, width, 20e-15, 100e-12)
    whole = model.direct(PULLDOWN, KEEPER, width, 20e-15, 100e-12)
    print(f"keeper {width} um: stages {staged.total * 1e12:.3f} ps, direct {whole * 1e12:.3f} ps")
    assert staged.total == pytest.approx(whole, rel=0.01)


@pytest.mark.parametrize("width", [5.0, 50.0])
def test_keeper_too_strong_has_no_delay(width):
    with pytest.raises(model.NoSolution, match="keeper|did not fall") as caught:
        model.delay(PULLDOWN, KEEPER, width, 20e-15, 100e-12)
    print(f"keeper {width} um: {caught.value}")


def test_keeper_width_by_hand():
    # linear current per um at 0.3 V across the keeper: 5e-5 / 1.36 (1.06)(1.9 - 0.5)(0.5)
    per_um = 5e-5 / 1.36 * 1.06 * 1.4 * 0.5
    width = model.keeper_width(2e-8, 16, KEEPER, 1.5)
    print(f"keeper for 16 x 20 nA: {width:.5f} um")
    assert width == pytest.approx(16 * 2e-8 / per_um)
    with pytest.raises(ValueError, match="inside the supply"):
        model.keeper_width(2e-8, 16, KEEPER, 1.8)
    with pytest.raises(ValueError, match="at least 1"):
        model.keeper_width(2e-8, 0, KEEPER, 1.5)


def test_node_that_falls_within_stage_1():
    staged = model.delay(PULLDOWN, KEEPER, 0.5, 1e-15, 200e-12)
    whole = model.direct(PULLDOWN, KEEPER, 0.5, 1e-15, 200e-12)
    print(f"1 fF behind a 200 ps ramp: stages {staged.total * 1e12:.3f} ps, direct {whole * 1e12:.3f} ps")
    assert staged.stage2 == staged.stage3 == 0.0 and staged.total < 100e-12
    assert staged.total == pytest.approx(whole, rel=0.01)
