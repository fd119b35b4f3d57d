"""Signoff bench commands"""

from __future__ import annotations

import os
import sys
from pathlib import Path

from leantrace import pending, spice
from leantrace.devices import cards, catalog, characterise, sweeps


class BenchError(RuntimeError):
    """A bench that cannot give a true figure."""


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def _environment() -> tuple[str, float, str]:
    missing = [name for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER names {header}, which does not exist")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    return spice.check_process(os.environ["SIGNOFF_PROCESS"]), temp, header.read_text()


def gate(parts: list[characterise.Part], left_out: dict, bounds: characterise.Bounds
          ) -> tuple[float, float, list[str]]:
    """Worst figures over the parts written (every width), and the lines that explain them."""
    notes = []
    judged = []
    for part in parts:
        figures = (f"current error {part.result.current_error_pct:.2f}% (quarter "
                   f"{part.result.quarter_current_pct:.2f}%, curves {part.result.curve_current_pct:.2f}%), "
                   f"IOFF error {part.result.ioff_error_decades:.3f} decade")
        if part.key in left_out:
            if part.meets(bounds):
                raise BenchError(f"{part.label} is listed as left out (signoff/pending line "
                                 f"{left_out[part.key].line}) but meets both limits ({figures}); "
                                 "drop the row")
            notes.append(f"left out {part.label}: {figures}")
            continue
        notes.append(f"judged {part.label}: {figures}")
        judged.append(part)
    if not judged:
        raise BenchError("no part is left to judge at this condition")
    current = characterise.worst_part(judged, "current_error_pct").result.current_error_pct
    ioff = characterise.worst_part(judged, "ioff_error_decades").result.ioff_error_decades
    return current, ioff, notes


def devices() -> int:
    process, temp, header = _environment()
    law = float(temp) not in {float(t) for t in catalog.FIT_TEMPERATURES}
    bounds = characterise.Bounds.from_spec(law)
    rows = pending.read()
    left_out = pending.left_out_law(rows) if law else pending.left_out_devices(rows)

    found = cards.CardSet()
    own: list[tuple[sweeps.Condition, sweeps.Points]] = []
    for name in catalog.BUILT:
        device = catalog.lookup(name)

        # sweeps at the fit temperatures; this bench's own condition reads the header
        by_width: dict[float, dict[float, sweeps.Points]] = {}
        for fit_temp in catalog.FIT_TEMPERATURES:
            condition = sweeps.Condition(device, process, fit_temp)
            instances, cached = characterise.sweep(condition, header if float(fit_temp) == float(temp) else None)
            _say(f"devices bench: swept {condition.label}{' (cached)' if cached else ''}")
            for points in instances:
                by_width.setdefault(points.width, {})[float(fit_temp)] = points
        condition = sweeps.Condition(device, process, temp)
        if law:
            instances, cached = characterise.sweep(condition, header)
            _say(f"devices bench: swept {condition.label}{' (cached)' if cached else ''}")
            own += [(condition, points) for points in instances]
        else:
            own += [(condition, by_width[width][float(temp)]) for width in by_width]

        # one card a width, fitted once for every bench through the cache
        for width, instances_by_temp in by_width.items():
            fitted = characterise.fit_card(device, process, instances_by_temp)
            found.add(device.name, process, width, fitted.card)
            _say(f"devices bench: card {device.name}/{process} w={width:g} "
                 f"{'from the cache' if fitted.cached else f'fitted in {fitted.seconds:.0f} s'}")

    # judge each part with the card its lookup gives
    parts = [characterise.judge(condition, points,
                                found.lookup(condition.device.name, process, temp, points.width))
             for condition, points in own]
    current, ioff, notes = gate(parts, left_out, bounds)
    for note in notes:
        _say("  " + note)
    prefix = "law_" if law else ""
    print(f"{prefix}current_error_pct = {current:.4f}")
    print(f"{prefix}ioff_error_decades = {ioff:.4f}")
    return 0


def ring() -> int:
    from leantrace.ring import flow

    process, temp, header = _environment()
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not vdd_text:
        raise BenchError("SIGNOFF_VDD not set; run this bench through signoff")
    vdd = float(vdd_text)
    left_out = pending.left_out_ring(pending.read())
    key = (process, round(vdd, 3), float(temp))

    # fits at the four fit temperatures, then this point
    _say(f"ring bench: fitting {process} cards at the fit temperatures")
    found = flow.fit_cards(process)
    _say(f"ring bench: {process} {vdd:g} V {temp:g} C, capacitances, prediction and ring run")
    result = flow.point(found, process, vdd, temp, header)
    _say(f"ring bench: predicted {result.predicted_s * 1e9:.3f} ns, ngspice {result.measured_s * 1e9:.3f} ns "
         f"({result.retries} reruns), error {result.error_pct:.2f}%")
    if key in left_out:
        raise BenchError(f"ring point {result.label} is listed as left out (signoff/pending line "
                         f"{left_out[key].line}); its measured error is {result.error_pct:.2f}%, and a "
                         "gated ring point cannot be left out")
    print(f"period_error_pct = {result.error_pct:.4f}")
    return 0


def wires() -> int:
    from leantrace.wires import flow

    process, temp, header = _environment()
    length_text = os.environ.get("SIGNOFF_LENGTH_UM")
    if not length_text:
        raise BenchError("SIGNOFF_LENGTH_UM not set; run this bench through signoff")
    try:
        length = float(length_text)
    except ValueError:
        raise BenchError(f"SIGNOFF_LENGTH_UM={length_text!r} is not a number") from None
    rows = pending.read()

    # models and references of every built driver
    _say(f"wires bench: {process} {temp:g} C {length:g} um, drivers {', '.join(flow.BUILT)}")
    condition = flow.run(process, temp, length, header, say=_say)
    worst, notes = flow.gate(condition, rows)
    for note in notes:
        _say("  " + note)
    for figure, case in worst.items():
        _say(f"  worst {figure}: ratio {case.ratio:.3f} at {case.where} "
             f"(model {case.model * 1e12:.2f} ps, ngspice {case.ngspice * 1e12:.2f} ps)")
    for figure in ("pi", "d2m", "elmore", "pin", "slew"):
        print(f"{figure}_error_ratio = {worst[figure].ratio:.4f}")
    return 0


def keeper() -> int:
    from leantrace.domino import sizing

    process, temp, header = _environment()

    # gates sized at the keeper conditions, judged here by their noise
    _say(f"keeper bench: sizing the gates at {', '.join(f'{p} {t:g} C' for p, t in sizing.WIDTH_CONDITIONS)}")
    built = sizing.size_gates(say=_say)
    noise = sizing.noise_condition(built, process, temp, header)
    for result in noise:
        _say(f"  OR{result.built.sizing.fan_in} {result.built.sizing.pulldown} keeper {result.built.width:g} um "
             f"(sized at {result.built.condition[0]} {result.built.condition[1]:g} C): UGDN model "
             f"{result.model.ugdn:.4f} V, ngspice {result.ngspice:.4f} V, error {result.error_pct:.2f}%")
    worst = sizing.worst(noise)
    print(f"noise_error_pct = {worst.error_pct:.4f}")

    # the width only where its row is judged
    if not sizing.judged(sizing.WIDTH_ROW, process, temp):
        _say(f"keeper bench: {sizing.WIDTH_ROW} is not judged at {process} {temp:g} C")
        return 0
    widths = sizing.width_condition(process, temp, header)
    for result in widths:
        case = result.ngspice.case
        shown = (f"ngspice {result.ngspice.width:.4f} um, error {result.error_pct:.2f}%" if result.error_pct is not None
                 else f"out of range, not judged: {result.ngspice.range_note}")
        _say(f"  {case.label}: model {result.model.width:.4f} um, {shown}")
    inside = [result for result in widths if result.error_pct is not None]
    if not inside:
        raise BenchError(f"no gate and noise has a bisected width between the kit's narrowest keeper and "
                         f"the range's end at {process} {temp:g} C, so the width cannot be judged")
    print(f"width_error_pct = {sizing.worst(inside).error_pct:.4f}")
    return 0


def paths() -> int:
    from leantrace.liberty import flow as liberty_flow
    from leantrace.paths import designs, flow

    process, temp, header = _environment()
    name, vdd_text = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_VDD")
    if not name or not vdd_text:
        raise BenchError("SIGNOFF_CORNER or SIGNOFF_VDD not set; run this bench through signoff")
    corners = {corner.name: corner for corner in liberty_flow.corners()}
    if name not in corners:
        raise BenchError(f"SIGNOFF_CORNER={name} is not a corner of {liberty_flow.LIMITS}")
    corner = corners[name]
    if (corner.process, corner.temp) != (process, temp) or abs(corner.vdd - float(vdd_text)) > 1e-6:
        raise BenchError(f"signoff runs {process} {vdd_text} V {temp:g} C, but corner {name} is "
                         f"{corner.process} {corner.vdd:g} V {corner.temp:g} C")

    # every path and edge of both designs, this corner's decks through the header
    liberty = designs.liberty_path(name)
    _say(f"paths bench: {name} with {liberty}")
    run = flow.run_corner(corner, liberty, liberty_flow.LIB / name / liberty_flow.SIDE_STATES, header, say=_say)
    for result in run.results:
        _say(f"  {result.design} {result.path.launch} {result.path.start} to {result.path.end}: OpenSTA "
             f"{result.sta_ps:.1f} ps, ngspice {result.ngspice_ps:.1f} ps, error {result.error_pct:.2f}%")
    worst = flow.worst(run.results)
    _say(f"paths bench: worst {worst.design} {worst.path.launch} {worst.path.start} to {worst.path.end}, "
         f"{len(run.results)} paths and edges in {run.seconds:.0f} s")
    print(f"delay_error_pct = {worst.error_pct:.4f}")
    return 0


BENCHES = {"devices": devices, "ring": ring, "wires": wires, "keeper": keeper, "paths": paths}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        _say(f"usage: python -m leantrace.bench {{{'|'.join(BENCHES)}}}")
        return 2
    try:
        return BENCHES[argv[0]]()
    except Exception as error:
        _say(f"{argv[0]} bench failed: {type(error).__name__}: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
