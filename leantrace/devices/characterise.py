"""Characterise one device condition"""

from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

from leantrace import limits, spice
from leantrace.devices import cards, fit, sweeps
from leantrace.devices.catalog import TABLE_WIDTH

VDD = 1.8


class FitFailed(RuntimeError):
    """A fit that did not converge or gave unusable figures."""


@dataclass(frozen=True)
class Limits:
    current_pct: float
    ioff_decades: float

    @classmethod
    def from_spec(cls, path: Path = limits.LIMITS) -> "Limits":
        return cls(limits.spec_max("device_current_error", path),
                   limits.spec_max("device_ioff_error", path))


@dataclass
class Part:
    """One device, process, temperature and width, fitted and judged."""
    condition: sweeps.Condition
    width: float
    result: fit.FitResult
    points: sweeps.Points | None = None

    @property
    def key(self) -> tuple[str, str, float, float]:
        return (self.condition.device.name, self.condition.process, float(self.condition.temp),
                float(self.width))

    def pending_row(self, bounds: Limits) -> str:
        """A left-out row for signoff/pending, with the measured errors."""
        vgs, vds, vsb = self.result.worst_point
        return (f"{self.pending_key}  current error {self.result.current_error_pct:.2f}% "
                f"(limit {bounds.current_pct:g}%), IOFF error {self.result.ioff_error_decades:.3f} decade "
                f"(limit {bounds.ioff_decades:g}); worst at VGS {vgs:.2f} V, VDS {vds:.3f} V, VSB {vsb:.1f} V")

    @property
    def pending_key(self) -> str:
        key = f"left-out:devices/{self.condition.label}"
        return key if self.is_table_row else f"{key}/w{self.width:g}"

    @property
    def label(self) -> str:
        return f"{self.condition.label} w={self.width:g}"

    @property
    def is_table_row(self) -> bool:
        return abs(self.width - TABLE_WIDTH) < 1e-9

    def meets(self, bounds: Limits) -> bool:
        return (self.result.current_error_pct <= bounds.current_pct
                and self.result.ioff_error_decades <= bounds.ioff_decades)

    def row(self) -> dict:
        params = self.result.params
        width = self.width
        row = {
            "device": self.condition.device.name,
            "process": self.condition.process,
            "temp_c": self.condition.temp,
            "w_um": width,
            "l_um": self.condition.device.length,
            "vdd_v": VDD,
            "vth0_v": params.vth0,
            "alpha": params.alpha,
            "id0_ua_per_um": params.id0 / width * 1e6,
            "lambda_per_v": params.lam,
            "ioff_na_per_um": self.result.ioff_model / width * 1e9,
        }
        for name, value in params.as_dict().items():
            if name not in ("vth0", "id0", "alpha", "lam"):
                row[name] = value
        row["current_error_pct"] = self.result.current_error_pct
        row["ioff_error_decades"] = self.result.ioff_error_decades
        row["held_out_points"] = self.result.held_out_points
        return row


@dataclass
class DeckRun:
    condition: sweeps.Condition
    parts: list[Part]
    seconds: float
    cached: bool


def sweep(condition: sweeps.Condition, header: str | None = None,
          build: Path | None = None) -> tuple[list[sweeps.Points], bool]:
    result = spice.run(sweeps.deck(condition, header), build)
    return sweeps.points(condition, result), result.cached


def characterise(condition: sweeps.Condition, header: str | None = None,
                 build: Path | None = None) -> DeckRun:
    start = time.monotonic()
    instances, cached = sweep(condition, header, build)
    parts = []
    for points in instances:
        try:
            fitted = fit.fit(points, condition.temp)
        except (ValueError, RuntimeError) as error:
            raise FitFailed(f"{condition.label} w={points.width:g}: {error}") from error
        parts.append(Part(condition, points.width, fitted, points))
    return DeckRun(condition, parts, time.monotonic() - start, cached)


def card_set(parts: list[Part]) -> cards.CardSet:
    found = cards.CardSet()
    for part in parts:
        found.add(*part.key, part.result.params)
    return found


def rejudge(parts: list[Part], found: cards.CardSet) -> list[Part]:
    """Judge each part with the card that a lookup gives for it."""
    judged = []
    for part in parts:
        card = found.lookup(*part.key)
        result = fit.judge(card, part.points, part.condition.temp)
        judged.append(Part(part.condition, part.width, result, part.points))
    return judged


def worst(parts: list[Part], figure: str) -> Part:
    """The part with the greatest value of a figure; the first such on a tie."""
    if not parts:
        raise ValueError("no part to judge")
    return max(parts, key=lambda part: getattr(part.result, figure))
