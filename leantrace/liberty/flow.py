"""Liberty at the locked corners"""

from __future__ import annotations

import json
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from leantrace import pending, spice
from leantrace.liberty import cells, characterise, writer
from leantrace.liberty.characterise import Corner

LIMITS = Path("signoff/liberty.limits.toml")
LIB = Path("lib")
# the kit corner whose index values serve a corner the kit does not ship
AXES = {"tt": "tt_100C_1v80", "ss": "ss_100C_1v60", "ff": "ff_100C_1v95"}
REBUILT_CORNER = "tt_150C_1v80"
# beside each Liberty file: the side state slowest at most grid points of every arc and output edge
SIDE_STATES = "side_states.json"

Say = Callable[[str], None]


class FlowError(RuntimeError):
    """A library run that cannot give true files."""


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def corners(path: Path = LIMITS) -> list[Corner]:
    if not path.is_file():
        raise FlowError(f"no corner list at {path}; run from the project root")
    try:
        rows = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    found = []
    for row in rows:
        try:
            found.append(Corner(row["name"], spice.check_process(row["process"]), float(row["vdd"]),
                                float(row["temp"])))
        except KeyError as missing:
            raise FlowError(f"{path}: corner {row.get('name', '?')} lacks {missing}") from None
    if not found:
        raise FlowError(f"{path} names no corner")
    return found


def axes_corner(corner: Corner) -> str:
    """The kit's own corner where it ships one, else the kit corner of the same process at 100 C."""
    try:
        cells.kit_library(corner.name)
        return corner.name
    except cells.CellError:
        return AXES[corner.process]


def grid_of(cell: cells.Cell, corner: Corner) -> characterise.Grid:
    return characterise.grid(*cells.kit_axes(axes_corner(corner), cell.name))


def left_out(rows: list[pending.Row]) -> set[tuple[str, str]]:
    """(cell, corner) pairs and (None, corner) that the pending list leaves out of the library."""
    found = set()
    for row in rows:
        parts = row.key.split(":")
        if len(parts) == 3 and parts[0] == "liberty" and parts[1] == "liberty" and parts[2].endswith("/present"):
            item = parts[2][:-len("/present")]
            if "*" in item:
                continue
            names = item.split("/")
            found.add((names[0], names[1]) if len(names) == 2 else (None, names[0]))
    return found


def _timing(name: str, corner: Corner, slews: tuple[float, ...], build: Path | None) -> dict[str, float]:
    cell = cells.cell(name)
    return characterise.timing_measures(cell, corner, grid_of(cell, corner), slews, build)


def _leakage(name: str, corner: Corner, build: Path | None) -> list[tuple[dict[str, int], float]]:
    return characterise.leakage(cells.cell(name), corner, build)


@dataclass
class Written:
    corner: Corner
    path: Path | None
    cells: list[str]
    omitted: list[str]


def commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def check_thresholds(kit: Path | None = None) -> None:
    """The decks measure at fixed shares of the supply, which must be the kit header's."""
    from leantrace.sta import liberty as kit_liberty

    found = kit_liberty.thresholds(kit)
    if found != characterise.THRESHOLDS:
        raise FlowError(f"the kit's Liberty header sets thresholds {found}, but the decks measure at "
                        f"{characterise.THRESHOLDS}")


def run(chosen_corners: list[Corner], chosen_cells: list[str], out: Path, command: str, jobs: int = 1,
        say: Say = _say, build: Path | None = None
        ) -> tuple[list[Written], dict[tuple[str, str], characterise.Characterised]]:
    check_thresholds()
    omitted = left_out(pending.read())
    work = [(name, corner) for corner in chosen_corners for name in chosen_cells
            if (name, corner.name) not in omitted and (None, corner.name) not in omitted]
    results: dict[tuple[str, str], characterise.Characterised] = {}
    # one task a timing deck (a cell, corner and group of input transitions) and one a leakage deck, so that
    # the large cells spread over the workers
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        for name, corner in work:
            cell = cells.cell(name)
            grid = grid_of(cell, corner)
            timing = [pool.submit(_timing, name, corner, slews, build)
                      for slews in characterise.deck_slews(cell, grid)]
            futures[(name, corner)] = (grid, timing, pool.submit(_leakage, name, corner, build))
        for number, ((name, corner), (grid, timing, leak)) in enumerate(futures.items(), start=1):
            measures: dict[str, float] = {}
            for future in timing:
                measures.update(future.result())
            results[(name, corner.name)] = characterise.assemble(cells.cell(name), corner, grid, measures,
                                                                 leak.result())
            say(f"liberty: [{number}/{len(work)}] {name} at {corner.name} ({len(timing)} timing decks)")

    # one file a corner, with the generator in its first lines
    written = []
    for corner in chosen_corners:
        present = [results[(name, corner.name)] for name in chosen_cells if (name, corner.name) in results]
        left = [name for name in chosen_cells if (name, corner.name) not in results]
        if not present:
            written.append(Written(corner, None, [], left))
            continue
        provenance = (f"Generated by lean-trace (commit {commit()}) with `{command}`.\n"
                      f"Every value is from the project's own ngspice runs of the kit's cell netlists with the\n"
                      f"combined device models ({spice.provenance()}).\n"
                      "Index values start from the kit's axes; no table value is read from the kit's Liberty.")
        if left:
            provenance += f"\nLeft out: {', '.join(left)} (listed in signoff/pending)."
        folder = out / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{writer.library_name(corner)}.lib"
        path.write_text(writer.library(corner, present, provenance))
        (folder / SIDE_STATES).write_text(side_states(present, provenance))
        written.append(Written(corner, path, [found.cell.name for found in present], left))
        say(f"liberty: wrote {path}")
    return written, results


def side_states(present: list[characterise.Characterised], provenance: str) -> str:
    """JSON of cell, input pin, timing_sense and output edge to the side inputs' levels."""
    found: dict = {"about": provenance.splitlines()}
    for result in present:
        arcs: dict = found.setdefault(result.cell.full_name, {})
        for arc, tables in result.arcs.items():
            arcs.setdefault(arc.pin, {})[arc.sense] = {edge: dict(state) for edge, state in tables.slowest.items()}
    return json.dumps(found, indent=1, sort_keys=True) + "\n"


def read_side_states(path: Path) -> dict:
    """The side states written beside a Liberty file, refused when missing or garbled."""
    if not path.is_file():
        raise FlowError(f"no side states at {path}; run lean-trace liberty for its corner")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    found.pop("about", None)
    for cell, pins in found.items():
        for pin, senses in pins.items():
            for sense, edges in senses.items():
                if set(edges) != {"rise", "fall"} or not all(
                        isinstance(levels, dict) and all(value in (0, 1) for value in levels.values())
                        for levels in edges.values()):
                    raise FlowError(f"{path}: {cell} pin {pin} {sense} needs rise and fall states of 0 and 1")
    return found


def read_report(path: Path) -> dict:
    """signoff's report.json of the liberty configuration."""
    if not path.is_file():
        raise FlowError(f"no signoff report at {path}; run signoff run signoff/liberty.toml first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None


# the second route: the driver models at the driver-only loads against the written tables

ROUTE_SLEWS_S = (50e-12, 400e-12)
ROUTE_LOADS_F = (10e-15, 30e-15, 90e-15, 180e-15)


@dataclass(frozen=True)
class Route:
    corner: str
    driver: str
    edge: str
    slew: float
    load: float
    model: float
    table: float

    @property
    def error_pct(self) -> float:
        return abs(self.model - self.table) / abs(self.table) * 100


def routes(chosen: list[Corner], results: dict[tuple[str, str], characterise.Characterised], jobs: int = 1,
           say: Say = _say) -> list[Route]:
    found = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner.name: pool.submit(second_route, corner, {name: item for (name, where), item in results.items()
                                                                  if where == corner.name}) for corner in chosen}
        for name, future in futures.items():
            found += future.result()
            say(f"liberty: driver models against the tables at {name}")
    return found


def second_route(corner: Corner, found: dict[str, characterise.Characterised], build: Path | None = None
                 ) -> list[Route]:
    """Delays of the wire study's driver models into lumped loads against the written tables, by
    bilinear lookup, at the driver's own side state."""
    from leantrace.drivers import drive, drivers as wire_drivers, nodecaps
    from leantrace.sta import liberty as kit_liberty
    from leantrace.rc import response

    thresholds = kit_liberty.thresholds()
    routes = []
    for driver in wire_drivers.DRIVERS:
        if driver.name not in found:
            continue
        cards = drive.fit_cards(corner.process, drive.needs(driver), build)
        caps = nodecaps.measure(driver, corner.process, corner.temp, corner.vdd, None, build)
        model = drive.build(driver, cards, caps, corner.process, corner.temp, corner.vdd)
        result = found[driver.name]
        arc = next(arc for arc in result.cell.arcs if arc.pin == driver.input)
        tables = result.arcs[arc]
        for rising in (True, False):
            output_rising = model.output_rising(rising)
            table = tables.cell_rise if output_rising else tables.cell_fall
            for slew in ROUTE_SLEWS_S:
                for load in ROUTE_LOADS_F:
                    # the tables hold no point past their own grid
                    if not (result.grid.slews[0] <= slew <= result.grid.slews[-1]
                            and result.grid.loads[0] <= load <= result.grid.loads[-1]):
                        continue
                    full = thresholds.full_ramp(slew, rising)
                    source, pin = model.pin(rising, full, drive.Load.lumped(load, f"{load * 1e15:g} fF"))
                    delay = response.delay(source, pin, corner.vdd, rising, output_rising, thresholds)
                    routes.append(Route(corner.name, driver.name, "rise" if rising else "fall", slew, load, delay,
                                        writer.interpolate(result.grid, table, slew, load)))
    return routes


# the report

def _signoff_corner(report: dict, corner: str) -> dict[str, str]:
    """signoff's items of one corner, check by check, as its report.json words them."""
    found = {}
    for check, body in report.get("checks", {}).items():
        items = [item for item in body.get("items", []) if corner in item.get("name", "")]
        if items:
            failed = [item for item in items if item.get("status") != "pass"]
            found[check] = (f"{len(items) - len(failed)} of {len(items)} passed"
                            + (f"; {failed[0].get('name')}: {failed[0].get('text', '')}" if failed else ""))
    return found


def markdown(results: dict[tuple[str, str], characterise.Characterised], written: list[Written], routes: list[Route],
             report: dict | None, report_path: Path, command: str, date: str) -> str:
    lines = ["# Liberty at the locked corners", "",
             f"This report was made by `{command}` on {date} ({spice.provenance()}). It characterises the "
             f"use-case cells ({', '.join(cells.CELLS)}) in ngspice from the kit's cell netlists with the combined "
             "device models, and writes one NLDM Liberty file a corner under lib/CORNER/. The grid starts from "
             "the kit's index values (the kit corner of the same process at 100 C where the kit ships none) "
             "with the geometric middle of each interval of each axis added, and the last interval of the input "
             "transition halved once more. No table value is read from "
             "the kit's Liberty. Each arc takes the slowest side state at each grid point, and the table below "
             "names the state slowest at most points.", "",
             "| Corner | Cells written | Left out |", "|---|---|---|"]
    for item in written:
        lines.append(f"| {item.corner.name} | {', '.join(item.cells) or 'none'} | {', '.join(item.omitted) or 'none'} |")

    # the slowest side states
    lines += ["", "## Slowest side states", "",
              "| Corner | Cell | Arc | Side states | Slowest, output rising | Slowest, output falling |",
              "|---|---|---|---:|---|---|"]
    for (name, corner), found in sorted(results.items(), key=lambda pair: (pair[0][1], pair[0][0])):
        for arc, tables in found.arcs.items():
            if len(arc.states) < 2:
                continue
            show = lambda state: " ".join(f"{pin}={value}" for pin, value in state)
            lines.append(f"| {corner} | {name} | {arc.label} | {len(arc.states)} | {show(tables.slowest['rise'])} | "
                         f"{show(tables.slowest['fall'])} |")

    # signoff's verdict
    lines += ["", "## signoff", ""]
    if report is None:
        lines += [f"signoff has not judged these files: {report_path} does not exist.", ""]
    else:
        lines += [f"From {report_path}, verdict {report.get('verdict', 'none')}.", "",
                  "| Corner | Check | Items |", "|---|---|---|"]
        for item in written:
            for check, text in _signoff_corner(report, item.corner.name).items():
                lines.append(f"| {item.corner.name} | {check} | {text} |")
        figures = {name: value for name, value in report.get("figures", {}).items() if "median" in name}
        if figures:
            lines += ["", "| Figure | Value |", "|---|---:|"]
            lines += [f"| {name} | {value:.1f} |" for name, value in sorted(figures.items())]

    # the second route
    if routes:
        worst = max(routes, key=lambda route: route.error_pct)
        lines += ["", "## The driver models as a second route", "",
                  "The wire study's driver models, from the device cards, drive lumped loads at the driver's own side "
                  "state, and their delay is set against the written table by bilinear lookup. The figure is "
                  f"reported and gates nothing. The worst is {worst.error_pct:.1f}% ({worst.driver}, {worst.corner}, "
                  f"input {worst.edge} {worst.slew * 1e12:g} ps, {worst.load * 1e15:g} fF).", "",
                  "| Corner | Driver | Worst error (%) | Median error (%) |", "|---|---|---:|---:|"]
        groups: dict[tuple[str, str], list[Route]] = {}
        for route in routes:
            groups.setdefault((route.corner, route.driver), []).append(route)
        for (corner, driver), members in sorted(groups.items()):
            errors = sorted(route.error_pct for route in members)
            lines.append(f"| {corner} | {driver} | {errors[-1]:.1f} | {errors[len(errors) // 2]:.1f} |")
    return "\n".join(lines) + "\n"
