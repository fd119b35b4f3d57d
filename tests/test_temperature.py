"""Temperature law of the device cards"""

import math

import pytest

from leantrace import spice
from leantrace.devices import cards, catalog, model, temperature

TEMPS = (-40, 27, 110, 150)
BASE = dict(vth0=0.0, id0=0.0, eta=0.05, eta2=0.0, eta_body=0.0, gamma=0.2, n=1.5, n_body=0.1,
            n_low=1.4, voff_low=0.0, log_is=-12.0, alpha=1.3, theta=0.3, theta2=0.0, lam=0.1,
            vdsat_k=0.3, vdsat_m=0.6, vdsat_floor=1.0, shape=2.0, smoothing=0.02, voff=0.05,
            mstar=0.5, log_cdep=-2.0)

# VTH0 and ID0 off their own laws, and alpha different at every temperature
VTH0 = (0.80, 0.74, 0.70, 0.67)
ID0 = (5.2e-4, 4.8e-4, 4.3e-4, 4.0e-4)
ALPHA = (1.10, 1.25, 1.45, 1.60)


def table_cards():
    return [model.Params(**{**BASE, "vth0": v, "id0": i, "alpha": a}) for v, i, a in zip(VTH0, ID0, ALPHA)]


def test_law_by_hand():
    law = temperature.fit_law(TEMPS, table_cards())

    # least-squares line and power law, written out
    x = [t + 273.15 - 300.0 for t in TEMPS]
    mean_x, mean_y = sum(x) / 4, sum(VTH0) / 4
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, VTH0)) / sum((a - mean_x) ** 2 for a in x)
    lx = [math.log((t + 273.15) / 300.0) for t in TEMPS]
    ly = [math.log(i) for i in ID0]
    mean_lx, mean_ly = sum(lx) / 4, sum(ly) / 4
    power = sum((a - mean_lx) * (b - mean_ly) for a, b in zip(lx, ly)) / sum((a - mean_lx) ** 2 for a in lx)
    print(f"kappa {law.kappa_mv_per_k:.4f} mV/K (hand {-slope * 1e3:.4f}), M {law.mobility_exponent:.4f} (hand {-power:.4f})")
    assert law.kappa == pytest.approx(-slope, rel=1e-9)
    assert law.mobility_exponent == pytest.approx(-power, rel=1e-9)

    # one temperature, 60 C
    card = law.at(60)
    vth0 = (mean_y - slope * mean_x) + slope * (60 + 273.15 - 300.0)
    id0 = math.exp(mean_ly - power * mean_lx) * ((60 + 273.15) / 300.0) ** power
    assert card.vth0 == pytest.approx(vth0, rel=1e-9)
    assert card.id0 == pytest.approx(id0, rel=1e-9)


def test_interpolation_off_grid_in_the_last_interval():
    law = temperature.fit_law(TEMPS, table_cards())

    # 137 C lies in the last interval, 110 to 150 C, off both grid points
    blend = law.at(137)
    weight = (137 - 110) / (150 - 110)
    assert blend.weight == pytest.approx(weight)
    assert blend.lower.alpha == ALPHA[2] and blend.upper.alpha == ALPHA[3]
    assert blend.lower.vth0 == blend.upper.vth0 == pytest.approx(law.vth0(137))
    assert blend.mixed("alpha") == pytest.approx(ALPHA[2] + weight * (ALPHA[3] - ALPHA[2]))

    # log current by hand, at a bias off any sweep grid
    vgs, vds, vsb = 1.234, 0.567, 0.1
    low = model.Params(**{**BASE, "vth0": law.vth0(137), "id0": law.id0(137), "alpha": ALPHA[2]})
    high = model.Params(**{**BASE, "vth0": law.vth0(137), "id0": law.id0(137), "alpha": ALPHA[3]})
    expected = math.exp((1 - weight) * math.log(float(model.current(low, vgs, vds, vsb, 137)[()]))
                        + weight * math.log(float(model.current(high, vgs, vds, vsb, 137)[()])))
    got = float(blend.current(vgs, vds, vsb, 137)[()])
    print(f"law at 137 C: {got:.6e} A, by hand {expected:.6e} A")
    assert got == pytest.approx(expected, rel=1e-12)

    # first and middle intervals, and the ends
    assert law.at(-10).weight == pytest.approx(30 / 67) and law.at(-10).lower.alpha == ALPHA[0]
    assert law.at(70).weight == pytest.approx(43 / 83) and law.at(70).upper.alpha == ALPHA[2]
    assert law.at(150).weight == 1.0 and law.at(-40).weight == 0.0


@pytest.mark.parametrize("temp", [-40.01, -55, 150.01, 175])
def test_law_refuses_outside_its_range(temp):
    law = temperature.fit_law(TEMPS, table_cards())
    with pytest.raises(temperature.TemperatureError, match="outside"):
        law.at(temp)


def test_law_needs_distinct_temperatures():
    with pytest.raises(temperature.TemperatureError):
        temperature.fit_law([27], table_cards()[:1])
    with pytest.raises(temperature.TemperatureError, match="repeat"):
        temperature.fit_law([27, 27, 110, 150], table_cards())


def test_card_set_lookup_and_law():
    found = cards.CardSet()
    for temp, card in zip(TEMPS, table_cards()):
        found.add("nfet_01v8", "tt", temp, 1.0, card)
    assert found.lookup("nfet_01v8", "tt", 110, 1.0).alpha == ALPHA[2]
    assert found.at("nfet_01v8", "tt", 137, 1.0).mixed("alpha") == pytest.approx(ALPHA[2] + 27 / 40 * (ALPHA[3] - ALPHA[2]))
    with pytest.raises(cards.CardError, match="no card for pfet_01v8_hvt"):
        found.lookup("pfet_01v8_hvt", "tt", 27, 1.0)
    with pytest.raises(cards.CardError):
        found.law("nfet_01v8", "ss", 1.0)


def test_wrong_length_names_the_kit_bin(build):
    device = catalog.lookup("pfet_01v8_lvt")
    root = str(spice.pdk_root())
    catalog.check_geometry(root, device, 1.0, 0.35)
    with pytest.raises(catalog.DeviceError, match=r"shortest bin is L = 0\.35 to 0\.5 um"):
        catalog.check_geometry(root, device, 1.0, 0.15)


def test_wrong_length_deck_is_refused(build):
    import dataclasses

    from leantrace.devices import sweeps

    short = dataclasses.replace(catalog.lookup("pfet_01v8_lvt"), length=0.15)
    with pytest.raises(catalog.DeviceError, match="no bin of the kit"):
        sweeps.deck(sweeps.Condition(short, "tt", 27))


def test_unknown_device_name():
    with pytest.raises(catalog.DeviceError, match="unknown device 'nokit'"):
        catalog.lookup("nokit")
