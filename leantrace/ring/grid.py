"""Ring grid runs on a process pool"""

from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from leantrace import pending, spice
from leantrace.ring import capacitance, closedform, flow, predict
from leantrace.ring import report as ring_report

Say = Callable[[str], None]


def _point(job):
    found, stage_caps, process, vdd, temp = job
    start = time.monotonic()
    result = flow.point(found, process, vdd, temp, stage_caps=stage_caps)
    return result, time.monotonic() - start


def _caps(job):
    process, temp, vdds = job
    return (process, temp), capacitance.measure(process, temp, vdds)


def _cards(process):
    return process, flow.fit_cards(process)


@dataclass
class Grid:
    processes: list[str]
    vdds: list[float]
    temps: list[float]
    found: dict = field(default_factory=dict)
    stage_caps: dict = field(default_factory=dict)
    results: list[flow.Point] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def points(self) -> list[tuple[str, float, float]]:
        return [(c, v, t) for c in self.processes for v in self.vdds for t in self.temps]


def execute(grid: Grid, jobs: int, say: Say) -> Grid:
    start = time.monotonic()
    points = grid.points
    say(f"lean-trace ring: {len(points)} points on {jobs} workers")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # cards and stage capacitances
        grid.found = dict(pool.map(_cards, grid.processes))
        say(f"fitted the cards of {', '.join(grid.processes)} in {time.monotonic() - start:.0f} s")
        grid.stage_caps = dict(pool.map(_caps, [(c, t, grid.vdds) for c in grid.processes for t in grid.temps]))
        say(f"measured the stage capacitances in {time.monotonic() - start:.0f} s")

        # one ring a worker; each takes about the same time, because its step is a share of its period
        futures = {pool.submit(_point, (grid.found[c], grid.stage_caps[(c, t)][v], c, v, t)): (c, v, t)
                   for c, v, t in points}
        for done, future in enumerate(as_completed(futures), start=1):
            c, v, t = futures[future]
            try:
                result, seconds = future.result()
            except Exception as error:
                grid.failures.append(f"{c}/{v:g}/{t:g}: {error}")
                say(f"[{done}/{len(points)}] {c}/{v:g}/{t:g} FAILED: {error}")
                continue
            grid.results.append(result)
            say(f"[{done}/{len(points)}] {result.label} {seconds:.0f} s: ngspice "
                f"{result.measured_s * 1e9:.3f} ns, predicted {result.predicted_s * 1e9:.3f} ns, "
                f"error {result.error_pct:.2f}%")

    # grid order, so the report does not follow completion order
    grid.results.sort(key=lambda r: (r.process, r.vdd, r.temp))
    return grid


def closed_forms(grid: Grid) -> dict:
    """Section 4.5.2's FO4 delays at every point, for the comparison only."""
    fo4 = {}
    for r in grid.results:
        caps = grid.stage_caps[(r.process, r.temp)][r.vdd]["inv_1"]
        n_card = predict.card(grid.found[r.process], predict.NFET, r.process, r.temp, predict.NFET_WIDTH)
        p_card = predict.card(grid.found[r.process], predict.PFET, r.process, r.temp, predict.PFET_WIDTH)
        fo4[(r.process, r.vdd, r.temp)] = closedform.fo4_delays(
            caps.load + predict.FANOUT * caps.input, caps.miller, r.vdd,
            closedform.device(n_card, r.vdd, r.temp), closedform.device(p_card, r.vdd, r.temp))
    return fo4


def write(grid: Grid, limit: float, out: Path | None, command: str, date: str, say: Say) -> None:
    if not grid.results:
        return
    rows = pending.read()
    data_folder = (out or Path("results")) / "ring"
    report_path = (out / "ring.md") if out else Path("reports/ring.md")
    data = ring_report.frame(grid.results)
    data_folder.mkdir(parents=True, exist_ok=True)
    data.to_csv(data_folder / "ring.csv", index=False, float_format="%.6g")
    say(f"wrote {data_folder / 'ring.csv'}")
    for path in ring_report.write_plots(data, data_folder):
        say(f"wrote {path}")
    note = ring_report.flattest_note(data)
    if note:
        say(note)
    ring_report.write_report(grid.results, data, limit, report_path, command, date, spice.provenance(),
                             closed_forms(grid), rows)
    say(f"wrote {report_path}")
