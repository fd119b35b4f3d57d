"""OpenSTA path delays"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from leantrace.paths.netlist import Netlist
from leantrace.sta import runner
from leantrace.sta.runner import ARROWS, MARK, NUMBER, StaError

TEMPLATES = Path(__file__).parent

# The launching ramp is a 100 ps Liberty slew, a plain on-chip edge that lies inside every table,
# and each output drives 10 fF, about four inv_1 inputs, unless the design names its own load.
INPUT_SLEW_PS = 100.0
OUTPUT_LOAD_FF = 10.0

PS_PER_NS = 1e3
FF_PER_PF = 1e3
EDGES = ("rise", "fall")
# -digits 6 prints ns to the femtosecond, and two printings of one value may differ in that digit
AGREE_PS = 1e-6 * PS_PER_NS * 1.01

# the wire study's path lines, with each row's cell and the input port's external delay
LINES = {
    **runner.PATH_LINES,
    "row": re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v]) (\S+) \((.+)\)$"),
    "external": re.compile(rf"^\s*({NUMBER})\s+({NUMBER}) ([\^v]) input external delay$"),
}
UNITS_NEEDED = {"time": "1ns", "capacitance": "1pF"}
ANNOTATION = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")


@dataclass(frozen=True)
class PathPin:
    """One row of a path: a port, or a cell pin with its cell."""
    pin: str
    cell: str
    edge: str
    arrival_ps: float
    slew_ps: float


@dataclass(frozen=True)
class StaPath:
    design: str
    launch: str
    pins: tuple[PathPin, ...]

    @property
    def start(self) -> str:
        return self.pins[0].pin

    @property
    def end(self) -> str:
        return self.pins[-1].pin

    @property
    def delay_ps(self) -> float:
        return self.pins[-1].arrival_ps

    @property
    def key(self) -> tuple[str, ...]:
        return tuple(pin.pin for pin in self.pins)

    @property
    def cells(self) -> list[tuple[str, str]]:
        """Instance and cell of each stage, in path order."""
        return [(pin.pin.split("/")[0], pin.cell) for pin in self.pins[1:-1:2]]


# runs

def _tcl_list(words: Sequence[str]) -> str:
    return " ".join("{" + word + "}" for word in words)


def _setup(liberty: Path, netlist_path: Path, netlist: Netlist, spef: Path, load_ff: float) -> str:
    """The lines that read the design and set its ports, which both runs begin with."""
    for path, what in ((liberty, "Liberty"), (netlist_path, "mapped netlist"), (spef, "SPEF")):
        if not Path(path).is_file():
            raise StaError(f"no {what} at {path}")
    setup = runner.render(TEMPLATES / "design.tcl", liberty=Path(liberty).resolve(),
                          netlist=Path(netlist_path).resolve(), design=netlist.design, spef=Path(spef).resolve(),
                          slew=repr(INPUT_SLEW_PS / PS_PER_NS), load=repr(load_ff / FF_PER_PF))
    return setup.rstrip("\n")


def find(liberty: Path, netlist_path: Path, netlist: Netlist, spef: Path, folder: Path,
         load_ff: float = OUTPUT_LOAD_FF) -> list[StaPath]:
    """The worst path to each output and from each input for each launching edge, one sta run."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{netlist.design}_find.tcl"
    script.write_text(runner.render(TEMPLATES / "find.tcl", setup=_setup(liberty, netlist_path, netlist, spef, load_ff),
                                    outputs=_tcl_list(netlist.outputs), inputs=_tcl_list(netlist.inputs)))
    output = runner.run_sta(script)
    try:
        return parse_find(output, netlist)
    except StaError as error:
        raise StaError(f"{script.with_suffix('.log')}: {error}") from None


def time_paths(liberty: Path, netlist_path: Path, netlist: Netlist, spef: Path, folder: Path,
               chosen: Sequence[tuple[str, ...]], tag: str = "time", load_ff: float = OUTPUT_LOAD_FF) -> dict[tuple[tuple[str, ...], str], StaPath]:
    """Each chosen path (its pins, port to port) for both launching edges, one sta run."""
    if not chosen:
        raise StaError(f"no path of {netlist.design} to time")
    folder.mkdir(parents=True, exist_ok=True)
    entries = []
    for number, key in enumerate(chosen, start=1):
        entries.append(f"p{number} {{{key[0]}}} {{{_tcl_list(key[1:-1])}}} {{{key[-1]}}}")
    script = folder / f"{netlist.design}_{tag}.tcl"
    script.write_text(runner.render(TEMPLATES / "time.tcl", setup=_setup(liberty, netlist_path, netlist, spef, load_ff),
                                    paths="\n    " + "\n    ".join(entries) + "\n"))
    output = runner.run_sta(script)
    try:
        return parse_time(output, netlist, chosen)
    except StaError as error:
        raise StaError(f"{script.with_suffix('.log')}: {error}") from None


# output parser

def _check_common(text: str, netlist: Netlist) -> tuple[list[tuple[str, list[str]]], list[str]]:
    """The path sections, after the warnings, units, annotation and end are checked."""
    trouble = [line.strip() for line in text.splitlines() if runner.TROUBLE.search(line)]
    if trouble:
        raise StaError("sta warned or failed:\n  " + "\n  ".join(trouble))
    sections, before = runner.sections(text)
    problems = [f"line {line!r} before the first section" for line in before if line.strip()]
    names = [marker for marker, _ in sections]
    for needed in (f"design {netlist.design}", "units", "annotation", "end"):
        if names.count(needed) != 1:
            problems.append(f"section {MARK}{needed} appears {names.count(needed)} times, expected once")
    if names and names[-1] != "end":
        problems.append(f"the last section is {names[-1]!r}, so the run did not finish")
    paths = []
    for marker, lines in sections:
        if marker == "units":
            unknown: list[str] = []
            units = runner.units(lines, unknown)
            problems += [f"unknown line {line!r} in report_units" for line in unknown]
            for name, value in UNITS_NEEDED.items():
                if units.get(name) != value:
                    problems.append(f"report_units gives {name} {units.get(name)}, expected {value}")
        elif marker == "annotation":
            # every driver carries its net's parasitics, but an open output, which drives no net
            counts = {}
            unannotated = []
            for line in lines:
                found = ANNOTATION.match(line.strip())
                if found:
                    counts["partial" if found.group(2) else "none"] = int(found.group(1))
                elif line.strip():
                    unannotated.append(line.strip())
            problems += [f"net without parasitics: {pin!r}" for pin in unannotated
                         if pin not in netlist.open_outputs]
            expected = {"none": len(netlist.open_outputs), "partial": 0}
            if counts != expected or sorted(unannotated) != sorted(netlist.open_outputs):
                problems.append(f"report_parasitic_annotation counts {counts} and lists {len(unannotated)} "
                                f"drivers, expected {expected['none']} unannotated: the open outputs")
        elif marker in ("end", f"design {netlist.design}"):
            problems += [f"unknown line {line!r} after {MARK}{marker}" for line in lines if line.strip()]
        else:
            paths.append((marker, lines))
    if problems:
        raise StaError("sta output is incomplete or inconsistent:\n  " + "\n  ".join(problems))
    return paths, names


def parse_path(lines: list[str], netlist: Netlist, where: str) -> StaPath:
    """One report_checks path in full format, held against the netlist."""
    seen: dict[str, str] = {}
    rows: list[PathPin] = []
    launch = None
    arrival = None
    problems = []
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text == "No paths found.":
            raise StaError(f"{where}: sta found no path")
        matched = runner.match(LINES, line)
        if matched is None:
            raise StaError(f"{where}: unknown line {line!r}")
        kind, found = matched
        if kind in ("start", "end", "group", "type"):
            seen[kind] = found.group(1)
        elif kind == "external":
            if float(found.group(1)) != 0 or float(found.group(2)) != 0:
                problems.append(f"input external delay {found.group(1)} at {found.group(2)} ns, expected 0")
            launch = ARROWS[found.group(3)]
        elif kind == "row":
            values = [float(value) for value in found.group(1).split()]
            pin, owner = found.group(3), found.group(4)
            if len(values) < 3:
                raise StaError(f"{where}: row of {pin} prints no slew")
            cell = "" if owner in ("in", "out") else owner
            rows.append(PathPin(pin, cell, ARROWS[found.group(2)], values[-1] * PS_PER_NS, values[-3] * PS_PER_NS))
        elif kind == "arrival":
            arrival = float(found.group(1)) * PS_PER_NS

    # hold the rows against the netlist
    if seen.get("group") != "unconstrained" or seen.get("type") != "max":
        problems.append(f"path group {seen.get('group')} type {seen.get('type')}, expected unconstrained max")
    if launch is None or arrival is None or len(rows) < 4:
        raise StaError(f"{where}: the path lacks its launch, its arrival or its rows")
    if rows[0].pin != seen.get("start") or rows[-1].pin != seen.get("end") or rows[0].cell or rows[-1].cell:
        problems.append(f"path runs from {rows[0].pin} to {rows[-1].pin}, its header names {seen.get('start')} "
                        f"and {seen.get('end')}")
    if rows[0].pin not in netlist.inputs or rows[-1].pin not in netlist.outputs:
        problems.append(f"path runs from {rows[0].pin} to {rows[-1].pin}, which are not an input and an output")
    if rows[0].edge != launch:
        problems.append(f"the port {rows[0].edge}s after a {launch} launch")
    if abs(rows[0].slew_ps - INPUT_SLEW_PS) > AGREE_PS:
        problems.append(f"the port's slew is {rows[0].slew_ps:g} ps, set {INPUT_SLEW_PS:g} ps")
    if abs(arrival - rows[-1].arrival_ps) > AGREE_PS:
        problems.append(f"data arrival {arrival:g} ps differs from the endpoint's {rows[-1].arrival_ps:g} ps")
    middle = rows[1:-1]
    if len(middle) % 2:
        problems.append("the cell pins on the path do not pair into inputs and outputs")
    for entry, exit_ in zip(middle[::2], middle[1::2]):
        instance = entry.pin.split("/")[0]
        if "/" not in entry.pin or "/" not in exit_.pin or exit_.pin.split("/")[0] != instance:
            problems.append(f"pins {entry.pin} and {exit_.pin} are not one cell's input and output")
            continue
        placed = netlist.instances.get(instance)
        if placed is None or placed.cell != entry.cell or placed.cell != exit_.cell:
            problems.append(f"instance {instance} is {placed.cell if placed else 'absent'} in the netlist, "
                            f"sta names {entry.cell}")
    if problems:
        raise StaError(f"{where}:\n  " + "\n  ".join(problems))
    return StaPath(netlist.design, launch, tuple(rows))


def parse_find(text: str, netlist: Netlist) -> list[StaPath]:
    sections, _ = _check_common(text, netlist)
    expected = {f"to {port} {edge}" for port in netlist.outputs for edge in EDGES}
    expected |= {f"from {port} {edge}" for port in netlist.inputs for edge in EDGES}
    markers = [marker for marker, _ in sections]
    if sorted(markers) != sorted(expected):
        missing, extra = sorted(expected - set(markers)), sorted(set(markers) - expected)
        raise StaError(f"path sections differ from those asked for (missing {missing}, unexpected {extra}, "
                       f"{len(markers)} sections for {len(expected)})")
    found = []
    for marker, lines in sections:
        path = parse_path(lines, netlist, marker)
        kind, port, edge = marker.split()
        if path.launch != edge or (kind == "to" and path.end != port) or (kind == "from" and path.start != port):
            raise StaError(f"{marker}: path launches {path.launch} from {path.start} to {path.end}")
        found.append(path)
    return found


def parse_time(text: str, netlist: Netlist, chosen: Sequence[tuple[str, ...]]
               ) -> dict[tuple[tuple[str, ...], str], StaPath]:
    sections, _ = _check_common(text, netlist)
    expected = [f"path p{number} {edge}" for number in range(1, len(chosen) + 1) for edge in EDGES]
    markers = [marker for marker, _ in sections]
    if markers != expected:
        raise StaError(f"path sections {markers[:6]}... differ from the {len(expected)} asked for")
    found = {}
    for marker, lines in sections:
        number, edge = int(marker.split()[1][1:]), marker.split()[2]
        key = chosen[number - 1]
        path = parse_path(lines, netlist, f"{marker} ({' '.join(key)})")
        if path.key != key or path.launch != edge:
            raise StaError(f"{marker}: sta timed {' '.join(path.key)} at a {path.launch} launch, asked for "
                           f"{' '.join(key)} at {edge}")
        found[(key, edge)] = path
    return found


def chosen_paths(found: Sequence[StaPath]) -> list[tuple[str, ...]]:
    """The distinct pin sequences, in the order first found."""
    keys: list[tuple[str, ...]] = []
    for path in found:
        if path.key not in keys:
            keys.append(path.key)
    return keys
