"""Cell netlist reading for the driver models"""

import pytest

from leantrace import cells
from leantrace.drivers import cellnet, drivers, network

GARBLED = {
    "no subckt": ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n", "no .subckt"),
    "multiplier": (".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2\n.ends\n",
                   "multiplier"),
    "foreign model": (".subckt c A Y VGND VNB\nX0 Y A VGND VNB nmos_x w=1u l=1u\n.ends\n", "no sky130_fd_pr"),
    "no width": (".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u\n.ends\n", "lacks w="),
    "resistor": (".subckt c A Y VGND VNB\nR0 Y A 1k\n.ends\n", "no transistor instance"),
    "bad number": (".subckt c A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=150000u\n.ends\n",
                   "not a SPICE number"),
}


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("1e+06u", 1.0), ("0.15", 0.15), ("2meg", 2e6),
                                         ("3.3k", 3300.0), ("-1.5e-3", -1.5e-3)])
def test_spice_numbers(text, value):
    print(f"{text} reads as {value}")
    assert cellnet.value(text) == pytest.approx(value)


def test_inv_2_as_the_kit_has_it():
    cell = cellnet.read("inv_2")
    print(f"{cell.name}: {len(cell.transistors)} transistors")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert sorted((item.device, item.width, item.length) for item in cell.transistors) == [
        ("nfet_01v8", 0.65, 0.15), ("nfet_01v8", 0.65, 0.15),
        ("pfet_01v8_hvt", 1.0, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)]
    net = network.build(drivers.driver("inv_2"))
    assert net.states == ("Y",)
    assert sorted((g.device, g.width, g.ends, g.fingers) for g in net.groups) == [
        ("nfet_01v8", 0.65, ("VGND", "Y"), 2), ("pfet_01v8_hvt", 1.0, ("VPWR", "Y"), 2)]


def test_clkbuf_4_has_two_stages():
    net = network.build(drivers.driver("clkbuf_4"))
    print("clkbuf_4 moves", net.states, "at depths", net.depth)
    assert net.states == ("a_27_47#", "X") and net.depth == {"a_27_47#": 1, "X": 2}
    assert sorted((g.device, g.width, g.gate, g.fingers) for g in net.groups) == [
        ("nfet_01v8", 0.42, "A", 1), ("nfet_01v8", 0.42, "a_27_47#", 4),
        ("pfet_01v8_hvt", 1.0, "A", 1), ("pfet_01v8_hvt", 1.0, "a_27_47#", 4)]


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlists_fail(case):
    text, message = GARBLED[case]
    print(f"garbled netlist: {case}")
    with pytest.raises(cellnet.CellNetError, match=message):
        cellnet.parse(text)


def test_probe_adds_internal_ports_and_keeps_devices():
    cell = cellnet.read("clkbuf_4")
    text = cells.extract("clkbuf_4")
    probe = cellnet.probe(cell, text, ("a_27_47#",), "lt_probe_clkbuf_4")
    assert probe.splitlines()[0] == ".subckt lt_probe_clkbuf_4 A VGND VNB VPB VPWR X a_27_47#"
    assert probe.splitlines()[1:] == text.rstrip("\n").splitlines()[1:]
    with pytest.raises(cellnet.CellNetError, match="no internal node"):
        cellnet.probe(cell, text, ("nowhere",), "lt_probe")
