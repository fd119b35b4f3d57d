"""Driver runs at one condition"""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from leantrace import pending, spice
from leantrace.devices import catalog
from leantrace.drivers import drive, drivers, nodecaps, pins
from leantrace.sta import liberty
from leantrace.rc import technology, trees
from leantrace.wires import driven, reference, study

# drivers whose models are built
BUILT = ("inv_2", "clkbuf_4", "nand3_2", "a21oi_1", "mux2_1")
GATED = ("pi", "d2m")
VDD = 1.8

Say = Callable[[str], None]


class FlowError(RuntimeError):
    """A wires run that cannot give a true figure."""


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


@dataclass
class DriverRun:
    driver: drivers.Driver
    model: drive.DriverModel
    reference: reference.DriverReference
    cases: list[driven.Case]


@dataclass
class Condition:
    process: str
    temp: float
    length_um: float
    runs: list[DriverRun] = field(default_factory=list)

    @property
    def label(self) -> str:
        return f"{self.process}/{self.temp:g}/{self.length_um:g}"


def spef_trees(length_um: float, layer: technology.Layer, folder: Path) -> dict[str, trees.RCTree]:
    """Each tree as the SPEF reader gives it back from the SPEF written for it."""
    found = {}
    for shape in trees.SHAPES:
        built = trees.build(shape, length_um, layer.ohm_per_um, layer.farad_per_um)
        found[shape] = study.spef_tree(built, folder)
    return found


def models(process: str, temp: float, header: str | None = None, build: Path | None = None,
           names: tuple[str, ...] = BUILT) -> dict[str, drive.DriverModel]:
    """Driver models from the cards of every device the drivers rest on and their node capacitances."""
    spice.check_process(process)
    chosen = [drivers.driver(name) for name in names]
    wanted = set().union(*(drive.needs(driver) for driver in chosen))
    found = drive.fit_cards(process, wanted, build)
    return {driver.name: drive.build(driver, found, nodecaps.measure(driver, process, temp, VDD, header, build),
                                     process, temp, VDD)
            for driver in chosen}


def run(process: str, temp: float, length_um: float, header: str | None = None, build: Path | None = None,
        names: tuple[str, ...] = BUILT, say: Say = _say,
        built: dict[str, drive.DriverModel] | None = None) -> Condition:
    """Models and ngspice references of every driver at one process, temperature and length. built
    holds models already made at this process and temperature."""
    thresholds = liberty.thresholds(liberty.default_path())
    layer = technology.read()
    folder = (Path(build).resolve() if build else spice.build_dir()) / "wires" / "spef" / f"{length_um:g}um"
    read = spef_trees(length_um, layer, folder)
    built = built or models(process, temp, header, build, names)
    caps = pins.measure(process, temp, VDD, header, build, thresholds)

    condition = Condition(process, temp, length_um)
    for model in built.values():
        driver = model.driver
        ngspice = reference.run(driver, process, temp, length_um, thresholds, layer, VDD, header, build)
        cases = driven.compare(model, ngspice, read, caps)
        condition.runs.append(DriverRun(driver, model, ngspice, cases))
        state = "cached" if ngspice.cached else "run"
        worst = driven.worst_by_figure(cases)
        say(f"wires: {driver.name} {condition.label} ({state}): " +
            ", ".join(f"{figure} {case.ratio:.2f}" for figure, case in worst.items()))
    return condition


# left-out rows

@dataclass(frozen=True)
class Listed:
    """A pending row left-out:wires/DRIVER/PROCESS/TEMP/LENGTH, optionally /TREE and /EDGE."""
    row: pending.Row
    driver: str
    process: str
    temp: float
    length_um: float
    tree: str | None
    edge: str | None

    def covers(self, case: driven.Case, process: str, temp: float) -> bool:
        return (case.driver == self.driver and process == self.process and float(temp) == self.temp
                and case.length_um == self.length_um and self.tree in (None, case.tree)
                and self.edge in (None, case.edge))


def left_out(rows: list[pending.Row]) -> list[Listed]:
    found = []
    for row in rows:
        if not row.key.startswith("left-out:wires/"):
            continue
        fields = row.key.removeprefix("left-out:wires/").split("/")
        if not 4 <= len(fields) <= 6:
            raise pending.PendingError(f"line {row.line}: expected left-out:wires/DRIVER/PROCESS/TEMP/LENGTH "
                                       f"with an optional /TREE and /EDGE, got {row.key}")
        name, process, temp, length = fields[:4]
        tree = fields[4] if len(fields) > 4 else None
        edge = fields[5] if len(fields) > 5 else None
        if tree is not None and tree not in trees.SHAPES:
            raise pending.PendingError(f"line {row.line}: unknown tree {tree} in {row.key}")
        if edge is not None and edge not in reference.EDGES:
            raise pending.PendingError(f"line {row.line}: edge {edge} in {row.key} must be rise or fall")
        try:
            found.append(Listed(row, drivers.driver(name).name, process, float(temp), float(length), tree, edge))
        except drivers.DriverError as error:
            raise pending.PendingError(f"line {row.line}: {error}") from None
        except ValueError:
            raise pending.PendingError(f"line {row.line}: temperature or length in {row.key} is not a number") from None
    return found


def resting_on(driver: drivers.Driver, process: str, temp: float, rows: list[pending.Row]
               ) -> list[tuple[pending.Row, tuple[str, str, float, float]]]:
    """Left-out device rows whose fit the driver rests on at this condition: a fit temperature's
    own row, or a law row whose interval holds the temperature."""
    needed = drive.needs(driver)
    found = []
    for law, parts in ((False, pending.left_out_devices(rows)), (True, pending.left_out_law(rows))):
        for key, row in parts.items():
            device, listed_process, listed_temp, width = key
            if listed_process != process or not any(device == name and abs(width - size) < 1e-9
                                                    for name, size in needed):
                continue
            if law:
                fits = sorted(float(t) for t in catalog.FIT_TEMPERATURES)
                below = max((t for t in fits if t < listed_temp), default=fits[0])
                above = min((t for t in fits if t > listed_temp), default=fits[-1])
                bears = below < float(temp) < above
            else:
                bears = float(temp) == listed_temp
            if bears:
                found.append((row, key))
    return found


def gate(condition: Condition, rows: list[pending.Row]) -> tuple[dict[str, driven.Case], list[str]]:
    """Worst case of each figure over the cases no row leaves out, and the lines that explain them."""
    listed = left_out(rows)
    notes, judged = [], []
    for run_ in condition.runs:
        driver = run_.driver

        # name the left-out fits this driver rests on
        for row, key in resting_on(driver, condition.process, condition.temp, rows):
            label = "/".join(f"{part:g}" if isinstance(part, float) else part for part in key)
            if driver.name not in row.reason:
                raise FlowError(f"{driver.name} rests on the left-out fit {label} (signoff/pending line "
                                f"{row.line}); name the driver in that row's reason")
            notes.append(f"{driver.name} rests on the left-out fit {label} (signoff/pending line {row.line}) "
                         "and is judged on its own wire error")

        # leave out the listed cases, and refuse a row whose cases all meet the gates
        for item in listed:
            if item.driver != driver.name:
                continue
            covered = [case for case in run_.cases if item.covers(case, condition.process, condition.temp)]
            if not covered:
                continue
            gated = [case for case in covered if case.figure in GATED]
            if all(case.ratio <= 1.0 for case in gated):
                raise FlowError(f"{item.row.key} is listed as left out (signoff/pending line {item.row.line}) "
                                f"but its worst gated ratio is {driven.worst(gated).ratio:.2f}; drop the row")
            notes.append(f"left out by signoff/pending line {item.row.line}: {item.row.key}, worst gated "
                         f"ratio {driven.worst(gated).ratio:.2f} at {driven.worst(gated).where}")
        kept = [case for case in run_.cases
                if not any(item.covers(case, condition.process, condition.temp) for item in listed)]
        if kept:
            notes.append(f"judged {driver.name}: {len(kept)} cases")
        judged += kept
    if not judged:
        raise FlowError(f"no driver, tree or edge is left to judge at {condition.label}")
    return driven.worst_by_figure(judged), notes
