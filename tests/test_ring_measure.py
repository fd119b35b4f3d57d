"""Ring period measurement tests"""

import re

import pytest

from leantrace import spice
from leantrace.ring import measure

PERIOD = 7e-9
NODES = measure.STAGES
STEP = 10 ** (1 / measure.SERIES_STEPS)


def check_deck(stop_periods):
    text = spice.render(
        "period_check.sp",
        period_label=f"{PERIOD * 1e9:g} ns stop {stop_periods:g} periods",
        node="n0",
        half="0.9",
        frequency=f"{1 / PERIOD:.6g}",
        step=f"{PERIOD / 1000:.6g}",
        stop=f"{stop_periods * PERIOD:.6g}",
        measures=measure.period_lines("n0", 0.9, measure.SETTLE_PERIODS * PERIOD))
    return spice.Deck(f"period check {stop_periods:g}", text, measures=measure.MEASURES)


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1].lower() == "x" and "__" in line]


def test_period_lines_on_known_sine(build):
    result = spice.run(check_deck(measure.STOP_PERIODS), build)
    period = result.measures["period"]
    print(f"sine of {PERIOD * 1e9:g} ns measured at {period * 1e9:.5f} ns")
    assert period == pytest.approx(PERIOD, rel=1e-3)


def test_too_few_crossings_fail(build):
    with pytest.raises(spice.MeasureFailed) as caught:
        spice.run(check_deck(1.05), build)
    print(f"1.05 periods of sine: {caught.value}")


def test_retry_gives_up_after_two_reruns(monkeypatch):
    decks = []

    def short_run(deck, build=None):
        decks.append(deck)
        raise spice.MeasureFailed(f"deck {deck.name}: measurement period missing from log /runs/x/run.log")

    monkeypatch.setattr(spice, "run", short_run)
    with pytest.raises(measure.RingError) as caught:
        measure.measure_period("tt", 1.8, 27, 21.3e-9)
    message = str(caught.value)
    print(f"{len(decks)} runs, then: {message}")
    assert len(decks) == 1 + measure.RERUNS == 3
    assert "tt 1.8 V 27 C" in message and "run.log" in message
    stops = [float(re.search(r"^\.tran \S+ (\S+)", deck.text, re.M).group(1)) for deck in decks]
    period = measure.deck_period(21.3e-9)
    assert stops == pytest.approx([1.2 * period, 2.2 * period, 3.2 * period], rel=1e-5)


def test_retry_succeeds_on_rerun(monkeypatch):
    calls = []

    def second_time(deck, build=None):
        calls.append(deck)
        if len(calls) == 1:
            raise spice.MeasureFailed(f"deck {deck.name}: a measurement failed ('Error: measure  "
                                      "period_end  when(WHEN) : out of interval'); log /runs/x/run.log")
        return spice.Result(deck, build, measures={"period": 21e-9}, cached=True)

    monkeypatch.setattr(spice, "run", second_time)
    run = measure.measure_period("tt", 1.8, 27, 21.3e-9)
    print(f"period {run.period_s:g} s after {run.retries} rerun, stop {run.stop_s:g} s")
    assert run.retries == 1 and len(calls) == 2
    assert run.stop_s == pytest.approx(2.2 * measure.deck_period(21.3e-9))


def test_other_errors_propagate(monkeypatch):
    calls = []

    def broken(deck, build=None):
        calls.append(deck)
        raise spice.SpiceError(f"deck {deck.name}: ngspice reported 'timestep too small'; log /x/run.log")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        measure.measure_period("ss", 1.2, -40, 101e-9)
    print(f"{len(calls)} run before the error propagated")
    assert len(calls) == 1


def test_ring_deck_shape():
    text = measure.deck("tt", 1.8, 27, 21.3e-9).text
    lines = text.splitlines()
    cells = instances(text)
    inverters = [cell for cell in cells if cell[-1] == measure.INVERTER]
    enables = [cell for cell in cells if cell[-1] == measure.ENABLE]
    print(f"{len(inverters)} inv_1 and {len(enables)} nor2_1 instances")
    assert len(inverters) == 122 + 123 * 3
    assert len(enables) == 1
    assert " m=" not in text.lower()
    assert lines[1].startswith("* ngspice-")
    assert ".param vdd" not in text.lower()
    assert text.count(f".subckt {measure.INVERTER} ") == 1
    assert text.count(f".subckt {measure.ENABLE} ") == 1

    # check every node drives four inputs and is driven once
    driven = {}
    inputs = {}
    for cell in cells:
        pins = cell[1:-1]
        output = pins[-1]
        driven[output] = driven.get(output, 0) + 1
        for pin in pins[:-5] if cell[-1] == measure.ENABLE else pins[:1]:
            inputs[pin] = inputs.get(pin, 0) + 1
    for k in range(NODES):
        assert driven[f"n{k}"] == 1
        assert inputs[f"n{k}"] == 4
    assert inputs["en"] == 1

    # check the start state holds one edge
    levels = dict(re.findall(r"^\.ic v\((n\d+)\)=(\S+)", text, re.M))
    assert len(levels) == NODES
    equal = [k for k in range(NODES) if levels[f"n{k}"] == levels[f"n{(k + 1) % NODES}"]]
    assert equal == [NODES - 1]


def test_deck_steady_within_one_step():
    top = 10 ** (-8 + 5 / measure.SERIES_STEPS)
    low = top / 1.03
    first = measure.deck("tt", 1.8, 27, low).text
    second = measure.deck("tt", 1.8, 27, low * 1.01).text
    above = measure.deck("tt", 1.8, 27, top * 1.01).text
    print(f"deck period {measure.deck_period(low) * 1e9:.4f} ns for {low * 1e9:.4f} and "
          f"{low * 1.01e9:.4f} ns, {measure.deck_period(top * 1.01) * 1e9:.4f} ns above")
    assert first == second
    assert above != first
    assert measure.deck_period(top) == pytest.approx(top, rel=1e-12)
    assert measure.deck_period(top * 1.01) == pytest.approx(top * STEP, rel=1e-12)


def test_signoff_header_replaces_models():
    header = "* tt temp=27\n.include /models/tt.spice\n.temp 27\n.param vdd=1.8\n"
    text = measure.deck("tt", 1.8, 27, 21.3e-9, header=header).text
    print("header deck starts: " + " | ".join(text.splitlines()[:5]))
    assert ".lib " not in text
    assert text.count(".param vdd") == 1
    assert "vpwr vpwr 0 dc 1.8" in text


def test_measured_node_first_rises_after_the_settle_time():
    # the edge starts at n0, so node k first switches about k / (2 STAGES) of a period in
    text = measure.deck("tt", 1.8, 27, 21.3e-9).text
    levels = dict(re.findall(r"^\.ic v\((n\d+)\)=(\S+)", text, re.M))
    index = int(measure.NODE.removeprefix("n"))
    first_switch = index / (2 * measure.STAGES)
    print(f"{measure.NODE} starts at {levels[measure.NODE]} V and first switches near {first_switch:.3f} periods, "
          f"after the settle time of {measure.SETTLE_PERIODS} periods")
    assert float(levels[measure.NODE]) == 0.0
    assert first_switch > 1.5 * measure.SETTLE_PERIODS
    assert first_switch + 1 < measure.STOP_PERIODS - 0.05
