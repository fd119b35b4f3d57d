"""ngspice of whole paths"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from leantrace import cells as kit_cells, spice
from leantrace.liberty import cells as library_cells
from leantrace.liberty.characterise import (EDGE_START_S, INPUT_SHARE, MAX_STEP_S, OUTPUT_SHARE, SLEW_HIGH,
                                            SLEW_LOW, STEP_S, Corner, ramp, transistors)
from leantrace.paths.netlist import Instance, Netlist
from leantrace.paths.timing import INPUT_SLEW_PS, OUTPUT_LOAD_FF, StaPath
from leantrace.rc.trees import RCTree

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
OPPOSITE = {"rise": "fall", "fall": "rise"}
# Circuits are packed into decks of at most this many transistors, since ngspice's time a step
# grows faster than the circuit past about a thousand.
DECK_TRANSISTORS = 400
# The run lasts the ramp and one and a half of OpenSTA's path delays, and a nanosecond more.
# A path that ngspice finds slower than that fails its measurement, so it is never passed.
STOP_SHARE = 1.5
STOP_MARGIN_S = 1e-9
SETTLED_SHARE = 0.1
# a pin with two arcs (mux2_1 S) loads a net off the path in the positive sense
OFF_PATH_SENSE = "positive_unate"


class PathDeckError(spice.SpiceError):
    """A path that cannot be built as a circuit or whose run gives no true delay."""


@dataclass
class Circuit:
    number: int
    path: StaPath
    lines: list[str]
    measures: list[str]
    saved: list[str]
    transistors: int
    cells: set[str]
    stop: float


@dataclass(frozen=True)
class Timing:
    """ngspice's delay of one path and edge, from the launch's 50% crossing to each pin's own."""
    path: StaPath
    delay: float
    arrivals: tuple[float, ...]
    slews: tuple[float, ...]


@dataclass
class Plan:
    deck: spice.Deck
    circuits: list[Circuit] = field(default_factory=list)


def _short(cell: str) -> str:
    return cell.removeprefix(kit_cells.PREFIX)


def _state(side_states: dict, cell: str, pin: str, sense: str, edge: str) -> dict[str, int]:
    try:
        return dict(side_states[cell][pin][sense][edge])
    except KeyError:
        raise PathDeckError(f"the side states hold no {cell} pin {pin} {sense} with the output {edge}") from None


def _instance(name: str, cell: str, nets: dict[str, str]) -> str:
    described = library_cells.cell(_short(cell))
    missing = [port for port in described.ports if port not in nets]
    if missing:
        raise PathDeckError(f"instance {name} ({cell}) leaves ports {', '.join(missing)} unconnected")
    return f"{name} {' '.join(nets[port] for port in described.ports)} {cell}"


def _ties(cell: str, driven: str, state: dict[str, int]) -> dict[str, str]:
    described = library_cells.cell(_short(cell))
    others = [pin for pin in described.inputs if pin != driven]
    if sorted(state) != sorted(others):
        raise PathDeckError(f"{cell} pin {driven}: side state {state} must set exactly {', '.join(others) or 'nothing'}")
    return {pin: "vdd" if level else "0" for pin, level in state.items()}


def _tied(instance: Instance, state: dict[str, int], pin: str) -> None:
    """The side state that the circuit ties must be the level of each input the design ties."""
    for tied, level in instance.ties.items():
        if state.get(tied) != level:
            raise PathDeckError(f"instance {instance.name} ties {tied} to {level}, but the side state of its pin "
                                f"{pin} sets {tied} to {state.get(tied)}")


def _node(circuit: int, net: int, index: int) -> str:
    return f"n{circuit}_{net}_{index}"


def _ladder(tree: RCTree, name: str, node: Callable[[int], str]) -> list[str]:
    lines = [f"r{name}_{index} {node(int(tree.parent[index]))} {node(index)} {tree.resistance[index]:.9g}"
             for index in range(1, len(tree.names))]
    lines += [f"c{name}_{index} {node(index)} 0 {tree.capacitance[index]:.9g}"
              for index in range(len(tree.names)) if tree.capacitance[index] > 0]
    return lines


def _placed(netlist: Netlist, side_states: dict, cell: str, instance: str, pin: str, edge: str
            ) -> tuple[dict[str, int], str]:
    """The side state of a cell off the path whose pin sees the edge, and its output's edge."""
    senses = side_states.get(cell, {}).get(pin, {})
    sense = next(iter(senses)) if len(senses) == 1 else OFF_PATH_SENSE
    output_edge = edge if sense == "positive_unate" else OPPOSITE[edge]
    state = _state(side_states, cell, pin, sense, output_edge)
    _tied(netlist.instance(instance), state, pin)
    return state, output_edge


def circuit(number: int, path: StaPath, netlist: Netlist, built: dict[str, RCTree], side_states: dict,
            vdd: float, load_ff: float = OUTPUT_LOAD_FF) -> Circuit:
    """The cells of one path at its side states, every net on it as its full ladder, the sinks off
    the path as kit cells that drive the ladders of their own nets, whose sinks are kit cells with
    free outputs, and the launching ramp at the input port."""
    k = number
    stages = list(zip(path.pins[1:-1:2], path.pins[2:-1:2]))
    nets = [path.start]
    for entry, exit_ in stages:
        instance, pin = entry.pin.split("/")
        if netlist.instance(instance).pins[pin] != nets[-1]:
            raise PathDeckError(f"path pin {entry.pin} is not on net {nets[-1]}")
        nets.append(netlist.instance(instance).pins[exit_.pin.split("/")[1]])
    if path.end not in [pin.pin for pin in netlist.nets[nets[-1]].sinks if pin.is_port]:
        raise PathDeckError(f"output {path.end} is not on the last net {nets[-1]} of the path")

    lines: list[str] = [f"* circuit {k}: {path.launch} launch, {' '.join(path.key)}"]
    cells_used: set[str] = set()
    count = 0
    free = 0
    sink_node: dict[tuple[int, str], str] = {}
    end_node = ""
    load = load_ff * 1e-15

    # write each net as its ladder and place its sinks off the path
    for j, name in enumerate(nets):
        tree = built[name]

        def node(index: int) -> str:
            return _node(k, j, index)

        lines += _ladder(tree, f"{k}n{j}", node)
        edge = path.pins[2 * j].edge
        on_path = stages[j][0].pin if j < len(stages) else path.end
        for sink in tree.sinks:
            where = node(sink.node)
            pin_name = f"{sink.instance}/{sink.pin}" if sink.pin else sink.instance
            if not sink.pin:
                if load > 0:
                    lines.append(f"c{k}l{j}_{sink.node} {where} 0 {load:.6g}")
                if pin_name == on_path:
                    end_node = where
                continue
            if pin_name == on_path:
                sink_node[(j, pin_name)] = where
                continue
            state, output_edge = _placed(netlist, side_states, sink.cell, sink.instance, sink.pin, edge)
            described = library_cells.cell(_short(sink.cell))
            free += 1
            ports = {**SUPPLIES, **_ties(sink.cell, sink.pin, state), sink.pin: where,
                     described.output: f"g{k}_{free}_0"}
            lines.append(_instance(f"x{k}o{free}", sink.cell, ports))
            cells_used.add(sink.cell)
            count += transistors(described)

            # the off-path cell drives its own net, whose sinks are loads with free outputs; an
            # output the design leaves open stays free
            own_net = netlist.instance(sink.instance).pins.get(described.output)
            if own_net is None:
                continue
            own = built[own_net]

            def own_node(index: int, free: int = free) -> str:
                return f"g{k}_{free}_{index}"

            lines += _ladder(own, f"{k}g{free}", own_node)
            for later, far in enumerate(own.sinks, start=1):
                if not far.pin:
                    if load > 0:
                        lines.append(f"c{k}p{free}_{far.node} {own_node(far.node)} 0 {load:.6g}")
                    continue
                far_state, _ = _placed(netlist, side_states, far.cell, far.instance, far.pin, output_edge)
                far_cell = library_cells.cell(_short(far.cell))
                far_ports = {**SUPPLIES, **_ties(far.cell, far.pin, far_state), far.pin: own_node(far.node),
                             far_cell.output: f"f{k}_{free}_{later}"}
                lines.append(_instance(f"x{k}q{free}_{later}", far.cell, far_ports))
                cells_used.add(far.cell)
                count += transistors(far_cell)
    if not end_node:
        raise PathDeckError(f"net {nets[-1]} has no sink at output {path.end}")

    # place the cells of the path at their side states
    for j, (entry, exit_) in enumerate(stages):
        instance, pin = entry.pin.split("/")
        cell = netlist.instance(instance).cell
        sense = "positive_unate" if entry.edge == exit_.edge else "negative_unate"
        state = _state(side_states, cell, pin, sense, exit_.edge)
        _tied(netlist.instance(instance), state, pin)
        described = library_cells.cell(_short(cell))
        ports = {**SUPPLIES, **_ties(cell, pin, state), pin: sink_node[(j, entry.pin)],
                 described.output: _node(k, j + 1, 0)}
        lines.append(_instance(f"x{k}p{j + 1}", cell, ports))
        cells_used.add(cell)
        count += transistors(described)

    # drive the input port with the ramp OpenSTA was given
    full = ramp(INPUT_SLEW_PS * 1e-12)
    low, high = (0.0, vdd) if path.launch == "rise" else (vdd, 0.0)
    source = _node(k, 0, 0)
    lines.append(f"v{k} {source} 0 pwl(0 {low:g} {EDGE_START_S:.6g} {low:g} {EDGE_START_S + full:.6g} {high:g})")
    stop = EDGE_START_S + full + STOP_SHARE * path.delay_ps * 1e-12 + STOP_MARGIN_S

    # measure the arrival and slew at every pin, and the endpoint's level at the end
    nodes = [source]
    for j, (entry, exit_) in enumerate(stages):
        nodes += [sink_node[(j, entry.pin)], _node(k, j + 1, 0)]
    nodes.append(end_node)
    half = INPUT_SHARE * vdd
    measures = []
    for row, (pin, where) in enumerate(zip(path.pins, nodes)):
        if row:
            measures.append(f".measure tran a{k}_{row} trig v({source}) val={half:.6g} {path.launch}=1 "
                            f"targ v({where}) val={OUTPUT_SHARE * vdd:.6g} {pin.edge}=1")
        start, end = (SLEW_LOW * vdd, SLEW_HIGH * vdd) if pin.edge == "rise" else (SLEW_HIGH * vdd, SLEW_LOW * vdd)
        measures.append(f".measure tran w{k}_{row} trig v({where}) val={start:.6g} {pin.edge}=1 "
                        f"targ v({where}) val={end:.6g} {pin.edge}=1")
    measures.append(f".measure tran s{k} find v({end_node}) at={stop - EDGE_START_S / 2:.9g}")
    return Circuit(k, path, lines, measures, [f"v({where})" for where in nodes], count, cells_used, stop)


def plans(paths: Sequence[StaPath], netlist: Netlist, built: dict[str, RCTree], side_states: dict,
          corner: Corner, header: str | None = None, load_ff: float = OUTPUT_LOAD_FF) -> list[Plan]:
    """Decks of at most DECK_TRANSISTORS transistors, circuits of like length together."""
    circuits = [circuit(number, path, netlist, built, side_states, corner.vdd, load_ff)
                for number, path in enumerate(paths, start=1)]
    groups: list[list[Circuit]] = []
    for item in sorted(circuits, key=lambda entry: (entry.stop, entry.number)):
        if groups and sum(entry.transistors for entry in groups[-1]) + item.transistors <= DECK_TRANSISTORS:
            groups[-1].append(item)
        else:
            groups.append([item])
    found = []
    for number, group in enumerate(groups, start=1):
        used = sorted(set().union(*(entry.cells for entry in group)))
        stop = max(entry.stop for entry in group)
        text = spice.render(
            "path_delay.sp", design=netlist.design, corner=corner.name, count=str(len(group)),
            models=spice.model_lines(corner.process, corner.temp, header),
            subcircuits="\n".join(kit_cells.netlist(_short(cell)) for cell in used),
            vdd=f"{corner.vdd:g}",
            circuits="\n".join(line for entry in group for line in entry.lines),
            step=f"{STEP_S:g}", stop=f"{stop:.9g}", max_step=f"{MAX_STEP_S:g}",
            save=".save " + " ".join(saved for entry in group for saved in entry.saved),
            measures="\n".join(line for entry in group for line in entry.measures))
        name = f"paths {netlist.design} {corner.name} deck {number} of {len(groups)} ({len(group)} circuits)"
        found.append(Plan(spice.Deck(name, text), group))
    return found


def read(plan: Plan, measures: dict[str, float], vdd: float) -> list[Timing]:
    """The delays of a deck's circuits, refused when a measure is missing or the endpoint never settles."""
    def value(name: str) -> float:
        if name not in measures or not math.isfinite(measures[name]):
            raise PathDeckError(f"deck {plan.deck.name}: measurement {name} is missing")
        return measures[name]

    found = []
    for item in plan.circuits:
        k, path = item.number, item.path
        level = value(f"s{k}")
        high = path.pins[-1].edge == "rise"
        if (high and level < (1 - SETTLED_SHARE) * vdd) or (not high and level > SETTLED_SHARE * vdd):
            raise PathDeckError(f"deck {plan.deck.name}: circuit {k} ({path.launch} launch from {path.start} to "
                                 f"{path.end}) ends at {level:.4g} V, not settled {path.pins[-1].edge}")
        arrivals = tuple([0.0] + [value(f"a{k}_{row}") for row in range(1, len(path.pins))])
        slews = tuple(value(f"w{k}_{row}") for row in range(len(path.pins)))
        if not arrivals[-1] > 0:
            raise PathDeckError(f"deck {plan.deck.name}: circuit {k} has a path delay of {arrivals[-1]:g} s")
        found.append(Timing(path, arrivals[-1], arrivals, slews))
    return found


def run(plan: Plan, vdd: float, build: Path | None = None) -> list[Timing]:
    result = spice.run(plan.deck, build)
    return read(plan, result.measures, vdd)
