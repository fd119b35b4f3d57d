"""Driver and ladder reference decks"""

import math
import re
from pathlib import Path

import pytest

from leantrace import spice
from leantrace.drivers import drivers
from leantrace.sta import liberty
from leantrace.sta.liberty import Thresholds
from leantrace.rc import technology, trees
from leantrace.wires import reference

CASE = Path(__file__).parent / "cases" / "wires" / "thresholds_30_70.lib"


def bench(driver="inv_2", length=300.0, thresholds=None, **options):
    return reference.deck(driver, "tt", 27.0, length, thresholds or Thresholds(), technology.read(), **options)


def measure(text, name):
    match = re.search(rf"^\.measure tran {name} (.*)$", text, re.M)
    assert match, f"no measure {name}"
    return match.group(1)


def test_deck_shape(build):
    plan = bench("nand3_2")
    text = plan.deck.text
    lines = text.splitlines()
    print(f"{plan.deck.name}: {len(lines)} lines, stop {plan.stop * 1e9:.3f} ns, step {plan.step * 1e12:.3f} ps")
    assert lines[0] == "* lean-trace wire driver nand3_2 tt 27C 1.8V 300um"
    assert len(plan.circuits) == 18
    assert [circuit.name for circuit in plan.circuits[:4]] == ["rise50_line20", "rise50_branch3",
                                                               "rise50_line_buf8", "rise150_line20"]

    # each cell inlined once, supplies numeric
    for cell in ("nand3_2", "inv_1", "buf_8"):
        assert text.count(f".subckt sky130_fd_sc_hd__{cell} ") == 1
    for source in ("vpwr vpwr 0 dc 1.8", "vpb vpb 0 dc 1.8", "vgnd vgnd 0 dc 0", "vnb vnb 0 dc 0"):
        assert source in lines

    # one source, one driver with B and C high, and the tree's sink cells a circuit
    sources = [line for line in lines if line.startswith("v_")]
    instances = [line for line in lines if line.startswith("x_")]
    assert len(sources) == 18
    assert len(instances) == 18 + 6 * sum(len(trees.sink_cells(name)) for name in trees.SHAPES)
    for circuit in plan.circuits:
        label, tree = circuit.name, circuit.tree
        assert sum(line.startswith(f"v_{label} ") for line in sources) == 1
        driver = [line for line in instances if line.startswith(f"x_{label}_driver ")]
        assert driver == [f"x_{label}_driver {label}_in vpwr vpwr vgnd vnb vpb vpwr {label}_n0 "
                          "sky130_fd_sc_hd__nand3_2"]
        sinks = [line.split() for line in instances if line.startswith(f"x_{label}_sink")]
        assert [(parts[1], parts[-1]) for parts in sinks] == [
            (f"{label}_n{sink.node}", sink.cell) for sink in tree.sinks]
        assert sum(line.startswith(f"r_{label}_") for line in lines) == len(tree.names) - 1
        assert sum(line.startswith(f"c_{label}_") for line in lines) == len(tree.names)
    assert not re.search(r"\bm\s*=", "\n".join(instances), re.I)

    # stop and step from the generous estimate
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M).groups()
    assert float(tran[1]) == pytest.approx(plan.stop, rel=1e-5)
    assert float(tran[2]) == pytest.approx(plan.stop * reference.MAX_STEP_SHARE, rel=1e-5)

    # a signoff header stands in for the model load
    signoff = bench("nand3_2", header="* signoff models\n.temp 27").deck.text
    assert ".lib " not in signoff and "* signoff models" in signoff


@pytest.mark.parametrize("name, output", [("inv_2", "rise"), ("clkbuf_4", "fall")])
def test_falling_input_edges(build, name, output):
    text = bench(name).deck.text
    for label in ("fall150_line20", "fall400_branch3"):
        delay = measure(text, f"delay_pin_{label}")
        slew = measure(text, f"slew_sink3_a_{label}" if "branch3" in label else f"slew_sink1_a_{label}")
        print(f"{name} {label}: {delay} | {slew}")
        assert delay.startswith(f"trig v({label}_in) val=0.9 fall=1 targ v({label}_n0) val=0.9 {output}=1")
        assert slew.count(f"{output}=1") == 2
    assert re.search(r"^v_fall50_line20 fall50_line20_in 0 pwl\(0 1.8 \S+ 0\)$", text, re.M)


def test_thresholds_reach_measures(build):
    # 40/60% input, 45/55% output, 30-70% rise and 25-75% fall slews, derate 0.5
    limits = liberty.thresholds(CASE)
    plan = bench("inv_2", thresholds=limits)
    text = plan.deck.text
    rising = measure(text, "delay_pin_rise50_line20")
    falling_slew = measure(text, "slew_sink1_a_rise50_line20")
    rising_slew = measure(text, "slew_pin_fall150_line20")
    print(f"{rising}\n{falling_slew}\n{rising_slew}")
    assert rising == "trig v(rise50_line20_in) val=0.72 rise=1 targ v(rise50_line20_n0) val=0.99 fall=1"
    assert falling_slew == ("trig v(rise50_line20_n20) val=1.35 fall=1 "
                            "targ v(rise50_line20_n20) val=0.45 fall=1")
    assert rising_slew == "trig v(fall150_line20_n0) val=0.54 rise=1 targ v(fall150_line20_n0) val=1.26 rise=1"
    assert measure(text, "delay_pin_fall50_line20").startswith("trig v(fall50_line20_in) val=1.08 fall=1")

    # ramps from the Liberty slew over the derated slew band
    assert re.search(r"^v_rise50_line20 \S+ 0 pwl\(0 0 6.25e-11 1.8\)$", text, re.M)
    assert re.search(r"^v_fall50_line20 \S+ 0 pwl\(0 1.8 5e-11 0\)$", text, re.M)


def test_reader_names_the_deck(build):
    plan = bench("inv_2", thresholds=Thresholds(slew_derate=0.5))
    measures = {key: 1e-11 for key in plan.deck.measures}
    found = reference.read(plan, measures)
    timing = found.at("fall", 150e-12, "branch3")
    assert timing.sinks["sink2:A"] == reference.Timing(1e-11, 2e-11)
    assert timing.pin == reference.Timing(1e-11, 2e-11)

    for key, value, words in (("delay_sink1_a_rise50_line20", None, "missing"),
                              ("delay_pin_fall400_line_buf8", math.nan, "nan"),
                              ("slew_sink3_a_rise150_branch3", 0.0, "not positive"),
                              ("slew_pin_fall50_line20", -1e-12, "not positive")):
        broken = dict(measures)
        if value is None:
            del broken[key]
        else:
            broken[key] = value
        with pytest.raises(reference.DriverDeckError, match=words) as caught:
            reference.read(plan, broken)
        print(caught.value)
        assert plan.deck.name in str(caught.value) and key in str(caught.value)
    with pytest.raises(reference.DriverDeckError, match="no circuit rise70_line20"):
        found.at("rise", 70e-12, "line20")


@pytest.mark.parametrize("change, words", [
    ({"driver": "nand2_1"}, "unknown driver"),
    ({"shapes": ("line20", "star5")}, "unknown tree star5"),
    ({"length": 0.0}, "length 0.0 um must be positive"),
    ({"length": -100.0}, "must be positive"),
    ({"vdd": 0.0}, "supply 0.0 V must be positive"),
    ({"driver": drivers.Driver("sky130_fd_sc_hd__nand3_2", "A", "Y", (("B", 1),))}, "does not connect"),
    ({"driver": drivers.Driver("sky130_fd_sc_hd__inv_2", "A", "Y", (("B", 1),))}, "no port B"),
])
def test_bad_input_fails(build, change, words):
    options = dict(driver="inv_2", length=300.0)
    options.update(change)
    with pytest.raises(spice.SpiceError, match=words) as caught:
        bench(options.pop("driver"), options.pop("length"), **options)
    print(caught.value)


def test_stop_doubles_three_times_then_fails(build, monkeypatch):
    stops = []

    def never_crosses(deck, folder=None):
        stops.append(float(re.search(r"^\.tran \S+ (\S+)", deck.text, re.M).group(1)))
        raise spice.MeasureFailed(f"deck {deck.name}: measurement delay_pin_rise50_line20 missing")

    monkeypatch.setattr(spice, "run", never_crosses)
    with pytest.raises(reference.DriverDeckError, match="after 3 reruns") as caught:
        reference.run("inv_2", "tt", 27.0, 300.0, Thresholds(), technology.read())
    print(caught.value)
    print(f"stops {[f'{stop * 1e9:.3f} ns' for stop in stops]}")
    assert len(stops) == 1 + reference.RERUNS
    assert [stop / stops[0] for stop in stops] == pytest.approx([1, 2, 4, 8], rel=1e-5)
    assert f"wire driver inv_2 tt 27C 300um, stop {stops[-1] * 1e9:.4g} ns" in str(caught.value)

    # a later success is read from its own deck
    calls = []

    def second_time(deck, folder=None):
        calls.append(deck)
        if len(calls) == 1:
            raise spice.MeasureFailed(f"deck {deck.name}: a measurement failed")
        return spice.Result(deck, Path("."), measures={key: 1e-11 for key in deck.measures})

    monkeypatch.setattr(spice, "run", second_time)
    found = reference.run("inv_2", "tt", 27.0, 300.0, Thresholds(), technology.read())
    assert found.plan.deck is calls[-1] and found.plan.stop == pytest.approx(2 * stops[0])


def test_inv_2_at_100um(build):
    found = reference.run("inv_2", "tt", 27.0, 100.0, liberty.thresholds(), technology.read(), build=build)
    assert not found.cached and len(found.circuits) == 18
    for name, timing in found.circuits.items():
        sinks = ", ".join(f"{sink} {value.delay * 1e12:.1f}" for sink, value in timing.sinks.items())
        print(f"{name}: pin {timing.pin.delay * 1e12:.1f} ps, slew {timing.pin.slew * 1e12:.1f} ps; sinks {sinks}")
        assert 0 < timing.pin.delay and timing.pin.slew > 0
        for value in timing.sinks.values():
            assert timing.pin.delay < value.delay and value.slew > 0


def test_sink_slew_and_delay_against_the_waveform(build):
    # read one sink's waveform back from an ngspice table and take its delay and slew by hand
    thresholds = liberty.thresholds()
    plan = reference.deck("inv_2", "tt", 27.0, 1000.0, thresholds, technology.read(), shapes=("line20",))
    circuit = next(c for c in plan.circuits if c.name == "fall150_line20")
    sink = circuit.tree.sinks[0]
    node = f"{circuit.name}_n{sink.node}"
    control = (f".control\nrun\nset wr_vecnames\nset wr_singlescale\noption numdgt=10\n"
               f"wrdata sink.txt v({circuit.name}_in) v({node})\n.endc\n.end\n")
    deck = spice.Deck(plan.deck.name + " with table", plan.deck.text.replace(".end\n", control),
                      tables=("sink.txt",), measures=plan.deck.measures)
    result = spice.run(deck, build)
    found = reference.read(plan, result.measures)
    table = result.tables["sink.txt"]
    time, source, volts = (table[name] for name in ("time", f"v({circuit.name}_in)", f"v({node})"))

    def crossing(values, level):
        for k in range(1, len(values)):
            if (values[k - 1] - level) * (values[k] - level) <= 0 and values[k] != values[k - 1]:
                return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])
        raise AssertionError(f"no crossing of {level} V")

    vdd = plan.vdd
    delay = crossing(volts, vdd * thresholds.output_rise) - crossing(source, vdd * thresholds.input_fall)
    slew = (crossing(volts, vdd * thresholds.slew_upper_rise) - crossing(volts, vdd * thresholds.slew_lower_rise)) \
        / thresholds.slew_derate
    measured = found.circuits[circuit.name].sinks[sink.name]
    print(f"sink delay {measured.delay * 1e12:.3f} ps against {delay * 1e12:.3f} ps from the table, "
          f"slew {measured.slew * 1e12:.3f} ps against {slew * 1e12:.3f} ps")
    assert measured.delay == pytest.approx(delay, abs=0.2e-12)
    assert measured.slew == pytest.approx(slew, abs=0.2e-12)


def test_deck_text_does_not_follow_the_project_folder(tmp_path, monkeypatch):
    # A fault copy of the project reads the reference decks from its copied cache only while the
    # deck text names no folder of the project.
    texts = []
    for place in ("first", "second"):
        monkeypatch.setenv("LEANTRACE_BUILD", str(tmp_path / place / "build"))
        texts.append(bench("mux2_1").deck.text)
    print(f"{len(texts[0].splitlines())} lines, equal in both folders: {texts[0] == texts[1]}")
    assert texts[0] == texts[1]
    assert str(tmp_path) not in texts[0]
