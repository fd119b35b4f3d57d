"""Domino gate sizes"""

from __future__ import annotations

from dataclasses import dataclass

FAN_INS = (4, 8, 16, 32)
PULLDOWNS = ("nfet_01v8_lvt", "nfet_01v8")
LENGTH_UM = 0.15
VDD = 1.8

# keeper sizing at the worst leakage, delay at the slowest evaluation
KEEPER_CONDITIONS = (("ff", 110.0), ("ff", 150.0))
DELAY_CONDITIONS = (("ss", 110.0), ("ss", 150.0))
NOISE_SHARE = 0.10

# the kit's narrowest pfet_01v8_hvt, and the widest keeper the width figure judges
KEEPER_MIN_UM = 0.42
KEEPER_MAX_UM = 4.0


@dataclass(frozen=True)
class Device:
    """One transistor kind of the gate: device name, width in um and parallel fingers."""
    device: str
    width: float
    fingers: int = 1


@dataclass(frozen=True)
class Gate:
    """A conventional footless domino OR gate with N pulldowns in parallel on the dynamic node."""
    fan_in: int
    pulldown: Device
    keeper_um: float
    precharge: Device = Device("pfet_01v8_hvt", 1.0)
    keeper_device: str = "pfet_01v8_hvt"
    # feedback inverter skewed low, so a droop of the dynamic node leaves the keeper on
    feedback_n: Device = Device("nfet_01v8", 1.0)
    feedback_p: Device = Device("pfet_01v8_hvt", 0.42)
    # output inverter with a doubled pfet, for the rising output of the OR
    output_n: Device = Device("nfet_01v8", 0.42)
    output_p: Device = Device("pfet_01v8_hvt", 1.0, 2)
    load_f: float = 10e-15

    @property
    def label(self) -> str:
        return f"or{self.fan_in}_{self.pulldown.device}"


def gate(fan_in: int, pulldown: str, keeper_um: float) -> Gate:
    if fan_in < 1:
        raise ValueError(f"fan-in {fan_in} must be at least 1")
    if pulldown not in PULLDOWNS:
        raise ValueError(f"pulldown {pulldown!r} must be one of {', '.join(PULLDOWNS)}")
    if not keeper_um >= KEEPER_MIN_UM:
        raise ValueError(f"keeper width {keeper_um:g} um is below the kit's {KEEPER_MIN_UM:g} um")
    return Gate(fan_in, Device(pulldown, 1.0), keeper_um)
