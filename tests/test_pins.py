"""Input pin capacitance from ngspice"""

import re

import numpy as np
import pytest

from leantrace import spice
from leantrace.drivers import pins
from leantrace.sta import liberty
from leantrace.rc import trees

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
            print(f"{cell} A {edge}: " + ", ".join(f"{value * 1e15:.3f}" for value in early)
                  + " fF up to the delay threshold at ramps of " + ", ".join(f"{r * 1e12:g}" for r in pins.RAMPS_S) + " ps")
            assert all(0.5 * ours < value < 1.2 * ours for value in early)


def hand_charges():
    found = {"q_inv_1_rise": -3.6e-15, "q_inv_1_fall": 3.6e-15, "q_buf_8_rise": -1.1e-14, "q_buf_8_fall": 1.1e-14}
    for ramp, scale in zip(pins.RAMPS_S, (1.0, 1.1, 1.2, 1.3, 1.4)):
        copy = pins._copy(ramp)
        found[f"q_inv_1_rise_threshold{copy}"] = -1.53e-15 * scale
        found[f"q_inv_1_fall_threshold{copy}"] = 1.62e-15 * scale
        found[f"q_buf_8_rise_threshold{copy}"] = -5e-15 * scale
        found[f"q_buf_8_fall_threshold{copy}"] = 5e-15 * scale
    return found


def test_missing_or_reversed_charge_fails():
    good = hand_charges()
    caps = pins.caps_from(good, 1.8)
    print(f"from hand charges: {caps}")
    assert caps[trees.INV_1].rise == pytest.approx(2e-15) and caps[trees.INV_1].fall == pytest.approx(2e-15)
    assert caps[trees.INV_1].rise_to_threshold == pytest.approx((1.7e-15, 1.87e-15, 2.04e-15, 2.21e-15, 2.38e-15))
    assert caps[trees.INV_1].fall_to_threshold[0] == pytest.approx(1.8e-15)

    missing = dict(good)
    del missing["q_buf_8_fall"]
    with pytest.raises(pins.PinError, match="q_buf_8_fall missing") as caught:
        pins.caps_from(missing, 1.8, "pin caps tt/25C/1.8V")
    print(caught.value)
    assert "pin caps tt/25C/1.8V" in str(caught.value)

    # a sign slip gives a negative capacitance
    reversed_sense = dict(good, q_inv_1_rise_threshold_r250=3.6e-15)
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
        early = tuple(rise / 2 + k * 1e-17 for k in range(5)), tuple(fall / 3 + k * 2e-17 for k in range(5))
        caps = {trees.INV_1: pins.PinCap(rise, fall, *early)}
        rising, falling = pins.loads(tree, caps, True), pins.loads(tree, caps, False)
        print(f"rise {rise:g} fall {fall:g}: rising {rising}, falling {falling}")
        assert rising == {"sink1:A": rise, "sink2:A": rise, "sink3:A": rise}
        assert falling == {"sink1:A": fall, "sink2:A": fall, "sink3:A": fall}
        ramps = {"sink1:A": 100e-12, "sink2:A": 100e-12, "sink3:A": 1000e-12}
        assert pins.loads(tree, caps, True, ramps)["sink2:A"] == pytest.approx(early[0][1])
        assert pins.loads(tree, caps, False, ramps)["sink3:A"] == pytest.approx(early[1][4])
    with pytest.raises(pins.PinError, match="no measured capacitance"):
        pins.loads(trees.build("line_buf8", 300, 0.9, 0.08e-15), caps)
    with pytest.raises(pins.PinError, match="no input ramp"):
        pins.loads(tree, caps, True, {"sink1:A": 1e-10})


def test_threshold_charge_between_ramps():
    # every measured point differs, so a wrong interval or edge shows
    cap = pins.PinCap(2e-15, 2e-15, (1.0, 1.2, 1.5, 1.9, 2.4), (0.9, 1.0, 1.3, 1.6, 2.2))
    cases = [(True, 150e-12, 1.2 + 0.3 * np.log(1.5) / np.log(2.5)),
             (True, 700e-12, 1.9 + 0.5 * np.log(1.4) / np.log(2)),
             (False, 700e-12, 1.6 + 0.6 * np.log(1.4) / np.log(2)),
             (True, 20e-12, 1.0),
             (False, 3e-9, 2.2)]
    for rising, ramp, expected in cases:
        found = cap.at_threshold(rising, ramp)
        print(f"{'rise' if rising else 'fall'} at {ramp * 1e12:g} ps: {found:.4f}, by hand {expected:.4f}")
        assert found == pytest.approx(expected)
