"""lean-trace command"""

from __future__ import annotations

import argparse
import datetime
import os
import shlex
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from leantrace import pending, spice
from leantrace.devices import catalog, characterise, sweeps, table

SAMPLES = {
    "ci": {
        "devices": catalog.BUILT,
        "conditions": (("tt", 27), ("ss", 150), ("ff", -40)),
    },
}


def _progress(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def _conditions(args) -> list[sweeps.Condition]:
    if args.sample:
        sample = SAMPLES[args.sample]
        devices = [catalog.built(name) for name in sample["devices"]]
        return [sweeps.Condition(device, process, temp)
                for device in devices for process, temp in sample["conditions"]]
    devices = [catalog.built(name) for name in (args.device or catalog.BUILT)]
    processes = [spice.check_process(p) for p in (args.process or catalog.PROCESSES)]
    temps = args.temp or list(catalog.TEMPERATURES)
    low, high = min(catalog.TEMPERATURES), max(catalog.TEMPERATURES)
    for temp in temps:
        if not low <= temp <= high:
            raise catalog.DeviceError(f"temperature {temp:g} C lies outside the table's {low} to {high} C")
    return [sweeps.Condition(d, p, t) for d in devices for p in processes for t in temps]


def _characterise(condition: sweeps.Condition) -> characterise.DeckRun:
    return characterise.characterise(condition)


def devices(args) -> int:
    try:
        conditions = _conditions(args)
    except (catalog.DeviceError, spice.SpiceError) as error:
        _progress(f"lean-trace: {error}")
        return 2
    bounds = characterise.Limits.from_spec()
    left_out = pending.left_out_devices(pending.read())
    spice.provenance()

    # run and fit every deck
    runs: list[characterise.DeckRun] = []
    failures: list[str] = []
    total = len(conditions)
    start = time.monotonic()
    _progress(f"lean-trace devices: {total} decks on {args.jobs} workers")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(_characterise, c): c for c in conditions}
        for done, future in enumerate(as_completed(futures), start=1):
            condition = futures[future]
            try:
                run = future.result()
            except Exception as error:
                failures.append(f"{condition.label}: {error}")
                _progress(f"[{done}/{total}] {condition.label} FAILED: {error}")
                continue
            runs.append(run)
            worst = max(run.parts, key=lambda p: p.result.current_error_pct)
            _progress(f"[{done}/{total}] {condition.label} {run.seconds:.1f} s"
                      f"{' cached' if run.cached else ''}, worst current error "
                      f"{worst.result.current_error_pct:.2f}% ({worst.width:g} um)")

    # write outputs of what ran
    parts = [part for run in runs for part in run.parts]
    out = Path(args.out) if args.out else None
    data = (out or Path("results")) / "devices"
    report = (out / "device_table.md") if out else Path("reports/device_table.md")
    if parts:
        for path in table.write_csvs(parts, bounds, data):
            _progress(f"wrote {path}")
        for path in table.write_cell_width_csvs(parts, bounds, data / "cells"):
            _progress(f"wrote {path}")
        for path in table.write_histograms(parts, bounds, data):
            _progress(f"wrote {path}")
        command = "lean-trace " + " ".join(shlex.quote(a) for a in args.argv)
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        table.write_report(parts, bounds, set(left_out), report, command, date, spice.provenance())
        _progress(f"wrote {report}")

    # name the misses
    for part in sorted((p for p in parts if not p.meets(bounds)), key=lambda p: p.key):
        listed = "listed" if part.key in left_out else f"NOT LISTED: add {part.pending_key}"
        _progress(f"left out {part.label}: current error {part.result.current_error_pct:.2f}%, "
                  f"IOFF error {part.result.ioff_error_decades:.3f} decade ({listed})")
    _progress(f"lean-trace devices: {len(runs)} of {total} decks in {time.monotonic() - start:.0f} s")
    if failures:
        for failure in failures:
            _progress(f"failed: {failure}")
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="lean-trace", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("devices", help="sweep, fit and tabulate the devices")
    sweep.add_argument("--device", action="append", help="device name, e.g. nfet_01v8 (repeatable)")
    sweep.add_argument("--process", action="append", help="process corner: tt, ss or ff (repeatable)")
    sweep.add_argument("--temp", action="append", type=float, help="temperature in C (repeatable)")
    sweep.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice workers")
    sweep.add_argument("--sample", choices=sorted(SAMPLES), help="a fixed sample of conditions")
    sweep.add_argument("--out", help="folder for CSVs, histograms and the report")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    args.argv = argv
    if args.command == "devices":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        if args.sample and (args.device or args.process or args.temp):
            parser.error("--sample fixes the devices, processes and temperatures")
        return devices(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
