"""Keeper width and delay of Section 3.7"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad, solve_ivp

from leantrace.devices.thesis import Row

# (3.9) takes A = 1.9 where (3.1) has 2, for a better fit of the linear keeper current
KEEPER_A = 1.9
MAX_EVALUATIONS = 100_000


class NoSolution(ValueError):
    """A stage whose keeper current meets or passes the pulldown's, so the node never falls."""


def saturation(row: Row, vgs: float, vds: float) -> float:
    """(3.1) in saturation per the table's row: ID0 scaled by the overdrive to the power alpha and
    by the channel-length term, with ID0 taken at VGS = VDS = VDD."""
    ratio = max(vgs - row.vth0, 0.0) / (row.vdd - row.vth0)
    return row.id0 / (1 + row.lam * row.vdd) * ratio ** row.alpha * (1 + row.lam * vds)


def keeper_linear(row: Row, vds: float, width_um: float) -> float:
    """(3.9) and (6.4): the keeper with VGS at VDD in its linear region, for a keeper of width_um
    when row is per micron."""
    vdsat = row.vd0
    share = vds / vdsat
    prefactor = row.id0 / (1 + row.lam * row.vdd)
    return width_um * prefactor * (1 + row.lam * vds) * (KEEPER_A - share) * share


def keeper_saturated(row: Row, vds: float, width_um: float) -> float:
    """(6.7): the keeper saturated with VGS at VDD."""
    return width_um * saturation(row, row.vdd, vds)


def keeper(row: Row, vds: float, width_um: float) -> float:
    """The keeper's current at its VDS, linear below VDSAT and saturated above."""
    if vds < row.vd0:
        return keeper_linear(row, vds, width_um)
    return keeper_saturated(row, vds, width_um)


# keeper sizing

def keeper_width(pulldown_leak: float, fan_in: int, keeper_row: Row, node_volts: float) -> float:
    """(3.10): the width whose linear current at the drooped node equals the leakage of every
    pulldown, with pulldown_leak per device and keeper_row per micron."""
    if fan_in < 1:
        raise ValueError(f"fan-in {fan_in} must be at least 1")
    if not 0 < node_volts < keeper_row.vdd:
        raise ValueError(f"drooped node {node_volts:g} V must lie inside the supply")
    per_um = keeper_linear(keeper_row, keeper_row.vdd - node_volts, 1.0)
    if not per_um > 0:
        raise ValueError(f"keeper gives {per_um:g} A at {keeper_row.vdd - node_volts:g} V across it")
    return fan_in * pulldown_leak / per_um


# stage 1: Appendix A

@dataclass(frozen=True)
class Taylor:
    """(VGSn - VTH0)^alpha over stage 1 as B0 + B1 t + B2 t^2, from its expansion about the
    stage's middle."""
    b0: float
    b1: float
    b2: float

    def __call__(self, t: float) -> float:
        return self.b0 + self.b1 * t + self.b2 * t * t


def taylor(row: Row, rise: float) -> Taylor:
    """Appendix A with VGSn = VDD/2 + (VDD/2) t / tau, tau = rise / 2, expanded about t = tau / 2.

    The printed A0 lacks the power alpha, and the printed A1 carries a factor 1/2 that the
    expansion does not give; both are taken here as the expansion gives them."""
    vdd, vth0, alpha = row.vdd, row.vth0, row.alpha
    tau = rise / 2
    middle = tau / 2
    base = 0.75 * vdd - vth0
    if not base > 0:
        raise NoSolution(f"VTH0 {vth0:.3f} V lies above 0.75 VDD, where the expansion has no base")
    slope = vdd / (2 * tau)
    a0 = base ** alpha
    a1 = alpha * base ** (alpha - 1) * slope
    a2 = alpha * (alpha - 1) / 2 * base ** (alpha - 2) * slope ** 2
    return Taylor(a0 - a1 * middle + a2 * middle ** 2, a1 - 2 * a2 * middle, a2)


def stage1(pulldown: Row, keeper_row: Row, width_um: float, capacitance: float, rise: float
           ) -> tuple[float, float | None]:
    """VD1, the dynamic node when the input reaches VDD, from (3.14) with (6.3) and (6.4), and the
    time at which the node passed VDD/2 if it did so within the stage."""
    poly = taylor(pulldown, rise)
    scale = pulldown.id0 / (1 + pulldown.lam * pulldown.vdd) / (pulldown.vdd - pulldown.vth0) ** pulldown.alpha
    vdd = pulldown.vdd
    evaluations = 0

    def rate(t, y):
        nonlocal evaluations
        evaluations += 1
        if evaluations > MAX_EVALUATIONS:
            raise NoSolution(f"stage 1 passed {MAX_EVALUATIONS} evaluations")
        falling = scale * poly(t) * (1 + pulldown.lam * y[0])
        return [(keeper(keeper_row, vdd - y[0], width_um) - falling) / capacitance]

    def half(t, y):
        return y[0] - vdd / 2
    half.direction = -1

    solution = solve_ivp(rate, (0.0, rise / 2), [vdd], method="LSODA", rtol=1e-9, atol=1e-9 * vdd, events=half)
    if not solution.success:
        raise NoSolution(f"stage 1 did not finish: {solution.message}")
    crossed = float(solution.t_events[0][0]) if solution.t_events[0].size else None
    return float(solution.y[0, -1]), crossed


# stages 2 and 3: Appendix B

def stage2(pulldown: Row, keeper_row: Row, width_um: float, capacitance: float, start: float) -> float:
    """(3.15) with (6.5) and (6.6): from VD1 until the keeper saturates at VD = VDD - VDSATk."""
    vdd = pulldown.vdd
    end = vdd - keeper_row.vd0
    if start <= end:
        return 0.0
    held = saturation(pulldown, vdd, 0.0)

    def net(volts: float) -> float:
        return keeper_linear(keeper_row, vdd - volts, width_um) - held * (1 + pulldown.lam * volts)

    _refuse_rising(net, end, start, "stage 2")
    value, _ = quad(lambda volts: capacitance / net(volts), start, end, limit=200)
    return float(value)


def stage3(pulldown: Row, keeper_row: Row, width_um: float, capacitance: float, start: float) -> float:
    """(3.16) with (6.8) in closed form: both devices saturated, from the keeper's saturation
    (or VD1, if stage 1 went further) to VDD/2."""
    vdd = pulldown.vdd
    end = vdd / 2
    if start <= end:
        return 0.0
    held = saturation(pulldown, vdd, 0.0)
    kept = keeper_saturated(keeper_row, 0.0, width_um)

    # Ik - In = G0 + G1 VD, with Ik = kept (1 + lam_k (VDD - VD)) and In = held (1 + lam VD)
    g0 = kept * (1 + keeper_row.lam * vdd) - held
    g1 = -(keeper_row.lam * kept + pulldown.lam * held)
    _refuse_rising(lambda volts: g0 + g1 * volts, end, start, "stage 3")
    if abs(g1) < 1e-30:
        return capacitance * (end - start) / g0
    return capacitance / g1 * math.log((g0 + g1 * end) / (g0 + g1 * start))


def _refuse_rising(net, low: float, high: float, stage: str) -> None:
    for volts in np.linspace(low, high, 41):
        if net(volts) >= 0:
            raise NoSolution(f"{stage}: the keeper's current meets the pulldown's at VD = {volts:.3f} V")


@dataclass(frozen=True)
class Delay:
    vd1: float
    stage1: float
    stage2: float
    stage3: float

    @property
    def total(self) -> float:
        """(3.17)"""
        return self.stage1 + self.stage2 + self.stage3


def delay(pulldown: Row, keeper_row: Row, width_um: float, capacitance: float, rise: float) -> Delay:
    """The three stages of Section 3.7.3 from the input's 50% crossing to the dynamic node at VDD/2.
    rise is the input's 0 to 100% ramp; keeper_row is per micron."""
    if not (rise > 0 and capacitance > 0 and width_um > 0):
        raise ValueError("rise time, capacitance and keeper width must be positive")
    vd1, crossed = stage1(pulldown, keeper_row, width_um, capacitance, rise)
    if vd1 >= pulldown.vdd:
        raise NoSolution(f"stage 1: the node did not fall ({vd1:.4f} V at the end of the input ramp)")

    # a node that passes VDD/2 before the input reaches VDD ends the delay in stage 1
    if crossed is not None:
        return Delay(vd1, crossed, 0.0, 0.0)
    t2 = stage2(pulldown, keeper_row, width_um, capacitance, vd1)
    t3 = stage3(pulldown, keeper_row, width_um, capacitance, min(vd1, pulldown.vdd - keeper_row.vd0))
    return Delay(vd1, rise / 2, t2, t3)


def direct(pulldown: Row, keeper_row: Row, width_um: float, capacitance: float, rise: float) -> float:
    """(3.14) integrated in one run with the exact overdrive power and the keeper switching from
    linear to saturated: the time from the input's 50% crossing to VD = VDD/2."""
    vdd = pulldown.vdd

    def gate(t: float) -> float:
        return min(vdd / 2 + vdd * t / rise, vdd)

    def rate(t, y):
        falling = saturation(pulldown, gate(t), y[0])
        return [(keeper(keeper_row, vdd - y[0], width_um) - falling) / capacitance]

    def half(t, y):
        return y[0] - vdd / 2
    half.terminal = True
    half.direction = -1

    span = rise + 1000 * capacitance * vdd / max(saturation(pulldown, vdd, vdd), 1e-15)
    solution = solve_ivp(rate, (0.0, span), [vdd], method="LSODA", rtol=1e-10, atol=1e-10 * vdd, events=half,
                         max_step=rise / 50)
    if not solution.t_events[0].size:
        raise NoSolution("the dynamic node never reaches VDD/2")
    return float(solution.t_events[0][0])
