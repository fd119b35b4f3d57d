"""Ring points: prediction beside ngspice"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from leantrace.devices import cards, catalog, characterise, sweeps
from leantrace.devices.catalog import FIT_TEMPERATURES
from leantrace.ring import capacitance, measure, predict

SUPPLIES = tuple(round(1.2 + 0.05 * k, 2) for k in range(16))
TEMPS = (-40, 0, 27, 70, 110, 125, 150)


@dataclass
class Point:
    process: str
    vdd: float
    temp: float
    predicted_s: float
    measured_s: float
    prediction: predict.Prediction
    retries: int

    @property
    def error_pct(self) -> float:
        return abs(self.predicted_s - self.measured_s) / self.measured_s * 100

    @property
    def label(self) -> str:
        return f"{self.process}/{self.vdd:g}/{self.temp:g}"


def fit_cards(process: str, build: Path | None = None) -> cards.CardSet:
    """Cards of the ring's two devices, from their sweep decks at the fit temperatures."""
    found = cards.CardSet()
    for name, width in ((predict.NFET, predict.NFET_WIDTH), (predict.PFET, predict.PFET_WIDTH)):
        device = catalog.lookup(name)
        instances = {}
        for temp in FIT_TEMPERATURES:
            condition = sweeps.Condition(device, process, temp)
            swept, _ = characterise.sweep(condition, build=build)
            instances[float(temp)] = next(p for p in swept if abs(p.width - width) < 1e-9)
        found.add(name, process, width, characterise.fit_card(device, process, instances, build=build).card)
    return found


def prediction(found: cards.CardSet, stage_caps: dict, process: str, vdd: float, temp: float
               ) -> predict.Prediction:
    n_card = predict.card(found, predict.NFET, process, temp, predict.NFET_WIDTH)
    p_card = predict.card(found, predict.PFET, process, temp, predict.PFET_WIDTH)
    return predict.predict(n_card, p_card, stage_caps, vdd, temp)


def point(found: cards.CardSet, process: str, vdd: float, temp: float, header: str | None = None,
          stage_caps: dict | None = None, build: Path | None = None) -> Point:
    if stage_caps is None:
        stage_caps = capacitance.measure(process, temp, [vdd], header, build)[vdd]
    predicted = prediction(found, stage_caps, process, vdd, temp)
    ring = measure.measure_period(process, vdd, temp, predicted.period_s, header, build)
    return Point(process, vdd, temp, predicted.period_s, ring.period_s, predicted, ring.retries)


def worst_ring_point(points: list[Point]) -> Point:
    """The point with the greatest period error; the first such on a tie."""
    if not points:
        raise ValueError("no ring point to judge")
    return max(points, key=lambda p: p.error_pct)


def misses(points: list[Point], limit_pct: float) -> list[Point]:
    """Points above the limit, worst first."""
    return sorted((p for p in points if p.error_pct > limit_pct), key=lambda p: -p.error_pct)


# cards of the ring's devices, as the device table names them
RING_CARDS = ((predict.NFET, predict.NFET_WIDTH), (predict.PFET, predict.PFET_WIDTH))


def temperatures_on(temp: float, law: bool) -> list[float]:
    """Ring temperatures whose card rests on a part judged at temp: that temperature for a fit
    temperature's part, and every ring temperature in the law's interval for a law part."""
    if not law:
        return [float(t) for t in TEMPS if float(t) == float(temp)]
    fits = sorted(float(t) for t in FIT_TEMPERATURES)
    below = max((t for t in fits if t < temp), default=fits[0])
    above = min((t for t in fits if t > temp), default=fits[-1])
    return [float(t) for t in TEMPS if below < t < above]


def points_on(part: characterise.Part) -> list[str]:
    """Ring points whose card rests on a device part, as PROCESS/*/TEMP."""
    if not any(part.condition.device.name == name and abs(part.width - size) < 1e-9 for name, size in RING_CARDS):
        return []
    return [f"{part.condition.process}/*/{t:g}" for t in temperatures_on(float(part.condition.temp), part.is_law)]


@dataclass(frozen=True)
class ListedCard:
    """A part of a ring card that signoff/pending leaves out."""
    row: object
    device: str
    process: str
    temp: float
    width: float
    law: bool

    def carries(self, process: str, temp: float) -> bool:
        return process == self.process and float(temp) in temperatures_on(self.temp, self.law)


def listed_cards(rows) -> list[ListedCard]:
    from leantrace import pending

    found = []
    for law, parts in ((False, pending.left_out_devices(rows)), (True, pending.left_out_law(rows))):
        for (device, process, temp, width), row in parts.items():
            if any(device == name and abs(width - size) < 1e-9 for name, size in RING_CARDS):
                found.append(ListedCard(row, device, process, temp, width, law))
    return sorted(found, key=lambda item: (item.device, item.process, item.temp, item.law))
