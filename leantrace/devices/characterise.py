"""Characterise devices: sweep, fit and judge"""

from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from leantrace import limits, spice
from leantrace.devices import cardcache, fit, model, sweeps, thesis
from leantrace.devices.catalog import FIT_TEMPERATURES, TABLE_WIDTH, Device
from leantrace.devices.sweeps import Points


class FitFailed(RuntimeError):
    """A fit that did not converge or gave unusable figures."""


@dataclass(frozen=True)
class Bounds:
    current_pct: float
    ioff_decades: float

    @classmethod
    def from_spec(cls, law: bool = False, path: Path = limits.LIMITS) -> Bounds:
        prefix = "device_law" if law else "device"
        return cls(limits.spec_max(f"{prefix}_current_error", path), limits.spec_max(f"{prefix}_ioff_error", path))


@dataclass
class Part:
    """One device, process, temperature and width, judged with its card."""
    condition: sweeps.Condition
    width: float
    result: fit.Judgement
    points: Points | None = None
    row_values: thesis.Row | None = None
    form: thesis.FormError | None = None

    @property
    def key(self) -> tuple[str, str, float, float]:
        return (self.condition.device.name, self.condition.process, float(self.condition.temp),
                float(self.width))

    @property
    def is_law(self) -> bool:
        """Judged at a temperature that no fit sees."""
        return float(self.condition.temp) not in {float(temp) for temp in FIT_TEMPERATURES}

    @property
    def is_table_row(self) -> bool:
        return abs(self.width - TABLE_WIDTH) < 1e-9

    @property
    def label(self) -> str:
        return f"{self.condition.label} w={self.width:g}"

    @property
    def pending_key(self) -> str:
        kind = "law" if self.is_law else "devices"
        key = f"left-out:{kind}/{self.condition.label}"
        return key if self.is_table_row else f"{key}/w{self.width:g}"

    def pending_row(self, bounds: Bounds) -> str:
        """A left-out row for signoff/pending, with the measured errors."""
        vgs, vds, vsb = self.result.worst_point
        return (f"{self.pending_key}  current error {self.result.current_error_pct:.2f}% "
                f"(limit {bounds.current_pct:g}%; quarter {self.result.quarter_current_pct:.2f}%, "
                f"curves {self.result.curve_current_pct:.2f}%), IOFF error {self.result.ioff_error_decades:.3f} decade "
                f"(limit {bounds.ioff_decades:g}); worst at VGS {vgs:.2f} V, VDS {vds:.3f} V, VSB {vsb:.2f} V")

    def meets(self, bounds: Bounds) -> bool:
        return (self.result.current_error_pct <= bounds.current_pct
                and self.result.ioff_error_decades <= bounds.ioff_decades)

    def row(self) -> dict:
        """A CSV row: the table's parameters, the card and the figures."""
        values = self.row_values
        if values is None:
            raise ValueError(f"{self.label}: no Table 3.3 parameters were extracted")
        width = self.width
        row = {
            "device": self.condition.device.name,
            "process": self.condition.process,
            "temp_c": self.condition.temp,
            "w_um": width,
            "l_um": self.condition.device.length,
            "vdd_v": values.vdd,
            "vth0_v": values.vth0,
            "alpha": values.alpha,
            "id0_ua_per_um": values.id0 / width * 1e6,
            "lambda_per_v": values.lam,
            "ioff_na_per_um": values.ioff / width * 1e9,
            "vd0_v": values.vd0,
            "ioff_card_na_per_um": self.result.ioff_model / width * 1e9,
        }
        row.update(self.result.card.as_dict())
        row.update({
            "current_error_pct": self.result.current_error_pct,
            "quarter_current_error_pct": self.result.quarter_current_pct,
            "curve_current_error_pct": self.result.curve_current_pct,
            "ioff_error_decades": self.result.ioff_error_decades,
            "quarter_ioff_error_decades": self.result.quarter_ioff_decades,
            "curve_ioff_error_decades": self.result.curve_ioff_decades,
            "held_out_points": self.result.held_out_points,
            "curve_points": self.result.curve_points,
        })
        if self.form is not None:
            row["form_error_pct"] = self.form.above_vth0_pct
            row["form_error_strong_pct"] = self.form.strong_pct
        return row


def sweep(condition: sweeps.Condition, header: str | None = None,
          build: Path | None = None) -> tuple[list[Points], bool]:
    result = spice.run(sweeps.deck(condition, header), build)
    return sweeps.points(condition, result), result.cached


@dataclass
class Fitted:
    device: str
    process: str
    width: float
    card: model.Card
    cached: bool
    seconds: float


def fit_card(device: Device, process: str, instances: dict[float, Points], seed: int = fit.SEED,
             build: Path | None = None) -> Fitted:
    """The card of one instance from its sweeps at the fit temperatures, through the cache."""
    width = next(iter(instances.values())).width
    missing = [temp for temp in FIT_TEMPERATURES if float(temp) not in {float(t) for t in instances}]
    if missing:
        raise FitFailed(f"{device.name}/{process} w={width:g}: no sweeps at {', '.join(f'{t:g}' for t in missing)} C")
    start = time.monotonic()
    label = f"{device.name}/{process} w={width:g}"
    try:
        card, cached = cardcache.fitted({float(t): instances[t] for t in instances}, seed, build, label)
    except (ValueError, RuntimeError) as error:
        raise FitFailed(f"{label}: {error}") from error
    return Fitted(device.name, process, width, card, cached, time.monotonic() - start)


def judge(condition: sweeps.Condition, points: Points, card: model.Card, seed: int = fit.SEED) -> Part:
    try:
        result = fit.judge(card, points, condition.temp, seed)
        values = thesis.from_points(points, seed)
        form = thesis.form_error(values, points, seed)
    except (ValueError, RuntimeError) as error:
        raise FitFailed(f"{condition.label} w={points.width:g}: {error}") from error
    return Part(condition, points.width, result, points, values, form)


def worst_part(parts: list[Part], figure: str) -> Part:
    """The part with the greatest value of a figure; the first such on a tie."""
    if not parts:
        raise ValueError("no part to judge")
    return max(parts, key=lambda part: getattr(part.result, figure))
