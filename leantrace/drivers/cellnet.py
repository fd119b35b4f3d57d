"""Transistors and stages of a kit cell"""

from __future__ import annotations

import re
from dataclasses import dataclass

from leantrace import cells

PREFIX = "sky130_fd_pr__"

# SPICE scale suffixes. The kit's models set .option scale=1e-6, so w=650000u is 0.65 um.
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class CellNetError(ValueError):
    """A cell netlist the driver model cannot read or does not cover."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    device: str
    width: float
    length: float

    @property
    def polarity(self) -> str:
        return "n" if self.device.startswith("nfet") else "p"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]

    @property
    def internal(self) -> tuple[str, ...]:
        """Nodes that are no port, in order of first use."""
        seen = []
        for item in self.transistors:
            for node in (item.drain, item.gate, item.source):
                if node not in self.ports and node not in seen:
                    seen.append(node)
        return tuple(seen)


def value(text: str) -> float:
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise CellNetError(f"{text!r} is not a SPICE number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIX.get(suffix, 1.0)


def parse(text: str) -> Cell:
    """The subcircuit's ports and transistors, sizes in um."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise CellNetError("netlist holds no .subckt line")
    fields = header.split()
    if len(fields) < 3:
        raise CellNetError(f"subcircuit line {header!r} names no ports")
    name, ports = fields[1], tuple(fields[2:])

    found = []
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            continue
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise CellNetError(f"{name}: line {line!r} is no transistor instance")
        model = words[5]
        if not model.startswith(PREFIX):
            raise CellNetError(f"{name}: instance {words[0]} uses {model}, which is no sky130_fd_pr device")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise CellNetError(f"{name}: instance {words[0]} lacks w= or l=")
        if any(key.lower() in ("m", "mult", "nf") for key in params):
            raise CellNetError(f"{name}: instance {words[0]} carries a multiplier, which the model does not read")
        width, length = (round(value(params[key]), 6) for key in ("w", "l"))
        drain, gate, source, body = words[1:5]
        found.append(Transistor(words[0], drain, gate, source, body, model.removeprefix(PREFIX), width, length))
    if not found:
        raise CellNetError(f"{name} holds no transistor")
    return Cell(name, ports, tuple(found))


def read(cell: str) -> Cell:
    """The cell as the kit netlist has it. The driver model reads the kit's own file, never the
    build copy that the reference decks inline."""
    return parse(cells.extract(cell))


def probe(cell: Cell, text: str, exposed: tuple[str, ...], name: str) -> str:
    """The cell's subcircuit text under a new name with internal nodes added as ports, its
    transistor lines unchanged, so a deck can force and hold them."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            unknown = [node for node in exposed if node not in cell.internal]
            if unknown:
                raise CellNetError(f"{cell.name} has no internal node {', '.join(unknown)}")
            lines[number] = " ".join([".subckt", name, *cell.ports, *exposed])
            return "\n".join(lines) + "\n"
    raise CellNetError(f"{cell.name}: netlist holds no .subckt line")
