"""Driver-only figure: the driver into a lumped capacitor"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from leantrace import cells, spice
from leantrace.drivers import drivers
from leantrace.drivers.drive import DriverModel, Load
from leantrace.sta.liberty import Thresholds
from leantrace.rc import response
from leantrace.wires import driven
from leantrace.rc.ladder import SLEWS_S
from leantrace.wires.reference import EDGES, OPPOSITE, DriverDeckError, _instance, driver_nodes, ports

# the total capacitance of line20 with its inv_1 pin at the four lengths, rounded
LOADS_F = (10e-15, 30e-15, 90e-15, 180e-15)
GENEROUS_DRIVE_OHM = 10e3
SETTLE = 10.0
MAX_STEP_SHARE = 1 / 4000


@dataclass(frozen=True)
class Point:
    edge: str
    slew: float
    load: float

    @property
    def name(self) -> str:
        return f"{self.edge}{round(self.slew * 1e12)}_c{round(self.load * 1e15)}f"


def points() -> list[Point]:
    return [Point(edge, slew, load) for edge in EDGES for slew in SLEWS_S for load in LOADS_F]


def deck(driver: drivers.Driver, process: str, temp: float, thresholds: Thresholds, vdd: float,
         header: str | None = None) -> tuple[spice.Deck, list[Point]]:
    """One circuit a point: the driver from its own ramp into a grounded capacitor."""
    netlist = cells.netlist(driver.cell)
    order = ports(driver.cell, netlist)
    chosen = points()
    stop = max(thresholds.full_ramp(slew, True) for slew in SLEWS_S) + SETTLE * GENEROUS_DRIVE_OHM * max(LOADS_F)
    step = stop * MAX_STEP_SHARE
    circuits, measures, names = [], [], []
    for point in chosen:
        label = point.name
        start, end = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)
        full = thresholds.full_ramp(point.slew, point.edge == "rise")
        output = OPPOSITE[point.edge] if driver.inverting else point.edge
        nodes = driver_nodes(driver, f"{label}_in", f"{label}_out")
        circuits += [f"* {label}", f"v_{label} {label}_in 0 pwl(0 {start:.9g} {full:.9g} {end:.9g})",
                     _instance(f"x_{label}", driver.cell, order, nodes),
                     f"c_{label} {label}_out 0 {point.load:.9g}"]
        share_in = thresholds.input_rise if point.edge == "rise" else thresholds.input_fall
        share_out = thresholds.output_rise if output == "rise" else thresholds.output_fall
        name = f"delay_{label}"
        measures.append(f".measure tran {name} trig v({label}_in) val={vdd * share_in:.9g} {point.edge}=1 "
                        f"targ v({label}_out) val={vdd * share_out:.9g} {output}=1")
        names.append(name)
    text = spice.render(
        "driver_lumped.sp",
        driver=driver.name,
        process=process,
        temp_label=f"{temp:g}C",
        vdd_label=f"{vdd:g}V",
        models=spice.model_lines(process, temp, header),
        cells=netlist,
        vdd=f"{vdd:g}",
        circuits="\n".join(circuits),
        step=f"{step:.6g}",
        stop=f"{stop:.6g}",
        max_step=f"{step:.6g}",
        measures="\n".join(measures))
    return spice.Deck(f"driver lumped {driver.name} {process} {temp:g}C", text, measures=tuple(names)), chosen


def compare(model: DriverModel, thresholds: Thresholds, header: str | None = None,
            build: Path | None = None) -> list[driven.Case]:
    """Pin delay cases of the driver model against ngspice, one a point."""
    found, chosen = deck(model.driver, model.process, model.temp, thresholds, model.vdd, header)
    result = spice.run(found, build)
    cases = []
    for point in chosen:
        measured = result.measures.get(f"delay_{point.name}")
        if measured is None or not math.isfinite(measured):
            raise DriverDeckError(f"deck {found.name}: measurement delay_{point.name} missing")
        rising = point.edge == "rise"
        full = thresholds.full_ramp(point.slew, rising)
        load = Load.lumped(point.load, f"{point.load * 1e15:g} fF")
        source, pin = model.pin(rising, full, load)
        delay = response.delay(source, pin, model.vdd, rising, model.output_rising(rising), thresholds)
        cases.append(driven.Case("driver", model.driver.name, point.edge, point.slew, "lumped", 0.0,
                                 f"{point.load * 1e15:g} fF", delay, measured))
    return cases
