"""Paths report"""

from __future__ import annotations

from typing import Sequence

from leantrace import spice
from leantrace.paths import designs, flow, timing
from leantrace.paths.flow import CornerRun, PathResult
from leantrace.sta import runner


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _loads() -> str:
    named = [f"{designs.output_load_ff(design):g} fF in {design}" for design in designs.DESIGNS]
    return ", ".join(named[:-1]) + " and " + named[-1]


def cells_text(result: PathResult) -> str:
    return ", ".join(f"{_short(cell)} ({instance})" for instance, cell in result.path.cells)


def verdict(result: PathResult, judged: bool, limit: float) -> str:
    if not judged:
        return "reported"
    return "pass" if result.error_pct <= limit else "miss"


def stages(result: PathResult) -> list[str]:
    lines = ["| Pin | Edge | OpenSTA arrival (ps) | ngspice arrival (ps) | OpenSTA slew (ps) | ngspice slew (ps) |",
             "|---|---|---:|---:|---:|---:|"]
    for pin, arrival, slew in zip(result.path.pins, result.ngspice_arrivals_ps, result.ngspice_slews_ps):
        lines.append(f"| {pin.pin} | {pin.edge} | {pin.arrival_ps:.1f} | {arrival:.1f} | {pin.slew_ps:.1f} | {slew:.1f} |")
    return lines


def markdown(runs: Sequence[CornerRun], judged: Sequence[str], limit: float, command: str, date: str) -> str:
    lines = [
        "# Whole timed paths", "",
        f"This report was made by `{command}` on {date} ({spice.provenance()}, OpenSTA {runner.VERSION}). "
        f"The designs {', '.join(designs.DESIGNS[:-1])} and {designs.DESIGNS[-1]} (tests/cases/paths/) are mapped by Yosys with abc onto the "
        "written library of each corner, and every net is a met1 tree whose trunk and branch lengths come from "
        "the design's wire case. At every corner below the mapped netlist fitted its wire case, so every corner "
        "times the same cells and nets. OpenSTA reads the Liberty, the netlist and the SPEF, and times the worst "
        "path to each output and from each input for each edge of the launching input, with an input transition "
        f"of {timing.INPUT_SLEW_PS:g} ps and a load on every output of {_loads()}. Each of these paths "
        "is timed again for the other edge. ngspice runs every path and edge as one circuit of the kit's cell "
        "netlists, with the side inputs tied at the side state of the written arc and every net as its full "
        "RC ladder. The error is abs(OpenSTA - ngspice) / ngspice.", "",
        f"The row {flow.ROW} of {flow.LIMITS} holds the worst error within {limit:g}% at "
        f"{', '.join(judged)}. At the kit's own corners the error is reported only, and OpenSTA's delay with the "
        "kit's Liberty on the same netlist and SPEF is given beside it.", "",
        "## Worst error by corner", "",
        "| Corner | Paths and edges | Worst error (%) | Design | Path | Edge | OpenSTA (ps) | ngspice (ps) | Verdict |",
        "|---|---:|---:|---|---|---|---:|---:|---|",
    ]
    for run in runs:
        worst = flow.worst(run.results)
        lines.append(f"| {run.corner.name} | {len(run.results)} | {worst.error_pct:.2f} | {worst.design} | "
                     f"{worst.path.start} to {worst.path.end} | {worst.path.launch} | {worst.sta_ps:.1f} | "
                     f"{worst.ngspice_ps:.1f} | {verdict(worst, run.corner.name in judged, limit)} |")

    # the worst path of each judged corner, pin by pin
    for run in runs:
        if run.corner.name not in judged:
            continue
        worst = flow.worst(run.results)
        lines += ["", f"## Worst path at {run.corner.name}", "",
                  f"{worst.design}, {worst.path.launch} launch from {worst.path.start} to {worst.path.end}, "
                  f"through {cells_text(worst)}. Arrivals run from the launching input's 50% crossing.", ""]
        lines += stages(worst)

    # every path at every corner
    for run in runs:
        kit = run.kit_liberty is not None
        lines += ["", f"## Paths at {run.corner.name}", ""]
        if kit:
            lines += [f"The kit column is OpenSTA with {run.kit_liberty.name} on the same netlist and SPEF.", ""]
        lines += ["| Design | Path | Edge | Cells | OpenSTA (ps) | ngspice (ps) | Error (%) |"
                  + (" Kit Liberty, OpenSTA (ps) |" if kit else ""),
                  "|---|---|---|---|---:|---:|---:|" + ("---:|" if kit else "")]
        for result in run.results:
            row = (f"| {result.design} | {result.path.start} to {result.path.end} | {result.path.launch} | "
                   f"{cells_text(result)} | {result.sta_ps:.1f} | {result.ngspice_ps:.1f} | {result.error_pct:.2f} |")
            if kit:
                row += f" {result.kit_ps:.1f} |" if result.kit_ps is not None else " none |"
            lines.append(row)
    lines += ["", "You can rebuild this report with `lean-trace paths --jobs N`.", ""]
    return "\n".join(lines)
