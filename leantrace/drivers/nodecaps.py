"""Driver node capacitances from ngspice"""

from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np

from leantrace import cells, spice
from leantrace.drivers import cellnet, network
from leantrace.drivers.drivers import Driver

RISE_S = 120e-12
BINS = 6
START_S = 0.5e-9
GAP_S = 1e-9
STOP_S = START_S + GAP_S + RISE_S + 0.2e-9
STEP_S = 1e-12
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

    @cached_property
    def _rows(self) -> tuple[list, list]:
        """The charge tables as plain lists: own and cross by [node][column][part], input by
        [node][part]."""
        size = len(self.nodes)
        full = self.cross.copy()
        full[np.arange(size), np.arange(size)] = self.own
        return full.tolist(), self.input.tolist()

    @cached_property
    def arrays(self) -> tuple[np.ndarray, np.ndarray]:
        """The charge tables as arrays for the compiled node equations: own and cross by [node,
        column, part], input by [node, part]."""
        rows, inputs = self._rows
        return np.array(rows, dtype=float), np.array(inputs, dtype=float)

    def _place(self, volts: float) -> tuple[int, float]:
        """Lower part index and the share of the next part, flat beyond the centres of the end
        parts."""
        place = min(max(volts * BINS / self.vdd - 0.5, 0.0), BINS - 1 - 1e-12)
        index = int(place)
        return index, place - index

    def matrix_values(self, volts: list[float], extra: dict[str, float] | None = None) -> list[list[float]]:
        """dQ/dV of the nodes at their voltages, with extra capacitance to ground by node, on
        plain floats for the integrator. Column j is read at node j's voltage."""
        weights = [self._place(value) for value in volts]
        matrix = [[parts[index] * (1 - share) + parts[index + 1] * share
                   for parts, (index, share) in zip(row, weights)] for row in self._rows[0]]
        if extra:
            for k, node in enumerate(self.nodes):
                matrix[k][k] += extra.get(node, 0.0)
        return matrix

    def input_values(self, vin: float) -> list[float]:
        """Charge each node takes per volt of the input pin's swing, at the input's voltage."""
        index, share = self._place(vin)
        return [row[index] * (1 - share) + row[index + 1] * share for row in self._rows[1]]

    def matrix(self, volts, extra: dict[str, float] | None = None) -> np.ndarray:
        return np.array(self.matrix_values(np.asarray(volts, dtype=float).tolist(), extra))

    def from_input(self, vin: float) -> np.ndarray:
        return np.array(self.input_values(float(vin)))

    def swing(self) -> dict[str, float]:
        """Each node's own capacitance over the whole swing, the mean of its parts."""
        return dict(zip(self.nodes, (float(value) for value in self.own.mean(axis=-1))))


def _label(node: str) -> str:
    return "".join(ch if ch.isalnum() else "_" for ch in node).lower()


def context(net: network.Network, rising: bool, forced: str) -> dict[str, bool]:
    """Levels held while one node moves during an edge of the input: the input and the nodes
    nearer the input than the moving node have switched, the nodes farther on not yet. Nodes as
    near as the moving one are held at their levels after the edge."""
    before, after = net.levels(not rising), net.levels(rising)
    driven = net.driver.input
    place = 0 if forced == driven else net.depth[forced]
    held = {driven: rising}
    for node in net.states:
        held[node] = after[node] if net.depth[node] <= place else before[node]
    return held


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


def fixtures(net: network.Network, probe_name: str, vdd: float) -> tuple[str, list[str]]:
    """Each copy forces the input or one moving node up and down, the others held as they are while
    that node moves during a rising or a falling input edge. Returns the lines and the measures."""
    driver, cell = net.driver, net.cell
    internal = tuple(node for node in net.states if node not in cell.ports)
    lines, measures = [], []
    for rising in (True, False):
        for forced in [driver.input] + list(net.states):
            state = context(net, rising, forced)
            tag = f"{'r' if rising else 'f'}_{_label(forced)}"
            ports = {port: SUPPLIES[port] for port in SUPPLIES}
            for pin, level in driver.ties:
                ports[pin] = "vpwr" if level else "vgnd"
            lines.append(f"* {forced} forced as it moves on a {'rising' if rising else 'falling'} input")
            sources = {}
            for node in [driver.input] + list(net.states):
                wire = f"{tag}_{_label(node)}"
                source = f"v{wire}"
                if node == forced:
                    lines.append(f"{source} {wire} 0 {_pwl(vdd)}")
                else:
                    lines.append(f"{source} {wire} 0 dc {vdd if state[node] else 0:g}")
                sources[node] = source
                ports[node] = wire
            order = list(cell.ports) + list(internal)
            missing = [port for port in order if port not in ports]
            if missing:
                raise NodeCapError(f"{cell.name}: ports {', '.join(missing)} are neither driven nor tied")
            lines.append(f"x{tag} {' '.join(ports[port] for port in order)} {probe_name}")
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
    net = network.build(driver)
    internal = tuple(node for node in net.states if node not in net.cell.ports)
    probe_name = f"lt_probe_{driver.name}"
    text = cellnet.probe(net.cell, cells.netlist(driver.cell), internal, probe_name)
    lines, measures = fixtures(net, probe_name, vdd)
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
    nodes = list(network.build(driver).states)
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

        # a node takes charge of its own swing, and the nodes together store charge
        stores = all(np.all(np.linalg.eigvals(np.diag(own[:, b]) + cross[:, :, b]).real > 0) for b in range(BINS))
        if not (np.all(own > 0) and stores and np.all(np.isfinite(from_input))):
            raise NodeCapError(f"deck {name}: {driver.name} gives own {own}, cross {cross} and input "
                               f"{from_input} farads; own charges must be positive and the matrix must store "
                               "charge")
        found[rising] = NodeCaps(tuple(nodes), vdd, own, cross, from_input)
    return found


def measure(driver: Driver, process: str, temp: float, vdd: float, header: str | None = None,
            build: Path | None = None) -> dict[bool, NodeCaps]:
    found = deck(driver, process, temp, vdd, header)
    result = spice.run(found, build)
    return caps_from(driver, result.measures, vdd, found.name)
