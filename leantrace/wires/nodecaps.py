"""Driver node capacitances from ngspice"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leantrace import cells, spice
from leantrace.wires import cellnet
from leantrace.wires.sta import Driver

RISE_S = 120e-12
BINS = 6
START_S = 0.5e-9
GAP_S = 1e-9
STOP_S = START_S + GAP_S + RISE_S + 0.2e-9
STEP_S = 1e-12
RESIDUE_F = 1e-18
SUPPLIES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}


class NodeCapError(spice.SpiceError):
    """Node capacitances that could not be measured or make no sense."""


@dataclass(frozen=True)
class NodeCaps:
    """Charge per volt at the driver's stage nodes, farads, in BINS equal parts of the swing.

    own[k] is the charge node k takes per volt of its own swing, every other node held. cross[k, j]
    is the charge node k takes per volt of node j's swing, and input[k] per volt of the input pin's.
    Each is measured with the moving node forced, so MOS charge that is not reciprocal is taken the
    way the node equations need it. The last axis is the part of the moving node's swing."""
    nodes: tuple[str, ...]
    vdd: float
    own: np.ndarray
    cross: np.ndarray
    input: np.ndarray

    def _at(self, values: np.ndarray, volts: float) -> float:
        centres = (np.arange(values.shape[-1]) + 0.5) * self.vdd / values.shape[-1]
        return float(np.interp(volts, centres, values))

    def matrix(self, volts, extra: dict[str, float] | None = None) -> np.ndarray:
        """dQ/dV of the nodes at their voltages, with extra capacitance to ground by node."""
        size = len(self.nodes)
        matrix = np.empty((size, size))
        for k in range(size):
            for j in range(size):
                matrix[k, j] = self._at(self.own[k] if j == k else self.cross[k, j], volts[j])
            if extra and self.nodes[k] in extra:
                matrix[k, k] += extra[self.nodes[k]]
        return matrix

    def from_input(self, vin: float) -> np.ndarray:
        """Charge each node takes per volt of the input pin's swing, at the input's voltage."""
        return np.array([self._at(self.input[k], vin) for k in range(len(self.nodes))])

    def swing(self) -> dict[str, float]:
        """Each node's own capacitance over the whole swing, the mean of its parts."""
        return dict(zip(self.nodes, (float(value) for value in self.own.mean(axis=-1))))


def _label(node: str) -> str:
    return "".join(ch if ch.isalnum() else "_" for ch in node).lower()


def context(driver: Driver, chain: list[cellnet.Stage], rising: bool, forced: str) -> dict[str, bool]:
    """Levels held while one node moves during an edge of the input: the input and the stages
    ahead of the moving node have switched, the stages behind it not yet."""
    before, after = levels(chain, not rising), levels(chain, rising)
    order = [driver.input] + [stage.output for stage in chain]
    place = order.index(forced)
    held = {driver.input: rising}
    for index, stage in enumerate(chain, start=1):
        held[stage.output] = after[stage.output] if index < place else before[stage.output]
    return held


def levels(chain: list[cellnet.Stage], high: bool) -> dict[str, bool]:
    """Logic level of each stage node with the input held high or low."""
    found, level = {}, high
    for stage in chain:
        level = not level
        found[stage.output] = level
    return found


def _pwl(vdd: float) -> str:
    t1, t2 = START_S, START_S + GAP_S
    return (f"pwl(0 0 {t1:g} 0 {t1 + RISE_S:g} {vdd:g} {t2:g} {vdd:g} {t2 + RISE_S:g} 0)")


def windows() -> list[tuple[str, float, float]]:
    """Measurement windows: each part of the swing on the up ramp and the same part on the down ramp."""
    part = RISE_S / BINS
    found = []
    for b in range(BINS):
        found.append((f"up{b}", START_S + b * part, START_S + (b + 1) * part))
        found.append((f"down{b}", START_S + GAP_S + (BINS - 1 - b) * part, START_S + GAP_S + (BINS - b) * part))
    return found


def fixtures(driver: Driver, cell: cellnet.Cell, chain: list[cellnet.Stage], probe_name: str,
             vdd: float) -> tuple[str, list[str]]:
    """Each copy forces the input or one stage node up and down, the others held as they are while
    that node moves during a rising or a falling input edge. Returns the lines and the measurement names."""
    nodes = [stage.output for stage in chain]
    internal = tuple(node for node in nodes if node not in cell.ports)
    ties = dict(driver.ties)
    lines, measures = [], []
    for rising in (True, False):
        for forced in [driver.input] + nodes:
            state = context(driver, chain, rising, forced)
            tag = f"{'r' if rising else 'f'}_{_label(forced)}"
            net = {port: SUPPLIES[port] for port in SUPPLIES}
            for pin, level in ties.items():
                net[pin] = "vpwr" if level else "vgnd"
            lines.append(f"* {forced} forced as it moves on a {'rising' if rising else 'falling'} input")
            sources = {}
            for node in [driver.input] + nodes:
                wire = f"{tag}_{_label(node)}"
                source = f"v{wire}"
                if node == forced:
                    lines.append(f"{source} {wire} 0 {_pwl(vdd)}")
                else:
                    lines.append(f"{source} {wire} 0 dc {vdd if state[node] else 0:g}")
                sources[node] = source
                net[node] = wire
            order = list(cell.ports) + list(internal)
            missing = [port for port in order if port not in net]
            if missing:
                raise NodeCapError(f"{cell.name}: ports {', '.join(missing)} are neither driven nor tied")
            lines.append(f"x{tag} {' '.join(net[port] for port in order)} {probe_name}")
            for node, source in sources.items():
                if node == driver.input and forced != driver.input:
                    continue
                for window, begin, end in windows():
                    name = f"q_{tag}_{_label(node)}_{window}"
                    measures.append(f".measure tran {name} integ i({source}) from={begin:.6g} to={end:.6g}")
    return "\n".join(lines), measures


def deck(driver: Driver, process: str, temp: float, vdd: float, header: str | None = None) -> spice.Deck:
    if not vdd > 0:
        raise NodeCapError(f"supply {vdd!r} V must be positive")
    cell = cellnet.read(driver.cell)
    chain = cellnet.stages(cell, driver.input, driver.output)
    internal = tuple(stage.output for stage in chain if stage.output not in cell.ports)
    probe_name = f"lt_probe_{driver.name}"
    text = cellnet.probe(cell, cells.netlist(driver.cell), internal, probe_name)
    lines, measures = fixtures(driver, cell, chain, probe_name, vdd)
    deck_text = spice.render(
        "driver_caps.sp",
        cell=driver.name,
        process=process,
        temp_label=f"{temp:g}C",
        vdd_label=f"{vdd:g}V",
        models=spice.model_lines(process, temp, header),
        cells=text,
        vdd=f"{vdd:g}",
        fixtures=lines,
        step=f"{STEP_S:g}",
        stop=f"{STOP_S:g}",
        measures="\n".join(measures))
    names = tuple(line.split()[2] for line in measures)
    return spice.Deck(f"node caps {driver.name} {process}/{temp:g}C/{vdd:g}V", deck_text, measures=names)


def caps_from(driver: Driver, measures: dict[str, float], vdd: float, name: str = "node caps"
              ) -> dict[bool, NodeCaps]:
    """Charges per volt in each part of the swing, for a rising (True) and a falling input.

    A source's current is positive flowing into its positive node from outside, so the charge it
    delivers is minus the integral. The channel currents depend on the forced voltage alone, and it
    spends as long in each part on the up ramp as on the down ramp, so they cancel in the difference."""
    cell = cellnet.read(driver.cell)
    chain = cellnet.stages(cell, driver.input, driver.output)
    nodes = [stage.output for stage in chain]
    size = len(nodes)
    part = vdd / BINS

    def per_volt(tag: str, node: str, b: int) -> float:
        charges = []
        for window in (f"up{b}", f"down{b}"):
            key = f"q_{tag}_{_label(node)}_{window}"
            if key not in measures:
                raise NodeCapError(f"deck {name}: measurement {key} missing")
            charges.append(-measures[key])
        return (charges[0] - charges[1]) / (2 * part)

    found = {}
    for rising in (True, False):
        edge = "r" if rising else "f"
        own = np.zeros((size, BINS))
        cross = np.zeros((size, size, BINS))
        from_input = np.zeros((size, BINS))
        for b in range(BINS):
            for k, node in enumerate(nodes):
                from_input[k, b] = per_volt(f"{edge}_{_label(driver.input)}", node, b)
            for j, forced in enumerate(nodes):
                for k, node in enumerate(nodes):
                    value = per_volt(f"{edge}_{_label(forced)}", node, b)
                    if k == j:
                        own[k, b] = value
                    else:
                        cross[k, j, b] = value

        # a node takes charge of its own swing, and gives charge up as another node or the input rises
        if not (np.all(own > 0) and np.all(cross <= RESIDUE_F) and np.all(from_input <= RESIDUE_F)):
            raise NodeCapError(f"deck {name}: {driver.name} gives own {own}, cross {cross} and input "
                               f"{from_input} farads; own charges must be positive and the others not")
        found[rising] = NodeCaps(tuple(nodes), vdd, own, np.minimum(cross, 0.0), np.minimum(from_input, 0.0))
    return found


def measure(driver: Driver, process: str, temp: float, vdd: float, header: str | None = None,
            build: Path | None = None) -> dict[bool, NodeCaps]:
    found = deck(driver, process, temp, vdd, header)
    result = spice.run(found, build)
    return caps_from(driver, result.measures, vdd, found.name)
