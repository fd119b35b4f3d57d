"""Domino gate measurements"""

from __future__ import annotations

import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from leantrace import spice
from leantrace.domino import design
from leantrace.domino.design import Device, Gate
from leantrace.sta.liberty import Thresholds

PREFIX = "sky130_fd_pr__"
VDD = design.VDD

# sweep the droop in 1 mV steps
DROOP_STEP_V = 1e-3
TRANSFER_TABLE = "transfer.txt"
# A rise of the inverter's falling output below this is the solver's, not the circuit's. At ss and
# -40 C the output wanders by 11 uV near the supply rail, well inside ngspice's relative tolerance.
TRANSFER_SLACK_V = 1e-4

# time the charge ramps
CHARGE_START_S = 0.2e-9
# Ramp slowly enough for OUT to follow the dynamic node. A 0.2 ns ramp leaves part of the output
# inverter's Miller charge outside the window and reads the whole node 4% low.
CHARGE_RAMP_S = 2e-9
CHARGE_HOLD_S = 1e-9
CHARGE_STEP_S = 1e-12
CHARGE_STOP_S = CHARGE_START_S + 2 * (CHARGE_RAMP_S + CHARGE_HOLD_S)
PARTS = ("pulldown", "keeper", "precharge", "output_gate", "feedback_gate", "dynamic_node")

# time the precharge and evaluation
PRECHARGE_S = 1e-9
CLOCK_EDGE_S = 50e-12
HOLD_S = 0.5e-9
EVALUATE_S = 4e-9
DELAY_STEP_S = 1e-12
RERUNS = 2
DELAY_MEASURES = ("delay", "node_delay", "out_end")


class DominoError(spice.SpiceError):
    """A domino measurement that could not be taken or makes no sense."""


class NoEvaluation(spice.SpiceError):
    """A gate whose output never rose once its input switched, so it has no delay."""

    def __init__(self, message: str, gate: Gate | None = None):
        super().__init__(message)
        self.gate = gate


def _no_evaluation(gate: Gate, reason: str) -> NoEvaluation:
    return NoEvaluation(f"{gate.label} with a {gate.keeper_um:g} um keeper does not evaluate: {reason}", gate)


@dataclass(frozen=True)
class Charges:
    """Charge per volt of the dynamic node's swing, farads. The pulldown entry is one pulldown
    device, and dynamic_node is the whole gate measured at once."""
    pulldown: float
    keeper: float
    precharge: float
    output_gate: float
    feedback_gate: float
    dynamic_node: float


def _default(name: str):
    return next(item.default for item in fields(Gate) if item.name == name)


def keeper(gate: Gate) -> Device:
    return Device(gate.keeper_device, gate.keeper_um)


def devices(gate: Gate) -> dict[str, Device]:
    return {
        "pulldown": gate.pulldown,
        "precharge": gate.precharge,
        "keeper": keeper(gate),
        "feedback_n": gate.feedback_n,
        "feedback_p": gate.feedback_p,
        "output_n": gate.output_n,
        "output_p": gate.output_p,
    }


def check_device(role: str, device: Device) -> None:
    if not (isinstance(device.width, (int, float)) and math.isfinite(device.width) and device.width > 0):
        raise ValueError(f"{role} width {device.width!r} um must be a positive number")
    if not (isinstance(device.fingers, int) and device.fingers >= 1):
        raise ValueError(f"{role} fingers {device.fingers!r} must be a whole number of at least 1")
    kind = "pfet" if role in ("precharge", "keeper", "feedback_p", "output_p") else "nfet"
    if not device.device.startswith(kind + "_"):
        raise ValueError(f"{role} device {device.device!r} must be a {kind}")


def check_gate(gate: Gate) -> Gate:
    if not (isinstance(gate.fan_in, int) and gate.fan_in >= 1):
        raise ValueError(f"fan-in {gate.fan_in!r} must be a whole number of at least 1")
    for role, device in devices(gate).items():
        try:
            check_device(role, device)
        except ValueError as error:
            raise ValueError(f"{gate.label}: {error}") from None
    if not (math.isfinite(gate.load_f) and gate.load_f >= 0):
        raise ValueError(f"{gate.label}: output load {gate.load_f!r} F must be zero or positive")
    return gate


def check_temp(temp: float) -> float:
    if not (isinstance(temp, (int, float)) and math.isfinite(temp)):
        raise ValueError(f"temperature {temp!r} C must be a finite number")
    return temp


def instances(name: str, device: Device, drain: str, gate: str, source: str, body: str,
              width: str | None = None) -> list[str]:
    """One instance a finger, since the kit's devices are never multiplied with m. width, where
    given, is the text of W in place of the device's own, such as a parameter in braces."""
    shown = width if width is not None else f"{device.width:.6g}"
    return [f"x{name}_{finger} {drain} {gate} {source} {body} {PREFIX}{device.device} "
            f"w={shown} l={design.LENGTH_UM:g}"
            for finger in range(1, device.fingers + 1)]


def inverter(name: str, lower: Device, upper: Device, node_in: str, node_out: str) -> list[str]:
    return (instances(f"{name}n", lower, node_out, node_in, "0", "0")
            + instances(f"{name}p", upper, node_out, node_in, "vpwr", "vpwr"))


def subcircuit_name(gate: Gate) -> str:
    return f"domino_{gate.label}"


def inputs(gate: Gate) -> list[str]:
    return [f"in{k}" for k in range(1, gate.fan_in + 1)]


def subcircuit(gate: Gate, name: str | None = None, keeper_parameter: str | None = None) -> str:
    """The gate with ports clk, in1 to inN, d, fb, out and vpwr. The ground is node 0. With
    keeper_parameter, the keeper's W is that parameter of the subcircuit, defaulting to the gate's
    own width, so that alterparam can change it."""
    head = f".subckt {name or subcircuit_name(gate)} clk {' '.join(inputs(gate))} d fb out vpwr"
    width = None
    if keeper_parameter is not None:
        head += f" {keeper_parameter}={gate.keeper_um:.6g}"
        width = "{" + keeper_parameter + "}"
    lines = [head]

    # place the precharge and the keeper
    lines += instances("pre", gate.precharge, "d", "clk", "vpwr", "vpwr")
    lines += instances("keep", keeper(gate), "d", "fb", "vpwr", "vpwr", width)

    # place one pulldown an input
    for k, node in enumerate(inputs(gate), start=1):
        lines += instances(f"pd{k}", gate.pulldown, "d", node, "0", "0")

    # add the inverters and the load
    lines += inverter("fb", gate.feedback_n, gate.feedback_p, "d", "fb")
    lines += inverter("out", gate.output_n, gate.output_p, "d", "out")
    if gate.load_f > 0:
        lines.append(f"cload out 0 {gate.load_f:.6g}")
    lines.append(".ends")
    return "\n".join(lines)


def _title(gate: str, process: str, temp: float) -> dict[str, str]:
    return {"gate": gate, "process": process, "temp_label": f"{temp:g}C"}


def _measure(result: spice.Result, name: str, deck: spice.Deck) -> float:
    """A measure the run must hold, since a run without it gives no number at all."""
    if name not in result.measures:
        raise DominoError(f"deck {deck.name}: measurement {name} missing; log {result.folder / 'run.log'}")
    value = result.measures[name]
    if not math.isfinite(value):
        raise DominoError(f"deck {deck.name}: measurement {name} is {value!r}; log {result.folder / 'run.log'}")
    return value


def droop_deck(process: str, temp: float, header: str | None = None) -> spice.Deck:
    check_temp(temp)
    lower, upper = _default("output_n"), _default("output_p")
    check_device("output_n", lower)
    check_device("output_p", upper)
    feedback_n, feedback_p = _default("feedback_n"), _default("feedback_p")
    check_device("feedback_n", feedback_n)
    check_device("feedback_p", feedback_p)
    level = design.NOISE_SHARE * VDD
    text = spice.render(
        "domino_droop.sp",
        **_title("output inverter", process, temp),
        models=spice.model_lines(process, temp, header),
        vdd=f"{VDD:g}",
        inverter="\n".join(inverter("out", lower, upper, "in", "out")),
        feedback="\n".join(inverter("fb", feedback_n, feedback_p, "in", "fb")),
        step=f"{DROOP_STEP_V:g}",
        measures=f".measure dc droop when v(out)={level:.6g} rise=1",
        table=TRANSFER_TABLE)
    return spice.Deck(f"domino droop {process}/{temp:g}C", text, tables=(TRANSFER_TABLE,), measures=("droop",))


@dataclass(frozen=True)
class Transfer:
    """The DC transfer of the output inverter and of the feedback inverter on the same input (the
    dynamic node) rising, volts, with the droop at NOISE_SHARE of the supply measured in the same
    run."""
    node: np.ndarray
    out: np.ndarray
    droop: float
    feedback: np.ndarray | None = None
    name: str = "transfer"

    def __post_init__(self):
        node, out = np.asarray(self.node, dtype=float), np.asarray(self.out, dtype=float)
        feedback = out if self.feedback is None else np.asarray(self.feedback, dtype=float)
        if node.ndim != 1 or node.shape != out.shape or node.shape != feedback.shape or node.size < 2:
            raise DominoError(f"{self.name}: the transfer needs equal columns of at least two points")
        if not (np.all(np.isfinite(node)) and np.all(np.isfinite(out)) and np.all(np.isfinite(feedback))):
            raise DominoError(f"{self.name}: the transfer holds a value that is not a finite number")
        if not np.all(np.diff(node) > 0):
            raise DominoError(f"{self.name}: the inverter's input does not rise at every point")
        rising = np.flatnonzero(np.diff(out) > TRANSFER_SLACK_V)
        if rising.size:
            at = rising[0]
            raise DominoError(f"{self.name}: the output rises from {out[at]:.6g} V to {out[at + 1]:.6g} V "
                              f"as the input rises to {node[at + 1]:.6g} V, so VDIN is not single")
        object.__setattr__(self, "node", node)
        object.__setattr__(self, "out", out)
        if self.feedback is not None:
            object.__setattr__(self, "feedback", feedback)

    def feedback_at(self, node_volts: float) -> float:
        """The feedback inverter's output, the keeper's gate, with the dynamic node at node_volts,
        linear between points."""
        if self.feedback is None:
            raise DominoError(f"{self.name}: the transfer holds no feedback inverter")
        if not (math.isfinite(node_volts) and self.node[0] <= node_volts <= self.node[-1]):
            raise DominoError(f"{self.name}: node {node_volts!r} V lies outside the curve's "
                              f"{self.node[0]:.6g} to {self.node[-1]:.6g} V")
        return float(np.interp(node_volts, self.node, self.feedback))

    def node_at(self, out_volts: float) -> float:
        """VDIN: the dynamic node at which the output stands at out_volts, linear between the
        two points of the curve that hold it."""
        if not (math.isfinite(out_volts) and self.out[-1] <= out_volts <= self.out[0]):
            raise DominoError(f"{self.name}: output {out_volts!r} V lies outside the curve's "
                              f"{self.out[-1]:.6g} to {self.out[0]:.6g} V")
        after = int(np.argmax(self.out <= out_volts))
        if after == 0:
            return float(self.node[0])
        before = after - 1
        share = (self.out[before] - out_volts) / (self.out[before] - self.out[after])
        return float(self.node[before] + share * (self.node[after] - self.node[before]))


def transfer(process: str, temp: float, header: str | None = None, build: Path | None = None) -> Transfer:
    """The output inverter's whole transfer curve and its droop, from one DC sweep."""
    deck = droop_deck(process, temp, header)
    try:
        result = spice.run(deck, build)
    except spice.MeasureFailed as error:
        raise DominoError(f"the output inverter at {process} {temp:g} C never lifts its output to "
                          f"{design.NOISE_SHARE * VDD:g} V over the whole input sweep: {error}") from None
    value = _measure(result, "droop", deck)
    if not 0 < value < VDD:
        raise DominoError(f"deck {deck.name}: droop {value:g} V lies outside the swing; "
                          f"log {result.folder / 'run.log'}")
    table = result.tables[TRANSFER_TABLE]
    missing = [column for column in ("v(in)", "v(out)", "v(fb)") if column not in table]
    if missing:
        raise DominoError(f"deck {deck.name}: table {TRANSFER_TABLE} lacks {', '.join(missing)}; "
                          f"log {result.folder / 'run.log'}")

    # the sweep lowers the input, so turn it round to a rising input
    return Transfer(np.asarray(table["v(in)"])[::-1], np.asarray(table["v(out)"])[::-1], value,
                    np.asarray(table["v(fb)"])[::-1], deck.name)


def droop(process: str, temp: float, header: str | None = None, build: Path | None = None) -> float:
    """Volts the output inverter's input may fall below the supply before its output rises to
    NOISE_SHARE of the supply."""
    return transfer(process, temp, header, build).droop


def _ramps() -> str:
    up = CHARGE_START_S
    down = up + CHARGE_RAMP_S + CHARGE_HOLD_S
    return (f"pwl(0 0 {up:.6g} 0 {up + CHARGE_RAMP_S:.6g} {VDD:g} {down:.6g} {VDD:g} "
            f"{down + CHARGE_RAMP_S:.6g} 0)")


def windows() -> dict[str, tuple[float, float]]:
    """The up ramp and the down ramp alone. Both spend as long at every voltage, so a channel
    current that follows the forced voltage cancels in the difference."""
    up = CHARGE_START_S
    down = up + CHARGE_RAMP_S + CHARGE_HOLD_S
    return {"up": (up, up + CHARGE_RAMP_S), "down": (down, down + CHARGE_RAMP_S)}


def keeper_channels(gate: Gate) -> dict[str, list[str]]:
    """The keeper's channel current vectors, one a finger, by part. The path names the kit
    model's own inner device, M followed by the subcircuit name."""
    inner = f"m{PREFIX}{gate.keeper_device}"
    fingers = range(1, keeper(gate).fingers + 1)
    return {
        "keeper": [f"@m.xkeeper_{finger}.{inner}[id]" for finger in fingers],
        "dynamic_node": [f"@m.xdynamic_node.xkeep_{finger}.{inner}[id]" for finger in fingers],
    }


def fixtures(gate: Gate) -> tuple[str, list[str], str]:
    """Fixture lines, measures and the save line."""
    ramps = _ramps()
    lines = []

    # force one pulldown's drain, gate off
    lines += ["* pulldown, gate, source and body at ground", f"vpulldown pulldown_d 0 {ramps}"]
    lines += instances("pulldown", gate.pulldown, "pulldown_d", "0", "0", "0")

    # force the keeper's drain, gate on
    lines += ["* keeper, gate at ground, source and body at the supply", f"vkeeper keeper_d 0 {ramps}"]
    lines += instances("keeper", keeper(gate), "keeper_d", "0", "vpwr", "vpwr")

    # force the precharge drain, gate off
    lines += ["* precharge, gate, source and body at the supply", f"vprecharge precharge_d 0 {ramps}"]
    lines += instances("precharge", gate.precharge, "precharge_d", "vpwr", "vpwr", "vpwr")

    # force the inverter inputs, outputs free
    lines += ["* output inverter, output free", f"voutput_gate output_gate_in 0 {ramps}"]
    lines += inverter("output_gate", gate.output_n, gate.output_p, "output_gate_in", "output_gate_out")
    lines += ["* feedback inverter, output free", f"vfeedback_gate feedback_gate_in 0 {ramps}"]
    lines += inverter("feedback_gate", gate.feedback_n, gate.feedback_p, "feedback_gate_in", "feedback_gate_out")

    # force the dynamic node of the whole gate in evaluation
    lines += ["* whole gate, clock high, inputs low, feedback and output free",
              f"vdynamic_node dynamic_node_d 0 {ramps}",
              f"xdynamic_node vpwr {' '.join('0' for _ in inputs(gate))} dynamic_node_d dynamic_node_fb "
              f"dynamic_node_out vpwr {subcircuit_name(gate)}"]

    # integrate the sources and the keeper channels
    measures, saved = [], [f"i(v{part})" for part in PARTS]
    for part in PARTS:
        for window, (begin, end) in windows().items():
            measures.append(f".measure tran q_{part}_{window} integ i(v{part}) from={begin:.6g} to={end:.6g}")
    for part, vectors in keeper_channels(gate).items():
        saved += vectors
        for finger, vector in enumerate(vectors, start=1):
            for window, (begin, end) in windows().items():
                measures.append(f".measure tran channel_{part}_{finger}_{window} integ {vector} "
                                f"from={begin:.6g} to={end:.6g}")
    return "\n".join(lines), measures, ".save " + " ".join(saved)


def charges_deck(gate: Gate, process: str, temp: float, header: str | None = None) -> spice.Deck:
    check_gate(gate)
    check_temp(temp)
    lines, measures, save = fixtures(gate)
    text = spice.render(
        "domino_charges.sp",
        **_title(gate.label, process, temp),
        models=spice.model_lines(process, temp, header),
        subcircuit=subcircuit(gate),
        vdd=f"{VDD:g}",
        fixtures=lines,
        save=save,
        step=f"{CHARGE_STEP_S:g}",
        stop=f"{CHARGE_STOP_S:.6g}",
        measures="\n".join(measures))
    names = tuple(line.split()[2] for line in measures)
    return spice.Deck(f"domino charges {gate.label} keeper {gate.keeper_um:g}um {process}/{temp:g}C",
                      text, measures=names)


def charges_from(gate: Gate, measures: dict[str, float], name: str = "domino charges") -> Charges:
    """A source's current is positive flowing into its positive node from outside, so the charge
    it delivers is minus the integral.

    The keeper's channel current is taken out where the keeper is on. In the whole gate the
    feedback node lags the forced dynamic node, so the keeper turns on at a higher voltage on the
    up ramp than it turns off on the down ramp, and its channel current would not cancel. Left in,
    it adds a share that grows with the ramp (at tt 27 C, 24% of the parts at 0.5 ns and 48% at 5 ns).
    ngspice gives a pfet's id positive out of its drain, the sense of the forced source's current,
    so it is subtracted as it stands."""
    def read(key: str) -> float:
        if key not in measures or not math.isfinite(measures[key]):
            raise DominoError(f"deck {name}: measurement {key} missing or not finite")
        return measures[key]

    channels = keeper_channels(gate)
    found = {}
    for part in PARTS:
        delivered = []
        for window in windows():
            flowing = read(f"q_{part}_{window}")
            for finger in range(1, len(channels.get(part, ())) + 1):
                flowing -= read(f"channel_{part}_{finger}_{window}")
            delivered.append(-flowing)
        found[part] = (delivered[0] - delivered[1]) / (2 * VDD)
    charges = Charges(**found)
    if not all(value > 0 for value in found.values()):
        raise DominoError(f"deck {name}: charges per volt {charges} must all be positive")
    return charges


def charges(gate: Gate, process: str, temp: float, header: str | None = None,
            build: Path | None = None) -> Charges:
    deck = charges_deck(gate, process, temp, header)
    result = spice.run(deck, build)
    return charges_from(gate, result.measures, deck.name)


def _timing(input_ramp: float, reruns: int) -> tuple[float, float, float]:
    """Clock edge, input start and the time the output is read at last. Each rerun doubles the
    time left for the output."""
    clock = PRECHARGE_S
    start = clock + CLOCK_EDGE_S + HOLD_S
    end = start + 3 * input_ramp + EVALUATE_S * 2 ** reruns
    return clock, start, end


def check_thresholds(thresholds: Thresholds) -> Thresholds:
    for name in ("input_rise", "output_rise"):
        value = getattr(thresholds, name)
        if not 0 < value < 1:
            raise ValueError(f"threshold {name} {value!r} must lie inside the swing, between 0 and 1")
    return thresholds


def delay_deck(gate: Gate, process: str, temp: float, input_ramp: float, thresholds: Thresholds,
               header: str | None = None, reruns: int = 0) -> spice.Deck:
    check_gate(gate)
    check_temp(temp)
    check_thresholds(thresholds)
    if not (isinstance(input_ramp, (int, float)) and math.isfinite(input_ramp) and input_ramp > 0):
        raise ValueError(f"input ramp {input_ramp!r} s must be positive")
    clock, start, end = _timing(input_ramp, reruns)
    level = f"{VDD:g}"
    held = inputs(gate)[1:]
    sources = [f"vclk clk 0 pwl(0 0 {clock:.6g} 0 {clock + CLOCK_EDGE_S:.6g} {level})",
               f"vin1 in1 0 pwl(0 0 {start:.6g} 0 {start + input_ramp:.6g} {level})"]
    sources += [f"v{node} {node} 0 dc 0" for node in held]
    step = min(DELAY_STEP_S, input_ramp / 10)

    # Stop a few steps after the last reading, since ngspice cannot find a value at the stop time.
    stop = end + 10 * step
    measures = [
        f".measure tran delay trig v(in1) val={thresholds.input_rise * VDD:.6g} rise=1 "
        f"targ v(out) val={thresholds.output_rise * VDD:.6g} rise=1",
        f".measure tran node_delay trig v(in1) val={thresholds.input_rise * VDD:.6g} rise=1 "
        f"targ v(d) val={VDD / 2:.6g} fall=1",
        f".measure tran out_end find v(out) at={end:.6g}",
    ]
    text = spice.render(
        "domino_delay.sp",
        **_title(gate.label, process, temp),
        models=spice.model_lines(process, temp, header),
        subcircuit=subcircuit(gate),
        vdd=level,
        sources="\n".join(sources),
        ports=f"clk {' '.join(inputs(gate))} d fb out vpwr",
        name=subcircuit_name(gate),
        step=f"{step:.6g}",
        stop=f"{stop:.6g}",
        measures="\n".join(measures))
    name = (f"domino delay {gate.label} keeper {gate.keeper_um:g}um {process}/{temp:g}C "
            f"ramp {input_ramp * 1e12:.4g} ps stop {stop * 1e9:.4g} ns")
    return spice.Deck(name, text, measures=DELAY_MEASURES)


def delay(gate: Gate, process: str, temp: float, input_ramp: float, thresholds: Thresholds,
          header: str | None = None, build: Path | None = None) -> float:
    """Seconds from IN1's rising input threshold to OUT's rising output threshold, the other
    inputs held low, after a precharge."""
    return delays(gate, process, temp, input_ramp, thresholds, header, build)[0]


def delays(gate: Gate, process: str, temp: float, input_ramp: float, thresholds: Thresholds,
           header: str | None = None, build: Path | None = None) -> tuple[float, float]:
    """The delay to OUT's output threshold, and to the dynamic node's VDD/2, where (3.17) ends."""
    failures = []
    for reruns in range(RERUNS + 1):
        deck = delay_deck(gate, process, temp, input_ramp, thresholds, header, reruns)
        try:
            result = spice.run(deck, build)
        except spice.MeasureFailed as error:
            failures.append(str(error))
            continue
        log = result.folder / "run.log"
        value = _measure(result, "delay", deck)
        node = _measure(result, "node_delay", deck)
        settled = _measure(result, "out_end", deck)

        # An output that crossed and fell back, or rose before the input did, has no delay.
        if settled < thresholds.output_rise * VDD:
            raise _no_evaluation(gate, f"deck {deck.name}: the output ends at {settled:g} V, "
                               f"below its threshold; log {log}")
        if not value > 0:
            raise DominoError(f"deck {deck.name}: the output rose {-value:g} s before the input "
                              f"crossed its threshold, so the dynamic node did not hold; log {log}")
        return value, node

    raise _no_evaluation(gate, f"no rising output at {process} {temp:g} C after {RERUNS} reruns with "
                       f"longer stop times; last failure: {failures[-1]}")
