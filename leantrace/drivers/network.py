"""Switching network of a driver cell"""

from __future__ import annotations

from dataclasses import dataclass

from leantrace.drivers import cellnet
from leantrace.drivers.cellnet import Cell, CellNetError, Transistor
from leantrace.drivers.drivers import Driver

SUPPLY_LEVELS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}


@dataclass(frozen=True)
class Group:
    """Parallel fingers of one device, width and connection."""
    device: str
    polarity: str
    width: float
    gate: str
    ends: tuple[str, str]
    body: str
    fingers: int


@dataclass(frozen=True)
class Network:
    """The nodes that move when the driven input switches with the side inputs held, the levels
    of the nodes that never move, and the device groups that can conduct. states are in order of
    depth: the number of gates from the driven input to the node's own group."""
    driver: Driver
    cell: Cell
    states: tuple[str, ...]
    fixed: dict[str, bool]
    groups: tuple[Group, ...]
    depth: dict[str, int]

    @property
    def output(self) -> str:
        return self.driver.output

    def levels(self, high: bool) -> dict[str, bool]:
        """Switch-level logic value of every node with the driven input held high or low."""
        return _evaluate(self.cell, dict(self.fixed, **{self.driver.input: high}))


def _conducts(item: Transistor, known: dict[str, bool]) -> bool | None:
    gate = known.get(item.gate)
    if gate is None:
        return None
    return gate if item.polarity == "n" else not gate


def _evaluate(cell: Cell, held: dict[str, bool]) -> dict[str, bool]:
    """Levels by switch-level evaluation: a node joined to a held node through devices that are on
    takes its level, until nothing changes."""
    known = dict(held)
    for _ in range(len(cell.transistors) + 1):
        changed = False
        for item in cell.transistors:
            if not _conducts(item, known):
                continue
            for near, far in ((item.drain, item.source), (item.source, item.drain)):
                if near in known and far not in known:
                    known[far] = known[near]
                    changed = True
        if not changed:
            return known
    raise CellNetError(f"{cell.name}: node levels do not settle")


def build(driver: Driver) -> Network:
    cell = cellnet.read(driver.cell)
    missing = [pin for pin in (driver.input, driver.output) if pin not in cell.ports]
    if missing:
        raise CellNetError(f"{cell.name} has no port {', '.join(missing)}")

    # levels that the side inputs alone decide, and the devices they hold off
    held = dict(SUPPLY_LEVELS)
    for pin, value in driver.ties:
        if pin not in cell.ports:
            raise CellNetError(f"{cell.name} has no port {pin} to tie")
        held[pin] = bool(value)
    decided = _evaluate(cell, held)
    if driver.input in decided:
        raise CellNetError(f"{cell.name}: the side inputs decide the driven input {driver.input}")

    # keep the devices that can conduct, grouped by connection
    counts: dict[tuple, int] = {}
    for item in cell.transistors:
        if _conducts(item, decided) is False:
            continue
        key = (item.device, item.polarity, item.width, item.gate, tuple(sorted((item.drain, item.source))), item.body)
        counts[key] = counts.get(key, 0) + 1
    groups = tuple(Group(device, polarity, width, gate, ends, body, fingers)
                   for (device, polarity, width, gate, ends, body), fingers in counts.items())
    for group in groups:
        if group.body not in SUPPLY_LEVELS:
            raise CellNetError(f"{cell.name}: a {group.device} has its body on {group.body}")

    # a node moves when it shares a channel path with a device gated by a moving node
    rails = set(held)
    depth, frontier, level = {}, {driver.input}, 0
    while frontier:
        level += 1
        reached = set()
        for group in groups:
            if group.gate in frontier:
                reached |= _joined(groups, {node for node in group.ends if node not in rails}, rails, driver.input)
        frontier = {node for node in reached if node not in depth}
        for node in frontier:
            depth[node] = level
    if driver.output not in depth:
        raise CellNetError(f"{cell.name}: output {driver.output} does not follow {driver.input} with "
                           f"{dict(driver.ties)} held")
    fixed = {node: value for node, value in decided.items() if node not in depth}
    low, high = (_evaluate(cell, dict(fixed, **{driver.input: level})) for level in (False, True))
    if low.get(driver.output) is None or low.get(driver.output) == high.get(driver.output):
        raise CellNetError(f"{cell.name}: output {driver.output} does not switch with {driver.input}")
    floating = [node for node in depth if node not in low or node not in high]
    if floating:
        raise CellNetError(f"{cell.name}: nodes {', '.join(sorted(floating))} float with {driver.input} held")
    states = tuple(sorted(depth, key=lambda node: (depth[node], node != driver.output, node)))
    return Network(driver, cell, states, fixed, groups, depth)


def _joined(groups, start: set[str], fixed, driven: str) -> set[str]:
    """Moving nodes joined to start through the channels of the groups kept."""
    found = set(start)
    for _ in range(len(groups) + 1):
        grown = set(found)
        for group in groups:
            a, b = group.ends
            if a in found and b not in fixed and b != driven:
                grown.add(b)
            if b in found and a not in fixed and a != driven:
                grown.add(a)
        if grown == found:
            return found
        found = grown
    return found
