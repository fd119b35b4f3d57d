"""met1 resistance and capacitance from the technology LEF"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from leantrace import spice

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYER = "met1"

# LEF capacitances are in pF, its resistances in ohms per square
PF = 1e-12


class TechnologyError(ValueError):
    """A technology LEF that lacks what the wire needs."""


@dataclass(frozen=True)
class Layer:
    name: str
    width_um: float
    ohm_per_square: float
    area_pf_per_um2: float
    edge_pf_per_um: float

    @property
    def ohm_per_um(self) -> float:
        return self.ohm_per_square / self.width_um

    @property
    def farad_per_um(self) -> float:
        """Area capacitance under the minimum width and both edges, per micron of length."""
        return (self.area_pf_per_um2 * self.width_um + 2 * self.edge_pf_per_um) * PF


def _value(block: str, pattern: str, what: str, path: Path, layer: str) -> float:
    match = re.search(pattern, block, re.M)
    if not match:
        raise TechnologyError(f"{path}: layer {layer} has no {what}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise TechnologyError(f"{path}: layer {layer} has {what} {match.group(1)!r}, which is not a number") from None
    if not (value > 0 and value < float("inf")):
        raise TechnologyError(f"{path}: layer {layer} has {what} {value:g}, which must be a positive number")
    return value


def read(path: Path | None = None, layer: str = LAYER) -> Layer:
    path = path or spice.pdk_root() / TECH_LEF
    if not path.is_file():
        raise TechnologyError(f"no technology LEF at {path}")
    text = path.read_text(errors="replace")
    match = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\b", text, re.M | re.S)
    if not match:
        raise TechnologyError(f"{path}: no LAYER {layer}")

    # drop comments so a commented rule is never read
    block = re.sub(r"#[^\n]*", "", match.group(1))
    number = r"([-+0-9.eE]+)"
    return Layer(
        name=layer,
        width_um=_value(block, rf"^\s*WIDTH\s+{number}\s*;", "WIDTH", path, layer),
        ohm_per_square=_value(block, rf"RESISTANCE\s+RPERSQ\s+{number}\s*;", "RESISTANCE RPERSQ", path, layer),
        area_pf_per_um2=_value(block, rf"CAPACITANCE\s+CPERSQDIST\s+{number}\s*;", "CAPACITANCE CPERSQDIST",
                               path, layer),
        edge_pf_per_um=_value(block, rf"EDGECAPACITANCE\s+{number}\s*;", "EDGECAPACITANCE", path, layer),
    )
