"""OpenSTA runs and their output"""

from __future__ import annotations

import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from leantrace import spice

VERSION = "3.1.0"
TIMEOUT_S = 60.0


class StaError(RuntimeError):
    """An OpenSTA run that failed, warned, or printed what the parser does not know."""


# runs

@lru_cache(maxsize=1)
def sta_version() -> str:
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    out = subprocess.run(["sta", "-version"], capture_output=True, text=True, check=False, timeout=TIMEOUT_S)
    version = (out.stdout + out.stderr).strip()

    # the parsers and the workarounds in the scripts were checked against this version's output only
    if version != VERSION:
        raise StaError(f"sta reports version {version!r}; lean-trace reads the output of {VERSION}")
    return version


def render(template: Path, **values) -> str:
    """A Tcl template with its @names filled in."""
    text = Path(template).read_text()
    try:
        return spice.DeckTemplate(text).substitute(values)
    except KeyError as missing:
        raise StaError(f"Tcl template {Path(template).name} needs a value for {missing}") from None


def run_sta(script: Path, timeout: float = TIMEOUT_S) -> str:
    """Standard output and error of one sta run, also kept as the script's .log."""
    sta_version()
    log = script.with_suffix(".log")
    command = ["sta", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                              cwd=script.parent, check=False)
    except subprocess.TimeoutExpired:
        raise StaError(f"{script}: sta did not finish in {timeout:g} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise StaError(f"{script}: sta exited with status {done.returncode} (log {log}):\n{tail}")
    return output


# output

MARK = "lean-trace: "
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"warning|error", re.I)
UNIT_LINE = re.compile(r"^\s*(\w+) (\d\S*)$")
ARROWS = {"^": "rise", "v": "fall"}

# lines of report_checks -format full with the capacitance, slew and input_pin fields
PATH_LINES = {
    "start": re.compile(r"^Startpoint: (\S+) \(input port\)$"),
    "end": re.compile(r"^Endpoint: (\S+) \(output port\)$"),
    "group": re.compile(r"^Path Group: (\S+)$"),
    "type": re.compile(r"^Path Type: (\S+)$"),
    "header": re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    "rule": re.compile(r"^-{20,}$"),
    "row": re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v]) (.+)$"),
    "arrival": re.compile(rf"^\s*({NUMBER})\s+data arrival time$"),
    "unconstrained": re.compile(r"^\(Path is unconstrained\)$"),
}


def sections(text: str) -> tuple[list[tuple[str, list[str]]], list[str]]:
    """Marker lines with the lines that follow each, and the lines before the first marker."""
    found: list[tuple[str, list[str]]] = []
    before: list[str] = []
    for line in text.splitlines():
        if line.startswith(MARK):
            found.append((line[len(MARK):].strip(), []))
        elif found:
            found[-1][1].append(line)
        else:
            before.append(line)
    return found, before


def match(patterns: dict[str, re.Pattern], line: str) -> tuple[str, re.Match] | None:
    """The name and match of the first pattern that matches the line."""
    for kind, pattern in patterns.items():
        found = pattern.match(line)
        if found:
            return kind, found
    return None


def units(lines: list[str], unknown: list[str]) -> dict[str, str]:
    """The units of a report_units section; any other line goes to unknown."""
    found = {}
    for line in lines:
        unit = UNIT_LINE.match(line)
        if unit:
            found[unit.group(1)] = unit.group(2)
        elif line.strip():
            unknown.append(line)
    return found
