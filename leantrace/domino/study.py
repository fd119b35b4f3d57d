"""Domino delay claim against ngspice"""

from __future__ import annotations

import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from typing import Callable

from leantrace import spice
from leantrace.devices import thesis
from leantrace.domino import design, measure, model
from leantrace.drivers import drive
from leantrace.sta import liberty

RISE_S = 100e-12
KEEPER_WIDTH = 1.0
THESIS_ERROR_PCT = 6.0
# Figure 3.20 divides each delay by that of the 4-input high-threshold gate
REFERENCE_GATE = (4, "nfet_01v8")
SAMPLES = {"ci": {"fan_ins": (4,), "pulldowns": ("nfet_01v8_lvt", "nfet_01v8"),
                  "pairs": ((("ff", 110.0), ("ss", 110.0)),)}}

Say = Callable[[str], None]


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def pairs() -> tuple:
    """Each keeper condition with the delay condition at its temperature."""
    return tuple(zip(design.KEEPER_CONDITIONS, design.DELAY_CONDITIONS))


class Delays:
    """The model's delay beside ngspice's to the dynamic node at VDD/2 and to the output's 50%
    crossing, and the error against each."""
    model: float | None
    ngspice: float | None
    ngspice_node: float | None

    @property
    def node_error_pct(self) -> float | None:
        """(3.17) against ngspice's time to the dynamic node at VDD/2."""
        return _error_pct(self.model, self.ngspice_node)

    @property
    def output_error_pct(self) -> float | None:
        """(3.17) against ngspice's time to the output's 50% crossing."""
        return _error_pct(self.model, self.ngspice)


@dataclass(frozen=True)
class Result(Delays):
    fan_in: int
    pulldown: str
    keeper_condition: tuple[str, float]
    delay_condition: tuple[str, float]
    node_volts: float
    keeper_vdsat: float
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


def _error_pct(model_value: float | None, ngspice_value: float | None) -> float | None:
    if model_value is None or ngspice_value is None:
        return None
    return abs(model_value - ngspice_value) / ngspice_value * 100


def _ratio(value: float | None, reference: float | None) -> float | None:
    if value is None or reference is None:
        return None
    return value / reference


@dataclass(frozen=True)
class Normalised(Delays):
    """A gate's delays each divided by its own reference gate's at the same conditions."""
    result: Result
    model: float | None
    ngspice_node: float | None
    ngspice: float | None


def normalised(results: list[Result]) -> list[Normalised]:
    """Every gate whose reference gate ran at the same keeper and delay conditions, as Figure 3.20
    plots them."""
    references = {(item.keeper_condition, item.delay_condition): item for item in results
                  if (item.fan_in, item.pulldown) == REFERENCE_GATE}
    found = []
    for item in results:
        reference = references.get((item.keeper_condition, item.delay_condition))
        if reference is None:
            continue
        found.append(Normalised(item, _ratio(item.model, reference.model),
                                _ratio(item.ngspice_node, reference.ngspice_node),
                                _ratio(item.ngspice, reference.ngspice)))
    return found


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
    keeper_row = _row("pfet_01v8_hvt", keeper_process, keeper_temp)
    sized = model.keeper_width(leak, fan_in, keeper_row, node)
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
    return Result(fan_in, pulldown, keeper_condition, delay_condition, node, keeper_row.vd0, leak, sized,
                  gate.keeper_um, parts,
                  charge.dynamic_node, predicted, model_note, measured, at_node, ngspice_note)


def run(fan_ins, pulldowns, chosen_pairs, jobs: int = 1, say: Say = _say) -> list[Result]:
    work = [(n, device, keeper, delay) for keeper, delay in chosen_pairs for device in pulldowns for n in fan_ins]
    results = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_one, *item) for item in work]
        for number, (item, future) in enumerate(zip(work, futures), start=1):
            result = future.result()
            results.append(result)
            shown = f"{result.node_error_pct:.1f}%" if result.node_error_pct is not None else "no comparison"
            say(f"domino: [{number}/{len(work)}] OR{item[0]} {item[1]} at {item[3][0]} {item[3][1]:g} C: "
                f"keeper {result.keeper_built:.3f} um, error {shown}")
    return results


def _ps(value: float | None) -> str:
    return "none" if value is None else f"{value * 1e12:.1f}"


def _pct(value: float | None) -> str:
    return "none" if value is None else f"{value:.1f}"


def _share(value: float | None) -> str:
    return "none" if value is None else f"{value:.3f}"


def _condition(condition: tuple[str, float]) -> str:
    return f"{condition[0]}, {condition[1]:g} C"


def _worst(items, figure: str) -> str | None:
    """The worst value of a figure over the items that have it, with the gate it belongs to."""
    scored = [(getattr(item, figure), getattr(item, "result", item)) for item in items
              if getattr(item, figure) is not None]
    if not scored:
        return None
    value, result = max(scored, key=lambda pair: pair[0])
    return f"{value:.1f}% (OR{result.fan_in}, {result.pulldown}, {_condition(result.delay_condition)})"


def markdown(results: list[Result], command: str, date: str) -> str:
    if not results:
        raise ValueError("no domino results to report")
    reference = f"OR{REFERENCE_GATE[0]} {REFERENCE_GATE[1]}"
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
        "Section 3.7.3 defines the delay in two ways. Its text takes \"the time between the moment when "
        "input is 50% of VDD till when the output reaches 50% of VDD\", and (3.17) gives \"the total delay "
        "for the dynamic node to discharge from VDD to VDD/2\". The model computes the second, so the "
        "headline error sets it against ngspice's time from the input's 50% crossing to the dynamic node at "
        "VDD/2. The error against ngspice's output at its 50% crossing is given beside it. The difference "
        "between the two ngspice delays is the output inverter's, which (3.17) leaves out.",
        "",
        f"The gate sizes are in doc/domino.md. One pulldown switches, with a {RISE_S * 1e12:g} ps input ramp. "
        "The keeper width of (3.10) is built at the kit's narrowest pfet_01v8_hvt, 0.42 um, where it comes "
        "out narrower. Capacitances are in fF, times in ps.",
        "",
        "| Fan-in | Pulldown | Condition | Keeper sized at | Keeper (3.10) (um) | Keeper built (um) "
        "| C_D (3.13) | C_D measured | Model (ps) | ngspice, node at VDD/2 (ps) | Error (%) "
        "| ngspice, output (ps) | Error against output (%) |",
        "|---:|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for result in results:
        lines.append(
            f"| {result.fan_in} | {result.pulldown} | {_condition(result.delay_condition)} | "
            f"{_condition(result.keeper_condition)} | {result.keeper_sized:.4f} | {result.keeper_built:.3f} | "
            f"{result.capacitance * 1e15:.2f} | {result.capacitance_measured * 1e15:.2f} | {_ps(result.model)} | "
            f"{_ps(result.ngspice_node)} | {_pct(result.node_error_pct)} | {_ps(result.ngspice)} | "
            f"{_pct(result.output_error_pct)} |")
    notes = [f"- OR{result.fan_in} {result.pulldown} at {_condition(result.delay_condition)}: no delay: {note}"
             for result in results for note in (result.model_note, result.ngspice_note) if note]
    if notes:
        lines += [""] + notes

    # headline like for like, then against the output
    node = _worst(results, "node_error_pct")
    output = _worst(results, "output_error_pct")
    if node:
        lines += ["", f"Against ngspice's time to the dynamic node at VDD/2, which (3.17) computes, the worst "
                      f"error is {node}, beside the thesis's {THESIS_ERROR_PCT:g}%."]
    else:
        lines += ["", "No gate gave both a model delay and ngspice's time to the dynamic node at VDD/2, so "
                      f"there is no error to set beside the thesis's {THESIS_ERROR_PCT:g}%."]
    if output:
        lines += ["", f"Against ngspice's output, the worst error is {output}."]

    # the linear-keeper assumption of Section 3.7.1 at each keeper condition
    keepers = {result.keeper_condition: result for result in results}
    lines += [
        "",
        "Section 3.7.1 takes the keeper as linear, which holds while VDD - VDIN stays below the keeper's "
        "VDSAT. VDSAT is the VD0 of the pfet_01v8_hvt card at 1.0 um, from which (3.9) scales the keeper.",
        "",
        "| Keeper sized at | VDIN (V) | VDD - VDIN (V) | VDSAT, 1.0 um card (V) | Keeper linear |",
        "|---|---:|---:|---:|---|",
    ]
    for condition, result in sorted(keepers.items()):
        across = design.VDD - result.node_volts
        lines.append(f"| {_condition(condition)} | {result.node_volts:.3f} | {across:.3f} | "
                     f"{result.keeper_vdsat:.3f} | {'yes' if across < result.keeper_vdsat else 'no'} |")

    # each set divided by its own reference gate, as Figure 3.20 plots them
    scaled = normalised(results)
    lines += [
        "",
        "## Normalised as Figure 3.20",
        "",
        f"Figure 3.20 plots the delays divided by that of the high-threshold 4-input gate. Here each set "
        f"is divided by its own {reference} gate at the same conditions: the model's delays by the model's, "
        "and each ngspice delay by ngspice's.",
        "",
    ]
    if scaled:
        lines += [
            "| Fan-in | Pulldown | Condition | Model, normalised | ngspice node, normalised | Error (%) "
            "| ngspice output, normalised | Error against output (%) |",
            "|---:|---|---|---:|---:|---:|---:|---:|",
        ]
        for item in scaled:
            result = item.result
            lines.append(
                f"| {result.fan_in} | {result.pulldown} | {_condition(result.delay_condition)} | "
                f"{_share(item.model)} | {_share(item.ngspice_node)} | {_pct(item.node_error_pct)} | "
                f"{_share(item.ngspice)} | {_pct(item.output_error_pct)} |")
        node = _worst(scaled, "node_error_pct")
        output = _worst(scaled, "output_error_pct")
        if node and output:
            lines += ["", f"Normalised, the worst error is {node} against the dynamic node and {output} "
                          "against the output."]
        else:
            lines += ["", "Some normalised delays are missing, so no worst normalised error is given."]
    missing = sorted({(result.keeper_condition, result.delay_condition) for result in results} -
                     {(item.result.keeper_condition, item.result.delay_condition) for item in scaled})
    for keeper, delay in missing:
        lines += ["", f"No {reference} gate ran at {_condition(delay)} with its keeper sized at "
                      f"{_condition(keeper)}, so those gates are not normalised."]
    return "\n".join(lines) + "\n"
