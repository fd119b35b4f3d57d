"""Cells of the written library"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from leantrace import cells as kit_cells, spice

CELLS = ("inv_1", "inv_2", "nor2_1", "clkbuf_4", "nand3_2", "a21oi_1", "mux2_1", "buf_8")
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# logic functions as the kit's Liberty writes them, outputs last
FUNCTIONS = {
    "inv_1": ("Y", "(!A)"),
    "inv_2": ("Y", "(!A)"),
    "nor2_1": ("Y", "(!A&!B)"),
    "clkbuf_4": ("X", "(A)"),
    "nand3_2": ("Y", "(!A) | (!B) | (!C)"),
    "a21oi_1": ("Y", "(!A1&!B1) | (!A2&!B1)"),
    "mux2_1": ("X", "(A0&!S) | (A1&S)"),
    "buf_8": ("X", "(A)"),
}


class CellError(ValueError):
    """A cell the library cannot describe."""


@dataclass(frozen=True)
class Arc:
    """One timing group: an input to the output in one sense, with every side state that
    sensitises it. The tables take the slowest state at each point."""
    pin: str
    sense: str
    states: tuple[tuple[tuple[str, int], ...], ...]

    @property
    def label(self) -> str:
        return f"{self.pin} {self.sense}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    output: str
    function: str
    area: float
    arcs: tuple[Arc, ...]

    @property
    def full_name(self) -> str:
        return kit_cells.full_name(self.name)

    def value(self, state: dict[str, int]) -> int:
        return evaluate(self.function, state)


def evaluate(function: str, state: dict[str, int]) -> int:
    """A Liberty function of &, |, ! and brackets at one input state."""
    text = function
    if not re.fullmatch(r"[A-Za-z0-9_&|!() ]+", text):
        raise CellError(f"function {function!r} holds an operator outside & | !")
    names = set(re.findall(r"[A-Za-z_]\w*", text))
    missing = names - set(state)
    if missing:
        raise CellError(f"function {function!r} needs {', '.join(sorted(missing))}")
    python = re.sub(r"[A-Za-z_]\w*", lambda match: f"_{match.group(0)}", text)
    python = python.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(python, {"__builtins__": {}}, {f"_{name}": bool(state[name]) for name in names})))


def arcs(inputs: tuple[str, ...], function: str) -> tuple[Arc, ...]:
    """Every input to the output, one arc for each sense that some side state gives."""
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense: dict[str, list] = {}
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low, high = evaluate(function, {**side, pin: 0}), evaluate(function, {**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            by_sense.setdefault(sense, []).append(tuple(sorted(side.items())))
        if not by_sense:
            raise CellError(f"input {pin} never changes {function!r}")
        for sense in ("positive_unate", "negative_unate"):
            if sense in by_sense:
                found.append(Arc(pin, sense, tuple(by_sense[sense])))
    return tuple(found)


@lru_cache(maxsize=None)
def lef_areas(path: str) -> dict[str, float]:
    text = Path(path).read_text(errors="replace")
    areas = {}
    for match in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1", text, re.M | re.S):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(2))
        if size:
            areas[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 6)
    return areas


def cell(name: str) -> Cell:
    if name not in FUNCTIONS:
        raise CellError(f"cell {name!r} is not in the library; it holds {', '.join(CELLS)}")
    text = kit_cells.extract(name)
    ports = tuple(text.splitlines()[0].split()[2:])
    output, function = FUNCTIONS[name]
    inputs = tuple(port for port in ports if port not in SUPPLIES and port != output)
    if output not in ports or set(SUPPLIES) - set(ports):
        raise CellError(f"{name}: the kit netlist's ports {ports} lack {output} or a supply")
    lef = spice.pdk_root() / KIT_LEF
    if not lef.is_file():
        raise CellError(f"no kit LEF at {lef}")
    areas = lef_areas(str(lef))
    if kit_cells.full_name(name) not in areas:
        raise CellError(f"{lef} holds no size for {kit_cells.full_name(name)}")
    return Cell(name, ports, inputs, output, function, areas[kit_cells.full_name(name)], arcs(inputs, function))


# the kit's index values, axes only

def kit_library(corner: str) -> Path:
    path = spice.pdk_root() / KIT_LIB / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise CellError(f"the kit ships no Liberty at {path}")
    return path


@lru_cache(maxsize=None)
def kit_axes(corner: str, name: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """index_1 (input transition, ns) and index_2 (output load, pF) of the cell's first delay
    table in the kit's Liberty. No table value is read."""
    path = kit_library(corner)
    text = path.read_text(errors="replace")
    start = text.find(f'cell ("{kit_cells.full_name(name)}")')
    if start < 0:
        raise CellError(f"{path} holds no cell {kit_cells.full_name(name)}")
    table = re.search(r"cell_rise \(\"\w+\"\) \{\s*index_1\(\"([^\"]+)\"\);\s*index_2\(\"([^\"]+)\"\);",
                      text[start:start + 400_000])
    if not table:
        raise CellError(f"{path}: {name} has no cell_rise table with two indices")
    return tuple(float(v) for v in table.group(1).split(",")), tuple(float(v) for v in table.group(2).split(","))
