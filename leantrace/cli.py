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
from leantrace.devices import cards, catalog, characterise, fit, model, sweeps, table

SAMPLES = {
    "ci": {
        "devices": catalog.BUILT,
        "conditions": (("tt", 27), ("ss", 150), ("ff", -40)),
    },
}


def _progress(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def _judged(args) -> list[sweeps.Condition]:
    """The conditions whose parts are judged: the sample's, or every device, process and
    temperature asked for (the fit and law temperatures by default)."""
    if args.sample:
        sample = SAMPLES[args.sample]
        devices = [catalog.built(name) for name in sample["devices"]]
        return [sweeps.Condition(device, process, temp)
                for device in devices for process, temp in sample["conditions"]]
    devices = [catalog.built(name) for name in (args.device or catalog.BUILT)]
    processes = [spice.check_process(p) for p in (args.process or catalog.PROCESSES)]
    temps = args.temp or list(catalog.FIT_TEMPERATURES + catalog.LAW_TEMPERATURES)
    low, high = model.RANGE_C
    for temp in temps:
        if not low <= temp <= high:
            raise catalog.DeviceError(f"temperature {temp:g} C lies outside the cards' {low:g} to {high:g} C")
    return [sweeps.Condition(d, p, t) for d in devices for p in processes for t in temps]


def _sweep(condition: sweeps.Condition):
    start = time.monotonic()
    instances, cached = characterise.sweep(condition)
    return condition, instances, cached, time.monotonic() - start


def _fit(job):
    device, process, instances, seed = job
    return characterise.fit_card(device, process, instances, seed)


def devices(args) -> int:
    try:
        judged = _judged(args)
        bounds = characterise.Bounds.from_spec()
        law_bounds = characterise.Bounds.from_spec(law=True)
        rows = pending.read()
        left_out = pending.left_out_devices(rows)
        law_left_out = pending.left_out_law(rows)
    except (catalog.DeviceError, spice.SpiceError, pending.PendingError, ValueError) as error:
        _progress(f"lean-trace: {error}")
        return 2
    seed = args.held_out_seed

    # hash the model files once, before the workers fork and inherit it
    try:
        spice.pdk_root()
        spice.provenance()
    except spice.SpiceError as error:
        _progress(f"lean-trace: {error}")
        return 2

    # every deck: the judged conditions and the fit temperatures of their corners
    corners = sorted({(c.device.name, c.process) for c in judged})
    fit_conditions = [sweeps.Condition(catalog.lookup(d), p, t) for d, p in corners for t in catalog.FIT_TEMPERATURES]
    conditions = list(dict.fromkeys(fit_conditions + judged))
    start = time.monotonic()
    swept: dict[tuple[str, str, float], list[sweeps.Points]] = {}
    failures: list[str] = []
    _progress(f"lean-trace devices: {len(conditions)} decks on {args.jobs} workers, held-out seed {seed}")
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(_sweep, c) for c in conditions]
        for done, future in enumerate(as_completed(futures), start=1):
            try:
                condition, instances, cached, seconds = future.result()
            except Exception as error:
                failures.append(str(error))
                _progress(f"[{done}/{len(conditions)}] FAILED: {error}")
                continue
            swept[(condition.device.name, condition.process, float(condition.temp))] = instances
            _progress(f"[{done}/{len(conditions)}] {condition.label} {seconds:.1f} s{' cached' if cached else ''}")

        # one card a device, corner and width
        jobs = []
        for device_name, process in corners:
            device = catalog.lookup(device_name)
            keys = [(device_name, process, float(t)) for t in catalog.FIT_TEMPERATURES]
            if not all(key in swept for key in keys):
                failures.append(f"{device_name}/{process}: a fit temperature's deck failed, no card")
                continue
            for position, width in enumerate(device.widths):
                instances = {key[2]: swept[key][position] for key in keys}
                jobs.append((device, process, instances, seed))
        found = cards.CardSet()
        futures = {pool.submit(_fit, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            device, process, instances, _ = futures[future]
            try:
                fitted = future.result()
            except Exception as error:
                failures.append(str(error))
                _progress(f"[card {done}/{len(jobs)}] FAILED: {error}")
                continue
            found.add(fitted.device, fitted.process, fitted.width, fitted.card)
            how = "from the cache" if fitted.cached else f"fitted in {fitted.seconds:.0f} s"
            _progress(f"[card {done}/{len(jobs)}] {fitted.device}/{fitted.process} w={fitted.width:g} {how}")

    # judge every part asked for
    parts: list[characterise.Part] = []
    for condition in judged:
        key = (condition.device.name, condition.process, float(condition.temp))
        for points in swept.get(key, []):
            try:
                card = found.lookup(condition.device.name, condition.process, condition.temp, points.width)
                part = characterise.judge(condition, points, card, seed)
            except (cards.CardError, model.TemperatureError, characterise.FitFailed) as error:
                failures.append(f"{condition.label} w={points.width:g}: {error}")
                continue
            parts.append(part)
            limit = law_bounds if part.is_law else bounds
            _progress(f"{'law ' if part.is_law else ''}{part.label}: current error "
                      f"{part.result.current_error_pct:.2f}% (quarter {part.result.quarter_current_pct:.2f}%, "
                      f"curves {part.result.curve_current_pct:.2f}%), IOFF error "
                      f"{part.result.ioff_error_decades:.3f} decade{'' if part.meets(limit) else ', MISSES'}")

    # write outputs of what ran; another seed writes beside the committed results
    out = Path(args.out) if args.out else (Path("results") / f"seed-{seed}" if seed != fit.SEED else None)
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
        table.write_report(parts, bounds, law_bounds, set(left_out), set(law_left_out), found, report,
                           command, date, spice.provenance(), seed)
        _progress(f"wrote {report}")

    # name the misses
    for part in sorted(parts, key=lambda p: (p.is_law, p.key)):
        limit, listed_parts = (law_bounds, law_left_out) if part.is_law else (bounds, left_out)
        if part.meets(limit):
            continue
        listed = "listed" if part.key in listed_parts else "NOT LISTED"
        _progress(f"left out {part.label}: current error {part.result.current_error_pct:.2f}%, "
                  f"IOFF error {part.result.ioff_error_decades:.3f} decade ({listed})")
        if part.key not in listed_parts and seed == fit.SEED:
            _progress(f"  add to signoff/pending: {part.pending_row(limit)}")
        if part.is_law and table.ring_points_of(part):
            _progress(f"  ring points on this law interval: {', '.join(table.ring_points_of(part))}")
    _progress(f"lean-trace devices: {len(swept)} of {len(conditions)} decks and {len(found)} of {len(jobs)} cards "
              f"in {time.monotonic() - start:.0f} s")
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
    sweep.add_argument("--held-out-seed", type=int, default=fit.SEED,
                       help=f"seed of the held-out quarter (default {fit.SEED}); another seed gates nothing "
                            "and writes to results/seed-N unless --out is given")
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
