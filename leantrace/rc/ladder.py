"""ngspice reference of the wire alone"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from leantrace import spice
from leantrace.rc import moments, technology, trees
from leantrace.rc.trees import RCTree
from leantrace.sta.liberty import Thresholds

DRIVE_OHM = 1500.0
VDD = 1.8
SLEWS_S = (50e-12, 150e-12, 400e-12)
STEP_EDGE_S = 0.1e-12

# The stop time is the longest ramp plus ten Elmore delays of the slowest sink behind the drive,
# long after every sink has passed its upper slew threshold. Every copy shares one maximum step of
# 1/2000 of the stop time. Against a step four times finer every delay and slew of every tree and
# length moved by less than 0.01 ps (most at line_buf8 2000 um, the pin under the 150 ps ramp).
SETTLE_ELMORES = 10.0
MAX_STEP_SHARE = 1 / 2000


class LadderError(spice.SpiceError):
    """A ladder deck whose measurements cannot be read."""


@dataclass(frozen=True)
class Stimulus:
    """A rising straight ramp at the source. slew is its Liberty slew, None for the step."""
    name: str
    slew: float | None
    full: float


@dataclass(frozen=True)
class Timing:
    """From the source's input threshold crossing to the node's output threshold crossing, and the
    node's Liberty slew, seconds."""
    delay: float
    slew: float


@dataclass(frozen=True)
class Ladder:
    deck: spice.Deck
    tree: RCTree
    loads: dict[str, float]
    stimuli: tuple[Stimulus, ...]
    thresholds: Thresholds
    vdd: float
    step: float
    stop: float


@dataclass(frozen=True)
class Reference:
    """ngspice figures by stimulus name: the driver pin delay, and each sink's timing by pin name."""
    ladder: Ladder
    pin: dict[str, float]
    sinks: dict[str, dict[str, Timing]]
    cached: bool


def stimuli(thresholds: Thresholds) -> tuple[Stimulus, ...]:
    # Rising edges only. The ladder is linear, so a falling input gives the same delays and slews.
    ramps = tuple(Stimulus(f"ramp{round(slew * 1e12)}", slew, thresholds.full_ramp(slew, True))
                  for slew in SLEWS_S)
    return ramps + (Stimulus("step", None, STEP_EDGE_S),)


def settle_time(tree: RCTree, loads: dict[str, float]) -> float:
    """The slowest sink's Elmore delay with the drive resistance."""
    loaded = tree.with_loads(loads)
    if not tree.sinks:
        raise LadderError(f"net {tree.net} has no sinks")
    wire = moments.elmore(loaded)
    return DRIVE_OHM * loaded.total_capacitance + max(float(wire[sink.node]) for sink in tree.sinks)


def _label(name: str) -> str:
    return re.sub(r"\W", "_", name).lower()


def _node(stimulus: Stimulus, node: int) -> str:
    return f"{stimulus.name}_n{node}"


def _copy(tree: RCTree, loads: dict[str, float], stimulus: Stimulus, vdd: float) -> str:
    name = stimulus.name
    lines = [
        f"* {name}",
        f"v_{name} {name}_in 0 pwl(0 0 {stimulus.full:.9g} {vdd:.9g})",
        f"r_{name}_drive {name}_in {_node(stimulus, 0)} {DRIVE_OHM:.9g}",
    ]
    for node in range(1, len(tree.names)):
        lines.append(f"r_{name}_{node} {_node(stimulus, int(tree.parent[node]))} {_node(stimulus, node)} "
                     f"{tree.resistance[node]:.9g}")
    for node in range(len(tree.names)):
        if tree.capacitance[node] > 0:
            lines.append(f"c_{name}_{node} {_node(stimulus, node)} 0 {tree.capacitance[node]:.9g}")
    for sink in tree.sinks:
        if loads.get(sink.name, 0.0) > 0:
            lines.append(f"cl_{name}_{_label(sink.instance)} {_node(stimulus, sink.node)} 0 "
                         f"{loads[sink.name]:.9g}")
    return "\n".join(lines)


def _names(stimulus: Stimulus, sink: trees.Sink | None) -> tuple[str, str]:
    where = "pin" if sink is None else _label(sink.name)
    return f"delay_{where}_{stimulus.name}", f"slew_{where}_{stimulus.name}"


def _measures(tree: RCTree, stimulus: Stimulus, thresholds: Thresholds, vdd: float) -> tuple[list[str], list[str]]:
    source = f"v({stimulus.name}_in)"
    start = f"trig {source} val={vdd * thresholds.input_rise:.9g} rise=1"
    lower, upper = vdd * thresholds.slew_lower_rise, vdd * thresholds.slew_upper_rise
    crossing = vdd * thresholds.output_rise
    delay, _ = _names(stimulus, None)
    pin = f"v({_node(stimulus, 0)})"
    lines = [f".measure tran {delay} {start} targ {pin} val={crossing:.9g} rise=1"]
    names = [delay]
    for sink in tree.sinks:
        node = f"v({_node(stimulus, sink.node)})"
        delay, slew = _names(stimulus, sink)
        lines.append(f".measure tran {delay} {start} targ {node} val={crossing:.9g} rise=1")
        lines.append(f".measure tran {slew} trig {node} val={lower:.9g} rise=1 targ {node} val={upper:.9g} rise=1")
        names += [delay, slew]
    return lines, names


def ladder_deck(tree: RCTree, loads: dict[str, float], thresholds: Thresholds, vdd: float = VDD,
                step_share: float = MAX_STEP_SHARE) -> Ladder:
    """One deck holding a copy of the full ladder for every stimulus, each from its own source
    through the drive resistance, with the sink pin loads as grounded capacitors."""
    if not vdd > 0:
        raise LadderError(f"supply {vdd!r} V must be positive")
    if not 0 < step_share <= 0.01:
        raise LadderError(f"maximum step share {step_share!r} must lie in (0, 0.01]")
    unknown = set(loads) - {sink.name for sink in tree.sinks}
    if unknown:
        raise LadderError(f"net {tree.net} has no sink pin {', '.join(sorted(unknown))}")
    invalid = [name for name, value in loads.items() if not (math.isfinite(value) and value >= 0)]
    if invalid:
        raise LadderError(f"net {tree.net}: load at {', '.join(invalid)} must be a capacitance of 0 F or more")
    plan = stimuli(thresholds)
    stop = max(stimulus.full for stimulus in plan) + SETTLE_ELMORES * settle_time(tree, loads)
    step = stop * step_share

    # write one ladder copy and its measures a stimulus
    copies, measures, names = [], [], []
    for stimulus in plan:
        copies.append(_copy(tree, loads, stimulus, vdd))
        lines, found = _measures(tree, stimulus, thresholds, vdd)
        measures += lines
        names += found
    length = f"{tree.length_um:g}um"
    text = spice.render(
        "wire_ladder.sp",
        tree=tree.net,
        length_label=length,
        copies="\n\n".join(copies),
        step=f"{step:.6g}",
        stop=f"{stop:.6g}",
        max_step=f"{step:.6g}",
        measures="\n".join(measures))
    name = f"wire ladder {tree.net} {length}, max step {step * 1e12:.4g} ps"
    deck = spice.Deck(name, text, measures=tuple(names))
    return Ladder(deck, tree, dict(loads), plan, thresholds, vdd, step, stop)


def read(ladder: Ladder, measures: dict[str, float], cached: bool = False) -> Reference:
    """The figures of a run, or a LadderError naming the deck."""
    name = ladder.deck.name

    def value(key: str) -> float:
        if key not in measures:
            raise LadderError(f"deck {name}: measurement {key} missing")
        number = measures[key]
        if not math.isfinite(number):
            raise LadderError(f"deck {name}: measurement {key} is {number}")
        return number

    pin, sinks = {}, {}
    for stimulus in ladder.stimuli:
        delay, _ = _names(stimulus, None)
        pin[stimulus.name] = value(delay)
        sinks[stimulus.name] = {}
        for sink in ladder.tree.sinks:
            delay, slew = _names(stimulus, sink)
            width = value(slew)
            if not width > 0:
                raise LadderError(f"deck {name}: measurement {slew} is {width:g} s, not positive")
            sinks[stimulus.name][sink.name] = Timing(value(delay), width / ladder.thresholds.slew_derate)
    return Reference(ladder, pin, sinks, cached)


def simulate(ladder: Ladder, build: Path | None = None) -> Reference:
    result = spice.run(ladder.deck, build)
    return read(ladder, result.measures, result.cached)


def run(tree_name: str, length_um: float, loads: dict[str, float], thresholds: Thresholds,
        layer: technology.Layer | None = None, build: Path | None = None,
        step_share: float = MAX_STEP_SHARE) -> Reference:
    """The reference for one study tree and length, built from the tree's definition."""
    layer = layer or technology.read()
    tree = trees.build(tree_name, length_um, layer.ohm_per_um, layer.farad_per_um)
    return simulate(ladder_deck(tree, loads, thresholds, step_share=step_share), build)
