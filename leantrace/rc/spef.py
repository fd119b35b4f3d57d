"""SPEF writer and reader"""

from __future__ import annotations

import datetime
import math
import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path
from typing import NoReturn

import numpy as np

from leantrace.rc.trees import RCTree, Sink

FEMTO = 1e-15


def node_name(tree: RCTree, node: int, driver: str) -> str:
    """The driver pin at the root, a sink pin at a sink node, NET:N elsewhere. A sink with no pin
    is a port and keeps the port's own name."""
    if node == 0:
        return driver
    for sink in tree.sinks:
        if sink.node == node:
            return sink.name if sink.pin else sink.instance
    return f"{tree.net}:{node}"


def _header(design: str, program: str) -> list[str]:
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%a %b %d %H:%M:%S %Y")
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{stamp}"',
        '*VENDOR "lean-trace"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]


def _net(tree: RCTree, driver: str) -> list[str]:
    """The *D_NET block of one tree. A driver with no delimiter is an input port."""
    lines = [f"*D_NET {tree.net} {tree.total_capacitance / FEMTO:.6g}", "*CONN",
             f"*I {driver} O" if ":" in driver else f"*P {driver} I"]
    lines += [f"*I {sink.name} I" if sink.pin else f"*P {sink.instance} O" for sink in tree.sinks]
    lines.append("*CAP")
    number = 0
    for node in range(len(tree.names)):
        if tree.capacitance[node] > 0:
            number += 1
            lines.append(f"{number} {node_name(tree, node, driver)} {tree.capacitance[node] / FEMTO:.9g}")
    lines.append("*RES")
    for node in range(1, len(tree.names)):
        parent = int(tree.parent[node])
        lines.append(f"{node} {node_name(tree, parent, driver)} {node_name(tree, node, driver)} "
                     f"{tree.resistance[node]:.9g}")
    lines.append("*END")
    return lines


def text(tree: RCTree, driver: str, design: str = "top", program: str = "lean-trace") -> str:
    """IEEE 1481 SPEF of one net, capacitance in fF and resistance in ohms. driver is the driver's
    output pin as INSTANCE:PIN; the sinks keep their own names."""
    if ":" not in driver:
        raise ValueError(f"driver pin {driver!r} must be INSTANCE:PIN")
    return "\n".join(_header(design, program) + _net(tree, driver) + [""])


def text_nets(nets: Sequence[tuple[RCTree, str]], design: str = "top", program: str = "lean-trace") -> str:
    """SPEF of many nets, each given with its driver: an output pin as INSTANCE:PIN, or an input
    port by its name. Sinks with no pin are output ports."""
    if not nets:
        raise ValueError("no net to write")
    seen: set[str] = set()
    lines = _header(design, program)
    for tree, driver in nets:
        if tree.net in seen:
            raise ValueError(f"net {tree.net} is given twice")
        seen.add(tree.net)
        lines += _net(tree, driver) + [""]
    return "\n".join(lines)


def write(tree: RCTree, driver: str, path: Path, design: str = "top") -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(tree, driver, design))
    return path


# reader

C_UNITS = {"FF": 1e-15, "PF": 1e-12}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
UNSUPPORTED = {
    "*INDUC": "inductance",
    "*R_NET": "reduced nets",
    "*D_PNET": "physical nets",
    "*R_PNET": "physical nets",
}
MAPPED = re.compile(r"\*(\d+)(.*)")


class SpefError(ValueError):
    """A SPEF file the reader refuses, named by path and line."""

    def __init__(self, path: Path, line: int | None, message: str):
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")
        self.path = path
        self.line = line


@dataclass
class _Pin:
    name: str
    kind: str
    direction: str
    cell: str
    line: int


@dataclass
class _Net:
    name: str
    line: int
    conn_line: int = 0
    pins: list[_Pin] = field(default_factory=list)
    capacitors: list[tuple[int, str, float]] = field(default_factory=list)
    resistors: list[tuple[int, str, str, float]] = field(default_factory=list)


def _lines(text: str):
    """Numbered token lists, with // and /* */ comments dropped."""
    in_block = False
    for number, raw in enumerate(text.splitlines(), start=1):
        kept = []
        rest = raw
        while rest:
            if in_block:
                end = rest.find("*/")
                if end < 0:
                    rest = ""
                else:
                    in_block, rest = False, rest[end + 2:]
                continue
            line_comment, block = rest.find("//"), rest.find("/*")
            if block >= 0 and (line_comment < 0 or block < line_comment):
                kept.append(rest[:block])
                in_block, rest = True, rest[block + 2:]
            elif line_comment >= 0:
                kept.append(rest[:line_comment])
                rest = ""
            else:
                kept.append(rest)
                rest = ""
        tokens = " ".join(kept).split()
        if tokens:
            yield number, tokens


class _Reader:
    def __init__(self, path: Path):
        self.path = path
        self.delimiter = ":"
        self.c_unit: float | None = None
        self.r_unit: float | None = None
        self.name_map: dict[str, str] = {}
        self.nets: list[_Net] = []

    def fail(self, line: int | None, message: str) -> NoReturn:
        raise SpefError(self.path, line, message)

    def name(self, token: str, line: int) -> str:
        match = MAPPED.fullmatch(token)
        if not match:
            return token
        if match.group(1) not in self.name_map:
            self.fail(line, f"*{match.group(1)} is not in the *NAME_MAP")
        return self.name_map[match.group(1)] + match.group(2)

    def number(self, token: str, line: int, what: str) -> float:
        try:
            value = float(token)
        except ValueError:
            self.fail(line, f"{what} {token!r} is not a number")
        if not math.isfinite(value):
            self.fail(line, f"{what} {token!r} is not a finite number")
        if value < 0:
            self.fail(line, f"{what} {token} is negative")
        return value

    def unit(self, tokens: list[str], line: int, units: dict[str, float]) -> float:
        keyword = tokens[0].upper()
        if len(tokens) != 3 or tokens[2].upper() not in units:
            self.fail(line, f"{keyword} must be a multiplier and one of {', '.join(units)}")
        if (self.c_unit if keyword == "*C_UNIT" else self.r_unit) is not None:
            self.fail(line, f"second {keyword} line")
        scale = self.number(tokens[1], line, f"{keyword} multiplier")
        if scale == 0:
            self.fail(line, f"{keyword} multiplier must be positive")
        return scale * units[tokens[2].upper()]

    def parse(self, text: str) -> None:
        net: _Net | None = None
        section = "header"
        for line, tokens in _lines(text):
            keyword = tokens[0].upper()

            # open and close nets
            if keyword == "*D_NET":
                if net is not None:
                    self.fail(line, f"*D_NET before the *END of net {net.name} (line {net.line})")
                for unit in ("*C_UNIT", "*R_UNIT"):
                    if (self.c_unit if unit == "*C_UNIT" else self.r_unit) is None:
                        self.fail(line, f"no {unit} line ahead of the first *D_NET")
                if len(tokens) < 3:
                    self.fail(line, "*D_NET must give a net name and its total capacitance")
                self.number(tokens[2], line, "total capacitance")
                net = _Net(self.name(tokens[1], line), line)
                section = "net"
                continue
            if keyword == "*END":
                if net is None:
                    self.fail(line, "*END outside a *D_NET")
                if any(item.name == net.name for item in self.nets):
                    self.fail(net.line, f"second *D_NET {net.name}")
                self.nets.append(net)
                net, section = None, "header"
                continue
            if keyword in UNSUPPORTED:
                self.fail(line, f"{keyword}: {UNSUPPORTED[keyword]} are not supported")

            # read the sections of a net
            if net is not None:
                if keyword == "*CONN":
                    net.conn_line, section = line, "conn"
                elif keyword in ("*CAP", "*RES"):
                    section = keyword[1:].lower()
                elif section == "conn" and keyword in ("*I", "*P"):
                    net.pins.append(self.pin(tokens, line))
                elif section == "cap" and not tokens[0].startswith("*"):
                    net.capacitors.append(self.capacitor(tokens, line))
                elif section == "res" and not tokens[0].startswith("*"):
                    net.resistors.append(self.resistor(tokens, line))
                else:
                    self.fail(line, f"unexpected {tokens[0]!r} in net {net.name}")
                continue

            # read the header, name map and ports
            if keyword == "*C_UNIT":
                self.c_unit = self.unit(tokens, line, C_UNITS)
            elif keyword == "*R_UNIT":
                self.r_unit = self.unit(tokens, line, R_UNITS)
            elif keyword == "*DELIMITER" and len(tokens) == 2:
                self.delimiter = tokens[1]
            elif keyword == "*NAME_MAP":
                section = "name_map"
            elif keyword in ("*PORTS", "*PHYSICAL_PORTS"):
                section = "ports"
            elif section == "name_map" and MAPPED.fullmatch(tokens[0]) and len(tokens) == 2:
                self.name_map[tokens[0][1:]] = tokens[1]
            elif tokens[0].startswith("*") and not MAPPED.fullmatch(tokens[0]):
                section = "header"
            elif section != "ports":
                self.fail(line, f"unexpected {tokens[0]!r} outside a net")
        if net is not None:
            self.fail(net.line, f"net {net.name} has no *END")

    def pin(self, tokens: list[str], line: int) -> _Pin:
        kind = tokens[0].upper()[1:]
        if len(tokens) < 3:
            self.fail(line, f"*{kind} must give a name and a direction")
        name = self.name(tokens[1], line)
        direction = tokens[2].upper()
        if direction not in ("I", "O", "B"):
            self.fail(line, f"pin {name} has direction {tokens[2]!r}, not I, O or B")
        if direction == "B":
            self.fail(line, f"pin {name} is bidirectional, which is not supported")
        if kind == "I" and self.delimiter not in name:
            self.fail(line, f"*I pin {name} must be INSTANCE{self.delimiter}PIN")
        cell = ""
        for index, token in enumerate(tokens[3:-1], start=3):
            if token.upper() == "*D":
                cell = tokens[index + 1]
        return _Pin(name, kind, direction, cell, line)

    def entry(self, token: str, line: int) -> None:
        if not token.isdigit():
            self.fail(line, f"entry number {token!r} is not a positive integer")

    def capacitor(self, tokens: list[str], line: int) -> tuple[int, str, float]:
        if len(tokens) == 4:
            self.fail(line, f"coupling capacitance between {self.name(tokens[1], line)} and "
                            f"{self.name(tokens[2], line)}; only capacitance to ground is supported")
        if len(tokens) != 3:
            self.fail(line, "a *CAP entry must be a number, a node and a capacitance")
        self.entry(tokens[0], line)
        value = self.number(tokens[2], line, "capacitance") * self.c_unit
        return line, self.name(tokens[1], line), value

    def resistor(self, tokens: list[str], line: int) -> tuple[int, str, str, float]:
        if len(tokens) != 4:
            self.fail(line, "a *RES entry must be a number, two nodes and a resistance")
        self.entry(tokens[0], line)
        value = self.number(tokens[3], line, "resistance") * self.r_unit
        if value == 0:
            self.fail(line, "resistance 0 is not supported; merge the two nodes instead")
        return line, self.name(tokens[1], line), self.name(tokens[2], line), value

    def tree(self, net: _Net, cells: Mapping[str, str] | None) -> RCTree:
        pins = {}
        for pin in net.pins:
            if pin.name in pins:
                self.fail(pin.line, f"pin {pin.name} is listed twice in *CONN")
            pins[pin.name] = pin

        # find the driver pin
        drivers = [pin for pin in net.pins if (pin.kind, pin.direction) in (("I", "O"), ("P", "I"))]
        if not drivers:
            self.fail(net.conn_line or net.line, f"net {net.name} has no driver in *CONN "
                      "(an *I pin with direction O, or a *P port with direction I)")
        if len(drivers) > 1:
            self.fail(drivers[1].line, f"net {net.name} has a second driver {drivers[1].name} "
                      f"beside {drivers[0].name}")
        driver = drivers[0].name

        # note where each node is first named
        prefix = net.name + self.delimiter
        first_line = {pin.name: pin.line for pin in net.pins}

        def known(node: str, line: int) -> None:
            if node in pins:
                return
            if not (node.startswith(prefix) and node[len(prefix):].isdigit()):
                self.fail(line, f"unknown node {node}: neither a *CONN pin nor a node "
                                f"{prefix}N of net {net.name}")
            first_line.setdefault(node, line)

        capacitance: dict[str, float] = {}
        for line, node, value in net.capacitors:
            known(node, line)
            capacitance[node] = capacitance.get(node, 0.0) + value

        # join resistors, refusing loops
        group = {}

        def root(node: str) -> str:
            while group.get(node, node) != node:
                group[node] = group.get(group[node], group[node])
                node = group[node]
            return node

        neighbours: dict[str, list[tuple[str, float]]] = {}
        for line, first, second, value in net.resistors:
            known(first, line)
            known(second, line)
            if root(first) == root(second):
                self.fail(line, f"resistor loop: {first} and {second} are already connected")
            group[root(first)] = root(second)
            neighbours.setdefault(first, []).append((second, value))
            neighbours.setdefault(second, []).append((first, value))

        # walk out from the driver
        names, parent, resistance = [driver], [-1], [0.0]
        index = {driver: 0}
        for node in names:
            for child, value in neighbours.get(node, []):
                if child not in index:
                    index[child] = len(names)
                    names.append(child)
                    parent.append(index[node])
                    resistance.append(value)
        floating = [node for node in first_line if node not in index]
        if floating:
            node = min(floating, key=first_line.get)
            self.fail(first_line[node], f"node {node} is not reached from driver {driver} by any resistor")

        sinks = []
        for pin in net.pins:
            if (pin.kind, pin.direction) == ("I", "I"):
                instance, _, pin_name = pin.name.rpartition(self.delimiter)
                cell = (cells or {}).get(instance, pin.cell)
                sinks.append(Sink(instance, cell, pin_name, index[pin.name]))
        values = np.array([capacitance.get(name, 0.0) for name in names])
        return RCTree(net.name, names, np.array(parent), np.array(resistance), values, sinks, driver=driver)


def read(path: Path | str, net: str | None = None, cells: Mapping[str, str] | None = None) -> RCTree:
    """The RC tree of one net of a SPEF file, rooted at its driver pin, in farads and ohms.
    A sink's cell comes from cells (instance to cell) or else from the pin's *D entry, and is
    empty when neither gives it. Pin loads (*L) are left out because the library already gives
    the pin capacitance, and an output port (*P with direction O) is a node but not a sink."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(path, None, "no such SPEF file")
    reader = _Reader(path)
    reader.parse(path.read_text(errors="replace"))

    # pick the net
    names = [item.name for item in reader.nets]
    if net is None:
        if not reader.nets:
            reader.fail(None, "no *D_NET in the file")
        if len(reader.nets) > 1:
            reader.fail(reader.nets[1].line, f"the file holds nets {', '.join(names)}; name one")
        chosen = reader.nets[0]
    else:
        found = [item for item in reader.nets if item.name == net]
        if not found:
            reader.fail(None, f"no net {net}; the file holds {', '.join(names) or 'none'}")
        chosen = found[0]
    return reader.tree(chosen, cells)
