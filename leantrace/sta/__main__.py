"""OpenSTA command"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from leantrace import spice
from leantrace.sta import check, liberty
from leantrace.sta.runner import StaError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m leantrace.sta", description="OpenSTA checks of lean-trace's files")
    commands = parser.add_subparsers(dest="command", required=True)
    spefs = commands.add_parser("check", help="read SPEF files into sta and fail on any warning")
    spefs.add_argument("spef", type=Path, nargs="+")
    args = parser.parse_args(argv)

    try:
        checked = check.check(args.spef)
    except (StaError, liberty.LibertyError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sta read {len(checked)} SPEF files with no warning", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
