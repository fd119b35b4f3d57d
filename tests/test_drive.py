"""Driver model integration"""

import math

import numpy as np
import pytest

from leantrace.drivers import drive, network
from leantrace.drivers.drive import DriverModel, GroupModel, Load
from leantrace.drivers.drivers import Driver
from leantrace.drivers.nodecaps import BINS, NodeCaps
from leantrace.rc import response
from leantrace.rc.moments import PiModel

VDD = 1.8
OHM = 10e3
SELF_F = 1e-15


class ResistorCard:
    """A card that is a plain resistor whatever its gate. Its device table is a cubic spline of a
    straight line, which the spline holds exactly."""

    def current(self, vgs, vds, vsb, temp):
        return vds / OHM


def resistor_table():
    return drive.DeviceTable(ResistorCard(), 27.0, VDD)


class ResistorNetwork(network.Network):
    def levels(self, high):
        return {"A": high, "Y": high}


def resistor_driver(inverting=False):
    """A driver whose output follows its input through OHM, so its response has a closed form."""
    driver = Driver("sky130_fd_sc_hd__resistor", "A", "Y", inverting=inverting)
    group = network.Group("nfet_01v8", "n", 0.65, "A", ("A", "Y"), "VNB", 1)
    net = ResistorNetwork(driver, None, ("Y",), {"VNB": False}, (group,), {"Y": 1})
    edge = NodeCaps(("Y",), VDD, np.full((1, BINS), SELF_F), np.zeros((1, 1, BINS)), np.zeros((1, BINS)))
    caps = {True: edge, False: edge}
    return DriverModel(driver, "tt", 27.0, VDD, net, [GroupModel(group, resistor_table(), 1, (1, 0), 2)], caps)


def ramp_into_rc(full, tau):
    """50% time of the response of RC to a 0-to-1 ramp lasting full, past the ramp's end."""
    return tau * math.log(2 * tau * (math.exp(full / tau) - 1) / full)


@pytest.mark.parametrize("full", [50e-12, 500e-12, 1.5e-9])
def test_lumped_load_against_the_closed_form(full):
    model = resistor_driver()
    load_f = 99e-15
    tau = OHM * (load_f + SELF_F)
    source, pin = model.respond(True, full, Load.lumped(load_f, "99 fF"), 12 * tau + full)
    expected = ramp_into_rc(full, tau) - full / 2
    found = pin.crossing(VDD / 2) - source.crossing(VDD / 2)
    print(f"ramp {full * 1e12:g} ps into {tau * 1e9:g} ns: {found * 1e12:.3f} ps against {expected * 1e12:.3f} ps")
    assert found == pytest.approx(expected, abs=0.05e-12)


def test_pi_load_against_the_two_pole_response():
    model = resistor_driver()
    pi = PiModel(near=30e-15, resistance=2e3, far=60e-15)
    span = 12 * OHM * 91e-15
    source, pin = model.respond(True, 150e-12, Load.pi(pi, "pi"), span)
    exact = response.pi_pin(source, OHM, PiModel(pi.near + SELF_F, pi.resistance, pi.far))
    worst = np.max(np.abs(pin.volts - exact.volts))
    print(f"driver on a pi-model against the two-pole response: worst {worst * 1e3:.4f} mV")
    assert worst < 1e-4 * VDD


def test_falling_edge_mirrors_rising():
    model = resistor_driver()
    load = Load.lumped(50e-15, "50 fF")
    _, rising = model.respond(True, 200e-12, load, 6e-9)
    _, falling = model.respond(False, 200e-12, load, 6e-9)
    assert np.max(np.abs(rising.volts + falling.volts - VDD)) < 1e-4 * VDD


def test_pin_waits_for_the_tail():
    model = resistor_driver()
    source, pin = model.pin(True, 100e-12, Load.lumped(50e-15, "50 fF"), extra=5e-9)
    print(f"span {pin.time[-1] * 1e9:.2f} ns")
    assert pin.time[-1] >= 5e-9 and abs(pin.volts[-1] - VDD) < drive.SETTLED * VDD


def test_step_bound_names_cell_edge_and_load(monkeypatch):
    monkeypatch.setattr(drive, "MAX_EVALUATIONS", 50)
    with pytest.raises(drive.DriveError, match=r"resistor falling input into line20 pi-model: .*50 evaluations"):
        resistor_driver().respond(False, 100e-12, Load.lumped(50e-15, "line20 pi-model"), 5e-9)


def test_unsettled_pin_fails(monkeypatch):
    model = resistor_driver()
    monkeypatch.setattr(DriverModel, "drive_resistance", lambda self: 1.0)
    monkeypatch.setattr(drive, "MAX_SPANS", 1)
    with pytest.raises(drive.DriveError, match="did not settle within 1 spans"):
        model.pin(True, 100e-12, Load.lumped(50e-15, "50 fF"))


def test_negative_load_fails():
    with pytest.raises(drive.DriveError, match="must not be negative"):
        resistor_driver().respond(True, 100e-12, Load(-1e-15, 0.0, 0.0, "bad"), 1e-9)


def test_settled_levels_of_an_inverter():
    model = resistor_driver()
    assert model.settled(0.0)[0] == pytest.approx(0.0, abs=1e-6)
    assert model.settled(VDD)[0] == pytest.approx(VDD, abs=1e-6)


def test_width_without_a_fit_is_named():
    with pytest.raises(drive.DriveError, match="nfet_01v8 at W = 0.5 um"):
        drive.fit_cards("tt", {("nfet_01v8", 0.5)})


def test_needs_reads_the_cell_widths():
    print("inv_2 and clkbuf_4 rest on", drive.needs(Driver("sky130_fd_sc_hd__inv_2", "A", "Y")),
          drive.needs(Driver("sky130_fd_sc_hd__clkbuf_4", "A", "X", inverting=False)))
    assert drive.needs(Driver("sky130_fd_sc_hd__inv_2", "A", "Y")) == {("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)}
    assert drive.needs(Driver("sky130_fd_sc_hd__clkbuf_4", "A", "X", inverting=False)) == {
        ("nfet_01v8", 0.42), ("pfet_01v8_hvt", 1.0)}


def test_device_table_against_the_card():
    from synthetic import known_card

    card = known_card()
    table = drive.DeviceTable(card, 27.0, VDD)
    for vgs, vds, vsb in ((0.9, 0.9, 0.0), (1.23, 0.41, 0.37), (1.79, 1.87, 1.73), (0.35, 0.05, 0.2),
                           (2.09, 2.09, 1.85)):
        exact = float(card.current(vgs, vds, vsb, 27.0))
        print(f"VGS {vgs}, VDS {vds}, VSB {vsb}: table {table(vgs, vds, vsb):.5g} A, card {exact:.5g} A")
        assert table(vgs, vds, vsb) == pytest.approx(exact, rel=2e-3)


def test_caps_for_other_nodes_are_refused():
    edge = NodeCaps(("Q",), VDD, np.full((1, BINS), SELF_F), np.zeros((1, 1, BINS)), np.zeros((1, BINS)))
    caps = {True: edge, False: edge}
    with pytest.raises(drive.DriveError, match="capacitances are for nodes"):
        drive.build(Driver("sky130_fd_sc_hd__inv_2", "A", "Y"), None, caps, "tt", 27.0, VDD)


class Surface:
    """A card whose current is a smooth surface with unequal corners in every axis."""

    def current(self, vgs, vds, vsb, temp):
        return 1e-4 * (1.3 + np.sin(1.7 * vgs + 0.4)) * (0.8 + np.tanh(2.1 * vds)) * np.exp(-0.35 * vsb) + 1e-6 * vgs * vds


def test_cell_polynomials_match_their_splines():
    table = drive.DeviceTable(Surface(), 27.0, VDD)
    gates, drains, bodies = table.gates, table.drains, table.bodies

    def spline_value(vgs, vds, vsb):
        place = vsb / drive.BODY_STEP
        k = int(place)
        share = place - k
        low = float(table.splines[k].ev(vgs, vds))
        return low if share == 0 else low + share * (float(table.splines[k + 1].ev(vgs, vds)) - low)

    # off the grid in both axes, in the first and last knot cells, and between body biases
    points = [
        (gates[0] + 0.007, drains[0] + 0.003, 0.0),
        (gates[-1] - 0.004, drains[-1] - 0.006, bodies[-1] - 0.03),
        (gates[-2] + 0.011, drains[-2] + 0.013, 0.25),
        (0.733, 1.217, 0.37),
        (1.405, 0.061, 1.05),
    ]
    corners = [float(Surface().current(g, d, 0.0, 27.0)) for g in (gates[0], gates[-1]) for d in (drains[1], drains[-1])]
    assert len(set(np.round(corners, 15))) == 4
    for vgs, vds, vsb in points:
        expected = spline_value(vgs, vds, vsb)
        found = table(vgs, vds, vsb)
        print(f"VGS {vgs:.3f} VDS {vds:.3f} VSB {vsb:.3f}: cell {found:.9e} A, spline {expected:.9e} A")
        assert found == pytest.approx(expected, rel=1e-12, abs=1e-20)

    # beyond the table the value is that of its edge
    assert table(5.0, 5.0, 5.0) == pytest.approx(spline_value(gates[-1], drains[-1], bodies[-1] - 1e-12), rel=1e-12)
    assert table(-5.0, -1.0, -1.0) == pytest.approx(spline_value(gates[0], 0.0, 0.0), rel=1e-12, abs=1e-20)


@pytest.mark.parametrize("size", [1, 2, 3, 5])
def test_node_solve_against_numpy(size):
    rng = np.random.default_rng(size)
    matrix = rng.uniform(0.5, 2.0, (size, size)) * 1e-15 + np.eye(size) * 3e-15
    # a zero on the leading diagonal forces a row swap
    if size > 1:
        matrix[0, 0] = 0.0
    right = rng.uniform(-1e-4, 1e-4, size)
    found = drive._solve(matrix.tolist(), right.tolist())
    print(f"{size} nodes: {found}")
    assert found == pytest.approx(list(np.linalg.solve(matrix, right)), rel=1e-10)


def test_singular_node_matrix_fails():
    with pytest.raises(drive.DriveError, match="singular"):
        drive._solve([[1e-15, 2e-15], [2e-15, 4e-15]], [1e-4, 2e-4])
    with pytest.raises(drive.DriveError, match="singular"):
        drive._solve([[0.0]], [1e-4])
