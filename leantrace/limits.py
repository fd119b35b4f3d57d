"""Specification limits"""

from __future__ import annotations

import tomllib
from pathlib import Path

LIMITS = Path("signoff/lean-trace.limits.toml")


class LimitsError(ValueError):
    """A limits file that is missing or lacks a row."""


def specs(path: Path) -> list[dict]:
    """The [[spec]] rows of a configuration or limits file."""
    if not path.is_file():
        raise LimitsError(f"no limits file at {path}; run from the project root")
    try:
        return tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from None


def spec_max(row: str, path: Path = LIMITS) -> float:
    """The max of a [[spec]] row, read from the locked limits file."""
    for spec in specs(path):
        if spec.get("name") == row:
            if "max" not in spec:
                raise LimitsError(f"{path}: row {row} has no max")
            return float(spec["max"])
    raise LimitsError(f"{path}: no [[spec]] row named {row}")
