"""Kit cell netlists"""

from __future__ import annotations

import os
import re
from pathlib import Path

from leantrace import spice

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"


class CellError(spice.SpiceError):
    """A cell the kit netlist does not hold."""


def full_name(cell: str) -> str:
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def extract(cell: str, kit: Path | None = None) -> str:
    """The subcircuit text of one cell, from the kit's netlist."""
    kit = kit or spice.pdk_root() / KIT_SPICE
    if not kit.is_file():
        raise CellError(f"no kit netlist at {kit}")
    name = full_name(cell)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", kit.read_text(), re.M | re.S | re.I)
    if not match:
        raise CellError(f"{kit} holds no subcircuit {name}")
    return match.group(0) + "\n"


def netlist(cell: str, build: Path | None = None) -> str:
    """The cell's netlist from build/cells/CELL.spice, written from the kit on first use.

    Decks inline this text instead of including the file, so a changed netlist changes the
    deck's hash and misses the cache."""
    folder = (build or spice.build_dir()) / "cells"
    path = folder / f"{full_name(cell)}.spice"
    if not path.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        scratch = path.with_suffix(f".{os.getpid()}.tmp")
        scratch.write_text(f"* {full_name(cell)}, copied from the kit netlist by lean-trace\n" + extract(cell))
        os.replace(scratch, path)
    return path.read_text()
