"""Domino gates' unity-gain noise and keeper width in ngspice"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from leantrace import spice
from leantrace.domino import design, measure
from leantrace.domino.design import Gate

VDD = design.VDD

# the noise sweep: every input together from 0 to 0.9 V in 1 mV steps
UGDN_TOP_V = 0.9
UGDN_STEP_V = 1e-3

# A transient ramp this slow stands for a DC sweep. One .dc sweep of many gates is disturbed:
# each gate's fold sends ngspice into gmin stepping, which knocks other gates near their own fold
# into the discharged state. Over a ramp each time point starts from the last one.
RAMP_S = 1e-3

# a first point is precharged with the dynamic node above 90% and the output below 10% of VDD
PRECHARGED_NODE = 0.9
PRECHARGED_OUT = 0.1

# the width bisection
STRESS_NOISES_V = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
BISECTION_STEPS = 10
WIDTH_POINTS = 20
SEARCHES = {"bracket": ("low", "high", "pre"), "bisection": ("lo", "hi", "pre")}


class NoiseError(spice.SpiceError):
    """A noise or width reference that ngspice could not give."""


def check_noise(volts: float) -> float:
    if not (isinstance(volts, (int, float)) and math.isfinite(volts) and 0 < volts < VDD):
        raise ValueError(f"input noise {volts!r} V must lie inside the supply")
    return float(volts)


def _nodesets(k: int) -> str:
    return f".nodeset v(d{k})={VDD:g} v(out{k})=0 v(fb{k})=0"


def _instance(k: int, gate: Gate, node_in: str, name: str, parameter: str = "") -> str:
    ports = " ".join(node_in for _ in measure.inputs(gate))
    return f"x{k} clk {ports} d{k} fb{k} out{k} vpwr {name}{parameter}"


# unity-gain noise

def ugdn_deck(gates: list[Gate], process: str, temp: float, header: str | None = None,
              nodesets: bool = True) -> spice.Deck:
    """One deck, a circuit a gate, every input on one noise ramp. nodesets=False leaves out the
    precharged start, for the test that the precharge check catches it."""
    if not gates:
        raise ValueError("no gate to sweep")
    measure.check_temp(temp)
    subcircuits, circuits, starts, measures, names = [], [], [], [], []
    for k, gate in enumerate(gates, start=1):
        measure.check_gate(gate)
        name = f"domino_{k}"
        subcircuits.append(measure.subcircuit(gate, name))
        circuits.append(_instance(k, gate, "noise", name))
        if nodesets:
            starts.append(_nodesets(k))
        measures += [f".measure tran ugdn{k} find v(noise) when v(out{k})=v(noise) cross=last",
                     f".measure tran node_start{k} find v(d{k}) at=0",
                     f".measure tran out_start{k} find v(out{k}) at=0"]
        names.append(f"ugdn{k}")
    steps = round(UGDN_TOP_V / UGDN_STEP_V)
    text = spice.render(
        "domino_ugdn.sp",
        process=process, temp_label=f"{temp:g}C",
        models=spice.model_lines(process, temp, header),
        subcircuits="\n\n".join(subcircuits),
        vdd=f"{VDD:g}",
        ramp=f"{RAMP_S:.6g}", top=f"{UGDN_TOP_V:g}",
        circuits="\n".join(circuits),
        nodesets="\n".join(starts) if starts else "* (no nodeset)",
        step=f"{RAMP_S / steps:.6g}",
        measures="\n".join(measures))
    starts_named = tuple(f"{kind}{k}" for k in range(1, len(gates) + 1) for kind in ("node_start", "out_start"))
    return spice.Deck(f"domino ugdn {len(gates)} gates {process}/{temp:g}C", text,
                      measures=starts_named, may_fail=tuple(names))


def _label(gate: Gate) -> str:
    return f"{gate.label} with a {gate.keeper_um:g} um keeper"


def check_precharged(gates: list[Gate], measures: dict[str, float], name: str) -> None:
    """Fail naming the first gate whose first point is not precharged."""
    for k, gate in enumerate(gates, start=1):
        node, out = measures.get(f"node_start{k}"), measures.get(f"out_start{k}")
        if node is None or out is None:
            raise NoiseError(f"deck {name}: {_label(gate)} has no first point")
        if not (node > PRECHARGED_NODE * VDD and out < PRECHARGED_OUT * VDD):
            raise NoiseError(f"deck {name}: {_label(gate)} is not precharged at its first point "
                             f"(dynamic node {node:.4g} V, output {out:.4g} V, against above "
                             f"{PRECHARGED_NODE * VDD:.4g} V and below {PRECHARGED_OUT * VDD:.4g} V)")


def ugdn_from(gates: list[Gate], measures: dict[str, float], name: str) -> dict[Gate, float]:
    check_precharged(gates, measures, name)
    found = {}
    for k, gate in enumerate(gates, start=1):
        value = measures.get(f"ugdn{k}")
        if value is None:
            raise NoiseError(f"deck {name}: {_label(gate)} has no crossing of output and input "
                             f"from 0 to {UGDN_TOP_V:g} V")
        if not 0 < value <= UGDN_TOP_V:
            raise NoiseError(f"deck {name}: {_label(gate)} crosses at {value:g} V, outside the sweep")
        found[gate] = value
    return found


def ugdn(gates: list[Gate], process: str, temp: float, header: str | None = None,
         build: Path | None = None) -> dict[Gate, float]:
    """The last crossing of output and input of each gate, clock high, every input on the noise."""
    gates = list(dict.fromkeys(gates))
    deck = ugdn_deck(gates, process, temp, header)
    result = spice.run(deck, build)
    return ugdn_from(gates, result.measures, deck.name)


# keeper width

@dataclass(frozen=True)
class Case:
    """One circuit of the width deck: a gate (its keeper width unused) at one input noise."""
    fan_in: int
    pulldown: str
    noise: float

    @property
    def label(self) -> str:
        return f"or{self.fan_in}_{self.pulldown} at {self.noise:g} V"


@dataclass(frozen=True)
class Width:
    """A bisected keeper width, or the end of the range it lies past."""
    case: Case
    low: float
    high: float
    below: bool
    above: bool

    @property
    def in_range(self) -> bool:
        return not (self.below or self.above)

    @property
    def width(self) -> float | None:
        """The geometric middle of the last interval, where the width brackets."""
        return math.sqrt(self.low * self.high) if self.in_range else None

    @property
    def range_note(self) -> str:
        if self.below:
            return f"holds at {design.KEEPER_MIN_UM:g} um, so its width lies below the range"
        if self.above:
            return f"fails at {design.KEEPER_MAX_UM:g} um, so its width lies above the range"
        return ""


def _sweep() -> str:
    step = RAMP_S / WIDTH_POINTS
    return f"tran {step:.6g} {RAMP_S:.6g} 0 {step:.6g}"


def _judge(k: int, noise: float) -> list[str]:
    """Pass where the output stays at or below the noise; count a first point not precharged."""
    node_min, out_max = PRECHARGED_NODE * VDD, PRECHARGED_OUT * VDD
    return [f"meas tran peak{k} max v(out{k})",
            f"let pass = peak{k} le {noise:.6g}",
            f"let started = $pre{k} + (v(d{k})[0] lt {node_min:.6g}) + (v(out{k})[0] gt {out_max:.6g})",
            f'set pre{k} = "$&started"']


def bracket(noises: list[float]) -> str:
    """The control block of the bracket: every keeper at each end of the range."""
    ks = range(1, len(noises) + 1)
    lines = [f"set pre{k} = 0" for k in ks]
    for end, flag in ((design.KEEPER_MIN_UM, "low"), (design.KEEPER_MAX_UM, "high")):
        lines.append(f"* every keeper at {end:g} um")
        lines += [f"alterparam wk{k} = {end:g}" for k in ks]
        lines += ["reset", _sweep()]
        for k in ks:
            lines += _judge(k, noises[k - 1]) + [f'set {flag}{k} = "$&pass"']
        lines.append("destroy all")
    for k in ks:
        lines += [f"echo low{k} = $low{k}", f"echo high{k} = $high{k}", f"echo pre{k} = $pre{k}"]
    return "\n".join(lines)


def bisection(noises: list[float]) -> str:
    """The control block of a count-limited bisection in the log of the width, every circuit at
    once. Shell variables carry the intervals, since vectors go with each destroy."""
    ks = range(1, len(noises) + 1)
    lines = []
    for k in ks:
        lines += [f"set lo{k} = {design.KEEPER_MIN_UM:g}", f"set hi{k} = {design.KEEPER_MAX_UM:g}",
                  f"set pre{k} = 0"]
    lines += [f"repeat {BISECTION_STEPS}"]
    for k in ks:
        lines += [f"let w = sqrt($lo{k} * $hi{k})", f'set w{k} = "$&w"', f"alterparam wk{k} = $w{k}"]
    lines += ["reset", _sweep()]
    for k in ks:
        lines += _judge(k, noises[k - 1])
        lines += [f"let next = pass * $w{k} + (1 - pass) * $hi{k}", f'set hi{k} = "$&next"',
                  f"let next = pass * $lo{k} + (1 - pass) * $w{k}", f'set lo{k} = "$&next"']
    lines += ["destroy all", "end"]
    for k in ks:
        lines += [f"echo lo{k} = $lo{k}", f"echo hi{k} = $hi{k}", f"echo pre{k} = $pre{k}"]
    return "\n".join(lines)


def width_deck(cases: list[Case], process: str, temp: float, header: str | None = None,
               search: str = "bisection") -> spice.Deck:
    """One deck, a circuit a case. search is "bracket", both ends of the range, or "bisection"."""
    if not cases:
        raise ValueError("no width case to bisect")
    if search not in SEARCHES:
        raise ValueError(f"search {search!r} must be one of {', '.join(SEARCHES)}")
    measure.check_temp(temp)
    kinds = {}
    subcircuits, parameters, circuits, starts = [], [], [], []
    for k, case in enumerate(cases, start=1):
        check_noise(case.noise)
        gate = measure.check_gate(design.gate(case.fan_in, case.pulldown, design.KEEPER_MIN_UM))
        if (case.fan_in, case.pulldown) not in kinds:
            name = f"domino_{len(kinds) + 1}"
            kinds[(case.fan_in, case.pulldown)] = name
            subcircuits.append(measure.subcircuit(gate, name, "wk"))
        parameters.append(f".param wk{k}={design.KEEPER_MIN_UM:g}")
        circuits += [f"e{k} in{k} 0 unit 0 {case.noise:.6g}",
                     _instance(k, gate, f"in{k}", kinds[(case.fan_in, case.pulldown)], f" wk={{wk{k}}}")]
        starts.append(_nodesets(k))
    noises = [case.noise for case in cases]
    text = spice.render(
        "domino_keeper_width.sp",
        search=search, process=process, temp_label=f"{temp:g}C",
        models=spice.model_lines(process, temp, header),
        subcircuits="\n\n".join(subcircuits),
        vdd=f"{VDD:g}",
        ramp=f"{RAMP_S:.6g}",
        parameters="\n".join(parameters),
        circuits="\n".join(circuits),
        nodesets="\n".join(starts),
        control=bracket(noises) if search == "bracket" else bisection(noises))
    names = tuple(f"{kind}{k}" for k in range(1, len(cases) + 1) for kind in SEARCHES[search])
    return spice.Deck(f"domino keeper width {search} {len(cases)} cases {process}/{temp:g}C", text, measures=names)


def _values(case: Case, k: int, measures: dict[str, float], kinds: tuple[str, ...], name: str) -> dict:
    values = {kind: measures.get(f"{kind}{k}") for kind in kinds}
    missing = [kind for kind, value in values.items() if value is None]
    if missing:
        raise NoiseError(f"deck {name}: {case.label} lacks {', '.join(missing)}")
    if values["pre"] != 0:
        raise NoiseError(f"deck {name}: {case.label} was not precharged at the first point of "
                         f"{values['pre']:g} of its sweeps")
    return values


def brackets_from(cases: list[Case], measures: dict[str, float], name: str) -> list[tuple[bool, bool]]:
    """Each case's pass flags at the narrowest and at the widest keeper."""
    found = []
    for k, case in enumerate(cases, start=1):
        values = _values(case, k, measures, SEARCHES["bracket"], name)
        for kind in ("low", "high"):
            if values[kind] not in (0, 1):
                raise NoiseError(f"deck {name}: {case.label} has pass flag {kind} = {values[kind]:g}")
        found.append((values["low"] == 1, values["high"] == 1))
    return found


def intervals_from(cases: list[Case], measures: dict[str, float], name: str) -> list[tuple[float, float]]:
    found = []
    for k, case in enumerate(cases, start=1):
        values = _values(case, k, measures, SEARCHES["bisection"], name)
        low, high = values["lo"], values["hi"]
        if not design.KEEPER_MIN_UM <= low < high <= design.KEEPER_MAX_UM:
            raise NoiseError(f"deck {name}: {case.label} ends with the interval {low:g} to {high:g} um")
        if high == design.KEEPER_MAX_UM or low == design.KEEPER_MIN_UM:
            raise NoiseError(f"deck {name}: {case.label} never turned at one end of the range "
                             f"({low:g} to {high:g} um), though its bracket held")
        found.append((low, high))
    return found


def widths(cases: list[Case], process: str, temp: float, header: str | None = None,
           build: Path | None = None) -> list[Width]:
    """The narrowest keeper that holds each case's output at or below its input noise, bisected
    between the kit's narrowest keeper and KEEPER_MAX_UM, where the two ends bracket it."""
    deck = width_deck(cases, process, temp, header, "bracket")
    flags = brackets_from(cases, spice.run(deck, build).measures, deck.name)
    inside = [case for case, (low, high) in zip(cases, flags) if not low and high]
    intervals = {}
    if inside:
        deck = width_deck(inside, process, temp, header, "bisection")
        intervals = dict(zip(inside, intervals_from(inside, spice.run(deck, build).measures, deck.name)))
    found = []
    for case, (low, high) in zip(cases, flags):
        lower, upper = intervals.get(case, (design.KEEPER_MIN_UM, design.KEEPER_MAX_UM))
        found.append(Width(case, lower, upper, below=low, above=not high))
    return found
