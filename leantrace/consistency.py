"""Consistency of written outputs"""

from __future__ import annotations

import sys
from pathlib import Path

import pandas as pd

from leantrace import pending

REPORT = Path("reports/device_table.md")
WIRES = Path("reports/wires.md")
DOMINO = Path("reports/domino.md")
KEEPER = Path("reports/keeper.md")
KEEPER_TABLES = {
    "| Sized at | Fan-in | Pulldown | VDIN |": (0, 1, 2),
    "| Condition | Sized at | Fan-in | Pulldown | Keeper |": (0, 1, 2, 3),
    "| Condition | Fan-in | Pulldown | Noise | VDIN |": (0, 1, 2, 3),
    "| Rank | Corner | VDIN |": (1,),
}
DOMINO_TABLES = {
    "| Fan-in | Pulldown | Condition | Keeper sized at |": (0, 1, 2),
    "| Fan-in | Pulldown | Condition | Model, normalised |": (0, 1, 2),
}

# wire report tables: the start of each header line, and the columns that name a row
WIRE_TABLES = {
    "| Tree | Length (um) | Figure |": (0, 1, 2),
    "| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Arc delay": (0, 1, 2, 3, 4, 8),
    "| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Sink | ngspice pin": (0, 1, 2, 3, 4, 5),
    "| Corner | Temp (C) | Length (um) |": (0, 1, 2),
    "| Corner | Temp (C) | Driver |": (0, 1, 2),
}


class ConsistencyError(RuntimeError):
    """Written outputs that disagree with the pending list or the committed report."""


def check_left_out(folder: Path, rows: list[pending.Row]) -> int:
    """No CSV in folder holds a part that a left-out row names. Returns the CSVs read."""
    left_out = pending.left_out_devices(rows)
    csvs = sorted(folder.glob("*.csv")) + sorted(folder.glob("cells/*.csv"))
    if not csvs:
        raise ConsistencyError(f"no device CSV in {folder}")
    for path in csvs:
        try:
            frame = pd.read_csv(path)
        except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
            raise ConsistencyError(f"{path}: unreadable ({error})") from None
        needed = {"device", "process", "temp_c"}
        if not needed <= set(frame.columns):
            raise ConsistencyError(f"{path}: lacks columns {sorted(needed - set(frame.columns))}")
        widths = frame["w_um"] if "w_um" in frame.columns else [1.0] * len(frame)
        for record, width in zip(frame.itertuples(), widths):
            key = (str(record.device), str(record.process), float(record.temp_c), float(width))
            if key in left_out:
                raise ConsistencyError(f"{path} holds {'/'.join(map(str, key))}, which "
                                       f"signoff/pending line {left_out[key].line} leaves out")
    return len(csvs)


def table_rows(path: Path) -> dict[tuple[str, ...], str]:
    """Rows of the device table, keyed by device, process and temperature."""
    return keyed_rows(path, "| Device | Process | Temp", (0, 1, 2))


def check_report(sample: Path, committed: Path = REPORT) -> int:
    """Each row of the sample report equals the committed report's row. Returns rows compared."""
    fresh = table_rows(sample)
    kept = table_rows(committed)
    for key, line in fresh.items():
        if key not in kept:
            raise ConsistencyError(f"{committed} has no row for {'/'.join(key)}")
        if kept[key] != line:
            raise ConsistencyError(f"row {'/'.join(key)} differs:\n  {committed}: {kept[key]}\n"
                                   f"  {sample}: {line}")
    return len(fresh)


def keyed_rows(path: Path, header: str, key: tuple[int, ...]) -> dict[tuple[str, ...], str]:
    """Rows of the table whose header line starts with header, keyed by the given columns."""
    if not path.is_file():
        raise ConsistencyError(f"no report at {path}")
    rows = {}
    in_table = False
    for line in path.read_text().splitlines():
        if line.startswith(header):
            in_table = True
            continue
        if in_table and line.startswith("|---"):
            continue
        if in_table and line.startswith("|"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[tuple(cells[k] for k in key)] = line
            continue
        in_table = False
    if not rows:
        raise ConsistencyError(f"{path} holds no table rows under {header!r}")
    return rows


def compare_tables(sample: Path, committed: Path, tables: dict[str, tuple[int, ...]]) -> int:
    """Each row of the sample's tables equals the committed report's row, the tables given by the
    start of their header line and the columns that name a row. Returns rows compared."""
    compared = 0
    for header, key in tables.items():
        fresh = keyed_rows(sample, header, key)
        kept = keyed_rows(committed, header, key)
        for name, line in fresh.items():
            if name not in kept:
                raise ConsistencyError(f"{committed} has no row for {'/'.join(name)}")
            if kept[name] != line:
                raise ConsistencyError(f"row {'/'.join(name)} differs:\n  {committed}: {kept[name]}\n  {sample}: {line}")
            compared += 1
    return compared


def check_wires(sample: Path, committed: Path = WIRES) -> int:
    """Each row of the sample's wire tables equals the committed report's row. Returns rows compared."""
    return compare_tables(sample, committed, WIRE_TABLES)


def check_domino(sample: Path, committed: Path = DOMINO) -> int:
    """Each gate of the sample's domino tables equals the committed report's row. Returns rows compared."""
    return compare_tables(sample, committed, DOMINO_TABLES)


def check_keeper(sample: Path, committed: Path = KEEPER) -> int:
    """Each gate and case of the sample's keeper tables equals the committed report's row. Returns rows compared."""
    return compare_tables(sample, committed, KEEPER_TABLES)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m leantrace.consistency OUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[0])
    try:
        count = check_left_out(out / "devices", pending.read())
        print(f"consistency: {count} CSVs hold no left-out part", file=sys.stderr)
        rows = check_report(out / "device_table.md")
        print(f"consistency: {rows} sample rows equal reports/device_table.md", file=sys.stderr)
        rows = check_wires(out / "wires.md")
        print(f"consistency: {rows} sample rows equal reports/wires.md", file=sys.stderr)
        rows = check_domino(out / "domino.md")
        print(f"consistency: {rows} sample rows equal reports/domino.md", file=sys.stderr)
        rows = check_keeper(out / "keeper.md")
        print(f"consistency: {rows} sample rows equal reports/keeper.md", file=sys.stderr)
    except (ConsistencyError, pending.PendingError) as error:
        print(f"consistency: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
