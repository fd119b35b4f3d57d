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
from leantrace.devices import cards, catalog, characterise, fit, sweeps, table

LAW_PROCESS = "tt"
HELD_OUT_TEMPS = (70, 125)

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


def _sweep(condition: sweeps.Condition) -> characterise.DeckRun:
    start = time.monotonic()
    instances, cached = characterise.sweep(condition)
    parts = [characterise.Part(condition, points.width, None, points) for points in instances]
    return characterise.DeckRun(condition, parts, time.monotonic() - start, cached)


def _law_conditions(conditions: list[sweeps.Condition]) -> list[sweeps.Condition]:
    """Held-out temperatures at tt, for devices whose four tt fits are in the run."""
    held = []
    for device in dict.fromkeys(c.device for c in conditions):
        temps = {c.temp for c in conditions if c.device == device and c.process == LAW_PROCESS}
        if set(catalog.TEMPERATURES) <= temps:
            held += [sweeps.Condition(device, LAW_PROCESS, temp) for temp in HELD_OUT_TEMPS]
    return held


def devices(args) -> int:
    try:
        conditions = _conditions(args)
    except (catalog.DeviceError, spice.SpiceError) as error:
        _progress(f"lean-trace: {error}")
        return 2
    bounds = characterise.Limits.from_spec()
    left_out = pending.left_out_devices(pending.read())

    # hash the model files once, before the workers fork and inherit it
    spice.provenance()

    # run and fit every deck, and sweep the held-out temperatures
    law_conditions = [] if args.sample else _law_conditions(conditions)
    runs: list[characterise.DeckRun] = []
    held_runs: list[characterise.DeckRun] = []
    failures: list[str] = []
    total = len(conditions) + len(law_conditions)
    start = time.monotonic()
    _progress(f"lean-trace devices: {total} decks on {args.jobs} workers")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(_characterise, c): c for c in conditions}
        futures.update({pool.submit(_sweep, c): c for c in law_conditions})
        for done, future in enumerate(as_completed(futures), start=1):
            condition = futures[future]
            try:
                run = future.result()
            except Exception as error:
                failures.append(f"{condition.label}: {error}")
                _progress(f"[{done}/{total}] {condition.label} FAILED: {error}")
                continue
            cached = " cached" if run.cached else ""
            if run.parts[0].result is None:
                held_runs.append(run)
                _progress(f"[{done}/{total}] {condition.label} {run.seconds:.1f} s{cached}, held-out temperature")
                continue
            runs.append(run)
            worst = max(run.parts, key=lambda p: p.result.current_error_pct)
            _progress(f"[{done}/{total}] {condition.label} {run.seconds:.1f} s{cached}, worst current error "
                      f"{worst.result.current_error_pct:.2f}% ({worst.width:g} um)")

    # judge the temperature law at the held-out temperatures
    parts = [part for run in runs for part in run.parts]
    found = characterise.card_set(parts)
    law_parts = []
    for run in sorted(held_runs, key=lambda r: (r.condition.device.name, r.condition.temp)):
        for part in run.parts:
            try:
                card = found.at(part.condition.device.name, LAW_PROCESS, part.condition.temp, part.width)
            except cards.CardError as error:
                failures.append(f"{part.label}: {error}")
                continue
            result = fit.judge(card, part.points, part.condition.temp)
            law_parts.append(characterise.Part(part.condition, part.width, result, part.points))
            _progress(f"law at {part.label}: current error {result.current_error_pct:.2f}%, "
                      f"IOFF error {result.ioff_error_decades:.3f} decade")

    # write outputs of what ran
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
        laws = table.laws(found, parts) if law_parts else []
        table.write_report(parts, bounds, set(left_out), report, command, date, spice.provenance(),
                           laws, law_parts)
        _progress(f"wrote {report}")

    # name the misses
    for part in sorted((p for p in parts if not p.meets(bounds)), key=lambda p: p.key):
        listed = "listed" if part.key in left_out else "NOT LISTED"
        _progress(f"left out {part.label}: current error {part.result.current_error_pct:.2f}%, "
                  f"IOFF error {part.result.ioff_error_decades:.3f} decade ({listed})")
        if part.key not in left_out:
            _progress(f"  add to signoff/pending: {part.pending_row(bounds)}")
    _progress(f"lean-trace devices: {len(runs) + len(held_runs)} of {total} decks in "
              f"{time.monotonic() - start:.0f} s")
    if failures:
        for failure in failures:
            _progress(f"failed: {failure}")
        return 1
    return 0


def _ring_point(args):
    from leantrace.ring import flow

    found, stage_caps, process, vdd, temp = args
    start = time.monotonic()
    result = flow.point(found, process, vdd, temp, stage_caps=stage_caps)
    return result, time.monotonic() - start


def _ring_caps(args):
    from leantrace.ring import capacitance

    process, temp, vdds = args
    return (process, temp), capacitance.measure(process, temp, vdds)


def _ring_cards(process):
    from leantrace.ring import flow

    return process, flow.fit_cards(process)


def ring(args) -> int:
    from leantrace import limits
    from leantrace.ring import closedform, flow, predict
    from leantrace.ring import report as ring_report

    processes = [spice.check_process(p) for p in (args.process or flow.PROCESSES)]
    vdds = sorted(args.vdd or flow.SUPPLIES)
    temps = sorted(args.temp or flow.TEMPS)
    for temp in temps:
        if not flow.TEMPS[0] <= temp <= flow.TEMPS[-1]:
            _progress(f"lean-trace: temperature {temp:g} C lies outside {flow.TEMPS[0]} to {flow.TEMPS[-1]} C")
            return 2
    limit = limits.spec_max("ring_period_error", Path("signoff/ring.limits.toml"))
    left_out = {f"{c}/{v:g}/{t:g}" for c, v, t in pending.left_out_ring(pending.read())}
    start = time.monotonic()
    points = [(c, v, t) for c in processes for v in vdds for t in temps]
    _progress(f"lean-trace ring: {len(points)} points on {args.jobs} workers")

    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        # cards at the fit temperatures, and stage capacitances
        found = dict(pool.map(_ring_cards, processes))
        _progress(f"fitted the cards of {', '.join(processes)} in {time.monotonic() - start:.0f} s")
        stage_caps = dict(pool.map(_ring_caps, [(c, t, vdds) for c in processes for t in temps]))
        _progress(f"measured the stage capacitances in {time.monotonic() - start:.0f} s")

        # one ring a worker; each takes about the same time, because its step is a share of its period
        futures = {pool.submit(_ring_point, (found[c], stage_caps[(c, t)][v], c, v, t)): (c, v, t)
                   for c, v, t in points}
        results, failures = [], []
        for done, future in enumerate(as_completed(futures), start=1):
            c, v, t = futures[future]
            try:
                result, seconds = future.result()
            except Exception as error:
                failures.append(f"{c}/{v:g}/{t:g}: {error}")
                _progress(f"[{done}/{len(points)}] {c}/{v:g}/{t:g} FAILED: {error}")
                continue
            results.append(result)
            _progress(f"[{done}/{len(points)}] {result.label} {seconds:.0f} s: ngspice "
                      f"{result.measured_s * 1e9:.3f} ns, predicted {result.predicted_s * 1e9:.3f} ns, "
                      f"error {result.error_pct:.2f}%")

    # grid order, so the report does not follow completion order
    results.sort(key=lambda r: (r.process, r.vdd, r.temp))

    # closed forms for the comparison only
    fo4 = {}
    for r in results:
        caps = stage_caps[(r.process, r.temp)][r.vdd]["inv_1"]
        n_card = predict.card(found[r.process], predict.NFET, r.process, r.temp, predict.NFET_WIDTH)
        p_card = predict.card(found[r.process], predict.PFET, r.process, r.temp, predict.PFET_WIDTH)
        fo4[(r.process, r.vdd, r.temp)] = closedform.fo4_delays(
            caps.load + predict.FANOUT * caps.input, caps.miller, r.vdd,
            closedform.device(n_card, r.vdd, r.temp), closedform.device(p_card, r.vdd, r.temp))

    # write what ran
    if results:
        out = Path(args.out) if args.out else None
        data_folder = (out or Path("results")) / "ring"
        report_path = (out / "ring.md") if out else Path("reports/ring.md")
        data = ring_report.frame(results)
        data_folder.mkdir(parents=True, exist_ok=True)
        data.to_csv(data_folder / "ring.csv", index=False, float_format="%.6g")
        _progress(f"wrote {data_folder / 'ring.csv'}")
        for path in ring_report.write_plots(data, data_folder):
            _progress(f"wrote {path}")
        command = "lean-trace " + " ".join(shlex.quote(a) for a in args.argv)
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        ring_report.write_report(results, data, limit, report_path, command, date, spice.provenance(),
                                 fo4, left_out)
        _progress(f"wrote {report_path}")

    # name the misses; a full-grid run passes only with none
    misses = flow.misses(results, limit)
    for r in misses:
        listed = "listed" if r.label in left_out else "NOT LISTED"
        _progress(f"miss {r.label}: period error {r.error_pct:.2f}% (limit {limit:g}%, {listed})")
    _progress(f"lean-trace ring: {len(results)} of {len(points)} points in {time.monotonic() - start:.0f} s, "
              f"{len(misses)} above {limit:g}%")
    for failure in failures:
        _progress(f"failed: {failure}")
    return 1 if failures or misses else 0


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
    loop = commands.add_parser("ring", help="measure and predict the process-identifier ring")
    loop.add_argument("--process", action="append", help="process corner: tt, ss or ff (repeatable)")
    loop.add_argument("--vdd", action="append", type=float, help="supply in V (repeatable)")
    loop.add_argument("--temp", action="append", type=float, help="temperature in C (repeatable)")
    loop.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice workers")
    loop.add_argument("--out", help="folder for the CSV, plots and report")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    args.argv = argv
    if args.command == "devices":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        if args.sample and (args.device or args.process or args.temp):
            parser.error("--sample fixes the devices, processes and temperatures")
        return devices(args)
    if args.command == "ring":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        return ring(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
