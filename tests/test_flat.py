"""Flattest supply tests"""

import numpy as np
import pytest

from leantrace.ring import flat

VDD = np.round(np.arange(1.2, 1.9501, 0.05), 2)
TEMPS = np.array([-40, 0, 27, 70, 110, 125, 150], dtype=float)
FINE = np.arange(1.2, 1.95 + 1e-9, 1e-4)


def shape(temps):
    # peak off the temperature grid, zero mean over the grid
    bend = (temps - 41.3) ** 2
    return (bend - bend.mean()) / bend.max()


def frequency(vdd, temps, scale):
    vdd = np.asarray(vdd, dtype=float)[:, None]
    base = 1e8 * (vdd - 0.45) ** 1.3 * (1 + 1e-4 * np.arange(len(temps)))
    return base * (1 + scale(vdd) * shape(temps))


def true_minimum(scale):
    values = scale(FINE)
    return FINE[np.argmin(values)]


def last_interval(vdd):
    return 0.02 + 0.5 * (vdd - 1.93) ** 2 + 0.3 * (vdd - 1.93) ** 4


def two_dips(vdd):
    return 0.03 + 40 * (vdd - 1.4) ** 2 * (vdd - 1.8) ** 2 + 0.02 * (vdd - 1.6)


def test_minimum_in_last_interval():
    values = frequency(VDD, TEMPS, last_interval)
    table = flat.table(VDD, TEMPS, values)
    corners = [values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]]
    result = flat.flattest(table)
    print(f"{result}; analytic minimum {true_minimum(last_interval):.4f} V")
    assert len(set(corners)) == 4
    assert result.at_edge is None
    assert VDD[-2] < result.vdd_v < VDD[-1]
    assert result.vdd_v == pytest.approx(true_minimum(last_interval), abs=2e-3)
    expected = flat.spread(table).min()
    assert result.spread <= expected


@pytest.mark.parametrize("centre, edge, text", [(1.1, "low", "at or below 1.20 V"),
                                                (2.1, "high", "at or above 1.95 V")])
def test_minimum_beyond_an_end(centre, edge, text):
    table = flat.table(VDD, TEMPS, frequency(VDD, TEMPS, lambda vdd: 0.02 + (vdd - centre) ** 2))
    result = flat.flattest(table)
    print(f"minimum at {centre} V: {result}")
    assert result.at_edge == edge
    assert result.vdd_v == (VDD[0] if edge == "low" else VDD[-1])
    assert text in str(result)


@pytest.mark.parametrize("mirror", [False, True])
def test_deeper_of_two_dips(mirror):
    scale = (lambda vdd: two_dips(3.2 - vdd)) if mirror else two_dips
    values = frequency(VDD, TEMPS, scale)
    forward = flat.flattest(flat.table(VDD, TEMPS, values))
    backward = flat.flattest(flat.table(VDD, TEMPS[::-1], values[:, ::-1]))
    print(f"mirror {mirror}: {forward}; temperatures reversed: {backward}")
    assert forward.vdd_v == pytest.approx(true_minimum(scale), abs=3e-3)
    assert abs(forward.vdd_v - (1.8 if mirror else 1.4)) < 0.02
    assert backward.vdd_v == pytest.approx(forward.vdd_v, abs=1e-12)


def test_spread_by_hand():
    table = flat.table([1.2, 1.3, 1.4, 1.5], [0, 100], [[1, 3], [2, 2], [3, 1], [4, 6]])
    result = flat.spread(table)
    print(f"spread {list(result)}")
    assert list(result) == pytest.approx([1.0, 0.0, 1.0, 0.4])


@pytest.mark.parametrize("vdd, temps, values, message", [
    ([1.2, 1.3, 1.4, 1.5], [0, 100], [[1, 2], [1, np.nan], [1, 2], [1, 2]], "positive"),
    ([1.2, 1.3, 1.4, 1.5], [0, 100], [[1, 2], [1, 0], [1, 2], [1, 2]], "positive"),
    ([1.2, 1.3, 1.3, 1.5], [0, 100], [[1, 2]] * 4, "increasing"),
    ([1.2, 1.4, 1.3, 1.5], [0, 100], [[1, 2]] * 4, "increasing"),
    ([1.2, 1.3, 1.4], [0, 100], [[1, 2]] * 3, "at least 4 supplies"),
    ([1.2, 1.3, 1.4, 1.5], [0], [[1]] * 4, "at least 2 temperatures"),
])
def test_bad_tables_fail(vdd, temps, values, message):
    with pytest.raises(ValueError, match=message) as caught:
        flat.flattest(flat.table(vdd, temps, values))
    print(f"refused: {caught.value}")
