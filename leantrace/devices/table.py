"""Device table outputs"""

from __future__ import annotations

from pathlib import Path
from typing import Callable

import matplotlib
import numpy as np
import pandas as pd

from leantrace.devices import fit, model, temperature
from leantrace.devices.catalog import FIT_TEMPERATURES, KIT_RANGE_C, LAW_TEMPERATURES
from leantrace.devices.characterise import Bounds, Part

# the ring points, as PROCESS/*/TEMP, whose card rests on a part
RingPoints = Callable[[Part], list[str]]

def _table_parts(parts: list[Part]) -> list[Part]:
    return [part for part in parts if not part.is_law]


def write_csvs(parts: list[Part], bounds: Bounds, folder: Path) -> list[Path]:
    """One CSV a device and process, table-width rows that meet both limits."""
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    groups: dict[tuple[str, str], list[Part]] = {}
    for part in _table_parts(parts):
        if part.is_table_row:
            groups.setdefault((part.condition.device.name, part.condition.process), []).append(part)
    for (device, process), members in sorted(groups.items()):
        rows = [part.row() for part in sorted(members, key=lambda p: p.condition.temp) if part.meets(bounds)]
        path = folder / f"{device}_{process}.csv"
        pd.DataFrame(rows, columns=list(members[0].row())).to_csv(path, index=False, float_format="%.10g")
        written.append(path)
    return written


def write_cell_width_csvs(parts: list[Part], bounds: Bounds, folder: Path) -> list[Path]:
    """Fits at the cells' own widths that meet both limits."""
    extra = [part for part in _table_parts(parts) if not part.is_table_row and part.meets(bounds)]
    if not extra:
        return []
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device in sorted({part.condition.device.name for part in extra}):
        rows = [part.row() for part in extra if part.condition.device.name == device]
        path = folder / f"{device}_cell_widths.csv"
        pd.DataFrame(rows).sort_values(["process", "temp_c", "w_um"]).to_csv(path, index=False, float_format="%.10g")
        written.append(path)
    return written


def write_histograms(parts: list[Part], bounds: Bounds, folder: Path) -> list[Path]:
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    table = [part for part in _table_parts(parts) if part.is_table_row]
    for device in sorted({part.condition.device.name for part in table}):
        members = [part for part in table if part.condition.device.name == device]
        quarter = np.concatenate([part.result.quarter_errors_pct for part in members])
        curves = np.concatenate([part.result.curve_errors_pct for part in members])
        figure, axes = plt.subplots(figsize=(6, 4))
        bins = np.linspace(0, max(bounds.current_pct, quarter.max(), curves.max()) * 1.05, 61)
        axes.hist([quarter, curves], bins=bins, stacked=True, color=["tab:blue", "tab:orange"],
                  label=["held-out quarter", "held-out curves"])
        axes.axvline(bounds.current_pct, color="tab:red", linestyle="--", label=f"limit {bounds.current_pct:g}%")
        axes.set_yscale("log")
        axes.set_xlabel("held-out current error above VTH0 (%)")
        axes.set_ylabel("bias points")
        axes.set_title(f"{device}, W = 1.0 um, every corner and fit temperature")
        axes.legend()
        figure.tight_layout()
        path = folder / f"{device}_error_histogram.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def _status(part: Part, bounds: Bounds, left_out: set) -> str:
    if part.meets(bounds):
        return "written" if not part.is_law else "meets"
    return "left out, listed" if part.key in left_out else "left out, not listed"


# Table 3.3 of the low-energy deep-submicron CMOS thesis: slow split, 110 C, five pulldown
# thresholds (device, VTH0 V, alpha, ID0 uA/um, lambda 1/V, IOFF nA)
THESIS_TABLE_3_3 = (
    (1, 0.247, 1.13, 419, 0.24, 151.4),
    (2, 0.269, 1.14, 403, 0.24, 85.02),
    (3, 0.310, 1.16, 367, 0.25, 27.36),
    (4, 0.380, 1.17, 330, 0.25, 7.22),
    (5, 0.432, 1.19, 300, 0.25, 2.11),
)


def table_lines(parts: list[Part], bounds: Bounds, left_out: set) -> list[str]:
    """The worst-case table in the form of the thesis's Table 3.3, one line a part."""
    lines = [
        "| Device | Process | Temp (C) | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) | IOFF (nA/um) "
        "| Current error, quarter (%) | Current error, curves (%) | IOFF error, quarter (decade) "
        "| IOFF error, curves (decade) | (3.1) alone, above VTH0 (%) | (3.1) alone, above 1.5 VTH0 (%) | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    rows = [part for part in _table_parts(parts) if part.is_table_row]
    for part in sorted(rows, key=lambda p: (p.condition.device.name, p.condition.process, p.condition.temp)):
        row = part.row()
        lines.append(
            f"| {row['device']} | {row['process']} | {row['temp_c']:g} | {row['vth0_v']:.3f} "
            f"| {row['alpha']:.3f} | {row['id0_ua_per_um']:.1f} | {row['lambda_per_v']:.3f} "
            f"| {row['ioff_na_per_um']:.4g} | {row['quarter_current_error_pct']:.2f} "
            f"| {row['curve_current_error_pct']:.2f} | {row['quarter_ioff_error_decades']:.3f} "
            f"| {row['curve_ioff_error_decades']:.3f} | {_form(part, 'above_vth0_pct')} "
            f"| {_form(part, 'strong_pct')} | {_status(part, bounds, left_out)} |")
    return lines


def _form(part: Part, name: str) -> str:
    if part.form is None:
        return "not computed"
    value = getattr(part.form, name)
    return "no point" if np.isnan(value) else f"{value:.1f}"


def bound_lines(found, parts: list[Part]) -> list[str]:
    """Every card column that ended on a bound of the fit."""
    lines = []
    for device, process, width in sorted({(p.condition.device.name, p.condition.process, float(p.width))
                                          for p in parts}):
        try:
            card = found.card(device, process, width)
        except KeyError:
            continue
        for name, value, bound in fit.on_bounds(card):
            lines.append(f"| {device} | {width:g} | {process} | {name} | {value:.6g} | {bound:.6g} |")
    if not lines:
        return ["No fitted column of any card ended on a bound of the fit."]
    return ["| Device | W (um) | Process | Column | Value | Bound |", "|---|---|---|---|---|---|"] + lines


def _ss_110(parts: list[Part]) -> list[Part]:
    return sorted((p for p in _table_parts(parts) if p.is_table_row and p.condition.process == "ss"
                   and float(p.condition.temp) == 110.0), key=lambda p: p.condition.device.name)


def thesis_sentence(parts: list[Part]) -> str:
    """What differs between the thesis's process and sky130, from the rows of this run."""
    rows = [part.row() for part in _ss_110(parts)]
    nfets = [row for row in rows if row["device"].startswith("nfet")]
    pfets = [row for row in rows if row["device"].startswith("pfet")]

    def span(items, column, digits):
        values = [row[column] for row in items]
        return f"{min(values):.{digits}f} to {max(values):.{digits}f}"

    text = ("Table 3.3 of the thesis gives its pulldown devices at the slow split and 110 C for five "
            "thresholds, and the sky130 rows at ss and 110 C follow. The sky130 devices run at 1.8 V with "
            "a 0.15 um channel (0.35 um for pfet_01v8_lvt) and have higher thresholds ("
            f"{span(rows, 'vth0_v', 2)} V against 0.25 to 0.43 V). Their IOFF spans "
            f"{min(row['ioff_na_per_um'] for row in rows):.3g} to {max(row['ioff_na_per_um'] for row in rows):.3g} "
            "nA/um against the thesis's 2.11 to 151.4 nA, which it gives without a width. ")
    if nfets:
        text += (f"The nfets' alpha is {span(nfets, 'alpha', 2)} against the thesis's 1.13 to 1.19, and their "
                 f"lambda {span(nfets, 'lambda_per_v', 2)} per volt against 0.24 to 0.25. ")
    if pfets:
        text += f"The pfets, which the table does not hold, give alpha {span(pfets, 'alpha', 2)}."
    return text.rstrip()


def thesis_lines(parts: list[Part]) -> list[str]:
    """The ss, 110 C rows beside Table 3.3 (slow split, 110 C)."""
    rows = _ss_110(parts)
    if not rows:
        return []
    lines = ["| Source | Device | VTH0 (V) | alpha | ID0 (uA/um) | lambda (1/V) | IOFF |", "|---|---|---|---|---|---|---|"]
    for number, vth0, alpha, id0, lam, ioff in THESIS_TABLE_3_3:
        lines.append(f"| Table 3.3 | {number} | {vth0:.3f} | {alpha:.2f} | {id0:g} | {lam:.2f} | {ioff:g} nA |")
    for part in rows:
        row = part.row()
        lines.append(f"| sky130, ss, 110 C | {row['device']} | {row['vth0_v']:.3f} | {row['alpha']:.2f} "
                     f"| {row['id0_ua_per_um']:.0f} | {row['lambda_per_v']:.2f} | {row['ioff_na_per_um']:.3g} nA/um |")
    return lines


def _figure_cells(part: Part) -> str:
    result = part.result
    return (f"{result.quarter_current_pct:.2f} | {result.curve_current_pct:.2f} "
            f"| {result.quarter_ioff_decades:.3f} | {result.curve_ioff_decades:.3f}")


def cell_width_lines(parts: list[Part], bounds: Bounds, left_out: set) -> list[str]:
    lines = [
        "| Device | W (um) | Process | Temp (C) | Current error, quarter (%) | Current error, curves (%) "
        "| IOFF error, quarter (decade) | IOFF error, curves (decade) | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    rows = [part for part in _table_parts(parts) if not part.is_table_row]
    for part in sorted(rows, key=lambda p: (p.condition.device.name, p.width, p.condition.process, p.condition.temp)):
        lines.append(f"| {part.condition.device.name} | {part.width:g} | {part.condition.process} "
                     f"| {part.condition.temp:g} | {_figure_cells(part)} | {_status(part, bounds, left_out)} |")
    return lines


def law_lines(found, parts: list[Part]) -> list[str]:
    """The law of each device and corner: the card's own kappa and M, and (4.7) and (4.6)
    fitted to the table's rows."""
    lines = [
        "| Device | Process | kappa of the card (mV/K) | M of the card | kappa of the rows (mV/K) "
        "| M of the rows | VTH0 at 300 K, rows (V) | ID0 at 300 K, rows (uA/um) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    rows = [part for part in _table_parts(parts) if part.is_table_row]
    for device, process in sorted({(p.condition.device.name, p.condition.process) for p in rows}):
        members = sorted((p for p in rows if (p.condition.device.name, p.condition.process) == (device, process)),
                         key=lambda p: p.condition.temp)
        if {float(p.condition.temp) for p in members} != {float(t) for t in FIT_TEMPERATURES}:
            continue
        card = found.card(device, process, 1.0)
        law = temperature.fit_table_law([p.condition.temp for p in members],
                                        [p.row_values.vth0 for p in members], [p.row_values.id0 for p in members])
        lines.append(f"| {device} | {process} | {card.kappa * 1e3:.3f} | {card.mobility_exponent:.3f} "
                     f"| {law.kappa_mv_per_k:.3f} | {law.mobility_exponent:.3f} | {law.vth0_t0:.3f} "
                     f"| {law.id0_t0 * 1e6:.1f} |")
    return lines


def law_part_lines(parts: list[Part], bounds: Bounds, left_out: set) -> list[str]:
    lines = [
        "| Device | W (um) | Process | Temp (C) | Current error, quarter (%) | Current error, curves (%) "
        "| IOFF error, quarter (decade) | IOFF error, curves (decade) | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    rows = [part for part in parts if part.is_law]
    for part in sorted(rows, key=lambda p: (p.condition.device.name, p.width, p.condition.process, p.condition.temp)):
        lines.append(f"| {part.condition.device.name} | {part.width:g} | {part.condition.process} "
                     f"| {part.condition.temp:g} | {_figure_cells(part)} | {_status(part, bounds, left_out)} |")
    return lines


def write_report(parts: list[Part], bounds: Bounds, law_bounds: Bounds, left_out: set, law_left_out: set,
                 found, path: Path, command: str, date: str, provenance: str, seed: int,
                 ring_points: RingPoints) -> Path:
    table_parts = [p for p in _table_parts(parts) if p.is_table_row]
    temps = sorted({p.condition.temp for p in table_parts})
    beyond = [t for t in temps if t > KIT_RANGE_C[1] or t < KIT_RANGE_C[0]]
    lines = [
        "# Device table",
        "",
        f"This table was made by `{command}` on {date} ({provenance}). "
        "Each row is one device at W = 1.0 um, one process corner and one fit temperature. "
        "A device's card is fitted at once to its sweeps at every fit temperature, with each "
        "parameter a straight line in temperature. "
        f"The figures are measured on two held-out sets that the fit never sees: a quarter of the "
        f"points of the training curves, drawn with seed {seed}, together with the ID0 and IOFF "
        "points, and whole held-out curves at gate, drain and body biases between the training curves.",
        "",
        f"The current error is the worst relative error over held-out points with |VGS| above VTH0 "
        f"(limit {bounds.current_pct:g}%). The IOFF error is |log10(IOFF card / IOFF ngspice)| at "
        "VGS = 0 and |VDS| = 1.8 V, and on the held-out curves at VGS = 0 without body bias "
        f"(limit {bounds.ioff_decades:g} decade). Each figure is the worse of its two parts, and "
        "the table gives both. A part that misses either limit is left out of its CSV and must be "
        "listed in signoff/pending as left-out:devices/DEVICE/PROCESS/TEMP with its error.",
        "",
        "VTH0, alpha, ID0, lambda and IOFF have the meaning of (3.1): VTH0 by extrapolation at peak "
        "gm at |VDS| = 0.05 V less VDS/2, ID0 and IOFF the ngspice currents at VGS = VDS = 1.8 V and "
        "at VGS = 0, |VDS| = 1.8 V, alpha fitted to the saturation currents above 1.5 VTH0, and "
        "lambda the slope of the saturation current at VGS = 1.8 V from 1.2 to 1.8 V. "
        "IOFF is the channel's subthreshold leakage at the source terminal. Junction leakage and "
        "GIDL are not part of it.",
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
        lines += ["", "## Fits at the cells' widths", "",
                  "These fits feed the ring and driver models, and the pfet_01v8_hvt widths past 0.42 um the domino keepers; they are not table rows.", ""] + cell_lines

    fitted_law = law_lines(found, parts)
    if len(fitted_law) > 2:
        lines += [
            "",
            "## Temperature law",
            "",
            "The card carries its own temperature law. Its threshold falls by kappa per kelvin, as in "
            "(4.7), its current prefactor follows the mobility law (4.6) as (T / 300 K)^-M, and every "
            "other parameter is a straight line in temperature. The first two columns are the card's; "
            "the next four fit (4.7) and (4.6) to the table's extracted VTH0 and ID0. The thesis gives "
            f"kappa = {temperature.THESIS_KAPPA_MV_PER_K:g} mV/K and M = {temperature.THESIS_MOBILITY_EXPONENT:g} "
            "as typical values. A negative M means that the current rises with temperature. The card "
            f"serves {model.RANGE_C[0]:g} to {model.RANGE_C[1]:g} C and refuses any temperature outside.",
            "",
        ] + fitted_law

    lines += [
        "",
        "## The form of (3.1) alone",
        "",
        "The two columns headed (3.1) alone give the worst error of (3.1) with the table's VTH0, "
        "alpha, ID0, lambda and the saturation voltage VD0 ((VGS - VTH0) / (VDD - VTH0))^(alpha/2), "
        "with no DIBL, body term or subthreshold current, on the same held-out points: over every "
        "point above VTH0, and over those above 1.5 VTH0 without body bias, where Section 3.6 "
        "uses (3.1). They show what the thesis's form reaches on sky130 and gate nothing.",
    ]
    side = thesis_lines(parts)
    if side:
        lines += ["", "## Beside Table 3.3", "", thesis_sentence(parts), ""] + side
    lines += ["", "## Card columns on a bound", ""] + bound_lines(found, parts)

    law_rows = [part for part in parts if part.is_law]
    if law_rows:
        misses = [part for part in law_rows if not part.meets(law_bounds)]
        lines += [
            "",
            "## The law at temperatures no fit sees",
            "",
            f"The cards are judged at {', '.join(f'{t:g}' for t in LAW_TEMPERATURES)} C, grade "
            "temperatures of under-hood parts, on their own sweeps with the same held-out quarter "
            f"and curves (limits {law_bounds.current_pct:g}% and {law_bounds.ioff_decades:g} decade). "
            "A part that misses is listed as left-out:law/DEVICE/PROCESS/TEMP[/wW].",
            "",
        ] + law_part_lines(law_rows, law_bounds, law_left_out)
        touched = sorted({point for part in misses for point in ring_points(part)})
        lines += ["", ("Ring points whose card rests on a missed law part: " + ", ".join(touched) + ".")
                  if touched else "No law miss touches the ring's cards (nfet_01v8 at 0.65 um, pfet_01v8_hvt at 1.0 um)."]
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
