"""Driver node capacitances"""

import numpy as np
import pytest

from leantrace.drivers import drivers, network, nodecaps

INV_2 = drivers.driver("inv_2")
CLKBUF_4 = drivers.driver("clkbuf_4")
VDD = 1.8


def charges(driver, own_f=2e-15, cross_f=-0.5e-15, input_f=-1e-15, channel=3e-14):
    """Integrals a deck would give for constant charges per volt, with a channel current that is
    the same on the up and the down ramp."""
    nodes = list(network.build(driver).states)
    part = VDD / nodecaps.BINS
    found = {}
    for edge in ("r", "f"):
        for forced in [driver.input] + nodes:
            for node in nodes + ([driver.input] if forced == driver.input else []):
                per_volt = own_f if node == forced else (input_f if forced == driver.input else cross_f)
                for b in range(nodecaps.BINS):
                    label = f"{edge}_{nodecaps._label(forced)}_{nodecaps._label(node)}"
                    found[f"q_{label}_up{b}"] = -(per_volt * part) + channel
                    found[f"q_{label}_down{b}"] = per_volt * part + channel
    return found


def test_hand_charges_give_the_matrix():
    caps = nodecaps.caps_from(CLKBUF_4, charges(CLKBUF_4), VDD)
    for rising in (True, False):
        matrix = caps[rising].matrix([0.3, 1.5], {"X": 10e-15})
        print(f"{'rising' if rising else 'falling'} input: {matrix * 1e15} fF")
        assert matrix == pytest.approx(np.array([[2e-15, -0.5e-15], [-0.5e-15, 12e-15]]))
        assert caps[rising].from_input(0.9) == pytest.approx([-1e-15, -1e-15])


def test_parts_of_the_swing_interpolate_between_centres():
    caps = nodecaps.NodeCaps(("Y",), VDD, np.array([[1.0, 1.5, 2.0, 3.0, 4.0, 5.5]]) * 1e-15,
                             np.zeros((1, 1, 6)), np.zeros((1, 6)))
    # centres at 0.15, 0.45 ... 1.65 V; flat beyond the end centres
    for volts, expected in ((0.0, 1.0), (0.75, 1.75), (1.2, 3.5), (1.5, 4.75), (1.8, 5.5)):
        assert caps.matrix([volts])[0, 0] == pytest.approx(expected * 1e-15)


@pytest.mark.parametrize("change, message", [
    (("q_r_a_y_up2", None), "q_r_a_y_up2 missing"),
    (("q_f_y_y_up0", 1e-13), "own charges must be positive"),
])
def test_missing_or_reversed_charge_fails(change, message):
    found = charges(INV_2)
    key, value = change
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(nodecaps.NodeCapError, match=message):
        nodecaps.caps_from(INV_2, found, VDD)


def test_charges_that_store_nothing_fail():
    # two nodes that each give up more charge to the other than they take themselves
    with pytest.raises(nodecaps.NodeCapError, match="must store charge"):
        nodecaps.caps_from(CLKBUF_4, charges(CLKBUF_4, own_f=1e-15, cross_f=-3e-15), VDD)


def test_held_levels_follow_the_edge():
    net = network.build(CLKBUF_4)
    # rising input: the nodes nearer the input have switched, the ones farther on not yet
    assert nodecaps.context(net, True, "A") == {"A": True, "a_27_47#": True, "X": False}
    assert nodecaps.context(net, True, "a_27_47#") == {"A": True, "a_27_47#": False, "X": False}
    assert nodecaps.context(net, True, "X") == {"A": True, "a_27_47#": False, "X": True}
    assert nodecaps.context(net, False, "X") == {"A": False, "a_27_47#": True, "X": False}


def test_deck_forces_each_node_and_holds_the_rest():
    text = nodecaps.deck(CLKBUF_4, "tt", 27.0, VDD).text
    print(text.split("* one copy")[1][:600])
    assert ".subckt lt_probe_clkbuf_4 A VGND VNB VPB VPWR X a_27_47#" in text
    assert text.count(" lt_probe_clkbuf_4\n") == 6
    assert text.count("pwl(") == 6
    with pytest.raises(nodecaps.NodeCapError, match="must be positive"):
        nodecaps.deck(INV_2, "tt", 27.0, 0.0)


def test_measured_inv_2(build):
    caps = nodecaps.measure(INV_2, "tt", 27.0, VDD)
    for rising in (True, False):
        own = caps[rising].swing()["Y"]
        coupled = caps[rising].input.mean()
        print(f"inv_2 Y on a {'rising' if rising else 'falling'} input: own {own * 1e15:.3f} fF, "
              f"from the input {coupled * 1e15:.3f} fF")
        assert 0.3e-15 < own < 5e-15 and -5e-15 < coupled < 0
