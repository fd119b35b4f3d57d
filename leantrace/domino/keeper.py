"""Keeper sizing by the noise criterion of Section 3.7.1"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from leantrace.devices import catalog, thesis
from leantrace.domino import design, model
from leantrace.domino.measure import Transfer

VDD = design.VDD
KEEPER_DEVICE = "pfet_01v8_hvt"
PULLDOWN_WIDTH_UM = 1.0

# the search of (3.10) on width
ITERATIONS = 100

# the model's noise scan, as the ngspice sweep: 1 mV steps up to 0.9 V
SCAN_STEP_V = 1e-3
SCAN_TOP_V = 0.9


class KeeperError(ValueError):
    """A keeper that the noise criterion cannot size, or a noise it cannot find."""


@dataclass(frozen=True)
class KeeperCards:
    """The keeper's current per micron at each fitted width of one process and temperature,
    with VGS at VDD, the second assumption of Section 3.7.1.

    Every kit bin edge from 0.42 to 4 um is a fitted width, so the two fitted widths either side
    of a width lie in that width's bin, and the current per micron is taken linear between them.
    Past the ends the end card serves alone."""
    widths: tuple[float, ...]
    cards: tuple
    rows: tuple[thesis.Row, ...]
    temp: float

    def __post_init__(self):
        if not self.widths or not len(self.widths) == len(self.cards) == len(self.rows):
            raise KeeperError("keeper cards need one card and one row a width")
        if list(self.widths) != sorted(set(self.widths)) or not all(w > 0 for w in self.widths):
            raise KeeperError(f"keeper widths {self.widths} must be positive and rising")

    def _between(self, width: float) -> tuple[int, int, float]:
        if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
            raise KeeperError(f"keeper width {width!r} um must be a positive number")
        widths = self.widths
        if width <= widths[0]:
            return 0, 0, 0.0
        if width >= widths[-1]:
            return len(widths) - 1, len(widths) - 1, 0.0
        upper = int(np.searchsorted(widths, width, side="right"))
        lower = upper - 1
        return lower, upper, (width - widths[lower]) / (widths[upper] - widths[lower])

    def _blend(self, width: float, at) -> float:
        lower, upper, share = self._between(width)
        return (1 - share) * at(lower) + share * at(upper)

    def per_um(self, vds: float, width: float, vgs: float = VDD) -> float:
        """The card's current per micron at |VDS| = vds and |VGS| = vgs for a keeper of this width."""
        if not (math.isfinite(vds) and 0 < vds < VDD):
            raise KeeperError(f"keeper |VDS| {vds!r} V must lie inside the supply")
        if not (math.isfinite(vgs) and 0 < vgs <= VDD):
            raise KeeperError(f"keeper |VGS| {vgs!r} V must lie inside the supply")
        return self._blend(width, lambda index: float(
            self.cards[index].current(vgs, vds, 0.0, self.temp)) / self.widths[index])

    def closed_form(self, vds: float, width: float) -> float:
        """(3.9) per micron, which also takes the keeper as linear, from the cards' rows."""
        return self._blend(width, lambda index: model.keeper_linear(self.rows[index], vds, 1.0) / self.widths[index])

    def vdsat(self, width: float) -> float:
        """VD0 of the card's row, VDSAT at VGS = VDD, at this width."""
        return self._blend(width, lambda index: self.rows[index].vd0)


def keeper_cards(found, process: str, temp: float) -> KeeperCards:
    """Cards and rows of every fitted pfet_01v8_hvt width from a CardSet."""
    widths = tuple(sorted(catalog.lookup(KEEPER_DEVICE).widths))
    cards = tuple(found.lookup(KEEPER_DEVICE, process, temp, width) for width in widths)
    rows = tuple(thesis.from_card(card, temp) for card in cards)
    return KeeperCards(widths, cards, rows, temp)


def wanted() -> set[tuple[str, float]]:
    """Every device and width the model reads."""
    return ({(KEEPER_DEVICE, width) for width in catalog.lookup(KEEPER_DEVICE).widths}
            | {(pulldown, PULLDOWN_WIDTH_UM) for pulldown in design.PULLDOWNS})


@dataclass(frozen=True)
class Condition:
    """What the model reads at one process and temperature."""
    process: str
    temp: float
    transfer: Transfer
    pulldowns: dict
    keepers: KeeperCards

    def leak(self, pulldown: str, noise: float, drain: float) -> float:
        """(3.5) to (3.7) from one pulldown's card, its gate at the noise and its drain at drain."""
        if pulldown not in self.pulldowns:
            raise KeeperError(f"no card for pulldown {pulldown}")
        return float(self.pulldowns[pulldown].current(noise, drain, 0.0, self.temp))

    def node(self, noise: float) -> float:
        """VDIN: the dynamic node at which the output noise equals noise."""
        return self.transfer.node_at(noise)

    def keeper_gate(self, node: float) -> float:
        """The keeper's |VGS|: the supply less the feedback inverter's output at this node."""
        return VDD - self.transfer.feedback_at(node)

    def keeper(self, node: float, width: float) -> float:
        """The keeper's current per micron with the dynamic node at node."""
        return self.keepers.per_um(VDD - node, width, self.keeper_gate(node))


def condition(found, process: str, temp: float, transfer: Transfer) -> Condition:
    pulldowns = {name: found.lookup(name, process, temp, PULLDOWN_WIDTH_UM) for name in design.PULLDOWNS}
    return Condition(process, temp, transfer, pulldowns, keeper_cards(found, process, temp))


class Headroom:
    """VDD - VDIN across the keeper against its VDSAT."""
    node: float
    vdsat: float

    @property
    def across(self) -> float:
        return VDD - self.node

    @property
    def linear(self) -> bool:
        """Section 3.7.1 takes the keeper as linear, VDD - VDIN below its VDSAT."""
        return self.across < self.vdsat


@dataclass(frozen=True)
class Sizing(Headroom):
    """(3.10) at one gate and noise, with the keeper current from the cards and, beside it, from
    the cards with the keeper's gate at 0 and from the closed form (3.9)."""
    fan_in: int
    pulldown: str
    noise: float
    node: float
    leak: float
    width: float
    closed_form_width: float
    vdsat: float
    feedback: float
    supply_gate_width: float


def solve_width(total_leak: float, current, vds: float, widths: tuple[float, ...]) -> float:
    """(3.10) Wk = N Isub / Ik(Wk): the narrowest width whose keeper supplies total_leak, with
    current(vds, width) per micron. The fitted widths hold each bin edge and a width just under
    it, so Wk Ik, linear in between, climbs steeply or falls a little across an edge. Each interval
    between fitted widths is searched in turn from the narrowest."""
    if not (math.isfinite(total_leak) and total_leak > 0):
        raise KeeperError(f"pulldown leakage {total_leak!r} A must be positive")

    def supplied(width: float) -> float:
        per_um = current(vds, width)
        if not per_um > 0:
            raise KeeperError(f"the keeper gives {per_um:g} A/um at {vds:g} V across it")
        return width * per_um

    # past the ends the end card serves alone
    if total_leak <= supplied(widths[0]):
        return total_leak / current(vds, widths[0])
    for lower, upper in zip(widths, widths[1:]):
        if supplied(upper) < total_leak:
            continue
        if supplied(lower) >= total_leak:
            return lower
        return float(brentq(lambda width: supplied(width) - total_leak, lower, upper, xtol=1e-9,
                            maxiter=ITERATIONS))
    return total_leak / current(vds, widths[-1])


def size(where: Condition, fan_in: int, pulldown: str, noise: float) -> Sizing:
    """The keeper width at which the output noise equals the input noise on every input."""
    if not (isinstance(fan_in, int) and fan_in >= 1):
        raise KeeperError(f"fan-in {fan_in!r} must be a whole number of at least 1")
    node = where.node(noise)
    leak = where.leak(pulldown, noise, node)
    widths = where.keepers.widths
    gate = where.keeper_gate(node)
    width = solve_width(fan_in * leak, lambda vds, trial: where.keepers.per_um(vds, trial, gate), VDD - node, widths)
    closed = solve_width(fan_in * leak, where.keepers.closed_form, VDD - node, widths)
    supply_gate = solve_width(fan_in * leak, where.keepers.per_um, VDD - node, widths)
    return Sizing(fan_in, pulldown, noise, node, leak, width, closed, where.keepers.vdsat(width), VDD - gate,
                  supply_gate)


def built(width: float) -> float:
    """The larger of the (3.10) width and the kit's narrowest keeper."""
    return max(width, design.KEEPER_MIN_UM)


@dataclass(frozen=True)
class Noise(Headroom):
    """The model's unity-gain DC noise of a built gate."""
    fan_in: int
    pulldown: str
    keeper_um: float
    ugdn: float
    node: float
    vdsat: float


def balance(where: Condition, fan_in: int, pulldown: str, keeper_um: float, noise: float) -> float:
    """N Isub(Vn, VDIN(Vn)) - W Ik(VDD - VDIN(Vn)): positive where the pulldowns win."""
    node = where.node(noise)
    kept = keeper_um * where.keeper(node, keeper_um)
    return fan_in * where.leak(pulldown, noise, node) - kept


def ugdn(where: Condition, fan_in: int, pulldown: str, keeper_um: float) -> Noise:
    """The last noise up to 0.9 V at which the leakage of every pulldown meets the keeper."""
    low = max(SCAN_STEP_V, float(where.transfer.out[-1]))
    grid = np.arange(math.ceil(low / SCAN_STEP_V), round(SCAN_TOP_V / SCAN_STEP_V) + 1) * SCAN_STEP_V
    values = np.array([balance(where, fan_in, pulldown, keeper_um, volts) for volts in grid])
    changes = np.flatnonzero(np.sign(values[:-1]) != np.sign(values[1:]))
    label = f"OR{fan_in} {pulldown} with a {keeper_um:g} um keeper at {where.process} {where.temp:g} C"
    if not changes.size:
        raise KeeperError(f"{label}: the leakage never meets the keeper from {grid[0]:g} to {SCAN_TOP_V:g} V")
    at = changes[-1]
    if values[at] == 0:
        found = float(grid[at])
    else:
        found = brentq(lambda volts: balance(where, fan_in, pulldown, keeper_um, volts),
                       grid[at], grid[at + 1], xtol=1e-9)
    node = where.node(found)
    return Noise(fan_in, pulldown, keeper_um, float(found), node, where.keepers.vdsat(keeper_um))
