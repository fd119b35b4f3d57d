"""Stage capacitances as charge per volt of swing"""

from __future__ import annotations

from dataclasses import dataclass

from leantrace import cells, spice

RISE_S = 100e-12
START_S = 1e-9
GAP_S = 2e-9
SETTLE_S = 1.8e-9
STOP_S = START_S + GAP_S + RISE_S + SETTLE_S + 0.1e-9
STEP_S = 1e-12

# cell, its input pin, the other pins held low
CELLS = {
    "inv_1": ("A", ()),
    "nor2_1": ("A", ("B",)),
}


@dataclass(frozen=True)
class StageCaps:
    """Charge per volt of swing, farads."""
    input: float
    miller: float
    load: float


def _pins(cell: str, node_in: str, node_out: str) -> str:
    pin, held = CELLS[cell]
    ports = {"A": node_in, "B": "0", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr",
             "Y": node_out}
    for name in held:
        ports[name] = "0"
    text = cells.netlist(cell)
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    order = header.split()[2:]
    return " ".join(ports[name] for name in order)


def _ramp(name: str, node: str, vdd: float, first_up: bool) -> str:
    low, high = (0.0, vdd) if first_up else (vdd, 0.0)
    t1, t2 = START_S, START_S + GAP_S
    return (f"{name} {node} 0 pwl(0 {low:g} {t1:g} {low:g} {t1 + RISE_S:g} {high:g} "
            f"{t2:g} {high:g} {t2 + RISE_S:g} {low:g})")


def fixtures(vdd: float) -> str:
    """Per cell: input capacitance with the output free, and output and Miller charge with the
    input held low (suffix l) or high (suffix h) while the output is forced up and down."""
    lines = []
    for cell in CELLS:
        full = cells.full_name(cell)
        lines.append(f"* {cell}")
        lines.append(_ramp(f"vin_{cell}", f"in_{cell}", vdd, True))
        lines.append(f"x_in_{cell} {_pins(cell, f'in_{cell}', f'free_{cell}')} {full}")
        for level, value in (("l", 0.0), ("h", vdd)):
            lines.append(f"vheld_{cell}_{level} held_{cell}_{level} 0 dc {value:g}")
            lines.append(_ramp(f"vout_{cell}_{level}", f"out_{cell}_{level}", vdd, True))
            lines.append(f"x_out_{cell}_{level} {_pins(cell, f'held_{cell}_{level}', f'out_{cell}_{level}')} {full}")
    return "\n".join(lines)


def _tag(vdd: float) -> str:
    return f"v{round(vdd * 1000):04d}"


def runs(vdds: list[float]) -> tuple[str, list[str]]:
    """Control lines that run one transient a supply and integrate the charges."""
    lines, names = [], []
    up = (START_S, START_S + RISE_S + SETTLE_S)
    down = (START_S + GAP_S, START_S + GAP_S + RISE_S + SETTLE_S)
    ramp_up = (START_S, START_S + RISE_S)
    ramp_down = (START_S + GAP_S, START_S + GAP_S + RISE_S)
    for vdd in vdds:
        tag = _tag(vdd)
        lines.append(f"alter vpwr dc={vdd:g}")
        for cell in CELLS:
            lines.append(f"alter @vin_{cell}[pwl] = [ 0 0 {START_S:g} 0 {START_S + RISE_S:g} {vdd:g} "
                         f"{START_S + GAP_S:g} {vdd:g} {START_S + GAP_S + RISE_S:g} 0 ]")
            lines.append(f"alter vheld_{cell}_h dc={vdd:g}")
            for level in ("l", "h"):
                lines.append(f"alter @vout_{cell}_{level}[pwl] = [ 0 0 {START_S:g} 0 {START_S + RISE_S:g} {vdd:g} "
                             f"{START_S + GAP_S:g} {vdd:g} {START_S + GAP_S + RISE_S:g} 0 ]")
        lines.append(f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}")
        for cell in CELLS:
            # gate charge, with the output free to settle
            for edge, (start, stop) in (("r", up), ("f", down)):
                name = f"qin_{cell}_{edge}_{tag}"
                lines.append(f"meas tran {name} integ i(vin_{cell}) from={start:g} to={stop:g}")
                names.append(name)
            # forced output: integrate over the ramps alone, so the channel current cancels
            for level in ("l", "h"):
                for edge, (start, stop) in (("r", ramp_up), ("f", ramp_down)):
                    for node, source in (("out", f"vout_{cell}_{level}"), ("held", f"vheld_{cell}_{level}")):
                        name = f"q{node}_{cell}_{level}{edge}_{tag}"
                        lines.append(f"meas tran {name} integ i({source}) from={start:g} to={stop:g}")
                        names.append(name)
    return "\n".join(lines), names


def deck(process: str, temp: float, vdds: list[float], header: str | None = None) -> spice.Deck:
    vdds = sorted(vdds)
    control, names = runs(vdds)
    text = spice.render(
        "ring_caps.sp",
        process=process,
        temp_label=f"{temp:g}C",
        models=spice.model_lines(process, temp, header),
        cells="".join(cells.netlist(cell) for cell in CELLS),
        vdd0=f"{vdds[0]:g}",
        fixtures=fixtures(vdds[0]),
        runs=control)
    return spice.Deck(f"stage caps {process}/{temp:g}", text, measures=tuple(names))


def caps_from(measures: dict[str, float], vdd: float) -> dict[str, StageCaps]:
    """Charge per volt of swing from the integrated source currents.

    A source's current is positive flowing into its positive node from outside, so the charge
    delivered into the circuit is minus the integral."""
    tag = _tag(vdd)
    out = {}
    for cell in CELLS:
        def charge(name: str) -> float:
            return -measures[name.lower()]

        gate = (charge(f"qin_{cell}_r_{tag}") - charge(f"qin_{cell}_f_{tag}")) / (2 * vdd)
        miller, total = [], []
        for level in ("l", "h"):
            node = (charge(f"qout_{cell}_{level}r_{tag}") - charge(f"qout_{cell}_{level}f_{tag}")) / (2 * vdd)
            coupled = -(charge(f"qheld_{cell}_{level}r_{tag}") - charge(f"qheld_{cell}_{level}f_{tag}")) / (2 * vdd)
            total.append(node)
            miller.append(coupled)
        miller_avg = sum(miller) / 2
        out[cell] = StageCaps(input=gate, miller=miller_avg, load=sum(total) / 2 - miller_avg)
    return out


def measure(process: str, temp: float, vdds: list[float], header: str | None = None, build=None
            ) -> dict[float, dict[str, StageCaps]]:
    result = spice.run(deck(process, temp, vdds, header), build)
    return {vdd: caps_from(result.measures, vdd) for vdd in vdds}
