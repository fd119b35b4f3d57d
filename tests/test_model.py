"""Device card against hand calculations"""

import math

import numpy as np
import pytest

from leantrace.devices import model

TEMP = 27.0
UT = 8.617333262e-5 * (TEMP + 273.15)

# every term of the model away from zero
VALUES = dict(
    vt0=0.62, gamma=0.45, k2=-0.03, eta=0.02, eta_body=0.01, eta2=0.004, n0=1.35, n_body=0.2,
    n_drain=0.03, voff=-0.08, mstar=0.55, log_cdep=0.4, log_beta=-7.2, abulk0=0.35, abulk_gate=0.1,
    abulk_body=0.15, esat_l=1.6, delta=0.015, vdsat_lambda=0.8, field0=1.3, ua=0.25, ub=0.05, uc=-0.04,
    pclm=0.3, vclm=0.7, vclm_gate=0.5, pdibl=0.2, vdibl=0.6, pdibl_body=0.1, rds_beta=1.2, prwg=0.3)


def smooth_max(x, low, width=0.02):
    z = (x - low) / width
    return low + width * (max(z, 0.0) + math.log1p(math.exp(-abs(z))))


def log_current_by_hand(vgs, vds, vsb):
    """One evaluation of the card, step by step."""
    c = VALUES

    # threshold and slope factor
    root, root0 = math.sqrt(0.8 + vsb), math.sqrt(0.8)
    vth = (c["vt0"] + c["gamma"] * (root - root0) + c["k2"] * vsb
           - (c["eta"] + c["eta_body"] * vsb) * vds - c["eta2"] * vds ** 2)
    n = smooth_max(c["n0"] + c["n_body"] * (root0 / root - 1) + c["n_drain"] * vds, 0.5)
    nut = n * UT

    # effective overdrive
    mstar = c["mstar"]
    overdrive = vgs - vth
    veff = (nut * math.log1p(math.exp(mstar * overdrive / nut))
            / (mstar + n * math.exp(c["log_cdep"] - (1 - mstar) * (overdrive - c["voff"]) / nut)))

    # bulk charge, mobility, saturation field
    abulk = smooth_max(1 + (root0 / root) * (c["abulk0"] + c["abulk_gate"] * veff)
                       / smooth_max(1 + c["abulk_body"] * vsb, 0.1), 0.1)
    field = veff + 2 * (vth - c["vt0"]) + c["field0"]
    mobility = smooth_max(1 + (c["ua"] + c["uc"] * vsb) * field + c["ub"] * field ** 2, 0.1)
    esat = smooth_max(c["esat_l"], 0.01, 1e-3)
    esat_eff = esat * mobility

    # saturation voltage, quadratic with the series resistance
    vgst2 = veff + 2 * UT
    lam = c["vdsat_lambda"]
    rds = smooth_max(c["rds_beta"], 0.0, 1e-4) / smooth_max(1 + c["prwg"] * veff, 0.1)
    rv = rds * esat / 2
    a = abulk ** 2 * rv + (1 / lam - 1) * abulk
    b = -(vgst2 * (2 / lam - 1) + abulk * esat_eff + 3 * abulk * vgst2 * rv)
    q = vgst2 * esat_eff + 2 * vgst2 ** 2 * rv
    vdsat = 2 * q / (-b + math.sqrt(b * b - 4 * a * q))

    # smooth min of VDS and VDSAT
    delta = smooth_max(c["delta"], 1e-4, 1e-4)
    gap = vdsat - vds - delta
    vdseff = vdsat - 0.5 * (gap + math.sqrt(gap * gap + 4 * delta * vdsat))

    # channel current, then the resistance
    core = (veff * vdseff * smooth_max(1 - abulk * vdseff / (2 * vgst2), 1e-3, 1e-4)
            / (mobility * (1 + vdseff / esat_eff)))
    core = core / (1 + rds * core / vdseff)

    # output conductance past saturation
    beyond = vds - vdseff
    clm = 1 + smooth_max(c["pclm"], 0.0, 1e-4) * math.log(
        1 + beyond / (smooth_max(c["vclm"], 1e-3, 1e-4) * smooth_max(1 + c["vclm_gate"] * veff, 0.05, 0.005)))
    dibl = 1 + (smooth_max(c["pdibl"], 0.0, 1e-4) * smooth_max(1 + c["pdibl_body"] * vsb, 0.0, 0.005) * beyond
                / (smooth_max(c["vdibl"], 1e-3, 1e-4) + veff))
    return c["log_beta"] + math.log(core) + math.log(clm * dibl)


def values():
    return np.array([VALUES[name] for name in model.NAMES])


def slopes():
    # unequal slopes, one for each sloped parameter
    return np.linspace(-0.36, 0.41, len(model.SLOPED)) + 0.001 * np.arange(len(model.SLOPED)) ** 2


def card():
    return model.Card(values(), slopes(), 1.7)


# the model at one bias
@pytest.mark.parametrize("vgs, vds, vsb", [
    (1.2, 0.3, 0.3),
    (VALUES["vt0"] + 0.020, 0.025, 0.0),
    (VALUES["vt0"] + 0.020, 1.8, 0.0),
])
def test_log_current_at_one_bias_by_hand(vgs, vds, vsb):
    expected = math.exp(log_current_by_hand(vgs, vds, vsb))
    got = math.exp(float(model.log_current(values(), vgs, vds, vsb, TEMP)[()]))
    print(f"VGS {vgs:.3f} V, VDS {vds} V, VSB {vsb} V: model {got:.9e} A, by hand {expected:.9e} A")
    assert got == pytest.approx(expected, rel=1e-9)


def test_log_current_takes_arrays_like_scalars():
    vgs = np.array([0.3, 0.9, 1.5])
    vds = np.array([0.05, 0.6, 1.8])
    together = model.log_current(values(), vgs, vds, 0.3, TEMP)
    print(f"three biases at once: {np.round(together, 6)}")
    for position in range(3):
        alone = model.log_current(values(), vgs[position], vds[position], 0.3, TEMP)
        assert together[position] == pytest.approx(float(alone), rel=1e-14)


# the card over temperature
def test_card_at_137_c_by_hand():
    tau = (137 + 273.15) / 300.0
    got = card().at(137)
    base = values()
    steps = slopes()
    for name, value in zip(model.NAMES, got):
        if name == "log_beta":
            expected = base[model.POSITION[name]] - 1.7 * math.log(tau)
        else:
            expected = base[model.POSITION[name]] + steps[model.SLOPED.index(name)] * (tau - 1)
        assert value == pytest.approx(expected, rel=1e-12, abs=1e-15), name

    # two entries written out in full
    vt0_slope = steps[model.SLOPED.index("vt0")]
    print(f"137 C: vt0 {got[0]:.6f} V (slope {vt0_slope:.4f}), log_beta {got[model.POSITION['log_beta']]:.6f}")
    assert got[model.POSITION["vt0"]] == pytest.approx(0.62 + vt0_slope * (410.15 / 300 - 1), rel=1e-12)
    assert got[model.POSITION["log_beta"]] == pytest.approx(-7.2 - 1.7 * math.log(410.15 / 300), rel=1e-12)


def test_card_current_is_the_model_at_its_temperature():
    got = float(card().current(1.1, 0.7, 0.2, 137)[()])
    expected = math.exp(float(model.log_current(card().at(137), 1.1, 0.7, 0.2, 137)[()]))
    print(f"137 C: card {got:.9e} A, model at the card's values {expected:.9e} A")
    assert got == pytest.approx(expected, rel=1e-12)


def test_resolve_jacobian_matches_differences():
    vector = card().vector()
    chain = model.resolve_jacobian(137)
    step = 1e-6
    for column in (0, model.POSITION["log_beta"], len(model.NAMES) + model.SLOPED.index("ua"), len(vector) - 1):
        moved = vector.copy()
        moved[column] += step
        after = model.Card.from_vector(moved).at(137)
        difference = (after - card().at(137)) / step
        print(f"column {column}: largest entry {np.abs(chain[:, column]).max():.6f}, "
              f"by difference {np.abs(difference).max():.6f}")
        assert chain[:, column] == pytest.approx(difference, abs=1e-7)


@pytest.mark.parametrize("temp", [-40.01, 150.01, -55.0, 175.0])
def test_card_refuses_temperatures_outside_its_range(temp):
    print(f"asking for the card at {temp} C")
    with pytest.raises(model.TemperatureError, match="outside"):
        card().current(1.0, 1.0, 0.0, temp)
    with pytest.raises(model.TemperatureError, match="outside"):
        card().at(temp)


@pytest.mark.parametrize("temp", [-40.0, 150.0])
def test_card_serves_both_ends_of_its_range(temp):
    current = float(card().current(1.0, 1.0, 0.0, temp)[()])
    print(f"{temp} C: {current:.6e} A")
    assert math.isfinite(current) and current > 0


def test_kappa_by_hand():
    steps = slopes()
    steps[model.SLOPED.index("vt0")] = -0.54
    found = model.Card(values(), steps, 1.5)

    # a threshold line in T/T0 falls by slope / 300 K per kelvin
    per_kelvin = (found.at(27)[model.POSITION["vt0"]] - found.at(127)[model.POSITION["vt0"]]) / 100
    print(f"kappa {found.kappa * 1e3:.4f} mV/K, by hand 1.8 mV/K, from the card at 27 and 127 C "
          f"{per_kelvin * 1e3:.4f} mV/K")
    assert found.kappa == pytest.approx(0.54 / 300, rel=1e-12)
    assert found.kappa == pytest.approx(per_kelvin, rel=1e-9)


# the card as a table row
def test_card_round_trip():
    values_out = card().as_dict()
    assert list(values_out) == model.names()
    assert len(values_out) == 2 * len(model.NAMES)
    assert values_out["vclm_slope"] == slopes()[model.SLOPED.index("vclm")]
    assert model.Card.from_dict(values_out) == card()


@pytest.mark.parametrize("name", ["vt0", "prwg_slope", "mobility_exponent"])
def test_card_missing_entry_fails(name):
    values_out = card().as_dict()
    del values_out[name]
    with pytest.raises(ValueError, match=f"lacks {name}"):
        model.Card.from_dict(values_out)


@pytest.mark.parametrize("name, value", [
    ("gamma", math.nan), ("ua_slope", math.inf), ("mobility_exponent", -math.inf), ("vt0", "0.7V"),
])
def test_card_garbled_entry_fails(name, value):
    values_out = card().as_dict()
    values_out[name] = value
    print(f"{name} = {value!r}")
    with pytest.raises(ValueError):
        model.Card.from_dict(values_out)


# drawn cards stay finite
def test_current_is_finite_and_positive_for_drawn_cards():
    generator = np.random.default_rng(1481)
    lower = np.array([bound[1] for bound in model.PARAMETERS.values()])
    upper = np.array([bound[2] for bound in model.PARAMETERS.values()])
    vgs, vds, vsb = np.meshgrid(np.linspace(0, 1.95, 40), np.linspace(0.025, 1.95, 20), [0.0, 0.3, 0.6],
                                indexing="ij")
    for number in range(6):
        drawn = model.Card(generator.uniform(lower, upper),
                           generator.uniform(-model.SLOPE_BOUND / 10, model.SLOPE_BOUND / 10, len(model.SLOPED)),
                           float(generator.uniform(*model.MOBILITY_EXPONENT[1:])))
        for temp in (-40.0, 150.0):
            with np.errstate(under="ignore"):
                current = drawn.current(vgs, vds, vsb, temp)
            print(f"card {number} at {temp:g} C: {current.min():.3e} to {current.max():.3e} A")
            assert np.all(np.isfinite(current))
            assert np.all(current > 0)
