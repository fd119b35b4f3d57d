"""Sink responses of the reduced wire models"""

from __future__ import annotations

import math

import numpy as np
from scipy.signal import fftconvolve, lfilter, lfiltic
from scipy.special import ndtr

from leantrace.devices import kernel as card_kernel
from leantrace.rc import moments
from leantrace.rc.moments import PiModel, Poles
from leantrace.sta.liberty import Thresholds
from leantrace.waveform import Waveform

# samples of the uniform grid a response is computed on
SAMPLES = 40000


class ResponseError(ValueError):
    """A waveform or model that gives no response."""


def ramp(vdd: float, full: float, rising: bool, start: float, span: float, samples: int = SAMPLES) -> Waveform:
    """A straight ramp lasting full from start, on a uniform grid that begins at start and spans
    span. The grid starts with the ramp, so a later start moves every response by exactly as much."""
    if not span > full >= 0:
        raise ResponseError("the grid must span more than the ramp")
    local = np.linspace(0.0, span, samples + 1)
    share = np.clip(local / full, 0.0, 1.0) if full > 0 else np.where(local > 0, 1.0, 0.0)
    return Waveform(start + local, vdd * share if rising else vdd * (1 - share))


def _check_uniform(wave: Waveform) -> float:
    steps = np.diff(wave.time)
    if steps.size == 0 or not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
        raise ResponseError("a response needs a waveform on a uniform grid")
    return float(steps[0])


def first_order(wave: Waveform, pole: float, residue: float) -> np.ndarray:
    """y' = pole y + residue u, exact for u linear between samples, from y = -residue u(0) / pole."""
    step = _check_uniform(wave)
    u = np.asarray(wave.volts, dtype=float)
    decay = math.exp(pole * step)

    # y[k+1] = decay y[k] + hold u[k] + ramp (u[k+1] - u[k]) / step, as a filter
    hold = residue * (decay - 1) / pole
    ramp_term = residue * (decay - 1 - pole * step) / pole ** 2 / step
    numerator = [ramp_term, hold - ramp_term]
    denominator = [1.0, -decay]
    start = -residue * u[0] / pole
    return lfilter(numerator, denominator, u, zi=lfiltic(numerator, denominator, [start], [u[0]]))[0]


def through(wave: Waveform, poles: Poles) -> Waveform:
    """The waveform carried through a transfer given by its poles and residues."""
    out = sum(first_order(wave, p, r) for p, r in zip(poles.poles, poles.residues))
    return Waveform(wave.time, out)


def pi_pin(source: Waveform, drive_ohm: float, pi: PiModel) -> Waveform:
    """The pin voltage of a source behind drive_ohm on a pi-model."""
    if not (pi.near > 0 and pi.far > 0 and pi.resistance > 0 and drive_ohm > 0):
        raise ResponseError(f"pi-model {pi} behind {drive_ohm:g} ohm has no two-pole response")
    # The node equations x' = A x + b u of the pin and the far node give the pin the transfer
    # b1 (s - a22) / (s^2 - trace s + det). Its poles are taken in closed form, as LAPACK's
    # eigenvalues follow the kernel that OpenBLAS picks for the host.
    a11 = -(1 / drive_ohm + 1 / pi.resistance) / pi.near
    a12 = 1 / (pi.resistance * pi.near)
    a21 = 1 / (pi.resistance * pi.far)
    a22 = -1 / (pi.resistance * pi.far)
    b1 = 1 / (drive_ohm * pi.near)
    trace = a11 + a22
    determinant = a11 * a22 - a12 * a21
    discriminant = trace * trace - 4 * determinant
    if not (discriminant > 0 and determinant > 0 and trace < 0):
        raise ResponseError(f"pi-model {pi} behind {drive_ohm:g} ohm gives no two real negative poles")
    root = math.sqrt(discriminant)
    # the faster pole first, free of cancellation, then the slower from p1 p2 = det
    fast = (trace - root) / 2
    slow = determinant / fast
    # residue of b1 (s - a22) / ((s - p1)(s - p2)) at each pole
    residues = (b1 * (slow - a22) / (slow - fast), b1 * (fast - a22) / (fast - slow))
    return through(source, Poles((slow, fast), residues, False))


def lognormal(pin: Waveform, m1: float, m2: float) -> tuple[Waveform, bool]:
    """The pin waveform convolved with the lognormal impulse response whose median is D2M and whose
    mean is m1. Where D2M is not below m1 no such lognormal exists, and a pure delay of D2M stands
    in; the second value says so."""
    step = _check_uniform(pin)
    median = float(moments.d2m(m1, m2))
    increments = np.diff(pin.volts, prepend=pin.volts[0])
    if median >= m1:
        shift = int(round(median / step))
        volts = np.concatenate([np.full(shift, pin.volts[0]), pin.volts[:len(pin.volts) - shift]])
        return Waveform(pin.time, volts), True
    sigma = math.sqrt(2 * math.log(m1 / median))

    # each sample's change is spread over its step, so it starts at the step's middle; the
    # logarithms are the C library's, as numpy's own follow the host's vector width
    lag = (np.arange(len(pin.volts)) + 0.5) * step
    cdf = ndtr((card_kernel.log(lag) - math.log(median)) / sigma)
    volts = pin.volts[0] + fftconvolve(increments, cdf)[:len(pin.volts)]
    return Waveform(pin.time, volts), False


def delay(source: Waveform, sink: Waveform, vdd: float, rising_in: bool, rising_out: bool,
          thresholds: Thresholds) -> float:
    """From the source's input threshold crossing to the sink's output threshold crossing."""
    start = source.crossing(vdd * (thresholds.input_rise if rising_in else thresholds.input_fall))
    end = sink.crossing(vdd * (thresholds.output_rise if rising_out else thresholds.output_fall))
    return end - start


def slew(wave: Waveform, vdd: float, rising: bool, thresholds: Thresholds) -> float:
    """The Liberty slew of a waveform, its lower-to-upper time over the derate."""
    low = thresholds.slew_lower_rise if rising else thresholds.slew_upper_fall
    high = thresholds.slew_upper_rise if rising else thresholds.slew_lower_fall
    return abs(wave.crossing(vdd * high) - wave.crossing(vdd * low)) / thresholds.slew_derate
