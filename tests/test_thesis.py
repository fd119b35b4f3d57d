"""Table 3.3 parameters from curves"""

import math

import numpy as np
import pytest

from synthetic import card_points, known_card

from leantrace.devices import fit, sweeps, thesis

VDD = 1.8

# a device that follows (3.1) exactly
VTH0 = 0.45
ALPHA = 1.3
ID0 = 5e-4
LAMBDA = 0.12
VDSAT = 0.55
IOFF = 2e-12
IDSAT = ID0 / (1 + LAMBDA * VDD)

GATE = np.round(np.arange(196) * 0.01, 6)
DRAIN = np.round(np.arange(1, 79) * 0.025, 6)


def gate_curve():
    """Saturation current at VDS = VDD over VGS."""
    drive = np.clip((GATE - VTH0) / (VDD - VTH0), 0, None)
    return np.maximum(ID0 * drive ** ALPHA, IOFF)


def drain_curve():
    """Current at VGS = VDD over VDS: the parabola up to VDSAT, then flat, both times (1 + lambda VDS)."""
    ratio = np.minimum(DRAIN / VDSAT, 1.0)
    return IDSAT * (2 - ratio) * ratio * (1 + LAMBDA * DRAIN)


# extraction on exact (3.1) curves
def test_extract_recovers_the_parameters_of_exact_curves():
    row = thesis.extract(VTH0, (GATE, gate_curve()), (DRAIN, drain_curve()), IOFF)

    # The two-point parabola meets the lambda V^3 term of the drain curve, which moves its slope
    # by lambda IDSAT V1 V2 / VDSAT^2, so VD0 comes out slightly below VDSAT.
    v1, v2 = 0.025, 0.05
    slope = 2 * IDSAT / VDSAT + LAMBDA * IDSAT * v1 * v2 / VDSAT ** 2
    vd0 = 2 * IDSAT / slope
    print(f"alpha {row.alpha:.9f} ({ALPHA}), lambda {row.lam:.9f} ({LAMBDA}), ID0 {row.id0:.6e} A ({ID0:.6e})")
    print(f"VD0 {row.vd0:.9f} V, by hand {vd0:.9f} V, VDSAT {VDSAT} V")
    assert row.alpha == pytest.approx(ALPHA, rel=1e-6)
    assert row.lam == pytest.approx(LAMBDA, rel=1e-6)
    assert row.id0 == pytest.approx(ID0, rel=1e-12)
    assert row.vd0 == pytest.approx(vd0, rel=1e-9)
    assert row.vd0 == pytest.approx(VDSAT, rel=2e-4)
    assert (row.vdd, row.vth0, row.ioff) == (VDD, VTH0, IOFF)


def test_extract_alpha_only_above_one_and_a_half_vth0():
    # below 1.5 VTH0 the curve bends away from (3.1), which alpha must not see
    current = gate_curve()
    low = (GATE > VTH0) & (GATE < 1.5 * VTH0 - 1e-9)
    current[low] *= 1.3
    row = thesis.extract(VTH0, (GATE, current), (DRAIN, drain_curve()), IOFF)
    print(f"alpha with the curve bent below {1.5 * VTH0:.3f} V: {row.alpha:.9f}")
    assert row.alpha == pytest.approx(ALPHA, rel=1e-6)

    # one point just above it is seen
    current[np.flatnonzero(GATE >= 1.5 * VTH0 - 1e-9)[0]] *= 1.3
    assert thesis.extract(VTH0, (GATE, current), (DRAIN, drain_curve()), IOFF).alpha != pytest.approx(ALPHA, rel=1e-4)


def test_extract_lambda_only_from_two_thirds_of_vdd():
    current = drain_curve()
    current[DRAIN < 1.2 - 1e-9] *= 0.97
    row = thesis.extract(VTH0, (GATE, gate_curve()), (DRAIN, current), IOFF)
    print(f"lambda with the drain curve lowered below 1.2 V: {row.lam:.9f}")
    assert row.lam == pytest.approx(LAMBDA, rel=1e-6)


# the table row of a card, from its sweeps and from the card itself
def test_from_points_equals_from_card():
    card = known_card()
    points = card_points(card)
    measured = thesis.from_points(points)
    own = thesis.from_card(card, 27.0, VDD)
    print(f"from points: {measured}")
    print(f"from card:   {own}")

    # The sweeps' VTH0 comes from training points only. The held-out quarter leaves gaps in the
    # VDS = 0.05 V sweep, so the gm of np.gradient and its tangent move by a fraction of a mV.
    assert measured.vth0 == pytest.approx(own.vth0, abs=1e-3)
    assert own.vth0 == pytest.approx(fit.extract_vth0(points), rel=1e-12)
    assert measured.alpha == pytest.approx(own.alpha, rel=1e-3)
    for name in ("vdd", "id0", "lam", "ioff", "vd0"):
        assert getattr(measured, name) == pytest.approx(getattr(own, name), rel=1e-12), name

    # with the sweeps' VTH0 the card's own curves give the sweeps' alpha
    gate = (GATE[GATE <= VDD], card.current(GATE[GATE <= VDD], VDD, 0.0, 27.0))
    drain = (DRAIN[DRAIN <= VDD], card.current(VDD, DRAIN[DRAIN <= VDD], 0.0, 27.0))
    again = thesis.extract(measured.vth0, gate, drain, own.ioff)
    assert again.alpha == pytest.approx(measured.alpha, rel=1e-12)


def test_from_card_at_a_lower_supply():
    card = known_card()
    row = thesis.from_card(card, 27.0, 1.2)
    print(f"1.2 V: {row}")
    assert row.vdd == 1.2
    assert row.id0 == pytest.approx(float(card.current(1.2, 1.2, 0.0, 27.0)[()]), rel=1e-12)
    assert row.ioff == pytest.approx(float(card.current(0.0, 1.2, 0.0, 27.0)[()]), rel=1e-12)


# missing or garbled curves
@pytest.mark.parametrize("sweep", [
    sweeps.SATURATION_SWEEP,
    sweeps.REFERENCE_SWEEP,
    sweeps.VTH0_SWEEP,
])
def test_from_points_missing_sweep_fails(sweep):
    points = card_points(known_card())
    points = points.subset(~points.on(sweep))
    print(f"sweeps without {sweep}")
    with pytest.raises(thesis.ExtractionError, match=sweep):
        thesis.from_points(points)


@pytest.mark.parametrize("vth0, fails", [(0.0, True), (-0.01, True), (0.01, False), (1.8, True), (1.81, True),
                                         (1.75, False)])
def test_vth0_outside_zero_to_vdd_fails(vth0, fails):
    print(f"VTH0 {vth0} V: fails={fails}")
    curves = (GATE, gate_curve()), (DRAIN, drain_curve())
    if fails:
        with pytest.raises(thesis.ExtractionError, match="outside 0 to VDD"):
            thesis.extract(vth0, *curves, IOFF)
    else:
        assert math.isfinite(thesis.extract(vth0, *curves, IOFF).alpha)


@pytest.mark.parametrize("gate, drain, message", [
    (GATE[GATE < 1.79], None, "no point at VGS = 1.8"),
    (None, DRAIN[(DRAIN < 0.02) | (DRAIN > 0.03)], "no points at VDS"),
    (None, DRAIN[DRAIN < 1.25], "too few points from 1.20 to 1.8"),
    (GATE[(GATE < 1.76) | (GATE > 1.79)], None, "too few saturation points"),
])
def test_extract_missing_points_fail(gate, drain, message):
    gate = GATE if gate is None else gate
    drain = DRAIN if drain is None else drain
    print(f"{len(gate)} gate and {len(drain)} drain points: expecting '{message}'")
    gate_current = np.interp(gate, GATE, gate_curve())
    drain_current = np.interp(drain, DRAIN, drain_curve())
    with pytest.raises(thesis.ExtractionError, match=message):
        thesis.extract(1.3, (gate, gate_current), (drain, drain_current), IOFF)


@pytest.mark.parametrize("damage", ["gate NaN", "drain NaN", "gate negative"])
def test_extract_refuses_garbled_currents(damage):
    gate, drain = gate_curve(), drain_curve()
    if damage == "gate NaN":
        gate[150] = math.nan
    elif damage == "drain NaN":
        drain[60] = math.nan
    else:
        gate = -gate
    print(f"{damage}: extraction must refuse")
    with pytest.raises(thesis.ExtractionError):
        thesis.extract(VTH0, (GATE, gate), (DRAIN, drain), IOFF)
