"""Input pin capacitance from ngspice"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leantrace import cells, spice
from leantrace.rc.trees import BUF_8, INV_1, RCTree
from leantrace.sta.liberty import Thresholds

# list each cell with its input and output pins
CELLS = {
    INV_1: ("A", "Y"),
    BUF_8: ("A", "X"),
}
SUPPLIES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}

EDGE_S = 100e-12
START_S = 0.5e-9
SETTLE_S = 1.5e-9

# input ramps, 0 to 100%, at which the charge up to the delay threshold is measured; the
# EDGE_S copy also gives the charge of the whole swing
RAMPS_S = (50e-12, 100e-12, 250e-12, 500e-12, 1000e-12)
GAP_S = max(RAMPS_S) + SETTLE_S
STOP_S = START_S + 2 * GAP_S
STEP_S = 1e-12

# default to the Liberty file's own condition
PROCESS = "tt"
TEMP_C = 25.0
VDD = 1.8


class PinError(spice.SpiceError):
    """A pin capacitance that could not be measured or makes no sense."""


@dataclass(frozen=True)
class PinCap:
    """Charge per volt of one full input swing, farads, and per volt of the part of the swing up to
    the input's delay threshold under each input ramp of RAMPS_S, which is the charge that sets
    the delay. A slower ramp lets more of the output's Miller charge in before the threshold."""
    rise: float
    fall: float
    rise_to_threshold: tuple[float, ...]
    fall_to_threshold: tuple[float, ...]

    def at_threshold(self, rising: bool, ramp: float) -> float:
        """The charge per volt up to the threshold under a ramp of ramp seconds, straight in the
        logarithm of the ramp between measured ramps and flat beyond them."""
        values = self.rise_to_threshold if rising else self.fall_to_threshold
        return float(np.interp(math.log(max(ramp, 1e-15)), [math.log(r) for r in RAMPS_S], values))


def _tag(cell: str) -> str:
    return cells.full_name(cell).removeprefix(cells.PREFIX)


def _ports(cell: str, node_in: str, node_out: str) -> str:
    pin, output = CELLS[cell]
    ports = dict(SUPPLIES, **{pin: node_in, output: node_out})
    text = cells.netlist(cell)
    header = next((line for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None:
        raise PinError(f"netlist of {cell} holds no .subckt line")
    order = header.split()[2:]
    unknown = [name for name in order if name not in ports]
    if unknown:
        raise PinError(f"{cell} has ports {', '.join(unknown)} that the pin deck does not drive")
    return " ".join(ports[name] for name in order)


def _copy(ramp: float) -> str:
    return "" if ramp == EDGE_S else f"_r{round(ramp * 1e12)}"


def fixtures(vdd: float) -> str:
    """A source a cell and ramp that rises at START_S and falls one gap later."""
    rise, fall = START_S, START_S + GAP_S
    lines = []
    for cell in CELLS:
        for ramp in RAMPS_S:
            tag = _tag(cell) + _copy(ramp)
            lines.append(f"vin_{tag} in_{tag} 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd:g} "
                         f"{fall:g} {vdd:g} {fall + ramp:g} 0)")
            lines.append(f"x_{tag} {_ports(cell, f'in_{tag}', f'out_{tag}')} {cells.full_name(cell)}")
    return "\n".join(lines)


def measure_lines(thresholds: Thresholds) -> tuple[str, list[str]]:
    """Integrate each source's current over its edge and the settling after it, and over the edge
    up to the input's delay threshold."""
    lines, names = [], []
    for cell in CELLS:
        tag = _tag(cell)
        for edge, start in (("rise", START_S), ("fall", START_S + GAP_S)):
            name = f"q_{tag}_{edge}"
            lines.append(f".measure tran {name} integ i(vin_{tag}) from={start:g} to={start + GAP_S:g}")
            names.append(name)
            share = thresholds.input_rise if edge == "rise" else 1 - thresholds.input_fall
            for ramp in RAMPS_S:
                early = f"q_{tag}_{edge}_threshold{_copy(ramp)}"
                lines.append(f".measure tran {early} integ i(vin_{tag}{_copy(ramp)}) from={start:g} "
                             f"to={start + share * ramp:.6g}")
                names.append(early)
    return "\n".join(lines), names


def deck(process: str = PROCESS, temp: float = TEMP_C, vdd: float = VDD, header: str | None = None,
         thresholds: Thresholds | None = None) -> spice.Deck:
    if not vdd > 0:
        raise PinError(f"supply {vdd!r} V must be positive")
    thresholds = thresholds or Thresholds()
    if not (0 < thresholds.input_rise < 1 and 0 < thresholds.input_fall < 1):
        raise PinError(f"input thresholds {thresholds.input_rise:g} and {thresholds.input_fall:g} must lie "
                       "inside the swing")
    measures, names = measure_lines(thresholds)
    text = spice.render(
        "pin_cap.sp",
        process=process,
        temp_label=f"{temp:g}C",
        vdd_label=f"{vdd:g}V",
        models=spice.model_lines(process, temp, header),
        cells="".join(cells.netlist(cell) for cell in CELLS),
        vdd=f"{vdd:g}",
        fixtures=fixtures(vdd),
        step=f"{STEP_S:g}",
        stop=f"{STOP_S:g}",
        measures=measures)
    return spice.Deck(f"pin caps {process}/{temp:g}C/{vdd:g}V", text, measures=tuple(names))


def caps_from(measures: dict[str, float], vdd: float, name: str = "pin caps",
              thresholds: Thresholds | None = None) -> dict[str, PinCap]:
    """A source's current is positive flowing into its positive node from outside, so the charge it
    delivers into the circuit is minus the integral. A falling input takes charge back."""
    thresholds = thresholds or Thresholds()
    out = {}
    for cell in CELLS:
        tag = _tag(cell)
        charges = {}
        for edge in ("rise", "fall"):
            keys = [f"q_{tag}_{edge}"] + [f"q_{tag}_{edge}_threshold{_copy(ramp)}" for ramp in RAMPS_S]
            for key in keys:
                if key not in measures:
                    raise PinError(f"deck {name}: measurement {key} missing")
                charges[key] = -measures[key]
        rise_part = vdd * thresholds.input_rise
        fall_part = vdd * (1 - thresholds.input_fall)
        cap = PinCap(rise=charges[f"q_{tag}_rise"] / vdd, fall=-charges[f"q_{tag}_fall"] / vdd,
                     rise_to_threshold=tuple(charges[f"q_{tag}_rise_threshold{_copy(ramp)}"] / rise_part
                                             for ramp in RAMPS_S),
                     fall_to_threshold=tuple(-charges[f"q_{tag}_fall_threshold{_copy(ramp)}"] / fall_part
                                             for ramp in RAMPS_S))
        values = (cap.rise, cap.fall) + cap.rise_to_threshold + cap.fall_to_threshold
        if not all(value > 0 for value in values):
            raise PinError(f"deck {name}: {cell} input charge gives {cap} farads, which must all be positive")
        out[cells.full_name(cell)] = cap
    return out


def measure(process: str = PROCESS, temp: float = TEMP_C, vdd: float = VDD, header: str | None = None,
            build: Path | None = None, thresholds: Thresholds | None = None) -> dict[str, PinCap]:
    """Rise and fall input capacitance of every study cell, by full cell name."""
    pins = deck(process, temp, vdd, header, thresholds)
    result = spice.run(pins, build)
    return caps_from(result.measures, vdd, pins.name, thresholds)


def loads(tree: RCTree, caps: dict[str, PinCap], rising: bool = True, ramps: dict[str, float] | None = None
          ) -> dict[str, float]:
    """Capacitance at each sink pin of a tree, by pin name, for a rising or falling sink: of the
    whole swing, or with ramps (0 to 100% input ramp by pin name) up to the delay threshold."""
    out = {}
    for sink in tree.sinks:
        if sink.cell not in caps:
            raise PinError(f"net {tree.net}: no measured capacitance for sink cell {sink.cell}")
        if sink.pin != CELLS[sink.cell][0]:
            raise PinError(f"net {tree.net}: sink {sink.name} is not the measured pin {CELLS[sink.cell][0]}")
        cap = caps[sink.cell]
        if ramps is not None:
            if sink.name not in ramps:
                raise PinError(f"net {tree.net}: no input ramp for sink {sink.name}")
            out[sink.name] = cap.at_threshold(rising, ramps[sink.name])
        else:
            out[sink.name] = cap.rise if rising else cap.fall
    return out
