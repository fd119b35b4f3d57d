"""Device card fit"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from leantrace.devices import kernel, lines, model, solver, sweeps
from leantrace.devices.sweeps import Points

SEED = 1481
VTH0_VDS = 0.05
ID0_BIAS = (1.8, 1.8)

# Body sweeps below VTH0 - 0.15 V are left out of training. There the source terminal also
# carries the reverse-biased source-bulk junction current (a flat 1e-14 A floor and a sign flip
# of the source current on the cold corners), which the channel model does not describe.
JUNCTION_MARGIN = 0.15

# The fit takes every second training point in deck order, which halves its time and left the
# held-out figures unchanged on the dense probes.
THINNING = 2

# Second stage scale and band. Log errors above VTH0 - 0.05 V (in units of 5 %) enter the cost
# at the 8th power to pull the worst point down, and the rest keep a light plain weight so IOFF
# stays anchored.
MINIMAX_SCALE = 0.05
MINIMAX_BAND = 0.05
SUBTHRESHOLD_WEIGHT = 0.3

# residual evaluations of each stage: the one-temperature start, then the joint fit
START_EVALUATIONS = 100
JOINT_EVALUATIONS = 120
DIFFERENCE_STEP = 1e-6

# a card that misses its own training points by more than this is fitted again from another start
RETRY_ABOVE_PCT = 2.5


class FitError(RuntimeError):
    """The optimiser gave no usable card."""


def error_pct(modelled, measured):
    return np.abs(np.asarray(modelled) / np.asarray(measured) - 1) * 100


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
    if np.any(arrays[4] < 0) or np.any(arrays[4] >= len(points.plan)):
        raise ValueError(f"instance w={points.width}: a point names a sweep outside the plan")


def _point(points: Points, sweep: str, vgs: float) -> int:
    try:
        hits = np.flatnonzero(points.on(sweep) & (np.abs(points.vgs - vgs) < 1e-6))
    except KeyError as error:
        raise ValueError(f"instance w={points.width}: {error}") from None
    if hits.size == 0:
        raise ValueError(f"instance w={points.width}: no point at VGS = {vgs:g} V on sweep {sweep}")
    return int(hits[0])


def id0_index(points: Points) -> int:
    return _point(points, sweeps.REFERENCE_SWEEP, ID0_BIAS[0])


def ioff_index(points: Points) -> int:
    return _point(points, sweeps.REFERENCE_SWEEP, 0.0)


def extract_vth0(points: Points, train: np.ndarray | None = None) -> float:
    """Extrapolate at peak gm on the VDS = 0.05 V sweep, less VDS/2, from training points only."""
    try:
        mask = points.on(sweeps.VTH0_SWEEP) & (points.vsb == 0)
    except KeyError:
        mask = np.zeros(len(points.vgs), dtype=bool)
    if train is not None:
        mask &= train
    if np.count_nonzero(mask) < 3:
        raise ValueError(f"instance w={points.width}: sweep {sweeps.VTH0_SWEEP} (VDS = {VTH0_VDS} V) is missing")
    order = np.argsort(points.vgs[mask])
    try:
        return vth0_from_curve(points.vgs[mask][order], points.current[mask][order])
    except ValueError as error:
        raise ValueError(f"instance w={points.width}: {error} on sweep {sweeps.VTH0_SWEEP}") from None


def vth0_from_curve(vgs: np.ndarray, current: np.ndarray) -> float:
    """Linear extrapolation at peak gm of an Id-Vg curve at VDS = 0.05 V, less VDS/2; VGS ascending."""
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if not gm[peak] > 0:
        raise ValueError("no positive gm")
    return float(vgs[peak] - current[peak] / gm[peak] - VTH0_VDS / 2)


def held_out_mask(points: Points, seed: int = SEED) -> np.ndarray:
    """A quarter of the points of the training sweeps, drawn with the seed, and always the ID0
    and IOFF points. The held-out curves are held out whole and are not in this mask."""
    on_training = np.flatnonzero(~points.curve)
    fixed = [id0_index(points), ioff_index(points)]
    candidates = np.setdiff1d(on_training, fixed)
    mask = np.zeros(len(points.vgs), dtype=bool)
    mask[np.random.default_rng(seed).choice(candidates, len(on_training) // 4, replace=False)] = True
    mask[fixed] = True
    return mask


def training_mask(points: Points, held: np.ndarray, vth0: float) -> np.ndarray:
    """The points the fit sees: not held out, not on a held-out curve, clear of the junction
    floor, and every THINNING-th of what is left in deck order."""
    junction = (points.vsb > 0) & (points.vgs < vth0 - JUNCTION_MARGIN)
    candidates = np.flatnonzero(~held & ~points.curve & ~junction)
    mask = np.zeros(len(points.vgs), dtype=bool)
    mask[candidates[::THINNING]] = True
    return mask


@dataclass
class Training:
    """The points of one fit temperature that the fit sees."""
    temp: float
    vth0: float
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    log_current: np.ndarray

    @property
    def near_on(self) -> np.ndarray:
        return self.vgs > self.vth0 - MINIMAX_BAND

    def residual(self, values) -> np.ndarray:
        """Log error of one card's parameters, or of several cards given as a matrix with a row a
        card (an error row each)."""
        with np.errstate(all="ignore"):
            error = model.log_current(values, self.vgs, self.vds, self.vsb, self.temp) - self.log_current
        # Send non-finite trial points far away so the optimiser steps back from them.
        return np.where(np.isfinite(error), error, 1e3)


def training(points: Points, temp: float, seed: int = SEED) -> Training:
    _check(points)
    held = held_out_mask(points, seed)
    vth0 = extract_vth0(points, ~held & ~points.curve)
    train = training_mask(points, held, vth0)
    return Training(float(temp), vth0, points.vgs[train], points.vds[train], points.vsb[train],
                    kernel.log(points.current[train]))


def _weigh(error: np.ndarray, near_on: np.ndarray, minimax: bool) -> tuple[np.ndarray, np.ndarray]:
    """Residuals of a stage and their derivative in the log error."""
    if not minimax:
        return error, np.ones_like(error)
    # The 4th power is taken by products: numpy's power kernel follows the host.
    scaled = error / MINIMAX_SCALE
    square = scaled * scaled
    value = np.where(near_on, scaled * np.abs(scaled) * square, scaled * SUBTHRESHOLD_WEIGHT)
    slope = np.where(near_on, 4 * np.abs(scaled) * square, SUBTHRESHOLD_WEIGHT) / MINIMAX_SCALE
    return value, slope


def _card_jacobian(data: Training, values: np.ndarray, error: np.ndarray) -> np.ndarray:
    """Forward differences of the log error in the parameters of one temperature's card. The
    moved cards are evaluated together, a row each, which gives the same numbers as one at a
    time (tests/test_fit.py) in about four fifths of the time."""
    steps = DIFFERENCE_STEP * np.maximum(1.0, np.abs(values))
    moved = np.tile(values, (values.size, 1))
    moved[np.arange(values.size), np.arange(values.size)] += steps
    return ((data.residual(moved) - error) / steps[:, None]).T


@dataclass
class Stage:
    name: str
    evaluations: int
    message: str


def _bounds(log_beta: float) -> tuple[np.ndarray, np.ndarray]:
    lower = np.array([bound[1] for bound in model.PARAMETERS.values()])
    upper = np.array([bound[2] for bound in model.PARAMETERS.values()])
    position = model.POSITION["log_beta"]
    lower[position], upper[position] = log_beta - 15, log_beta + 15
    return lower, upper


def _start_values(data: Training) -> np.ndarray:
    values = np.array([bound[0] for bound in model.PARAMETERS.values()], dtype=float)
    values[model.POSITION["vt0"]] = data.vth0

    # start the prefactor where the model meets the points near threshold
    position = model.POSITION["log_beta"]
    values[position] = 0.0
    near = data.near_on
    offset = data.log_current[near] - model.log_current(values, data.vgs[near], data.vds[near], data.vsb[near], data.temp)
    values[position] = float(np.median(offset))
    return values


def fit_one_temperature(data: Training, max_evaluations: int = START_EVALUATIONS) -> tuple[np.ndarray, list[Stage]]:
    """A card at one temperature, the start of the joint fit."""
    values = _start_values(data)
    lower, upper = _bounds(values[model.POSITION["log_beta"]])
    values = np.clip(values, lower, upper)

    stages = []
    for name, minimax in (("start log", False), ("start minimax", True)):
        def residual(trial):
            return _weigh(data.residual(trial), data.near_on, minimax)[0]

        def jacobian(trial):
            error = data.residual(trial)
            return _card_jacobian(data, trial, error) * _weigh(error, data.near_on, minimax)[1][:, None]

        result = solver.minimise(residual, jacobian, values, lower, upper, max_evaluations)
        stages.append(Stage(name, result.evaluations, result.message))
        values = result.x
    return values, stages


def _through_temperature(block: np.ndarray, temp_c: float) -> np.ndarray:
    """d(error) / d(base, slopes, mobility exponent) from d(error) / d(card at temp_c), the
    product with model.resolve_jacobian written out so that no BLAS kernel forms it."""
    tau = (temp_c + model.KELVIN) / model.T0_K
    size = len(model.NAMES)
    found = np.empty((block.shape[0], 2 * size))
    found[:, :size] = block
    for column, name in enumerate(model.SLOPED, start=size):
        found[:, column] = block[:, model.POSITION[name]] * (tau - 1)
    found[:, -1] = block[:, model.POSITION["log_beta"]] * -math.log(tau)
    return found


@dataclass
class FitRecord:
    card: model.Card
    evaluations: int
    stages: list[Stage] = field(default_factory=list)
    training_error_pct: float = float("nan")


def joint_bounds() -> dict[str, tuple[float, float]]:
    """Bounds of the joint fit by card column. The prefactor is left out: its bound sits 15 from
    its start, which depends on the sweeps."""
    bounds = {}
    for name, (_, lower, upper) in model.PARAMETERS.items():
        if name != "log_beta":
            span = upper - lower
            bounds[name] = (lower - 0.5 * span, upper + 0.5 * span)
    for name in model.SLOPED:
        bounds[f"{name}_slope"] = (-model.SLOPE_BOUND, model.SLOPE_BOUND)
    bounds["mobility_exponent"] = model.MOBILITY_EXPONENT[1:]
    return bounds


def on_bounds(card: model.Card, share: float = 1e-6) -> list[tuple[str, float, float]]:
    """Card columns that ended on a bound of the fit: (name, value, bound)."""
    found = []
    values = card.as_dict()
    for name, (lower, upper) in joint_bounds().items():
        tolerance = share * (upper - lower)
        for bound in (lower, upper):
            if abs(values[name] - bound) <= tolerance:
                found.append((name, values[name], bound))
    return found


def training_error_pct(card: model.Card, data: list[Training]) -> float:
    """Worst relative error of a card on its own training points above VTH0."""
    worst_seen = 0.0
    for item in data:
        above = item.vgs > item.vth0
        if above.any():
            error = np.abs(kernel.expm1(item.residual(card.at(item.temp))[above]))
            worst_seen = max(worst_seen, float(error.max()) * 100)
    return worst_seen


def fit(instances: dict[float, Points], seed: int = SEED, max_evaluations: int = JOINT_EVALUATIONS) -> FitRecord:
    """Fit one card to an instance's sweeps at every fit temperature. Each parameter is a line in
    temperature, so the card also serves the temperatures between and no fit sees."""
    if len(instances) < 2:
        raise FitError(f"a card needs sweeps at two or more temperatures, got {len(instances)}")
    data = [training(points, temp, seed) for temp, points in sorted(instances.items())]

    # start from the fit temperature nearest 27 C
    order = sorted(data, key=lambda item: abs(item.temp - 27))
    record = _joint(data, order[0], max_evaluations)

    # The joint fit can settle in a poor minimum from one start (3.6% on its own training points
    # where another start reaches 1.2%), so a poor card is fitted again from the next start and
    # the better of the two is kept. The choice reads training points only.
    record.training_error_pct = training_error_pct(record.card, data)
    if record.training_error_pct > RETRY_ABOVE_PCT and len(order) > 1:
        second = _joint(data, order[1], max_evaluations)
        second.training_error_pct = training_error_pct(second.card, data)
        second.stages = record.stages + [Stage("second start", 0, f"first start left {record.training_error_pct:.2f}% "
                                                                f"on the training points")] + second.stages
        second.evaluations += record.evaluations
        if second.training_error_pct < record.training_error_pct:
            return second
        record.stages, record.evaluations = second.stages, second.evaluations
    return record


def _joint(data: list[Training], first: Training, max_evaluations: int) -> FitRecord:
    """The joint fit over every fit temperature, started from a card at one of them."""
    start, stages = fit_one_temperature(first)

    # move the start to T0, with VTH0's slope and a first mobility exponent
    size = len(model.NAMES)
    vector = np.zeros(2 * size)
    vector[:size] = start
    tau = (first.temp + model.KELVIN) / model.T0_K
    slope, _ = lines.line([(item.temp + model.KELVIN) / model.T0_K - 1 for item in data], [item.vth0 for item in data])
    exponent = model.MOBILITY_EXPONENT[0]
    vector[model.POSITION["vt0"]] -= slope * (tau - 1)
    vector[size + model.SLOPED.index("vt0")] = slope
    vector[model.POSITION["log_beta"]] += exponent * math.log(tau)
    vector[-1] = exponent

    # joint bounds: the base may leave a one-temperature bound by half its span
    lower_one, upper_one = _bounds(vector[model.POSITION["log_beta"]])
    span = upper_one - lower_one
    lower = np.concatenate([lower_one - 0.5 * span, np.full(size - 1, -model.SLOPE_BOUND), [model.MOBILITY_EXPONENT[1]]])
    upper = np.concatenate([upper_one + 0.5 * span, np.full(size - 1, model.SLOPE_BOUND), [model.MOBILITY_EXPONENT[2]]])
    position = model.POSITION["log_beta"]
    lower[position], upper[position] = lower_one[position], upper_one[position]
    vector = np.clip(vector, lower, upper)

    near_on = np.concatenate([item.near_on for item in data])

    def values_at(trial, item):
        return model.resolve(trial[:size], trial[size:2 * size - 1], trial[-1], item.temp)

    evaluations = 0
    for name, minimax in (("joint log", False), ("joint minimax", True)):
        def residual(trial):
            error = np.concatenate([item.residual(values_at(trial, item)) for item in data])
            return _weigh(error, near_on, minimax)[0]

        def jacobian(trial):
            blocks = []
            for item in data:
                values = values_at(trial, item)
                error = item.residual(values)
                slope_of = _weigh(error, item.near_on, minimax)[1]
                blocks.append(_through_temperature(_card_jacobian(item, values, error) * slope_of[:, None], item.temp))
            return np.vstack(blocks)

        result = solver.minimise(residual, jacobian, vector, lower, upper, max_evaluations)
        stages.append(Stage(f"{name} from {first.temp:g} C", result.evaluations, result.message))
        evaluations += result.evaluations
        vector = result.x
        if not np.all(np.isfinite(vector)):
            raise FitError(f"stage {name} left non-finite parameters")
    return FitRecord(model.Card.from_vector(vector), evaluations, stages)


@dataclass
class Judgement:
    """Figures of a card on one instance's held-out points and curves at one temperature."""
    card: model.Card
    temp: float
    vth0: float
    quarter_current_pct: float
    curve_current_pct: float
    quarter_ioff_decades: float
    curve_ioff_decades: float
    worst_point: tuple[float, float, float]
    worst_part: str
    quarter_errors_pct: np.ndarray
    curve_errors_pct: np.ndarray
    ioff_model: float
    ioff_ngspice: float
    held_out_points: int
    curve_points: int

    @property
    def current_error_pct(self) -> float:
        return max(self.quarter_current_pct, self.curve_current_pct)

    @property
    def ioff_error_decades(self) -> float:
        return max(self.quarter_ioff_decades, self.curve_ioff_decades)


def worst(values: np.ndarray, points: Points, mask: np.ndarray) -> tuple[float, tuple[float, float, float]]:
    """The greatest value under mask and its bias; the first such on a tie."""
    if not mask.any():
        raise ValueError(f"instance w={points.width}: no point to judge")
    position = np.flatnonzero(mask)[np.argmax(values[mask])]
    return float(values[position]), (float(points.vgs[position]), float(points.vds[position]), float(points.vsb[position]))


def judge(card, points: Points, temp: float, seed: int = SEED) -> Judgement:
    """Figures of a card against one instance's sweeps. The judged range is |VGS| above the VTH0
    extracted from these sweeps' own training points, so a card from elsewhere (another
    temperature, or a lookup) is judged on the same range."""
    _check(points)
    held = held_out_mask(points, seed)
    curve = points.curve
    if not curve.any():
        raise ValueError(f"instance w={points.width}: the sweeps hold no held-out curve")
    vth0 = extract_vth0(points, ~held & ~curve)
    modelled = card.current(points.vgs, points.vds, points.vsb, temp)
    if not np.all(np.isfinite(modelled)) or np.any(modelled <= 0):
        raise FitError(f"instance w={points.width}: the card gives non-finite or zero current")
    errors = error_pct(modelled, points.current)
    above = points.vgs > vth0
    if not (held & above).any() or not (curve & above).any():
        raise ValueError(f"instance w={points.width}: no held-out point or curve point above VTH0 = {vth0:.3f} V")
    quarter, quarter_at = worst(errors, points, held & above)
    curves, curve_at = worst(errors, points, curve & above)

    # IOFF at the IOFF point, and at VGS = 0 on the held-out curves without body bias
    # natural logarithms of the C library over ln 10, as numpy's log10 follows the host's vector width
    decades = np.abs(kernel.log(modelled / points.current)) / math.log(10.0)
    off = ioff_index(points)
    curve_off = curve & (points.vgs == 0) & (points.vsb == 0)
    if not curve_off.any():
        raise ValueError(f"instance w={points.width}: no held-out curve reaches VGS = 0 without body bias")

    return Judgement(
        card=card, temp=float(temp), vth0=vth0,
        quarter_current_pct=quarter, curve_current_pct=curves,
        quarter_ioff_decades=float(decades[off]), curve_ioff_decades=float(decades[curve_off].max()),
        worst_point=quarter_at if quarter >= curves else curve_at,
        worst_part="quarter" if quarter >= curves else "curves",
        quarter_errors_pct=errors[held & above], curve_errors_pct=errors[curve & above],
        ioff_model=float(modelled[off]), ioff_ngspice=float(points.current[off]),
        held_out_points=int(held.sum()), curve_points=int(curve.sum()))
