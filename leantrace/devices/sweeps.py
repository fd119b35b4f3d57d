"""Device sweep decks and their tables"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from leantrace import spice
from leantrace.devices.catalog import Device, check_geometry

VGS_STEP = 0.01
VDS_STEP = 0.025
SWEEP_TOP = 1.95
IDVG_VDS = (0.05, 0.9, 1.8, 1.95)
IDVD_VGS = (0.6, 0.9, 1.2, 1.5, 1.8, 1.95)
BODY_VSB = (0.3, 0.6)
BODY_VDS = (0.05, 1.8)
GMIN = 1e-18


@dataclass(frozen=True)
class Condition:
    device: Device
    process: str
    temp: float

    @property
    def label(self) -> str:
        return f"{self.device.name}/{self.process}/{self.temp:g}"


def _fmt(value: float) -> str:
    return f"{value + 0.0:.4g}"


def sweep_plan() -> list[tuple[str, str, float, float, float]]:
    """Each sweep as (table, swept source, fixed VDS or VGS, VSB)."""
    plan = []
    for vds in IDVG_VDS:
        plan.append((f"idvg_d{_fmt(vds)}.dat", "vg", vds, 0.0))
    for vgs in IDVD_VGS:
        plan.append((f"idvd_g{_fmt(vgs)}.dat", "vd", vgs, 0.0))
    for vsb in BODY_VSB:
        for vds in BODY_VDS:
            plan.append((f"body_b{_fmt(vsb)}_d{_fmt(vds)}.dat", "vg", vds, vsb))
    return plan


def deck(condition: Condition, header: str | None = None, gmin: float = GMIN) -> spice.Deck:
    device = condition.device
    sign = device.sign
    instances = []
    columns = []
    for index, width in enumerate(device.widths, start=1):
        check_geometry(str(spice.pdk_root()), device, width, device.length)
        instances.append(f"vs{index} s{index} 0 dc 0")
        instances.append(f"x{index} d g s{index} b {device.full_name} w={width:g} l={device.length:g}")
        columns.append(f"i(vs{index})")

    lines = []
    for table, swept, fixed, vsb in sweep_plan():
        lines.append(f"alter vb dc={_fmt(-sign * vsb)}")
        if swept == "vg":
            lines.append(f"alter vd dc={_fmt(sign * fixed)}")
            lines.append(f"dc vg 0 {_fmt(sign * SWEEP_TOP)} {_fmt(sign * VGS_STEP)}")
        else:
            lines.append(f"alter vg dc={_fmt(sign * fixed)}")
            lines.append(f"dc vd 0 {_fmt(sign * SWEEP_TOP)} {_fmt(sign * VDS_STEP)}")
        lines.append(f"wrdata {table} {' '.join(columns)}")

    text = spice.render(
        "device.sp",
        device=device.full_name,
        process=condition.process,
        temp_label=f"{condition.temp:g}C",
        models=spice.model_lines(condition.process, condition.temp, header),
        gmin=f"{gmin:g}",
        instances="\n".join(instances),
        sweeps="\n".join(lines))
    tables = tuple(plan[0] for plan in sweep_plan())
    return spice.Deck(f"device {condition.label}", text, tables)


@dataclass
class Points:
    """Bias points of one instance, magnitudes, with source-terminal current."""
    width: float
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    current: np.ndarray
    sweep: np.ndarray


def points(condition: Condition, result: spice.Result) -> list[Points]:
    device = condition.device
    grouped: list[list[np.ndarray]] = [[] for _ in device.widths]
    for table, swept, fixed, vsb in sweep_plan():
        data = result.tables[table]
        scale = np.abs(np.asarray(data[next(iter(data))]))
        expected = round(SWEEP_TOP / (VGS_STEP if swept == "vg" else VDS_STEP)) + 1
        if len(scale) != expected:
            raise spice.SpiceError(f"deck {result.deck.name}: table {table} has {len(scale)} rows, "
                                   f"expected {expected}; log {result.folder / 'run.log'}")
        for index in range(len(device.widths)):
            column = f"i(vs{index + 1})"
            if column not in data:
                raise spice.SpiceError(f"deck {result.deck.name}: table {table} lacks {column}")
            current = np.abs(np.asarray(data[column]))
            fixed_column = np.full_like(scale, fixed)
            vgs, vds = (scale, fixed_column) if swept == "vg" else (fixed_column, scale)
            grouped[index].append(np.stack([vgs, vds, np.full_like(scale, vsb), current,
                                            np.full_like(scale, len(grouped[index]))]))
    out = []
    for width, blocks in zip(device.widths, grouped):
        table = np.concatenate(blocks, axis=1)
        keep = table[1] > 1e-9
        table = table[:, keep]
        out.append(Points(width, table[0], table[1], table[2], table[3], table[4].astype(int)))
    return out
