"""Alpha-power MOSFET model"""

from __future__ import annotations

from dataclasses import asdict, dataclass, fields

import numpy as np

K_OVER_Q = 8.617333262e-5
KELVIN = 273.15

# Fixed body potential of the sqrt body term. The shift ratio VTH(0.6 V) / VTH(0.3 V) measured
# on every sky130 condition is 1.8 to 1.9, which a fixed 0.4 V reproduces.
BODY_PHI = 0.4

# Bias where the model is pinned to ID0 (VGS, VDS, VSB)
REFERENCE_BIAS = (1.8, 1.8, 0.0)

# The join is a smoothstep in VGS - VTH0 from -0.25 to -0.05 V. It lies wholly below VTH0,
# because a blend window above VTH0 left 3 to 8% of ripple on the judged points.
JOIN_TOP = -0.05
JOIN_SPAN = 0.2


@dataclass
class Params:
    """Model card of one instance, magnitudes in volts and amperes."""
    vth0: float
    id0: float
    eta: float
    eta2: float
    eta_body: float
    gamma: float
    n: float
    n_body: float
    n_low: float
    voff_low: float
    log_is: float
    alpha: float
    theta: float
    theta2: float
    lam: float
    vdsat_k: float
    vdsat_m: float
    vdsat_floor: float
    shape: float
    smoothing: float
    voff: float
    mstar: float
    log_cdep: float

    def current(self, vgs, vds, vsb, temp_c: float) -> np.ndarray:
        return current(self, vgs, vds, vsb, temp_c)

    def as_dict(self) -> dict[str, float]:
        return {key: float(value) for key, value in asdict(self).items()}

    @classmethod
    def from_dict(cls, values: dict) -> Params:
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"model card lacks {', '.join(missing)}")
        return cls(**{name: float(values[name]) for name in names})


def thermal_voltage(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + KELVIN)


def F(x):
    """ln^2(1 + e^(x/2)), without overflow for large x."""
    return np.logaddexp(0.0, np.asarray(x, dtype=float) / 2) ** 2


def _log_F(x):
    return 2 * np.log(np.logaddexp(0.0, x / 2))


def _smoothstep(t):
    t = np.clip(t, 0.0, 1.0)
    return t * t * (3 - 2 * t)


def _bias(vgs, vds, vsb):
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
    return vgs, vds, vsb


def threshold(params: Params, vds, vsb):
    body = params.gamma * (np.sqrt(BODY_PHI + vsb) - np.sqrt(BODY_PHI))
    dibl = (params.eta + params.eta_body * vsb) * vds + params.eta2 * vds ** 2
    return params.vth0 - dibl + body


def slope_factor(params: Params, vsb):
    return params.n / (1 + params.n_body * vsb)


def _log_lower(params, vgs, vds, vsb, temp_c):
    n = params.n_low / (1 + params.n_body * vsb)
    nut = n * thermal_voltage(temp_c)
    overdrive = vgs - threshold(params, vds, vsb) - params.voff_low
    log_forward = _log_F(overdrive / nut)
    log_reverse = _log_F((overdrive - n * vds) / nut)
    return params.log_is + log_forward + np.log1p(-np.exp(log_reverse - log_forward))


def effective_overdrive(params: Params, vgs, vds, vsb, temp_c):
    """Smooth overdrive in the form of BSIM4's Vgsteff, exponential below and linear above."""
    scale = params.alpha * slope_factor(params, vsb) * thermal_voltage(temp_c)
    x = (vgs - threshold(params, vds, vsb) - params.voff) / scale
    numerator = np.logaddexp(0.0, params.mstar * x)
    denominator = params.mstar + np.exp(params.log_cdep - (1 - params.mstar) * x)
    return scale * numerator / denominator


def _log_upper_shape(params, vgs, vds, vsb, temp_c):
    """Upper branch in log, without its prefactor."""
    ut = thermal_voltage(temp_c)
    effective = effective_overdrive(params, vgs, vds, vsb, temp_c)

    # clamp VDS smoothly at VDSAT
    vdsat = params.vdsat_k * effective ** params.vdsat_m + params.vdsat_floor * ut
    excess = vdsat - vds - params.smoothing
    vds_eff = vdsat - 0.5 * (excess + np.sqrt(excess ** 2 + 4 * params.smoothing * vdsat))
    fraction = vds_eff / vdsat

    # shape 2 is the parabola of (3.1)
    return (params.alpha * np.log(effective)
            - np.log1p(params.theta * effective + params.theta2 * effective ** 2)
            + np.log1p(-(1 - fraction) ** params.shape) + np.log1p(params.lam * vds))


def _blend(params, vgs):
    """Weight of the upper branch, a smoothstep in VGS - VTH0 (C1)."""
    return _smoothstep((vgs - params.vth0 - JOIN_TOP + JOIN_SPAN) / JOIN_SPAN)


def _log_prefactor(params: Params, temp_c: float) -> float:
    """Upper-branch prefactor that pins the model to ID0 at the reference bias."""
    vgs, vds, vsb = (np.array([value]) for value in REFERENCE_BIAS)
    if _blend(params, vgs)[0] < 1:
        raise ValueError(f"VTH0 = {params.vth0:.3f} V puts the join above the reference bias")
    return np.log(params.id0) - _log_upper_shape(params, vgs, vds, vsb, temp_c)[0]


def lower_branch(params: Params, vgs, vds, vsb, temp_c: float) -> np.ndarray:
    """Weak and moderate inversion, Is [F(xf) - F(xr)] in amperes."""
    return np.exp(_log_lower(params, *_bias(vgs, vds, vsb), temp_c))


def upper_branch(params: Params, vgs, vds, vsb, temp_c: float) -> np.ndarray:
    """Alpha-power branch in amperes, with the prefactor that meets ID0."""
    log_shape = _log_upper_shape(params, *_bias(vgs, vds, vsb), temp_c)
    return np.exp(_log_prefactor(params, temp_c) + log_shape)


def current(params: Params, vgs, vds, vsb, temp_c: float) -> np.ndarray:
    vgs, vds, vsb = _bias(vgs, vds, vsb)
    weight = _blend(params, vgs)
    log_lower = _log_lower(params, vgs, vds, vsb, temp_c)
    log_upper = _log_prefactor(params, temp_c) + _log_upper_shape(params, vgs, vds, vsb, temp_c)

    # Blend in log current. Below the join the upper branch can underflow to -inf, and
    # 0 * -inf would give NaN, so its weight is applied only where it is not zero.
    log_upper = np.where(weight > 0, log_upper, 0.0)
    return np.exp((1 - weight) * log_lower + weight * log_upper)
