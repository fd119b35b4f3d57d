"""FO4 delay in the closed forms of Section 4.5.2"""

from __future__ import annotations

from dataclasses import dataclass

from leantrace.devices import thesis

# the thesis's own error claim for (4.12) against its simulations
THESIS_CLAIM_PCT = (4.0, 5.0)


@dataclass(frozen=True)
class Pole:
    """The normalised saturation voltage sits at or below 1/4, where (4.9) has its pole."""
    edge: str
    vd0: float

    def __str__(self) -> str:
        return f"pole of (4.9): normalised VDSAT of the {self.edge} device is {self.vd0:.3f}, at or below 1/4"


@dataclass(frozen=True)
class Device:
    """What the closed forms need of one device at VGS = VDS = VDD."""
    idmax: float
    vd0: float
    lam: float
    vt: float
    alpha: float


def device(card, vdd: float, temp: float) -> Device:
    """The Table 3.3 parameters and VD0 of a card's own curves at this supply and temperature."""
    row = thesis.from_card(card, temp, vdd)
    return Device(row.id0, row.vd0 / vdd, row.lam, row.vth0 / vdd, row.alpha)


def transition(load: float, vdd: float, dev: Device, edge: str) -> float | Pole:
    """Output rise or fall time, (4.9)."""
    if 4 * dev.vd0 - 1 <= 0:
        return Pole(edge, dev.vd0)
    return (load * vdd / (0.7 * dev.idmax)) * 8 * dev.vd0 ** 2 * (1 + dev.lam * vdd) / (
        (4 * dev.vd0 - 1) * (2 + dev.lam * vdd))


def fo4_delays(load: float, miller: float, vdd: float, n: Device, p: Device) -> tuple[float, float] | Pole:
    """High-to-low and low-to-high FO4 delays, (4.10) to (4.12).

    Each output edge is driven by the previous stage's opposite edge, so tHL takes the rise time
    of (4.9) and tLH the fall time. The Miller charge is split evenly between CGDN and CGDP,
    and tLH uses the pfet's threshold and alpha where the thesis's text repeats the nfet's."""
    rise = transition(load, vdd, p, "pfet")
    fall = transition(load, vdd, n, "nfet")
    for value in (rise, fall):
        if isinstance(value, Pole):
            return value
    step_hl = load * vdd / n.idmax
    step_lh = load * vdd / p.idmax
    coupling = 1 + 2 * (miller / 2) / load
    high_low = rise * (0.5 - (1 - n.vt) / (n.alpha + 1)) + coupling * step_hl
    low_high = fall * (0.5 - (1 - p.vt) / (p.alpha + 1)) + coupling * step_lh
    return high_low, low_high
