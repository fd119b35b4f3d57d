"""Fitted cards by device, corner and width"""

from __future__ import annotations

from pathlib import Path

from leantrace.devices import model

Key = tuple[str, str, float]


class CardError(KeyError):
    """A card that was asked for but never fitted or written."""

    def __str__(self) -> str:
        return str(self.args[0])


class CardSet:
    def __init__(self) -> None:
        self._cards: dict[Key, model.Card] = {}

    def __len__(self) -> int:
        return len(self._cards)

    def add(self, device: str, process: str, width: float, card: model.Card) -> None:
        self._cards[(device, process, float(width))] = card

    def card(self, device: str, process: str, width: float) -> model.Card:
        key = (device, process, float(width))
        if key not in self._cards:
            raise CardError(f"no card for {device} at {process}, W = {width:g} um")
        return self._cards[key]

    def lookup(self, device: str, process: str, temp: float, width: float) -> model.Card:
        """The card that serves a device at a temperature; it refuses one outside its range."""
        card = self.card(device, process, width)
        low, high = model.RANGE_C
        if not low <= temp <= high:
            raise model.TemperatureError(f"temperature {temp:g} C lies outside the card's {low:g} to {high:g} C")
        return card

    @classmethod
    def from_csvs(cls, folder: Path) -> CardSet:
        """Read the cards that lean-trace devices wrote, the table's and the cells' widths."""
        # pandas takes half a second to import, and the benches read no CSV
        import pandas as pd

        cards = cls()
        paths = sorted(folder.glob("*.csv")) + sorted(folder.glob("cells/*.csv"))
        if not paths:
            raise CardError(f"no device CSV in {folder}; run lean-trace devices first")
        for path in paths:
            frame = pd.read_csv(path)
            for row in frame.to_dict("records"):
                try:
                    card = model.Card.from_dict(row)
                except ValueError as error:
                    raise CardError(f"{path}: {error}") from None
                cards.add(row["device"], row["process"], row["w_um"], card)
        return cards
