"""Temperature laws of the table"""

import dataclasses
import math

import pytest

from leantrace import spice
from leantrace.devices import catalog, sweeps, temperature

TEMPS = (-40, 27, 110, 150)

# VTH0 and ID0 off their own laws
VTH0 = (0.80, 0.74, 0.70, 0.67)
ID0 = (5.2e-4, 4.8e-4, 4.3e-4, 4.0e-4)


def line_by_hand(x, y):
    """Least-squares slope and intercept, written out."""
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return slope, mean_y - slope * mean_x


# laws (4.7) and (4.6)
def test_table_law_by_hand():
    law = temperature.fit_table_law(TEMPS, VTH0, ID0)

    # VTH0 on T - 300 K, and ln ID0 on ln(T / 300 K)
    slope, intercept = line_by_hand([t + 273.15 - 300.0 for t in TEMPS], VTH0)
    power, log_id0 = line_by_hand([math.log((t + 273.15) / 300.0) for t in TEMPS], [math.log(i) for i in ID0])
    print(f"kappa {law.kappa_mv_per_k:.5f} mV/K (hand {-slope * 1e3:.5f}), "
          f"VTH0(300 K) {law.vth0_t0:.6f} V (hand {intercept:.6f})")
    print(f"M {law.mobility_exponent:.5f} (hand {-power:.5f}), "
          f"ID0(300 K) {law.id0_t0 * 1e6:.4f} uA (hand {math.exp(log_id0) * 1e6:.4f})")
    assert law.kappa == pytest.approx(-slope, rel=1e-9)
    assert law.kappa_mv_per_k == pytest.approx(-slope * 1e3, rel=1e-9)
    assert law.vth0_t0 == pytest.approx(intercept, rel=1e-9)
    assert law.mobility_exponent == pytest.approx(-power, rel=1e-9)
    assert law.id0_t0 == pytest.approx(math.exp(log_id0), rel=1e-9)


def test_table_law_through_two_rows():
    # two rows: the laws pass through both, so kappa and M follow from the end points
    law = temperature.fit_table_law([27, 127], [0.75, 0.57], [5e-4, 4e-4])
    print(f"two rows: kappa {law.kappa_mv_per_k:.4f} mV/K, M {law.mobility_exponent:.5f}")
    assert law.kappa == pytest.approx(0.18 / 100, rel=1e-9)
    assert law.mobility_exponent == pytest.approx(-math.log(0.8) / math.log(400.15 / 300.15), rel=1e-9)
    assert law.vth0_t0 == pytest.approx(0.75 + 0.0018 * 0.15, rel=1e-9)


@pytest.mark.parametrize("temps, vth0, id0, message", [
    ([27], [0.74], [4.8e-4], "two or more temperatures, got 1"),
    ([], [], [], "got 0"),
    ([27, 110], [0.74], [4.8e-4, 4.3e-4], "1 VTH0"),
    ([27, 27, 110, 150], VTH0, ID0, "repeat"),
    ([27.0, 110, 27], VTH0[:3], ID0[:3], "repeat"),
])
def test_table_law_refuses_too_few_or_repeated_rows(temps, vth0, id0, message):
    print(f"rows at {temps} C")
    with pytest.raises(temperature.TemperatureError, match=message):
        temperature.fit_table_law(temps, vth0, id0)


@pytest.mark.parametrize("vth0, id0", [
    ((0.80, math.nan, 0.70, 0.67), ID0),
    (VTH0, (5.2e-4, 0.0, 4.3e-4, 4.0e-4)),
    (VTH0, (5.2e-4, -4.8e-4, 4.3e-4, 4.0e-4)),
])
def test_table_law_refuses_garbled_rows(vth0, id0):
    print(f"VTH0 {vth0}, ID0 {id0}")
    with pytest.raises(temperature.TemperatureError):
        temperature.fit_table_law(TEMPS, vth0, id0)


# kit geometry
def test_wrong_length_names_the_kit_bin(build):
    device = catalog.lookup("pfet_01v8_lvt")
    root = str(spice.pdk_root())
    print("checking pfet_01v8_lvt at L = 0.35 and 0.15 um against the kit's bins")
    catalog.check_geometry(root, device, 1.0, 0.35)
    with pytest.raises(catalog.DeviceError, match=r"shortest bin is L = 0\.35 to 0\.5 um"):
        catalog.check_geometry(root, device, 1.0, 0.15)


def test_wrong_length_deck_is_refused(build):
    short = dataclasses.replace(catalog.lookup("pfet_01v8_lvt"), length=0.15)
    print("building a pfet_01v8_lvt deck at L = 0.15 um")
    with pytest.raises(catalog.DeviceError, match="no bin of the kit"):
        sweeps.deck(sweeps.Condition(short, "tt", 27))


def test_unknown_device_name():
    print("looking up the device nokit")
    with pytest.raises(catalog.DeviceError, match="unknown device 'nokit'"):
        catalog.lookup("nokit")
