"""Wire ladder reference and the wire-only study"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from leantrace import spice
from leantrace.drivers import pins
from leantrace.sta.liberty import Thresholds
from leantrace.rc import ladder, moments, spef, technology, trees
from leantrace.wires import study

CASE = Path(__file__).parent / "cases" / "wires" / "line20_2000um_step.sp"
CAPS = {trees.INV_1: pins.PinCap(2.0e-15, 2.2e-15, (1.8e-15,) * 5, (1.7e-15,) * 5),
        trees.BUF_8: pins.PinCap(6.0e-15, 6.6e-15, (5.6e-15,) * 5, (4.9e-15,) * 5)}


def layer():
    return technology.read()


def fake_setup():
    # set the pin loads by hand, so these tests need no transistor models
    return study.Setup("tt", 25.0, 1.8, Thresholds(), CAPS, layer(), Path("kit.lib"))


def built(name, length):
    metal = layer()
    tree = trees.build(name, length, metal.ohm_per_um, metal.farad_per_um)
    return tree, pins.loads(tree, CAPS)


def elements(text, prefix):
    return [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]


@pytest.mark.parametrize("name", list(trees.SHAPES))
def test_deck_shape(name):
    tree, loads = built(name, 300)
    plan = ladder.ladder_deck(tree, loads, Thresholds())
    text = plan.deck.text
    print(f"{plan.deck.name}: {len(text.splitlines())} lines, stop {plan.stop * 1e12:.1f} ps")
    assert text.splitlines()[0] == f"* lean-trace wire ladder {name} 300um"
    assert [stimulus.name for stimulus in plan.stimuli] == ["ramp50", "ramp150", "ramp400", "step"]

    resistors = {parts[0]: parts[1:] for parts in elements(text, "r")}
    capacitors = {parts[0]: parts[1:] for parts in elements(text, "c")}
    sources = {parts[0]: parts[1:] for parts in elements(text, "v")}
    nodes, sinks = len(tree.names), len(tree.sinks)
    assert len(resistors) == 4 * nodes and len(sources) == 4
    assert len(capacitors) == 4 * (nodes + sinks)
    for stimulus in plan.stimuli:
        label = stimulus.name
        assert sources[f"v_{label}"] == [f"{label}_in", "0", f"pwl(0", "0", f"{stimulus.full:.9g}", "1.8)"]
        assert resistors[f"r_{label}_drive"] == [f"{label}_in", f"{label}_n0", "1500"]
        for node in range(1, nodes):
            first, second, value = resistors[f"r_{label}_{node}"]
            assert (first, second) == (f"{label}_n{tree.parent[node]}", f"{label}_n{node}")
            assert float(value) == pytest.approx(tree.resistance[node], rel=1e-8)
        for node in range(nodes):
            assert float(capacitors[f"c_{label}_{node}"][2]) == pytest.approx(tree.capacitance[node], rel=1e-8)
        for sink in tree.sinks:
            assert capacitors[f"cl_{label}_{sink.instance}"] == [f"{label}_n{sink.node}", "0", f"{loads[sink.name]:.9g}"]

    # a ladder has no subcircuit instances, and nothing carries a multiplier
    assert not elements(text, "x")
    assert not re.search(r"\bm\s*=", text, re.I)

    # stop: the longest ramp and ten Elmore delays of the slowest sink behind 1.5 kohm
    slowest = max(ladder.DRIVE_OHM * (tree.total_capacitance + sum(loads.values()))
                  + moments.elmore(tree.with_loads(loads))[sink.node] for sink in tree.sinks)
    stop = 400e-12 / 0.6 + 10 * slowest
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M).groups()
    print(f"tran {tran}, stop by hand {stop:.6g}")
    assert float(tran[1]) == pytest.approx(stop, rel=1e-5)
    assert float(tran[0]) == float(tran[2]) == pytest.approx(stop / 2000, rel=1e-5)


@pytest.mark.parametrize("value", [math.nan, -1e-18, math.inf])
def test_invalid_load_fails(value):
    tree, _ = built("line20", 100)
    with pytest.raises(ladder.LadderError, match="sink1:A") as caught:
        ladder.ladder_deck(tree, {"sink1:A": value}, Thresholds())
    print(caught.value)
    with pytest.raises(ladder.LadderError, match="no sink pin sink9:A"):
        ladder.ladder_deck(tree, {"sink9:A": 1e-15}, Thresholds())


def test_tree_refuses_nan():
    with pytest.raises(trees.TreeError):
        trees.RCTree("nan", ["0", "1"], [-1, 0], [0.0, math.nan], [1e-15, 1e-15])
    tree, _ = built("line20", 100)
    with pytest.raises(trees.TreeError):
        tree.with_loads({"sink1:A": math.nan})


def test_line_elmore_by_hand():
    # the far end of a uniform line is R (C/2 + C_load) from the pin
    tree, loads = built("line20", 2000)
    metal = layer()
    wire_r, wire_c, load = 2000 * metal.ohm_per_um, 2000 * metal.farad_per_um, CAPS[trees.INV_1].rise
    found = ladder.settle_time(tree, loads)
    hand = ladder.DRIVE_OHM * (wire_c + load) + wire_r * (wire_c / 2 + load)
    print(f"line20 2000 um: Elmore with drive {found * 1e12:.3f} ps, by hand {hand * 1e12:.3f} ps")
    assert found == pytest.approx(hand, rel=1e-9)


def test_step_four_times_finer(build):
    tree, loads = built("line_buf8", 2000)
    coarse = ladder.run("line_buf8", 2000, loads, Thresholds(), build=build)
    fine = ladder.run("line_buf8", 2000, loads, Thresholds(), build=build, step_share=ladder.MAX_STEP_SHARE / 4)
    assert coarse.ladder.deck.key != fine.ladder.deck.key
    for stimulus in coarse.ladder.stimuli:
        pairs = [("pin delay", coarse.pin[stimulus.name], fine.pin[stimulus.name])]
        for sink in tree.sinks:
            first, second = coarse.sinks[stimulus.name][sink.name], fine.sinks[stimulus.name][sink.name]
            pairs += [(f"{sink.name} delay", first.delay, second.delay), (f"{sink.name} slew", first.slew, second.slew)]
        for what, first, second in pairs:
            print(f"{stimulus.name} {what}: {first * 1e12:.4f} ps, finer {second * 1e12:.4f} ps")
            assert abs(first - second) <= max(0.05e-12, 1e-3 * abs(second))


def test_against_hand_written_deck(build):
    # the hand-written case deck rounds R and C to three digits; it swings 1 V, the ladder 1.8 V
    case = spice.run(spice.Deck("line20 2000 um step case", CASE.read_text(), measures=("tpin", "tsink")), build)
    reference = ladder.run("line20", 2000, {}, Thresholds(), build=build)
    pairs = (("pin", case.measures["tpin"], reference.pin["step"]),
             ("sink", case.measures["tsink"], reference.sinks["step"]["sink1:A"].delay))
    for what, hand, ours in pairs:
        print(f"{what}: case deck {hand * 1e12:.2f} ps, ladder {ours * 1e12:.2f} ps")
        assert ours == pytest.approx(hand, rel=3e-3)


def test_garbled_or_missing_measure_names_the_deck(build):
    tree, loads = built("line20", 300)
    plan = ladder.ladder_deck(tree, loads, Thresholds())
    name = plan.deck.name

    garbled = plan.deck.text.replace("targ v(step_n20) val=0.9", "targ v(step_n99) val=0.9", 1)
    assert garbled != plan.deck.text
    with pytest.raises(spice.SpiceError) as caught:
        ladder.simulate(dataclasses.replace(plan, deck=spice.Deck(name, garbled, measures=plan.deck.measures)), build)
    print(caught.value)
    assert name in str(caught.value)

    dropped = "\n".join(line for line in plan.deck.text.splitlines() if "slew_sink1_a_ramp150" not in line)
    with pytest.raises(spice.MeasureFailed, match="slew_sink1_a_ramp150") as caught:
        spice.run(spice.Deck(name, dropped, measures=plan.deck.measures), build)
    print(caught.value)
    assert name in str(caught.value)


def test_reader_names_the_deck():
    tree, loads = built("line20", 300)
    plan = ladder.ladder_deck(tree, loads, Thresholds())
    measures = {key: 1e-11 for key in plan.deck.measures}
    found = ladder.read(plan, measures)
    assert found.sinks["step"]["sink1:A"] == ladder.Timing(1e-11, 1e-11)

    for key, value, words in (("delay_sink1_a_step", None, "missing"), ("delay_pin_ramp50", math.nan, "nan"),
                              ("slew_sink1_a_ramp400", 0.0, "not positive")):
        broken = dict(measures)
        if value is None:
            del broken[key]
        else:
            broken[key] = value
        with pytest.raises(ladder.LadderError, match=words) as caught:
            ladder.read(plan, broken)
        print(caught.value)
        assert plan.deck.name in str(caught.value) and key in str(caught.value)


def test_derate_divides_the_slew():
    tree, loads = built("line20", 100)
    plan = ladder.ladder_deck(tree, loads, Thresholds(slew_derate=0.5))
    found = ladder.read(plan, {key: 1e-11 for key in plan.deck.measures})
    assert found.sinks["ramp50"]["sink1:A"].slew == pytest.approx(2e-11)


def case(ratio_target, stimulus="step", sink="sink1:A"):
    # 100 ps ngspice, so a ratio of r is a model r times 5 ps away
    return study.Case("pi", "line20", 300, stimulus, sink, 100e-12 + ratio_target * 5e-12, 100e-12)


def test_ratio_limits():
    assert study.ratio(42e-12, 40e-12) == pytest.approx(1.0)
    assert study.ratio(41e-12, 39e-12) == pytest.approx(1.0)
    assert study.ratio(63e-12, 60e-12) == pytest.approx(1.0)
    assert study.ratio(60e-12, 63e-12) == pytest.approx(3 / 3.15)
    assert study.ratio(1e-12, 0.0) == pytest.approx(0.5)
    with pytest.raises(study.StudyError):
        study.ratio(math.nan, 1e-12)


def test_worst_in_both_orders():
    low, high = case(0.3, "ramp50"), case(0.9, "step")
    for cases in ([low, high], [high, low]):
        picked = study.worst(cases)
        print(f"{[item.where for item in cases]} -> {picked.where} {picked.ratio:.3f}")
        assert picked is high
    first, second = case(0.5, "ramp50"), case(0.5, "ramp150")
    assert study.worst([first, second]) is first and study.worst([second, first]) is second
    with pytest.raises(study.StudyError):
        study.worst([])


def row(ratio_value, method="pi"):
    return study.Row(method, "line20", 300, ratio_value, "step sink1:A", 31e-12, 30e-12, 0, 4)


def test_section_lists_misses_just_past_the_limit():
    rows = [row(1.0), row(1.000001, "d2m"), row(0.2, "elmore")]
    assert [item.miss for item in rows] == [False, True, False]
    text = study.section(rows, fake_setup())
    print(text)
    assert text.startswith("## Wire-only figure\n\nEach tree (line20) was built at 300 um")
    assert text.index("Each tree") < text.index("| Tree |")
    assert "| line20 | 300 | pi-model sink delay | 1.00 | step sink1:A | 31.0 | 30.0 | 0 of 4 |" in text
    assert "| line20 | 300 | D2M sink delay | 1.000001 | step sink1:A | 31.0 | 30.0 | 0 of 4 |" in text
    assert "- line20 at 300 um, D2M sink delay: ratio 1.000001 at" in text
    assert "pi-model sink delay: ratio" not in text
    clean = study.section([row(0.99)], fake_setup())
    assert "No case is past 1.0." in clean and "Misses" not in clean
    with pytest.raises(study.StudyError):
        study.section([], fake_setup())


def test_spef_fault_moves_models_not_reference(build, monkeypatch):
    decks = []
    real_run = spice.run

    def recording(deck, folder=None):
        decks.append(deck.key)
        return real_run(deck, folder)

    monkeypatch.setattr(spice, "run", recording)
    good = study.run_case("line20", 1000, fake_setup(), build)

    # a reader that doubles every resistance
    real_read = spef.read

    def faulty(path, net=None):
        tree = real_read(path, net)
        return trees.RCTree(tree.net, tree.names, tree.parent, 2 * tree.resistance, tree.capacitance,
                            tree.sinks, tree.driver, tree.length_um)

    monkeypatch.setattr(spef, "read", faulty)
    bad = study.run_case("line20", 1000, fake_setup(), build)
    for first, second in zip(good, bad):
        print(f"{first.method}: good reader {first.ratio:.2f}, doubled resistance {second.ratio:.2f}")
    assert decks[0] == decks[1]
    assert max(item.ratio for item in good if item.method == "pi") < 0.5
    assert min(item.ratio for item in bad if item.method in ("pi", "d2m")) > 1.0


def test_line20_300um_through_the_study(build):
    setup = study.prepare(build=build)
    rows = study.run_case("line20", 300, setup, build)
    print(study.section(rows, setup))
    assert [item.method for item in rows] == list(study.METHODS)
    assert all(item.cases == 4 for item in rows)

    # one ratio and the Elmore path by hand
    for item in rows:
        assert item.ratio == pytest.approx(abs(item.model - item.ngspice) / max(0.05 * item.ngspice, 2e-12))
    tree, _ = built("line20", 300)
    loads = pins.loads(tree, setup.caps)
    metal = layer()
    m1 = 300 * metal.ohm_per_um * (300 * metal.farad_per_um / 2 + setup.caps[trees.INV_1].rise)
    model_tree = study.spef_tree(tree, build / "spef").with_loads(loads)
    plan = ladder.ladder_deck(tree, loads, setup.thresholds)
    found = study.models(model_tree, plan.stimuli[-1], setup.thresholds, setup.vdd, plan.stop)
    print(f"step: Elmore {found.elmore['sink1:A'] * 1e12:.3f} ps = pin {found.pin * 1e12:.3f} ps "
          f"+ m1 {m1 * 1e12:.3f} ps by hand")
    assert found.elmore["sink1:A"] == pytest.approx(found.pin + m1, rel=1e-9)

    # the SPEF reader gives back the tree's own moments
    ours = moments.transfer_moments(tree.with_loads(loads), 3)[:, tree.sinks[0].node]
    read = moments.transfer_moments(model_tree, 3)[:, model_tree.sinks[0].node]
    assert np.allclose(read, ours, rtol=1e-8, atol=0)

    # the study gates nothing, but at this point every figure is well inside 1.0
    assert max(item.ratio for item in rows) < 0.5
