"""Input pin capacitance from ngspice"""

import re

import pytest

from leantrace import spice
from leantrace.wires import liberty, pins, trees

# Fake cells on the kit's ports. The diode charges 1 fF on the rising input and holds it on the
# falling one, so rise and fall differ by a known 1 fF.
FAKE = {
    trees.INV_1: ("A VGND VNB VPB VPWR Y",
                  "c_gate A VGND 1.5f\nd_hold A held hold\nc_held held VGND 1f\nr_out Y VGND 1meg\n"
                  ".model hold d(is=1e-12 n=0.02)\n"),
    trees.BUF_8: ("A VGND VNB VPB VPWR X", "c_gate A VGND 4f\nr_out X VGND 1meg\n"),
}
NO_MODELS = "* fake cells, no device models"


def write_fakes(build):
    folder = build / "cells"
    folder.mkdir(parents=True)
    for cell, (ports, body) in FAKE.items():
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n{body}.ends\n")


def test_deck_shape(build):
    deck = pins.deck().text
    print(deck[:200])
    lines = deck.splitlines()
    assert lines[0].startswith("* lean-trace input pin capacitance tt 25C 1.8V")
    assert re.search(r"^\.lib \S+sky130\.lib\.spice tt$", deck, re.M)
    assert re.search(r"^\.temp 25$", deck, re.M)
    for source, value in (("vpwr vpwr", "1.8"), ("vpb vpb", "1.8"), ("vgnd vgnd", "0"), ("vnb vnb", "0")):
        assert f"{source} 0 dc {value}" in lines
    assert "x_inv_1 in_inv_1 vgnd vnb vpb vpwr out_inv_1 sky130_fd_sc_hd__inv_1" in lines
    assert "x_buf_8 in_buf_8 vgnd vnb vpb vpwr out_buf_8 sky130_fd_sc_hd__buf_8" in lines
    assert ".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X" in lines
    assert not any(re.search(r"\bm\s*=", line, re.I) for line in lines if line.lower().startswith("x"))
    assert "include" not in deck.lower()

    # a signoff header stands in for the model load
    assert pins.deck(header="* signoff models\n.temp 25").text.count(".lib ") == 0


def test_known_capacitors_and_edges(build):
    write_fakes(build)
    measured = pins.measure(header=NO_MODELS)
    for cell, cap in measured.items():
        print(f"fake {cell}: rise {cap.rise * 1e15:.4f} fF, fall {cap.fall * 1e15:.4f} fF")

    # rise takes the gate and the diode's 1 fF, less the diode's few millivolts; fall the gate alone
    inverter = measured[trees.INV_1]
    assert inverter.rise == pytest.approx(2.5e-15, rel=0.003)
    assert inverter.fall == pytest.approx(1.5e-15, rel=0.002)
    assert measured[trees.BUF_8].rise == pytest.approx(4e-15, rel=0.002)
    assert measured[trees.BUF_8].fall == pytest.approx(4e-15, rel=0.002)


def test_kit_cells_against_liberty(build):
    measured = pins.measure()
    for cell, cap in measured.items():
        kit = liberty.pin_capacitance(cell, "A")
        for edge in ("rise", "fall"):
            ours, theirs = getattr(cap, edge), getattr(kit, edge)
            print(f"{cell} A {edge}: ngspice {ours * 1e15:.3f} fF, Liberty {theirs * 1e15:.3f} fF, "
                  f"ratio {ours / theirs:.3f}")
            assert 0.75 <= ours / theirs <= 1.33
            early = getattr(cap, f"{edge}_to_threshold")
            print(f"{cell} A {edge}: {early * 1e15:.3f} fF up to the delay threshold")
            assert 0.5 * ours < early < 1.2 * ours


def test_missing_or_reversed_charge_fails():
    good = {"q_inv_1_rise": -3.6e-15, "q_inv_1_fall": 3.6e-15, "q_buf_8_rise": -1.1e-14, "q_buf_8_fall": 1.1e-14,
            "q_inv_1_rise_threshold": -1.53e-15, "q_inv_1_fall_threshold": 1.62e-15,
            "q_buf_8_rise_threshold": -5e-15, "q_buf_8_fall_threshold": 5e-15}
    caps = pins.caps_from(good, 1.8)
    print(f"from hand charges: {caps}")
    assert caps[trees.INV_1] == pytest.approx(pins.PinCap(2e-15, 2e-15, 1.7e-15, 1.8e-15))

    missing = dict(good)
    del missing["q_buf_8_fall"]
    with pytest.raises(pins.PinError, match="q_buf_8_fall missing") as caught:
        pins.caps_from(missing, 1.8, "pin caps tt/25C/1.8V")
    print(caught.value)
    assert "pin caps tt/25C/1.8V" in str(caught.value)

    # a sign slip gives a negative capacitance
    reversed_sense = dict(good, q_inv_1_rise=3.6e-15)
    with pytest.raises(pins.PinError, match="must all be positive") as caught:
        pins.caps_from(reversed_sense, 1.8)
    print(caught.value)


def test_failed_run_fails(build):
    # a deck ngspice cannot read never gives a capacitance
    write_fakes(build)
    (build / "cells" / f"{trees.BUF_8}.spice").write_text(
        f".subckt {trees.BUF_8} A VGND VNB VPB VPWR X\nc_gate A VGND four\n.ends\n")
    with pytest.raises(spice.SpiceError) as caught:
        pins.measure(header=NO_MODELS)
    print(caught.value)
    assert "pin caps" in str(caught.value)


def test_unknown_port_fails(build):
    folder = build / "cells"
    folder.mkdir(parents=True)
    (folder / f"{trees.INV_1}.spice").write_text(f".subckt {trees.INV_1} A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(pins.PinError, match="ports B") as caught:
        pins.deck()
    print(caught.value)


def test_loads_pick_the_edge():
    tree = trees.build("branch3", 300, 0.9, 0.08e-15)
    for rise, fall in ((2e-15, 3e-15), (3e-15, 2e-15)):
        caps = {trees.INV_1: pins.PinCap(rise, fall, rise / 2, fall / 3)}
        rising, falling = pins.loads(tree, caps, True), pins.loads(tree, caps, False)
        print(f"rise {rise:g} fall {fall:g}: rising {rising}, falling {falling}")
        assert rising == {"sink1:A": rise, "sink2:A": rise, "sink3:A": rise}
        assert falling == {"sink1:A": fall, "sink2:A": fall, "sink3:A": fall}
        assert pins.loads(tree, caps, True, to_threshold=True)["sink2:A"] == rise / 2
        assert pins.loads(tree, caps, False, to_threshold=True)["sink3:A"] == fall / 3
    with pytest.raises(pins.PinError, match="no measured capacitance"):
        pins.loads(trees.build("line_buf8", 300, 0.9, 0.08e-15), caps)
