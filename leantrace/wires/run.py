"""Wire study runs"""

from __future__ import annotations

import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path
from typing import Callable

from leantrace import pending, spice
from leantrace.drivers import drivers
from leantrace.sta import liberty, runner
from leantrace.rc import technology, trees
from leantrace.wires import flow, lumped, report, sta, study

Say = Callable[[str], None]

# one length of each tree; line20 at 2000 um is the strong-driver case of the plan's review
SAMPLES = {"ci": (("line20", 2000.0), ("branch3", 300.0), ("line_buf8", 1000.0))}

# the driver figures: the report's own condition, the bench's corners and temperatures
REPORT = ("tt", 25.0)
CORNERS = ("tt", "ss", "ff")
BENCH_TEMPS = (27.0, 150.0)
DRIVER_SAMPLES = {"ci": {"lengths": (300.0,), "grid": (("tt", 27.0),), "driver_only": (("tt", 25.0),)}}


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def points(tree_names: list[str] | None, lengths: list[float] | None, sample: str | None) -> list[tuple[str, float]]:
    if sample:
        return list(SAMPLES[sample])
    names = tree_names or list(trees.SHAPES)
    for name in names:
        if name not in trees.SHAPES:
            raise trees.TreeError(f"unknown tree {name!r}; the study holds {', '.join(trees.SHAPES)}")
    chosen = lengths or list(trees.LENGTHS_UM)
    for length in chosen:
        if not 0 < length < float("inf"):
            raise trees.TreeError(f"length {length:g} um must be a positive number")
    return [(name, float(length)) for name in names for length in chosen]


def timing_table(chosen: list[tuple[str, float]], folder: Path, jobs: int, say: Say = _say) -> list[sta.Row]:
    """One sta run a driver, tree and length; each leaves its netlist and SPEF in folder, so the
    files that CI checks are the ones that were timed."""
    work = [(drv, name, length) for drv in drivers.DRIVERS for name, length in chosen]
    runner.sta_version()
    layer = technology.read()

    def one(point):
        drv, name, length = point
        started = time.monotonic()
        rows = sta.run_point(drv, name, length, sta.SLEWS_PS, layer, folder / drv.name / f"{name}_{length:g}um")
        say(f"wires: sta {drv.name} {name} {length:g} um, {time.monotonic() - started:.1f} s")
        return rows

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [row for rows in pool.map(one, work) for row in rows]


def _condition(process: str, temp: float, lengths: tuple[float, ...], driver_only: bool
               ) -> tuple[list[report.GridPoint], list | None]:
    """Every length at one process and temperature, and the driver-only figure if asked, with the
    driver models built once."""
    built = flow.models(process, temp)
    points = []
    for length in lengths:
        condition = flow.run(process, temp, length, built=built)
        points.append(report.GridPoint(process, temp, length,
                                       tuple(case for run_ in condition.runs for case in run_.cases)))
    if not driver_only:
        return points, None
    thresholds = liberty.thresholds(liberty.default_path())
    return points, [case for model in built.values() for case in lumped.compare(model, thresholds)]


def driver_figures(lengths: tuple[float, ...], grid: tuple[tuple[str, float], ...],
                   driver_only: tuple[tuple[str, float], ...], jobs: int, say: Say = _say):
    """Driver figures at the report's condition and at each corner and temperature of the grid, and
    the driver-only figure, one worker a process and temperature."""
    conditions = list(dict.fromkeys([REPORT] + list(grid) + list(driver_only)))
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {condition: pool.submit(_condition, *condition, lengths if condition in (REPORT,) + tuple(grid)
                                          else (), condition in driver_only)
                   for condition in conditions}
        done = {}
        for number, (condition, future) in enumerate(futures.items(), start=1):
            done[condition] = future.result()
            say(f"wires: [{number}/{len(futures)}] drivers at {condition[0]} {condition[1]:g} C")
    at_report = done[REPORT][0]
    at_grid = [point for condition in grid for point in done[condition][0]]
    only = {condition: done[condition][1] for condition in driver_only}
    return at_report, at_grid, only


def execute(chosen: list[tuple[str, float]], out: Path | None, jobs: int, command: str, date: str,
            say: Say = _say, sample: str | None = None, lengths: list[float] | None = None) -> Path:
    """The wire-only figure and the OpenSTA table of the trees and lengths chosen, written as a report."""
    folder = (out or Path("results")) / "wires"
    report_file = (out / "wires.md") if out else Path("reports/wires.md")

    # wire-only figure against ngspice
    setup = study.prepare()
    rows = []
    for number, (name, length) in enumerate(chosen, start=1):
        say(f"wires: [{number}/{len(chosen)}] {name} at {length:g} um")
        rows += study.run_case(name, length, setup)

    # OpenSTA table, with its netlists and SPEF files
    timing = timing_table(chosen, folder / "spef", jobs, say)
    say(f"wires: wrote {len(timing) // (2 * len(sta.SLEWS_PS))} netlists and SPEF files under {folder / 'spef'}")

    # driver models against ngspice
    plan = DRIVER_SAMPLES.get(sample) if sample else None
    driver_lengths = plan["lengths"] if plan else tuple(lengths or trees.LENGTHS_UM)
    grid = plan["grid"] if plan else tuple((process, temp) for process in CORNERS for temp in BENCH_TEMPS)
    only = plan["driver_only"] if plan else (REPORT,) + grid
    at_report, at_grid, driver_only = driver_figures(driver_lengths, grid, only, jobs, say)
    grid_text, notes = report.grid_table(at_grid, pending.read())

    lines = [
        "# Wires",
        "",
        f"This report was made by `{command}` on {date} ({spice.provenance()}). It holds the "
        "wire-only figure, which drives each tree from an ideal source through 1.5 kohm, the OpenSTA "
        "table of the five drivers on the same trees, and the driver figures of the same five drivers, "
        "whose models rest on the device cards.",
        "",
        study.section(rows, setup),
        sta.markdown(timing),
        "## Driver and wire delays at tt and 25 C",
        "",
        "Each driver model is integrated against the pi-model of the tree that the SPEF reader gives "
        "back, and its pin waveform is carried to each sink through the two-pole transfer (pi-model) or "
        "convolved with the D2M lognormal. Elmore adds the tree's m1 to the model's pin delay. ngspice "
        "runs the kit netlist of the driver on the full ladder with the kit's sink cells. Each sink pin "
        "carries the charge per volt that the sink cell takes up to its input delay threshold, under the "
        "input ramp that a first pass of the model gives it. Delays run "
        "from the input's 50% crossing, and slews are 20-80%. Times are in ps. The rows share their "
        "keys with the OpenSTA table above.",
        "",
        report.delay_table(at_report),
        "",
        "## Worst ratios by corner and temperature",
        "",
        "These are the figures of the wires bench: the worst of abs(model - ngspice) / max(5% of ngspice, "
        "2 ps) over the drivers, edges, slews, trees and sinks at each corner, temperature and length. "
        "The pi-model and D2M rows gate at 1.0. Elmore, pin and slew are reported only.",
        "",
        grid_text,
        "",
    ]
    if notes:
        lines += ["Notes from signoff/pending:", ""] + [f"- {note}" for note in notes] + [""]
    lines += [
        "## Driver-only figure",
        "",
        "Each driver model drives a lumped capacitor of "
        f"{report.loads_text()} fF against ngspice of the kit netlist into the same capacitor, under both "
        "input edges and the three input slews. The ratio is taken on the pin delay as above. A wire "
        "miss with a small driver-only ratio lies in the wire model.",
        "",
        report.driver_only_table(driver_only),
    ]
    report_path = report_file
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {report_path}")
    return report_path
