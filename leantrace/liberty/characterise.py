"""Cell characterisation in ngspice"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leantrace import cells as kit_cells, spice
from leantrace.liberty.cells import Arc, Cell
from leantrace.sta.liberty import Thresholds

# the kit header's thresholds, as shares of the supply
INPUT_SHARE = 0.5
OUTPUT_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
THRESHOLDS = Thresholds(INPUT_SHARE, INPUT_SHARE, OUTPUT_SHARE, OUTPUT_SHARE, SLEW_LOW, SLEW_HIGH, SLEW_LOW, SLEW_HIGH,
                        1.0)

# time each edge: the input rises at the start of the first window and falls at the second's
EDGE_START_S = 0.1e-9
SETTLE_S = 10e-9
SETTLE_LOAD_F = 0.2e-12
STEP_S = 1e-12
# The step is set by ngspice's truncation error under gear integration at trtol 0.15 (the deck's
# .option line). The largest step bounds the quiet stretches, where the energy and charge
# integrals read the saved points: at 200 ps they missed by a third of inv_2's energy at its
# smallest load. Against a run with 1 ps steps the delays and slews agree within 0.6% and the
# energies within 1.3% (doc/liberty.md); fixed 20 ps steps under the default integration read fast
# transitions after a slow input up to 21% long.
MAX_STEP_S = 20e-12
STOP_MARGIN_S = 1e-9
# The most transistors a timing deck holds. ngspice's time a step grows faster than the circuit
# past a few thousand: mux2_1's 486 circuits in one deck took 735 s, against 317 s as nine decks.
DECK_TRANSISTORS = 800
# leakage is read at a gmin that does not swamp it
LEAKAGE_GMIN = 1e-15
# Each pin's capacitance is the charge that its input takes from the start of an edge until the
# cell's own output crosses the delay threshold, per volt of the input's swing by then. That is the
# load a driver sees over the time that sets both its own delay and the delay of the cell it
# drives: the charge up to the input threshold alone leaves out the Miller charge that comes while
# the cell switches, which slows the driving net where the cell reads it, and the charge after the
# output's crossing moves no delay. One value serves Liberty's delay and transition tables. The
# charge is read at the lightest load and at the grid's input transition nearest this one, the
# kit's 282.3 ps point, because a net whose load is mostly cell inputs is driven that slowly.
CAPACITANCE_SLEW_S = 282.3e-12
# The input's charge is integrated on a capacitor of this size by a current-controlled source, so
# that the measure can find it at the output's crossing; the resistor gives the node a DC path and
# a time constant of 1 s.
CHARGE_F = 1e-15
CHARGE_OHM = 1e15
SETTLED_SHARE = 0.1


class CharacteriseError(spice.SpiceError):
    """A cell whose decks give no true table."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Grid:
    """Input transitions (s) and output loads (F)."""
    slews: tuple[float, ...]
    loads: tuple[float, ...]


def refined(axis: tuple[float, ...], again: int = 0) -> tuple[float, ...]:
    """The kit's axis with the geometric middle of each interval added, since the kit's own
    intervals are too wide for 5% between points, and the last `again` intervals of the result
    halved once more."""
    values = list(axis)
    for low, high in zip(axis[:-1], axis[1:]):
        values.append(math.sqrt(low * high))
    values.sort()
    for low, high in zip(values[-again - 1:-1] if again else [], values[-again:] if again else []):
        values.append(math.sqrt(low * high))
    return tuple(sorted(values))


def grid(kit_slews_ns: tuple[float, ...], kit_loads_pf: tuple[float, ...]) -> Grid:
    # The slowest inputs need one more point: strong cells' delays bend through zero there
    # (buf_8 at ff_100C_1v95 missed by 4.5 ps between 2979 and 5000 ps).
    return Grid(tuple(v * 1e-9 for v in refined(kit_slews_ns, again=1)),
                tuple(v * 1e-12 for v in refined(kit_loads_pf)))


@dataclass(frozen=True)
class Point:
    """One circuit of a cell's deck."""
    number: int
    arc: Arc
    state: tuple[tuple[str, int], ...]
    slew: float
    load: float


def ramp(slew: float) -> float:
    """The straight ramp whose SLEW_LOW to SLEW_HIGH time is the input transition."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(cell: Cell, grid: Grid, slews: tuple[float, ...]) -> float:
    """Time from an input edge to the next in a deck of these input transitions: the slowest ramp
    and time to settle, which grows with the heaviest load over the cell's drive strength."""
    drive = int(cell.name.rsplit("_", 1)[-1])
    return ramp(max(slews)) + SETTLE_S * max(1.0, max(grid.loads) / (SETTLE_LOAD_F * drive))


def transistors(cell: Cell) -> int:
    return sum(1 for line in kit_cells.netlist(cell.name).splitlines() if line[:1] in ("X", "x", "M", "m"))


def deck_slews(cell: Cell, grid: Grid) -> list[tuple[float, ...]]:
    """The input transitions of each timing deck: neighbours on the axis, in as few decks of about
    equal size as keep each within DECK_TRANSISTORS, and one transition a deck at least."""
    per_slew = sum(len(arc.states) for arc in cell.arcs) * len(grid.loads) * transistors(cell)
    size = max(1, DECK_TRANSISTORS // per_slew)
    count = math.ceil(len(grid.slews) / size)
    return [tuple(float(v) for v in part) for part in np.array_split(np.array(grid.slews), count)]


def _group(cell: Cell, grid: Grid, slew: float) -> tuple[float, ...]:
    for group in deck_slews(cell, grid):
        if slew in group:
            return group
    raise CharacteriseError(f"{cell.name}: input transition {slew:g} s is not on the grid")


def capacitance_slew(grid: Grid) -> float:
    """The grid's input transition nearest CAPACITANCE_SLEW_S in the logarithm; the first of equals."""
    target = math.log(CAPACITANCE_SLEW_S)
    found = grid.slews[0]
    for slew in grid.slews[1:]:
        if abs(math.log(slew) - target) < abs(math.log(found) - target):
            found = slew
    return found


def points(cell: Cell, grid: Grid) -> list[Point]:
    found = []
    for arc in cell.arcs:
        for state in arc.states:
            for slew, load in itertools.product(grid.slews, grid.loads):
                found.append(Point(len(found) + 1, arc, state, slew, load))
    return found


def _ports(cell: Cell, k: int, driven: str | None, state: dict[str, int]) -> str:
    nets = []
    for port in cell.ports:
        if port == driven:
            nets.append(f"in{k}")
        elif port in state:
            nets.append(f"vdd{k}" if state[port] else "0")
        elif port in ("VPWR", "VPB"):
            nets.append(f"vdd{k}")
        elif port in ("VGND", "VNB"):
            nets.append("0")
        elif port == cell.output:
            nets.append(f"out{k}")
        else:
            raise CharacteriseError(f"{cell.name}: port {port} has no net")
    return " ".join(nets)


def _edges(cell: Cell, grid: Grid, slews: tuple[float, ...]) -> tuple[float, float, float]:
    """Start of the rising input, start of the falling input, and the stop time."""
    span = window(cell, grid, slews)
    first = EDGE_START_S
    second = first + span
    return first, second, second + span


def _stop(cell: Cell, grid: Grid, slews: tuple[float, ...]) -> float:
    """Run past the last reading, since ngspice can stall on its final step."""
    return _edges(cell, grid, slews)[2] + STOP_MARGIN_S


def timing_deck(cell: Cell, corner: Corner, grid: Grid, slews: tuple[float, ...]
                ) -> tuple[spice.Deck, list[Point]]:
    """One deck a group of input transitions of deck_slews: every load, arc and side state at each
    as a circuit of its own. Points are numbered over the whole grid, so a cell's decks share no
    name."""
    if tuple(slews) not in deck_slews(cell, grid):
        raise CharacteriseError(f"{cell.name}: input transitions {', '.join(f'{v:g}' for v in slews)} s "
                                "are not one deck's group on the grid")
    found = [point for point in points(cell, grid) if point.slew in slews]
    vdd = corner.vdd
    first, second, stop = _edges(cell, grid, slews)
    lines, measures = [], []
    chosen_slew = capacitance_slew(grid)
    capacitance_points = {}
    for point in found:
        k = point.number
        state = dict(point.state)
        up = ramp(point.slew)
        lines += [f"vdd{k} vdd{k} 0 dc {vdd:g}",
                  f"vin{k} in{k} 0 pwl(0 0 {first:.6g} 0 {first + up:.6g} {vdd:g} {second:.6g} {vdd:g} "
                  f"{second + up:.6g} 0)",
                  f"x{k} {_ports(cell, k, point.arc.pin, state)} {cell.full_name}",
                  f"c{k} out{k} 0 {point.load:.6g}"]
        positive = point.arc.sense == "positive_unate"
        first_out, second_out = ("rise", "fall") if positive else ("fall", "rise")
        half, low, high = OUTPUT_SHARE * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
        for edge, (into, out) in enumerate((("rise", first_out), ("fall", second_out)), start=1):
            measures.append(f".measure tran d{edge}_{k} trig v(in{k}) val={INPUT_SHARE * vdd:.6g} {into}=1 "
                            f"targ v(out{k}) val={half:.6g} {out}=1")
            start, end = (low, high) if out == "rise" else (high, low)
            measures.append(f".measure tran t{edge}_{k} trig v(out{k}) val={start:.6g} {out}=1 "
                            f"targ v(out{k}) val={end:.6g} {out}=1")
        ends = (second - EDGE_START_S / 2, stop - EDGE_START_S / 2)
        measures += [f".measure tran e1_{k} integ i(vdd{k}) from={first - EDGE_START_S / 2:.6g} to={ends[0]:.6g}",
                     f".measure tran e2_{k} integ i(vdd{k}) from={ends[0]:.6g} to={ends[1]:.6g}",
                     f".measure tran l1_{k} find i(vdd{k}) at={ends[0]:.6g}",
                     f".measure tran l2_{k} find i(vdd{k}) at={ends[1]:.6g}",
                     f".measure tran s1_{k} find v(out{k}) at={ends[0]:.6g}",
                     f".measure tran s2_{k} find v(out{k}) at={ends[1]:.6g}"]

        # one circuit a pin gives its capacitance: the input's charge from the start of each edge
        # to the output's threshold crossing, and the input's level then
        chosen = (point.arc.pin not in capacitance_points and point.load == grid.loads[0]
                  and point.slew == chosen_slew)
        if chosen:
            capacitance_points[point.arc.pin] = k
            lines += [f"fq{k} 0 q{k} vin{k} 1", f"cq{k} q{k} 0 {CHARGE_F:g}", f"rq{k} q{k} 0 {CHARGE_OHM:g}"]
            for edge, (start, out) in enumerate(((first, first_out), (second, second_out)), start=1):
                crossing = f"when v(out{k})={half:.6g} {out}=1"
                measures += [f".measure tran qs{edge}_{k} find v(q{k}) at={start:.6g}",
                             f".measure tran qc{edge}_{k} find v(q{k}) {crossing}",
                             f".measure tran vc{edge}_{k} find v(in{k}) {crossing}"]

    # keep only what the measures read, since every inner node of the circuits would not fit
    saved = [f"v(in{p.number}) v(out{p.number}) i(vdd{p.number})" for p in found]
    saved += [f"v(q{k})" for k in capacitance_points.values()]
    text = spice.render(
        "liberty_timing.sp",
        cell=cell.full_name, corner=corner.name, slews=", ".join(f"{v * 1e12:.6g}" for v in slews),
        models=spice.model_lines(corner.process, corner.temp),
        subcircuit=kit_cells.netlist(cell.name),
        circuits="\n".join(lines),
        save=".save " + " ".join(saved),
        step=f"{STEP_S:g}", stop=f"{_stop(cell, grid, slews):.9g}", max_step=f"{MAX_STEP_S:g}",
        measures="\n".join(measures))
    name = (f"liberty timing {cell.name} {corner.name} at {slews[0] * 1e12:.4g} to {slews[-1] * 1e12:.4g} ps "
            f"({len(found)} points)")
    return spice.Deck(name, text), found


def leakage_deck(cell: Cell, corner: Corner) -> tuple[spice.Deck, list[dict[str, int]]]:
    states = [dict(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]
    lines, names = [], []
    for k, state in enumerate(states, start=1):
        lines += [f"vdd{k} vdd{k} 0 dc {corner.vdd:g}", f"x{k} {_ports(cell, k, None, state)} {cell.full_name}"]
        names.append(f"leak{k}")
    text = spice.render(
        "liberty_leakage.sp",
        cell=cell.full_name, corner=corner.name,
        models=spice.model_lines(corner.process, corner.temp),
        gmin=f"{LEAKAGE_GMIN:g}",
        subcircuit=kit_cells.netlist(cell.name),
        circuits="\n".join(lines),
        measures="\n".join([f"let leak{k} = -i(vdd{k})" for k in range(1, len(states) + 1)]
                           + [f"print leak{k}" for k in range(1, len(states) + 1)]))
    return spice.Deck(f"liberty leakage {cell.name} {corner.name}", text, measures=tuple(names)), states


@dataclass
class Tables:
    """Values on the grid, index [slew][load], in seconds, joules and farads."""
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_energy: np.ndarray
    fall_energy: np.ndarray
    slowest: dict


@dataclass
class Characterised:
    cell: Cell
    corner: Corner
    grid: Grid
    arcs: dict[Arc, Tables]
    capacitance: dict[str, tuple[float, float]]
    leakage: list[tuple[dict[str, int], float]]


def _get(measures: dict[str, float], name: str, deck: str) -> float:
    if name not in measures or not math.isfinite(measures[name]):
        raise CharacteriseError(f"deck {deck}: measurement {name} missing")
    return measures[name]


def tables_from(cell: Cell, corner: Corner, grid: Grid, found: list[Point], measures: dict[str, float],
                deck: str) -> tuple[dict[Arc, Tables], dict[str, tuple[float, float]]]:
    vdd = corner.vdd
    shape = (len(grid.slews), len(grid.loads))
    result = {}
    for arc in cell.arcs:
        positive = arc.sense == "positive_unate"
        chosen = {edge: np.full(shape, -1, dtype=int) for edge in (1, 2)}
        values = {name: np.full(shape, -math.inf) for name in ("d1", "d2", "t1", "t2", "e1", "e2")}
        for point in (p for p in found if p.arc == arc):
            k = point.number
            i, j = grid.slews.index(point.slew), grid.loads.index(point.load)
            settled = [_get(measures, f"s{edge}_{k}", deck) for edge in (1, 2)]
            for edge, level in ((1, settled[0]), (2, settled[1])):
                high = positive if edge == 1 else not positive
                if (high and level < (1 - SETTLED_SHARE) * vdd) or (not high and level > SETTLED_SHARE * vdd):
                    raise CharacteriseError(f"deck {deck}: {arc.label} at {point.slew * 1e12:.4g} ps and "
                                            f"{point.load * 1e15:.4g} fF does not settle (output {level:.4g} V)")
            for edge in (1, 2):
                # a slow input into a light load can give a negative delay, as NLDM allows
                delay = _get(measures, f"d{edge}_{k}", deck)
                if delay > values[f"d{edge}"][i, j]:
                    values[f"d{edge}"][i, j] = delay
                    values[f"t{edge}"][i, j] = _get(measures, f"t{edge}_{k}", deck)
                    window = _window(cell, grid, edge, point.slew)
                    supplied = -vdd * _get(measures, f"e{edge}_{k}", deck)
                    leak = -vdd * _get(measures, f"l{edge}_{k}", deck) * window
                    charged = point.load * vdd * vdd if (edge == 1) == positive else 0.0
                    values[f"e{edge}"][i, j] = supplied - leak - charged
                    chosen[edge][i, j] = arc.states.index(point.state)
        if np.isinf(values["d1"]).any():
            raise CharacteriseError(f"deck {deck}: {arc.label} lacks grid points")
        rise, fall = (1, 2) if positive else (2, 1)
        result[arc] = Tables(values[f"d{rise}"], values[f"d{fall}"], values[f"t{rise}"], values[f"t{fall}"],
                             values[f"e{rise}"], values[f"e{fall}"],
                             {"rise": _most(chosen[rise], arc), "fall": _most(chosen[fall], arc)})

    # charge per volt up to the output's threshold crossing at each pin's chosen point
    capacitance = {}
    for pin in cell.inputs:
        k = next((p.number for p in found if p.arc.pin == pin and f"qc1_{p.number}" in measures), None)
        if k is None:
            raise CharacteriseError(f"deck {deck}: no capacitance measurement for pin {pin}")
        charge = [(_get(measures, f"qc{edge}_{k}", deck) - _get(measures, f"qs{edge}_{k}", deck)) * CHARGE_F
                  for edge in (1, 2)]
        swing = [_get(measures, f"vc1_{k}", deck), vdd - _get(measures, f"vc2_{k}", deck)]
        if not all(0 < value <= vdd * (1 + 1e-9) for value in swing):
            raise CharacteriseError(f"deck {deck}: pin {pin} input swings {swing[0]:g} and {swing[1]:g} V by the "
                                    f"output's crossing, outside 0 to {vdd:g} V")
        rise, fall = -charge[0] / swing[0], charge[1] / swing[1]
        if not (rise > 0 and fall > 0):
            raise CharacteriseError(f"deck {deck}: pin {pin} charge per volt {rise:g}, {fall:g} F must be positive")
        capacitance[pin] = (rise, fall)
    return result, capacitance


def _window(cell: Cell, grid: Grid, edge: int, slew: float) -> float:
    first, second, stop = _edges(cell, grid, _group(cell, grid, slew))
    return second - first if edge == 1 else stop - second


def _most(indices: np.ndarray, arc: Arc) -> tuple[tuple[str, int], ...]:
    """The side state slowest at the most grid points."""
    counts = np.bincount(indices.ravel(), minlength=len(arc.states))
    return arc.states[int(np.argmax(counts))]


def leakage(cell: Cell, corner: Corner, build: Path | None = None) -> list[tuple[dict[str, int], float]]:
    deck, states = leakage_deck(cell, corner)
    measures = spice.run(deck, build).measures
    found = []
    for k, state in enumerate(states, start=1):
        power = corner.vdd * measures[f"leak{k}"]
        if not power > 0:
            raise CharacteriseError(f"deck {deck.name}: leakage {power:g} W at {state} must be positive")
        found.append((state, power))
    return found


def timing_measures(cell: Cell, corner: Corner, grid: Grid, slews: tuple[float, ...], build: Path | None = None
                    ) -> dict[str, float]:
    deck, _ = timing_deck(cell, corner, grid, slews)
    return spice.run(deck, build).measures


def assemble(cell: Cell, corner: Corner, grid: Grid, measures: dict[str, float],
             leakage_found: list[tuple[dict[str, int], float]]) -> Characterised:
    """The tables from the measures of every timing deck of the cell at the corner."""
    name = f"liberty timing {cell.name} {corner.name}"
    arcs, capacitance = tables_from(cell, corner, grid, points(cell, grid), measures, name)
    return Characterised(cell, corner, grid, arcs, capacitance, leakage_found)


def characterise(cell: Cell, corner: Corner, grid: Grid, build: Path | None = None) -> Characterised:
    measures: dict[str, float] = {}
    for slews in deck_slews(cell, grid):
        measures.update(timing_measures(cell, corner, grid, slews, build))
    return assemble(cell, corner, grid, measures, leakage(cell, corner, build))
