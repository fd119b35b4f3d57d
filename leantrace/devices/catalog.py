"""Device list"""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

TABLE_WIDTH = 1.0
PROCESSES = ("tt", "ss", "ff")
KIT_RANGE_C = (-40, 125)

# The card is fitted at FIT_TEMPERATURES. LAW_TEMPERATURES are grade temperatures of
# under-hood parts that no fit sees, where the card's temperature law is judged.
FIT_TEMPERATURES = (-40, 27, 110, 150)
LAW_TEMPERATURES = (0, 85, 125)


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
    # The hvt widths past 0.42 um serve the domino keepers up to 4 um. Each kit bin from 0.42 to
    # 4 um is fitted at both of its ends (the lower edge and just under the upper) and inside
    # wide bins, because the kit's bins do not meet (current per micron steps by 2.4% at 1 um)
    # and bend inside one bin.
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", "p", 0.15,
                            (1.0, 0.42, 0.549, 0.55, 0.75, 0.999, 2.0, 2.999, 3.0, 3.5, 4.0)),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 0.15, (1.0,)),
    "pfet_01v8": Device("pfet_01v8", "p", 0.15, (1.0,)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 0.35, (1.0,)),
}

# devices whose decks, fits and bench are built
BUILT = tuple(DEVICES)

MODELS_FET = "sky130A/libs.tech/combined/continuous/models_fet.spice"
BIN = re.compile(r"\.model\s+(?P<model>\S+)\.\d+\s+[np]mos\s*\n\+\s*level\s*=\s*\S+\s+"
                 r"lmin\s*=\s*(?P<lmin>\S+)\s+lmax\s*=\s*(?P<lmax>\S+)\s+wmin\s*=\s*(?P<wmin>\S+)"
                 r"\s*\n\+\s*wmax\s*=\s*(?P<wmax>\S+)", re.I)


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


@lru_cache(maxsize=None)
def kit_bins(pdk_root: str, name: str) -> tuple[tuple[float, float, float, float], ...]:
    """The kit's length and width bins of a device, (lmin, lmax, wmin, wmax) in um."""
    path = Path(pdk_root) / MODELS_FET
    if not path.is_file():
        raise DeviceError(f"no device models at {path}")
    text = path.read_text(errors="replace")
    device = lookup(name)
    subckt = re.search(r"\.subckt\s+" + re.escape(device.full_name) + r"\s[^\n]*\n(.*?)\.ends",
                       text, re.S | re.I)
    if not subckt:
        raise DeviceError(f"{path} has no subcircuit {device.full_name}")
    instance = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", subckt.group(1), re.M)
    if not instance:
        raise DeviceError(f"{device.full_name} in {path} has no transistor line")
    model = instance.group(1)
    bins = tuple(sorted(
        tuple(float(match[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
        for match in BIN.finditer(text) if match["model"] == model))
    if not bins:
        raise DeviceError(f"{path} has no bins for {model}, the model of {device.full_name}")
    return bins


def check_geometry(pdk_root: str, device: Device, width: float, length: float) -> None:
    """Refuse a width and length that no bin of the kit covers, naming the nearest bins."""
    bins = kit_bins(pdk_root, device.name)
    # float slack on the bin edges, in um
    tolerance = 1e-6
    for lmin, lmax, wmin, wmax in bins:
        if lmin - tolerance <= length < lmax + tolerance and wmin - tolerance <= width < wmax + tolerance:
            return
    shortest = min(bins)
    raise DeviceError(
        f"{device.name} at W = {width:g} um, L = {length:g} um lies in no bin of the kit; its "
        f"shortest bin is L = {shortest[0]:g} to {shortest[1]:g} um, W = {shortest[2]:g} to {shortest[3]:g} um")
