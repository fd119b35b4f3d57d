"""Driver model from the device cards"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import cached_property, lru_cache

import numpy as np
from scipy.interpolate import BSpline, PPoly, RectBivariateSpline

from leantrace.devices import model as card_model
from leantrace.devices.cards import CardSet
from leantrace.drivers import integrate, kernel, network
from leantrace.drivers.drivers import Driver
from leantrace.drivers.nodecaps import BINS, NodeCaps
from leantrace.rc import response
from leantrace.rc.moments import PiModel
from leantrace.waveform import Waveform

MAX_EVALUATIONS = 400_000
MAX_SPANS = 5
# a call of the node equations reads at most two cells a device group
MAX_CELL_CALLS = 64
SETTLED = 0.002
RTOL = 1e-6
RAMP_STEPS = 20
TAIL_STEPS = 100

# a pass that only estimates slews
COARSE_RTOL = 1e-3
COARSE_TAIL_STEPS = 60
SETTLE_S = 100e-9
SETTLE_RTOL = 1e-9

# device tables: gate and drain in 20 mV steps, body in 0.1 V steps
TABLE_STEP = 0.02
BODY_STEP = 0.1
TABLE_MARGIN = 0.3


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


@lru_cache(maxsize=8)
def _basis(knots: tuple[float, ...]) -> np.ndarray:
    """The cubic B-spline basis on knots as polynomials in the offset from each knot interval's
    start: [basis, interval, power], highest power first."""
    count = len(knots) - 4
    found = np.zeros((count, len(knots) - 1, 4))
    for j in range(count):
        unit = np.zeros(count)
        unit[j] = 1.0
        found[j] = PPoly.from_spline(BSpline(np.array(knots), unit, 3)).c.T
    return found


def _triple_product(left: np.ndarray, middle: np.ndarray, right: np.ndarray) -> tuple[tuple[float, ...], ...]:
    """left transposed times middle times right, each sum taken by math.fsum: a BLAS product's
    sums follow the kernel that OpenBLAS picks for the host."""
    (count, rows), (_, inner), (_, columns) = left.shape, middle.shape, right.shape
    a, b, c = left.tolist(), middle.tolist(), right.tolist()
    first = [[math.fsum(a[p][i] * b[p][q] for p in range(count)) for q in range(inner)] for i in range(rows)]
    return tuple(tuple(math.fsum(first[i][q] * c[q][j] for q in range(inner)) for j in range(columns))
                 for i in range(rows))


class DeviceTable:
    """A card's drain current at one temperature on a grid of VGS, VDS and VSB, as magnitudes: a
    cubic spline in VGS and VDS at each body bias, straight between body biases. The spline keeps
    the currents smooth, which the stiff integrator needs to take long steps.

    A call is made once a device per step of the integrator, so each spline is read through the
    bicubic polynomial of its knot cell, formed when the cell is first reached (Compiled.call)."""

    def __init__(self, card: card_model.Card, temp: float, vdd: float):
        self.gates = np.arange(-TABLE_MARGIN, vdd + TABLE_MARGIN + 1e-9, TABLE_STEP)
        self.drains = np.arange(0.0, vdd + TABLE_MARGIN + 1e-9, TABLE_STEP)
        self.bodies = np.arange(0.0, vdd + BODY_STEP + 1e-9, BODY_STEP)
        vgs, vds = np.meshgrid(self.gates, self.drains, indexing="ij")
        self.splines = []
        for vsb in self.bodies:
            with np.errstate(all="ignore"):
                values = card.current(vgs, np.maximum(vds, 1e-9), vsb, temp)
            values = np.where(vds > 0, values, 0.0)
            if not np.all(np.isfinite(values)):
                raise DriveError(f"device card gives a current that is not finite at VSB = {vsb:g} V")
            self.splines.append(RectBivariateSpline(self.gates, self.drains, values, kx=3, ky=3))

        # knot cells of the splines, all on the same knots
        gate_knots, drain_knots = self.splines[0].get_knots()
        self._gate_knots, self._drain_knots = gate_knots.tolist(), drain_knots.tolist()
        self._limits = (float(self.gates[0]), float(self.gates[-1]), float(self.drains[-1]),
                        float(self.bodies[-1]) - 1e-12)

    def _cell(self, k: int, i: int, j: int) -> tuple[tuple[float, ...], ...]:
        """Bicubic coefficients of spline k on knot cell (i, j), [gate power][drain power]."""
        gate_basis = _basis(tuple(self._gate_knots))[i - 3:i + 1, i]
        drain_basis = _basis(tuple(self._drain_knots))[j - 3:j + 1, j]
        columns = len(self._drain_knots) - 4
        coefficients = self.splines[k].get_coeffs().reshape(-1, columns)[i - 3:i + 1, j - 3:j + 1]
        return _triple_product(gate_basis, coefficients, drain_basis)

    @cached_property
    def _alone(self) -> Compiled:
        return Compiled.of_tables([self])

    def __call__(self, vgs: float, vds: float, vsb: float) -> float:
        """The current at one bias, read through kernel.table_current as the integrator reads it."""
        alone = self._alone
        return alone.call(kernel.table_current, *alone.tables, 0, float(vgs), float(vds), float(vsb), alone.need)


@dataclass
class GroupModel:
    group: network.Group
    table: DeviceTable
    gate: int
    ends: tuple[int, int]
    body: int


@dataclass
class Compiled:
    """A driver model's devices as arrays for the compiled node equations (kernel.py): a row a
    group, and the bicubic cells of every table, formed on first use by DeviceTable._cell."""
    groups: np.ndarray
    fingers: np.ndarray
    sources: list[DeviceTable]
    cells: np.ndarray
    formed: np.ndarray
    gate_knots: np.ndarray
    drain_knots: np.ndarray
    limits: np.ndarray
    need: np.ndarray = field(default_factory=lambda: np.full(4, -1, dtype=np.int64))

    @classmethod
    def of(cls, model: DriverModel) -> Compiled:
        sources: list[DeviceTable] = []
        rows = []
        for item in model.groups:
            if not any(item.table is known for known in sources):
                sources.append(item.table)
            table = next(k for k, known in enumerate(sources) if item.table is known)
            rows.append((item.gate, *item.ends, item.body, 1 if item.group.polarity == "n" else 0, table))
        first = sources[0]
        for other in sources[1:]:
            if (other._gate_knots != first._gate_knots or other._drain_knots != first._drain_knots
                    or other._limits != first._limits or len(other.splines) != len(first.splines)):
                raise DriveError(f"{model.driver.name}: device tables on different grids")
        return cls.of_tables(sources, np.array(rows, dtype=np.int64),
                             np.array([float(item.group.fingers) for item in model.groups]))

    @classmethod
    def of_tables(cls, sources: list[DeviceTable], groups: np.ndarray | None = None,
                  fingers: np.ndarray | None = None) -> Compiled:
        """Arrays for tables on one grid; no device group where groups is None."""
        first = sources[0]
        shape = (len(sources), len(first.splines), len(first._gate_knots) - 1, len(first._drain_knots) - 1)
        # np.empty leaves the pages untouched until a cell is formed, so the array costs only
        # the cells the integration reaches
        return cls(np.zeros((0, 6), dtype=np.int64) if groups is None else groups,
                   np.zeros(0) if fingers is None else fingers,
                   list(sources), np.empty(shape + (4, 4)), np.zeros(shape, dtype=np.bool_),
                   np.array(first._gate_knots), np.array(first._drain_knots), np.array(first._limits))

    @property
    def tables(self) -> tuple:
        return self.cells, self.formed, self.gate_knots, self.drain_knots, self.limits, BODY_STEP

    def call(self, function, *arguments):
        """Call a kernel function, forming each table cell it names until it needs none."""
        need = self.need
        for _ in range(MAX_CELL_CALLS):
            need[:] = -1
            found = function(*arguments)
            if need[0] < 0:
                return found
            table, k, i, j = (int(value) for value in need)
            self.cells[table, k, i, j] = self.sources[table]._cell(k, i, j)
            self.formed[table, k, i, j] = True
        raise DriveError(f"a kernel call needed more than {MAX_CELL_CALLS} table cells")


@dataclass
class DriverModel:
    driver: Driver
    process: str
    temp: float
    vdd: float
    net: network.Network
    groups: list[GroupModel]
    caps: dict[bool, NodeCaps]
    dc: dict[float, np.ndarray] = field(default_factory=dict)

    @property
    def nodes(self) -> tuple[str, ...]:
        return self.net.states

    @cached_property
    def _fixed_volts(self) -> np.ndarray:
        return np.array([self.vdd if level else 0.0 for level in self.net.fixed.values()], dtype=float)

    @cached_property
    def compiled(self) -> Compiled:
        return Compiled.of(self)

    def currents(self, states, vin: float) -> np.ndarray:
        """Channel current into each state node. Every device's current flows from its higher to
        its lower end, the lower end being an nfet's source and the higher a pfet's."""
        volts = np.concatenate([np.asarray(states, dtype=float), [float(vin)], self._fixed_volts])
        found = self.compiled
        return found.call(kernel.node_currents, volts, found.groups, found.fingers, *found.tables,
                          len(self.nodes), found.need)

    def settled(self, vin: float) -> np.ndarray:
        """DC state voltages for a held input. From the switch-level levels each node relaxes
        through SETTLE_S with 1 fF to ground, so a node held only by leakage keeps its level."""
        if vin in self.dc:
            return self.dc[vin].copy()
        levels = self.net.levels(vin > self.vdd / 2)
        start = np.array([self.vdd if levels[node] else 0.0 for node in self.net.states])
        try:
            _, relaxed = integrate.integrate(lambda t, y: self.currents(y, vin) / 1e-15, start, 0.0, SETTLE_S, [],
                                             rtol=SETTLE_RTOL, atol=SETTLE_RTOL * self.vdd)
        except integrate.IntegrationError as error:
            raise DriveError(f"{self.driver.name}: no DC state for the input at {vin:g} V ({error})") from None
        self.dc[vin] = relaxed
        return self.dc[vin].copy()

    def held_current(self, vin: float, vout: float) -> float:
        """DC current into the output held at vout, the other nodes relaxed as in settled."""
        output = self.net.states.index(self.net.output)
        levels = self.net.levels(vin > self.vdd / 2)
        start = np.array([self.vdd if levels[node] else 0.0 for node in self.net.states])
        start[output] = vout

        def rates(t, y):
            found = self.currents(y, vin) / 1e-15
            found[output] = 0.0
            return found

        try:
            _, relaxed = integrate.integrate(rates, start, 0.0, SETTLE_S, [], rtol=SETTLE_RTOL,
                                             atol=SETTLE_RTOL * self.vdd)
        except integrate.IntegrationError as error:
            raise DriveError(f"{self.driver.name}: no DC state with the output held at {vout:g} V ({error})") from None
        return float(self.currents(relaxed, vin)[output])

    def drive_currents(self) -> tuple[float, float]:
        """The rising and the falling drive current: into and out of the output held at the rail
        it leaves, with the input at the level that drives each edge."""
        rising_input = self.output_rising(True)
        rise = self.held_current(self.vdd if rising_input else 0.0, 0.0)
        fall = -self.held_current(0.0 if rising_input else self.vdd, self.vdd)
        return rise, fall

    def drive_resistance(self) -> float:
        """Supply over the weaker current into the output at the start of an edge, a scale for
        the time span."""
        currents = []
        output = self.net.states.index(self.net.output)
        for vin in (0.0, self.vdd):
            after = self.settled(vin)
            start = after.copy()
            start[output] = self.vdd - after[output]
            currents.append(abs(self.currents(start, vin)[output]))
        if not min(currents) > 0:
            raise DriveError(f"{self.driver.name}: output has no on-current")
        return self.vdd / min(currents)

    def output_rising(self, rising_input: bool) -> bool:
        return rising_input != self.driver.inverting

    def respond(self, rising_input: bool, full: float, load: Load, span: float,
                samples: int = response.SAMPLES, coarse: bool = False) -> tuple[Waveform, Waveform]:
        """The input ramp and the driver-pin waveform on a uniform grid over span."""
        return _integrate(self, rising_input, full, load, span, samples, coarse=coarse)

    def pin(self, rising_input: bool, full: float, load: Load, extra: float = 0.0,
            samples: int = response.SAMPLES, coarse: bool = False) -> tuple[Waveform, Waveform]:
        """The input and pin waveforms, over a span that grows until the pin has settled and lasts
        extra beyond that, so sinks behind the pin settle too."""
        span = full + 10 * self.drive_resistance() * max(load.total, 1e-16) + extra
        edge = "rising" if rising_input else "falling"
        for _ in range(MAX_SPANS):
            source, pin = self.respond(rising_input, full, load, span, samples, coarse)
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
               samples: int, coarse: bool = False) -> tuple[Waveform, Waveform]:
    vdd = model.vdd
    source = response.ramp(vdd, full, rising_input, 0.0, span, samples)
    edge = "rising" if rising_input else "falling"
    where = f"{model.driver.name} {edge} input into {load.label}"
    if not (load.near >= 0 and load.far >= 0 and load.resistance >= 0):
        raise DriveError(f"{where}: load capacitances and resistance must not be negative")
    has_far = load.resistance > 0 and load.far > 0

    # near capacitance of the load on the pin
    output = model.nodes.index(model.net.output)
    extra = {model.net.output: load.near if has_far else load.total}
    caps = model.caps[rising_input]
    slope = (vdd if rising_input else -vdd) / full if full > 0 else 0.0

    def vin(t: float) -> float:
        share = min(max(t / full, 0.0), 1.0) if full > 0 else 1.0
        return vdd * share if rising_input else vdd * (1 - share)

    # the node equations, compiled in kernel.rates
    compiled = model.compiled
    charge, input_charge = caps.arrays
    loads = np.array([extra.get(node, 0.0) for node in model.nodes])
    arguments = (model._fixed_volts, compiled.groups, compiled.fingers, *compiled.tables, charge, input_charge,
                 BINS, caps.vdd, vdd, float(full), rising_input, slope, output, loads,
                 float(load.resistance) if has_far else 0.0, float(load.far) if has_far else 0.0, compiled.need)
    evaluations = 0

    def rhs(t, y):
        nonlocal evaluations
        evaluations += 1
        if evaluations > MAX_EVALUATIONS:
            raise DriveError(f"{where}: integration passed {MAX_EVALUATIONS} evaluations")
        rates, status = compiled.call(kernel.rates, t, y, *arguments)
        if status == kernel.SINGULAR:
            raise DriveError("node capacitance matrix is singular")
        return rates

    start = model.settled(vin(0.0))
    initial = list(start) + ([start[output]] if has_far else [])

    # Resolve the ramp finely, then let the steps grow over the settling tail; the ramp's end is
    # the end of a piece, so no step straddles the kink in the input.
    tail = COARSE_TAIL_STEPS if coarse else TAIL_STEPS
    rtol = COARSE_RTOL if coarse else RTOL
    pieces = [(0.0, full, full / RAMP_STEPS), (full, span, span / tail)] if full > 0 else [(0.0, span, span / tail)]
    volts = np.empty((len(initial), len(source.time)))
    for begin, end, step in pieces:
        inside = (source.time >= begin) & (source.time <= end)
        try:
            found, initial = integrate.integrate(rhs, initial, begin, end, source.time[inside], rtol=rtol,
                                                 atol=rtol * vdd, hmax=step)
        except integrate.IntegrationError as error:
            raise DriveError(f"{where}: integration failed: {error}") from None
        volts[:, inside] = found.T
    return source, Waveform(source.time, volts[output])


def _solve(matrix: list[list[float]], right: list[float]) -> list[float]:
    """Gaussian elimination with partial pivoting, on the few nodes of one cell (kernel.solve)."""
    found, singular = kernel.solve(np.asarray(matrix, dtype=float), np.asarray(right, dtype=float))
    if singular:
        raise DriveError("node capacitance matrix is singular")
    return found.tolist()


def needs(driver: Driver) -> set[tuple[str, float]]:
    """The device fits a driver rests on, as (device, width)."""
    return {(group.device, group.width) for group in network.build(driver).groups}


def build(driver: Driver, found: CardSet, caps: dict[bool, NodeCaps], process: str, temp: float, vdd: float
          ) -> DriverModel:
    """The driver's network from the kit netlist, each device from its fit at its own width."""
    net = network.build(driver)
    nodes = {edge: edge_caps.nodes for edge, edge_caps in caps.items()}
    if set(caps) != {True, False} or any(found_nodes != net.states for found_nodes in nodes.values()):
        raise DriveError(f"{driver.name}: capacitances are for nodes {nodes}, the network moves {net.states}")
    order = list(net.states) + [driver.input] + list(net.fixed)
    tables: dict[tuple[str, float], DeviceTable] = {}
    groups = []
    for group in net.groups:
        key = (group.device, group.width)
        if key not in tables:
            tables[key] = DeviceTable(found.lookup(group.device, process, temp, group.width), temp, vdd)
        try:
            index = [order.index(node) for node in (group.gate, *group.ends, group.body)]
        except ValueError as error:
            raise DriveError(f"{driver.name}: a {group.device} connects a node the network does not hold ({error})")
        groups.append(GroupModel(group, tables[key], index[0], (index[1], index[2]), index[3]))
    model = DriverModel(driver, process, temp, vdd, net, groups, caps)
    return model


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
