"""Liberty writer"""

from __future__ import annotations

import hashlib

import numpy as np

from leantrace.liberty.cells import Arc
from leantrace.liberty.characterise import (Characterised, Corner, Grid, INPUT_SHARE, OUTPUT_SHARE, SLEW_HIGH,
                                            SLEW_LOW)

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


def interpolate(grid: Grid, values: np.ndarray, slew: float, load: float) -> float:
    """Bilinear lookup in a table as STA reads it, inside the grid only."""
    slews, loads = np.asarray(grid.slews), np.asarray(grid.loads)
    values = np.asarray(values, dtype=float)
    if values.shape != (slews.size, loads.size):
        raise ValueError(f"table of shape {values.shape} does not fit a {slews.size} by {loads.size} grid")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ValueError(f"point {slew:g} s, {load:g} F lies outside the grid")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, slews.size - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, loads.size - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def library_name(corner: Corner) -> str:
    return f"lean_trace_sky130_fd_sc_hd__{corner.name}"


def _numbers(values) -> str:
    return ", ".join(f"{value:.7g}" for value in values)


def _table(kind: str, template: str, grid: Grid, values: np.ndarray, scale: float, indent: str) -> list[str]:
    rows = ", \\\n".join(f'{indent}        "{_numbers(row / scale)}"' for row in values)
    return [f'{indent}{kind} ("{template}") {{',
            f'{indent}    index_1("{_numbers(np.array(grid.slews) / NS)}");',
            f'{indent}    index_2("{_numbers(np.array(grid.loads) / PF)}");',
            f"{indent}    values( \\\n{rows});",
            f"{indent}}}"]


def template_name(kind: str, grid: Grid) -> str:
    digest = hashlib.sha256(repr((grid.slews, grid.loads)).encode()).hexdigest()[:8]
    return f"{kind}_{len(grid.slews)}x{len(grid.loads)}_{digest}"


def _when(state: dict[str, int]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def cell_text(found: Characterised) -> list[str]:
    cell, grid = found.cell, found.grid
    delay, power = template_name("delay", grid), template_name("energy", grid)
    leak = [power_nw for _, power_nw in found.leakage]
    lines = [f'    cell ("{cell.full_name}") {{',
             f"        area : {cell.area:.6g};",
             f"        cell_leakage_power : {np.mean(leak) / NW:.7g};"]
    for state, value in found.leakage:
        lines += ["        leakage_power () {", f'            when : "{_when(state)}";',
                  f"            value : {value / NW:.7g};", "        }"]
    for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f'        pg_pin ("{name}") {{', f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";', "        }"]
    for pin in cell.inputs:
        rise, fall = found.capacitance[pin]
        lines += [f'        pin ("{pin}") {{', '            direction : "input";',
                  f"            capacitance : {(rise + fall) / 2 / PF:.7g};",
                  f"            rise_capacitance : {rise / PF:.7g};",
                  f"            fall_capacitance : {fall / PF:.7g};",
                  '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";', "        }"]
    lines += [f'        pin ("{cell.output}") {{', '            direction : "output";',
              f'            function : "{cell.function}";',
              '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']

    # energy a related pin, the larger of its senses at each point
    for pin in cell.inputs:
        arcs = [arc for arc in cell.arcs if arc.pin == pin]
        rise = np.maximum.reduce([found.arcs[arc].rise_energy for arc in arcs])
        fall = np.maximum.reduce([found.arcs[arc].fall_energy for arc in arcs])
        lines += ["            internal_power () {", f'                related_pin : "{pin}";']
        lines += _table("rise_power", power, grid, rise, PJ, "                ")
        lines += _table("fall_power", power, grid, fall, PJ, "                ")
        lines.append("            }")
    for arc in cell.arcs:
        lines += _timing(found, arc, delay)
    lines += ["        }", "    }"]
    return lines


def _timing(found: Characterised, arc: Arc, template: str) -> list[str]:
    tables = found.arcs[arc]
    indent = "                "
    lines = ["            timing () {", f'                related_pin : "{arc.pin}";',
             f'                timing_sense : "{arc.sense}";', '                timing_type : "combinational";']
    lines += _table("cell_rise", template, found.grid, tables.cell_rise, NS, indent)
    lines += _table("cell_fall", template, found.grid, tables.cell_fall, NS, indent)
    lines += _table("rise_transition", template, found.grid, tables.rise_transition, NS, indent)
    lines += _table("fall_transition", template, found.grid, tables.fall_transition, NS, indent)
    lines.append("            }")
    return lines


def library(corner: Corner, cells: list[Characterised], provenance: str) -> str:
    """A whole library of the cells at one corner. provenance is the comment of its first lines."""
    if not cells:
        raise ValueError(f"no cell to write at {corner.name}")
    grids = {found.grid for found in cells}
    name = library_name(corner)
    lines = ["/*", *[f" * {line}" for line in provenance.splitlines()], " */",
             f'library ("{name}") {{',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
             '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
             '    capacitive_load_unit (1.0, "pf");',
             '    revision : 1.0;',
             f"    input_threshold_pct_rise : {INPUT_SHARE * 100:g};",
             f"    input_threshold_pct_fall : {INPUT_SHARE * 100:g};",
             f"    output_threshold_pct_rise : {OUTPUT_SHARE * 100:g};",
             f"    output_threshold_pct_fall : {OUTPUT_SHARE * 100:g};",
             f"    slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
             f"    slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
             f"    slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
             f"    slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
             "    slew_derate_from_library : 1.0;",
             "    nom_process : 1.0;",
             f"    nom_temperature : {corner.temp:g};",
             f"    nom_voltage : {corner.vdd:g};",
             f'    voltage_map ("VPWR", {corner.vdd:g});', f'    voltage_map ("VPB", {corner.vdd:g});',
             '    voltage_map ("VGND", 0);', '    voltage_map ("VNB", 0);',
             f'    operating_conditions ("{corner.name}") {{',
             "        process : 1.0;", f"        temperature : {corner.temp:g};",
             f"        voltage : {corner.vdd:g};", "    }",
             f'    default_operating_conditions : "{corner.name}";']
    for grid in sorted(grids, key=lambda g: (g.slews, g.loads)):
        for kind in ("delay", "energy"):
            lines += [f'    {"lu_table_template" if kind == "delay" else "power_lut_template"} '
                      f'("{template_name(kind, grid)}") {{',
                      "        variable_1 : input_net_transition;",
                      "        variable_2 : total_output_net_capacitance;",
                      f'        index_1("{_numbers(np.array(grid.slews) / NS)}");',
                      f'        index_2("{_numbers(np.array(grid.loads) / PF)}");', "    }"]
    for found in cells:
        lines += cell_text(found)
    lines.append("}")
    return "\n".join(lines) + "\n"
