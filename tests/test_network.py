"""Switching networks of the driver cells"""

import pytest

from leantrace.drivers import cellnet, drivers, network


def groups(net):
    return sorted((g.device, g.width, g.gate, g.ends, g.fingers) for g in net.groups)


def test_nand3_2_stack_is_read_from_the_netlist():
    net = network.build(drivers.driver("nand3_2"))
    print("nand3_2 moves", net.states)
    assert net.states == ("Y", "a_277_47#", "a_27_47#")
    assert {k: v for k, v in net.fixed.items() if k in ("B", "C")} == {"B": True, "C": True}
    # A sits at the top of the pull-down stack, next to Y; the B and C pfets are held off
    assert groups(net) == [
        ("nfet_01v8", 0.65, "A", ("Y", "a_27_47#"), 2),
        ("nfet_01v8", 0.65, "B", ("a_277_47#", "a_27_47#"), 2),
        ("nfet_01v8", 0.65, "C", ("VGND", "a_277_47#"), 2),
        ("pfet_01v8_hvt", 1.0, "A", ("VPWR", "Y"), 2),
    ]


def test_a21oi_1_pull_up_is_two_pfets_in_series():
    net = network.build(drivers.driver("a21oi_1"))
    assert set(net.states) == {"Y", "a_113_297#", "a_199_47#"}
    assert groups(net) == [
        ("nfet_01v8", 0.65, "A1", ("Y", "a_199_47#"), 1),
        ("nfet_01v8", 0.65, "A2", ("VGND", "a_199_47#"), 1),
        ("pfet_01v8_hvt", 1.0, "A1", ("VPWR", "a_113_297#"), 1),
        ("pfet_01v8_hvt", 1.0, "B1", ("Y", "a_113_297#"), 1),
    ]


def test_mux2_1_keeps_its_select_inverter_and_both_paths():
    net = network.build(drivers.driver("mux2_1"))
    print("mux2_1 moves", net.states, "holds", net.fixed)
    assert net.fixed["a_505_21#"] is True and net.fixed["S"] is False
    assert net.depth == {"a_76_199#": 1, "a_218_374#": 1, "a_439_47#": 1, "a_535_374#": 1, "X": 2}
    # the A1 pfet is on and hangs a_535_374# off the mux node; the A1 and S nfets are held off
    names = {(g.device, g.gate) for g in net.groups}
    assert ("pfet_01v8_hvt", "A1") in names and ("nfet_01v8", "A1") not in names and ("nfet_01v8", "S") not in names


@pytest.mark.parametrize("high, expected", [(False, True), (True, False)])
def test_levels_follow_the_input(high, expected):
    net = network.build(drivers.driver("nand3_2"))
    assert net.levels(high)["Y"] is expected


def test_a_tie_that_blocks_the_arc_is_refused():
    with pytest.raises(cellnet.CellNetError, match="does not"):
        network.build(drivers.Driver("sky130_fd_sc_hd__nand3_2", "A", "Y", (("B", 0), ("C", 1))))


def test_unknown_ports_are_refused():
    with pytest.raises(cellnet.CellNetError, match="no port"):
        network.build(drivers.Driver("sky130_fd_sc_hd__inv_2", "A", "X"))
    with pytest.raises(cellnet.CellNetError, match="no port Q to tie"):
        network.build(drivers.Driver("sky130_fd_sc_hd__nand3_2", "A", "Y", (("Q", 1), ("C", 1))))
