"""One loaded stage integrated in time"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline

from leantrace.waveform import Waveform, WaveformError

GRID_POINTS = 121
MAX_EVALUATIONS = 200_000
MAX_EXTENSIONS = 4


class StageError(WaveformError):
    """An integration that did not finish within its bounds."""


class CurrentTable:
    """A pull-up or pull-down current tabulated on (Vin, Vout), read by a cubic spline."""

    def __init__(self, vdd: float, function):
        margin = 0.1 * vdd
        self.axis = np.linspace(-margin, vdd + margin, GRID_POINTS)
        vin, vout = np.meshgrid(self.axis, self.axis, indexing="ij")
        values = np.asarray(function(vin, vout), dtype=float)
        if not np.all(np.isfinite(values)):
            raise StageError("device current table holds NaN or inf")
        self.spline = RectBivariateSpline(self.axis, self.axis, values, kx=3, ky=3)

    def __call__(self, vin: float, vout: float) -> float:
        return float(self.spline.ev(vin, vout))


@dataclass
class Stage:
    """Output node: (C_load + C_miller) dVout/dt = I_up - I_down + C_miller dVin/dt."""
    vdd: float
    pull_up: CurrentTable
    pull_down: CurrentTable
    c_load: float
    c_miller: float

    def respond(self, vin: Waveform) -> Waveform:
        """The output waveform for an input waveform that starts settled."""
        slope = np.gradient(vin.volts, vin.time)
        start = self._settled(vin.volts[0])
        total = self.c_load + self.c_miller
        evaluations = 0

        def rhs(t, y):
            nonlocal evaluations
            evaluations += 1
            if evaluations > MAX_EVALUATIONS:
                raise StageError(f"stage integration passed {MAX_EVALUATIONS} evaluations")
            v_in = np.interp(t, vin.time, vin.volts)
            dv_in = np.interp(t, vin.time, slope)
            current = self.pull_up(v_in, y[0]) - self.pull_down(v_in, y[0])
            return [(current + self.c_miller * dv_in) / total]

        # integrate, extending the window until the output settles
        end = vin.time[-1]
        target = self._settled(vin.volts[-1])
        times, volts = [vin.time[0]], [start]
        t0, y0 = vin.time[0], start
        for _ in range(MAX_EXTENSIONS + 1):
            solution = solve_ivp(rhs, (t0, end), [y0], method="LSODA", rtol=1e-7, atol=1e-7 * self.vdd,
                                 max_step=(vin.time[-1] - vin.time[0]) / 400)
            if not solution.success:
                raise StageError(f"stage integration failed: {solution.message}")
            times += list(solution.t[1:])
            volts += list(solution.y[0][1:])
            t0, y0 = solution.t[-1], solution.y[0][-1]
            if abs(y0 - target) < 0.01 * self.vdd:
                return Waveform(np.array(times), np.array(volts))
            end = t0 + (vin.time[-1] - vin.time[0])
        raise StageError(f"stage output did not settle within {MAX_EXTENSIONS} extensions")

    def _settled(self, vin: float) -> float:
        """The DC output for a held input, by bisection on the current balance."""
        low, high = -0.05 * self.vdd, 1.05 * self.vdd
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.pull_up(vin, middle) - self.pull_down(vin, middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)
