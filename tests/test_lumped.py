"""Driver-only figure decks"""

import pytest

from leantrace import spice
from leantrace.drivers import drivers
from leantrace.sta import liberty
from leantrace.sta.liberty import Thresholds
from leantrace.wires import lumped


@pytest.mark.parametrize("name, falling_output", [("inv_2", "rise"), ("clkbuf_4", "fall")])
def test_deck_measures_the_output_edge(name, falling_output):
    deck, points = lumped.deck(drivers.driver(name), "tt", 27.0, Thresholds(), 1.8)
    print(f"{name}: {len(points)} circuits")
    assert len(points) == 24 and deck.text.count(f" {drivers.driver(name).cell}\n") == 24
    line = next(line for line in deck.text.splitlines() if "delay_fall150_c90f " in line)
    assert "trig v(fall150_c90f_in) val=0.9 fall=1" in line
    assert f"targ v(fall150_c90f_out) val=0.9 {falling_output}=1" in line
    assert "c_fall150_c90f fall150_c90f_out 0 9e-14" in deck.text


def test_thresholds_reach_the_measures():
    found = liberty.thresholds(__import__("pathlib").Path(__file__).parent / "cases/wires/thresholds_30_70.lib")
    deck, _ = lumped.deck(drivers.driver("inv_2"), "tt", 27.0, found, 1.8)
    line = next(line for line in deck.text.splitlines() if "delay_rise50_c10f " in line)
    print(line)
    assert f"val={1.8 * found.input_rise:.9g} rise=1" in line


def test_missing_measurement_fails(monkeypatch):
    class Model:
        driver = drivers.driver("inv_2")
        process, temp, vdd = "tt", 27.0, 1.8

    monkeypatch.setattr(spice, "run", lambda deck, build=None: spice.Result(deck, None, measures={}))
    with pytest.raises(spice.SpiceError, match="delay_rise50_c10f missing"):
        lumped.compare(Model(), Thresholds())
