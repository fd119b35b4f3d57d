"""Driver model from the device cards"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from leantrace.devices.cards import CardSet
from leantrace.ring.predict import _current
from leantrace.ring.stage import CurrentTable, Waveform
from leantrace.wires import cellnet, response
from leantrace.wires.moments import PiModel
from leantrace.wires.nodecaps import NodeCaps
from leantrace.wires.sta import Driver

MAX_EVALUATIONS = 400_000
MAX_SPANS = 5
SETTLED = 0.002
RTOL = 1e-8
RAMP_STEPS = 20
TAIL_STEPS = 2000


class DriveError(RuntimeError):
    """A driver model that cannot be built or whose integration did not finish within its bounds."""


@dataclass(frozen=True)
class Load:
    """What the driver pin sees: a pi-model, or a lumped capacitor where resistance is 0."""
    near: float
    resistance: float
    far: float
    label: str

    @classmethod
    def pi(cls, model: PiModel, label: str) -> Load:
        return cls(model.near, model.resistance, model.far, label)

    @classmethod
    def lumped(cls, capacitance: float, label: str) -> Load:
        return cls(capacitance, 0.0, 0.0, label)

    @property
    def total(self) -> float:
        return self.near + self.far


@dataclass
class StageModel:
    stage: cellnet.Stage
    pull_up: CurrentTable
    pull_down: CurrentTable

    def current(self, vin: float, vout: float) -> float:
        """Current into the stage's output node."""
        return self.pull_up(vin, vout) - self.pull_down(vin, vout)


@dataclass
class DriverModel:
    driver: Driver
    process: str
    temp: float
    vdd: float
    stages: list[StageModel]
    caps: dict[bool, NodeCaps]

    @property
    def nodes(self) -> tuple[str, ...]:
        return tuple(model.stage.output for model in self.stages)

    def settled(self, vin: float) -> np.ndarray:
        """DC node voltages for a held input, stage by stage."""
        values, gate = [], vin
        for model in self.stages:
            low, high = -0.05 * self.vdd, 1.05 * self.vdd
            for _ in range(60):
                middle = 0.5 * (low + high)
                if model.current(gate, middle) > 0:
                    low = middle
                else:
                    high = middle
            gate = 0.5 * (low + high)
            values.append(gate)
        return np.array(values)

    def drive_resistance(self) -> float:
        """Supply over the weaker on-current of the output stage, a scale for the time span."""
        currents = []
        for vin in (0.0, self.vdd):
            levels = self.settled(vin)
            gate = levels[-2] if len(levels) > 1 else vin
            start = self.vdd if levels[-1] < self.vdd / 2 else 0.0
            currents.append(abs(self.stages[-1].current(gate, start)))
        if not min(currents) > 0:
            raise DriveError(f"{self.driver.name}: output stage has no on-current")
        return self.vdd / min(currents)

    def output_rising(self, rising_input: bool) -> bool:
        return rising_input != self.driver.inverting

    def respond(self, rising_input: bool, full: float, load: Load, span: float,
                samples: int = response.SAMPLES) -> tuple[Waveform, Waveform]:
        """The input ramp and the driver-pin waveform on a uniform grid over span."""
        return _integrate(self, rising_input, full, load, span, samples)

    def pin(self, rising_input: bool, full: float, load: Load, extra: float = 0.0,
            samples: int = response.SAMPLES) -> tuple[Waveform, Waveform]:
        """The input and pin waveforms, over a span that grows until the pin has settled and lasts
        extra beyond that, so sinks behind the pin settle too."""
        span = full + 10 * self.drive_resistance() * max(load.total, 1e-16) + extra
        edge = "rising" if rising_input else "falling"
        for _ in range(MAX_SPANS):
            source, pin = self.respond(rising_input, full, load, span, samples)
            target = self.vdd if self.output_rising(rising_input) else 0.0
            settle = _settle_time(pin, target, SETTLED * self.vdd)
            if settle is not None and pin.time[-1] - settle >= extra:
                return source, pin
            span *= 2
        raise DriveError(f"{self.driver.name} {edge} input into {load.label}: the pin did not settle "
                         f"within {MAX_SPANS} spans")


def _settle_time(wave: Waveform, target: float, band: float) -> float | None:
    """The time after which the waveform stays within band of target, or None."""
    outside = np.flatnonzero(np.abs(wave.volts - target) > band)
    if outside.size == 0:
        return float(wave.time[0])
    if outside[-1] == len(wave.volts) - 1:
        return None
    return float(wave.time[outside[-1] + 1])


def _integrate(model: DriverModel, rising_input: bool, full: float, load: Load, span: float,
               samples: int, every: bool = False):
    vdd = model.vdd
    source = response.ramp(vdd, full, rising_input, 0.0, span, samples)
    edge = "rising" if rising_input else "falling"
    where = f"{model.driver.name} {edge} input into {load.label}"
    if not (load.near >= 0 and load.far >= 0 and load.resistance >= 0):
        raise DriveError(f"{where}: load capacitances and resistance must not be negative")
    has_far = load.resistance > 0 and load.far > 0

    # near capacitance of the load on the pin
    output = model.nodes[-1]
    extra = {output: load.near if has_far else load.total}
    caps = model.caps[rising_input]
    size = len(model.stages)
    slope = (vdd if rising_input else -vdd) / full if full > 0 else 0.0

    def vin(t: float) -> float:
        share = min(max(t / full, 0.0), 1.0) if full > 0 else 1.0
        return vdd * share if rising_input else vdd * (1 - share)

    evaluations = 0

    def rhs(t, y):
        nonlocal evaluations
        evaluations += 1
        if evaluations > MAX_EVALUATIONS:
            raise DriveError(f"{where}: integration passed {MAX_EVALUATIONS} evaluations")
        gate = vin(t)
        ramping = slope if 0 <= t < full else 0.0
        currents = np.empty(size)
        for k, stage in enumerate(model.stages):
            currents[k] = stage.current(gate, y[k])
            gate = y[k]
        nodes = y[:size]
        currents -= caps.from_input(vin(t)) * ramping
        out = np.empty(len(y))
        if has_far:
            flow = (y[size - 1] - y[size]) / load.resistance
            currents[size - 1] -= flow
            out[size] = flow / load.far
        out[:size] = np.linalg.solve(caps.matrix(nodes, extra), currents)
        return out

    start = model.settled(vin(0.0))
    initial = list(start) + ([start[-1]] if has_far else [])

    # resolve the ramp finely, then let the steps grow over the settling tail
    pieces = [(0.0, full, full / RAMP_STEPS), (full, span, span / TAIL_STEPS)] if full > 0 else [
        (0.0, span, span / TAIL_STEPS)]
    volts = np.empty((len(initial), len(source.time)))
    for begin, end, step in pieces:
        solution = solve_ivp(rhs, (begin, end), initial, method="LSODA", rtol=RTOL, atol=RTOL * vdd,
                             max_step=step, dense_output=True)
        if not solution.success:
            raise DriveError(f"{where}: integration failed: {solution.message}")
        inside = (source.time >= begin) & (source.time <= end)
        volts[:, inside] = solution.sol(source.time[inside])
        initial = solution.y[:, -1]
    if every:
        return source, {node: Waveform(source.time, volts[k]) for k, node in enumerate(model.nodes)}
    return source, Waveform(source.time, volts[size - 1])


def needs(driver: Driver) -> set[tuple[str, float]]:
    """The device fits a driver rests on, as (device, width)."""
    cell = cellnet.read(driver.cell)
    chain = cellnet.stages(cell, driver.input, driver.output)
    return {(device, width) for stage in chain for device, width, _ in stage.pull_up + stage.pull_down}


def build(driver: Driver, found: CardSet, caps: dict[bool, NodeCaps], process: str, temp: float, vdd: float
          ) -> DriverModel:
    """The driver's stages from the kit netlist, each device from its fit at its own width."""
    cell = cellnet.read(driver.cell)
    chain = cellnet.stages(cell, driver.input, driver.output)
    nodes = {edge: edge_caps.nodes for edge, edge_caps in caps.items()}
    if set(caps) != {True, False} or any(found_nodes != tuple(stage.output for stage in chain)
                                         for found_nodes in nodes.values()):
        raise DriveError(f"{driver.name}: capacitances are for nodes {nodes}, the stages drive "
                         f"{tuple(stage.output for stage in chain)}")
    models = []
    for stage in chain:
        ups = [(found.lookup(device, process, temp, width), fingers) for device, width, fingers in stage.pull_up]
        downs = [(found.lookup(device, process, temp, width), fingers) for device, width, fingers in stage.pull_down]

        def up(vin, vout, ups=ups):
            return sum(fingers * _current(card, vdd - vin, vdd - vout, 0.0, temp) for card, fingers in ups)

        def down(vin, vout, downs=downs):
            return sum(fingers * _current(card, vin, vout, 0.0, temp) for card, fingers in downs)

        models.append(StageModel(stage, CurrentTable(vdd, up), CurrentTable(vdd, down)))
    return DriverModel(driver, process, temp, vdd, models, caps)


def fit_cards(process: str, wanted: set[tuple[str, float]], build=None) -> CardSet:
    """Cards of the devices and widths wanted, from their sweep decks at the fit temperatures."""
    from leantrace.devices import catalog, characterise, sweeps

    found = CardSet()
    for name, width in sorted(wanted):
        device = catalog.lookup(name)
        if not any(abs(width - size) < 1e-9 for size in device.widths):
            raise DriveError(f"no fit of {name} at W = {width:g} um; it is fitted at "
                             f"{', '.join(f'{size:g}' for size in device.widths)} um")
        instances = {}
        for temp in catalog.FIT_TEMPERATURES:
            swept, _ = characterise.sweep(sweeps.Condition(device, process, temp), build=build)
            instances[float(temp)] = next(p for p in swept if abs(p.width - width) < 1e-9)
        found.add(name, process, width, characterise.fit_card(device, process, instances, build=build).card)
    return found
