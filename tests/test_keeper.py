"""Keeper sizing of Section 3.7.1"""

import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from leantrace import bench, limits, spice
from leantrace.devices import catalog, model as card_model, thesis
from leantrace.domino import design, keeper, measure, noise, sizing
from leantrace.domino.measure import DominoError, Transfer

CASES = Path(__file__).parent / "cases" / "keeper"
VDD = design.VDD
HOT = ("ff", 150.0)


def stored_cards() -> dict:
    text = json.loads((CASES / "cards_ff.json").read_text())
    return {(item["device"], item["width"]): card_model.Card.from_dict(item["card"]) for item in text["cards"]}


def stored_condition(transfer: Transfer, widths: tuple[float, ...]) -> keeper.Condition:
    cards = stored_cards()
    chosen = tuple(cards[("pfet_01v8_hvt", width)] for width in widths)
    keepers = keeper.KeeperCards(widths, chosen, tuple(thesis.from_card(card, HOT[1]) for card in chosen), HOT[1])
    return keeper.Condition(*HOT, transfer, {"nfet_01v8_lvt": cards[("nfet_01v8_lvt", 1.0)]}, keepers)


def one_device_run(lines: list[str], names: list[str], build) -> dict[str, float]:
    """Operating-point currents of single devices at ff 150 C, one a line."""
    text = "\n".join([
        "* lean-trace test one-device currents", spice.model_lines(*HOT), f"vpwr vpwr 0 dc {VDD:g}", *lines,
        ".control", "op", *[f"let {name} = -i(v{name})" for name in names], *[f"print {name}" for name in names],
        ".endc", ".end"])
    return spice.run(spice.Deck("keeper test one-device currents", text, measures=tuple(names)), build).measures


# widths

def test_hvt_widths_hold_each_kit_bin_at_both_ends():
    bins = [b for b in catalog.kit_bins(os.environ["PDK_ROOT"], "pfet_01v8_hvt") if b[0] <= design.LENGTH_UM < b[1]]
    widths = set(catalog.lookup("pfet_01v8_hvt").widths)
    inside = [b for b in bins if b[2] < design.KEEPER_MAX_UM and b[3] > design.KEEPER_MIN_UM]
    print(f"bins {inside}, widths {sorted(widths)}")
    assert [b[2] for b in inside] == [0.42, 0.55, 1.0, 3.0]
    for lmin, lmax, wmin, wmax in inside:
        assert wmin in widths
        assert min(wmax, design.KEEPER_MAX_UM) in widths or round(wmax - 0.001, 6) in widths


# the transfer curve

def curve() -> Transfer:
    # output falls 1.8, 1.2, 0.5, 0.1 as the node rises 0.7, 0.9, 1.0, 1.2; feedback 1.7, 0.9, 0.3, 0.02
    return Transfer(np.array([0.7, 0.9, 1.0, 1.2]), np.array([1.8, 1.2, 0.5, 0.1]), 0.2,
                    np.array([1.7, 0.9, 0.3, 0.02]), "test curve")


def test_vdin_off_the_points_and_in_the_last_interval():
    found = curve()
    assert found.node_at(0.85) == pytest.approx(0.95)
    assert found.node_at(0.3) == pytest.approx(1.1)
    assert found.node_at(0.1) == pytest.approx(1.2)
    assert found.node_at(1.8) == pytest.approx(0.7)


def test_feedback_off_the_points_and_in_the_last_interval():
    found = curve()
    assert found.feedback_at(0.8) == pytest.approx(1.3)
    assert found.feedback_at(1.15) == pytest.approx(0.09)
    assert found.feedback_at(1.2) == pytest.approx(0.02)


@pytest.mark.parametrize("volts", [0.099, 1.81, float("nan")])
def test_vdin_outside_the_curve_fails(volts):
    with pytest.raises(DominoError, match="outside"):
        curve().node_at(volts)


def test_feedback_outside_the_curve_fails():
    with pytest.raises(DominoError, match="outside"):
        curve().feedback_at(1.21)


@pytest.mark.parametrize("out, node, feedback, reason", [
    ([1.8, 1.2, 1.3, 0.1], [0.7, 0.9, 1.0, 1.2], [1, 1, 1, 1], "rises"),
    ([1.8, 1.2, 0.5, 0.1], [0.7, 0.9, 0.9, 1.2], [1, 1, 1, 1], "does not rise"),
    ([1.8, 1.2, 0.5], [0.7, 0.9, 1.0, 1.2], [1, 1, 1, 1], "equal columns"),
    ([1.8, float("nan"), 0.5, 0.1], [0.7, 0.9, 1.0, 1.2], [1, 1, 1, 1], "finite"),
])
def test_garbled_transfer_fails(out, node, feedback, reason):
    with pytest.raises(DominoError, match=reason):
        Transfer(np.array(node), np.array(out), 0.2, np.array(feedback))


def test_solver_noise_at_the_rail_is_no_rise():
    Transfer(np.array([0.0, 0.1, 0.2]), np.array([1.8, 1.8 + 0.9 * measure.TRANSFER_SLACK_V, 1.7]), 0.2)
    with pytest.raises(DominoError, match="rises"):
        Transfer(np.array([0.0, 0.1, 0.2]), np.array([1.8, 1.8 + 1.1 * measure.TRANSFER_SLACK_V, 1.7]), 0.2)


def test_droop_is_the_transfer_at_the_allowed_noise(build):
    found = measure.transfer(*HOT, build=build)
    print(f"droop {found.droop:.5f} V, VDD - VDIN(0.18) {VDD - found.node_at(0.18):.5f} V")
    assert VDD - found.node_at(design.NOISE_SHARE * VDD) == pytest.approx(found.droop, abs=2e-4)


# the keeper's current against width

class LinearCard:
    """A card whose current is slope x VDS x (VGS / VDD), so every width's differs."""

    def __init__(self, slope):
        self.slope = slope

    def current(self, vgs, vds, vbs, temp):
        return np.asarray(self.slope * vds * vgs / VDD)


def fake_keepers(widths=(0.42, 1.0, 2.0, 4.0), per_um=(150e-6, 110e-6, 100e-6, 80e-6)):
    cards = tuple(LinearCard(width * value) for width, value in zip(widths, per_um))
    rows = tuple(thesis.Row(VDD, 0.5, 1.3, 100e-6 * width, 0.2, 1e-9, 0.8 + 0.01 * number)
                 for number, width in enumerate(widths))
    return keeper.KeeperCards(widths, cards, rows, 150.0)


def test_current_per_micron_between_widths_and_in_the_last_interval():
    cards = fake_keepers()
    assert cards.per_um(1.0, 1.5) == pytest.approx(105e-6)
    assert cards.per_um(0.5, 0.71) == pytest.approx(0.5 * 130e-6)
    assert cards.per_um(1.0, 3.0) == pytest.approx(90e-6)
    assert cards.per_um(1.0, 1.0) == pytest.approx(110e-6)
    assert cards.vdsat(3.0) == pytest.approx(0.825)


def test_current_past_the_ends_is_the_end_card():
    cards = fake_keepers()
    assert cards.per_um(1.0, 0.01) == pytest.approx(150e-6)
    assert cards.per_um(1.0, 9.0) == pytest.approx(80e-6)


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan"), "1"])
def test_bad_keeper_width_fails(width):
    with pytest.raises(keeper.KeeperError):
        fake_keepers().per_um(1.0, width)


def test_keeper_cards_refuse_falling_widths():
    with pytest.raises(keeper.KeeperError, match="rising"):
        fake_keepers(widths=(1.0, 0.42, 2.0, 4.0))


# (3.10) on width

def test_width_by_hand_with_a_flat_current():
    flat = lambda vds, width: 100e-6
    assert keeper.solve_width(150e-6, flat, 0.8, (0.42, 1.0, 4.0)) == pytest.approx(1.5)
    assert keeper.solve_width(21e-6, flat, 0.8, (0.42, 1.0, 4.0)) == pytest.approx(0.21)
    assert keeper.solve_width(500e-6, flat, 0.8, (0.42, 1.0, 4.0)) == pytest.approx(5.0)


def test_width_takes_the_narrowest_of_two_solutions():
    # Wk Ik falls a little across 2.999 to 3.0 um, so 299.5 uA is met both below and above the edge
    cards = fake_keepers(widths=(2.0, 2.999, 3.0, 4.0), per_um=(101e-6, 99.9e-6, 99.8e-6, 85e-6))
    width = keeper.solve_width(299.5e-6, lambda vds, w: cards.per_um(vds, w), 1.0, cards.widths)
    print(f"width {width:.6f} um")
    assert 2.0 < width < 2.999


def test_width_inside_an_upward_step_lies_at_the_edge():
    cards = fake_keepers(widths=(0.75, 0.999, 1.0, 2.0), per_um=(125e-6, 106.4e-6, 109e-6, 101.7e-6))
    width = keeper.solve_width(107.5e-6, lambda vds, w: cards.per_um(vds, w), 1.0, cards.widths)
    assert 0.999 <= width <= 1.0


@pytest.mark.parametrize("leak", [0.0, -1e-9, float("nan")])
def test_width_needs_a_leakage(leak):
    with pytest.raises(keeper.KeeperError, match="leakage"):
        keeper.solve_width(leak, lambda vds, width: 1e-4, 0.8, (0.42, 1.0))


def test_width_needs_a_keeper_current():
    with pytest.raises(keeper.KeeperError, match="gives"):
        keeper.solve_width(1e-6, lambda vds, width: 0.0, 0.8, (0.42, 1.0))


def test_built_width_is_never_below_the_kit():
    assert keeper.built(0.0001) == design.KEEPER_MIN_UM
    assert keeper.built(0.5) == 0.5


@pytest.mark.parametrize("shift, linear", [(-1e-6, True), (1e-6, False)])
def test_linear_keeper_flag_just_past_vdsat(shift, linear):
    sized = keeper.Sizing(32, "nfet_01v8_lvt", 0.5, VDD - 0.9 - shift, 1e-6, 1.0, 1.1, 0.9, 0.01, 1.05)
    assert sized.linear is linear


def test_width_and_current_by_hand_from_one_device_runs(build):
    transfer = measure.transfer(*HOT, build=build)
    where = stored_condition(transfer, (0.55, 0.75, 0.999, 1.0, 2.0))
    sized = keeper.size(where, 32, "nfet_01v8_lvt", 0.45)

    # the two devices at the gate's own bias in ngspice
    gate_volts = VDD - sized.feedback
    lines = [f"vleak d1 0 dc {sized.node:.6g}", "vgate g1 0 dc 0.45",
             "xleak d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
             f"vkeep d2 0 dc {sized.node:.6g}", f"vkgate g2 0 dc {VDD - gate_volts:.6g}",
             f"xkeep d2 g2 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={sized.width:.6g} l=0.15"]
    currents = one_device_run(lines, ["leak", "keep"], build)
    by_hand = 32 * currents["leak"] / (-currents["keep"] / sized.width)
    print(f"VDIN {sized.node:.5f} V, feedback {sized.feedback * 1e3:.2f} mV, leak {currents['leak'] * 1e6:.4f} uA, "
          f"keeper {-currents['keep'] * 1e6:.3f} uA at {sized.width:.5f} um: (3.10) by hand {by_hand:.5f} um, "
          f"model {sized.width:.5f} um")
    assert sized.width == pytest.approx(by_hand, rel=0.01)


def test_keeper_current_per_micron_at_one_and_a_half_microns(build):
    where = stored_condition(measure.transfer(*HOT, build=build), (0.55, 0.75, 0.999, 1.0, 2.0))
    vds = 0.81
    lines = [f"vkeep d1 0 dc {VDD - vds:g}", "xkeep d1 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15"]
    measured = -one_device_run(lines, ["keep"], build)["keep"] / 1.5
    predicted = where.keepers.per_um(vds, 1.5)
    print(f"1.5 um keeper at |VDS| {vds} V: model {predicted * 1e6:.2f} uA/um, ngspice {measured * 1e6:.2f} uA/um")
    assert predicted == pytest.approx(measured, rel=0.05)


# the model's noise

class FakeCondition:
    """Leakage and keeper set by hand: the balance crosses zero at each of crossings."""
    process, temp = "tt", 27.0

    def __init__(self, crossings):
        self.crossings = crossings
        self.transfer = curve()

    def node(self, noise):
        return 1.0

    def leak(self, pulldown, noise, drain):
        return 1e-6 + 1e-6 * np.prod([noise - at for at in self.crossings])

    def keeper(self, node, width):
        return 1e-6 / width

    class keepers:
        @staticmethod
        def vdsat(width):
            return 0.9


def test_model_noise_is_the_last_crossing():
    found = keeper.ugdn(FakeCondition([0.2, 0.55]), 1, "nfet_01v8", 1.0)
    assert found.ugdn == pytest.approx(0.55, abs=1e-7)


def test_model_noise_without_a_crossing_fails():
    with pytest.raises(keeper.KeeperError, match="never meets"):
        keeper.ugdn(FakeCondition([]), 1, "nfet_01v8", 1.0)


# ngspice's noise

GATES = [design.gate(4, "nfet_01v8_lvt", 0.42), design.gate(32, "nfet_01v8", 0.5)]


def started(node=1.79, out=0.01, ugdn=(0.6, 0.5)):
    values = {}
    for k, value in enumerate(ugdn, start=1):
        values.update({f"node_start{k}": node, f"out_start{k}": out})
        if value is not None:
            values[f"ugdn{k}"] = value
    return values


def test_noise_read_by_gate():
    found = noise.ugdn_from(GATES, started(), "test")
    assert found == {GATES[0]: 0.6, GATES[1]: 0.5}


@pytest.mark.parametrize("node, out, ok", [
    (0.9 * VDD + 1e-4, 0.1 * VDD - 1e-4, True),
    (0.9 * VDD, 0.01, False),
    (1.79, 0.1 * VDD, False),
])
def test_precharge_check_just_past_each_limit(node, out, ok):
    if ok:
        noise.ugdn_from(GATES, started(node, out), "test")
        return
    with pytest.raises(noise.NoiseError, match="or4_nfet_01v8_lvt with a 0.42 um keeper is not precharged"):
        noise.ugdn_from(GATES, started(node, out), "test")


def test_sweep_without_a_crossing_fails_with_the_gate_named():
    with pytest.raises(noise.NoiseError, match="or32_nfet_01v8 with a 0.5 um keeper has no crossing"):
        noise.ugdn_from(GATES, started(ugdn=(0.6, None)), "test")


@pytest.mark.parametrize("value", [0.0, 0.9001])
def test_crossing_outside_the_sweep_fails(value):
    with pytest.raises(noise.NoiseError, match="outside the sweep"):
        noise.ugdn_from(GATES, started(ugdn=(value, 0.5)), "test")


def test_missing_first_point_fails():
    values = started()
    del values["out_start2"]
    with pytest.raises(noise.NoiseError, match="no first point"):
        noise.ugdn_from(GATES, values, "test")


def test_failed_crossing_reads_as_absent_and_other_failures_still_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: measure  ugdn1  find(AT) : out of interval\n"
                   " .measure tran ugdn1 find v(noise) when v(out1)=v(noise) cross=  last   failed!\n"
                   "node_start1 = 1.79\n")
    deck = spice.Deck("test", "", measures=("node_start1",), may_fail=("ugdn1",))
    assert spice.check_log(deck, log, 0) == {"node_start1": 1.79}
    with pytest.raises(spice.MeasureFailed):
        spice.check_log(spice.Deck("test", "", measures=("node_start1",)), log, 0)
    log.write_text(log.read_text() + "Error: measure  out_start1  find(AT) : out of interval\n")
    with pytest.raises(spice.MeasureFailed, match="out_start1"):
        spice.check_log(deck, log, 0)


def test_noise_deck_sweeps_one_millivolt_steps_from_a_precharged_start():
    deck = noise.ugdn_deck(GATES, *HOT)
    print(deck.text[-1200:])
    assert ".nodeset v(d1)=1.8 v(out1)=0 v(fb1)=0" in deck.text
    assert ".nodeset v(d2)=1.8 v(out2)=0 v(fb2)=0" in deck.text
    assert f".tran {noise.RAMP_S / 900:.6g} {noise.RAMP_S:.6g} 0" in deck.text
    assert deck.text.count("sky130_fd_pr__nfet_01v8 ") >= 32
    assert "m=" not in deck.text


def test_ramped_noise_matches_a_dc_sweep_of_one_gate(build):
    gate = [design.gate(4, "nfet_01v8_lvt", 0.42)]
    ramped = noise.ugdn(gate, *HOT, build=build)[gate[0]]

    # the same gate in a .dc sweep of its own, 1 mV steps
    text = noise.ugdn_deck(gate, *HOT).text
    text = text.replace(f"vnoise noise 0 pwl(0 0 {noise.RAMP_S:.6g} 0.9)", "vnoise noise 0 dc 0")
    text = "\n".join(".dc vnoise 0 0.9 1m" if line.startswith(".tran") else line for line in text.splitlines()
                     if not line.startswith(".measure tran") or "ugdn1" in line)
    text = text.replace(".measure tran ugdn1", ".measure dc ugdn1")
    assert ".dc vnoise" in text and "pwl" not in text
    swept = spice.run(spice.Deck("keeper test dc noise", text, measures=("ugdn1",)), build).measures["ugdn1"]
    print(f"OR4 nfet_01v8_lvt at ff 150 C: ramp {ramped:.5f} V, dc sweep {swept:.5f} V")
    assert ramped == pytest.approx(swept, rel=2e-3)


def test_dropped_nodeset_fails_the_precharge_check(build):
    gate = [design.gate(32, "nfet_01v8_lvt", 0.42)]
    deck = noise.ugdn_deck(gate, *HOT, nodesets=False)
    assert ".nodeset" not in deck.text
    result = spice.run(deck, build)
    print({key: value for key, value in result.measures.items() if key.endswith("1")})
    with pytest.raises(noise.NoiseError, match="not precharged"):
        noise.ugdn_from(gate, result.measures, deck.name)


# ngspice's width

CASE = noise.Case(32, "nfet_01v8_lvt", 0.45)


def test_width_deck_changes_the_keeper_by_alterparam_and_reset():
    deck = noise.width_deck([CASE, noise.Case(4, "nfet_01v8", 0.7)], *HOT)
    assert "w={wk} l=0.15" in deck.text
    assert "alterparam wk2 = $w2" in deck.text
    assert "reset" in deck.text and f"repeat {noise.BISECTION_STEPS}" in deck.text
    assert "e1 in1 0 unit 0 0.45" in deck.text
    with pytest.raises(ValueError, match="search"):
        noise.width_deck([CASE], *HOT, search="secant")


def test_bracket_flags_read_in_and_out_of_range():
    values = {"low1": 0, "high1": 1, "pre1": 0, "low2": 1, "high2": 1, "pre2": 0, "low3": 0, "high3": 0, "pre3": 0}
    cases = [CASE, CASE, CASE]
    assert noise.brackets_from(cases, values, "test") == [(False, True), (True, True), (False, False)]
    below = noise.Width(CASE, 0.42, 4.0, below=True, above=False)
    above = noise.Width(CASE, 0.42, 4.0, below=False, above=True)
    assert below.width is None and "below" in below.range_note
    assert above.width is None and "above" in above.range_note
    assert noise.Width(CASE, 1.0, 1.21, False, False).width == pytest.approx(1.1)


@pytest.mark.parametrize("values, reason", [
    ({"low1": 0.5, "high1": 1, "pre1": 0}, "pass flag"),
    ({"low1": 0, "high1": 1, "pre1": 1}, "not precharged"),
    ({"low1": 0, "pre1": 0}, "lacks high"),
])
def test_garbled_bracket_fails(values, reason):
    with pytest.raises(noise.NoiseError, match=reason):
        noise.brackets_from([CASE], values, "test")


@pytest.mark.parametrize("low, high, reason", [(0.41, 1.0, "interval"), (1.2, 1.1, "interval"),
                                               (0.42, 1.0, "never turned"), (1.0, 4.0, "never turned")])
def test_bisection_that_ends_outside_fails(low, high, reason):
    with pytest.raises(noise.NoiseError, match=reason):
        noise.intervals_from([CASE], {"lo1": low, "hi1": high, "pre1": 0}, "test")


def test_bisected_width_against_fixed_keepers_either_side(build):
    found = noise.widths([CASE], *HOT, build=build)[0]
    assert found.in_range
    narrow, wide = (design.gate(32, "nfet_01v8_lvt", width) for width in (found.low * 0.99, found.high * 1.01))

    # a plain instance each side of the interval: the wider holds the noise, the narrower does not
    crossings = noise.ugdn([narrow, wide], *HOT, build=build)
    print(f"bisected {found.low:.5f} to {found.high:.5f} um; UGDN {crossings[narrow]:.4f} V at "
          f"{narrow.keeper_um:.5f} um and {crossings[wide]:.4f} V at {wide.keeper_um:.5f} um")
    assert crossings[narrow] < CASE.noise < crossings[wide]


# figures

def result(error, fan_in=4):
    sized = keeper.Sizing(fan_in, "nfet_01v8", 0.5, 1.0, 1e-6, 1.0 + error / 100, 1.0, 0.9, 0.01, 1.0)
    reference = noise.Width(noise.Case(fan_in, "nfet_01v8", 0.5), 0.999, 1.001, False, False)
    return sizing.WidthResult("ff", 150.0, sized, reference)


def test_worst_in_both_orders():
    items = [result(1.0, 4), result(3.0, 8)]
    assert sizing.worst(items).model.fan_in == 8
    assert sizing.worst(items[::-1]).model.fan_in == 8


def test_out_of_range_cases_are_not_judged():
    outside = sizing.WidthResult("ff", 150.0, result(50.0).model,
                                 noise.Width(CASE, 0.42, 4.0, below=True, above=False))
    assert outside.error_pct is None
    assert sizing.worst([outside, result(2.0)]).error_pct == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(sizing.SizingError, match="no result"):
        sizing.worst([outside])


@pytest.mark.parametrize("process, temp, judged", [("ff", 150.0, True), ("ff", 110.0, True), ("ff", -40.0, False),
                                                    ("ss", 150.0, False), ("tt", 110.0, False)])
def test_width_row_is_judged_only_where_the_locked_row_says(process, temp, judged):
    assert sizing.judged(sizing.WIDTH_ROW, process, temp) is judged
    assert sizing.judged(sizing.NOISE_ROW, process, -40.0)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(limits.LimitsError):
        sizing.judged(sizing.WIDTH_ROW, "ff", 150.0, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(limits.LimitsError):
        sizing.judged(sizing.WIDTH_ROW, "ff", 150.0, garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "keeper_width_error"\nfigure = "keeper.width_error_pct"\nmax = 5\n')
    with pytest.raises(limits.LimitsError, match="no temperatures"):
        sizing.judged(sizing.WIDTH_ROW, "ff", 150.0, other)


def test_bench_with_no_case_in_range_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_TEMP", "150")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    noise_result = type("Noise", (), {"error_pct": 0.5, "built": None})
    monkeypatch.setattr(sizing, "size_gates", lambda say: [])
    monkeypatch.setattr(sizing, "noise_condition", lambda *args: [])
    monkeypatch.setattr(sizing, "worst", lambda items: noise_result)
    outside = sizing.WidthResult("ff", 150.0, result(0.0).model, noise.Width(CASE, 0.42, 4.0, True, False))
    monkeypatch.setattr(sizing, "width_condition", lambda *args: [outside])
    assert bench.main(["keeper"]) == 1
    captured = capsys.readouterr()
    assert "noise_error_pct = 0.5000" in captured.out
    assert "width_error_pct" not in captured.out
    assert "no gate and noise" in captured.err


# the ranking

def rank(process, lvt, keeper_current):
    return sizing.Rank(process, 1.0, {"nfet_01v8_lvt": lvt, "nfet_01v8": lvt / 5}, keeper_current)


def test_ranking_puts_the_widest_keeper_first_in_both_orders():
    ranks = [rank("ff", 30e-9, 130e-6), rank("sf", 27e-9, 97e-6), rank("fs", 2.5e-9, 125e-6)]
    assert [item.process for item in sizing.ordered(ranks)] == ["sf", "ff", "fs"]
    assert [item.process for item in sizing.ordered(ranks[::-1])] == ["sf", "ff", "fs"]
    assert ranks[0].width("nfet_01v8_lvt", 32) == pytest.approx(32 * 30e-9 / 130e-6)


def test_report_needs_results():
    with pytest.raises(sizing.SizingError):
        sizing.markdown(sizing.Study([], [], [], []), "lean-trace keeper", "2026-12-23")
