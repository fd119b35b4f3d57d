"""Designs of the path study"""

from __future__ import annotations

from pathlib import Path

from leantrace import spice
from leantrace.liberty import flow as liberty_flow
from leantrace.paths import netlist
from leantrace.paths.netlist import Netlist

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "paths"
DESIGNS = ("adder4", "mux4")
# the corner whose written library names the mapping that the wire cases were drawn from
MAPPING_CORNER = "tt_150C_1v80"


def source(design: str) -> Path:
    if design not in DESIGNS:
        raise netlist.NetlistError(f"unknown design {design!r}; the study holds {', '.join(DESIGNS)}")
    return CASES / f"{design}.v"


def mapped(design: str, liberty: Path, folder: Path | None = None) -> Netlist:
    """The design mapped onto the Liberty and read back with the library's pin directions."""
    folder = folder or spice.build_dir() / "paths" / "map" / Path(liberty).stem
    path = netlist.map_design(source(design), design, Path(liberty), folder)
    return netlist.read(path, liberty=Path(liberty))


def liberty_path(corner: str, root: Path = liberty_flow.LIB) -> Path:
    return root / corner / f"lean_trace_sky130_fd_sc_hd__{corner}.lib"


def mapping_liberty(root: Path = liberty_flow.LIB) -> Path:
    return liberty_path(MAPPING_CORNER, root)
