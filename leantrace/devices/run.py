"""Device table runs on a process pool"""

from __future__ import annotations

import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from leantrace import pending, spice
from leantrace.devices import cards, catalog, characterise, fit, model, sweeps, table

Say = Callable[[str], None]
Key = tuple[str, str, float]


def _sweep(condition: sweeps.Condition):
    start = time.monotonic()
    instances, cached = characterise.sweep(condition)
    return condition, instances, cached, time.monotonic() - start


def _fit(job):
    device, process, instances, seed = job
    return characterise.fit_card(device, process, instances, seed)


@dataclass
class Run:
    """What one run swept, fitted and judged, and what failed."""
    judged: list[sweeps.Condition]
    seed: int = fit.SEED
    swept: dict[Key, list[sweeps.Points]] = field(default_factory=dict)
    found: cards.CardSet = field(default_factory=cards.CardSet)
    parts: list[characterise.Part] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    decks: int = 0
    card_jobs: int = 0

    @property
    def corners(self) -> list[tuple[str, str]]:
        return sorted({(c.device.name, c.process) for c in self.judged})

    def conditions(self) -> list[sweeps.Condition]:
        """Every deck: the judged conditions and the fit temperatures of their corners."""
        fits = [sweeps.Condition(catalog.lookup(device), process, temp)
                for device, process in self.corners for temp in catalog.FIT_TEMPERATURES]
        return list(dict.fromkeys(fits + self.judged))


def execute(run: Run, jobs: int, say: Say) -> Run:
    """Sweep every deck, fit one card a device, corner and width, and judge the parts asked for."""
    conditions = run.conditions()
    run.decks = len(conditions)
    say(f"lean-trace devices: {len(conditions)} decks on {jobs} workers, held-out seed {run.seed}")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_sweep, c) for c in conditions]
        for done, future in enumerate(as_completed(futures), start=1):
            try:
                condition, instances, cached, seconds = future.result()
            except Exception as error:
                run.failures.append(str(error))
                say(f"[{done}/{len(conditions)}] FAILED: {error}")
                continue
            run.swept[(condition.device.name, condition.process, float(condition.temp))] = instances
            say(f"[{done}/{len(conditions)}] {condition.label} {seconds:.1f} s{' cached' if cached else ''}")

        # one card a device, corner and width
        work = []
        for device_name, process in run.corners:
            device = catalog.lookup(device_name)
            keys = [(device_name, process, float(t)) for t in catalog.FIT_TEMPERATURES]
            if not all(key in run.swept for key in keys):
                run.failures.append(f"{device_name}/{process}: a fit temperature's deck failed, no card")
                continue
            for position, _ in enumerate(device.widths):
                work.append((device, process, {key[2]: run.swept[key][position] for key in keys}, run.seed))
        run.card_jobs = len(work)
        futures = [pool.submit(_fit, job) for job in work]
        for done, future in enumerate(as_completed(futures), start=1):
            try:
                fitted = future.result()
            except Exception as error:
                run.failures.append(str(error))
                say(f"[card {done}/{len(work)}] FAILED: {error}")
                continue
            run.found.add(fitted.device, fitted.process, fitted.width, fitted.card)
            how = "from the cache" if fitted.cached else f"fitted in {fitted.seconds:.0f} s"
            say(f"[card {done}/{len(work)}] {fitted.device}/{fitted.process} w={fitted.width:g} {how}")

    judge_parts(run, say)
    return run


def judge_parts(run: Run, say: Say) -> None:
    bounds = characterise.Bounds.from_spec()
    law_bounds = characterise.Bounds.from_spec(law=True)
    for condition in run.judged:
        key = (condition.device.name, condition.process, float(condition.temp))
        for points in run.swept.get(key, []):
            try:
                card = run.found.lookup(condition.device.name, condition.process, condition.temp, points.width)
                part = characterise.judge(condition, points, card, run.seed)
            except (cards.CardError, model.TemperatureError, characterise.FitFailed) as error:
                run.failures.append(f"{condition.label} w={points.width:g}: {error}")
                continue
            run.parts.append(part)
            limit = law_bounds if part.is_law else bounds
            say(f"{'law ' if part.is_law else ''}{part.label}: current error "
                f"{part.result.current_error_pct:.2f}% (quarter {part.result.quarter_current_pct:.2f}%, "
                f"curves {part.result.curve_current_pct:.2f}%), IOFF error "
                f"{part.result.ioff_error_decades:.3f} decade{'' if part.meets(limit) else ', MISSES'}")


def write(run: Run, out: Path | None, command: str, date: str, say: Say, ring_points: table.RingPoints) -> None:
    """CSVs, histograms and the report of what ran; another seed writes beside the committed results."""
    if not run.parts:
        return
    bounds = characterise.Bounds.from_spec()
    law_bounds = characterise.Bounds.from_spec(law=True)
    rows = pending.read()
    if out is None and run.seed != fit.SEED:
        out = Path("results") / f"seed-{run.seed}"
    data = (out or Path("results")) / "devices"
    report = (out / "device_table.md") if out else Path("reports/device_table.md")
    for path in table.write_csvs(run.parts, bounds, data):
        say(f"wrote {path}")
    for path in table.write_cell_width_csvs(run.parts, bounds, data / "cells"):
        say(f"wrote {path}")
    for path in table.write_histograms(run.parts, bounds, data):
        say(f"wrote {path}")
    table.write_report(run.parts, bounds, law_bounds, set(pending.left_out_devices(rows)),
                       set(pending.left_out_law(rows)), run.found, report, command, date,
                       spice.provenance(), run.seed, ring_points)
    say(f"wrote {report}")


def name_misses(run: Run, say: Say, ring_points: table.RingPoints) -> None:
    """Each part past a limit, whether it is listed, and the row to add if not."""
    rows = pending.read()
    bounds = characterise.Bounds.from_spec()
    law_bounds = characterise.Bounds.from_spec(law=True)
    left_out = pending.left_out_devices(rows)
    law_left_out = pending.left_out_law(rows)
    for part in sorted(run.parts, key=lambda p: (p.is_law, p.key)):
        limit, listed_parts = (law_bounds, law_left_out) if part.is_law else (bounds, left_out)
        if part.meets(limit):
            continue
        listed = "listed" if part.key in listed_parts else "NOT LISTED"
        say(f"left out {part.label}: current error {part.result.current_error_pct:.2f}%, "
            f"IOFF error {part.result.ioff_error_decades:.3f} decade ({listed})")
        if part.key not in listed_parts and run.seed == fit.SEED:
            say(f"  add to signoff/pending: {part.pending_row(limit)}")
        touched = ring_points(part)
        if touched:
            say(f"  ring points on this part: {', '.join(touched)}")
