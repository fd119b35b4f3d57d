"""Liberty header, thresholds and pins"""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from leantrace import spice

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# map each Thresholds field to its library attribute
ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
    "slew_derate": "slew_derate_from_library",
}
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
UNIQUE_COMPLEX = ("capacitive_load_unit",)

COMMENT = re.compile(r"/\*.*?\*/", re.S)
SIMPLE = re.compile(r"^\s*(\w+)\s*:\s*(.*?)\s*;?\s*$")
COMPLEX = re.compile(r"^\s*(\w+)\s*\((.*)\)\s*;?\s*$")
CELL = re.compile(r"^\s*cell\s*\(")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class LibertyError(ValueError):
    """A Liberty file that lacks what lean-trace reads, or holds it garbled."""


@dataclass(frozen=True)
class Thresholds:
    """Liberty's delay and slew thresholds, as shares of the swing."""
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    slew_derate: float = 1.0

    def full_ramp(self, slew: float, rising: bool) -> float:
        """The 0 to 100% time of a straight ramp whose Liberty slew is slew."""
        share = (self.slew_upper_rise - self.slew_lower_rise) if rising else (self.slew_upper_fall - self.slew_lower_fall)
        return slew * self.slew_derate / share


@dataclass(frozen=True)
class PinCapacitance:
    """A pin's Liberty capacitances, farads. Compared with ngspice, never used as data."""
    cell: str
    pin: str
    rise: float
    fall: float
    capacitance: float


def default_path() -> Path:
    return spice.pdk_root() / LIBERTY


def _open(path: Path | None) -> Path:
    path = Path(path) if path else default_path()
    if not path.is_file():
        raise LibertyError(f"no Liberty file at {path}")
    return path


def kit() -> Path:
    """The kit's Liberty, refused if it is missing."""
    return _open(None)


def header(path: Path | None = None) -> dict[str, str]:
    """The library group's own attributes, read up to the first cell. Attributes of nested groups
    (operating conditions, templates) are left out."""
    path = _open(path)
    lines = []
    with open(path, errors="replace") as stream:
        for line in stream:
            if CELL.match(line):
                break
            lines.append(line)
        else:
            raise LibertyError(f"{path}: no cell group found, so the library header has no end")
    text = COMMENT.sub("", "".join(lines))

    # keep the statements one level inside library ( ... ) { ... }
    attributes: dict[str, str] = {}
    depth = 0
    for raw in text.replace("\\\n", " ").splitlines():
        line = raw.strip()
        if depth == 1 and line and not line.endswith("{") and not line.startswith("}"):
            simple = SIMPLE.match(line)
            match = simple or COMPLEX.match(line)
            if not match:
                raise LibertyError(f"{path}: library header line '{line}' is not an attribute")
            name, value = match.group(1), match.group(2).strip().strip('"')

            # let define() and voltage_map() repeat, as they do by design. An attribute read
            # here must hold one value.
            if name in attributes and attributes[name] != value and (simple or name in UNIQUE_COMPLEX):
                raise LibertyError(f"{path}: library attribute {name} is set twice, "
                                   f"to {attributes[name]} and {value}")
            attributes.setdefault(name, value)
        opened = depth > 0
        depth += line.count("{") - line.count("}")
        if opened and depth <= 0:
            raise LibertyError(f"{path}: unbalanced braces, the library group closes at '{line}' "
                               "before its first cell")
    if "library" not in text.split("(", 1)[0]:
        raise LibertyError(f"{path}: the file does not open with a library group")
    return attributes


def _number(attributes: dict[str, str], name: str, path: Path) -> float:
    if name not in attributes:
        raise LibertyError(f"{path}: the library header has no {name}")
    value = attributes[name]
    if not NUMBER.match(value):
        raise LibertyError(f"{path}: library attribute {name} is '{value}', not a number")
    return float(value)


def thresholds(path: Path | None = None) -> Thresholds:
    """Delay and slew thresholds as shares of the swing, with the slew derate."""
    path = _open(path)
    attributes = header(path)
    values = {}
    for field_name, name in ATTRIBUTES.items():
        value = _number(attributes, name, path)
        if field_name == "slew_derate":
            if not 0 < value <= 1:
                raise LibertyError(f"{path}: {name} is {value:g}, outside (0, 1]")
            values[field_name] = value
        else:
            if not 0 < value < 100:
                raise LibertyError(f"{path}: {name} is {value:g}%, outside (0, 100)")
            values[field_name] = value / 100
    for edge in ("rise", "fall"):
        if not values[f"slew_lower_{edge}"] < values[f"slew_upper_{edge}"]:
            raise LibertyError(f"{path}: slew_lower_threshold_pct_{edge} must lie below "
                               f"slew_upper_threshold_pct_{edge}")
    return Thresholds(**values)


def load_unit(path: Path | None = None) -> float:
    """Farads in one capacitive_load_unit."""
    path = _open(path)
    attributes = header(path)
    if "capacitive_load_unit" not in attributes:
        raise LibertyError(f"{path}: the library header has no capacitive_load_unit")
    value = attributes["capacitive_load_unit"]
    match = re.fullmatch(r'\s*([-+0-9.eE]+)\s*,\s*"?(\w+)"?\s*', value)
    if not match or match.group(2).lower() not in LOAD_UNITS or not NUMBER.match(match.group(1)):
        raise LibertyError(f"{path}: capacitive_load_unit ({value}) is not a number and ff, pf or nf")
    scale = float(match.group(1))
    if not scale > 0:
        raise LibertyError(f"{path}: capacitive_load_unit scale {scale:g} must be positive")
    return scale * LOAD_UNITS[match.group(2).lower()]


def _group(text: str, start: int, what: str, path: Path) -> str:
    """The body of the group whose opening brace is the first at or after start."""
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyError(f"{path}: {what} has no body")
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise LibertyError(f"{path}: {what} is not closed")


def _own_attributes(body: str) -> dict[str, str]:
    """Simple attributes of a group body, outside its nested groups."""
    attributes, depth = {}, 0
    for raw in body.splitlines():
        line = raw.strip()
        if depth == 0:
            match = SIMPLE.match(line)
            if match and not line.endswith("{"):
                attributes[match.group(1)] = match.group(2).strip().strip('"')
        depth += line.count("{") - line.count("}")
    return attributes


def pin_capacitance(cell: str, pin: str, path: Path | None = None) -> PinCapacitance:
    path = _open(path)
    text = COMMENT.sub("", path.read_text(errors="replace"))
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not match:
        raise LibertyError(f"{path} holds no cell {cell}")
    body = _group(text, match.start(), f"cell {cell}", path)
    found = re.search(rf'^\s*pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{', body, re.M)
    if not found:
        raise LibertyError(f"{path}: cell {cell} has no pin {pin}")
    attributes = _own_attributes(_group(body, found.start(), f"pin {cell} {pin}", path))
    unit = load_unit(path)
    values = {}
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        if name not in attributes:
            raise LibertyError(f"{path}: pin {cell} {pin} has no {name}")
        if not NUMBER.match(attributes[name]) or not float(attributes[name]) > 0:
            raise LibertyError(f"{path}: pin {cell} {pin} {name} is '{attributes[name]}', "
                               "not a positive number")
        values[name] = float(attributes[name]) * unit
    return PinCapacitance(cell, pin, values["rise_capacitance"], values["fall_capacitance"],
                          values["capacitance"])


# signal pins of a cell

@lru_cache(maxsize=4)
def _text(path: Path) -> str:
    return path.read_text(errors="replace")


BRACE = re.compile(r"[{}]")


def _block_end(text: str, start: int, what: str, path: Path) -> int:
    """Index just past the brace that closes the block opened before start."""
    depth = 1
    for brace in BRACE.finditer(text, start):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return brace.end()
    raise LibertyError(f"{path}: block of {what} is never closed")


def cell_pins(cell: str, path: Path | None = None) -> dict[str, str]:
    """Signal pins of a Liberty cell and their directions."""
    return dict(_cell_pins(cell, _open(path)))


@lru_cache(maxsize=64)
def _cell_pins(cell: str, path: Path) -> dict[str, str]:
    text = _text(path)
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not match:
        raise LibertyError(f"{path}: no cell {cell}")
    body = text[match.end():_block_end(text, match.end(), cell, path)]

    pins = {}
    for pin in re.finditer(r'(?<![\w])pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        block = body[pin.end():_block_end(body, pin.end(), f"{cell} pin {pin.group(1)}", path)]
        direction = re.search(r'^\s*direction\s*:\s*"?(\w+)"?\s*;', block, re.M)
        if not direction:
            raise LibertyError(f"{path}: pin {pin.group(1)} of {cell} has no direction")
        pins[pin.group(1)] = direction.group(1)
    if not pins:
        raise LibertyError(f"{path}: cell {cell} has no signal pins")
    return pins
