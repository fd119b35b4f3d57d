"""Domino gate measurements from ngspice"""

import dataclasses
import re

import pytest

from leantrace import spice
from leantrace.domino import design, measure
from leantrace.domino.design import Device, Gate
from leantrace.sta import liberty
from leantrace.sta.liberty import Thresholds

VDD = design.VDD
GATE = design.gate(4, "nfet_01v8_lvt", 0.42)
RAMP_S = 100e-12

# A keeper this wide holds the dynamic node of the 4-input nfet_01v8 gate at ss 110 C.
STRONG_KEEPER_UM = 20.0


def devices_of(text, subcircuit):
    """Instance lines of one subcircuit, split into fields."""
    body = re.search(rf"^\.subckt {subcircuit} .*?^\.ends", text, re.M | re.S).group(0)
    return [line.split() for line in body.splitlines() if line.lower().startswith("x")]


def test_deck_shape(build):
    text = measure.delay_deck(GATE, "tt", 27, RAMP_S, Thresholds()).text
    print(text[:200])
    lines = text.splitlines()
    assert lines[0] == "* lean-trace domino delay or4_nfet_01v8_lvt tt 27C"
    assert re.search(r"^\.lib \S+sky130\.lib\.spice tt$", text, re.M)
    assert "vpwr vpwr 0 dc 1.8" in lines
    assert not re.search(r"\bm\s*=", text, re.I)

    # check the pulldowns, fingers and bodies
    found = devices_of(text, "domino_or4_nfet_01v8_lvt")
    pulldowns = [line for line in found if line[0].startswith("xpd")]
    assert [line[2] for line in pulldowns] == ["in1", "in2", "in3", "in4"]
    assert all(line[5] == "sky130_fd_pr__nfet_01v8_lvt" and line[6:] == ["w=1", "l=0.15"] for line in pulldowns)
    assert [line[0] for line in found if line[0].startswith("xoutp")] == ["xoutp_1", "xoutp_2"]
    for line in found:
        assert line[4] == ("0" if "nfet" in line[5] else "vpwr")

    # check that the clock drives the precharge alone
    assert [line[0] for line in found if "clk" in line[1:5]] == ["xpre_1"]
    assert [line for line in found if line[0] == "xkeep_1"] == [
        ["xkeep_1", "d", "fb", "vpwr", "vpwr", "sky130_fd_pr__pfet_01v8_hvt", "w=0.42", "l=0.15"]]

    # repeat a fingered pulldown
    wide = dataclasses.replace(GATE, pulldown=Device("nfet_01v8_lvt", 0.5, 2))
    found = devices_of(measure.delay_deck(wide, "tt", 27, RAMP_S, Thresholds()).text, "domino_or4_nfet_01v8_lvt")
    assert len([line for line in found if line[0].startswith("xpd")]) == 8

    # check the other titles
    assert measure.charges_deck(GATE, "ss", 110).text.startswith(
        "* lean-trace domino charges or4_nfet_01v8_lvt ss 110C")
    assert measure.droop_deck("ff", 150).text.startswith("* lean-trace domino droop output inverter ff 150C")
    signoff = measure.delay_deck(GATE, "tt", 27, RAMP_S, Thresholds(), header="* signoff\n.temp 27")
    assert signoff.text.count(".lib ") == 0


def test_bad_input_fails():
    unfingered = dataclasses.replace(GATE, output_p=Device("pfet_01v8_hvt", 1.0, 0))
    cases = [
        (lambda: measure.delay_deck(Gate(0, Device("nfet_01v8", 1.0), 0.42), "tt", 27, RAMP_S, Thresholds()),
         "fan-in"),
        (lambda: measure.charges_deck(Gate(4, Device("nfet_01v8", 0.0), 0.42), "tt", 27), "pulldown width"),
        (lambda: measure.charges_deck(Gate(4, Device("nfet_01v8", 1.0), -1.0), "tt", 27), "keeper width"),
        (lambda: measure.charges_deck(unfingered, "tt", 27), "output_p fingers"),
        (lambda: measure.delay_deck(GATE, "tt", 27, 0.0, Thresholds()), "input ramp"),
        (lambda: measure.delay_deck(GATE, "tt", 27, -1e-12, Thresholds()), "input ramp"),
        (lambda: measure.delay_deck(GATE, "tt", 27, RAMP_S, Thresholds(output_rise=1.0)), "output_rise"),
    ]
    for build_deck, words in cases:
        with pytest.raises(ValueError, match=words) as caught:
            build_deck()
        print(caught.value)


def test_droop(build):
    found = measure.droop("tt", 27)
    print(f"droop at tt 27 C: {found:.4f} V against VDD/2 = {VDD / 2:g} V")

    # The output inverter's weak hvt pfet puts its switching point below VDD/2, so the droop at
    # tt 27 C (0.906 V) sits just above VDD/2 and only the swing bounds it here.
    assert 0 < found < VDD


def test_hand_charges():
    per_volt = {"pulldown": 0.3e-15, "keeper": 0.2e-15, "precharge": 0.25e-15, "output_gate": 2.8e-15,
                "feedback_gate": 2e-15, "dynamic_node": 6.6e-15}
    found = {}
    for part, value in per_volt.items():
        found[f"q_{part}_up"] = -value * VDD + 3e-14
        found[f"q_{part}_down"] = value * VDD + 3e-14

    # add keeper channel charge that differs between the ramps
    for part, (up, down) in {"keeper": (2e-13, 2e-13), "dynamic_node": (8e-14, 1e-13)}.items():
        found[f"q_{part}_up"] += up
        found[f"q_{part}_down"] += down
        found[f"channel_{part}_1_up"] = up
        found[f"channel_{part}_1_down"] = down
    charges = measure.charges_from(GATE, found)
    print(charges)
    assert dataclasses.asdict(charges) == pytest.approx(per_volt)

    del found["channel_dynamic_node_1_down"]
    with pytest.raises(measure.DominoError, match="channel_dynamic_node_1_down missing") as caught:
        measure.charges_from(GATE, found)
    print(caught.value)


def test_charges(build):
    charges = measure.charges(GATE, "tt", 27)
    for name, value in dataclasses.asdict(charges).items():
        print(f"{name}: {value * 1e15:.3f} fF")
    assert all(value > 0 for value in dataclasses.asdict(charges).values())

    parts = (GATE.fan_in * charges.pulldown + charges.keeper + charges.precharge + charges.output_gate
             + charges.feedback_gate)
    print(f"parts {parts * 1e15:.3f} fF, whole node {charges.dynamic_node * 1e15:.3f} fF, "
          f"ratio {charges.dynamic_node / parts:.3f}")
    assert abs(charges.dynamic_node / parts - 1) < 0.30


def test_delay(build):
    thresholds = liberty.thresholds()
    found = measure.delay(GATE, "tt", 27, RAMP_S, thresholds)
    print(f"{GATE.label} keeper {GATE.keeper_um:g} um at tt 27 C: {found * 1e12:.1f} ps")
    assert 0 < found < 1e-9


def test_strong_keeper_does_not_evaluate(build):
    strong = design.gate(4, "nfet_01v8", STRONG_KEEPER_UM)
    with pytest.raises(measure.NoEvaluation) as caught:
        measure.delay(strong, "ss", 110, RAMP_S, liberty.thresholds())
    print(caught.value)
    assert "or4_nfet_01v8" in str(caught.value)
    assert caught.value.gate == strong


def test_reruns_are_counted(build, monkeypatch):
    decks = []

    def failing(deck, build=None):
        decks.append(deck)
        raise spice.MeasureFailed(f"deck {deck.name}: measurement delay missing")

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(measure.NoEvaluation) as caught:
        measure.delay(GATE, "tt", 27, RAMP_S, Thresholds())
    print(caught.value)
    stops = [float(re.search(r"^\.tran \S+ (\S+)", deck.text, re.M).group(1)) for deck in decks]
    print(f"stops {stops}")
    assert len(decks) == measure.RERUNS + 1
    assert stops == sorted(stops) and len(set(stops)) == len(stops)


def test_garbled_measurement_fails(build, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, build=None: spice.Result(deck, build or spice.build_dir()))
    for name, call in (("droop", lambda: measure.droop("tt", 27)),
                       ("charges", lambda: measure.charges(GATE, "tt", 27)),
                       ("delay", lambda: measure.delay(GATE, "tt", 27, RAMP_S, Thresholds()))):
        with pytest.raises(measure.DominoError, match="missing") as caught:
            call()
        print(f"{name}: {caught.value}")
