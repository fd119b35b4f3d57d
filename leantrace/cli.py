"""lean-trace command"""

from __future__ import annotations

import argparse
import datetime
import os
import shlex
import sys
import time
from pathlib import Path

from leantrace import pending, spice
from leantrace.devices import catalog, characterise, fit, model, sweeps

SAMPLES = {
    "ci": {
        "devices": catalog.BUILT,
        "conditions": (("tt", 27), ("ss", 150), ("ff", -40)),
    },
}


def _progress(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def _stamp(args) -> tuple[str, str]:
    """The command line as typed and the time, for a report's first lines."""
    command = "lean-trace " + " ".join(shlex.quote(a) for a in args.argv)
    return command, datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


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


def devices(args) -> int:
    from leantrace.devices import run as device_run
    from leantrace.ring import flow as ring_flow

    try:
        judged = _judged(args)
        rows = pending.read()
        pending.left_out_devices(rows)
        pending.left_out_law(rows)
        characterise.Bounds.from_spec()
        characterise.Bounds.from_spec(law=True)

        # hash the model files once, before the workers fork and inherit it
        spice.pdk_root()
        spice.provenance()
    except (catalog.DeviceError, spice.SpiceError, pending.PendingError, ValueError) as error:
        _progress(f"lean-trace: {error}")
        return 2

    start = time.monotonic()
    run = device_run.execute(device_run.Run(judged, args.held_out_seed), args.jobs, _progress)
    command = "lean-trace " + " ".join(shlex.quote(a) for a in args.argv)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    device_run.write(run, Path(args.out) if args.out else None, command, date, _progress, ring_flow.points_on)
    device_run.name_misses(run, _progress, ring_flow.points_on)
    _progress(f"lean-trace devices: {len(run.swept)} of {run.decks} decks and {len(run.found)} of "
              f"{run.card_jobs} cards in {time.monotonic() - start:.0f} s")
    for failure in run.failures:
        _progress(f"failed: {failure}")
    return 1 if run.failures else 0


def ring(args) -> int:
    from leantrace import limits
    from leantrace.ring import flow, grid as ring_grid

    try:
        processes = [spice.check_process(p) for p in (args.process or catalog.PROCESSES)]
        low, high = model.RANGE_C
        for temp in args.temp or []:
            if not low <= temp <= high:
                raise ValueError(f"temperature {temp:g} C lies outside the cards' {low:g} to {high:g} C")
        limit = limits.spec_max("ring_period_error", Path("signoff/ring.limits.toml"))
        rows = pending.read()
        pending.left_out_ring(rows)
        spice.pdk_root()
        spice.provenance()
    except (spice.SpiceError, limits.LimitsError, pending.PendingError, ValueError) as error:
        _progress(f"lean-trace: {error}")
        return 2
    left_out = {f"{c}/{v:g}/{t:g}" for c, v, t in pending.left_out_ring(rows)}

    start = time.monotonic()
    grid = ring_grid.Grid(processes, sorted(args.vdd or flow.SUPPLIES), sorted(args.temp or flow.TEMPS))
    ring_grid.execute(grid, args.jobs, _progress)
    command = "lean-trace " + " ".join(shlex.quote(a) for a in args.argv)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    ring_grid.write(grid, limit, Path(args.out) if args.out else None, command, date, _progress)

    # name the misses and the points on listed cards; a full-grid run passes only with no miss
    misses = flow.misses(grid.results, limit)
    for r in misses:
        listed = "listed" if r.label in left_out else "NOT LISTED"
        _progress(f"miss {r.label}: period error {r.error_pct:.2f}% (limit {limit:g}%, {listed})")
    for item in flow.listed_cards(rows):
        carried = [r.label for r in grid.results if item.carries(r.process, r.temp)]
        if carried:
            _progress(f"points on the listed card part {item.row.key}: {', '.join(carried)}")
            if "ring" not in item.row.reason:
                _progress(f"  signoff/pending line {item.row.line} must name the ring points it carries")
    _progress(f"lean-trace ring: {len(grid.results)} of {len(grid.points)} points in "
              f"{time.monotonic() - start:.0f} s, {len(misses)} above {limit:g}%")
    for failure in grid.failures:
        _progress(f"failed: {failure}")
    return 1 if grid.failures or misses else 0


def wires(args) -> int:
    from leantrace.sta import liberty, runner
    from leantrace.rc import technology, trees
    from leantrace.wires import run as wire_run

    try:
        chosen = wire_run.points(args.tree, args.length, args.sample)
        spice.pdk_root()
        spice.provenance()
        technology.read()
        liberty.thresholds()
        runner.sta_version()
    except (spice.SpiceError, trees.TreeError, technology.TechnologyError, liberty.LibertyError,
            runner.StaError, ValueError) as error:
        _progress(f"lean-trace: {error}")
        return 2

    start = time.monotonic()
    command = "lean-trace " + " ".join(shlex.quote(a) for a in args.argv)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        wire_run.execute(chosen, Path(args.out) if args.out else None, args.jobs, command, date, _progress,
                         args.sample, args.length)
    except (spice.SpiceError, runner.StaError, trees.TreeError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace wires failed: {error}")
        return 1
    _progress(f"lean-trace wires: {len(chosen)} trees and lengths in {time.monotonic() - start:.0f} s")
    return 0


def domino(args) -> int:
    from leantrace.domino import design, study

    try:
        spice.pdk_root()
        spice.provenance()
        sample = study.SAMPLES[args.sample] if args.sample else None
        fan_ins = sample["fan_ins"] if sample else tuple(args.fan_in or design.FAN_INS)
        pulldowns = sample["pulldowns"] if sample else tuple(args.pulldown or design.PULLDOWNS)
        chosen = sample["pairs"] if sample else study.pairs()
        for fan_in in fan_ins:
            if fan_in < 1:
                raise ValueError(f"fan-in {fan_in} must be at least 1")
        for device in pulldowns:
            if device not in design.PULLDOWNS:
                raise ValueError(f"pulldown {device!r} must be one of {', '.join(design.PULLDOWNS)}")
    except (spice.SpiceError, ValueError) as error:
        _progress(f"lean-trace: {error}")
        return 2

    start = time.monotonic()
    command, date = _stamp(args)
    report = Path(args.out) / "domino.md" if args.out else Path("reports/domino.md")
    try:
        results = study.run(fan_ins, pulldowns, chosen, args.jobs, _progress)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(study.markdown(results, command, date))
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace domino failed: {error}")
        return 1
    _progress(f"wrote {report}")
    _progress(f"lean-trace domino: {len(results)} {'gate' if len(results) == 1 else 'gates'} in "
              f"{time.monotonic() - start:.0f} s")
    return 0


def keeper(args) -> int:
    from leantrace.domino import sizing

    try:
        spice.pdk_root()
        spice.provenance()
        sample = sizing.SAMPLES[args.sample] if args.sample else {}
    except (spice.SpiceError, ValueError) as error:
        _progress(f"lean-trace: {error}")
        return 2

    start = time.monotonic()
    command, date = _stamp(args)
    report = Path(args.out) / "keeper.md" if args.out else Path("reports/keeper.md")
    try:
        study = sizing.run(sample.get("noise", sizing.NOISE_CONDITIONS), sample.get("width", sizing.WIDTH_CONDITIONS),
                           sample.get("cases"), args.jobs, _progress)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(sizing.markdown(study, command, date))
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace keeper failed: {error}")
        return 1
    _progress(f"wrote {report}")
    _progress(f"lean-trace keeper: {len(study.noise)} noise and {len(study.widths)} width cases in "
              f"{time.monotonic() - start:.0f} s")
    return 0


def _liberty_corners(args) -> list:
    """The corners of --corner, or every corner of signoff/liberty.limits.toml, once the kit is found."""
    from leantrace.liberty import flow

    spice.pdk_root()
    spice.provenance()
    known = flow.corners()
    names = {corner.name: corner for corner in known}
    unknown = [name for name in (args.corner or []) if name not in names]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}; signoff/liberty.limits.toml holds {', '.join(names)}")
    return [names[name] for name in args.corner] if args.corner else known


def liberty(args) -> int:
    from leantrace.liberty import cells, flow

    try:
        chosen = _liberty_corners(args)
        wanted = [name.removeprefix("sky130_fd_sc_hd__") for name in (args.cell or cells.CELLS)]
        for name in wanted:
            cells.cell(name)
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace: {error}")
        return 2

    start = time.monotonic()
    command, date = _stamp(args)
    report = Path(args.out) / "liberty.md" if args.out else Path("reports/liberty.md")
    try:
        written, results = flow.run(chosen, wanted, Path(args.out) if args.out else flow.LIB, command, args.jobs,
                                    _progress)
        routes = [] if args.no_route else flow.routes(chosen, results, args.jobs, _progress)
        signoff_report = Path(args.signoff_report)
        judged = flow.read_report(signoff_report) if signoff_report.is_file() else None
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(flow.markdown(results, written, routes, judged, signoff_report, command, date))
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace liberty failed: {error}")
        return 1
    for item in written:
        if item.omitted:
            _progress(f"lean-trace liberty: {item.corner.name} leaves out {', '.join(item.omitted)} (signoff/pending)")
    _progress(f"wrote {report}")
    _progress(f"lean-trace liberty: {len(written)} corners in {time.monotonic() - start:.0f} s")
    return 0


def paths(args) -> int:
    from leantrace.liberty import cells, flow as liberty_flow
    from leantrace.paths import designs, flow, report

    root = Path(args.lib)
    try:
        chosen = _liberty_corners(args)
        judged = flow.judged_corners()
        limit = flow.limit_pct()
        for corner in chosen:
            for path in (designs.liberty_path(corner.name, root), root / corner.name / liberty_flow.SIDE_STATES):
                if not path.is_file():
                    raise ValueError(f"no {path}; run lean-trace liberty --corner {corner.name} first")
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace: {error}")
        return 2

    start = time.monotonic()
    command, date = _stamp(args)
    out = Path(args.out) / "paths.md" if args.out else Path("reports/paths.md")
    runs = []
    try:
        for corner in chosen:
            try:
                kit = cells.kit_library(corner.name)
            except cells.CellError:
                kit = None
            _progress(f"paths: {corner.name}, {'with' if kit else 'without'} the kit's Liberty beside")
            run = flow.run_corner(corner, designs.liberty_path(corner.name, root),
                                  root / corner.name / liberty_flow.SIDE_STATES, kit_liberty=kit, jobs=args.jobs,
                                  say=_progress)
            worst = flow.worst(run.results)
            _progress(f"paths: {corner.name} worst {worst.error_pct:.2f}% ({worst.design} {worst.path.launch} "
                      f"{worst.path.start} to {worst.path.end}) in {run.seconds:.0f} s")
            runs.append(run)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report.markdown(runs, judged, limit, command, date))
    except (spice.SpiceError, ValueError, RuntimeError) as error:
        _progress(f"lean-trace paths failed: {error}")
        return 1
    _progress(f"wrote {out}")
    _progress(f"lean-trace paths: {len(runs)} corners in {time.monotonic() - start:.0f} s")

    # a path past the limit at a judged corner fails the command
    missed = [result for run in runs if run.corner.name in judged for result in flow.misses(run.results, limit)]
    for result in missed:
        _progress(f"miss: {result.corner} {result.design} {result.path.launch} {result.path.start} to "
                  f"{result.path.end}: {result.error_pct:.2f}% past {limit:g}%")
    return 1 if missed else 0


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="lean-trace", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    devices_command = commands.add_parser("devices", help="sweep, fit and tabulate the devices")
    devices_command.add_argument("--device", action="extend", nargs="+", help="device name, e.g. nfet_01v8 (one or more)")
    devices_command.add_argument("--process", action="extend", nargs="+", help="process corner: tt, ss or ff (one or more)")
    devices_command.add_argument("--temp", action="extend", nargs="+", type=float, help="temperature in C (one or more)")
    devices_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice workers")
    devices_command.add_argument("--sample", choices=sorted(SAMPLES), help="a fixed sample of conditions")
    devices_command.add_argument("--out", help="folder for CSVs, histograms and the report")
    devices_command.add_argument("--held-out-seed", type=int, default=fit.SEED,
                                 help=f"seed of the held-out quarter (default {fit.SEED}); another seed gates "
                                      "nothing and writes to results/seed-N unless --out is given")
    ring_command = commands.add_parser("ring", help="measure and predict the process-identifier ring")
    ring_command.add_argument("--process", action="extend", nargs="+", help="process corner: tt, ss or ff (one or more)")
    ring_command.add_argument("--vdd", action="extend", nargs="+", type=float, help="supply in V (one or more)")
    ring_command.add_argument("--temp", action="extend", nargs="+", type=float, help="temperature in C (one or more)")
    ring_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice workers")
    ring_command.add_argument("--out", help="folder for the CSV, plots and report")
    wires_command = commands.add_parser("wires", help="RC trees, SPEF, reductions and the OpenSTA table")
    wires_command.add_argument("--tree", action="extend", nargs="+", help="tree: line20, branch3 or line_buf8 (one or more)")
    wires_command.add_argument("--length", action="extend", nargs="+", type=float, help="wire length in um (one or more)")
    wires_command.add_argument("--sample", choices=("ci",), help="a fixed sample: one length of each tree")
    wires_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel sta runs")
    wires_command.add_argument("--out", help="folder for the SPEF files and the report")
    domino_command = commands.add_parser("domino", help="the domino delay claim of Section 3.7.3")
    domino_command.add_argument("--fan-in", action="extend", nargs="+", type=int, help="fan-in: 4, 8, 16 or 32 (one or more)")
    domino_command.add_argument("--pulldown", action="extend", nargs="+", help="nfet_01v8_lvt or nfet_01v8 (one or more)")
    domino_command.add_argument("--sample", choices=("ci",), help="a fixed sample: one gate")
    domino_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel gates")
    domino_command.add_argument("--out", help="folder for the report")
    keeper_command = commands.add_parser("keeper", help="keeper sizing by the noise criterion of Section 3.7.1")
    keeper_command.add_argument("--sample", choices=("ci",), help="a fixed sample: one corner and one gate's widths")
    keeper_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel conditions")
    keeper_command.add_argument("--out", help="folder for the report")
    liberty_command = commands.add_parser("liberty", help="NLDM Liberty of the use-case cells at the locked corners")
    liberty_command.add_argument("--corner", action="extend", nargs="+", help="corner name, e.g. tt_150C_1v80 (one or more)")
    liberty_command.add_argument("--cell", action="extend", nargs="+", help="cell, e.g. inv_1 (one or more)")
    liberty_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel decks")
    liberty_command.add_argument("--out", help="folder for the CORNER/ folders and the report (default lib and reports)")
    liberty_command.add_argument("--no-route", action="store_true", help="leave out the driver models' second route")
    liberty_command.add_argument("--signoff-report", default="build/signoff/liberty/report.json",
                                 help="signoff's report.json whose figures the report gives, where it exists")
    paths_command = commands.add_parser("paths", help="whole timed paths: OpenSTA with the written Liberty against ngspice")
    paths_command.add_argument("--corner", action="extend", nargs="+", help="corner name, e.g. tt_150C_1v80 (one or more)")
    paths_command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel decks")
    paths_command.add_argument("--out", help="folder for the report (default reports)")
    paths_command.add_argument("--lib", default="lib", help="folder of the CORNER/ Liberty folders (default lib)")
    return parser


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = build_parser()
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
    if args.command == "wires":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        if args.sample and (args.tree or args.length):
            parser.error("--sample fixes the trees and lengths")
        return wires(args)
    if args.command == "domino":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        if args.sample and (args.fan_in or args.pulldown):
            parser.error("--sample fixes the gate")
        return domino(args)
    if args.command == "keeper":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        return keeper(args)
    if args.command == "liberty":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        return liberty(args)
    if args.command == "paths":
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        return paths(args)
    return 2


if __name__ == "__main__":
    sys.exit(main())
