"""Liberty tables"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leantrace.sta import liberty as liberty_reader

NS = 1e-9
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibraryError(ValueError):
    """A Liberty file that lacks a table or holds it garbled."""


@dataclass(frozen=True)
class Table:
    """Input transitions (s), loads (F) and values (s), index [transition][load]."""
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def lookup(self, slew: float, load: float) -> float:
        """Bilinear within the grid, and linear beyond it from the nearest two points, as OpenSTA reads it."""
        i = int(np.clip(np.searchsorted(self.slews, slew, side="right") - 1, 0, self.slews.size - 2))
        j = int(np.clip(np.searchsorted(self.loads, load, side="right") - 1, 0, self.loads.size - 2))
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        corners = self.values[i:i + 2, j:j + 2]
        return float((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0]
                     + (1 - u) * v * corners[0, 1] + u * v * corners[1, 1])


def _numbers(text: str, what: str, path: Path) -> list[float]:
    try:
        return [float(value) for value in text.replace('"', " ").replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise LibraryError(f"{path}: {what} holds {text.strip()[:60]!r}, which is not a list of numbers") from None


def table(path: Path, cell: str, related_pin: str, sense: str, kind: str) -> Table:
    """One delay or transition table of a cell's timing group, in seconds and farads."""
    if kind not in KINDS:
        raise LibraryError(f"unknown table {kind!r}; a timing group holds {', '.join(KINDS)}")
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"no Liberty file at {path}")
    text = liberty_reader.COMMENT.sub("", path.read_text(errors="replace"))
    unit = liberty_reader.load_unit(path)
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not found:
        raise LibraryError(f"{path} holds no cell {cell}")
    body = liberty_reader._group(text, found.start(), f"cell {cell}", path)

    # find the timing group of the pin and sense
    groups = []
    for timing in re.finditer(r"^\s*timing\s*\(\s*\)\s*\{", body, re.M):
        group = liberty_reader._group(body, timing.start(), f"timing of {cell}", path)
        attributes = liberty_reader._own_attributes(group)
        if attributes.get("related_pin") == related_pin and attributes.get("timing_sense") == sense:
            groups.append(group)
    if len(groups) != 1:
        raise LibraryError(f"{path}: {cell} has {len(groups)} timing groups from {related_pin} {sense}, expected one")
    found = re.search(rf"^\s*{kind}\s*\(", groups[0], re.M)
    if not found:
        raise LibraryError(f"{path}: {cell} {related_pin} {sense} has no {kind}")
    block = liberty_reader._group(groups[0], found.start(), f"{kind} of {cell}", path)
    parts = {}
    for name in ("index_1", "index_2", "values"):
        match = re.search(rf"{name}\s*\((.*?)\)\s*;", block, re.S)
        if not match:
            raise LibraryError(f"{path}: {cell} {related_pin} {kind} has no {name}")
        parts[name] = _numbers(match.group(1), f"{cell} {kind} {name}", path)
    slews, loads = np.array(parts["index_1"]) * NS, np.array(parts["index_2"]) * unit
    values = np.array(parts["values"]) * NS
    if values.size != slews.size * loads.size or slews.size < 2 or loads.size < 2:
        raise LibraryError(f"{path}: {cell} {related_pin} {kind} holds {values.size} values for a "
                           f"{slews.size} by {loads.size} grid")
    if np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise LibraryError(f"{path}: {cell} {related_pin} {kind} indices must rise")
    return Table(slews, loads, values.reshape(slews.size, loads.size))
