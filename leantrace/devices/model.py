"""MOSFET card over temperature"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T0_K = 300.0
RANGE_C = (-40.0, 150.0)

# Body potential of the square-root body term, held fixed; gamma, k2 and the body terms of
# n and Abulk take up the rest of the body dependence.
BODY_PHI = 0.8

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


def _floor(x, low, width=0.02):
    """Smooth max(x, low), rounded over about width."""
    return low + width * np.logaddexp(0.0, (x - low) / width)


def _soft_min(x, top, delta):
    """Smooth min(x, top), BSIM4's Vdseff."""
    a = top - x - delta
    return top - 0.5 * (a + np.sqrt(a * a + 4 * delta * top))


def log_current(values, vgs, vds, vsb, temp_c: float) -> np.ndarray:
    """Log drain current of a card at one temperature, magnitudes in volts and amperes. values
    holds the card's parameters in NAMES order; each may be a column of several cards, which
    then broadcast against the bias points, a row a card."""
    (vt0, gamma, k2, eta, eta_body, eta2, n0, n_body, n_drain, voff, mstar, log_cdep, log_beta,
     abulk0, abulk_gate, abulk_body, esat_l, delta, vdsat_lambda, field0, ua, ub, uc, pclm, vclm, vclm_gate,
     pdibl, vdibl, pdibl_body, rds_beta, prwg) = values
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    ut = thermal_voltage(temp_c)

    # threshold (3.2) with a square-root body term, and the slope factor
    root = np.sqrt(BODY_PHI + vsb)
    root0 = np.sqrt(BODY_PHI)
    vth = vt0 + gamma * (root - root0) + k2 * vsb - (eta + eta_body * vsb) * vds - eta2 * vds ** 2
    n = _floor(n0 + n_body * (root0 / root - 1) + n_drain * vds, 0.5)
    nut = n * ut

    # effective overdrive, BSIM4's Vgsteff
    mstar = np.minimum(np.maximum(mstar, 0.02), 0.98)
    overdrive = vgs - vth
    numerator = nut * np.logaddexp(0.0, mstar * overdrive / nut)
    denominator = mstar + n * np.exp(np.minimum(log_cdep - (1 - mstar) * (overdrive - voff) / nut, 600.0))
    veff = numerator / denominator

    # bulk charge, mobility and saturation velocity
    abulk = _floor(1 + (root0 / root) * (abulk0 + abulk_gate * veff) / _floor(1 + abulk_body * vsb, 0.1), 0.1)
    # The vertical field follows BSIM4's (Vgsteff + 2 Vth), with the constant part of 2 Vth fitted
    # on its own, because the card's vt0 can go below zero on the low-threshold devices.
    field = veff + 2 * (vth - vt0) + field0
    mobility = _floor(1 + (ua + uc * vsb) * field + ub * field ** 2, 0.1)
    esat = _floor(esat_l, 0.01, 1e-3)
    esat_eff = esat * mobility

    # saturation voltage with source-drain resistance, BSIM4 with its lambda
    vgst2 = veff + 2 * ut
    lam = np.minimum(np.maximum(vdsat_lambda, 0.1), 1.9)
    rds = _floor(rds_beta, 0.0, 1e-4) / _floor(1 + prwg * veff, 0.1)
    rv = rds * esat / 2
    a = abulk ** 2 * rv + (1 / lam - 1) * abulk
    b = -(vgst2 * (2 / lam - 1) + abulk * esat_eff + 3 * abulk * vgst2 * rv)
    c = vgst2 * esat_eff + 2 * vgst2 ** 2 * rv
    vdsat = 2 * c / (-b + np.sqrt(np.maximum(b * b - 4 * a * c, 0.0)))
    vdseff = _soft_min(vds, vdsat, _floor(delta, 1e-4, 1e-4))

    # drain current below saturation, then the resistance
    core = (veff * vdseff * _floor(1 - abulk * vdseff / (2 * vgst2), 1e-3, 1e-4)
            / (mobility * (1 + vdseff / esat_eff)))
    core = core / (1 + rds * core / np.maximum(vdseff, 1e-12))

    # output conductance beyond saturation
    beyond = vds - vdseff
    clm = 1 + _floor(pclm, 0.0, 1e-4) * np.log1p(beyond / (_floor(vclm, 1e-3, 1e-4) * _floor(1 + vclm_gate * veff, 0.05, 0.005)))
    dibl = 1 + _floor(pdibl, 0.0, 1e-4) * _floor(1 + pdibl_body * vsb, 0.0, 0.005) * beyond / (_floor(vdibl, 1e-3, 1e-4) + veff)
    return log_beta + np.log(core) + np.log(clm * dibl)


def resolve(base, slopes, mobility_exponent: float, temp_c: float) -> np.ndarray:
    """Parameters at one temperature: the base at T0 plus each slope times (T/T0 - 1)."""
    tau = (temp_c + KELVIN) / T0_K
    values = np.array(base, dtype=float) + np.insert(np.asarray(slopes, dtype=float), POSITION["log_beta"], 0.0) * (tau - 1)
    values[POSITION["log_beta"]] -= mobility_exponent * np.log(tau)
    return values


def resolve_jacobian(temp_c: float) -> np.ndarray:
    """d(parameters at temp_c) / d(base, slopes, mobility exponent)."""
    tau = (temp_c + KELVIN) / T0_K
    size = len(NAMES)
    matrix = np.zeros((size, 2 * size))
    matrix[:, :size] = np.eye(size)
    for column, name in enumerate(SLOPED, start=size):
        matrix[POSITION[name], column] = tau - 1
    matrix[POSITION["log_beta"], -1] = -np.log(tau)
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
        return np.exp(log_current(self.at(temp_c), vgs, vds, vsb, temp_c))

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
