"""Temperature law of the device cards"""

from __future__ import annotations

from dataclasses import dataclass, replace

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
class Blend:
    """The law's card at one temperature: the two neighbouring fits, each moved to the law's
    VTH0 and ID0, and the weight of the upper one."""
    lower: Params
    upper: Params
    weight: float

    @property
    def vth0(self) -> float:
        return self.lower.vth0

    @property
    def id0(self) -> float:
        return self.lower.id0

    def current(self, vgs, vds, vsb, temp_c: float) -> np.ndarray:
        """Log current interpolated linearly in temperature between the two cards."""
        with np.errstate(divide="ignore"):
            low = np.log(self.lower.current(vgs, vds, vsb, temp_c))
            high = np.log(self.upper.current(vgs, vds, vsb, temp_c))
        if self.weight == 0:
            return np.exp(low)
        if self.weight == 1:
            return np.exp(high)
        return np.exp((1 - self.weight) * low + self.weight * high)

    def mixed(self, name: str) -> float:
        """A parameter interpolated linearly, for figures that need one number."""
        return (1 - self.weight) * getattr(self.lower, name) + self.weight * getattr(self.upper, name)


@dataclass
class Law:
    """VTH0 along (4.7), ID0 along (4.6), and the current between the neighbouring fits."""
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

    def at(self, temp_c: float) -> Blend:
        low, high = RANGE_C
        if not low <= temp_c <= high:
            raise TemperatureError(f"temperature {temp_c:g} C lies outside the law's {low:g} to {high:g} C")

        # neighbouring fits, the last interval serving up to 150 C
        index = int(np.clip(np.searchsorted(self.temps_c, temp_c), 1, len(self.temps_c) - 1))
        below, above = self.temps_c[index - 1], self.temps_c[index]
        weight = float(np.clip((temp_c - below) / (above - below), 0.0, 1.0))
        anchors = {"vth0": self.vth0(temp_c), "id0": self.id0(temp_c)}
        return Blend(replace(self.cards[index - 1], **anchors), replace(self.cards[index], **anchors), weight)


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
