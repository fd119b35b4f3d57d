"""Wire-only figure"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path


from leantrace import spice
from leantrace.drivers import pins
from leantrace.sta import liberty
from leantrace.sta.liberty import Thresholds
from leantrace.waveform import Waveform, WaveformError
from leantrace.rc import ladder, moments, response, spef, technology, trees
from leantrace.rc.ladder import DRIVE_OHM, Reference, Stimulus
from leantrace.rc.trees import RCTree

TREES = tuple(trees.SHAPES)
DRIVER = "driver:X"
SHARE = 0.05
FLOOR_S = 2e-12

# label each figure for the report
METHODS = {
    "pi": "pi-model sink delay",
    "d2m": "D2M sink delay",
    "elmore": "Elmore sink delay",
    "pin": "pi-model pin delay",
    "slew": "pi-model sink slew",
}


class StudyError(RuntimeError):
    """A case of the wire study that gave no figure."""


@dataclass(frozen=True)
class Setup:
    """The condition of the study: thresholds, measured pin loads and the wire layer."""
    process: str
    temp: float
    vdd: float
    thresholds: Thresholds
    caps: dict[str, pins.PinCap]
    layer: technology.Layer
    liberty: Path


@dataclass(frozen=True)
class Case:
    method: str
    tree: str
    length_um: float
    stimulus: str
    sink: str
    model: float
    ngspice: float

    @property
    def ratio(self) -> float:
        return ratio(self.model, self.ngspice)

    @property
    def where(self) -> str:
        return f"{self.stimulus} {self.sink}"


@dataclass(frozen=True)
class Row:
    """The worst case of one figure at one tree and length. fallbacks is None where the method
    has none to count."""
    method: str
    tree: str
    length_um: float
    ratio: float
    where: str
    model: float
    ngspice: float
    fallbacks: int | None
    cases: int

    @property
    def miss(self) -> bool:
        return self.ratio > 1.0


@dataclass(frozen=True)
class Models:
    """Model figures of one stimulus: the pin delay, and per sink pin the three sink delays and the
    pi-path slew, with the fallbacks taken."""
    pin: float
    pi: dict[str, float]
    d2m: dict[str, float]
    elmore: dict[str, float]
    slew: dict[str, float]
    one_pole: dict[str, bool]
    pure_delay: dict[str, bool]


def ratio(model: float, ngspice: float) -> float:
    """abs(model - ngspice) over 5% of ngspice or 2 ps, whichever is larger."""
    if not (math.isfinite(model) and math.isfinite(ngspice)):
        raise StudyError(f"model {model!r} s or ngspice {ngspice!r} s is not a finite time")
    return abs(model - ngspice) / max(SHARE * abs(ngspice), FLOOR_S)


def worst(cases: list[Case]) -> Case:
    """The case with the largest ratio; the first of equals."""
    if not cases:
        raise StudyError("no cases to pick the worst from")
    found = cases[0]
    for case in cases[1:]:
        if case.ratio > found.ratio:
            found = case
    return found


def prepare(process: str = pins.PROCESS, temp: float = pins.TEMP_C, vdd: float = pins.VDD,
            header: str | None = None, liberty_path: Path | None = None, build: Path | None = None) -> Setup:
    path = Path(liberty_path) if liberty_path else liberty.default_path()
    thresholds = liberty.thresholds(path)
    print(f"wires: pin capacitances at {process} {temp:g} C {vdd:g} V", file=sys.stderr)
    caps = pins.measure(process, temp, vdd, header, build)
    return Setup(process, temp, vdd, thresholds, caps, technology.read(), path)


def spef_tree(tree: RCTree, folder: Path) -> RCTree:
    """The tree as the SPEF reader sees it, from the SPEF written for it."""
    path = spef.write(tree, DRIVER, folder / f"{tree.net}_{tree.length_um:g}um.spef")
    read = spef.read(path, net=tree.net)
    names = {sink.name for sink in read.sinks}
    missing = [sink.name for sink in tree.sinks if sink.name not in names]
    if missing:
        raise StudyError(f"{path}: sink pins {', '.join(missing)} did not come back from the SPEF reader")
    return read


def carry(source: Waveform, pin: Waveform, loaded: RCTree, transfer, thresholds: Thresholds, vdd: float,
          rising_in: bool = True, rising_out: bool = True, d2m: bool = True) -> Models:
    """Sink figures of a pin waveform on a loaded tree with its transfer moments: through the
    two-pole transfer, convolved with the D2M lognormal, and the pin delay plus m1. With d2m
    False the lognormal is left out and its figures stay empty."""
    pin_delay = response.delay(source, pin, vdd, rising_in, rising_out, thresholds)
    figures = Models(pin_delay, {}, {}, {}, {}, {}, {})
    for sink in loaded.sinks:
        m1, m2, m3 = (float(value) for value in transfer[:, sink.node])

        # carry the pin waveform through the two-pole sink transfer
        poles = moments.two_pole(m1, m2, m3)
        wave = response.through(pin, poles)
        figures.pi[sink.name] = response.delay(source, wave, vdd, rising_in, rising_out, thresholds)
        figures.slew[sink.name] = response.slew(wave, vdd, rising_out, thresholds)
        figures.one_pole[sink.name] = poles.one_pole

        # convolve the pin waveform with the D2M lognormal
        if d2m:
            wave, pure = response.lognormal(pin, m1, m2)
            figures.d2m[sink.name] = response.delay(source, wave, vdd, rising_in, rising_out, thresholds)
            figures.pure_delay[sink.name] = pure

        figures.elmore[sink.name] = pin_delay + m1
    return figures


def models(loaded: RCTree, stimulus: Stimulus, thresholds: Thresholds, vdd: float, span: float) -> Models:
    """Pin and sink figures of one stimulus behind the drive resistance on a loaded tree."""
    transfer = moments.transfer_moments(loaded, 3)
    source = response.ramp(vdd, stimulus.full, True, 0.0, span)
    pin = response.pi_pin(source, DRIVE_OHM, moments.pi_model(loaded))
    return carry(source, pin, loaded, transfer, thresholds, vdd)


def compare(reference: Reference, model_tree: RCTree, loads: dict[str, float], setup: Setup) -> list[Row]:
    """Rows of one tree and length, from its ngspice reference and the tree the models read."""
    built = reference.ladder.tree
    name, length = built.net, built.length_um
    loaded = model_tree.with_loads(loads)
    cases: dict[str, list[Case]] = {method: [] for method in METHODS}
    one_pole = pure_delay = 0

    for stimulus in reference.ladder.stimuli:
        try:
            found = models(loaded, stimulus, setup.thresholds, setup.vdd, reference.ladder.stop)
        except (moments.ReductionError, response.ResponseError, WaveformError) as error:
            raise StudyError(f"{name} {length:g} um {stimulus.name}: {error}") from error

        # compare the pin, then every sink
        cases["pin"].append(Case("pin", name, length, stimulus.name, "pin",
                                 found.pin, reference.pin[stimulus.name]))
        for sink in built.sinks:
            timing = reference.sinks[stimulus.name][sink.name]
            for method in ("pi", "d2m", "elmore"):
                model = getattr(found, method)[sink.name]
                cases[method].append(Case(method, name, length, stimulus.name, sink.name, model, timing.delay))
            cases["slew"].append(Case("slew", name, length, stimulus.name, sink.name,
                                      found.slew[sink.name], timing.slew))
            one_pole += found.one_pole[sink.name]
            pure_delay += found.pure_delay[sink.name]

    fallbacks = {"pi": one_pole, "slew": one_pole, "d2m": pure_delay, "elmore": None, "pin": None}
    rows = []
    for method in METHODS:
        case = worst(cases[method])
        rows.append(Row(method, name, length, case.ratio, case.where, case.model, case.ngspice,
                        fallbacks[method], len(cases[method])))
    return rows


def run_case(tree_name: str, length_um: float, setup: Setup, build: Path | None = None) -> list[Row]:
    tree = trees.build(tree_name, length_um, setup.layer.ohm_per_um, setup.layer.farad_per_um)
    loads = pins.loads(tree, setup.caps, rising=True)
    reference = ladder.simulate(ladder.ladder_deck(tree, loads, setup.thresholds, setup.vdd), build)
    folder = (Path(build).resolve() if build else spice.build_dir()) / "wires" / "spef"
    rows = compare(reference, spef_tree(tree, folder), loads, setup)
    state = "cached" if reference.cached else "run"
    ratios = ", ".join(f"{row.method} {row.ratio:.2f}" for row in rows)
    print(f"wires: {reference.ladder.deck.name} ({state}): {ratios}", file=sys.stderr)
    return rows


def figures(setup: Setup | None = None, tree_names: tuple[str, ...] = TREES,
            lengths: tuple[float, ...] = trees.LENGTHS_UM, build: Path | None = None) -> list[Row]:
    """One row a figure, tree and length."""
    setup = setup or prepare(build=build)
    rows = []
    for name in tree_names:
        for length in lengths:
            rows += run_case(name, length, setup, build)
    return rows


def _percent(share: float) -> str:
    return f"{share * 100:g}%"


def _series(items: list[str]) -> str:
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def _ratio(value: float) -> str:
    """Two decimals, and more where a miss would otherwise read 1.00."""
    text = f"{value:.2f}"
    if value > 1.0 and text == "1.00":
        text = f"{value:.6f}".rstrip("0")
    return text


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:.1f}"


def section(rows: list[Row], setup: Setup) -> str:
    """The Markdown section of reports/wires.md."""
    if not rows:
        raise StudyError("no rows to report")
    th = setup.thresholds
    names = sorted({row.tree for row in rows}, key=lambda name: TREES.index(name) if name in TREES else len(TREES))
    lengths = sorted({row.length_um for row in rows})
    slews = [f"{slew * 1e12:g}" for slew in ladder.SLEWS_S]
    slews = f"{', '.join(slews[:-1])} or {slews[-1]}"
    loads = _series([f"{cell.removeprefix('sky130_fd_sc_hd__')} A {cap.rise * 1e15:.3f} fF"
                     for cell, cap in setup.caps.items()])
    text = [
        "## Wire-only figure",
        "",
        f"Each tree ({_series(names)}) was built at {_series([f'{value:g}' for value in lengths])} um of "
        f"{setup.layer.name}, with {setup.layer.ohm_per_um:.4g} ohm and {setup.layer.farad_per_um * 1e15:.4g} fF "
        f"a micron from the technology LEF. One ngspice deck a tree and length holds the full ladder "
        f"four times, each copy driven through {DRIVE_OHM / 1e3:g} kohm by a rising ramp of {slews} ps "
        f"Liberty slew or by a {ladder.STEP_EDGE_S * 1e12:g} ps step. Each sink pin carries the rise "
        f"input capacitance measured in ngspice at {setup.process}, {setup.temp:g} C and {setup.vdd:g} V "
        f"({loads}). The models read the SPEF written for the same tree, with the same loads. Delays run "
        f"from the source's {_percent(th.input_rise)} crossing to the node's {_percent(th.output_rise)} "
        f"crossing, and slews are {th.slew_lower_rise * 100:g}-{_percent(th.slew_upper_rise)} over a "
        f"derate of {th.slew_derate:g}, as in the header of {setup.liberty.name}. A ratio is "
        f"abs(model - ngspice) / max({_percent(SHARE)} of ngspice, {FLOOR_S * 1e12:g} ps), the worst over "
        f"the stimuli and sinks. A ratio past 1.0 is listed as a miss; the figure gates nothing yet.",
        "",
        "| Tree | Length (um) | Figure | Worst ratio | Where | Model (ps) | ngspice (ps) | Fallbacks |",
        "|---|---:|---|---:|---|---:|---:|---:|",
    ]
    for row in rows:
        fallbacks = "n/a" if row.fallbacks is None else f"{row.fallbacks} of {row.cases}"
        text.append(f"| {row.tree} | {row.length_um:g} | {METHODS[row.method]} | {_ratio(row.ratio)} | {row.where} "
                    f"| {_ps(row.model)} | {_ps(row.ngspice)} | {fallbacks} |")
    text.append("")
    text.append("Fallbacks count the sink cases where the two-pole match fell back to the Elmore pole "
                "(pi-model rows) or where D2M was not below m1, so a pure delay stood in for the lognormal "
                "(D2M rows).")
    text.append("")

    missed = [row for row in rows if row.miss]
    if missed:
        text.append("Misses:")
        text.append("")
        text += [f"- {row.tree} at {row.length_um:g} um, {METHODS[row.method]}: ratio {_ratio(row.ratio)} at "
                 f"{row.where} ({_ps(row.model)} ps against {_ps(row.ngspice)} ps)" for row in missed]
    else:
        text.append("No case is past 1.0.")
    return "\n".join(text) + "\n"
