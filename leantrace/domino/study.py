"""Domino delay claim against ngspice"""

from __future__ import annotations

import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from typing import Callable

from leantrace import spice
from leantrace.devices import thesis
from leantrace.domino import design, measure, model
from leantrace.wires import drive, liberty

RISE_S = 100e-12
KEEPER_WIDTH = 1.0
THESIS_ERROR_PCT = 6.0
SAMPLES = {"ci": {"fan_ins": (4,), "pulldowns": ("nfet_01v8_lvt",), "pairs": ((("ff", 110.0), ("ss", 110.0)),)}}

Say = Callable[[str], None]


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def pairs() -> tuple:
    """Each keeper condition with the delay condition at its temperature."""
    return tuple(zip(design.KEEPER_CONDITIONS, design.DELAY_CONDITIONS))


@dataclass(frozen=True)
class Result:
    fan_in: int
    pulldown: str
    keeper_condition: tuple[str, float]
    delay_condition: tuple[str, float]
    node_volts: float
    leak: float
    keeper_sized: float
    keeper_built: float
    capacitance: float
    capacitance_measured: float
    model: float | None
    model_note: str
    ngspice: float | None
    ngspice_node: float | None
    ngspice_note: str

    @property
    def error_pct(self) -> float | None:
        if self.model is None or self.ngspice is None:
            return None
        return abs(self.model - self.ngspice) / self.ngspice * 100


def _row(device: str, process: str, temp: float) -> thesis.Row:
    cards = drive.fit_cards(process, {(device, 1.0)})
    return thesis.from_card(cards.lookup(device, process, temp, 1.0), temp)


def run_one(fan_in: int, pulldown: str, keeper_condition: tuple[str, float], delay_condition: tuple[str, float],
            rise: float = RISE_S) -> Result:
    vdd = design.VDD
    keeper_process, keeper_temp = keeper_condition
    process, temp = delay_condition

    # keeper from (3.9) and (3.10) at the worst leakage
    node = vdd - measure.droop(keeper_process, keeper_temp)
    leaking = drive.fit_cards(keeper_process, {(pulldown, 1.0)}).lookup(pulldown, keeper_process, keeper_temp, 1.0)
    leak = float(leaking.current(design.NOISE_SHARE * vdd, node, 0.0, keeper_temp))
    sized = model.keeper_width(leak, fan_in, _row("pfet_01v8_hvt", keeper_process, keeper_temp), node)
    built = max(sized, design.KEEPER_MIN_UM)
    gate = design.gate(fan_in, pulldown, round(built, 3))

    # dynamic node capacitance (3.13) from its parts, and the node as a whole
    charge = measure.charges(gate, process, temp)
    parts = (fan_in * charge.pulldown + charge.keeper + charge.precharge + charge.output_gate
             + charge.feedback_gate)

    # three stages at the slowest evaluation
    try:
        found = model.delay(_row(pulldown, process, temp), _row("pfet_01v8_hvt", process, temp),
                            gate.keeper_um / KEEPER_WIDTH, parts, rise)
        predicted, model_note = found.total, ""
    except model.NoSolution as error:
        predicted, model_note = None, str(error)
    try:
        (measured, at_node), ngspice_note = measure.delays(gate, process, temp, rise, liberty.thresholds()), ""
    except measure.NoEvaluation as error:
        measured, at_node, ngspice_note = None, None, str(error)
    return Result(fan_in, pulldown, keeper_condition, delay_condition, node, leak, sized, gate.keeper_um, parts,
                  charge.dynamic_node, predicted, model_note, measured, at_node, ngspice_note)


def run(fan_ins, pulldowns, chosen_pairs, jobs: int = 1, say: Say = _say) -> list[Result]:
    work = [(n, device, keeper, delay) for keeper, delay in chosen_pairs for device in pulldowns for n in fan_ins]
    results = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_one, *item) for item in work]
        for number, (item, future) in enumerate(zip(work, futures), start=1):
            result = future.result()
            results.append(result)
            shown = f"{result.error_pct:.1f}%" if result.error_pct is not None else "no comparison"
            say(f"domino: [{number}/{len(work)}] OR{item[0]} {item[1]} at {item[3][0]} {item[3][1]:g} C: "
                f"keeper {result.keeper_built:.3f} um, error {shown}")
    return results


def _ps(value: float | None) -> str:
    return "none" if value is None else f"{value * 1e12:.1f}"


def _condition(condition: tuple[str, float]) -> str:
    return f"{condition[0]}, {condition[1]:g} C"


def markdown(results: list[Result], command: str, date: str) -> str:
    if not results:
        raise ValueError("no domino results to report")
    compared = [result for result in results if result.error_pct is not None]
    lines = [
        "# Domino delay claim",
        "",
        f"This report was made by `{command}` on {date} ({spice.provenance()}). It recomputes on sky130 "
        "the comparison of Section 3.9 of the reference thesis (Low-energy deep-submicron CMOS design), "
        "whose delay model of conventional wide fan-in domino gates (Section 3.7.3, with the keeper of "
        "Section 3.7.1 and the dynamic node capacitance of Section 3.7.2) met its simulations within 6%. "
        "The figure is reported and is never a pass mark.",
        "",
        "| | Thesis | lean-trace |",
        "|---|---|---|",
        "| Process | 0.13 um | sky130A (L = 0.15 um) |",
        "| Simulator | HSPICE | ngspice 45 |",
        "| Keeper sized at | fast split, 110 C | ff at 110 C and at 150 C |",
        "| Delay judged at | slow split, 110 C | ss at 110 C and at 150 C |",
        "| Input noise for the keeper | 10% of VDD on every input | the same |",
        "",
        f"The gate sizes are in doc/domino.md. One pulldown switches, with a {RISE_S * 1e12:g} ps input ramp. "
        "The model's delay runs from the input's 50% crossing to the dynamic node at VDD/2, as (3.17) "
        "gives it, and ngspice's from the input's 50% crossing to the output's 50% crossing; the error is "
        "taken between these two, as Section 3.7.3 defines the delay. ngspice's time to the dynamic node "
        "at VDD/2 is given beside, so that the part of the error that lies in the output inverter shows. "
        "The keeper "
        "width of (3.10) is built at the kit's narrowest pfet_01v8_hvt, 0.42 um, where it comes out "
        "narrower. Capacitances are in fF, times in ps.",
        "",
        "| Fan-in | Pulldown | Condition | Keeper sized at | Keeper (3.10) (um) | Keeper built (um) "
        "| C_D (3.13) | C_D measured | Model (ps) | ngspice (ps) | Error (%) | ngspice, node at VDD/2 (ps) |",
        "|---:|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for result in results:
        error = f"{result.error_pct:.1f}" if result.error_pct is not None else "none"
        lines.append(
            f"| {result.fan_in} | {result.pulldown} | {_condition(result.delay_condition)} | "
            f"{_condition(result.keeper_condition)} | {result.keeper_sized:.4f} | {result.keeper_built:.3f} | "
            f"{result.capacitance * 1e15:.2f} | {result.capacitance_measured * 1e15:.2f} | {_ps(result.model)} | "
            f"{_ps(result.ngspice)} | {error} | {_ps(result.ngspice_node)} |")
    lines.append("")
    for result in results:
        for note in (result.model_note, result.ngspice_note):
            if note:
                lines.append(f"- OR{result.fan_in} {result.pulldown} at {_condition(result.delay_condition)}: "
                             f"no delay: {note}")
    if compared:
        worst = max(compared, key=lambda item: item.error_pct)
        lines += ["", f"The worst error is {worst.error_pct:.1f}% (OR{worst.fan_in}, {worst.pulldown}, "
                      f"{_condition(worst.delay_condition)}), beside the thesis's {THESIS_ERROR_PCT:g}%."]
        at_node = [(abs(item.model - item.ngspice_node) / item.ngspice_node * 100, item) for item in compared
                   if item.ngspice_node is not None]
        if at_node:
            share, item = max(at_node, key=lambda pair: pair[0])
            lines += ["", f"Against ngspice's time to the dynamic node at VDD/2, where (3.17) itself ends, the "
                          f"worst error is {share:.1f}% (OR{item.fan_in}, {item.pulldown}, "
                          f"{_condition(item.delay_condition)}). The rest of the error above is the output "
                          "inverter's delay, which (3.17) leaves out."]
    else:
        lines += ["", "No gate gave both a model and an ngspice delay, so there is no error to set beside "
                      f"the thesis's {THESIS_ERROR_PCT:g}%."]
    return "\n".join(lines) + "\n"
