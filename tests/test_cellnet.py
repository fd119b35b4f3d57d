"""Cell netlist reading for the driver models"""

import pytest

from leantrace import cells
from leantrace.wires import cellnet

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
    chain = cellnet.stages(cell, "A", "Y")
    assert len(chain) == 1
    assert chain[0].pull_down == (("nfet_01v8", 0.65, 2),)
    assert chain[0].pull_up == (("pfet_01v8_hvt", 1.0, 2),)


def test_clkbuf_4_has_two_stages():
    cell = cellnet.read("clkbuf_4")
    chain = cellnet.stages(cell, "A", "X")
    print("clkbuf_4 stages:", [(stage.gate, stage.output) for stage in chain])
    assert [(stage.gate, stage.output) for stage in chain] == [("A", "a_27_47#"), ("a_27_47#", "X")]
    assert chain[0].pull_down == (("nfet_01v8", 0.42, 1),) and chain[0].pull_up == (("pfet_01v8_hvt", 1.0, 1),)
    assert chain[1].pull_down == (("nfet_01v8", 0.42, 4),) and chain[1].pull_up == (("pfet_01v8_hvt", 1.0, 4),)


def test_series_stack_is_refused():
    with pytest.raises(cellnet.CellNetError, match="series stacks|not one node"):
        cellnet.stages(cellnet.read("nand3_2"), "A", "Y")


def test_wrong_output_is_refused():
    with pytest.raises(cellnet.CellNetError, match="reaches port|no chain|not one node"):
        cellnet.stages(cellnet.read("inv_2"), "A", "X")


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
