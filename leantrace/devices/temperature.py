"""Temperature law of the device cards"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from leantrace.devices.model import KELVIN, Params

T0_K = 300.0
RANGE_C = (-40.0, 150.0)

# typical values the thesis gives beside (4.6) and (4.7)
THESIS_KAPPA_MV_PER_K = 1.8
THESIS_MOBILITY_EXPONENT = 1.5


class TemperatureError(ValueError):
    """A temperature outside the law's range, or too few fits to build it."""


@dataclass
class Law:
    """VTH0 along (4.7), ID0 along (4.6), the rest linear between the fit temperatures."""
    temps_c: np.ndarray
    cards: list[Params]
    vth0_t0: float
    kappa: float
    id0_t0: float
    mobility_exponent: float

    @property
    def kappa_mv_per_k(self) -> float:
        return self.kappa * 1e3

    def vth0(self, temp_c: float) -> float:
        return self.vth0_t0 - self.kappa * (temp_c + KELVIN - T0_K)

    def id0(self, temp_c: float) -> float:
        return self.id0_t0 * ((temp_c + KELVIN) / T0_K) ** (-self.mobility_exponent)

    def at(self, temp_c: float) -> Params:
        low, high = RANGE_C
        if not low <= temp_c <= high:
            raise TemperatureError(f"temperature {temp_c:g} C lies outside the law's {low:g} to {high:g} C")
        values = {}
        for name in self.cards[0].as_dict():
            column = [card.as_dict()[name] for card in self.cards]
            values[name] = float(np.interp(temp_c, self.temps_c, column))
        values["vth0"] = self.vth0(temp_c)
        values["id0"] = self.id0(temp_c)
        return Params.from_dict(values)


def fit_law(temps_c, cards: list[Params]) -> Law:
    temps = np.asarray(temps_c, dtype=float)
    if len(temps) != len(cards) or len(temps) < 2:
        raise TemperatureError(f"the law needs a card at two or more temperatures, got {len(temps)}")
    order = np.argsort(temps)
    temps = temps[order]
    cards = [cards[i] for i in order]
    if np.any(np.diff(temps) <= 0):
        raise TemperatureError(f"fit temperatures repeat: {temps.tolist()}")

    # VTH0 straight in temperature, (4.7)
    kelvin = temps + KELVIN
    vth0 = np.array([card.vth0 for card in cards])
    slope, intercept = np.polyfit(kelvin - T0_K, vth0, 1)

    # ID0 a power of absolute temperature, (4.6)
    id0 = np.array([card.id0 for card in cards])
    power, log_t0 = np.polyfit(np.log(kelvin / T0_K), np.log(id0), 1)

    return Law(temps, cards, float(intercept), float(-slope), float(np.exp(log_t0)), float(-power))
