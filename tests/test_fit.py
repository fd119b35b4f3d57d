"""Device fit on ngspice sweeps"""

import dataclasses

import numpy as np
import pytest

from leantrace import spice
from leantrace.devices import catalog, fit, sweeps


@pytest.fixture(scope="module")
def nfet_tt27(tmp_path_factory):
    print("running the nfet_01v8 tt 27 C sweep deck")
    condition = sweeps.Condition(catalog.lookup("nfet_01v8"), "tt", 27)
    result = spice.run(sweeps.deck(condition), tmp_path_factory.mktemp("build"))
    return {p.width: p for p in sweeps.points(condition, result)}


def test_narrow_fit_meets_limit_with_body_bias(nfet_tt27):
    points = nfet_tt27[0.42]
    result = fit.fit(points, 27)
    held = fit.held_out_mask(points)
    modelled = fit.model.current(result.params, points.vgs, points.vds, points.vsb, 27)
    errors = fit.error_pct(modelled, points.current)
    body = held & (points.vsb == 0.6) & (points.vgs > result.params.vth0)
    print(f"0.42 um: {body.sum()} held-out points at VSB = 0.6 V, worst {errors[body].max():.2f}%; "
          f"overall {result.current_error_pct:.2f}%")
    assert body.sum() > 50
    assert errors[body].max() <= 5.0
    assert result.current_error_pct <= 5.0


def test_held_out_set(nfet_tt27):
    points = nfet_tt27[1.0]
    held = fit.held_out_mask(points)
    quarter = len(points.vgs) // 4
    print(f"{held.sum()} of {len(points.vgs)} points held out")
    assert held[fit.ioff_index(points)] and not held[fit.id0_index(points)]
    assert held.sum() in (quarter, quarter + 1)
    assert np.array_equal(held, fit.held_out_mask(points))


def test_fit_never_sees_held_out_points(nfet_tt27):
    points = nfet_tt27[1.0]
    first = fit.fit(points, 27)
    held = fit.held_out_mask(points)
    damaged = dataclasses.replace(points, current=np.where(held, points.current * 3.0, points.current))
    second = fit.fit(damaged, 27)
    print(f"fit with tripled held-out currents: same card {first.params == second.params}")
    assert first.params == second.params
    assert second.current_error_pct > 60


def test_vth0_by_hand():
    # a straight line above 0.5 V with slope 1e-4 A/V: peak gm anywhere on it extrapolates to 0.5 V
    vgs = np.round(np.arange(0, 1.96, 0.01), 2)
    current = np.where(vgs > 0.5, 1e-4 * (vgs - 0.5), 0) + 1e-12
    current[vgs > 1.5] = 1e-4 + 0.5e-4 * (vgs[vgs > 1.5] - 1.5) + 1e-12
    points = sweeps.Points(1.0, vgs, np.full_like(vgs, 0.05), np.zeros_like(vgs), current, np.zeros(len(vgs), int))
    assert fit.extract_vth0(points) == pytest.approx(0.5 - 0.025, abs=1e-6)


def test_worst_in_both_orders():
    vgs = np.array([0.9, 1.0, 1.1])
    points = sweeps.Points(1.0, vgs, np.full(3, 0.05), np.zeros(3), np.ones(3), np.zeros(3, int))
    mask = np.ones(3, bool)
    assert fit.worst(np.array([1.0, 3.0, 2.0]), points, mask) == (3.0, (1.0, 0.05, 0.0))
    assert fit.worst(np.array([3.0, 1.0, 2.0]), points, mask) == (3.0, (0.9, 0.05, 0.0))
    assert fit.error_pct([1.05, 0.95], [1.0, 1.0]) == pytest.approx([5.0, 5.0])


def test_garbled_points_fail(nfet_tt27):
    points = nfet_tt27[1.0]
    empty = dataclasses.replace(points, vgs=points.vgs[:0], vds=points.vds[:0], vsb=points.vsb[:0],
                                current=points.current[:0], sweep=points.sweep[:0])
    with pytest.raises(ValueError, match="no bias points"):
        fit.fit(empty, 27)
    nan = dataclasses.replace(points, current=np.where(points.sweep == 5, np.nan, points.current))
    with pytest.raises(ValueError, match="NaN"):
        fit.fit(nan, 27)
    keep = points.sweep != 0
    no_sweep0 = dataclasses.replace(points, vgs=points.vgs[keep], vds=points.vds[keep], vsb=points.vsb[keep],
                                    current=points.current[keep], sweep=points.sweep[keep])
    with pytest.raises(ValueError, match="sweep 0"):
        fit.fit(no_sweep0, 27)
    keep = ~((points.sweep == 2) & (points.vgs == 0))
    no_ioff = dataclasses.replace(points, vgs=points.vgs[keep], vds=points.vds[keep], vsb=points.vsb[keep],
                                  current=points.current[keep], sweep=points.sweep[keep])
    with pytest.raises(ValueError, match="VGS = 0"):
        fit.fit(no_ioff, 27)
