"""Whole paths at a corner"""

from __future__ import annotations

import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from leantrace import limits, spice
from leantrace.liberty import flow as liberty_flow
from leantrace.liberty.characterise import THRESHOLDS, Corner
from leantrace.paths import designs, netlist, reference, timing, wires
from leantrace.paths.timing import StaPath
from leantrace.rc import technology
from leantrace.sta import liberty as liberty_reader

LIMITS = Path("signoff/paths.limits.toml")
ROW = "path_delay_error"

Say = Callable[[str], None]


class PathsError(RuntimeError):
    """A path run that cannot give a true figure."""


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class PathResult:
    corner: str
    design: str
    path: StaPath
    ngspice_ps: float
    ngspice_arrivals_ps: tuple[float, ...]
    ngspice_slews_ps: tuple[float, ...]
    kit_ps: float | None = None

    @property
    def sta_ps(self) -> float:
        return self.path.delay_ps

    @property
    def error_pct(self) -> float:
        return abs(self.sta_ps - self.ngspice_ps) / self.ngspice_ps * 100


@dataclass
class CornerRun:
    corner: Corner
    liberty: Path
    kit_liberty: Path | None
    results: list[PathResult] = field(default_factory=list)
    seconds: float = 0.0


def judged_corners(path: Path = LIMITS) -> list[str]:
    for row in limits.specs(path):
        if row.get("name") == ROW:
            corners = row.get("corners")
            if not corners:
                raise PathsError(f"{path}: row {ROW} names no corners")
            return list(corners)
    raise PathsError(f"{path}: no [[spec]] row named {ROW}")


def limit_pct(path: Path = LIMITS) -> float:
    return limits.spec_max(ROW, path)


def worst(results: Sequence[PathResult]) -> PathResult:
    """The result of the largest error; the first of equals."""
    if not results:
        raise PathsError("no path was timed, so there is no worst error")
    found = results[0]
    for result in results[1:]:
        if result.error_pct > found.error_pct:
            found = result
    return found


def misses(results: Sequence[PathResult], limit: float) -> list[PathResult]:
    return [result for result in results if not result.error_pct <= limit]


def check_thresholds(liberty: Path) -> None:
    """OpenSTA reads delays and slews at the Liberty's thresholds, so the decks must measure at the same."""
    found = liberty_reader.thresholds(liberty)
    used = THRESHOLDS
    if found != used:
        raise PathsError(f"{liberty} sets thresholds {found}, but the path decks measure at {used}")


# the study at one corner

@dataclass
class _Design:
    name: str
    mapped: netlist.Netlist
    netlist_path: Path
    spef: Path
    built: dict
    timed: dict
    kit: dict


def prepare(corner: Corner, liberty: Path, kit_liberty: Path | None, folder: Path, say: Say = _say
            ) -> list[_Design]:
    """Map, wire and time every design at the corner in OpenSTA."""
    if not liberty.is_file():
        raise PathsError(f"no Liberty at {liberty}; run lean-trace liberty for {corner.name}")
    check_thresholds(liberty)
    layer = technology.read()
    found = []
    for name in designs.DESIGNS:
        mapped = designs.mapped(name, liberty, folder / "map")
        lengths = wires.read_case(wires.case_path(name), mapped)
        built = wires.trees(mapped, lengths, layer)
        spef = wires.write_spef(mapped, built, folder / f"{name}.spef")
        netlist_path = folder / "map" / f"{name}.v"
        load = designs.output_load_ff(name)
        worst_paths = timing.find(liberty, netlist_path, mapped, spef, folder / "sta", load)
        chosen = timing.chosen_paths(worst_paths)
        timed = timing.time_paths(liberty, netlist_path, mapped, spef, folder / "sta", chosen, load_ff=load)

        # the second run must give back every path the first found
        for path in worst_paths:
            again = timed[(path.key, path.launch)]
            if abs(again.delay_ps - path.delay_ps) > timing.AGREE_PS:
                raise PathsError(f"{name}: {path.launch} path {' '.join(path.key)} is {path.delay_ps:g} ps when "
                                 f"found and {again.delay_ps:g} ps when timed through its pins")
        kit = (timing.time_paths(kit_liberty, netlist_path, mapped, spef, folder / "sta", chosen, tag="kit",
                                 load_ff=load)
               if kit_liberty else {})
        say(f"paths: {corner.name} {name}: {len(mapped.instances)} cells, {len(mapped.nets)} nets, "
            f"{len(chosen)} paths timed for both edges")
        found.append(_Design(name, mapped, netlist_path, spef, built, timed, kit))
    return found


def _run_plan(plan: reference.Plan, vdd: float, build: Path | None) -> tuple[list[reference.Timing], float]:
    started = time.monotonic()
    return reference.run(plan, vdd, build), time.monotonic() - started


def run_corner(corner: Corner, liberty: Path, side_states: Path, header: str | None = None,
               kit_liberty: Path | None = None, jobs: int = 1, say: Say = _say,
               build: Path | None = None) -> CornerRun:
    """Every chosen path of every design at one corner, in OpenSTA and in ngspice."""
    started = time.monotonic()
    states = liberty_flow.read_side_states(side_states)
    folder = (build or spice.build_dir()) / "paths" / corner.name
    prepared = prepare(corner, liberty, kit_liberty, folder, say)

    # one deck a group of circuits
    plans: list[tuple[_Design, reference.Plan]] = []
    for design in prepared:
        paths = [design.timed[key] for key in design.timed]
        for plan in reference.plans(paths, design.mapped, design.built, states, corner, header,
                                    designs.output_load_ff(design.name)):
            plans.append((design, plan))
    run = CornerRun(corner, liberty, kit_liberty)
    outcomes: dict[int, list[reference.Timing]] = {}

    def done(number: int, timings: list[reference.Timing], seconds: float) -> None:
        outcomes[number] = timings
        say(f"paths: {corner.name} deck {len(outcomes)}/{len(plans)} ({plans[number][1].deck.name}), {seconds:.1f} s")

    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(_run_plan, plan, corner.vdd, build): number
                       for number, (_, plan) in enumerate(plans)}
            for future in as_completed(futures):
                done(futures[future], *future.result())
    else:
        for number, (_, plan) in enumerate(plans):
            done(number, *_run_plan(plan, corner.vdd, build))

    for number, (design, plan) in enumerate(plans):
        for item in outcomes[number]:
            key = (item.path.key, item.path.launch)
            kit = design.kit.get(key)
            run.results.append(PathResult(corner.name, design.name, item.path, item.delay * 1e12,
                                          tuple(value * 1e12 for value in item.arrivals),
                                          tuple(value * 1e12 for value in item.slews),
                                          kit.delay_ps if kit else None))
    run.results.sort(key=lambda result: (designs.DESIGNS.index(result.design), result.path.key, result.path.launch))
    run.seconds = time.monotonic() - started
    return run
