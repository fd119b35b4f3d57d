"""Device card fit and its held-out figures"""

import dataclasses
import math

import numpy as np
import pytest

from synthetic import card_points, known_card

from leantrace import spice
from leantrace.devices import catalog, characterise, fit, lines, model, sweeps

TEMPS = (-40, 27, 110, 150)
WIDTH = 1.0


def without(points, drop):
    return points.subset(~drop)


@pytest.fixture(scope="module")
def synthetic():
    return card_points(known_card())


@pytest.fixture(scope="module")
def nfet_decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    found = {}
    for temp in TEMPS:
        print(f"running the nfet_01v8 tt {temp} C sweep deck")
        condition = sweeps.Condition(catalog.lookup("nfet_01v8"), "tt", temp)
        result = spice.run(sweeps.deck(condition), folder)
        found[float(temp)] = {points.width: points for points in sweeps.points(condition, result)}
    return found


@pytest.fixture(scope="module")
def nfet_sweeps(nfet_decks):
    return {temp: widths[WIDTH] for temp, widths in nfet_decks.items()}


@pytest.fixture(scope="module")
def nfet_fit(nfet_sweeps):
    print(f"fitting nfet_01v8 tt w={WIDTH:g} at {', '.join(f'{t:g}' for t in TEMPS)} C")
    return fit.fit(nfet_sweeps)


# held-out quarter
def test_held_out_quarter_size_and_fixed_points(synthetic):
    held = fit.held_out_mask(synthetic)
    training = np.count_nonzero(~synthetic.curve)
    print(f"{held.sum()} of {training} training-curve points held out, "
          f"{synthetic.curve.sum()} points on held-out curves")
    assert held.sum() == training // 4 + 2
    assert held[fit.id0_index(synthetic)] and held[fit.ioff_index(synthetic)]
    assert not (held & synthetic.curve).any()


def test_held_out_quarter_repeats_and_follows_the_seed(synthetic):
    held = fit.held_out_mask(synthetic)
    assert np.array_equal(held, fit.held_out_mask(synthetic))
    other = fit.held_out_mask(synthetic, seed=fit.SEED + 1)
    print(f"seed {fit.SEED} and {fit.SEED + 1}: {np.count_nonzero(held != other)} points differ")
    assert other.sum() == held.sum()
    assert not np.array_equal(held, other)


def test_id0_and_ioff_points_sit_on_the_reference_sweep(synthetic):
    id0, ioff = fit.id0_index(synthetic), fit.ioff_index(synthetic)
    on = synthetic.on(sweeps.REFERENCE_SWEEP)
    print(f"ID0 point {id0}, IOFF point {ioff} on sweep {sweeps.REFERENCE_SWEEP}")
    assert on[id0] and on[ioff]
    assert (synthetic.vgs[id0], synthetic.vds[id0], synthetic.vsb[id0]) == (1.8, 1.8, 0.0)
    assert (synthetic.vgs[ioff], synthetic.vds[ioff], synthetic.vsb[ioff]) == (0.0, 1.8, 0.0)


# training set
def test_training_mask_leaves_out_held_curve_and_junction_points(synthetic):
    held = fit.held_out_mask(synthetic)
    vth0 = 0.655
    limit = vth0 - fit.JUNCTION_MARGIN
    train = fit.training_mask(synthetic, held, vth0)
    body = synthetic.vsb > 0
    lowest = synthetic.vgs[train & body].min()
    print(f"{train.sum()} training points; lowest body point {lowest:.2f} V, limit {limit:.3f} V")
    assert not (train & held).any()
    assert not (train & synthetic.curve).any()
    assert not (train & body & (synthetic.vgs < limit)).any()

    # just above the limit a body point is kept, and below it a point without body bias is kept
    assert limit < lowest <= limit + 0.02
    assert (train & ~body & (synthetic.vgs < limit)).any()


def test_training_mask_takes_every_second_candidate(synthetic):
    held = fit.held_out_mask(synthetic)
    vth0 = 0.655
    junction = (synthetic.vsb > 0) & (synthetic.vgs < vth0 - fit.JUNCTION_MARGIN)
    candidates = np.flatnonzero(~held & ~synthetic.curve & ~junction)
    train = fit.training_mask(synthetic, held, vth0)
    print(f"{candidates.size} candidates, {train.sum()} trained on")
    assert fit.THINNING == 2
    assert train.sum() == math.ceil(candidates.size / 2)
    assert np.array_equal(np.flatnonzero(train), candidates[::2])


# VTH0 extraction
def vth0_line(train=None):
    # a line of 1e-4 A/V from 0.5 V, flatter above 1.5 V: peak gm extrapolates to 0.5 V
    vgs = np.round(np.arange(0, 196) * 0.01, 2)
    current = np.where(vgs > 0.5, 1e-4 * (vgs - 0.5), 0) + 1e-12
    current[vgs > 1.5] = 1e-4 + 0.5e-4 * (vgs[vgs > 1.5] - 1.5) + 1e-12
    points = sweeps.Points(WIDTH, vgs, np.full_like(vgs, 0.05), np.zeros_like(vgs), current,
                           np.full(len(vgs), sweeps.index(sweeps.VTH0_SWEEP)))
    return fit.extract_vth0(points, train)


def test_vth0_of_a_straight_line_by_hand():
    found = vth0_line()
    print(f"VTH0 {found:.6f} V, by hand 0.5 - 0.05 / 2 = 0.475 V")
    assert found == pytest.approx(0.475, abs=1e-6)

    # every third point gone changes nothing on a straight line
    train = np.arange(196) % 3 != 1
    assert vth0_line(train) == pytest.approx(0.475, abs=1e-6)


def test_vth0_needs_three_training_points():
    train = np.zeros(196, dtype=bool)
    train[[60, 61]] = True
    with pytest.raises(ValueError, match="idvg_d0.05 .* is missing"):
        vth0_line(train)
    train[62] = True
    assert vth0_line(train) == pytest.approx(0.475, abs=1e-6)


# worst point
def test_worst_in_both_orders_and_first_on_a_tie():
    print("worst of 1, 3, 2 and of 3, 1, 2, and of a tie at 3")
    vgs = np.array([0.9, 1.0, 1.1])
    points = sweeps.Points(WIDTH, vgs, np.full(3, 0.05), np.zeros(3), np.ones(3), np.zeros(3, int))
    mask = np.ones(3, bool)
    assert fit.worst(np.array([1.0, 3.0, 2.0]), points, mask) == (3.0, (1.0, 0.05, 0.0))
    assert fit.worst(np.array([3.0, 1.0, 2.0]), points, mask) == (3.0, (0.9, 0.05, 0.0))
    assert fit.worst(np.array([1.0, 3.0, 3.0]), points, mask) == (3.0, (1.0, 0.05, 0.0))
    assert fit.worst(np.array([9.0, 3.0, 2.0]), points, np.array([False, True, True])) == (3.0, (1.0, 0.05, 0.0))
    with pytest.raises(ValueError, match="no point to judge"):
        fit.worst(np.ones(3), points, np.zeros(3, bool))
    assert fit.error_pct([1.05, 0.95, 2.0], [1.0, 1.0, 1.0]) == pytest.approx([5.0, 5.0, 100.0])


# garbled points
def garbled(points, kind):
    if kind == "empty":
        return points.subset(np.zeros(len(points.vgs), bool))
    if kind == "NaN":
        return dataclasses.replace(points, current=np.where(points.sweep == 5, np.nan, points.current))
    if kind == "negative":
        return dataclasses.replace(points, current=np.where(points.sweep == 5, -points.current, points.current))
    if kind == "short":
        return dataclasses.replace(points, vsb=points.vsb[:-1])
    if kind == "outside":
        sweep = points.sweep.copy()
        sweep[7] = len(points.plan)
        return dataclasses.replace(points, sweep=sweep)
    if kind == "no VTH0 sweep":
        return without(points, points.on(sweeps.VTH0_SWEEP))
    if kind == "no IOFF point":
        return without(points, points.on(sweeps.REFERENCE_SWEEP) & (points.vgs == 0))
    if kind == "no ID0 point":
        return without(points, points.on(sweeps.REFERENCE_SWEEP) & (np.abs(points.vgs - 1.8) < 1e-9))
    raise AssertionError(kind)


@pytest.mark.parametrize("kind, message", [
    ("empty", "no bias points"),
    ("NaN", "current holds NaN"),
    ("negative", "positive"),
    ("short", "differ in length"),
    ("outside", "outside the plan"),
    ("no VTH0 sweep", "idvg_d0.05 .* is missing"),
    ("no IOFF point", "no point at VGS = 0 V on sweep idvg_d1.8"),
    ("no ID0 point", "no point at VGS = 1.8 V on sweep idvg_d1.8"),
])
def test_garbled_points_fail(synthetic, kind, message):
    points = garbled(synthetic, kind)
    print(f"{kind}: fit and judge must refuse")
    with pytest.raises(ValueError, match=message):
        fit.fit({27.0: points, 110.0: synthetic})
    with pytest.raises(ValueError, match=message):
        fit.judge(known_card(), points, 27.0)


@pytest.mark.parametrize("temps, start", [((0.0, 60.0), 0.0), ((-10.0, 50.0), 50.0), ((0.0, 54.0), 0.0)])
def test_fit_starts_at_the_temperature_nearest_27_c(synthetic, monkeypatch, temps, start):
    class Started(Exception):
        pass

    def stop(data, *arguments, **options):
        raise Started(data.temp)

    monkeypatch.setattr(fit, "fit_one_temperature", stop)
    with pytest.raises(Started) as caught:
        fit.fit({temp: synthetic for temp in temps})
    print(f"sweeps at {temps} C: start at {caught.value.args[0]:g} C")
    assert caught.value.args[0] == start


@pytest.mark.parametrize("first, second, kept, refits", [
    (2.4, None, "first", False),
    (2.5001, 1.0, "second", True),
    (3.0, 4.0, "first", True),
    (4.0, 3.0, "second", True),
])
def test_poor_card_is_fitted_again_from_the_next_start(synthetic, monkeypatch, first, second, kept, refits):
    cards = {"first": known_card(), "second": model.Card(known_card().base + 0.01, known_card().slopes, 1.5)}
    errors = {"first": first, "second": second}
    starts = []

    def joint(data, start, evaluations):
        name = "first" if not starts else "second"
        starts.append(start.temp)
        return fit.FitRecord(cards[name], 10, [fit.Stage(name, 10, "")])

    monkeypatch.setattr(fit, "_joint", joint)
    monkeypatch.setattr(fit, "training_error_pct",
                        lambda card, data: errors["first" if card == cards["first"] else "second"])
    record = fit.fit({-40.0: synthetic, 27.0: synthetic, 110.0: synthetic})
    print(f"training errors {first} and {second}: starts at {starts}, kept the {kept}")
    assert starts == ([27.0, -40.0] if refits else [27.0])
    assert record.card == cards[kept]
    assert record.training_error_pct == errors[kept]


def test_training_error_by_hand(synthetic):
    card = known_card()
    data = [fit.training(synthetic, 27.0)]
    assert fit.training_error_pct(card, data) == pytest.approx(0.0, abs=1e-9)
    scaled = model.Card(card.base.copy(), card.slopes, card.mobility_exponent)
    scaled.base[model.POSITION["log_beta"]] += math.log(1.03)
    print(f"a card 3% high misses its training points by {fit.training_error_pct(scaled, data):.4f}%")
    assert fit.training_error_pct(scaled, data) == pytest.approx(3.0, rel=1e-6)


def test_fit_needs_two_temperatures(synthetic):
    print("fitting at 27 C alone")
    with pytest.raises(fit.FitError, match="two or more temperatures, got 1"):
        fit.fit({27.0: synthetic})


# judge on synthetic points
def test_judge_figures_by_hand(synthetic):
    held = fit.held_out_mask(synthetic)
    vth0 = fit.extract_vth0(synthetic, ~held & ~synthetic.curve)
    above = synthetic.vgs > vth0

    # one held-out point 10% high, one curve point 50% low, the IOFF point a decade high and
    # one curve point at VGS = 0 a factor 2 low
    quarter_point = np.flatnonzero(held & above & synthetic.on("idvd_g1.2"))[0]
    curve_point = np.flatnonzero(synthetic.curve & above & synthetic.on("curve_idvd_g1.125"))[3]
    curve_off = np.flatnonzero(synthetic.on("curve_idvg_d0.65") & (synthetic.vgs == 0))[0]
    ioff = fit.ioff_index(synthetic)
    current = synthetic.current.copy()
    current[quarter_point] *= 1.1
    current[curve_point] *= 0.5
    current[ioff] *= 10
    current[curve_off] *= 0.5
    damaged = dataclasses.replace(synthetic, current=current)

    found = fit.judge(known_card(), damaged, 27.0)
    print(f"quarter {found.quarter_current_pct:.6f}% (hand {100 / 11:.6f}%), curves {found.curve_current_pct:.6f}% "
          f"(hand 100%), IOFF {found.quarter_ioff_decades:.6f} and {found.curve_ioff_decades:.6f} decade "
          f"(hand 1 and {math.log10(2):.6f})")
    assert found.quarter_current_pct == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-9)
    assert found.curve_current_pct == pytest.approx(100.0, rel=1e-9)
    assert found.quarter_ioff_decades == pytest.approx(1.0, rel=1e-9)
    assert found.curve_ioff_decades == pytest.approx(math.log10(2), rel=1e-9)
    assert found.current_error_pct == found.curve_current_pct
    assert found.ioff_error_decades == found.quarter_ioff_decades

    # the worst point is the curve point, with its bias
    bias = (synthetic.vgs[curve_point], synthetic.vds[curve_point], synthetic.vsb[curve_point])
    assert found.worst_part == "curves"
    assert found.worst_point == pytest.approx(bias)
    assert found.ioff_ngspice == current[ioff]
    assert found.ioff_model == pytest.approx(synthetic.current[ioff], rel=1e-12)
    assert found.vth0 == vth0
    assert found.held_out_points == held.sum()
    assert found.curve_points == synthetic.curve.sum()
    assert found.curve_errors_pct.size == np.count_nonzero(synthetic.curve & above)


@pytest.mark.parametrize("quarter_factor, curve_factor, part", [(1.5, 1.1, "quarter"), (1.1, 1.5, "curves")])
def test_judge_worst_part_in_both_orders(synthetic, quarter_factor, curve_factor, part):
    held = fit.held_out_mask(synthetic)
    quarter_point = np.flatnonzero(held & synthetic.on("idvd_g1.5"))[2]
    curve_point = np.flatnonzero(synthetic.on("curve_idvd_g1.425"))[5]
    current = synthetic.current.copy()
    current[quarter_point] *= quarter_factor
    current[curve_point] *= curve_factor
    found = fit.judge(known_card(), dataclasses.replace(synthetic, current=current), 27.0)
    point = quarter_point if part == "quarter" else curve_point
    print(f"quarter x{quarter_factor}, curves x{curve_factor}: worst part {found.worst_part} "
          f"at {found.worst_point}, {found.current_error_pct:.4f}%")
    assert found.worst_part == part
    assert found.worst_point == pytest.approx((synthetic.vgs[point], synthetic.vds[point], synthetic.vsb[point]))
    assert found.current_error_pct == pytest.approx(100 * (1 - 1 / 1.5), rel=1e-9)


def test_judge_needs_held_out_curves(synthetic):
    points = without(synthetic, synthetic.curve)
    print(f"{len(points.vgs)} points, none on a held-out curve")
    with pytest.raises(ValueError, match="hold no held-out curve"):
        fit.judge(known_card(), points, 27.0)


def test_judge_needs_a_curve_point_above_vth0(synthetic):
    points = without(synthetic, synthetic.curve & (synthetic.vgs > 0.3))
    print(f"held-out curves cut at VGS = 0.3 V, {np.count_nonzero(points.curve)} curve points left")
    with pytest.raises(ValueError, match="no held-out point or curve point above VTH0"):
        fit.judge(known_card(), points, 27.0)


def test_judge_needs_a_curve_at_vgs_zero(synthetic):
    points = without(synthetic, synthetic.curve & (synthetic.vgs == 0))
    print("held-out curves without their VGS = 0 points")
    with pytest.raises(ValueError, match="reaches VGS = 0"):
        fit.judge(known_card(), points, 27.0)


# judged figures and limits
def judgement(quarter_pct, curve_pct, quarter_decades, curve_decades):
    return fit.Judgement(
        card=known_card(), temp=27.0, vth0=0.7,
        quarter_current_pct=quarter_pct, curve_current_pct=curve_pct,
        quarter_ioff_decades=quarter_decades, curve_ioff_decades=curve_decades,
        worst_point=(1.0, 1.0, 0.0), worst_part="quarter",
        quarter_errors_pct=np.array([quarter_pct]), curve_errors_pct=np.array([curve_pct]),
        ioff_model=1e-12, ioff_ngspice=1e-12, held_out_points=10, curve_points=10)


def test_judgement_takes_the_worse_part_in_both_orders():
    first = judgement(1.0, 3.0, 0.02, 0.09)
    second = judgement(3.0, 1.0, 0.09, 0.02)
    for found in (first, second):
        print(f"quarter {found.quarter_current_pct}%, curves {found.curve_current_pct}%: {found.current_error_pct}%")
        assert found.current_error_pct == 3.0
        assert found.ioff_error_decades == 0.09


@pytest.mark.parametrize("figures, meets", [
    ((5.0, 1.0, 0.01, 0.01), True),
    ((5.001, 1.0, 0.01, 0.01), False),
    ((1.0, 5.001, 0.01, 0.01), False),
    ((1.0, 1.0, 0.15, 0.01), True),
    ((1.0, 1.0, 0.1501, 0.01), False),
    ((1.0, 1.0, 0.01, 0.1501), False),
])
@pytest.mark.parametrize("temp, law", [(27, False), (85, True)])
def test_part_just_past_each_limit_fails(figures, meets, temp, law):
    bounds = characterise.Bounds.from_spec(law=law)
    assert (bounds.current_pct, bounds.ioff_decades) == (5.0, 0.15)
    condition = sweeps.Condition(catalog.lookup("nfet_01v8"), "tt", temp)
    part = characterise.Part(condition, WIDTH, judgement(*figures))
    print(f"{temp} C, quarter and curves {figures}: meets={part.meets(bounds)}")
    assert part.is_law is law
    assert part.meets(bounds) is meets


def test_batched_jacobian_equals_one_card_at_a_time(synthetic):
    data = fit.training(synthetic, 27.0)
    values = fit._start_values(data) + np.linspace(-0.02, 0.03, len(model.NAMES))
    error = data.residual(values)
    found = fit._card_jacobian(data, values, error)
    for column in range(values.size):
        step = fit.DIFFERENCE_STEP * max(1.0, abs(values[column]))
        moved = values.copy()
        moved[column] += step
        expected = (data.residual(moved) - error) / step
        assert np.array_equal(found[:, column], expected), model.NAMES[column]
    # a matrix of cards gives each card's own row
    rows = data.residual(np.stack([values, values * 1.01]))
    assert np.array_equal(rows[0], error) and np.array_equal(rows[1], data.residual(values * 1.01))


def test_chain_through_temperature_equals_the_resolve_jacobian():
    rng = np.random.default_rng(4)
    block = rng.normal(size=(7, len(model.NAMES)))
    for temp in (-40.0, 27.0, 150.0):
        found = fit._through_temperature(block, temp)
        print(f"{temp:g} C: largest difference {np.max(np.abs(found - block @ model.resolve_jacobian(temp))):.1e}")
        assert np.allclose(found, block @ model.resolve_jacobian(temp), rtol=1e-15, atol=1e-15)


def test_line_slope_by_hand():
    # VTH0 falling 0.6 mV a kelvin over the four fit temperatures, in T/T0 - 1
    x = [(temp + 273.15) / 300 - 1 for temp in (-40.0, 27.0, 110.0, 150.0)]
    y = [0.8 - 0.18 * value for value in x]
    print(f"slope {lines.line(x, y)[0]:.12f} V per unit of T/T0")
    assert lines.line(x, y)[0] == pytest.approx(-0.18, rel=1e-12)
    assert lines.line([0.0, 1.0, 2.0], [1.0, 0.0, 5.0])[0] == pytest.approx(2.0, rel=1e-15)


# real sweeps
def test_real_fit_meets_limits_at_each_fit_temperature(nfet_sweeps, nfet_fit):
    bounds = characterise.Bounds.from_spec()
    for temp, points in nfet_sweeps.items():
        found = fit.judge(nfet_fit.card, points, temp)
        print(f"{temp:g} C: quarter {found.quarter_current_pct:.2f}%, curves {found.curve_current_pct:.2f}%, "
              f"IOFF {found.quarter_ioff_decades:.4f} and {found.curve_ioff_decades:.4f} decade, "
              f"VTH0 {found.vth0:.3f} V")
        assert found.quarter_current_pct <= bounds.current_pct
        assert found.curve_current_pct <= bounds.current_pct
        assert found.quarter_ioff_decades <= bounds.ioff_decades
        assert found.curve_ioff_decades <= bounds.ioff_decades


def test_fit_never_sees_held_out_points(nfet_sweeps, nfet_fit):
    damaged = {}
    for temp, points in nfet_sweeps.items():
        hidden = fit.held_out_mask(points) | points.curve
        damaged[temp] = dataclasses.replace(points, current=np.where(hidden, points.current * 3.0, points.current))
    second = fit.fit(damaged)
    print(f"fit with tripled held-out currents: same card {second.card == nfet_fit.card}")
    assert second.card == nfet_fit.card

    # the tripled points now miss by two thirds
    for temp, points in damaged.items():
        found = fit.judge(second.card, points, temp)
        print(f"{temp:g} C damaged: quarter {found.quarter_current_pct:.1f}%, curves {found.curve_current_pct:.1f}%, "
              f"IOFF {found.quarter_ioff_decades:.3f} and {found.curve_ioff_decades:.3f} decade")
        assert found.quarter_current_pct > 60 and found.curve_current_pct > 60
        assert found.quarter_ioff_decades > 0.4 and found.curve_ioff_decades > 0.4


def test_narrow_fit_meets_limit_with_body_bias(nfet_decks):
    narrow = {temp: widths[0.42] for temp, widths in nfet_decks.items()}
    print("fitting nfet_01v8 tt w=0.42 at every fit temperature")
    card = fit.fit(narrow).card
    for temp, points in narrow.items():
        found = fit.judge(card, points, temp)
        errors = fit.error_pct(card.current(points.vgs, points.vds, points.vsb, temp), points.current)
        body = points.curve & (points.vsb == 0.45) & (points.vgs > found.vth0)
        print(f"0.42 um, {temp:g} C: {body.sum()} held-out curve points at VSB = 0.45 V, worst "
              f"{errors[body].max():.2f}%; quarter {found.quarter_current_pct:.2f}%, curves {found.curve_current_pct:.2f}%")
        assert body.sum() > 100
        assert errors[body].max() <= 5.0
        assert found.current_error_pct <= 5.0
