"""Designs of the path study"""

from __future__ import annotations

from pathlib import Path

from leantrace import spice
from leantrace.liberty import flow as liberty_flow
from leantrace.paths import netlist, timing
from leantrace.paths.netlist import Netlist

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "paths"
DESIGNS = ("adder4", "mux4", "fanout12", "chain8_fanout4", "chain4_fanout12")
# designs whose wire cases are drawn by python -m leantrace.paths.wires; the others are written by hand
DRAWN = ("adder4", "mux4", "chain8_fanout4", "chain4_fanout12")

# Wire lengths allowed in each design's case (um). fanout12 and the chains (written by python -m
# leantrace.paths.chains) hold nets whose load is mostly cell inputs, so their wires are short.
LENGTHS_UM = {"adder4": (50.0, 500.0), "mux4": (50.0, 500.0), "fanout12": (1.0, 10.0),
              "chain8_fanout4": (1.0, 2.0), "chain4_fanout12": (1.0, 2.0)}

# Load on every output port (fF). fanout12 and the chains have none, so that the inv_1 inputs are
# most of the load of their nets.
OUTPUT_LOAD_FF = {"adder4": timing.OUTPUT_LOAD_FF, "mux4": timing.OUTPUT_LOAD_FF, "fanout12": 0.0,
                  "chain8_fanout4": 0.0, "chain4_fanout12": 0.0}

# the corner whose written library names the mapping that the wire cases were drawn from
MAPPING_CORNER = "tt_150C_1v80"


def _known(design: str) -> str:
    if design not in DESIGNS:
        raise netlist.NetlistError(f"unknown design {design!r}; the study holds {', '.join(DESIGNS)}")
    return design


def source(design: str) -> Path:
    _known(design)
    return CASES / f"{design}.v"


def lengths_um(design: str) -> tuple[float, float]:
    return LENGTHS_UM[_known(design)]


def output_load_ff(design: str) -> float:
    return OUTPUT_LOAD_FF[_known(design)]


def mapped(design: str, liberty: Path, folder: Path | None = None) -> Netlist:
    """The design mapped onto the Liberty and read back with the library's pin directions."""
    folder = folder or spice.build_dir() / "paths" / "map" / Path(liberty).stem
    path = netlist.map_design(source(design), design, Path(liberty), folder)
    return netlist.read(path, liberty=Path(liberty))


def liberty_path(corner: str, root: Path = liberty_flow.LIB) -> Path:
    return root / corner / f"lean_trace_sky130_fd_sc_hd__{corner}.lib"


def mapping_liberty(root: Path = liberty_flow.LIB) -> Path:
    return liberty_path(MAPPING_CORNER, root)
