"""Flattest ring supply"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd
from scipy.interpolate import CubicSpline

MIN_SUPPLIES = 4
MIN_TEMPS = 2
# A minimum closer than this to a grid end is reported at the end.
EDGE_V = 5e-4


@dataclass
class Flattest:
    vdd_v: float
    spread: float
    at_edge: str | None

    def __str__(self) -> str:
        if self.at_edge == "low":
            return f"flattest supply at or below {self.vdd_v:.2f} V (spread {self.spread:.2%} there)"
        if self.at_edge == "high":
            return f"flattest supply at or above {self.vdd_v:.2f} V (spread {self.spread:.2%} there)"
        return f"flattest supply {self.vdd_v:.3f} V (spread {self.spread:.2%})"


def table(vdd, temps, frequency) -> pd.DataFrame:
    """Frequency table with one row a supply (V) and one column a temperature (C)."""
    return pd.DataFrame(np.asarray(frequency, dtype=float),
                        index=pd.Index(np.asarray(vdd, dtype=float), name="vdd"),
                        columns=pd.Index(np.asarray(temps, dtype=float), name="temp"))


def check(frequency: pd.DataFrame) -> None:
    vdd = np.asarray(frequency.index, dtype=float)
    values = frequency.to_numpy(dtype=float)
    if len(vdd) < MIN_SUPPLIES:
        raise ValueError(f"flattest supply needs at least {MIN_SUPPLIES} supplies, the table has {len(vdd)}")
    if frequency.shape[1] < MIN_TEMPS:
        raise ValueError(f"flattest supply needs at least {MIN_TEMPS} temperatures, "
                         f"the table has {frequency.shape[1]}")
    if not np.all(np.isfinite(vdd)) or np.any(np.diff(vdd) <= 0):
        raise ValueError("supply grid must be finite and strictly increasing, not "
                         + ", ".join(f"{value:g}" for value in vdd) + " V")
    if len(set(frequency.columns)) != frequency.shape[1]:
        raise ValueError("temperatures repeat in the table: "
                         + ", ".join(f"{float(temp):g}" for temp in frequency.columns) + " C")
    bad = ~np.isfinite(values) | (values <= 0)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"frequency at {vdd[row]:g} V, {frequency.columns[column]:g} C is "
                         f"{values[row, column]:g}; every entry must be a positive number")


def spread(frequency: pd.DataFrame) -> pd.Series:
    """(max - min) / mean of the frequency over temperature, one value a supply."""
    check(frequency)
    values = frequency.to_numpy(dtype=float)
    result = (values.max(axis=1) - values.min(axis=1)) / values.mean(axis=1)
    return pd.Series(result, index=frequency.index, name="spread")


def flattest(frequency: pd.DataFrame) -> Flattest:
    by_supply = spread(frequency)
    vdd = np.asarray(by_supply.index, dtype=float)
    curve = CubicSpline(vdd, by_supply.to_numpy(), bc_type="not-a-knot")

    # take the lowest of the stationary points and both ends
    candidates = np.concatenate([[vdd[0], vdd[-1]], curve.derivative().roots(extrapolate=False)])
    candidates = candidates[np.isfinite(candidates)]
    values = curve(candidates)
    best = float(candidates[np.argmin(values)])

    # report an end without moving it inside the grid
    if best - vdd[0] < EDGE_V:
        return Flattest(float(vdd[0]), float(by_supply.iloc[0]), "low")
    if vdd[-1] - best < EDGE_V:
        return Flattest(float(vdd[-1]), float(by_supply.iloc[-1]), "high")
    return Flattest(best, float(curve(best)), None)
