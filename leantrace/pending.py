"""Pending list rows"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

PENDING = Path("signoff/pending")
ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")


class PendingError(ValueError):
    """A pending list that cannot be read or does not hold true."""


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path: Path = PENDING) -> list[Row]:
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        match = ROW.match(text)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {text!r}")
        rows.append(Row(match["key"], match["reason"], number))
    return rows


def left_out_parts(rows: list[Row], kind: str = "devices") -> dict[tuple[str, str, float, float], Row]:
    """Rows left-out:KIND/DEVICE/PROCESS/TEMP (the 1.0 um table width) or
    left-out:KIND/DEVICE/PROCESS/TEMP/wWIDTH, keyed by (device, process, temp, width). KIND is
    devices for the table and law for the temperature law."""
    parts = {}
    prefix = f"left-out:{kind}/"
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        fields = row.key.removeprefix(prefix).split("/")
        if len(fields) not in (3, 4) or (len(fields) == 4 and not fields[3].startswith("w")):
            raise PendingError(f"line {row.line}: expected {prefix}DEVICE/PROCESS/TEMP "
                               f"or .../TEMP/wWIDTH, got {row.key}")
        device, process, temp = fields[:3]
        try:
            value = float(temp)
            width = float(fields[3][1:]) if len(fields) == 4 else 1.0
        except ValueError:
            raise PendingError(f"line {row.line}: temperature or width in {row.key} is not a number") from None
        parts[(device, process, value, width)] = row
    return parts


def left_out_devices(rows: list[Row]) -> dict[tuple[str, str, float, float], Row]:
    return left_out_parts(rows, "devices")


def left_out_law(rows: list[Row]) -> dict[tuple[str, str, float, float], Row]:
    return left_out_parts(rows, "law")


def left_out_ring(rows: list[Row]) -> dict[tuple[str, float, float], Row]:
    """Rows left-out:ring/CORNER/VDD/TEMP, keyed by (corner, vdd, temp)."""
    points = {}
    for row in rows:
        if not row.key.startswith("left-out:ring/"):
            continue
        fields = row.key.removeprefix("left-out:ring/").split("/")
        if len(fields) != 3:
            raise PendingError(f"line {row.line}: expected left-out:ring/CORNER/VDD/TEMP, got {row.key}")
        try:
            points[(fields[0], round(float(fields[1]), 3), float(fields[2]))] = row
        except ValueError:
            raise PendingError(f"line {row.line}: supply or temperature in {row.key} is not a number") from None
    return points


def accuracy_rows(paths: list[Path]) -> set[str]:
    """Names of the binding [[spec]] rows in the limits files; stretch rows gate nothing."""
    from leantrace import limits

    names = set()
    for path in paths:
        try:
            rows = limits.specs(path)
        except limits.LimitsError as error:
            raise PendingError(str(error)) from None
        for spec in rows:
            if "name" not in spec:
                raise PendingError(f"{path}: a [[spec]] row has no name")
            if not spec.get("stretch", False):
                names.add(spec["name"])
    if not names:
        raise PendingError("the limits files hold no binding row")
    return names


def rows_naming(rows: list[Row], names: set[str]) -> list[Row]:
    """Pending rows whose key names one of the rows."""
    hits = []
    for row in rows:
        words = set(re.split(r"[:/*\s]+", row.key))
        if words & names:
            hits.append(row)
    return hits


def main(argv: list[str] | None = None) -> int:
    import sys

    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else PENDING
    limits = sorted(Path("signoff").glob("*.toml"))
    try:
        rows = read(path)
        names = accuracy_rows(limits)
    except PendingError as error:
        print(f"pending: FAIL: {error}", file=sys.stderr)
        return 1
    hits = rows_naming(rows, names)
    for row in hits:
        print(f"pending: FAIL: line {row.line} names the accuracy row in {row.key}; "
              "an accuracy gate is never pending", file=sys.stderr)
    if hits:
        return 1
    print(f"pending: {len(rows)} rows, none names one of the {len(names)} accuracy rows", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
