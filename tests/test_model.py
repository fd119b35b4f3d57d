"""Alpha-power model against hand calculations"""

import math

import numpy as np
import pytest

from leantrace.devices import model

CARD = dict(vth0=0.744, id0=4.75e-4, eta=0.06, eta2=-0.01, eta_body=0.02, gamma=0.2, n=1.5,
            n_body=0.12, n_low=1.45, voff_low=-0.1, log_is=-12.0, alpha=1.4, theta=0.3, theta2=0.05, lam=0.12,
            vdsat_k=0.3, vdsat_m=0.6, vdsat_floor=1.0, shape=1.5, smoothing=0.02, voff=0.06,
            mstar=0.6, log_cdep=-2.0)
TEMP = 27.0
UT = 8.617333262e-5 * 300.15


def card(**changes):
    return model.Params(**{**CARD, **changes})


def upper_shape_by_hand(vgs, vds, vsb):
    """One evaluation of the upper branch without its prefactor, step by step."""
    c = CARD
    vth = (c["vth0"] - (c["eta"] + c["eta_body"] * vsb) * vds - c["eta2"] * vds ** 2
           + c["gamma"] * (math.sqrt(0.4 + vsb) - math.sqrt(0.4)))
    n = c["n"] / (1 + c["n_body"] * vsb)
    scale = c["alpha"] * n * UT
    x = (vgs - vth - c["voff"]) / scale
    veff = scale * math.log(1 + math.exp(c["mstar"] * x)) / (c["mstar"] + math.exp(c["log_cdep"] - (1 - c["mstar"]) * x))
    vdsat = c["vdsat_k"] * veff ** c["vdsat_m"] + c["vdsat_floor"] * UT
    a = vdsat - vds - c["smoothing"]
    vds_eff = vdsat - 0.5 * (a + math.sqrt(a * a + 4 * c["smoothing"] * vdsat))
    linear = 1 - (1 - vds_eff / vdsat) ** c["shape"]
    return veff ** c["alpha"] / (1 + c["theta"] * veff + c["theta2"] * veff ** 2) * linear * (1 + c["lam"] * vds)


def test_model_at_one_bias_by_hand():
    # 1.2 V gate, 0.3 V drain, 0.3 V body: linear region, above the join
    vgs, vds, vsb = 1.2, 0.3, 0.3
    expected = CARD["id0"] * upper_shape_by_hand(vgs, vds, vsb) / upper_shape_by_hand(1.8, 1.8, 0.0)
    got = float(model.current(card(), vgs, vds, vsb, TEMP)[()])
    print(f"model {got:.6e} A, by hand {expected:.6e} A")
    assert got == pytest.approx(expected, rel=1e-9)


def test_model_equals_id0():
    for changes in ({}, {"lam": 0.3, "eta": 0.1}, {"lam": -0.05, "eta": -0.02, "eta2": 0.05}):
        params = card(**changes)
        assert params.lam != 0 and params.eta != 0
        got = float(model.current(params, 1.8, 1.8, 0.0, TEMP)[()])
        print(f"lambda {params.lam}, eta {params.eta}: I(1.8, 1.8) = {got:.9e} A")
        assert got == pytest.approx(CARD["id0"], rel=1e-9)


@pytest.mark.parametrize("vds", [0.025, 1.8])
def test_lower_branch_by_hand(vds):
    c = CARD
    vgs = c["vth0"] + 0.020
    vth = c["vth0"] - c["eta"] * vds - c["eta2"] * vds ** 2
    nut = c["n_low"] * UT
    overdrive = vgs - vth - c["voff_low"]

    def f(x):
        return math.log(1 + math.exp(x / 2)) ** 2

    expected = math.exp(c["log_is"]) * (f(overdrive / nut) - f((overdrive - c["n_low"] * vds) / nut))
    got = float(model.lower_branch(card(), vgs, vds, 0.0, TEMP)[()])
    print(f"VDS {vds} V: lower branch {got:.6e} A, by hand {expected:.6e} A")
    assert got == pytest.approx(expected, rel=1e-12)


def test_lower_branch_drain_factor():
    # deep weak inversion: I(VDS) / I(saturated) is 1 - exp(-VDS / UT)
    params = card()
    vgs = 0.0
    ratio = model.lower_branch(params, vgs, 0.025, 0.0, TEMP) / model.lower_branch(params, vgs, 1.0, 0.0, TEMP)
    shift = math.exp((CARD["eta"] * (0.025 - 1.0) + CARD["eta2"] * (0.025 ** 2 - 1.0)) / (CARD["n_low"] * UT))
    assert float(ratio) == pytest.approx((1 - math.exp(-0.025 / UT)) * shift, rel=1e-3)


def test_join_is_continuous_with_its_slopes():
    params = card()
    step = 1e-5
    for vds in (0.05, 1.8):
        edges = [params.vth0 + model.JOIN_TOP - model.JOIN_SPAN, params.vth0 + model.JOIN_TOP]
        for edge in edges:
            vgs = np.array([edge - 2 * step, edge - step, edge, edge + step, edge + 2 * step])
            log_current = np.log(model.current(params, vgs, vds, 0.0, TEMP))
            slopes = np.diff(log_current) / step
            print(f"VDS {vds}, join edge {edge:.3f} V: slopes {np.round(slopes, 3)}")
            assert np.all(np.abs(np.diff(slopes)) < 1e-2 * np.abs(slopes).max())
            for vgs_point in (edge - step, edge + step):
                drain = np.log(model.current(params, vgs_point, [vds - step, vds + step], 0.0, TEMP))
                assert np.isfinite(drain).all()


def test_card_round_trip_and_missing_entry():
    params = card()
    assert model.Params.from_dict(params.as_dict()) == params
    values = params.as_dict()
    del values["alpha"]
    with pytest.raises(ValueError, match="alpha"):
        model.Params.from_dict(values)


def test_join_above_reference_fails():
    with pytest.raises(ValueError, match="join above the reference"):
        model.current(card(vth0=1.9), 1.0, 1.0, 0.0, TEMP)
