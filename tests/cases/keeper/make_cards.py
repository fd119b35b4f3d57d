"""Keeper test cards"""

# Writes cards_ff.json, the cards the keeper tests read, from lean-trace's own fits:
#   .venv/bin/python tests/cases/keeper/make_cards.py

import json
import sys
from pathlib import Path

from leantrace.drivers import drive

PROCESS = "ff"
WANTED = {("pfet_01v8_hvt", 0.55), ("pfet_01v8_hvt", 0.75), ("pfet_01v8_hvt", 0.999), ("pfet_01v8_hvt", 1.0),
          ("pfet_01v8_hvt", 2.0), ("nfet_01v8_lvt", 1.0)}


def main() -> int:
    # fit or read each card
    found = drive.fit_cards(PROCESS, WANTED)
    cards = [{"device": name, "process": PROCESS, "width": width, "card": found.card(name, PROCESS, width).as_dict()}
             for name, width in sorted(WANTED)]

    # write beside this script
    path = Path(__file__).with_name("cards_ff.json")
    text = {"generated_by": "tests/cases/keeper/make_cards.py", "cards": cards}
    path.write_text(json.dumps(text, indent=1) + "\n")
    print(f"wrote {path} with {len(cards)} cards", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
