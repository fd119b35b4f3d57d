"""Device table outputs"""

from __future__ import annotations

from pathlib import Path

import matplotlib
import numpy as np
import pandas as pd

from leantrace.devices import characterise, fit, temperature
from leantrace.devices.cards import CardSet
from leantrace.devices.catalog import KIT_RANGE_C, TABLE_WIDTH, TEMPERATURES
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


def laws(found: CardSet, parts: list[Part]) -> list[tuple[str, str, temperature.Law]]:
    """The law of every device and corner whose four table-width fits ran."""
    out = []
    for device, process in sorted({(p.condition.device.name, p.condition.process) for p in parts}):
        temps = {p.condition.temp for p in parts if p.is_table_row
                 and (p.condition.device.name, p.condition.process) == (device, process)}
        if set(TEMPERATURES) <= temps:
            out.append((device, process, found.law(device, process, TABLE_WIDTH)))
    return out


def law_lines(laws: list[tuple[str, str, temperature.Law]]) -> list[str]:
    lines = [
        "| Device | Process | VTH0 at 300 K (V) | kappa (mV/K) | ID0 at 300 K (uA/um) | M |",
        "|---|---|---|---|---|---|",
    ]
    for device, process, law in laws:
        lines.append(f"| {device} | {process} | {law.vth0_t0:.3f} | {law.kappa_mv_per_k:.2f} "
                     f"| {law.id0_t0 / TABLE_WIDTH * 1e6:.1f} | {law.mobility_exponent:.2f} |")
    return lines


def held_temperature_lines(law_parts: list[Part]) -> list[str]:
    lines = [
        "| Device | W (um) | Process | Temp (C) | VTH0 of the law (V) | VTH0 extracted (V) "
        "| Current error (%) | IOFF error (decade) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for part in sorted(law_parts, key=lambda p: (p.condition.device.name, p.width, p.condition.temp)):
        extracted = fit.extract_vth0(part.points, ~fit.held_out_mask(part.points))
        lines.append(f"| {part.condition.device.name} | {part.width:g} | {part.condition.process} "
                     f"| {part.condition.temp:g} | {part.result.params.vth0:.4f} | {extracted:.4f} "
                     f"| {part.result.current_error_pct:.2f} | {part.result.ioff_error_decades:.3f} |")
    return lines


def write_report(parts: list[Part], bounds: Limits, left_out: set, path: Path,
                 command: str, date: str, provenance: str,
                 laws: list | None = None, law_parts: list[Part] | None = None) -> Path:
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
    if laws:
        lines += [
            "",
            "## Temperature law",
            "",
            "Between the fit temperatures VTH0 follows (4.7), a straight line in temperature, and "
            "ID0 follows the mobility law (4.6), a power of absolute temperature, each fitted to "
            "the four W = 1.0 um fits of its device and corner. The two neighbouring fits, each moved "
            "to the law's VTH0 and ID0, are blended in log current, linearly in temperature. The "
            "fitted parameters trade against each other from one temperature to the next, so a "
            "card with each parameter interpolated on its own was tried first and missed the ring "
            "by up to 26% at ff, 1.2 V, 0 C. The law serves -40 to 150 C and refuses any "
            "temperature outside. Its 150 C end is extrapolated from the kit's models, as are the "
            "150 C rows above. The thesis gives kappa = "
            f"{temperature.THESIS_KAPPA_MV_PER_K:g} mV/K and M = {temperature.THESIS_MOBILITY_EXPONENT:g} "
            "as typical values. A negative M means that ID0 rises with temperature, because the "
            "threshold falls faster than the mobility.",
            "",
        ] + law_lines(laws)
    if law_parts:
        worst = characterise.worst(law_parts, "current_error_pct")
        lines += [
            "",
            "## Held-out temperatures",
            "",
            "The cards from the law at 70 and 125 C, which no fit saw, are compared with ngspice "
            "at those temperatures on the same held-out bias points and with the same rules. "
            f"The held-out-temperature worst current error is {worst.result.current_error_pct:.2f}% "
            f"({worst.label}). This figure is reported and is not a limit of the table. "
            "Near VTH0 a threshold error of 2 mV moves the current by about 5%, so the table gives "
            "the VTH0 of the law beside the VTH0 extracted from the held-out temperature's own "
            "training points.",
            "",
        ] + held_temperature_lines(law_parts)
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
