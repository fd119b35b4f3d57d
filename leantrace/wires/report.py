"""Driver sections of the wires report"""

from __future__ import annotations

from dataclasses import dataclass

from leantrace import pending
from leantrace.drivers.drivers import driver as find_driver
from leantrace.wires import driven, flow, lumped

NAMES = {"pi": "pi-model", "d2m": "D2M", "elmore": "Elmore", "pin": "pin", "slew": "slew"}


@dataclass(frozen=True)
class GridPoint:
    """The cases of every driver at one process, temperature and length."""
    process: str
    temp: float
    length_um: float
    cases: tuple[driven.Case, ...]


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def _ratio(value: float) -> str:
    text = f"{value:.2f}"
    if value > 1.0 and text == "1.00":
        text = f"{value:.6f}".rstrip("0")
    return text


def condition_of(point: GridPoint) -> flow.Condition:
    found = flow.Condition(point.process, point.temp, point.length_um)
    for name in dict.fromkeys(case.driver for case in point.cases):
        found.runs.append(flow.DriverRun(find_driver(name), None, None,
                                         [case for case in point.cases if case.driver == name]))
    return found


def delay_table(points: list[GridPoint]) -> str:
    """One row a driver, tree, length, edge, slew and sink, at the report's own condition."""
    lines = [
        "| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Sink | ngspice pin (ps) | Model pin (ps) "
        "| ngspice sink (ps) | pi-model (ps) | D2M (ps) | Elmore (ps) | ngspice slew (ps) | pi-model slew (ps) |",
        "|---|---|---:|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for point in points:
        by_key: dict[tuple, dict[str, driven.Case]] = {}
        for case in point.cases:
            key = (case.driver, case.tree, case.edge, case.slew)
            by_key.setdefault(key, {})[(case.figure, case.sink)] = case
        for (name, tree, edge, slew), found in by_key.items():
            pin = found[("pin", "pin")]
            sinks = sorted({sink for _, sink in found if sink != "pin"})
            for sink in sinks:
                cells = [name, tree, f"{point.length_um:g}", edge, f"{slew * 1e12:g}", sink.split(":")[0],
                         _ps(pin.ngspice), _ps(pin.model), _ps(found[("pi", sink)].ngspice),
                         _ps(found[("pi", sink)].model), _ps(found[("d2m", sink)].model),
                         _ps(found[("elmore", sink)].model), _ps(found[("slew", sink)].ngspice),
                         _ps(found[("slew", sink)].model)]
                lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def grid_table(points: list[GridPoint], rows: list[pending.Row]) -> tuple[str, list[str]]:
    """Worst ratio of each figure at each process, temperature and length, after the pending
    list's left-out rows, and the notes that explain them."""
    lines = [
        "| Corner | Temp (C) | Length (um) | pi-model | D2M | Elmore | Pin | Slew | Worst pi-model case |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    notes = []
    for point in points:
        worst, found = flow.gate(condition_of(point), rows)
        notes += [f"{point.process}, {point.temp:g} C, {point.length_um:g} um: {note}" for note in found
                  if not note.startswith("judged ")]
        case = worst["pi"]
        lines.append(f"| {point.process} | {point.temp:g} | {point.length_um:g} | "
                     + " | ".join(_ratio(worst[figure].ratio) for figure in driven.FIGURES)
                     + f" | {case.where} ({_ps(case.model)} against {_ps(case.ngspice)} ps) |")
    return "\n".join(lines), notes


def driver_only_table(found: dict[tuple[str, float], list[driven.Case]]) -> str:
    lines = [
        "| Corner | Temp (C) | Driver | Cases | Worst ratio | Where | Model (ps) | ngspice (ps) |",
        "|---|---:|---|---:|---:|---|---:|---:|",
    ]
    for (process, temp), cases in found.items():
        for name in dict.fromkeys(case.driver for case in cases):
            own = [case for case in cases if case.driver == name]
            case = driven.worst(own)
            lines.append(f"| {process} | {temp:g} | {name} | {len(own)} | {_ratio(case.ratio)} | "
                         f"{case.edge} {case.slew * 1e12:g} ps, {case.sink} | {_ps(case.model)} | {_ps(case.ngspice)} |")
    return "\n".join(lines)


def loads_text() -> str:
    values = [f"{load * 1e15:g}" for load in lumped.LOADS_F]
    return f"{', '.join(values[:-1])} and {values[-1]}"
