"""Device sweep decks and their tables"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from leantrace import spice
from leantrace.devices.catalog import Device, check_geometry

VGS_STEP = 0.01
VDS_STEP = 0.025
SWEEP_TOP = 1.95
GMIN = 1e-18

# training curves
IDVG_VDS = (0.05, 0.1, 0.2, 0.4, 0.9, 1.8, 1.95)
IDVD_VGS = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 1.95)
BODY = ((0.3, 0.05), (0.3, 0.2), (0.3, 0.9), (0.3, 1.8),
        (0.6, 0.05), (0.6, 0.2), (0.6, 0.9), (0.6, 1.8))

# Held-out curves sit midway between neighbouring training curves, where a card is
# least constrained, and the body curves add a VSB and a VDS that no training curve has.
CURVE_IDVG_VDS = (0.15, 0.3, 0.65, 1.35)
CURVE_IDVD_VGS = (0.525, 0.675, 0.825, 0.975, 1.125, 1.275, 1.425, 1.575, 1.725, 1.875)
CURVE_BODY = ((0.15, 0.65), (0.45, 0.3), (0.45, 0.65))


@dataclass(frozen=True)
class Sweep:
    """One DC sweep of a deck: the swept source, the fixed VDS or VGS, and VSB."""
    name: str
    swept: str
    fixed: float
    vsb: float
    held_out: bool = False

    @property
    def table(self) -> str:
        return f"{self.name}.dat"

    @property
    def step(self) -> float:
        return VGS_STEP if self.swept == "vg" else VDS_STEP


def _fmt(value: float) -> str:
    return f"{value + 0.0:.4g}"


def _idvg(vds: float, vsb: float = 0.0, held_out: bool = False) -> Sweep:
    prefix = "curve_" if held_out else ""
    body = f"_b{_fmt(vsb)}" if vsb else ""
    return Sweep(f"{prefix}idvg{body}_d{_fmt(vds)}", "vg", vds, vsb, held_out)


def _idvd(vgs: float, held_out: bool = False) -> Sweep:
    prefix = "curve_" if held_out else ""
    return Sweep(f"{prefix}idvd_g{_fmt(vgs)}", "vd", vgs, 0.0, held_out)


def _plan() -> tuple[Sweep, ...]:
    plan = [_idvg(vds) for vds in IDVG_VDS]
    plan += [_idvd(vgs) for vgs in IDVD_VGS]
    plan += [_idvg(vds, vsb) for vsb, vds in BODY]
    plan += [_idvg(vds, held_out=True) for vds in CURVE_IDVG_VDS]
    plan += [_idvd(vgs, held_out=True) for vgs in CURVE_IDVD_VGS]
    plan += [_idvg(vds, vsb, held_out=True) for vsb, vds in CURVE_BODY]
    return tuple(plan)


PLAN = _plan()

# sweeps that the extraction and the figures name
VTH0_SWEEP = "idvg_d0.05"
REFERENCE_SWEEP = "idvg_d1.8"
SATURATION_SWEEP = "idvd_g1.8"


def index(name: str, plan: tuple[Sweep, ...] = PLAN) -> int:
    for position, sweep in enumerate(plan):
        if sweep.name == name:
            return position
    raise KeyError(f"the sweep plan has no sweep {name}")


@dataclass(frozen=True)
class Condition:
    device: Device
    process: str
    temp: float

    @property
    def label(self) -> str:
        return f"{self.device.name}/{self.process}/{self.temp:g}"


def deck(condition: Condition, header: str | None = None, gmin: float = GMIN) -> spice.Deck:
    device = condition.device
    sign = device.sign
    instances = []
    columns = []
    for number, width in enumerate(device.widths, start=1):
        check_geometry(str(spice.pdk_root()), device, width, device.length)
        instances.append(f"vs{number} s{number} 0 dc 0")
        instances.append(f"x{number} d g s{number} b {device.full_name} w={width:g} l={device.length:g}")
        columns.append(f"i(vs{number})")

    lines = []
    for sweep in PLAN:
        lines.append(f"alter vb dc={_fmt(-sign * sweep.vsb)}")
        if sweep.swept == "vg":
            lines.append(f"alter vd dc={_fmt(sign * sweep.fixed)}")
            lines.append(f"dc vg 0 {_fmt(sign * SWEEP_TOP)} {_fmt(sign * VGS_STEP)}")
        else:
            lines.append(f"alter vg dc={_fmt(sign * sweep.fixed)}")
            lines.append(f"dc vd 0 {_fmt(sign * SWEEP_TOP)} {_fmt(sign * VDS_STEP)}")
        lines.append(f"wrdata {sweep.table} {' '.join(columns)}")

    text = spice.render(
        "device.sp",
        device=device.full_name,
        process=condition.process,
        temp_label=f"{condition.temp:g}C",
        models=spice.model_lines(condition.process, condition.temp, header),
        gmin=f"{gmin:g}",
        instances="\n".join(instances),
        sweeps="\n".join(lines))
    return spice.Deck(f"device {condition.label}", text, tuple(sweep.table for sweep in PLAN))


@dataclass
class Points:
    """Bias points of one instance, magnitudes, with source-terminal current. sweep holds each
    point's position in plan."""
    width: float
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    current: np.ndarray
    sweep: np.ndarray
    plan: tuple[Sweep, ...] = field(default=PLAN, repr=False)

    def on(self, name: str) -> np.ndarray:
        """Mask of the points of one named sweep."""
        return self.sweep == index(name, self.plan)

    @property
    def curve(self) -> np.ndarray:
        """Mask of the points on held-out curves."""
        flags = np.array([sweep.held_out for sweep in self.plan], dtype=bool)
        return flags[np.asarray(self.sweep, dtype=int)]

    def subset(self, mask: np.ndarray) -> Points:
        return Points(self.width, self.vgs[mask], self.vds[mask], self.vsb[mask], self.current[mask],
                      self.sweep[mask], self.plan)


def points(condition: Condition, result: spice.Result) -> list[Points]:
    device = condition.device
    grouped: list[list[np.ndarray]] = [[] for _ in device.widths]
    for position, sweep in enumerate(PLAN):
        data = result.tables[sweep.table]
        scale = np.abs(np.asarray(data[next(iter(data))]))
        expected = round(SWEEP_TOP / sweep.step) + 1
        if len(scale) != expected:
            raise spice.SpiceError(f"deck {result.deck.name}: table {sweep.table} has {len(scale)} rows, "
                                   f"expected {expected}; log {result.folder / 'run.log'}")
        for number in range(len(device.widths)):
            column = f"i(vs{number + 1})"
            if column not in data:
                raise spice.SpiceError(f"deck {result.deck.name}: table {sweep.table} lacks {column}")
            current = np.abs(np.asarray(data[column]))
            fixed = np.full_like(scale, sweep.fixed)
            vgs, vds = (scale, fixed) if sweep.swept == "vg" else (fixed, scale)
            grouped[number].append(np.stack([vgs, vds, np.full_like(scale, sweep.vsb), current,
                                             np.full_like(scale, position)]))
    out = []
    for width, blocks in zip(device.widths, grouped):
        table = np.concatenate(blocks, axis=1)

        # points at VDS = 0 carry no current
        table = table[:, table[1] > 1e-9]
        out.append(Points(width, table[0], table[1], table[2], table[3], table[4].astype(int)))
    return out
