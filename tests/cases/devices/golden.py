"""Golden device deck"""

import sys
from pathlib import Path

from leantrace import spice
from leantrace.devices import catalog, sweeps

GOLDEN = Path(__file__).with_name("nfet_01v8_tt_27.sp")
CONDITION = sweeps.Condition(catalog.lookup("nfet_01v8"), "tt", 27)


def masked(text: str) -> str:
    """The deck with its provenance line and the kit's path masked, which differ by machine."""
    lines = text.splitlines()
    if len(lines) < 2 or not lines[1].startswith("* ngspice-"):
        raise ValueError("the deck's second line is not its provenance line")
    lines[1] = f"* provenance masked; written by tests/cases/devices/{Path(__file__).name}"
    return "\n".join(lines).replace(str(spice.pdk_root()), "$PDK_ROOT") + "\n"


def rendered() -> str:
    return masked(sweeps.deck(CONDITION).text)


if __name__ == "__main__":
    GOLDEN.write_text(rendered())
    print(f"wrote {GOLDEN}", file=sys.stderr)
