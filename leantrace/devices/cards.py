"""Fitted cards by device, corner, temperature and width"""

from __future__ import annotations

from pathlib import Path

import pandas as pd

from leantrace.devices import temperature
from leantrace.devices.catalog import TEMPERATURES
from leantrace.devices.model import Params

Key = tuple[str, str, float, float]


class CardError(KeyError):
    """A card that was asked for but never fitted or written."""

    def __str__(self) -> str:
        return str(self.args[0])


class CardSet:
    def __init__(self) -> None:
        self._cards: dict[Key, Params] = {}

    def __len__(self) -> int:
        return len(self._cards)

    def add(self, device: str, process: str, temp: float, width: float, params: Params) -> None:
        self._cards[(device, process, float(temp), float(width))] = params

    def lookup(self, device: str, process: str, temp: float, width: float) -> Params:
        key = (device, process, float(temp), float(width))
        if key not in self._cards:
            raise CardError(f"no card for {device} at {process}, {temp:g} C, W = {width:g} um")
        return self._cards[key]

    def law(self, device: str, process: str, width: float) -> temperature.Law:
        cards = [self.lookup(device, process, temp, width) for temp in TEMPERATURES]
        return temperature.fit_law(TEMPERATURES, cards)

    def at(self, device: str, process: str, temp: float, width: float) -> Params:
        """A card at any temperature of the law's range, from the four fits of its corner."""
        return self.law(device, process, width).at(temp)

    @classmethod
    def from_csvs(cls, folder: Path) -> "CardSet":
        """Read the CSVs that lean-trace devices wrote, the table and the cells' widths."""
        cards = cls()
        paths = sorted(folder.glob("*.csv")) + sorted(folder.glob("cells/*.csv"))
        if not paths:
            raise CardError(f"no device CSV in {folder}; run lean-trace devices first")
        names = list(Params.__dataclass_fields__)
        for path in paths:
            frame = pd.read_csv(path)
            frame = frame.rename(columns={"vth0_v": "vth0", "lambda_per_v": "lam"})
            for row in frame.to_dict("records"):
                values = dict(row)
                values["id0"] = row["id0_ua_per_um"] * row["w_um"] * 1e-6
                missing = [name for name in names if name not in values]
                if missing:
                    raise CardError(f"{path} lacks {', '.join(missing)}")
                cards.add(row["device"], row["process"], row["temp_c"], row["w_um"],
                          Params.from_dict({name: values[name] for name in names}))
        return cards
