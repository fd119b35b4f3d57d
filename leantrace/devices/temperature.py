"""Temperature laws (4.6) and (4.7) of the table"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from leantrace.devices import lines
from leantrace.devices.model import KELVIN, T0_K

# typical values the thesis gives beside (4.6) and (4.7)
THESIS_KAPPA_MV_PER_K = 1.8
THESIS_MOBILITY_EXPONENT = 1.5


class TemperatureError(ValueError):
    """Too few table rows to fit a law."""


@dataclass(frozen=True)
class TableLaw:
    """VTH0 = VTH0(T0) - kappa (T - T0) and ID0 = ID0(T0) (T / T0)^-M, fitted to a device's rows."""
    vth0_t0: float
    kappa: float
    id0_t0: float
    mobility_exponent: float

    @property
    def kappa_mv_per_k(self) -> float:
        return self.kappa * 1e3


def fit_table_law(temps_c, vth0, id0) -> TableLaw:
    temps = np.asarray(temps_c, dtype=float)
    vth0 = np.asarray(vth0, dtype=float)
    id0 = np.asarray(id0, dtype=float)
    if not len(temps) == len(vth0) == len(id0):
        raise TemperatureError(f"got {len(temps)} temperatures, {len(vth0)} VTH0 and {len(id0)} ID0 values")
    if len(temps) < 2:
        raise TemperatureError(f"a law needs rows at two or more temperatures, got {len(temps)}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(vth0)) and np.all(np.isfinite(id0))):
        raise TemperatureError("a row holds a value that is not a finite number")
    if np.any(id0 <= 0):
        raise TemperatureError("ID0 must be positive")
    if len(set(temps.tolist())) != len(temps):
        raise TemperatureError(f"temperatures repeat: {sorted(temps.tolist())}")
    kelvin = temps + KELVIN
    slope, intercept = lines.line((kelvin - T0_K).tolist(), vth0.tolist())
    power, log_t0 = lines.line([math.log(k / T0_K) for k in kelvin.tolist()], [math.log(i) for i in id0.tolist()])
    return TableLaw(intercept, -slope, math.exp(log_t0), -power)
