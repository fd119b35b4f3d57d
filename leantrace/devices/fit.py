"""Device model fit"""

from __future__ import annotations

from dataclasses import dataclass, field

import lmfit
import numpy as np

from leantrace.devices import model
from leantrace.devices.sweeps import Points

SEED = 1481
VTH0_SWEEP = 0
REFERENCE_SWEEP = 2
VTH0_VDS = 0.05
ID0_VGS = 1.8
MAX_NFEV = 6000

# Body sweeps below VTH0 - 0.15 V are left out of training. There the source terminal also
# carries the reverse-biased source-bulk junction current (a flat 1e-14 A floor and a sign flip
# of the source current on the cold corners), which the channel model does not describe.
JUNCTION_MARGIN = 0.15

# Second stage scale and band. Log residuals above VTH0 - 0.05 V are raised to the 8th power
# (in units of 5 %) to pull the worst point down, and the rest keep a light plain weight so
# IOFF stays anchored.
MINIMAX_POWER = 8
MINIMAX_SCALE = 0.05
MINIMAX_BAND = 0.05
SUBTHRESHOLD_WEIGHT = 0.3

# name: (start, lower, upper)
FITTED = {
    "eta": (0.04, -0.1, 0.4),
    "eta2": (0.0, -0.2, 0.3),
    "eta_body": (0.0, -0.3, 0.3),
    "gamma": (0.2, -0.3, 1.0),
    "n": (1.5, 1.0, 3.5),
    "n_body": (0.2, -1.0, 2.0),
    "n_low": (1.5, 1.0, 3.5),
    "voff_low": (0.0, -0.6, 0.3),
    "log_is": (None, None, None),
    "alpha": (1.5, 0.8, 3.0),
    "theta": (0.3, -0.4, 5.0),
    "theta2": (0.0, -0.5, 5.0),
    "lam": (0.05, -0.3, 1.0),
    "vdsat_k": (0.5, 0.02, 7.0),
    "vdsat_m": (0.7, 0.0, 2.0),
    "vdsat_floor": (2.0, 0.0, 20.0),
    "shape": (2.0, 1.05, 6.0),
    "smoothing": (0.05, 0.001, 0.5),
    "voff": (0.0, -0.3, 0.3),
    "mstar": (0.5, 0.05, 0.95),
    "log_cdep": (0.0, -6.0, 6.0),
}


class FitError(RuntimeError):
    """The optimiser gave no usable model card."""


@dataclass
class FitResult:
    params: model.Params
    current_error_pct: float
    worst_point: tuple[float, float, float]
    held_errors_pct: np.ndarray
    ioff_model: float
    ioff_ngspice: float
    ioff_error_decades: float
    held_out_points: int
    n_function_evaluations: int
    success: bool
    stages: list[str] = field(default_factory=list)


def error_pct(modelled, measured):
    return np.abs(np.asarray(modelled) / np.asarray(measured) - 1) * 100


def worst(values, points: Points, mask) -> tuple[float, tuple[float, float, float]]:
    index = np.flatnonzero(mask)[np.argmax(values[mask])]
    return float(values[index]), (float(points.vgs[index]), float(points.vds[index]), float(points.vsb[index]))


def _check(points: Points) -> None:
    arrays = [np.asarray(getattr(points, name)) for name in ("vgs", "vds", "vsb", "current", "sweep")]
    if arrays[0].size == 0:
        raise ValueError(f"instance w={points.width}: no bias points")
    if len({array.shape for array in arrays}) != 1:
        raise ValueError(f"instance w={points.width}: bias arrays differ in length")
    for name, array in zip(("vgs", "vds", "vsb", "current"), arrays):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"instance w={points.width}: {name} holds NaN or inf")
    if np.any(arrays[3] <= 0):
        raise ValueError(f"instance w={points.width}: current must be positive magnitudes")


def _sweep_index(points: Points, sweep: int, vgs: float) -> int:
    hits = np.flatnonzero((points.sweep == sweep) & (np.abs(points.vgs - vgs) < 1e-6))
    if hits.size == 0:
        raise ValueError(f"instance w={points.width}: no point at VGS = {vgs:g} V on sweep {sweep}")
    return int(hits[0])


def id0_index(points: Points) -> int:
    return _sweep_index(points, REFERENCE_SWEEP, ID0_VGS)


def ioff_index(points: Points) -> int:
    return _sweep_index(points, REFERENCE_SWEEP, 0.0)


def extract_vth0(points: Points, train: np.ndarray | None = None) -> float:
    """Extrapolate at peak gm on the VDS = 0.05 V sweep, less VDS/2, from training points only."""
    mask = (points.sweep == VTH0_SWEEP) & (points.vsb == 0)
    if train is not None:
        mask &= train
    if np.count_nonzero(mask) < 3:
        raise ValueError(f"instance w={points.width}: sweep {VTH0_SWEEP} (VDS = {VTH0_VDS} V) is missing")
    order = np.argsort(points.vgs[mask])
    vgs = points.vgs[mask][order]
    current = points.current[mask][order]
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if not gm[peak] > 0:
        raise ValueError(f"instance w={points.width}: no positive gm on sweep {VTH0_SWEEP}")
    return float(vgs[peak] - current[peak] / gm[peak] - VTH0_VDS / 2)


def held_out_mask(points: Points, seed: int = SEED) -> np.ndarray:
    """A quarter of the points and the IOFF point. The ID0 point is never drawn, because the
    model is pinned to it."""
    count = len(points.vgs)
    candidates = np.delete(np.arange(count), id0_index(points))
    mask = np.zeros(count, dtype=bool)
    mask[np.random.default_rng(seed).choice(candidates, count // 4, replace=False)] = True
    mask[ioff_index(points)] = True
    return mask


def _start(points: Points, vth0: float) -> lmfit.Parameters:
    # Start Is from the current at VTH0 on the VDS = 0.05 V sweep, where F(0) is ln^2 2.
    mask = points.sweep == VTH0_SWEEP
    near = np.argmin(np.abs(points.vgs[mask] - vth0))
    log_is = float(np.log(points.current[mask][near] / np.log(2) ** 2))

    params = lmfit.Parameters()
    for name, (start, lower, upper) in FITTED.items():
        if name == "log_is":
            start, lower, upper = log_is, log_is - 12, log_is + 12
        params.add(name, value=start, min=lower, max=upper)
    return params


def _card(values: lmfit.Parameters, vth0: float, id0: float) -> model.Params:
    return model.Params(vth0=vth0, id0=id0, **{name: values[name].value for name in FITTED})


def fit(points: Points, temp_c: float, max_nfev: int = MAX_NFEV) -> FitResult:
    """Fit one instance. max_nfev bounds the residual evaluations of each of the two stages."""
    _check(points)
    held = held_out_mask(points)
    vth0 = extract_vth0(points, ~held)
    id0 = float(points.current[id0_index(points)])

    # pick the training set
    body = points.vsb > 0
    train = ~held & ~(body & (points.vgs < vth0 - JUNCTION_MARGIN))
    vgs, vds, vsb = points.vgs[train], points.vds[train], points.vsb[train]
    measured = np.log(points.current[train])
    near_on = vgs > vth0 - MINIMAX_BAND

    def log_error(values):
        card = _card(values, vth0, id0)
        with np.errstate(all="ignore"):
            error = np.log(model.current(card, vgs, vds, vsb, temp_c)) - measured
        # Send non-finite trial points far away so the optimiser steps back from them.
        return np.where(np.isfinite(error), error, 1e3)

    def plain(values):
        return log_error(values)

    def minimax(values):
        error = log_error(values) / MINIMAX_SCALE
        return np.where(near_on, np.sign(error) * np.abs(error) ** (MINIMAX_POWER / 2),
                        error * SUBTHRESHOLD_WEIGHT)

    # run both stages
    values = _start(points, vth0)
    evaluations = 0
    success = True
    stages = []
    for name, residual in (("log", plain), ("minimax", minimax)):
        result = lmfit.minimize(residual, values, method="least_squares", max_nfev=max_nfev, x_scale="jac")
        evaluations += result.nfev
        success = success and bool(result.success)
        stages.append(f"{name}: {result.nfev} evaluations, {result.message}")
        values = result.params
        if not all(np.isfinite(values[key].value) for key in FITTED):
            raise FitError(f"instance w={points.width}: stage {name} left non-finite parameters")

    card = _card(values, vth0, id0)
    return judge(card, points, temp_c, evaluations=evaluations, success=success, stages=stages)


def judge(card, points: Points, temp_c: float, **fit_record) -> FitResult:
    """Figures of a card on the held-out points of an instance's sweeps.

    The judged range is |VGS| above the VTH0 extracted from these sweeps' own training points,
    so a card from elsewhere (another temperature, or a lookup) is judged on the same range."""
    _check(points)
    held = held_out_mask(points)
    vth0 = extract_vth0(points, ~held)
    modelled = card.current(points.vgs, points.vds, points.vsb, temp_c)
    if not np.all(np.isfinite(modelled)) or np.any(modelled <= 0):
        raise FitError(f"instance w={points.width}: the card gives non-finite or zero current")
    judged = held & (points.vgs > vth0)
    if not judged.any():
        raise ValueError(f"instance w={points.width}: no held-out points above VTH0 = {vth0:.3f} V")
    errors = error_pct(modelled, points.current)
    current_error, worst_point = worst(errors, points, judged)

    off = ioff_index(points)
    ioff_model = float(card.current(0.0, 1.8, 0.0, temp_c)[()])
    ioff_ngspice = float(points.current[off])

    return FitResult(
        params=card,
        current_error_pct=current_error,
        worst_point=worst_point,
        held_errors_pct=errors[judged],
        ioff_model=ioff_model,
        ioff_ngspice=ioff_ngspice,
        ioff_error_decades=float(abs(np.log10(ioff_model / ioff_ngspice))),
        held_out_points=int(held.sum()),
        n_function_evaluations=fit_record.get("evaluations", 0),
        success=fit_record.get("success", True),
        stages=fit_record.get("stages", []))
