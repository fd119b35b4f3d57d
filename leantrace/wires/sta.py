"""OpenSTA driver and wire delays"""

from __future__ import annotations

import argparse
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from leantrace import spice
from leantrace.drivers.drivers import DRIVERS, Driver, DriverError, driver
from leantrace.rc import spef, technology, trees
from leantrace.rc.trees import RCTree
from leantrace.sta import liberty as kit_liberty, runner
from leantrace.sta.runner import ARROWS, MARK, NUMBER, PATH_LINES, TROUBLE, StaError

LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"
VOLTAGE = 1.8
TEMPERATURE = 25.0
SLEWS_PS = (50.0, 150.0, 400.0)
EDGES = ("rise", "fall")
TEMPLATES = Path(__file__).parent

# sta prints ns, pF and kohm; the rows hold ps, fF and ohms
PS_PER_NS = 1e3
FF_PER_PF = 1e3
OHM_PER_KOHM = 1e3

# Two printings of one value must agree to the last digit that -digits 6 prints, and a printed
# value may differ from a set one by half that digit. A swapped edge or a wrong pin differs by far more.
AGREE_NS = 1e-6
ROUNDING_NS = AGREE_NS / 2


@dataclass(frozen=True)
class SinkTiming:
    sink: str
    wire_ps: float
    arrival_ps: float
    slew_ps: float


@dataclass(frozen=True)
class Row:
    driver: str
    tree: str
    length_um: float
    edge: str
    input_slew_ps: float
    delay_ps: float
    slew_ps: float
    ceff_ff: float
    c_near_ff: float
    r_pi_ohm: float
    c_far_ff: float
    sinks: tuple[SinkTiming, ...]


# kit cells

def _pins_of(cell: str, direction: str) -> set[str]:
    return {pin for pin, way in kit_liberty.cell_pins(cell).items() if way == direction}


def _check_driver(drv: Driver) -> None:
    inputs, outputs = _pins_of(drv.cell, "input"), _pins_of(drv.cell, "output")
    tied = {pin for pin, _ in drv.ties}
    if outputs != {drv.output}:
        raise StaError(f"{drv.cell} has outputs {sorted(outputs)}, not only {drv.output}")
    if drv.input in tied or inputs != tied | {drv.input}:
        raise StaError(f"{drv.cell} has inputs {sorted(inputs)}; the study drives {drv.input} "
                       f"and ties {sorted(tied)}")
    for pin, value in drv.ties:
        if value not in (0, 1):
            raise StaError(f"{drv.cell} pin {pin} is tied to {value}, which must be 0 or 1")


def _sink_output(sink: trees.Sink) -> str:
    inputs, outputs = _pins_of(sink.cell, "input"), _pins_of(sink.cell, "output")
    if inputs != {sink.pin} or len(outputs) != 1:
        raise StaError(f"sink {sink.instance} ({sink.cell}) has inputs {sorted(inputs)} and outputs "
                       f"{sorted(outputs)}; a sink needs input {sink.pin} and one output")
    return outputs.pop()


# netlist and SPEF

def sink_ports(tree: RCTree) -> list[tuple[str, str]]:
    """Each sink instance with the output port its own output drives."""
    return [(sink.instance, f"out{number}") for number, sink in enumerate(tree.sinks, start=1)]


def netlist(tree: RCTree, drv: Driver) -> str:
    """Structural Verilog of the driver and the tree's sinks, as module top."""
    _check_driver(drv)
    ports = sink_ports(tree)
    outputs = [port for _, port in ports]
    lines = [
        f"// {drv.cell} driving {tree.net}, {tree.length_um:g} um",
        f"module top (in, {', '.join(outputs)});",
        "  input in;",
    ]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire {tree.net};", ""]

    # tie the side inputs to constants, which sta propagates
    connections = [f".{drv.input}(in)"] + [f".{pin}(1'b{value})" for pin, value in drv.ties]
    connections.append(f".{drv.output}({tree.net})")
    lines.append(f"  {drv.cell} drv ({', '.join(connections)});")
    for sink, (_, port) in zip(tree.sinks, ports):
        lines.append(f"  {sink.cell} {sink.instance} (.{sink.pin}({tree.net}), .{_sink_output(sink)}({port}));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def point_folder(drv: Driver, tree: str, length_um: float) -> Path:
    return spice.build_dir() / "sta" / drv.name / f"{tree}_{length_um:g}um"


def write_design(tree: RCTree, drv: Driver, folder: Path) -> tuple[Path, Path]:
    """The netlist and the SPEF of one net, side by side, as NET.v and NET.spef."""
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{tree.net}.v"
    verilog.write_text(netlist(tree, drv))
    parasitics = spef.write(tree, f"drv:{drv.output}", folder / f"{tree.net}.spef")
    return verilog, parasitics


# sta runs

def timing_script(drv: Driver, tree: RCTree, verilog: Path, parasitics: Path,
                  slews_ps: Sequence[float] = SLEWS_PS) -> str:
    sinks = " ".join(f"{sink} {port}" for sink, port in sink_ports(tree))
    return runner.render(TEMPLATES / "dcalc.tcl", liberty=kit_liberty.kit(), netlist=verilog, spef=parasitics,
                         cell=drv.cell, tree=tree.net, length=f"{tree.length_um:g}", input=drv.input,
                         output=drv.output, slews=" ".join(_ns(slew) for slew in slews_ps), sinks=sinks)


def _ns(ps: float) -> str:
    return repr(ps / PS_PER_NS)


def run_point(drv: Driver, tree: str, length_um: float, slews_ps: Sequence[float] = SLEWS_PS,
              layer: technology.Layer | None = None, folder: Path | None = None) -> list[Row]:
    """One sta run; its netlist, SPEF, script and log go to folder (the build folder's by default)."""
    layer = layer or technology.read()
    net = trees.build(tree, length_um, layer.ohm_per_um, layer.farad_per_um)
    folder = Path(folder).resolve() if folder else point_folder(drv, tree, length_um)
    verilog, parasitics = write_design(net, drv, folder)

    # run sta and read its output
    script = folder / "dcalc.tcl"
    script.write_text(timing_script(drv, net, verilog, parasitics, slews_ps))
    output = runner.run_sta(script)
    try:
        return parse(output, drv, tree, length_um, slews_ps)
    except StaError as error:
        raise StaError(f"{script.with_suffix('.log')}: {error}") from None


def table(tree_names: Sequence[str] = tuple(trees.SHAPES), lengths_um: Sequence[float] = trees.LENGTHS_UM,
          drivers: Sequence[Driver] = DRIVERS, slews_ps: Sequence[float] = SLEWS_PS, jobs: int = 1) -> list[Row]:
    """Rows of every driver, tree and length, in that order, from one sta run each."""
    points = [(drv, tree, length) for drv in drivers for tree in tree_names for length in lengths_um]
    if not points or not slews_ps:
        raise StaError("the table holds no driver, tree, length or slew to run")
    layer = technology.read()
    runner.sta_version()
    finished = 0
    progress = threading.Lock()

    def one(point: tuple[Driver, str, float]) -> list[Row]:
        nonlocal finished
        drv, tree, length = point
        started = time.monotonic()
        rows = run_point(drv, tree, length, slews_ps, layer)
        with progress:
            finished += 1
            print(f"sta {finished}/{len(points)}: {drv.name} {tree} {length:g} um, "
                  f"{time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
        return rows

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [row for rows in pool.map(one, points) for row in rows]


# output parser

DCALC_LINES = {
    "library": re.compile(r"^Library: (\S+)$"),
    "cell": re.compile(r"^Cell: (\S+)$"),
    "sense": re.compile(r"^Arc sense: (\w+)$"),
    "type": re.compile(r"^Arc type: (\w+)$"),
    "arc": re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$"),
    "pi": re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$"),
    "condition": re.compile(rf"^P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})$"),
    "table_slew": re.compile(rf"^-+ input_net_transition = ({NUMBER})$"),
    "table_load": re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$"),
    "table_index": re.compile(rf"^\|(\s+{NUMBER})+$"),
    "table_rule": re.compile(r"^v\s+-+$"),
    "table_row": re.compile(rf"^{NUMBER} \|(\s+{NUMBER})+$"),
    "table_value": re.compile(rf"^Table value = ({NUMBER})$"),
    "scale": re.compile(rf"^PVT scale factor = ({NUMBER})$"),
    "delay": re.compile(rf"^Delay = ({NUMBER})$"),
    "slew": re.compile(rf"^Slew = ({NUMBER})$"),
    "driver_slew": re.compile(rf"^Driver waveform slew = ({NUMBER})$"),
    "separator": re.compile(r"^\.{10,}$"),
}

UNITS_NEEDED = {"time": "1ns", "capacitance": "1pF", "resistance": "1kohm"}


@dataclass
class _Arc:
    edge: str
    output_edge: str
    sense: str = ""
    pi: tuple[float, ...] = ()
    delay: float | None = None
    slew: float | None = None
    driver_slew: float | None = None
    table_slews: tuple[float, ...] = ()
    table_loads: tuple[float, ...] = ()


@dataclass(frozen=True)
class _PathRow:
    values: tuple[float, ...]
    edge: str
    description: str

    @property
    def pin(self) -> str:
        return self.description.split()[0]

    @property
    def time(self) -> float:
        return self.values[-1]

    @property
    def delay(self) -> float:
        return self.values[-2]

    @property
    def slew(self) -> float:
        if len(self.values) < 3:
            raise StaError(f"path row {self.description!r} prints no slew")
        return self.values[-3]


def _parse_dcalc(lines: list[str], unknown: list[str], problems: list[str], drv: Driver, slew_ns: float,
                 where: str) -> dict[str, _Arc]:
    arcs: dict[str, _Arc] = {}
    arc: _Arc | None = None
    header: dict[str, str] = {}
    for line in lines:
        if not line.strip():
            continue
        matched = runner.match(DCALC_LINES, line)
        if not matched:
            unknown.append(line)
            continue
        kind, found = matched
        if kind in ("library", "cell", "sense", "type"):
            header[kind] = found.group(1)
        elif kind == "arc":
            source, edge, target, output_edge = found.groups()
            if (source, target) != (drv.input, drv.output):
                problems.append(f"{where}: arc {source} -> {target}, expected {drv.input} -> {drv.output}")
            arc = _Arc(ARROWS[edge], ARROWS[output_edge], header.get("sense", ""))
            if arc.edge in arcs:
                problems.append(f"{where}: two arcs for input {arc.edge}")
            arcs[arc.edge] = arc
        elif kind in ("table_index", "table_rule", "table_row", "table_value", "scale", "separator"):
            pass
        elif arc is None:
            problems.append(f"{where}: {line.strip()!r} comes before any arc")
        elif kind == "pi":
            arc.pi = tuple(float(value) for value in found.groups())
        elif kind == "condition":
            voltage, temperature = float(found.group(2)), float(found.group(3))
            if abs(voltage - VOLTAGE) > 1e-3 or abs(temperature - TEMPERATURE) > 1e-3:
                problems.append(f"{where}: condition V = {voltage:g}, T = {temperature:g}, "
                                f"expected {VOLTAGE:g} V and {TEMPERATURE:g} C")
        elif kind == "table_slew":
            arc.table_slews += (float(found.group(1)),)
        elif kind == "table_load":
            arc.table_loads += (float(found.group(1)),)
        else:
            setattr(arc, kind, float(found.group(1)))

    if header.get("library") != LIBRARY or header.get("cell") != drv.cell:
        problems.append(f"{where}: library {header.get('library')} cell {header.get('cell')}, "
                        f"expected {LIBRARY} {drv.cell}")
    if header.get("type") != "combinational":
        problems.append(f"{where}: arc type {header.get('type')}, expected combinational")
    for edge in EDGES:
        if edge not in arcs:
            problems.append(f"{where}: no arc for input {edge}")
            continue
        arc = arcs[edge]
        missing = [name for name in ("pi", "delay", "slew", "driver_slew") if getattr(arc, name) in (None, ())]
        if missing:
            problems.append(f"{where}: arc for input {edge} prints no {', '.join(missing)}")
        expected = {"negative_unate": "fall" if edge == "rise" else "rise", "positive_unate": edge}
        if expected.get(arc.sense) != arc.output_edge:
            problems.append(f"{where}: {arc.sense} arc for input {edge} gives output {arc.output_edge}")
        if any(abs(value - slew_ns) > ROUNDING_NS * 1.01 for value in arc.table_slews) or not arc.table_slews:
            problems.append(f"{where}: tables looked up at slews {arc.table_slews}, expected {slew_ns:g}")

        # the tables are looked up at the effective capacitance, not at the net's total
        if len(arc.pi) == 4 and (not arc.table_loads or any(value != arc.pi[3] for value in arc.table_loads)):
            problems.append(f"{where}: tables looked up at loads {arc.table_loads}, not at Ceff")
    return arcs


def _parse_path(lines: list[str], unknown: list[str], problems: list[str], port: str,
                where: str) -> list[_PathRow]:
    rows: list[_PathRow] = []
    seen: dict[str, str] = {}
    for line in lines:
        if not line.strip():
            continue
        if line.strip() == "No paths found.":
            problems.append(f"{where}: sta found no path")
            continue
        matched = runner.match(PATH_LINES, line)
        if not matched:
            unknown.append(line)
            continue
        kind, found = matched
        if kind == "row":
            values = tuple(float(value) for value in found.group(1).split())
            rows.append(_PathRow(values, ARROWS[found.group(2)], found.group(3).strip()))
        elif kind in ("start", "end", "group", "type"):
            seen[kind] = found.group(1)
    expected = {"start": "in", "end": port, "group": "unconstrained", "type": "max"}
    for kind, value in expected.items():
        if seen.get(kind) != value:
            problems.append(f"{where}: {kind} {seen.get(kind)}, expected {value}")
    return rows


def _find_row(rows: list[_PathRow], pin: str, where: str, problems: list[str]) -> _PathRow | None:
    found = [row for row in rows if row.pin == pin]
    if len(found) != 1:
        problems.append(f"{where}: path lists pin {pin} {len(found)} times, expected once")
        return None
    return found[0]


def _sink_timing(rows: list[_PathRow], drv: Driver, arc: _Arc, sink: str, sink_pin: str, slew_ns: float,
                 where: str, problems: list[str]) -> SinkTiming | None:
    start = next((row for row in rows if row.description == "input external delay"), None)
    port = _find_row(rows, "in", where, problems)
    output = _find_row(rows, f"drv/{drv.output}", where, problems)
    load = _find_row(rows, f"{sink}/{sink_pin}", where, problems)
    if start is None:
        problems.append(f"{where}: path has no input external delay")
        return None
    if port is None or output is None or load is None:
        return None

    if start.edge != arc.edge or abs(start.time) > ROUNDING_NS:
        problems.append(f"{where}: path starts {start.edge} at {start.time:g} ns, expected {arc.edge} at 0")
    if abs(port.slew - slew_ns) > ROUNDING_NS * 1.01:
        problems.append(f"{where}: input slew {port.slew:g} ns, expected {slew_ns:g}")
    if output.edge != arc.output_edge or load.edge != arc.output_edge:
        problems.append(f"{where}: driver output {output.edge} and sink {load.edge}, the arc gives {arc.output_edge}")
    # allow a digit between two printings of one value, a digit and a half for a difference of two
    # printed values, and 1% on each for float error
    if abs(output.delay - arc.delay) > AGREE_NS * 1.01:
        problems.append(f"{where}: path arc delay {output.delay:g} ns and report_dcalc {arc.delay:g} ns disagree")
    if abs(output.slew - arc.driver_slew) > AGREE_NS * 1.01:
        problems.append(f"{where}: path driver slew {output.slew:g} ns and report_dcalc {arc.driver_slew:g} ns disagree")
    wire = load.time - output.time
    if abs(wire - load.delay) > AGREE_NS * 1.51:
        problems.append(f"{where}: wire delay {wire:g} ns from arrivals and {load.delay:g} ns printed disagree")
    return SinkTiming(sink, wire * PS_PER_NS, load.time * PS_PER_NS, load.slew * PS_PER_NS)


def parse(text: str, drv: Driver, tree: str, length_um: float,
          slews_ps: Sequence[float] = SLEWS_PS) -> list[Row]:
    """Rows of one sta run of dcalc.tcl, one per input slew and input edge."""
    trouble = [line for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise StaError("sta warned or failed:\n  " + "\n  ".join(trouble))

    # name the sinks and ports as build() and netlist() do
    sinks = [f"sink{number}" for number in range(1, len(trees.sink_cells(tree)) + 1)]
    ports = {sink: f"out{number}" for number, sink in enumerate(sinks, start=1)}
    sink_pin = "A"
    sections, before = runner.sections(text)
    unknown = [line for line in before if line.strip()]
    problems: list[str] = []

    # sort the sections under the input slew they follow
    found: dict[tuple, list[str]] = {}
    slew = None
    for marker, lines in sections:
        words = marker.split()
        key: tuple | None = None
        if words[:1] == ["slew"] and len(words) == 2 and re.fullmatch(NUMBER, words[1]):
            slew = float(words[1])
            key = ("slew", slew)
            unknown += [line for line in lines if line.strip()]
        elif words[:1] in (["point"], ["units"], ["end"]):
            key = (words[0],)
            if words[0] == "point" and words[1:] != [drv.cell, tree, f"{length_um:g}"]:
                problems.append(f"output is of point {' '.join(words[1:])}, expected {drv.cell} {tree} {length_um:g}")
            if words[0] != "units":
                unknown += [line for line in lines if line.strip()]
        elif words == ["dcalc"] and slew is not None:
            key = ("dcalc", slew)
        elif len(words) == 3 and words[0] == "path" and words[1] in EDGES and slew is not None:
            key = ("path", slew, words[1], words[2])
        else:
            unknown.append(MARK + marker)
            continue
        if key in found:
            problems.append(f"section {MARK}{marker} appears twice")
        found[key] = lines

    # read each slew's arcs and paths into rows
    units = runner.units(found.get(("units",), []), unknown)
    rows: list[Row] = []
    for slew_ps in slews_ps:
        slew_ns = slew_ps / PS_PER_NS
        key = next((key for key in found if key[0] == "slew" and abs(key[1] - slew_ns) < 1e-9), None)
        if key is None:
            problems.append(f"no section for input slew {slew_ps:g} ps")
            continue
        slew = key[1]
        where = f"slew {slew_ps:g} ps"
        if ("dcalc", slew) not in found:
            problems.append(f"{where}: no report_dcalc section")
            continue
        arcs = _parse_dcalc(found[("dcalc", slew)], unknown, problems, drv, slew_ns, f"{where} dcalc")
        for edge in EDGES:
            timings = []
            for sink in sinks:
                lines = found.get(("path", slew, edge, sink))
                if lines is None:
                    problems.append(f"{where}: no path section for {edge} to {sink}")
                    continue
                path_where = f"{where} {edge} path to {sink}"
                path_rows = _parse_path(lines, unknown, problems, ports[sink], path_where)
                if edge in arcs and arcs[edge].delay is not None and arcs[edge].driver_slew is not None:
                    timing = _sink_timing(path_rows, drv, arcs[edge], sink, sink_pin, slew_ns, path_where, problems)
                    if timing:
                        timings.append(timing)
            arc = arcs.get(edge)
            if arc is None or len(arc.pi) != 4 or len(timings) != len(sinks):
                continue
            # OpenSTA prints the driver end of the pi model as C2 and the far end as C1
            c_near, r_pi, c_far, ceff = arc.pi
            rows.append(Row(drv.cell, tree, length_um, edge, slew_ps, arc.delay * PS_PER_NS,
                            arc.driver_slew * PS_PER_NS, ceff * FF_PER_PF, c_near * FF_PER_PF,
                            r_pi * OHM_PER_KOHM, c_far * FF_PER_PF, tuple(timings)))

    # refuse sections of slews or sinks that were not asked for
    asked = {round(slew / PS_PER_NS, 9) for slew in slews_ps}
    for key in found:
        if key[0] in ("slew", "dcalc", "path") and round(key[1], 9) not in asked:
            problems.append(f"section for input slew {key[1]:g} ns, which was not asked for")
        if key[0] == "path" and key[3] not in sinks:
            problems.append(f"section for {key[3]}, which {tree} does not hold")

    for name, value in UNITS_NEEDED.items():
        if units.get(name) != value:
            problems.append(f"report_units gives {name} {units.get(name)}, expected {value}")
    if ("point",) not in found or ("end",) not in found:
        problems.append(f"no {MARK}point or {MARK}end line, so the run did not finish")
    if unknown:
        raise StaError("sta printed lines the parser does not know:\n  " + "\n  ".join(unknown))
    if problems:
        raise StaError("sta output is incomplete or inconsistent:\n  " + "\n  ".join(problems))
    return rows


# Markdown table

def markdown(rows: Sequence[Row]) -> str:
    """A section for reports/wires.md, one line per sink."""
    if not rows:
        raise StaError("no rows to report")
    lines = [
        "## OpenSTA driver and wire delays",
        "",
        f"These delays are computed by OpenSTA {runner.VERSION} from the {LIBRARY} Liberty (tt corner, "
        f"{VOLTAGE:.2f} V, {TEMPERATURE:g} C) and the SPEF that lean-trace writes for each net. "
        "The input port switches at 0 ps with the given input slew, and the driver's side inputs are "
        "tied so that the arc is sensitised. The arc delay is looked up at OpenSTA's effective "
        "capacitance (Ceff) of the net's pi model. The wire delay is the sink pin's arrival less the "
        "driver output pin's. Times are in ps and capacitances in fF.",
        "",
        "| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Arc delay (ps) | Output slew (ps) "
        "| Ceff (fF) | Sink | Wire delay (ps) | Sink arrival (ps) | Sink slew (ps) |",
        "|---|---|---:|---|---:|---:|---:|---:|---|---:|---:|---:|",
    ]
    for row in rows:
        name = row.driver.removeprefix("sky130_fd_sc_hd__")
        for sink in row.sinks:
            lines.append(f"| {name} | {row.tree} | {row.length_um:g} | {row.edge} | {row.input_slew_ps:g} "
                         f"| {row.delay_ps:.2f} | {row.slew_ps:.2f} | {row.ceff_ff:.2f} | {sink.sink} "
                         f"| {sink.wire_ps:.3f} | {sink.arrival_ps:.2f} | {sink.slew_ps:.2f} |")
    lines.append("")
    lines.append("You can rebuild this section with `python -m leantrace.wires.sta table`.")
    lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m leantrace.wires.sta",
                                     description="OpenSTA driver and wire delays of the wire study")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("table", help="run every driver, tree and length and print the Markdown section")
    run.add_argument("--jobs", type=int, default=1)
    run.add_argument("--out", type=Path, help="write the section here rather than to standard output")
    single = commands.add_parser("point", help="run one driver, tree and length and print its Markdown lines")
    single.add_argument("driver")
    single.add_argument("tree")
    single.add_argument("length_um", type=float)
    single.add_argument("--log", type=Path, help="copy sta's output here, for example as a test case")
    args = parser.parse_args(argv)

    try:
        if args.command == "point":
            chosen = driver(args.driver)
            rows = run_point(chosen, args.tree, args.length_um)
            if args.log:
                log = point_folder(chosen, args.tree, args.length_um) / "dcalc.log"
                shutil.copyfile(log, args.log)
            section = markdown(rows)
        else:
            section = markdown(table(jobs=args.jobs))
    except (StaError, DriverError, kit_liberty.LibertyError, spice.SpiceError, technology.TechnologyError,
            trees.TreeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if getattr(args, "out", None):
        args.out.write_text(section)
    else:
        sys.stdout.write(section)
    return 0


if __name__ == "__main__":
    sys.exit(main())
