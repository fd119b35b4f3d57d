"""Ring outputs"""

from __future__ import annotations

from pathlib import Path

import matplotlib
import numpy as np
import pandas as pd

from leantrace.devices.catalog import KIT_RANGE_C
from leantrace.ring import closedform, flat, predict
from leantrace.ring import flow
from leantrace.ring.flow import Point

STAGE_EDGES = 2 * (predict.INVERTERS + 1)


def frame(points: list[Point]) -> pd.DataFrame:
    rows = []
    for p in points:
        rows.append({
            "process": p.process, "vdd_v": p.vdd, "temp_c": p.temp,
            "ngspice_ns": p.measured_s * 1e9, "predicted_ns": p.predicted_s * 1e9,
            "error_pct": p.error_pct, "ngspice_mhz": 1e-6 / p.measured_s, "predicted_mhz": 1e-6 / p.predicted_s,
            "inverter_fall_ps": p.prediction.inverter_fall_s * 1e12,
            "inverter_rise_ps": p.prediction.inverter_rise_s * 1e12,
            "nor_fall_ps": p.prediction.nor_fall_s * 1e12, "nor_rise_ps": p.prediction.nor_rise_s * 1e12,
            "reruns": p.retries,
        })
    return pd.DataFrame(rows).sort_values(["process", "temp_c", "vdd_v"]).reset_index(drop=True)


def _table(data: pd.DataFrame, process: str, column: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    part = data[data["process"] == process].pivot(index="vdd_v", columns="temp_c", values=column)
    return part.index.to_numpy(float), part.columns.to_numpy(float), part.to_numpy(float)


def flattest_note(data: pd.DataFrame) -> str | None:
    """One line when the run has too few supplies or temperatures for the flattest supply."""
    supplies = data.groupby("process")["vdd_v"].nunique().min()
    temps = data.groupby("process")["temp_c"].nunique().min()
    if supplies >= flat.MIN_SUPPLIES and temps >= flat.MIN_TEMPS:
        return None
    return (f"The flattest supply needs {flat.MIN_SUPPLIES} supplies or more and {flat.MIN_TEMPS} temperatures "
            f"or more at each corner; this run has {supplies} and {temps}, so it was not computed.")


def flattest(data: pd.DataFrame, process: str) -> tuple[flat.Flattest, flat.Flattest]:
    """Flattest supply from ngspice and from the prediction."""
    vdds, temps, measured = _table(data, process, "ngspice_mhz")
    _, _, predicted = _table(data, process, "predicted_mhz")
    return flat.flattest(flat.table(vdds, temps, measured)), flat.flattest(flat.table(vdds, temps, predicted))


def write_plots(data: pd.DataFrame, folder: Path) -> list[Path]:
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for process in sorted(data["process"].unique()):
        figure, axes = plt.subplots(figsize=(7, 4.5))
        part = data[data["process"] == process]
        for index, temp in enumerate(sorted(part["temp_c"].unique())):
            rows = part[part["temp_c"] == temp].sort_values("vdd_v")
            colour = f"C{index}"
            axes.plot(rows["vdd_v"], rows["ngspice_mhz"], "-o", color=colour, markersize=3, label=f"{temp:g} C")
            axes.plot(rows["vdd_v"], rows["predicted_mhz"], "--", color=colour)
        axes.set_xlabel("VDD (V)")
        axes.set_ylabel("ring frequency (MHz)")
        axes.set_title(f"123-stage ring, {process}: ngspice (solid) and prediction (dashed)")
        axes.legend(fontsize=8, ncol=2)
        figure.tight_layout()
        path = folder / f"ring_{process}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def closed_form_lines(points: list[Point], fo4: dict) -> list[str]:
    """Section 4.5.2's FO4 delay beside the ring's mean stage delay."""
    errors, poles = [], []
    for p in points:
        value = fo4.get((p.process, p.vdd, p.temp))
        if isinstance(value, closedform.Pole):
            poles.append((p, value))
            continue
        if value is None:
            continue
        stage = p.measured_s / STAGE_EDGES
        errors.append((abs(sum(value) / 2 - stage) / stage * 100, p))
    lines = []
    if errors:
        worst, where = max(errors, key=lambda item: item[0])
        median = float(np.median([e for e, _ in errors]))
        lines.append(
            f"The closed forms (4.9) to (4.12) of Section 4.5.2 give the FO4 stage delay from the same "
            f"cards and capacitances. Against the ring's mean stage delay in ngspice (the period over "
            f"{STAGE_EDGES} edges) their error is {median:.1f}% at the median and {worst:.1f}% at worst "
            f"({where.label}), over {len(errors)} points. The thesis claims "
            f"{closedform.THESIS_CLAIM_PCT[0]:g} to {closedform.THESIS_CLAIM_PCT[1]:g}% for its own "
            "process. This comparison is printed and gates nothing.")
    if poles:
        sample = poles[0]
        lines.append(
            f"At {len(poles)} points the closed form (4.9) is at or past its pole, where the normalised "
            f"saturation voltage is 1/4 or less, so no delay is given there (first: {sample[0].label}, "
            f"{sample[1]}). The prediction above integrates the stage in time and has no pole.")
    return lines


def listed_card_lines(points: list[Point], rows) -> list[str]:
    """Every ring point whose card is left out or listed, with that card's measured error."""
    listed = flow.listed_cards(rows)
    if not listed:
        return ["No part of the ring's cards (nfet_01v8 at 0.65 um, pfet_01v8_hvt at 1.0 um) is left out or "
                "listed in signoff/pending."]
    lines = ["| Card part (signoff/pending) | Its measured error | Ring points of this run on it |", "|---|---|---|"]
    for item in listed:
        carried = [p.label for p in points if item.carries(p.process, p.temp)]
        lines.append(f"| {item.row.key} (line {item.row.line}) | {item.row.reason} | "
                     f"{', '.join(carried) if carried else 'none in this run'} |")
    return lines


def write_report(points: list[Point], data: pd.DataFrame, limit_pct: float, path: Path, command: str,
                 date: str, provenance: str, fo4: dict, rows) -> Path:
    from leantrace import pending

    left_out = {f"{c}/{v:g}/{t:g}" for c, v, t in pending.left_out_ring(rows)}
    worst = flow.worst_ring_point(points)
    misses = flow.misses(points, limit_pct)
    lines = [
        "# Ring period and the flattest supply",
        "",
        f"This report was made by `{command}` on {date} ({provenance}). The ring is the 123-stage "
        "process-identifier ring: 122 FO4 stages of sky130_fd_sc_hd__inv_1 and one "
        "sky130_fd_sc_hd__nor2_1 enable stage, every instance written out. Each point is one ngspice "
        "run of the ring beside a prediction from the device cards, made by integrating one loaded stage "
        "in time. No prediction is calibrated on a ring run, so every point is unseen.",
        "",
        f"The worst period error is {worst.error_pct:.2f}% ({worst.label}, predicted "
        f"{worst.predicted_s * 1e9:.2f} ns, ngspice {worst.measured_s * 1e9:.2f} ns) over {len(points)} "
        f"points. The limit is {limit_pct:g}% at every point.",
        "",
    ]
    if misses:
        lines += [f"{len(misses)} points miss the limit:", ""]
        lines += [f"- {p.label}: {p.error_pct:.2f}%{' (listed in signoff/pending)' if p.label in left_out else ''}"
                  for p in misses]
        lines.append("")
    lines += [
        "## Flattest supply",
        "",
        "For each supply the spread is (max f - min f) / mean f over the temperatures of the run. The "
        "flattest supply is the minimum of a cubic through the spreads. It is found from ngspice and "
        "from the prediction and printed side by side, and it is not gated.",
        "",
    ]
    note = flattest_note(data)
    if note:
        lines.append(note)
    else:
        lines += ["| Process | From ngspice | From the prediction |", "|---|---|---|"]
        for process in sorted(data["process"].unique()):
            measured, predicted = flattest(data, process)
            lines.append(f"| {process} | {measured} | {predicted} |")
    lines += ["", "## Ring points on left-out cards", ""] + listed_card_lines(points, rows)
    lines += [
        "",
        "## Periods",
        "",
        "| Process | Temp (C) | Worst error (%) | At VDD (V) | Period at 1.8 V, ngspice (ns) | Predicted (ns) |",
        "|---|---|---|---|---|---|",
    ]
    for (process, temp), rows in data.groupby(["process", "temp_c"]):
        top = rows.loc[rows["error_pct"].idxmax()]
        at18 = rows[np.isclose(rows["vdd_v"], 1.8)]
        measured = f"{at18['ngspice_ns'].iloc[0]:.2f}" if len(at18) else "not run"
        predicted = f"{at18['predicted_ns'].iloc[0]:.2f}" if len(at18) else "not run"
        lines.append(f"| {process} | {temp:g} | {top['error_pct']:.2f} | {top['vdd_v']:g} | {measured} | {predicted} |")
    hot = sorted({p.temp for p in points if p.temp > KIT_RANGE_C[1]})
    lines += ["", "## Notes", ""]
    if hot:
        lines.append(f"Points at {', '.join(f'{t:g}' for t in hot)} C lie outside the kit's "
                     f"{KIT_RANGE_C[0]} to {KIT_RANGE_C[1]} C and are extrapolated by its models.")
        lines.append("")
    lines += [line + "\n" for line in closed_form_lines(points, fo4)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path
