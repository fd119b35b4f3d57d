"""Mapped netlists"""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from leantrace import spice
from leantrace.sta import liberty as liberty_reader

TEMPLATES = Path(__file__).parent
VERSION_PREFIX = "Yosys 0.69"

# abc's own scripts run scorr and dretime, which print this on every combinational design. It is
# the only warning let through; anything else Yosys or abc prints with "warning" fails the mapping.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
TROUBLE = re.compile(r"warning|error", re.I)


class NetlistError(RuntimeError):
    """A design that does not map, or a mapped netlist that cannot be read or linked."""


@dataclass
class Instance:
    """A placed cell: the net on each pin, and the level of each input tied to a constant."""
    name: str
    cell: str
    pins: dict[str, str]
    ties: dict[str, int] = field(default_factory=dict)


@dataclass(frozen=True)
class Pin:
    """An instance pin, or a port when instance is empty."""
    instance: str
    pin: str

    @property
    def name(self) -> str:
        return f"{self.instance}/{self.pin}" if self.instance else self.pin

    @property
    def is_port(self) -> bool:
        return not self.instance


@dataclass
class Net:
    name: str
    driver: Pin
    sinks: list[Pin] = field(default_factory=list)


@dataclass
class Netlist:
    design: str
    inputs: list[str]
    outputs: list[str]
    instances: dict[str, Instance]
    nets: dict[str, Net]
    # output pins left open (INSTANCE/PIN), which drive no net
    open_outputs: list[str] = field(default_factory=list)

    def instance(self, name: str) -> Instance:
        if name not in self.instances:
            raise NetlistError(f"design {self.design} has no instance {name}")
        return self.instances[name]


# Yosys run

def yosys_version() -> str:
    if shutil.which("yosys") is None:
        raise NetlistError("Yosys (yosys) is not on PATH")
    done = subprocess.run(["yosys", "-V"], capture_output=True, text=True, check=False)
    version = done.stdout.strip()
    if not version.startswith(VERSION_PREFIX):
        raise NetlistError(f"yosys reports {version!r}; lean-trace maps with {VERSION_PREFIX}")
    return version


def map_design(source: Path, design: str, liberty: Path, folder: Path) -> Path:
    """Map one Verilog design onto the Liberty with abc and write DESIGN.v into folder."""
    yosys_version()
    for path, what in ((source, "design"), (liberty, "Liberty")):
        if not Path(path).is_file():
            raise NetlistError(f"no {what} file at {path}")
    folder.mkdir(parents=True, exist_ok=True)
    mapped = folder / f"{design}.v"
    script = folder / f"{design}.ys"
    text = (TEMPLATES / "map.ys").read_text()
    try:
        script.write_text(spice.DeckTemplate(text).substitute(
            liberty=Path(liberty).resolve(), source=Path(source).resolve(), design=design, mapped=mapped.resolve()))
    except KeyError as missing:
        raise NetlistError(f"Yosys template map.ys needs a value for {missing}") from None
    log = folder / f"{design}.yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True, text=True,
                          check=False, cwd=folder)
    output = log.read_text(errors="replace") if log.is_file() else done.stdout + done.stderr
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise NetlistError(f"{script}: yosys exited with status {done.returncode} (log {log}):\n{tail}")
    trouble = [line.strip() for line in output.splitlines()
               if TROUBLE.search(line) and line.strip() != ABC_COMBINATIONAL]
    if trouble:
        raise NetlistError(f"{script}: yosys warned (log {log}):\n  " + "\n  ".join(trouble))
    if not mapped.is_file():
        raise NetlistError(f"{script}: yosys wrote no netlist at {mapped}")
    return mapped


# structural Verilog reader

DECLARATION = re.compile(r"^(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_]\w*)$")
INSTANCE = re.compile(r"^([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"^\.(\w+)\s*\(\s*([A-Za-z_]\w*(?:\s*\[\d+\])?)\s*\)$")
TIE = re.compile(r"^\.(\w+)\s*\(\s*1'b([01])\s*\)$")
MODULE = re.compile(r"^module\s+([A-Za-z_]\w*)\s*\(([^)]*)\)$", re.S)


def _bits(name: str, high: str | None, low: str | None) -> list[str]:
    if high is None:
        return [name]
    first, last = int(high), int(low)
    step = -1 if first >= last else 1
    return [f"{name}[{bit}]" for bit in range(first, last + step, step)]


def _statements(text: str) -> list[tuple[int, str]]:
    """Statements ended by ';', with the line each begins on; endmodule is its own statement."""
    text = re.sub(r"/\*.*?\*/", lambda found: "\n" * found.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    line = 1
    start_line = None
    current: list[str] = []
    for token in re.split(r"(;|\n|\bendmodule\b)", text):
        if token == "\n":
            line += 1
            continue
        if token == ";" or token == "endmodule":
            statement = " ".join("".join(current).split())
            if token == "endmodule":
                if statement:
                    raise NetlistError(f"line {line}: statement {statement!r} has no ';'")
                found.append((line, "endmodule"))
            elif statement:
                found.append((start_line or line, statement))
            current, start_line = [], None
            continue
        if token.strip() and start_line is None:
            start_line = line
        current.append(token)
    if " ".join("".join(current).split()):
        raise NetlistError(f"line {line}: the netlist ends inside a statement")
    return found


def read(path: Path, liberty: Path) -> Netlist:
    """A flat structural netlist as Yosys writes it, with the pin directions of the Liberty's cells.
    Every cell must be in the Liberty; only an output pin may be left open."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no mapped netlist at {path}")
    statements = _statements(path.read_text(errors="replace"))
    if not statements:
        raise NetlistError(f"{path}: no module")

    def fail(line: int, message: str):
        raise NetlistError(f"{path}:{line}: {message}")

    # read the module header and declarations
    line, first = statements[0]
    header = MODULE.match(first)
    if not header:
        fail(line, f"expected a module header, found {first[:60]!r}")
    design = header.group(1)
    inputs: list[str] = []
    outputs: list[str] = []
    wires: set[str] = set()
    instances: dict[str, Instance] = {}
    ended = False
    for line, statement in statements[1:]:
        if ended:
            fail(line, "a second module or text after endmodule")
        if statement == "endmodule":
            ended = True
            continue
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, name = declared.groups()
            bits = _bits(name, high, low)
            {"input": inputs, "output": outputs}.get(kind, []).extend(bits)
            wires.update(bits)
            continue
        if statement.startswith("assign "):
            fail(line, f"assign statements are not supported: {statement!r}")
        placed = INSTANCE.match(statement)
        if not placed:
            fail(line, f"unknown statement {statement[:80]!r}")
        cell, name, body = placed.groups()
        if name in instances:
            fail(line, f"instance {name} appears twice")
        pins: dict[str, str] = {}
        ties: dict[str, int] = {}
        for part in body.split(","):
            connection = CONNECTION.match(part.strip())
            tie = TIE.match(part.strip())
            if not connection and not tie:
                fail(line, f"instance {name}: connection {part.strip()!r} must be .PIN(NET) with a net or "
                           ".PIN(1'b0) or .PIN(1'b1), not another constant or an expression")
            pin = (connection or tie).group(1)
            if pin in pins or pin in ties:
                fail(line, f"instance {name} connects pin {pin} twice")
            if tie:
                ties[pin] = int(tie.group(2))
            else:
                pins[pin] = connection.group(2).replace(" ", "")
        instances[name] = Instance(name, cell, pins, ties)
    if not ended:
        raise NetlistError(f"{path}: no endmodule")
    listed = [name.strip() for name in header.group(2).split(",") if name.strip()]
    declared_ports = {name.split("[")[0] for name in inputs + outputs}
    if set(listed) != declared_ports:
        raise NetlistError(f"{path}: module ports {sorted(listed)} differ from the declared {sorted(declared_ports)}")
    if not instances:
        raise NetlistError(f"{path}: design {design} holds no cell")

    # find the direction of every cell pin
    directions: dict[str, dict[str, str]] = {}
    for instance in instances.values():
        if instance.cell in directions:
            continue
        try:
            directions[instance.cell] = liberty_reader.cell_pins(instance.cell, Path(liberty).resolve())
        except liberty_reader.LibertyError as error:
            raise NetlistError(f"{path}: instance {instance.name} is of cell {instance.cell}, "
                               f"which the library does not hold ({error})") from None
    return _connect(path, design, inputs, outputs, wires, instances, directions)


def _connect(path: Path, design: str, inputs: list[str], outputs: list[str], wires: set[str],
             instances: dict[str, Instance], directions: dict[str, dict[str, str]]) -> Netlist:
    nets: dict[str, Net] = {name: Net(name, Pin("", name)) for name in inputs}
    sinks: dict[str, list[Pin]] = {}
    open_outputs: list[str] = []
    for instance in instances.values():
        pins = directions[instance.cell]
        connected = set(instance.pins) | set(instance.ties)
        # an output may be left open, as Yosys writes a kept cell whose output nothing reads
        if connected - set(pins) or any(pins[pin] != "output" for pin in set(pins) - connected):
            raise NetlistError(f"{path}: instance {instance.name} ({instance.cell}) connects pins "
                               f"{sorted(connected)}, the library's cell has {sorted(pins)} and only an "
                               "output may be left open")
        open_outputs += [f"{instance.name}/{pin}" for pin in sorted(set(pins) - connected)]
        for pin in instance.ties:
            if pins[pin] != "input":
                raise NetlistError(f"{path}: instance {instance.name} ties its {pins[pin]} {pin} to a constant")
        for pin, net in instance.pins.items():
            if net not in wires:
                raise NetlistError(f"{path}: instance {instance.name} pin {pin} is on {net}, which is not declared")
            if pins[pin] == "output":
                if net in nets:
                    raise NetlistError(f"{path}: net {net} has a second driver {instance.name}/{pin} "
                                       f"beside {nets[net].driver.name}")
                nets[net] = Net(net, Pin(instance.name, pin))
            elif pins[pin] == "input":
                sinks.setdefault(net, []).append(Pin(instance.name, pin))
            else:
                raise NetlistError(f"{path}: {instance.cell} pin {pin} is {pins[pin]}, not input or output")
    for name in outputs:
        sinks.setdefault(name, []).append(Pin("", name))
    for name, loads in sinks.items():
        if name not in nets:
            raise NetlistError(f"{path}: net {name} has sinks ({', '.join(pin.name for pin in loads)}) but no driver")
        nets[name].sinks = loads
    for net in nets.values():
        if not net.sinks:
            raise NetlistError(f"{path}: net {net.name} driven by {net.driver.name} has no sink")
    return Netlist(design, inputs, outputs, instances, nets, open_outputs)
