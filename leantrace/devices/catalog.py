"""Device list"""

from __future__ import annotations

from dataclasses import dataclass

TABLE_WIDTH = 1.0
TEMPERATURES = (-40, 27, 110, 150)
PROCESSES = ("tt", "ss", "ff")
KIT_RANGE_C = (-40, 125)


class DeviceError(ValueError):
    """A device, width or length that the table does not hold."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    length: float
    widths: tuple[float, ...]

    @property
    def full_name(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    @property
    def sign(self) -> float:
        return 1.0 if self.polarity == "n" else -1.0


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", 0.15, (1.0, 0.42, 0.65)),
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", "p", 0.15, (1.0, 0.42)),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.15, (1.0,)),
    "pfet_01v8": Device("pfet_01v8", "p", 0.15, (1.0,)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 0.35, (1.0,)),
}

# devices whose decks, fits and bench are built so far
BUILT = ("nfet_01v8", "pfet_01v8_hvt")


def lookup(name: str) -> Device:
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise DeviceError(f"unknown device {name!r}; the table holds {', '.join(DEVICES)}")
    return DEVICES[short]


def built(name: str) -> Device:
    device = lookup(name)
    if device.name not in BUILT:
        raise DeviceError(f"device {device.name} is not built yet; built: {', '.join(BUILT)}")
    return device
