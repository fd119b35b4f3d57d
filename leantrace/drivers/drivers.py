"""Study drivers and their arcs"""

from __future__ import annotations

from dataclasses import dataclass


class DriverError(ValueError):
    """A driver the study does not hold."""


@dataclass(frozen=True)
class Driver:
    cell: str
    input: str
    output: str
    ties: tuple[tuple[str, int], ...] = ()
    inverting: bool = True

    @property
    def name(self) -> str:
        return self.cell.removeprefix("sky130_fd_sc_hd__")


# the side inputs hold the arc from input to output sensitised
DRIVERS = (
    Driver("sky130_fd_sc_hd__inv_2", "A", "Y"),
    Driver("sky130_fd_sc_hd__clkbuf_4", "A", "X", inverting=False),
    Driver("sky130_fd_sc_hd__nand3_2", "A", "Y", (("B", 1), ("C", 1))),
    Driver("sky130_fd_sc_hd__a21oi_1", "A1", "Y", (("A2", 1), ("B1", 0))),
    Driver("sky130_fd_sc_hd__mux2_1", "A0", "X", (("S", 0), ("A1", 0)), inverting=False),
)


def driver(name: str) -> Driver:
    for candidate in DRIVERS:
        if name in (candidate.name, candidate.cell):
            return candidate
    raise DriverError(f"unknown driver {name!r}; the study holds {', '.join(d.name for d in DRIVERS)}")
