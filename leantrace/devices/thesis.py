"""Table 3.3 parameters from sweeps"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from leantrace.devices import fit, lines, sweeps
from leantrace.devices.sweeps import Points

VDD = 1.8
GATE_STEP = sweeps.VGS_STEP

# Section 3.6 uses (3.1) above 1.5 VTH0, so alpha is fitted on the saturation currents there.
STRONG_INVERSION = 1.5
LAMBDA_FROM = 2 / 3
LINEAR_VDS = (0.025, 0.05)
MIN_POINTS = 4


class ExtractionError(ValueError):
    """Sweeps that do not hold what an extraction needs."""


@dataclass(frozen=True)
class Row:
    """VTH0, alpha, ID0, lambda and IOFF in the meaning of (3.1), with VD0 of (4.9)."""
    vdd: float
    vth0: float
    alpha: float
    id0: float
    lam: float
    ioff: float
    vd0: float


def _alpha(vgs: np.ndarray, current: np.ndarray, vth0: float, vdd: float, id0: float) -> float:
    """Least squares of ln(ID/ID0) on ln((VGS - VTH0)/(VDD - VTH0)) at VDS = VDD."""
    low = min(STRONG_INVERSION * vth0, vdd - MIN_POINTS * GATE_STEP)
    mask = (vgs >= low - 1e-9) & (vgs <= vdd + 1e-9) & (vgs > vth0)
    if np.count_nonzero(mask) < MIN_POINTS:
        raise ExtractionError(f"too few saturation points above {low:.2f} V to fit alpha")
    x = [math.log((value - vth0) / (vdd - vth0)) for value in vgs[mask].tolist()]
    y = [math.log(value / id0) for value in current[mask].tolist()]
    return lines.dot(x, y) / lines.dot(x, x)


def _lambda(vds: np.ndarray, current: np.ndarray, vdd: float) -> tuple[float, float]:
    """A line ID = IDSAT (1 + lambda VDS) through the saturation points at VGS = VDD."""
    mask = (vds >= LAMBDA_FROM * vdd - 1e-9) & (vds <= vdd + 1e-9)
    if np.count_nonzero(mask) < MIN_POINTS:
        raise ExtractionError(f"too few points from {LAMBDA_FROM * vdd:.2f} to {vdd:g} V to fit lambda")
    slope, intercept = lines.line(vds[mask].tolist(), current[mask].tolist())
    return slope / intercept, intercept


def _vd0(vds: np.ndarray, current: np.ndarray, idsat: float) -> float:
    """Saturation voltage at VGS = VDD: the parabola of (3.1) starts with slope 2 IDSAT / VDSAT."""
    first = [int(np.argmin(np.abs(vds - value))) for value in LINEAR_VDS]
    if any(abs(vds[index] - value) > 1e-6 for index, value in zip(first, LINEAR_VDS)):
        raise ExtractionError(f"no points at VDS = {LINEAR_VDS} V for the linear slope")
    (v1, v2), (i1, i2) = vds[first], current[first]
    # I = g V + c V^2 through both points
    slope = (i1 * v2 ** 2 - i2 * v1 ** 2) / (v1 * v2 * (v2 - v1))
    if not slope > 0:
        raise ExtractionError("the linear region has no positive slope")
    return float(2 * idsat / slope)


def _at(grid: np.ndarray, current: np.ndarray, value: float, what: str) -> float:
    hits = np.flatnonzero(np.abs(grid - value) < 1e-6)
    if hits.size == 0:
        raise ExtractionError(f"no point at {what} = {value:g} V")
    return float(current[hits[0]])


def extract(vth0: float, gate: tuple[np.ndarray, np.ndarray], drain: tuple[np.ndarray, np.ndarray],
            ioff: float, vdd: float = VDD) -> Row:
    """From the Id-Vg curve at VDS = VDD (gate) and the Id-Vd curve at VGS = VDD (drain)."""
    vgs, saturated = (np.asarray(array, dtype=float) for array in gate)
    vds, output = (np.asarray(array, dtype=float) for array in drain)
    for name, array in (("gate", vgs), ("gate", saturated), ("drain", vds), ("drain", output)):
        if not np.all(np.isfinite(array)):
            raise ExtractionError(f"the {name} curve holds a value that is not a finite number")
    if np.any(saturated <= 0) or np.any(output <= 0) or not ioff > 0:
        raise ExtractionError("currents must be positive magnitudes")
    if not 0 < vth0 < vdd:
        raise ExtractionError(f"VTH0 = {vth0:.3f} V lies outside 0 to VDD = {vdd:g} V")
    id0 = _at(vgs, saturated, vdd, "VGS")
    alpha = _alpha(vgs, saturated, vth0, vdd, id0)
    lam, idsat = _lambda(vds, output, vdd)
    return Row(vdd, vth0, alpha, id0, lam, ioff, _vd0(vds, output, idsat))


def from_points(points: Points, seed: int = fit.SEED) -> Row:
    """The table's row from an instance's ngspice sweeps, with VTH0 from its training points."""
    try:
        gate = points.on(sweeps.REFERENCE_SWEEP)
        drain = points.on(sweeps.SATURATION_SWEEP)
        low = points.on(sweeps.VTH0_SWEEP)
    except KeyError as error:
        raise ExtractionError(f"instance w={points.width}: {error}") from None
    if not gate.any() or not drain.any() or not low.any():
        raise ExtractionError(f"instance w={points.width}: sweeps {sweeps.VTH0_SWEEP}, {sweeps.REFERENCE_SWEEP} "
                              f"and {sweeps.SATURATION_SWEEP} are needed")
    held = fit.held_out_mask(points, seed)
    vth0 = fit.extract_vth0(points, ~held & ~points.curve)
    ioff = float(points.current[fit.ioff_index(points)])
    return extract(vth0, (points.vgs[gate], points.current[gate]), (points.vds[drain], points.current[drain]), ioff)


def from_card(card, temp: float, vdd: float = VDD) -> Row:
    """The same extraction on a card's own curves, at any temperature and supply."""
    grid = np.round(np.arange(0, round(vdd / GATE_STEP) + 1) * GATE_STEP, 6)
    vth0 = fit.vth0_from_curve(grid, card.current(grid, fit.VTH0_VDS, 0.0, temp))
    drain_grid = np.round(np.arange(1, round(vdd / sweeps.VDS_STEP) + 1) * sweeps.VDS_STEP, 6)
    gate = (grid, card.current(grid, vdd, 0.0, temp))
    drain = (drain_grid, card.current(vdd, drain_grid, 0.0, temp))
    ioff = float(card.current(0.0, vdd, 0.0, temp)[()])
    return extract(vth0, gate, drain, ioff, vdd)


def current(row: Row, vgs, vds) -> np.ndarray:
    """(3.1) with the table's parameters alone: VTH = VTH0 with no DIBL or body term, VDSAT of
    the alpha-power law, VD0 ((VGS - VTH0) / (VDD - VTH0))^(alpha / 2), and no current below VTH0."""
    vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
    ratio = np.clip((vgs - row.vth0) / (row.vdd - row.vth0), 0.0, None)
    idsat = row.id0 / (1 + row.lam * row.vdd) * ratio ** row.alpha
    vdsat = np.maximum(row.vd0 * ratio ** (row.alpha / 2), 1e-12)
    share = np.minimum(vds / vdsat, 1.0)
    linear = idsat * (1 + row.lam * vdsat) * (2 - share) * share
    saturated = idsat * (1 + row.lam * vds)
    return np.where(vds < vdsat, linear, saturated)


@dataclass(frozen=True)
class FormError:
    """Worst error of (3.1) with the table's parameters on the held-out points and curves."""
    above_vth0_pct: float
    strong_pct: float


def form_error(row: Row, points: Points, seed: int = fit.SEED) -> FormError:
    """Over every held-out point with VGS above VTH0, and over those above 1.5 VTH0 without body
    bias, where Section 3.6 uses (3.1)."""
    held = fit.held_out_mask(points, seed) | points.curve
    errors = fit.error_pct(current(row, points.vgs, points.vds), points.current)
    above = held & (points.vgs > row.vth0)
    strong = held & (points.vgs > STRONG_INVERSION * row.vth0) & (points.vsb == 0)
    if not above.any():
        raise ExtractionError(f"instance w={points.width}: no held-out point above VTH0 = {row.vth0:.3f} V")
    return FormError(float(errors[above].max()), float(errors[strong].max()) if strong.any() else float("nan"))
