"""ngspice reference of driver and wire"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from leantrace import cells, spice
from leantrace.drivers import drivers, pins
from leantrace.sta.liberty import Thresholds
from leantrace.rc import moments, technology, trees
from leantrace.rc.ladder import SLEWS_S, Timing, _label
from leantrace.rc.trees import RCTree

VDD = 1.8
EDGES = ("rise", "fall")
TREES = tuple(trees.SHAPES)
TIES = {0: "vgnd", 1: "vpwr"}
OPPOSITE = {"rise": "fall", "fall": "rise"}

# The stop time is the longest ramp plus ten Elmore delays of the slowest sink behind 10 kohm, with
# 10 fF on every sink pin. The last crossing of any study driver came at 0.25 of it at tt 27 C and
# at 0.32 of it at ss -40 C (a21oi_1 at 2000 um). A run that still misses a crossing is repeated
# with the stop time doubled.
GENEROUS_DRIVE_OHM = 10e3
GENEROUS_PIN_F = 10e-15
SETTLE_ELMORES = 10.0

# Every circuit shares one maximum step of 1/4000 of the stop time. Against a step four times finer,
# inv_2 at tt 27 C and 2000 um moved by at most 0.08 ps (the 722 ps sink3 delay of fall50_branch3),
# and the other drivers by no more. A share of 1/2000 moved the same delay by 0.31 ps.
MAX_STEP_SHARE = 1 / 4000
RERUNS = 3


class DriverDeckError(spice.SpiceError):
    """A driver deck that cannot be built, or whose measurements cannot be read."""


@dataclass(frozen=True)
class Circuit:
    """One tree behind the driver under one input edge. slew is the input's Liberty slew and full
    its 0 to 100% ramp time, seconds. output is the edge at the driver pin."""
    edge: str
    slew: float
    full: float
    output: str
    tree: RCTree

    @property
    def name(self) -> str:
        return f"{self.edge}{round(self.slew * 1e12)}_{self.tree.net}"


@dataclass(frozen=True)
class DriverDeck:
    deck: spice.Deck
    driver: drivers.Driver
    process: str
    temp: float
    length_um: float
    circuits: tuple[Circuit, ...]
    thresholds: Thresholds
    vdd: float
    step: float
    stop: float


@dataclass(frozen=True)
class CircuitTiming:
    """The driver pin's timing and each sink's by pin name (sink1:A)."""
    circuit: Circuit
    pin: Timing
    sinks: dict[str, Timing]


@dataclass(frozen=True)
class DriverReference:
    """ngspice figures of one driver deck, by circuit name (rise50_line20)."""
    plan: DriverDeck
    circuits: dict[str, CircuitTiming]
    cached: bool

    def at(self, edge: str, slew: float, tree: str) -> CircuitTiming:
        name = f"{edge}{round(slew * 1e12)}_{tree}"
        if name not in self.circuits:
            raise DriverDeckError(f"deck {self.plan.deck.name} holds no circuit {name}; it holds "
                                  f"{', '.join(self.circuits)}")
        return self.circuits[name]


def resolve(driver: drivers.Driver | str) -> drivers.Driver:
    if isinstance(driver, drivers.Driver):
        return driver
    try:
        return drivers.driver(driver)
    except drivers.DriverError as error:
        raise DriverDeckError(str(error)) from None


def ports(cell: str, netlist: str) -> list[str]:
    """Port names in the order of the cell's .subckt line."""
    header = next((line for line in netlist.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None:
        raise DriverDeckError(f"netlist of {cell} holds no .subckt line")
    return header.split()[2:]


def _instance(name: str, cell: str, order: list[str], nodes: dict[str, str]) -> str:
    unknown = sorted(set(nodes) - set(order))
    if unknown:
        raise DriverDeckError(f"{cell} has no port {', '.join(unknown)}")
    loose = [port for port in order if port not in nodes]
    if loose:
        raise DriverDeckError(f"{cell} has ports {', '.join(loose)} that the driver deck does not connect")
    return f"{name} {' '.join(nodes[port] for port in order)} {cells.full_name(cell)}"


def driver_nodes(driver: drivers.Driver, node_in: str, node_out: str) -> dict[str, str]:
    """Driver ports: input and output, side inputs on a supply, supplies."""
    nodes = dict(pins.SUPPLIES)
    for pin, node in [(driver.input, node_in), (driver.output, node_out)] + [
            (pin, TIES.get(value)) for pin, value in driver.ties]:
        if node is None:
            raise DriverDeckError(f"driver {driver.name}: side input {pin} must be tied to 0 or 1")
        if pin in nodes:
            raise DriverDeckError(f"driver {driver.name}: pin {pin} is connected twice")
        nodes[pin] = node
    return nodes


def make_circuits(thresholds: Thresholds, driver: drivers.Driver, shapes: Sequence[str], length_um: float,
                  layer: technology.Layer) -> tuple[Circuit, ...]:
    """Circuits by input edge, then input slew, then tree."""
    built = [trees.build(shape, length_um, layer.ohm_per_um, layer.farad_per_um) for shape in shapes]
    circuits = []
    for edge in EDGES:
        output = OPPOSITE[edge] if driver.inverting else edge
        for slew in SLEWS_S:
            full = thresholds.full_ramp(slew, edge == "rise")
            circuits += [Circuit(edge, slew, full, output, tree) for tree in built]
    return tuple(circuits)


def settle_time(tree: RCTree) -> float:
    """The slowest sink's Elmore delay behind the generous drive and pin loads."""
    loaded = tree.with_loads({sink.name: GENEROUS_PIN_F for sink in tree.sinks})
    wire = moments.elmore(loaded)
    return GENEROUS_DRIVE_OHM * loaded.total_capacitance + max(float(wire[sink.node]) for sink in tree.sinks)


def _node(label: str, node: int) -> str:
    return f"{label}_n{node}"


def circuit_text(driver: drivers.Driver, circuit: Circuit, label: str, order: dict[str, list[str]],
                 vdd: float) -> str:
    tree = circuit.tree
    start, end = (0.0, vdd) if circuit.edge == "rise" else (vdd, 0.0)
    nodes = driver_nodes(driver, f"{label}_in", _node(label, 0))
    lines = [
        f"* {label}",
        f"v_{label} {label}_in 0 pwl(0 {start:.9g} {circuit.full:.9g} {end:.9g})",
        _instance(f"x_{label}_driver", driver.cell, order[driver.cell], nodes),
    ]

    # write the ladder
    for node in range(1, len(tree.names)):
        lines.append(f"r_{label}_{node} {_node(label, int(tree.parent[node]))} {_node(label, node)} "
                     f"{tree.resistance[node]:.9g}")
    for node in range(len(tree.names)):
        if tree.capacitance[node] > 0:
            lines.append(f"c_{label}_{node} {_node(label, node)} 0 {tree.capacitance[node]:.9g}")

    # place the sink cells, outputs unloaded
    for sink in tree.sinks:
        instance = _label(sink.instance)
        output = pins.CELLS[sink.cell][1]
        nodes = dict(pins.SUPPLIES, **{sink.pin: _node(label, sink.node), output: f"{label}_{instance}_out"})
        lines.append(_instance(f"x_{label}_{instance}", sink.cell, order[sink.cell], nodes))
    return "\n".join(lines)


def names(label: str, sink: trees.Sink | None) -> tuple[str, str]:
    where = "pin" if sink is None else _label(sink.name)
    return f"delay_{where}_{label}", f"slew_{where}_{label}"


def measure_lines(circuit: Circuit, label: str, thresholds: Thresholds, vdd: float) -> tuple[list[str], list[str]]:
    edge, output = circuit.edge, circuit.output
    start_share = thresholds.input_rise if edge == "rise" else thresholds.input_fall
    crossing = vdd * (thresholds.output_rise if output == "rise" else thresholds.output_fall)
    if output == "rise":
        first, last = vdd * thresholds.slew_lower_rise, vdd * thresholds.slew_upper_rise
    else:
        first, last = vdd * thresholds.slew_upper_fall, vdd * thresholds.slew_lower_fall
    start = f"trig v({label}_in) val={vdd * start_share:.9g} {edge}=1"

    lines, found = [], []
    for sink, node in [(None, 0)] + [(sink, sink.node) for sink in circuit.tree.sinks]:
        voltage = f"v({_node(label, node)})"
        delay, slew = names(label, sink)
        lines.append(f".measure tran {delay} {start} targ {voltage} val={crossing:.9g} {output}=1")
        lines.append(f".measure tran {slew} trig {voltage} val={first:.9g} {output}=1 "
                     f"targ {voltage} val={last:.9g} {output}=1")
        found += [delay, slew]
    return lines, found


def deck(driver: drivers.Driver | str, process: str, temp: float, length_um: float, thresholds: Thresholds,
         layer: technology.Layer, vdd: float = VDD, header: str | None = None, stop: float | None = None,
         shapes: Sequence[str] = TREES, step_share: float = MAX_STEP_SHARE) -> DriverDeck:
    """One deck holding a circuit for every input edge, input slew and tree: the driver cell from
    its own ideal source, the tree's full ladder on its output and a kit cell at every sink."""
    # check the request
    driver = resolve(driver)
    if not (math.isfinite(vdd) and vdd > 0):
        raise DriverDeckError(f"supply {vdd!r} V must be positive")
    if not (math.isfinite(length_um) and length_um > 0):
        raise DriverDeckError(f"wire length {length_um!r} um must be positive")
    if not math.isfinite(temp):
        raise DriverDeckError(f"temperature {temp!r} C must be a number")
    if not shapes:
        raise DriverDeckError("a driver deck needs at least one tree")
    unknown = [shape for shape in shapes if shape not in trees.SHAPES]
    if unknown:
        raise DriverDeckError(f"unknown tree {', '.join(unknown)}; the study holds {', '.join(TREES)}")
    if not 0 < step_share <= 0.01:
        raise DriverDeckError(f"maximum step share {step_share!r} must lie in (0, 0.01]")

    # pick the stop time unless a rerun gives it
    circuits = make_circuits(thresholds, driver, shapes, length_um, layer)
    if stop is None:
        stop = (max(circuit.full for circuit in circuits)
                + SETTLE_ELMORES * max(settle_time(circuit.tree) for circuit in circuits))
    if not (math.isfinite(stop) and stop > 0):
        raise DriverDeckError(f"stop time {stop!r} s must be positive")
    step = stop * step_share

    # inline each cell once, then one circuit and its measures at a time
    used = sorted({driver.cell} | {sink.cell for circuit in circuits for sink in circuit.tree.sinks})
    netlists = {cell: cells.netlist(cell) for cell in used}
    order = {cell: ports(cell, text) for cell, text in netlists.items()}
    texts, measures, found = [], [], []
    for circuit in circuits:
        texts.append(circuit_text(driver, circuit, circuit.name, order, vdd))
        lines, keys = measure_lines(circuit, circuit.name, thresholds, vdd)
        measures += lines
        found += keys

    length = f"{length_um:g}um"
    text = spice.render(
        "wire_driver.sp",
        driver=driver.name,
        process=process,
        temp_label=f"{temp:g}C",
        vdd_label=f"{vdd:g}V",
        length_label=length,
        models=spice.model_lines(process, temp, header),
        cells="".join(netlists.values()),
        vdd=f"{vdd:g}",
        circuits="\n\n".join(texts),
        step=f"{step:.6g}",
        stop=f"{stop:.6g}",
        max_step=f"{step:.6g}",
        measures="\n".join(measures))
    name = f"wire driver {driver.name} {process} {temp:g}C {length}, stop {stop * 1e9:.4g} ns"
    return DriverDeck(spice.Deck(name, text, measures=tuple(found)), driver, process, temp, length_um,
                      circuits, thresholds, vdd, step, stop)


def read(plan: DriverDeck, measures: dict[str, float], cached: bool = False) -> DriverReference:
    """The figures of a run, or a DriverDeckError naming the deck."""
    name = plan.deck.name

    def value(key: str) -> float:
        if key not in measures:
            raise DriverDeckError(f"deck {name}: measurement {key} missing")
        number = measures[key]
        if not math.isfinite(number):
            raise DriverDeckError(f"deck {name}: measurement {key} is {number}")
        return number

    def timing(circuit: Circuit, sink: trees.Sink | None) -> Timing:
        delay, slew = names(circuit.name, sink)
        width = value(slew)
        if not width > 0:
            raise DriverDeckError(f"deck {name}: measurement {slew} is {width:g} s, not positive")
        return Timing(value(delay), width / plan.thresholds.slew_derate)

    found = {}
    for circuit in plan.circuits:
        sinks = {sink.name: timing(circuit, sink) for sink in circuit.tree.sinks}
        found[circuit.name] = CircuitTiming(circuit, timing(circuit, None), sinks)
    return DriverReference(plan, found, cached)


def run(driver: drivers.Driver | str, process: str, temp: float, length_um: float, thresholds: Thresholds,
        layer: technology.Layer, vdd: float = VDD, header: str | None = None, build: Path | None = None,
        shapes: Sequence[str] = TREES, step_share: float = MAX_STEP_SHARE) -> DriverReference:
    """Run the deck, doubling the stop time after a measurement that never crossed."""
    stop, failure = None, None
    for _ in range(RERUNS + 1):
        plan = deck(driver, process, temp, length_um, thresholds, layer, vdd, header, stop, shapes, step_share)
        try:
            result = spice.run(plan.deck, build)
        except spice.MeasureFailed as error:
            failure = error
            stop = 2 * plan.stop
            continue
        return read(plan, result.measures, result.cached)
    raise DriverDeckError(f"deck {plan.deck.name}: a measurement still failed after {RERUNS} reruns, "
                          f"each with the stop time doubled; last {failure}") from failure
