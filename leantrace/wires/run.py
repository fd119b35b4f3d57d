"""Wire study runs"""

from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

from leantrace import spice
from leantrace.wires import sta, study, technology, trees

Say = Callable[[str], None]

# one length of each tree; line20 at 2000 um is the strong-driver case of the plan's review
SAMPLES = {"ci": (("line20", 2000.0), ("branch3", 300.0), ("line_buf8", 1000.0))}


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
    work = [(drv, name, length) for drv in sta.DRIVERS for name, length in chosen]
    sta.sta_version()
    layer = technology.read()

    def one(point):
        drv, name, length = point
        started = time.monotonic()
        rows = sta.run_point(drv, name, length, sta.SLEWS_PS, layer, folder / drv.name / f"{name}_{length:g}um")
        say(f"wires: sta {drv.name} {name} {length:g} um, {time.monotonic() - started:.1f} s")
        return rows

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [row for rows in pool.map(one, work) for row in rows]


def execute(chosen: list[tuple[str, float]], out: Path | None, jobs: int, command: str, date: str,
            say: Say = _say) -> Path:
    """The wire-only figure and the OpenSTA table of the trees and lengths chosen, written as a report."""
    folder = (out or Path("results")) / "wires"
    report = (out / "wires.md") if out else Path("reports/wires.md")

    # wire-only figure against ngspice
    setup = study.prepare()
    rows = []
    for number, (name, length) in enumerate(chosen, start=1):
        say(f"wires: [{number}/{len(chosen)}] {name} at {length:g} um")
        rows += study.run_case(name, length, setup)

    # OpenSTA table, with its netlists and SPEF files
    timing = timing_table(chosen, folder / "spef", jobs, say)
    say(f"wires: wrote {len(timing) // (2 * len(sta.SLEWS_PS))} netlists and SPEF files under {folder / 'spef'}")

    lines = [
        "# Wires",
        "",
        f"This report was made by `{command}` on {date} ({spice.provenance()}). It holds the "
        "wire-only figure, which drives each tree from an ideal source through 1.5 kohm, and the "
        "OpenSTA table of the five drivers on the same trees. The driver models and the gated wires "
        "bench are not built yet.",
        "",
        study.section(rows, setup),
        sta.markdown(timing),
    ]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {report}")
    return report
