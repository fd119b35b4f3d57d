"""MOSFET card over temperature"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from leantrace.devices import kernel

K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T0_K = 300.0
RANGE_C = (-40.0, 150.0)

BODY_PHI = kernel.BODY_PHI

# name: (start, lower, upper) of a card at one temperature
PARAMETERS = {
    "vt0": (0.7, -0.5, 1.5),
    "gamma": (0.3, -0.5, 2.0),
    "k2": (0.0, -0.5, 0.5),
    "eta": (0.03, -0.2, 0.5),
    "eta_body": (0.0, -0.3, 0.3),
    "eta2": (0.0, -0.2, 0.3),
    "n0": (1.4, 0.8, 4.0),
    "n_body": (0.0, -2.0, 2.0),
    "n_drain": (0.0, -1.0, 1.0),
    "voff": (-0.1, -0.6, 0.4),
    "mstar": (0.5, 0.05, 0.95),
    "log_cdep": (0.0, -8.0, 8.0),
    "log_beta": (-8.0, -40.0, 0.0),
    "abulk0": (0.3, -0.9, 4.0),
    "abulk_gate": (0.0, -2.0, 2.0),
    "abulk_body": (0.0, -0.9, 5.0),
    "esat_l": (1.0, 0.02, 100.0),
    "delta": (0.01, 1e-4, 0.2),
    "vdsat_lambda": (1.0, 0.2, 1.9),
    "field0": (1.4, 0.0, 3.0),
    "ua": (0.2, -1.0, 5.0),
    "ub": (0.0, -1.0, 5.0),
    "uc": (0.0, -2.0, 2.0),
    "pclm": (0.05, 0.0, 5.0),
    "vclm": (0.3, 0.001, 10.0),
    "vclm_gate": (0.0, -0.5, 20.0),
    "pdibl": (0.0, 0.0, 5.0),
    "vdibl": (0.5, 0.01, 20.0),
    "pdibl_body": (0.0, -1.0, 3.0),
    "rds_beta": (0.0, 0.0, 500.0),
    "prwg": (0.0, -0.5, 5.0),
}
NAMES = tuple(PARAMETERS)
POSITION = {name: position for position, name in enumerate(NAMES)}

# Every parameter is a straight line in T/T0, and the prefactor carries the mobility law (4.6)
# as a power of absolute temperature, so the prefactor has no line of its own.
SLOPED = tuple(name for name in NAMES if name != "log_beta")
SLOPE_BOUND = 5.0
MOBILITY_EXPONENT = (1.5, -6.0, 6.0)


class TemperatureError(ValueError):
    """A temperature outside the card's range."""


def thermal_voltage(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + KELVIN)


def log_current(values, vgs, vds, vsb, temp_c: float) -> np.ndarray:
    """Log drain current of a card at one temperature, magnitudes in volts and amperes. values
    holds the card's parameters in NAMES order, or several cards as a matrix with a row a card,
    which then gives a leading axis of one row a card. The equations are compiled in
    leantrace.devices.kernel."""
    cards = np.asarray(values, dtype=float)
    if cards.shape[-1:] != (len(NAMES),) or cards.ndim > 2:
        raise ValueError(f"a card holds {len(NAMES)} parameters, got an array of shape {cards.shape}")
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    shape = vgs.shape
    found = kernel.log_currents(np.ascontiguousarray(cards.reshape(-1, len(NAMES))),
                                *(np.ascontiguousarray(value).ravel() for value in (vgs, vds, vsb)),
                                thermal_voltage(temp_c))
    return found.reshape(shape) if cards.ndim == 1 else found.reshape((cards.shape[0],) + shape)


def resolve(base, slopes, mobility_exponent: float, temp_c: float) -> np.ndarray:
    """Parameters at one temperature: the base at T0 plus each slope times (T/T0 - 1)."""
    tau = (temp_c + KELVIN) / T0_K
    values = np.array(base, dtype=float) + np.insert(np.asarray(slopes, dtype=float), POSITION["log_beta"], 0.0) * (tau - 1)
    values[POSITION["log_beta"]] -= mobility_exponent * math.log(tau)
    return values


def resolve_jacobian(temp_c: float) -> np.ndarray:
    """d(parameters at temp_c) / d(base, slopes, mobility exponent)."""
    tau = (temp_c + KELVIN) / T0_K
    size = len(NAMES)
    matrix = np.zeros((size, 2 * size))
    matrix[:, :size] = np.eye(size)
    for column, name in enumerate(SLOPED, start=size):
        matrix[POSITION[name], column] = tau - 1
    matrix[POSITION["log_beta"], -1] = -math.log(tau)
    return matrix


@dataclass
class Card:
    """A device's card from -40 to 150 C."""
    base: np.ndarray
    slopes: np.ndarray
    mobility_exponent: float

    @classmethod
    def from_vector(cls, vector) -> Card:
        vector = np.asarray(vector, dtype=float)
        size = len(NAMES)
        return cls(vector[:size].copy(), vector[size:2 * size - 1].copy(), float(vector[-1]))

    def vector(self) -> np.ndarray:
        return np.concatenate([self.base, self.slopes, [self.mobility_exponent]])

    def at(self, temp_c: float) -> np.ndarray:
        low, high = RANGE_C
        if not low <= temp_c <= high:
            raise TemperatureError(f"temperature {temp_c:g} C lies outside the card's {low:g} to {high:g} C")
        return resolve(self.base, self.slopes, self.mobility_exponent, temp_c)

    def current(self, vgs, vds, vsb, temp_c: float) -> np.ndarray:
        return kernel.exp(log_current(self.at(temp_c), vgs, vds, vsb, temp_c))

    @property
    def kappa(self) -> float:
        """Threshold fall per kelvin, the kappa of (4.7)."""
        return -float(self.slopes[SLOPED.index("vt0")]) / T0_K

    def as_dict(self) -> dict[str, float]:
        values = {name: float(value) for name, value in zip(NAMES, self.base)}
        values.update({f"{name}_slope": float(value) for name, value in zip(SLOPED, self.slopes)})
        values["mobility_exponent"] = self.mobility_exponent
        return values

    @classmethod
    def from_dict(cls, values: dict) -> Card:
        wanted = names()
        missing = [name for name in wanted if name not in values]
        if missing:
            raise ValueError(f"model card lacks {', '.join(missing)}")
        numbers = np.array([float(values[name]) for name in wanted])
        if not np.all(np.isfinite(numbers)):
            raise ValueError("model card holds a value that is not a finite number")
        return cls.from_vector(numbers)

    def __eq__(self, other) -> bool:
        return isinstance(other, Card) and np.array_equal(self.vector(), other.vector())


def names() -> list[str]:
    """Column names of a card, in vector order."""
    return list(NAMES) + [f"{name}_slope" for name in SLOPED] + ["mobility_exponent"]
