"""Device table outputs"""

from __future__ import annotations

from pathlib import Path

import matplotlib
import numpy as np
import pandas as pd

from leantrace.devices.catalog import KIT_RANGE_C
from leantrace.devices.characterise import Limits, Part


def write_csvs(parts: list[Part], bounds: Limits, folder: Path) -> list[Path]:
    """One CSV a device and process, table-width rows that meet both limits."""
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    groups: dict[tuple[str, str], list[Part]] = {}
    for part in parts:
        if part.is_table_row:
            groups.setdefault((part.condition.device.name, part.condition.process), []).append(part)
    for (device, process), members in sorted(groups.items()):
        rows = [part.row() for part in sorted(members, key=lambda p: p.condition.temp)
                if part.meets(bounds)]
        path = folder / f"{device}_{process}.csv"
        frame = pd.DataFrame(rows, columns=list(members[0].row()))
        frame.to_csv(path, index=False, float_format="%.6g")
        written.append(path)
    return written


def write_cell_width_csvs(parts: list[Part], bounds: Limits, folder: Path) -> list[Path]:
    """Fits at the cells' own widths that meet both limits."""
    extra = [part for part in parts if not part.is_table_row and part.meets(bounds)]
    if not extra:
        return []
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    devices = sorted({part.condition.device.name for part in extra})
    for device in devices:
        rows = [part.row() for part in extra if part.condition.device.name == device]
        path = folder / f"{device}_cell_widths.csv"
        pd.DataFrame(rows).sort_values(["process", "temp_c", "w_um"]).to_csv(
            path, index=False, float_format="%.6g")
        written.append(path)
    return written


def write_histograms(parts: list[Part], bounds: Limits, folder: Path) -> list[Path]:
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device in sorted({part.condition.device.name for part in parts}):
        errors = np.concatenate([part.result.held_errors_pct for part in parts
                                 if part.condition.device.name == device and part.is_table_row])
        figure, axes = plt.subplots(figsize=(6, 4))
        axes.hist(errors, bins=60, color="tab:blue")
        axes.axvline(bounds.current_pct, color="tab:red", linestyle="--",
                     label=f"limit {bounds.current_pct:g}%")
        axes.set_yscale("log")
        axes.set_xlabel("held-out current error above VTH0 (%)")
        axes.set_ylabel("bias points")
        axes.set_title(f"{device}, W = 1.0 um, every corner and temperature")
        axes.legend()
        figure.tight_layout()
        path = folder / f"{device}_error_histogram.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def table_lines(parts: list[Part], bounds: Limits, left_out: set) -> list[str]:
    """The worst-case table in the form of the thesis's Table 3.3, one line a part."""
    lines = [
        "| Device | Process | Temp (C) | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) "
        "| IOFF (nA/um) | Current error (%) | IOFF error (decade) | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for part in sorted((p for p in parts if p.is_table_row),
                       key=lambda p: (p.condition.device.name, p.condition.process, p.condition.temp)):
        row = part.row()
        status = _status(part, bounds, left_out)
        lines.append(
            f"| {row['device']} | {row['process']} | {row['temp_c']:g} | {row['vth0_v']:.3f} "
            f"| {row['alpha']:.3f} | {row['id0_ua_per_um']:.1f} | {row['lambda_per_v']:.3f} "
            f"| {row['ioff_na_per_um']:.4g} | {row['current_error_pct']:.2f} "
            f"| {row['ioff_error_decades']:.3f} | {status} |")
    return lines


def _status(part: Part, bounds: Limits, left_out: set) -> str:
    if part.meets(bounds):
        return "written"
    return "left out, listed" if part.key in left_out else "left out, not listed"


def cell_width_lines(parts: list[Part], bounds: Limits, left_out: set) -> list[str]:
    lines = [
        "| Device | W (um) | Process | Temp (C) | Current error (%) | IOFF error (decade) | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for part in sorted((p for p in parts if not p.is_table_row),
                       key=lambda p: (p.condition.device.name, p.width, p.condition.process, p.condition.temp)):
        lines.append(
            f"| {part.condition.device.name} | {part.width:g} | {part.condition.process} "
            f"| {part.condition.temp:g} | {part.result.current_error_pct:.2f} "
            f"| {part.result.ioff_error_decades:.3f} | {_status(part, bounds, left_out)} |")
    return lines


def write_report(parts: list[Part], bounds: Limits, left_out: set, path: Path,
                 command: str, date: str, provenance: str) -> Path:
    table_parts = [p for p in parts if p.is_table_row]
    temps = sorted({p.condition.temp for p in table_parts})
    beyond = [t for t in temps if t > KIT_RANGE_C[1] or t < KIT_RANGE_C[0]]
    lines = [
        "# Device table",
        "",
        f"This table was made by `{command}` on {date} ({provenance}). "
        "Each row is one device at W = 1.0 um, one process corner and one temperature, "
        "fitted to its own ngspice sweeps. The figures are measured on the held-out quarter "
        "of the bias points (seed 1481) and on the IOFF point, which the fit never sees.",
        "",
        f"The current error is the worst relative error over held-out points with |VGS| above VTH0 "
        f"(limit {bounds.current_pct:g}%). The IOFF error is |log10(IOFF model / IOFF ngspice)| "
        f"at VGS = 0 and |VDS| = 1.8 V (limit {bounds.ioff_decades:g} decade). "
        "A part that misses either limit is left out of its CSV and must be listed in "
        "signoff/pending as left-out:devices/DEVICE/PROCESS/TEMP with its error.",
        "",
        "IOFF is the channel's subthreshold leakage at the source terminal. "
        "Junction leakage and GIDL are not part of it.",
        "",
    ]
    if beyond:
        lines += [
            f"The kit's models cover {KIT_RANGE_C[0]} to {KIT_RANGE_C[1]} C. "
            f"Rows at {', '.join(f'{t:g}' for t in beyond)} C lie outside that range and are extrapolated.",
            "",
        ]
    lines += table_lines(parts, bounds, left_out)
    cell_lines = cell_width_lines(parts, bounds, left_out)
    if len(cell_lines) > 2:
        lines += [
            "",
            "## Fits at the cells' widths",
            "",
            "These fits feed the ring and driver models and are not table rows.",
            "",
        ] + cell_lines
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
