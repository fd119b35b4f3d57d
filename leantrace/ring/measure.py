"""Ring period from ngspice"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from leantrace import cells, spice

INVERTER = "sky130_fd_sc_hd__inv_1"
ENABLE = "sky130_fd_sc_hd__nor2_1"
STAGES = 123
LOADS = 3
SERIES_STEPS = 48

# The .ic levels start the edge at n0, and the ring has settled well before n25 first rises, about
# a tenth of a period in. Measured from n25 after 0.05 periods, the period agreed within 0.002%
# with n0 after 0.3 periods and with n0 after 2.3 periods (ss 1.2 V -40 C, ff 1.95 V -40 C,
# tt 1.5 V 125 C), so a run stops after 1.2 periods in place of 1.6.
NODE = "n25"
STOP_PERIODS = 1.2
SETTLE_PERIODS = 0.05
# The maximum step sets every step of the run, so a deck costs the same 3200 steps at any
# period. P/2000 reads 0.1% long against P/8000, and P/1000 reads 0.4% long.
MAX_STEP_PERIODS = 1 / 2000
RERUNS = 2
MEASURES = ("period_start", "period_end", "period")


class RingError(spice.SpiceError):
    """A ring whose period could not be measured even with longer runs."""


@dataclass
class RingRun:
    period_s: float
    stop_s: float
    retries: int
    cached: bool
    deck: str


def deck_period(predicted_s: float) -> float:
    """Round a predicted period up to the series 10**(k/48) s."""
    if not (math.isfinite(predicted_s) and predicted_s > 0):
        raise ValueError(f"predicted ring period must be a positive number of seconds, not {predicted_s!r}")
    # Take off a little so that a period on the series is not pushed up a step by rounding.
    exponent = math.ceil(SERIES_STEPS * math.log10(predicted_s) - 1e-9)
    return 10 ** (exponent / SERIES_STEPS)


def _time(value: float) -> str:
    return f"{value:.6g}"


def period_lines(node: str, half: float, settle: float) -> str:
    """Measure one period between the first two rising crossings after the settle time."""
    when = f"when v({node})={half:.6g}"
    return "\n".join([
        f".measure tran period_start {when} rise=1 td={_time(settle)}",
        f".measure tran period_end {when} rise=2 td={_time(settle)}",
        ".measure tran period param='period_end-period_start'",
    ])


def _ring_lines(vdd: float) -> tuple[str, str, str]:
    level = f"{vdd:.6g}"
    stages = [f"xe n{STAGES - 1} en vgnd vnb vpb vpwr n0 {ENABLE}"]
    loads = []
    initial = []
    for k in range(1, STAGES):
        stages.append(f"xs{k} n{k - 1} vgnd vnb vpb vpwr n{k} {INVERTER}")
    for k in range(STAGES):
        high, low = (level, "0") if k % 2 == 0 else ("0", level)
        for j in range(1, LOADS + 1):
            loads.append(f"xl{k}_{j} n{k} vgnd vnb vpb vpwr l{k}_{j} {INVERTER}")
        outputs = " ".join(f"v(l{k}_{j})={low}" for j in range(1, LOADS + 1))
        initial.append(f".ic v(n{k})={high} {outputs}")
    return "\n".join(stages), "\n".join(loads), "\n".join(initial)


def deck(process: str, vdd: float, temp: float, predicted_s: float,
         header: str | None = None, extra_periods: int = 0) -> spice.Deck:
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"ring supply must be positive, not {vdd!r}")
    period = deck_period(predicted_s)
    stop = (STOP_PERIODS + extra_periods) * period
    stages, loads, initial = _ring_lines(vdd)
    text = spice.render(
        "ring.sp",
        process=process,
        vdd_label=f"{vdd:g}V",
        temp_label=f"{temp:g}C",
        models=spice.model_lines(process, temp, header),
        vdd=f"{vdd:.6g}",
        cells=cells.netlist("inv_1") + "\n" + cells.netlist("nor2_1"),
        stages=stages,
        loads=loads,
        initial=initial,
        node=NODE,
        step=_time(period * MAX_STEP_PERIODS),
        stop=_time(stop),
        max_step=_time(period * MAX_STEP_PERIODS),
        measures=period_lines(NODE, vdd / 2, SETTLE_PERIODS * period))
    name = f"ring {process}/{vdd:g}V/{temp:g}C stop {stop * 1e9:.4g} ns"
    return spice.Deck(name, text, measures=MEASURES)


def measure_period(process: str, vdd: float, temp: float, predicted_s: float,
                   header: str | None = None, build: Path | None = None) -> RingRun:
    failures = []
    for retries in range(RERUNS + 1):
        ring = deck(process, vdd, temp, predicted_s, header, extra_periods=retries)
        try:
            result = spice.run(ring, build)
        except spice.MeasureFailed as error:
            failures.append(str(error))
            continue
        period = result.measures["period"]
        if not period > 0:
            raise RingError(f"deck {ring.name}: measured period {period:g} s is not positive; "
                            f"log {result.folder / 'run.log'}")
        stop = (STOP_PERIODS + retries) * deck_period(predicted_s)
        return RingRun(period, stop, retries, result.cached, ring.name)

    raise RingError(f"ring period at {process} {vdd:g} V {temp:g} C not found after {RERUNS} reruns "
                    f"with longer stop times; last failure: {failures[-1]}")
