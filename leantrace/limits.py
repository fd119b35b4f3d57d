"""Specification limits"""

from __future__ import annotations

import tomllib
from pathlib import Path

LIMITS = Path("signoff/lean-trace.limits.toml")


class LimitsError(ValueError):
    """A limits file that is missing or lacks a row."""


def spec_max(row: str, path: Path = LIMITS) -> float:
    """The max of a [[spec]] row, read from the locked limits file."""
    if not path.is_file():
        raise LimitsError(f"no limits file at {path}; run from the project root")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from None
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            if "max" not in spec:
                raise LimitsError(f"{path}: row {row} has no max")
            return float(spec["max"])
    raise LimitsError(f"{path}: no [[spec]] row named {row}")
