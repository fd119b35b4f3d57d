"""Liberty header thresholds and pin capacitances"""

import math
import re
from pathlib import Path

import pytest

from leantrace.sta import liberty
from leantrace.sta.liberty import Thresholds
from leantrace.rc import ladder, response, trees
from leantrace.wires import study

CASE = Path(__file__).parent / "cases" / "wires" / "thresholds_30_70.lib"
CUSTOM = Thresholds(input_rise=0.40, input_fall=0.60, output_rise=0.45, output_fall=0.55,
                    slew_lower_rise=0.30, slew_upper_rise=0.70, slew_lower_fall=0.25,
                    slew_upper_fall=0.75, slew_derate=0.5)


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text, f"{old!r} is not in {CASE}"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_kit_header():
    found = liberty.thresholds()
    print(f"kit header: {found}")
    assert found == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    assert liberty.load_unit() == pytest.approx(1e-12)


def test_custom_header_fields():
    # every value differs, so a swapped edge or sense lands in the wrong field
    found = liberty.thresholds(CASE)
    print(f"{CASE.name}: {found}")
    assert found == CUSTOM
    assert liberty.load_unit(CASE) == pytest.approx(1e-15)


def test_header_stops_at_first_cell_and_skips_groups():
    attributes = liberty.header(CASE)
    print(f"header slew_derate_from_library {attributes['slew_derate_from_library']}")
    assert attributes["slew_derate_from_library"] == "0.5000000000"
    assert "voltage" not in attributes and "direction" not in attributes


@pytest.mark.parametrize("name", sorted(liberty.ATTRIBUTES.values()))
def test_missing_attribute_is_named(tmp_path, name):
    text = CASE.read_text()
    line = re.search(rf"^    {name} : .*\n", text, re.M).group(0)
    path = tmp_path / "missing.lib"
    path.write_text(text.replace(line, "", 1))
    with pytest.raises(liberty.LibertyError, match=name) as caught:
        liberty.thresholds(path)
    print(caught.value)


@pytest.mark.parametrize("old, new, words", [
    ("input_threshold_pct_rise : 40.000000000", "input_threshold_pct_rise : forty", "not a number"),
    ("input_threshold_pct_rise : 40.000000000", "input_threshold_pct_rise : 0", "outside"),
    ("input_threshold_pct_rise : 40.000000000", "input_threshold_pct_rise : 100", "outside"),
    ("slew_derate_from_library : 0.5000000000;\n    slew_lower",
     "slew_derate_from_library : 0;\n    slew_lower", "outside"),
    ("slew_derate_from_library : 0.5000000000;\n    slew_lower",
     "slew_derate_from_library : 1.0000001;\n    slew_lower", "outside"),
    ("slew_upper_threshold_pct_rise : 70.000000000", "slew_upper_threshold_pct_rise : 30", "below"),
    ("slew_lower_threshold_pct_fall : 25.000000000", "slew_lower_threshold_pct_fall : 75.000000001", "below"),
    ("slew_derate_from_library : 0.5000000000;\n    slew_lower",
     "slew_derate_from_library 0.5;\n    slew_lower", "not an attribute"),
    ("output_threshold_pct_rise : 45.000000000;",
     "output_threshold_pct_rise : 45.000000000;\n    output_threshold_pct_rise : 50;", "set twice"),
    ('capacitive_load_unit(1.0000000000, "ff");', 'capacitive_load_unit(1.0000000000, "ff");\n    }', "unbalanced"),
])
def test_garbled_header_fails(tmp_path, old, new, words):
    path = variant(tmp_path, old, new)
    with pytest.raises(liberty.LibertyError, match=words) as caught:
        liberty.thresholds(path)
    print(caught.value)


def test_just_inside_limits_pass(tmp_path):
    path = variant(tmp_path, "slew_derate_from_library : 0.5000000000;\n    slew_lower",
                   "slew_derate_from_library : 1;\n    slew_lower")
    path.write_text(path.read_text().replace("input_threshold_pct_rise : 40.000000000",
                                             "input_threshold_pct_rise : 99.9"))
    found = liberty.thresholds(path)
    print(f"derate {found.slew_derate}, input rise {found.input_rise}")
    assert found.slew_derate == 1.0 and found.input_rise == pytest.approx(0.999)


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Liberty file"):
        liberty.thresholds(tmp_path / "absent.lib")
    path = tmp_path / "headless.lib"
    path.write_text('library ("x") {\n    input_threshold_pct_rise : 50;\n}\n')
    with pytest.raises(liberty.LibertyError, match="no cell group") as caught:
        liberty.thresholds(path)
    print(caught.value)


def test_pin_capacitance_in_load_units():
    pin = liberty.pin_capacitance("sky130_fd_sc_hd__inv_1", "A", CASE)
    print(f"{CASE.name} inv_1 A: rise {pin.rise:.3e} F, fall {pin.fall:.3e} F")
    assert (pin.rise, pin.fall, pin.capacitance) == pytest.approx((2.4e-15, 2.2e-15, 2.3e-15))

    # the kit Liberty is in pF
    kit = liberty.pin_capacitance(trees.INV_1, "A")
    print(f"kit inv_1 A: rise {kit.rise:.4e} F, fall {kit.fall:.4e} F")
    assert (kit.rise, kit.fall) == pytest.approx((2.39e-15, 2.214e-15))


def test_pin_capacitance_faults(tmp_path):
    # a timing group's attribute is never read as the pin's own
    with pytest.raises(liberty.LibertyError, match="no rise_capacitance"):
        liberty.pin_capacitance("sky130_fd_sc_hd__inv_1", "Y", CASE)
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.pin_capacitance("sky130_fd_sc_hd__inv_2", "A", CASE)
    with pytest.raises(liberty.LibertyError, match="no pin B"):
        liberty.pin_capacitance("sky130_fd_sc_hd__inv_1", "B", CASE)
    path = variant(tmp_path, "rise_capacitance : 2.4000000000", "rise_capacitance : 2.4x")
    with pytest.raises(liberty.LibertyError, match="not a positive number") as caught:
        liberty.pin_capacitance("sky130_fd_sc_hd__inv_1", "A", path)
    print(caught.value)


def test_thresholds_reach_the_deck():
    tree = trees.build("line20", 300, 0.9, 0.08e-15)
    deck = ladder.ladder_deck(tree, {"sink1:A": 2e-15}, CUSTOM).deck.text
    vdd = ladder.VDD
    delay = re.search(r"^\.measure tran delay_sink1_a_ramp50 trig \S+ val=(\S+) rise=1 targ \S+ val=(\S+) rise=1$",
                      deck, re.M)
    slew = re.search(r"^\.measure tran slew_sink1_a_ramp50 trig \S+ val=(\S+) rise=1 targ \S+ val=(\S+) rise=1$",
                     deck, re.M)
    ramp = re.search(r"^v_ramp50 ramp50_in 0 pwl\(0 0 (\S+) (\S+)\)$", deck, re.M)
    print(f"delay vals {delay.groups()}, slew vals {slew.groups()}, ramp50 {ramp.groups()}")
    assert [float(value) for value in delay.groups()] == pytest.approx([0.40 * vdd, 0.45 * vdd])
    assert [float(value) for value in slew.groups()] == pytest.approx([0.30 * vdd, 0.70 * vdd])

    # 50 ps Liberty slew is 25 ps from 30 to 70%, so 62.5 ps from 0 to 100%
    assert float(ramp.group(1)) == pytest.approx(62.5e-12)


def single_pole_tree():
    # a near-zero pin capacitance, then 10 ohm to 100 fF: one pole of 1510 ohm times 100.01 fF
    return trees.RCTree("single", ["0", "1"], [-1, 0], [0.0, 10.0], [0.01e-15, 100e-15],
                        [trees.Sink("sink1", trees.INV_1, "A", 1)])


@pytest.mark.parametrize("thresholds, name", [(CUSTOM, "custom"), (Thresholds(), "default")])
def test_thresholds_reach_ngspice_and_models(build, thresholds, name):
    tree = single_pole_tree()
    reference = ladder.simulate(ladder.ladder_deck(tree, {}, thresholds), build)
    tau = (ladder.DRIVE_OHM + 10.0) * 100.01e-15
    ramp = ladder.STEP_EDGE_S

    # step: the input crosses its threshold on the 0.1 ps edge, the node lags half the edge
    delay = tau * math.log(1 / (1 - thresholds.output_rise)) + ramp / 2 - thresholds.input_rise * ramp
    slew = tau * math.log((1 - thresholds.slew_lower_rise) / (1 - thresholds.slew_upper_rise)) / thresholds.slew_derate
    measured = reference.sinks["step"]["sink1:A"]
    found = study.models(tree, reference.ladder.stimuli[-1], thresholds, ladder.VDD, reference.ladder.stop)
    print(f"{name}: step delay hand {delay * 1e12:.3f} ps, ngspice {measured.delay * 1e12:.3f} ps, "
          f"model {found.pi['sink1:A'] * 1e12:.3f} ps; slew hand {slew * 1e12:.3f} ps, "
          f"ngspice {measured.slew * 1e12:.3f} ps, model {found.slew['sink1:A'] * 1e12:.3f} ps")
    assert measured.delay == pytest.approx(delay, rel=2e-3)
    assert measured.slew == pytest.approx(slew, rel=2e-3)
    assert found.pi["sink1:A"] == pytest.approx(delay, rel=2e-3)
    assert found.slew["sink1:A"] == pytest.approx(slew, rel=2e-3)

    # ramp: the model crossings move with the thresholds as ngspice's do
    for stimulus in reference.ladder.stimuli[:-1]:
        found = study.models(tree, stimulus, thresholds, ladder.VDD, reference.ladder.stop)
        measured = reference.sinks[stimulus.name]["sink1:A"]
        print(f"{name} {stimulus.name}: delay ngspice {measured.delay * 1e12:.3f} ps, "
              f"model {found.pi['sink1:A'] * 1e12:.3f} ps")
        assert found.pi["sink1:A"] == pytest.approx(measured.delay, rel=2e-3)
        assert found.slew["sink1:A"] == pytest.approx(measured.slew, rel=2e-3)


def test_model_crossings_use_the_thresholds():
    # a straight ramp read at its own thresholds: delay and slew by hand
    source = response.ramp(1.8, 100e-12, True, 0.0, 400e-12)
    late = source.shifted(-30e-12)
    delay = response.delay(source, late, 1.8, True, True, CUSTOM)
    slew = response.slew(late, 1.8, True, CUSTOM)
    print(f"ramp of 100 ps, 30 ps late: delay {delay * 1e12:.3f} ps, slew {slew * 1e12:.3f} ps")
    assert delay == pytest.approx(30e-12 + (0.45 - 0.40) * 100e-12, rel=1e-6)
    assert slew == pytest.approx((0.70 - 0.30) * 100e-12 / 0.5, rel=1e-6)
