"""FO4 delay in the closed forms of Section 4.5.2"""

from __future__ import annotations

from dataclasses import dataclass

from leantrace.devices import model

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
    """From a fitted card, or from the temperature law's blend of two."""
    ut = model.thermal_voltage(temp)
    idmax = float(card.current(vdd, vdd, 0.0, temp)[()])
    cards = [card] if isinstance(card, model.Params) else [card.lower, card.upper]
    weights = [1.0] if isinstance(card, model.Params) else [1 - card.weight, card.weight]
    vdsat = sum(w * (c.vdsat_k * float(model.effective_overdrive(c, vdd, vdd, 0.0, temp)[()]) ** c.vdsat_m
                     + c.vdsat_floor * ut) for w, c in zip(weights, cards))
    lam = sum(w * c.lam for w, c in zip(weights, cards))
    alpha = sum(w * c.alpha for w, c in zip(weights, cards))
    return Device(idmax, vdsat / vdd, lam, card.vth0 / vdd, alpha)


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
