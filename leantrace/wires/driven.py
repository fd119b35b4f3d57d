"""Driver and wire figures against ngspice"""

from __future__ import annotations

from dataclasses import dataclass

from leantrace.drivers import pins
from leantrace.drivers.drive import DriveError, DriverModel, Load
from leantrace.sta.liberty import Thresholds
from leantrace.waveform import WaveformError
from leantrace.rc import moments, response
from leantrace.rc.ladder import SLEWS_S
from leantrace.wires.reference import EDGES, DriverReference
from leantrace.wires.study import Models, carry, ratio, worst
from leantrace.rc.trees import RCTree

SETTLE_ELMORES = 10.0

# figure names as the bench prints them, in report order
FIGURES = {
    "pi": "pi-model sink delay",
    "d2m": "D2M sink delay",
    "elmore": "Elmore sink delay",
    "pin": "pi-model pin delay",
    "slew": "pi-model sink slew",
}


class DrivenError(RuntimeError):
    """A driver case that gave no figure."""


@dataclass(frozen=True)
class Case:
    """One figure of one sink (or of the pin) under one driver, edge, slew and tree."""
    figure: str
    driver: str
    edge: str
    slew: float
    tree: str
    length_um: float
    sink: str
    model: float
    ngspice: float

    @property
    def ratio(self) -> float:
        return ratio(self.model, self.ngspice)

    @property
    def where(self) -> str:
        return f"{self.driver} {self.edge} {self.slew * 1e12:g} ps {self.tree} {self.sink}"


def figures(model: DriverModel, tree: RCTree, rising_input: bool, full: float, thresholds: Thresholds,
            coarse: bool = False) -> Models:
    """Pin and sink figures of one circuit, tree loaded with its sink pins. A coarse pass serves
    only its slews, so it leaves D2M out."""
    transfer = moments.transfer_moments(tree, 3)
    slowest = max(float(transfer[0, sink.node]) for sink in tree.sinks)
    label = f"the pi-model of {tree.net} at {tree.length_um:g} um"
    source, pin = model.pin(rising_input, full, Load.pi(moments.pi_model(tree), label),
                            extra=SETTLE_ELMORES * slowest, coarse=coarse)
    return carry(source, pin, tree, transfer, thresholds, model.vdd, rising_input, model.output_rising(rising_input),
                 d2m=not coarse)


def sink_figures(model: DriverModel, tree: RCTree, built: RCTree, caps: dict[str, pins.PinCap],
                 rising_input: bool, full: float, thresholds: Thresholds) -> Models:
    """Figures of one circuit on the tree as the SPEF reader gave it. Each sink pin carries its
    charge up to the delay threshold under the ramp that reaches it: a coarse first pass takes the
    pin deck's own ramp, the second the ramp that the first pass's pi-model sink slew gives."""
    rising_output = model.output_rising(rising_input)
    ramps = {sink.name: pins.EDGE_S for sink in built.sinks}
    found = figures(model, tree.with_loads(pins.loads(built, caps, rising_output, ramps)), rising_input, full,
                    thresholds, coarse=True)
    ramps = {name: thresholds.full_ramp(slew, rising_output) for name, slew in found.slew.items()}
    return figures(model, tree.with_loads(pins.loads(built, caps, rising_output, ramps)), rising_input, full,
                   thresholds)


def compare(model: DriverModel, reference: DriverReference, read_trees: dict[str, RCTree],
            caps: dict[str, pins.PinCap]) -> list[Case]:
    """Every figure of every circuit of one driver deck, the trees as the SPEF reader gave them."""
    plan = reference.plan
    cases = []
    for edge in EDGES:
        rising_input = edge == "rise"
        rising_output = model.output_rising(rising_input)
        for slew in SLEWS_S:
            full = plan.thresholds.full_ramp(slew, rising_input)
            for name, tree in read_trees.items():
                timing = reference.at(edge, slew, name)
                if timing.circuit.output != ("rise" if rising_output else "fall"):
                    raise DrivenError(f"deck {plan.deck.name}: circuit {timing.circuit.name} has a "
                                      f"{timing.circuit.output} output, the model a "
                                      f"{'rising' if rising_output else 'falling'} one")
                try:
                    found = sink_figures(model, tree, timing.circuit.tree, caps, rising_input, full, plan.thresholds)
                except (DriveError, moments.ReductionError, response.ResponseError, WaveformError) as error:
                    raise DrivenError(f"{model.driver.name} {edge} {slew * 1e12:g} ps {name}: {error}") from error
                common = (model.driver.name, edge, slew, name, plan.length_um)
                cases.append(Case("pin", *common, "pin", found.pin, timing.pin.delay))
                for sink in tree.sinks:
                    measured = timing.sinks[sink.name]
                    for figure in ("pi", "d2m", "elmore"):
                        cases.append(Case(figure, *common, sink.name, getattr(found, figure)[sink.name],
                                          measured.delay))
                    cases.append(Case("slew", *common, sink.name, found.slew[sink.name], measured.slew))
    return cases


def worst_by_figure(cases: list[Case]) -> dict[str, Case]:
    found = {}
    for figure in FIGURES:
        chosen = [case for case in cases if case.figure == figure]
        found[figure] = worst(chosen)
    return found
