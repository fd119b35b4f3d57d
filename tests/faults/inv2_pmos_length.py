"""Deliberate test bug: inv_2 with its PMOS length doubled

This is a deliberate test bug, planted by signoff as the fault inv2-pmos-length. It doubles the
length of every pfet in build/cells/sky130_fd_sc_hd__inv_2.spice, the copy of the kit netlist that
the wire reference decks inline. The driver model reads the kit's own netlist, so it keeps the
fitted length, and the pi-model wire error must fail.
"""

import re
import sys
from pathlib import Path

from leantrace import cells
from leantrace.drivers import cellnet

CELL = "sky130_fd_sc_hd__inv_2"


def lengthen(text: str) -> tuple[str, int]:
    """The netlist with each pfet's l= doubled, and the number of lines changed."""
    changed = 0
    lines = []
    for line in text.splitlines():
        if "pfet" in line and not line.lstrip().startswith("*"):
            match = re.search(r"\bl=(\S+)", line)
            if match:
                doubled = 2 * cellnet.value(match.group(1))
                line = line[:match.start(1)] + f"{doubled / 1e-6:g}u" + line[match.end(1):]
                changed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", changed


def main() -> int:
    # write the build copy from the kit if it is not there yet, then damage it
    cells.netlist(CELL, Path("build").resolve())
    path = Path("build/cells") / f"{CELL}.spice"
    text, changed = lengthen(path.read_text())
    if changed == 0:
        print(f"inv2-pmos-length: no pfet line in {path}", file=sys.stderr)
        return 1
    path.write_text(text)
    print(f"inv2-pmos-length: doubled the length of {changed} pfets in {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
