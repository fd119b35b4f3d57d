"""Keeper sizing against ngspice"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from leantrace import limits, spice
from leantrace.domino import design, keeper, measure, noise
from leantrace.drivers import drive

KEEPER_LIMITS = Path("signoff/keeper.limits.toml")
NOISE_ROW = "keeper_noise_error"
WIDTH_ROW = "keeper_width_error"

# the review's claim: sf needs a slightly wider keeper than ff on sky130
RANK_PROCESSES = ("ff", "sf", "fs")
RANK_TEMP = 150.0
RANK_KEEPER_UM = design.KEEPER_MIN_UM

Say = Callable[[str], None]


class SizingError(RuntimeError):
    """A sizing run that cannot give a true figure."""


def _say(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def _error_pct(model_value: float, reference: float) -> float:
    return abs(model_value - reference) / reference * 100


def conditions(row: str, path: Path = KEEPER_LIMITS) -> tuple[tuple[str, ...] | None, tuple[float, ...]]:
    """The corners (None for every corner) and temperatures at which a locked row is judged."""
    for spec in limits.specs(path):
        if spec.get("name") == row:
            temps = spec.get("at", {}).get("temp")
            if not temps:
                raise limits.LimitsError(f"{path}: row {row} names no temperatures")
            corners = spec.get("corners")
            return (tuple(corners) if corners else None), tuple(float(temp) for temp in temps)
    raise limits.LimitsError(f"{path}: no [[spec]] row named {row}")


def judged(row: str, process: str, temp: float, path: Path = KEEPER_LIMITS) -> bool:
    corners, temps = conditions(row, path)
    return (corners is None or process in corners) and float(temp) in temps


def model_condition(process: str, temp: float, header: str | None = None, build: Path | None = None
                    ) -> keeper.Condition:
    """The cards at their fit temperatures and the output inverter's transfer at this condition."""
    found = drive.fit_cards(process, keeper.wanted(), build)
    return keeper.condition(found, process, temp, measure.transfer(process, temp, header, build))


# sizing at the keeper conditions

@dataclass(frozen=True)
class Built:
    """A gate sized at one keeper condition and built at no less than the kit's narrowest keeper."""
    condition: tuple[str, float]
    sizing: keeper.Sizing

    @property
    def width(self) -> float:
        return round(keeper.built(self.sizing.width), 3)

    @property
    def gate(self) -> design.Gate:
        return design.gate(self.sizing.fan_in, self.sizing.pulldown, self.width)


def size_gates(build: Path | None = None, say: Say = _say) -> list[Built]:
    """Every gate sized by (3.10) at each keeper condition, at NOISE_SHARE of the supply."""
    found = []
    for process, temp in design.KEEPER_CONDITIONS:
        where = model_condition(process, temp, build=build)
        for pulldown in design.PULLDOWNS:
            for fan_in in design.FAN_INS:
                sized = keeper.size(where, fan_in, pulldown, design.NOISE_SHARE * design.VDD)
                found.append(Built((process, temp), sized))
        say(f"keeper: sized {len(design.FAN_INS) * len(design.PULLDOWNS)} gates at {process} {temp:g} C")
    return found


# unity-gain noise

@dataclass(frozen=True)
class NoiseResult:
    built: Built
    process: str
    temp: float
    model: keeper.Noise
    ngspice: float

    @property
    def error_pct(self) -> float:
        return _error_pct(self.model.ugdn, self.ngspice)


def noise_condition(gates: list[Built], process: str, temp: float, header: str | None = None,
                    build: Path | None = None) -> list[NoiseResult]:
    """The model's UGDN of every built gate against ngspice's, from one deck."""
    if not gates:
        raise SizingError("no built gate to judge")
    where = model_condition(process, temp, header, build)
    measured = noise.ugdn([item.gate for item in gates], process, temp, header, build)
    found = []
    for item in gates:
        predicted = keeper.ugdn(where, item.sizing.fan_in, item.sizing.pulldown, item.width)
        found.append(NoiseResult(item, process, temp, predicted, measured[item.gate]))
    return found


# width at the stress noises

@dataclass(frozen=True)
class WidthResult:
    process: str
    temp: float
    model: keeper.Sizing
    ngspice: noise.Width

    @property
    def error_pct(self) -> float | None:
        """None where the bisection does not bracket, so the case is not judged."""
        if not self.ngspice.in_range:
            return None
        return _error_pct(self.model.width, self.ngspice.width)


def stress_cases() -> list[noise.Case]:
    return [noise.Case(fan_in, pulldown, volts) for pulldown in design.PULLDOWNS for fan_in in design.FAN_INS
            for volts in noise.STRESS_NOISES_V]


def width_condition(process: str, temp: float, header: str | None = None, build: Path | None = None,
                    cases: list[noise.Case] | None = None) -> list[WidthResult]:
    cases = stress_cases() if cases is None else cases
    where = model_condition(process, temp, header, build)
    measured = noise.widths(cases, process, temp, header, build)
    return [WidthResult(process, temp, keeper.size(where, case.fan_in, case.pulldown, case.noise), reference)
            for case, reference in zip(cases, measured)]


def worst(results: list, figure: str = "error_pct"):
    """The result with the greatest figure, over those that have one."""
    scored = [item for item in results if getattr(item, figure) is not None]
    if not scored:
        raise SizingError(f"no result holds a {figure} to judge")
    return max(scored, key=lambda item: getattr(item, figure))


# the sizing condition

@dataclass(frozen=True)
class Rank:
    """A corner's need for keeper current at RANK_TEMP: N Isub / Ik per micron on ngspice
    operating points, with the keeper at RANK_KEEPER_UM."""
    process: str
    node: float
    leak: dict[str, float]
    keeper_per_um: float

    def width(self, pulldown: str, fan_in: int) -> float:
        return fan_in * self.leak[pulldown] / self.keeper_per_um


def rank_deck(process: str, temp: float, node: float, noise_volts: float) -> spice.Deck:
    measure.check_temp(temp)
    lines, measures = [], []
    for pulldown in design.PULLDOWNS:
        lines += [f"v{pulldown} d_{pulldown} 0 dc {node:.6g}"]
        lines += measure.instances(pulldown, design.Device(pulldown, keeper.PULLDOWN_WIDTH_UM),
                                   f"d_{pulldown}", "noise", "0", "0")
        measures.append(f"let leak_{pulldown} = -i(v{pulldown})")
    lines += ["vkeeper d_keeper 0 dc " + f"{node:.6g}"]
    lines += measure.instances("keeper", design.Device(keeper.KEEPER_DEVICE, RANK_KEEPER_UM),
                               "d_keeper", "0", "vpwr", "vpwr")
    measures.append(f"let keeper = i(vkeeper) / {RANK_KEEPER_UM:g}")
    names = [f"leak_{pulldown}" for pulldown in design.PULLDOWNS] + ["keeper"]
    text = spice.render(
        "domino_rank.sp",
        process=process, temp_label=f"{temp:g}C",
        models=spice.model_lines(process, temp),
        vdd=f"{design.VDD:g}",
        noise=f"{noise_volts:.6g}",
        devices="\n".join(lines),
        measures="\n".join(measures + [f"print {name}" for name in names]))
    return spice.Deck(f"domino keeper rank {process}/{temp:g}C", text, measures=tuple(names))


def rank(build: Path | None = None) -> list[Rank]:
    """ff, sf and fs at RANK_TEMP, widest need first, each at its own VDIN at NOISE_SHARE."""
    found = []
    level = design.NOISE_SHARE * design.VDD
    for process in RANK_PROCESSES:
        node = measure.transfer(process, RANK_TEMP, build=build).node_at(level)
        deck = rank_deck(process, RANK_TEMP, node, level)
        values = spice.run(deck, build).measures
        leak = {pulldown: values[f"leak_{pulldown}"] for pulldown in design.PULLDOWNS}
        if not (all(value > 0 for value in leak.values()) and values["keeper"] > 0):
            raise SizingError(f"deck {deck.name}: currents {values} must all flow the expected way")
        found.append(Rank(process, node, leak, values["keeper"]))
    return ordered(found)


def ordered(ranks: list[Rank]) -> list[Rank]:
    """Widest keeper first, by the OR32 nfet_01v8_lvt gate and then the other pulldowns."""
    return sorted(ranks, key=lambda item: tuple(-item.width(pulldown, 1) for pulldown in design.PULLDOWNS))


# the whole study

NOISE_CONDITIONS = tuple((process, temp) for process in ("tt", "ss", "ff") for temp in (-40.0, 110.0, 150.0))
WIDTH_CONDITIONS = design.KEEPER_CONDITIONS
SAMPLES = {"ci": {"noise": (("ff", 150.0),), "width": (("ff", 150.0),),
                  "cases": tuple(noise.Case(32, "nfet_01v8_lvt", volts) for volts in noise.STRESS_NOISES_V)}}


@dataclass(frozen=True)
class Study:
    built: list[Built]
    noise: list[NoiseResult]
    widths: list[WidthResult]
    ranks: list[Rank]


def run(noise_conditions=NOISE_CONDITIONS, width_conditions=WIDTH_CONDITIONS, cases=None, jobs: int = 1,
        say: Say = _say) -> Study:
    from concurrent.futures import ProcessPoolExecutor

    built = size_gates(say=say)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        noises = {condition: pool.submit(noise_condition, built, *condition) for condition in noise_conditions}
        widths = {condition: pool.submit(width_condition, *condition, None, None,
                                         list(cases) if cases else None) for condition in width_conditions}
        ranked = pool.submit(rank)
        found_noise, found_widths = [], []
        for (process, temp), future in noises.items():
            results = future.result()
            found_noise += results
            item = worst(results)
            say(f"keeper: UGDN at {process} {temp:g} C, worst error {item.error_pct:.2f}% "
                f"(OR{item.built.sizing.fan_in} {item.built.sizing.pulldown})")
        for (process, temp), future in widths.items():
            results = future.result()
            found_widths += results
            inside = [item for item in results if item.error_pct is not None]
            shown = f"worst error {worst(inside).error_pct:.2f}%" if inside else "no case in range"
            say(f"keeper: widths at {process} {temp:g} C, {len(inside)} of {len(results)} cases in range, {shown}")
        ranks = ranked.result()
    return Study(built, found_noise, found_widths, ranks)


def _condition(process: str, temp: float) -> str:
    return f"{process}, {temp:g} C"


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def markdown(study: Study, command: str, date: str) -> str:
    if not (study.built and study.noise):
        raise SizingError("no keeper results to report")
    lines = [
        "# Keeper sizing",
        "",
        f"This report was made by `{command}` on {date} ({spice.provenance()}). It sizes the keeper of the "
        "domino OR gates by the noise criterion of Section 3.7.1 of the reference thesis (Low-energy "
        "deep-submicron CMOS design) and sets the model against ngspice. The gates are those of doc/domino.md.",
        "",
        "The model takes VDIN, the dynamic node at which the output noise equals the input noise, from "
        "ngspice's DC transfer of the output inverter at each corner and temperature. The leakage of each "
        "pulldown is its 1.0 um card with the gate at the noise and the drain at VDIN. The keeper current per "
        "micron is the pfet_01v8_hvt card of the keeper's own bin, linear in width between the fitted widths of "
        "that bin, with the gate at the feedback inverter's output at VDIN from that inverter's DC transfer in "
        "the same deck. Section 3.7.1 takes the keeper's VGS at VDD, and the feedback node's few millivolts "
        "(the Feedback column) weaken the keeper by 1 to 2% at the stress noises. (3.10) is solved on width, "
        "interval by interval between the fitted widths. The closed form (3.9), which takes VGS at VDD and the "
        "keeper as linear, is given beside it and is not judged. A keeper whose VDD - VDIN exceeds its VDSAT "
        "(the card's VD0 at its width) is flagged, because the linear-keeper assumption then fails.",
        "",
        f"ngspice holds every gate of a condition in one deck. Each sweep is a transient ramp of {noise.RAMP_S * 1e3:g} ms, "
        "slow enough to stand for a DC sweep, from a precharged start set by `.nodeset`. The unity-gain DC "
        f"noise (UGDN) is the last crossing of output and input over a 0 to {noise.UGDN_TOP_V:g} V ramp in "
        f"{noise.UGDN_STEP_V * 1e3:g} mV steps. The width is a {noise.BISECTION_STEPS}-step bisection in the log of "
        f"the width between {design.KEEPER_MIN_UM:g} and {design.KEEPER_MAX_UM:g} um, with `alterparam` and `reset`, "
        "after a bracket at both ends. A case that holds at the narrowest keeper or fails at the widest is out "
        "of range and is not judged. Widths are in um, voltages in V and currents in nA.",
        "",
        f"## Keepers sized at {design.NOISE_SHARE:.0%} of VDD",
        "",
        "| Sized at | Fan-in | Pulldown | VDIN | Feedback (mV) | Leakage a pulldown | (3.10) width | (3.9) width | Built | VDSAT | Keeper linear |",
        "|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for item in study.built:
        sized = item.sizing
        lines.append(f"| {_condition(*item.condition)} | {sized.fan_in} | {sized.pulldown} | {sized.node:.4f} | "
                     f"{sized.feedback * 1e3:.2f} | {sized.leak * 1e9:.4g} | {sized.width:.5f} | {sized.closed_form_width:.5f} | {item.width:.3f} | "
                     f"{sized.vdsat:.3f} | {_yes(sized.linear)} |")

    # unity-gain noise
    item = worst(study.noise)
    lines += [
        "",
        "## Unity-gain DC noise of the built gates",
        "",
        f"The worst error is {item.error_pct:.2f}% (OR{item.built.sizing.fan_in} {item.built.sizing.pulldown} "
        f"sized at {_condition(*item.built.condition)}, judged at {_condition(item.process, item.temp)}), "
        "against the specification's 5% (keeper_noise_error).",
        "",
        "| Condition | Sized at | Fan-in | Pulldown | Keeper | UGDN model | UGDN ngspice | Error (%) | VDD - VDIN | VDSAT | Keeper linear |",
        "|---|---|---:|---|---:|---:|---:|---:|---:|---:|---|",
    ]
    for result in study.noise:
        sized = result.built.sizing
        lines.append(f"| {_condition(result.process, result.temp)} | {_condition(*result.built.condition)} | "
                     f"{sized.fan_in} | {sized.pulldown} | {result.built.width:.3f} | {result.model.ugdn:.4f} | "
                     f"{result.ngspice:.4f} | {result.error_pct:.2f} | {result.model.across:.3f} | "
                     f"{result.model.vdsat:.3f} | {_yes(result.model.linear)} |")

    # widths at the stress noises
    if study.widths:
        inside = [result for result in study.widths if result.error_pct is not None]
        lines += ["", "## Keeper width at the stress noises", ""]
        if inside:
            item = worst(inside)
            closed = max(_error_pct(result.model.closed_form_width, result.ngspice.width) for result in inside)
            grounded = max(_error_pct(result.model.supply_gate_width, result.ngspice.width) for result in inside)
            lines += [f"{len(inside)} of {len(study.widths)} cases lie in range. The worst error is "
                      f"{item.error_pct:.2f}% (OR{item.model.fan_in} {item.model.pulldown} at {item.model.noise:g} V, "
                      f"{_condition(item.process, item.temp)}), against the specification's 5% (keeper_width_error). "
                      f"With the keeper's gate at 0, as Section 3.7.1 takes it, the worst error would be "
                      f"{grounded:.2f}%, and with the closed form (3.9) {closed:.1f}%.", ""]
        else:
            lines += ["No case lies in range, so the width is not judged.", ""]
        lines += [
            "| Condition | Fan-in | Pulldown | Noise | VDIN | Feedback (mV) | Model | Gate at 0 | (3.9) | ngspice "
            "| Error (%) | Gate at 0 error (%) | (3.9) error (%) | VDSAT | Keeper linear |",
            "|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|",
        ]
        for result in study.widths:
            sized = result.model
            if result.error_pct is None:
                reference, error, grounded, closed = f"out of range: {result.ngspice.range_note}", "none", "none", "none"
            else:
                reference = f"{result.ngspice.width:.4f}"
                error = f"{result.error_pct:.2f}"
                grounded = f"{_error_pct(sized.supply_gate_width, result.ngspice.width):.2f}"
                closed = f"{_error_pct(sized.closed_form_width, result.ngspice.width):.1f}"
            lines.append(f"| {_condition(result.process, result.temp)} | {sized.fan_in} | {sized.pulldown} | "
                         f"{sized.noise:g} | {sized.node:.4f} | {sized.feedback * 1e3:.2f} | {sized.width:.4f} | "
                         f"{sized.supply_gate_width:.4f} | {sized.closed_form_width:.4f} | "
                         f"{reference} | {error} | {grounded} | {closed} | {sized.vdsat:.3f} | {_yes(sized.linear)} |")

    # the sizing condition
    if study.ranks:
        lines += [
            "",
            f"## Which corner needs the widest keeper at {RANK_TEMP:g} C",
            "",
            f"Each corner is ranked by N Isub / Ik on ngspice operating points: one pulldown at 1.0 um with its "
            f"gate at {design.NOISE_SHARE:.0%} of VDD, and the keeper at {RANK_KEEPER_UM:g} um with VGS at VDD, "
            "each drain at that corner's own VDIN. The ranking is printed and not judged. Widths are for OR32.",
            "",
            "| Rank | Corner | VDIN | " + " | ".join(f"Leakage, {pulldown}" for pulldown in design.PULLDOWNS)
            + " | Keeper (uA/um) | " + " | ".join(f"OR32 width, {pulldown}" for pulldown in design.PULLDOWNS) + " |",
            "|---:|---|---:|" + "---:|" * (2 * len(design.PULLDOWNS) + 1),
        ]
        for number, item in enumerate(study.ranks, start=1):
            lines.append(f"| {number} | {item.process} | {item.node:.4f} | "
                         + " | ".join(f"{item.leak[pulldown] * 1e9:.4g}" for pulldown in design.PULLDOWNS)
                         + f" | {item.keeper_per_um * 1e6:.2f} | "
                         + " | ".join(f"{item.width(pulldown, 32):.5f}" for pulldown in design.PULLDOWNS) + " |")
    return "\n".join(lines) + "\n"
