"""Sampled waveform"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class WaveformError(RuntimeError):
    """A waveform that cannot give the level or time asked of it."""


@dataclass
class Waveform:
    time: np.ndarray
    volts: np.ndarray

    def crossing(self, level: float) -> float:
        """First crossing of a level, by linear interpolation between samples."""
        above = self.volts >= level
        changes = np.flatnonzero(above[1:] != above[:-1])
        if changes.size == 0:
            raise WaveformError(f"waveform never crosses {level:.3f} V")
        k = changes[0]
        t0, t1, v0, v1 = self.time[k], self.time[k + 1], self.volts[k], self.volts[k + 1]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))

    def shifted(self, offset: float) -> "Waveform":
        return Waveform(self.time - offset, self.volts)
