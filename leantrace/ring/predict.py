"""Ring period from the device fits"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from leantrace.devices import model
from leantrace.devices.cards import CardSet
from leantrace.ring.capacitance import StageCaps
from leantrace.ring.stage import CurrentTable, Stage, StageError
from leantrace.waveform import Waveform

INVERTERS = 122
FANOUT = 4
NFET, NFET_WIDTH = "nfet_01v8", 0.65
PFET, PFET_WIDTH = "pfet_01v8_hvt", 1.0
MAX_ROUNDS = 12
CONVERGED = 1e-4


@dataclass
class Prediction:
    period_s: float
    inverter_fall_s: float
    inverter_rise_s: float
    nor_fall_s: float
    nor_rise_s: float
    rounds: int


def card(cards: CardSet, device: str, process: str, temp: float, width: float):
    """The card of a device; it carries its own temperature law."""
    return cards.lookup(device, process, temp, width)


def _current(params: model.Card, vgs, vds, vsb, temp):
    """Device current with sign, for either direction of VDS."""
    vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(a, dtype=float) for a in (vgs, vds, vsb)))
    forward = vds >= 0
    magnitude = np.abs(vds)

    # with VDS reversed the drain acts as the source
    gate = np.where(forward, vgs, vgs - magnitude)
    body = np.where(forward, vsb, vsb + magnitude)
    with np.errstate(all="ignore"):
        current = params.current(np.maximum(gate, 0.0), np.maximum(magnitude, 1e-9), body, temp)
    return np.where(forward, current, -current)


def inverter_tables(n_card, p_card, vdd, temp):
    down = CurrentTable(vdd, lambda vin, vout: _current(n_card, vin, vout, 0.0, temp))
    up = CurrentTable(vdd, lambda vin, vout: _current(p_card, vdd - vin, vdd - vout, 0.0, temp))
    return up, down


def _stack_current(p_card, vin, vout, vdd, temp):
    """Two series pfets, the upper switched by the input and the lower held on by the enable.

    The node between them is found by bisection so both carry one current. The lower device's
    source sits at that node, so it carries the body term VSB = VDD - Vx."""
    low = np.minimum(vout, vdd) * np.ones_like(vin)
    high = np.full_like(vin, vdd)
    for _ in range(50):
        middle = 0.5 * (low + high)
        upper = _current(p_card, vdd - vin, vdd - middle, 0.0, temp)
        lower = _current(p_card, middle, middle - vout, vdd - middle, temp)
        low = np.where(upper > lower, middle, low)
        high = np.where(upper > lower, high, middle)
    middle = 0.5 * (low + high)
    return _current(p_card, middle, middle - vout, vdd - middle, temp)


def nor_tables(n_card, p_card, vdd, temp):
    down = CurrentTable(vdd, lambda vin, vout: _current(n_card, vin, vout, 0.0, temp))
    up = CurrentTable(vdd, lambda vin, vout: np.where(
        vout < vdd, _stack_current(p_card, vin, np.minimum(vout, vdd), vdd, temp),
        _current(p_card, vdd - vin, vdd - vout, 0.0, temp)))
    return up, down


def _ramp(vdd: float, rising: bool, transition: float) -> Waveform:
    time = np.linspace(0.0, 12 * transition, 1200)
    volts = np.clip((time - transition) / transition, 0, 1) * vdd
    return Waveform(time, volts if rising else vdd - volts)


def _delay(stage: Stage, vin: Waveform) -> tuple[float, Waveform]:
    half = stage.vdd / 2
    out = stage.respond(vin)
    return out.crossing(half) - vin.crossing(half), out


def _recentre(wave: Waveform, vdd: float, lead: float) -> Waveform:
    """Shift a waveform so its 50% crossing sits at a fixed time, and trim to the window."""
    shifted = wave.shifted(wave.crossing(vdd / 2) - lead)
    keep = shifted.time >= 0
    time = np.concatenate([[0.0], shifted.time[keep]])
    volts = np.concatenate([[np.interp(0.0, shifted.time, shifted.volts)], shifted.volts[keep]])
    return Waveform(time, volts)


def predict(n_card, p_card, caps: dict[str, StageCaps], vdd: float, temp: float) -> Prediction:
    inv_caps, nor_caps = caps["inv_1"], caps["nor2_1"]
    load = FANOUT * inv_caps.input
    inverter = Stage(vdd, *inverter_tables(n_card, p_card, vdd, temp), inv_caps.load + load, inv_caps.miller)
    nor = Stage(vdd, *nor_tables(n_card, p_card, vdd, temp), nor_caps.load + load, nor_caps.miller)

    # iterate the two inverter waveforms to their fixed point
    guess = 3 * inverter.c_load * vdd / max(inverter.pull_down(vdd, vdd), 1e-12)
    lead = 2 * guess
    rising_in = _ramp(vdd, True, guess)
    fall = rise = None
    for rounds in range(1, MAX_ROUNDS + 1):
        new_fall, falling_out = _delay(inverter, rising_in)
        falling_in = _recentre(falling_out, vdd, lead)
        new_rise, rising_out = _delay(inverter, falling_in)
        rising_in = _recentre(rising_out, vdd, lead)
        if fall is not None and abs(new_fall - fall) < CONVERGED * fall and abs(new_rise - rise) < CONVERGED * rise:
            fall, rise = new_fall, new_rise
            break
        fall, rise = new_fall, new_rise
    else:
        raise StageError(f"stage waveforms did not settle in {MAX_ROUNDS} rounds")

    # the nor2_1 sees the inverters' waveforms
    nor_fall, _ = _delay(nor, rising_in)
    nor_rise, _ = _delay(nor, falling_in)
    period = INVERTERS * (fall + rise) + nor_fall + nor_rise
    return Prediction(period, fall, rise, nor_fall, nor_rise, rounds)
