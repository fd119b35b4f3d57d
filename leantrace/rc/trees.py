"""RC trees of the wire study"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Sequence

import numpy as np

LENGTHS_UM = (100.0, 300.0, 1000.0, 2000.0)
INV_1 = "sky130_fd_sc_hd__inv_1"
BUF_8 = "sky130_fd_sc_hd__buf_8"

# tree: branches as (segments, sink cell); the first is the trunk when there are more
SHAPES = {
    "line20": ((20, INV_1),),
    "branch3": ((8, None), (4, INV_1), (8, INV_1), (12, INV_1)),
    "line_buf8": ((20, BUF_8),),
}


class TreeError(ValueError):
    """An RC tree that is not a tree, or a name the study does not hold."""


@dataclass(frozen=True)
class Sink:
    instance: str
    cell: str
    pin: str
    node: int

    @property
    def name(self) -> str:
        return f"{self.instance}:{self.pin}"


@dataclass
class RCTree:
    """Nodes of a net, the root at the driver pin. Each node but the root hangs from its parent
    through a resistance, and carries a capacitance to ground."""
    net: str
    names: list[str]
    parent: np.ndarray
    resistance: np.ndarray
    capacitance: np.ndarray
    sinks: list[Sink] = field(default_factory=list)
    driver: str = ""
    length_um: float = 0.0

    def __post_init__(self) -> None:
        self.parent = np.asarray(self.parent, dtype=int)
        self.resistance = np.asarray(self.resistance, dtype=float)
        self.capacitance = np.asarray(self.capacitance, dtype=float)
        size = len(self.names)
        if not (self.parent.shape == self.resistance.shape == self.capacitance.shape == (size,)):
            raise TreeError(f"net {self.net}: node arrays differ in length")
        if size == 0 or self.parent[0] != -1:
            raise TreeError(f"net {self.net}: node 0 must be the root, with no parent")
        for node in range(1, size):
            if not 0 <= self.parent[node] < node:
                raise TreeError(f"net {self.net}: node {self.names[node]} must hang from an earlier node")
        finite = np.all(np.isfinite(self.resistance)) and np.all(np.isfinite(self.capacitance))
        if not finite or np.any(self.resistance[1:] <= 0) or np.any(self.capacitance < 0):
            raise TreeError(f"net {self.net}: resistances must be positive and capacitances not negative, "
                            "both finite")

    @property
    def total_capacitance(self) -> float:
        return float(self.capacitance.sum())

    @property
    def total_resistance(self) -> float:
        return float(self.resistance[1:].sum())

    def with_loads(self, loads: dict[str, float]) -> RCTree:
        """A copy with a capacitance added at sink pins, by pin name (INSTANCE:PIN)."""
        capacitance = self.capacitance.copy()
        known = {sink.name: sink.node for sink in self.sinks}
        for name, value in loads.items():
            if name not in known:
                raise TreeError(f"net {self.net} has no sink pin {name}")
            capacitance[known[name]] += value
        return RCTree(self.net, list(self.names), self.parent.copy(), self.resistance.copy(), capacitance,
                      list(self.sinks), self.driver, self.length_um)

    def path(self, node: int) -> list[int]:
        """Nodes from the root to node, both included."""
        found = [node]
        while self.parent[found[-1]] >= 0:
            found.append(int(self.parent[found[-1]]))
        return found[::-1]


def sink_cells(tree: str) -> list[str]:
    if tree not in SHAPES:
        raise TreeError(f"unknown tree {tree!r}; the study holds {', '.join(SHAPES)}")
    return [cell for _, cell in SHAPES[tree] if cell]


@dataclass(frozen=True)
class Span:
    """Equal pi segments in a row, each piece_um long."""
    segments: int
    piece_um: float


@dataclass(frozen=True)
class Branch:
    """A span from the end of the trunk to one sink pin."""
    span: Span
    instance: str
    cell: str
    pin: str


def capped(length_um: float, longest_um: float) -> Span:
    """The fewest equal segments of at most longest_um that make up length_um."""
    count = max(1, math.ceil(length_um / longest_um - 1e-9))
    return Span(count, length_um / count)


def grow(net: str, trunk: Span | None, branches: Sequence[Branch], ohm_per_um: float, farad_per_um: float,
         driver: str = "", length_um: float = 0.0) -> RCTree:
    """A tree of pi segments, each with its resistance between its ends and half its capacitance at
    each end. The trunk hangs from the root, and every branch from the trunk's end, or from the root
    when there is no trunk."""
    names, parent, resistance, capacitance = ["0"], [-1], [0.0], [0.0]

    def extend(start: int, span: Span) -> int:
        r_piece, c_piece = ohm_per_um * span.piece_um, farad_per_um * span.piece_um
        node = start
        for _ in range(span.segments):
            capacitance[node] += c_piece / 2
            names.append(str(len(names)))
            parent.append(node)
            resistance.append(r_piece)
            capacitance.append(c_piece / 2)
            node = len(names) - 1
        return node

    trunk_end = extend(0, trunk) if trunk is not None else 0
    sinks = [Sink(branch.instance, branch.cell, branch.pin, extend(trunk_end, branch.span)) for branch in branches]
    return RCTree(net, names, np.array(parent), np.array(resistance), np.array(capacitance), sinks,
                  driver=driver, length_um=length_um)


def build(tree: str, length_um: float, ohm_per_um: float, farad_per_um: float) -> RCTree:
    """A study tree of equal pi segments and total wire length length_um. A shape of more than one
    branch has a trunk first."""
    if tree not in SHAPES:
        raise TreeError(f"unknown tree {tree!r}; the study holds {', '.join(SHAPES)}")
    if not 0 < length_um < float("inf"):
        raise TreeError(f"length {length_um:g} um must be a positive number")
    if not (0 < ohm_per_um < float("inf") and 0 < farad_per_um < float("inf")):
        raise TreeError(f"ohm_per_um {ohm_per_um:g} and farad_per_um {farad_per_um:g} must be positive numbers")
    shape = SHAPES[tree]
    segments = sum(count for count, _ in shape)
    piece = length_um / segments

    trunk = Span(shape[0][0], piece) if len(shape) > 1 else None
    ends = shape[1:] if trunk else shape
    branches = [Branch(Span(count, piece), f"sink{number}", cell, "A")
                for number, (count, cell) in enumerate(ends, start=1)]
    return grow(tree, trunk, branches, ohm_per_um, farad_per_um, length_um=length_um)
