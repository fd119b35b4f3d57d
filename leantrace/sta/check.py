"""SPEF read check"""

from __future__ import annotations

import re
import sys
from pathlib import Path
from typing import Iterable

from leantrace import spice
from leantrace.sta import liberty as kit_liberty
from leantrace.sta.runner import TROUBLE, StaError, render, run_sta, sections, sta_version

TEMPLATES = Path(__file__).parent
ANNOTATION_COUNT = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
ANNOTATION_PIN = re.compile(r"^( +)(\S+)$")


def _check_output(output: str) -> list[str]:
    """Problems in the output of check.tcl; none for a SPEF that sta reads whole."""
    problems = [f"sta printed {line.strip()!r}" for line in output.splitlines() if TROUBLE.search(line)]
    found, before = sections(output)
    problems += [f"unknown line {line!r}" for line in before if line.strip() and not TROUBLE.search(line)]
    markers = [marker for marker, _ in found]
    if markers != ["annotation", "end"]:
        return problems + [f"sections {markers}, expected annotation and end"]
    problems += [f"unknown line {line!r}" for line in found[1][1] if line.strip()]

    counts: dict[str, int] = {}
    listed: dict[str, list[str]] = {}
    kind = None
    for line in found[0][1]:
        if not line.strip():
            continue
        count = ANNOTATION_COUNT.match(line)
        pin = ANNOTATION_PIN.match(line)
        if count:
            kind = "partial" if count.group(2) else "none"
            counts[kind] = int(count.group(1))
            listed[kind] = []
        elif pin and kind:
            # a partially annotated driver lists its unreached loads one step further in
            if kind == "none" or len(pin.group(1)) == 1:
                listed[kind].append(pin.group(2))
        else:
            problems.append(f"unknown line {line!r}")

    if set(counts) != {"none", "partial"}:
        return problems + ["report_parasitic_annotation printed no counts"]
    for kind, count in counts.items():
        if count != len(listed[kind]):
            problems.append(f"{count} {kind} drivers counted but {len(listed[kind])} listed")
    if counts["partial"]:
        problems.append(f"parasitics reach only part of the net of {', '.join(listed['partial'])}")
    driven = [pin for pin in listed["none"] if pin.startswith("drv/")]
    if driven:
        problems.append(f"no parasitics on the net of {', '.join(driven)}")
    return problems


def check(spef_paths: Iterable[Path]) -> list[Path]:
    """Read every SPEF with its netlist (NET.v beside NET.spef) into sta; every Warning or Error line
    fails, naming the file."""
    paths = [Path(path) for path in spef_paths]
    if not paths:
        raise StaError("no SPEF to check")
    sta_version()
    liberty = kit_liberty.kit()
    folder = spice.build_dir() / "sta" / "check"
    folder.mkdir(parents=True, exist_ok=True)
    failures = []
    for number, path in enumerate(paths, start=1):
        verilog = path.with_suffix(".v")
        if not path.is_file() or not verilog.is_file():
            failures.append(f"{path}: no {'SPEF' if not path.is_file() else 'netlist ' + verilog.name}")
            continue
        script = folder / f"{number}_{path.stem}.tcl"
        script.write_text(render(TEMPLATES / "check.tcl", liberty=liberty, netlist=verilog.resolve(),
                                 spef=path.resolve()))
        try:
            problems = _check_output(run_sta(script))
        except StaError as error:
            problems = [str(error)]
        failures += [f"{path}: {problem}" for problem in problems]
        print(f"sta check {number}/{len(paths)}: {path} {'failed' if problems else 'read cleanly'}",
              file=sys.stderr, flush=True)
    if failures:
        raise StaError("SPEF check failed:\n  " + "\n  ".join(failures))
    return paths
