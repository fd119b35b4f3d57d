"""ngspice runner and cache"""

from __future__ import annotations

import fcntl
import hashlib
import math
import os
import re
import shutil
import string
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
SPICEINIT = DECKS / "spiceinit"
COMBINED = "sky130A/libs.tech/combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(RuntimeError):
    """A deck that did not run, or ran and left something unusable."""


class MeasureFailed(SpiceError):
    """A run whose .measure could not be taken, which a longer run may cure."""


class DeckTemplate(string.Template):
    delimiter = "@"


@dataclass
class Deck:
    name: str
    text: str
    tables: tuple[str, ...] = ()
    measures: tuple[str, ...] = ()
    # measures whose failure the caller reads as an absent value and judges itself
    may_fail: tuple[str, ...] = ()

    @property
    def key(self) -> str:
        return hashlib.sha256(self.text.encode()).hexdigest()


@dataclass
class Result:
    deck: Deck
    folder: Path
    tables: dict[str, dict[str, list[float]]] = field(default_factory=dict)
    measures: dict[str, float] = field(default_factory=dict)
    cached: bool = False


def build_dir() -> Path:
    return Path(os.environ.get("LEANTRACE_BUILD", "build")).resolve()


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root)
    if not (path / COMBINED / "sky130.lib.spice").is_file():
        raise SpiceError(f"no combined sky130 model file under {path / COMBINED}")
    return path


def model_lib() -> Path:
    return pdk_root() / COMBINED / "sky130.lib.spice"


def check_process(process: str) -> str:
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}; sky130A offers {', '.join(PROCESSES)}")
    return process


def model_lines(process: str, temp: float, header: str | None = None) -> str:
    """The model load and temperature, or the text of a signoff header in their place."""
    if header is not None:
        return header.rstrip("\n")
    check_process(process)
    return f".lib {model_lib()} {process}\n.temp {temp:g}"


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    match = re.search(r"ngspice-(\d+)", out)
    if not match:
        raise SpiceError(f"could not read the ngspice version from: {out.strip()[:200]}")
    return f"ngspice-{match.group(1)}"


@lru_cache(maxsize=1)
def models_hash() -> str:
    digest = hashlib.sha256()
    base = pdk_root() / COMBINED
    for path in sorted(base.rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(base)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def spiceinit_hash(path: Path | None = None) -> str:
    return hashlib.sha256((path or SPICEINIT).read_bytes()).hexdigest()


def provenance(spiceinit: Path | None = None) -> str:
    return (f"{ngspice_version()} models-sha256 {models_hash()[:16]} "
            f"spiceinit-sha256 {spiceinit_hash(spiceinit)[:16]}")


def render(template: str, **values) -> str:
    text = (DECKS / template).read_text()
    values.setdefault("provenance", provenance())
    try:
        return DeckTemplate(text).substitute(values)
    except KeyError as missing:
        raise SpiceError(f"deck template {template} needs a value for {missing}") from None


# run checks
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|.*\berror on line\b|.*\bfatal\b|.*\btimestep too small\b|.*\bno convergence\b)", re.I)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\b", re.I)
FAILED_MEASURE = re.compile(r"^\s*(\S+)\s*=?\s*failed\b|measure.*\bfailed\b", re.I)
# the measure a failure line names: "Error: measure NAME ...", ".measure tran NAME ... failed!" or
# "NAME failed"
FAILURE_NAMES = (re.compile(r"^\s*error:\s*measure\s+([A-Za-z_]\w*)", re.I),
                 re.compile(r"^\s*\.measure\s+\S+\s+([A-Za-z_]\w*)\b.*\bfailed\b", re.I),
                 re.compile(r"^\s*([A-Za-z_]\w*)\s*=?\s*failed\b", re.I))
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def failed_measure(line: str) -> str | None:
    """The name of the measure a failure line of the log names, in lower case."""
    for pattern in FAILURE_NAMES:
        match = pattern.match(line)
        if match:
            return match.group(1).lower()
    return None


def check_log(deck: Deck, log: Path, returncode: int) -> dict[str, float]:
    if not log.is_file():
        raise SpiceError(f"deck {deck.name}: ngspice left no log at {log}")
    lines = log.read_text(errors="replace").splitlines()
    exited = f"ngspice exited with code {returncode}, " if returncode != 0 else ""
    allowed = {name.lower() for name in deck.may_fail}
    for line in lines:
        if allowed and failed_measure(line) in allowed:
            continue
        if MEASURE_ERROR.match(line):
            raise MeasureFailed(f"deck {deck.name}: {exited}a measurement failed ('{line.strip()}'); log {log}")
        if ERROR_LINE.match(line):
            raise SpiceError(f"deck {deck.name}: {exited}ngspice reported '{line.strip()}'; log {log}")
        if FAILED_MEASURE.search(line):
            raise MeasureFailed(f"deck {deck.name}: {exited}a measurement failed ('{line.strip()}'); log {log}")
    if returncode != 0:
        raise SpiceError(f"deck {deck.name}: ngspice exited with code {returncode}; log {log}")
    measures = {}
    for line in lines:
        match = MEASURE_LINE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    for name in deck.measures:
        if name.lower() not in measures:
            raise MeasureFailed(f"deck {deck.name}: measurement {name} missing from log {log}")
        if not math.isfinite(measures[name.lower()]):
            raise SpiceError(f"deck {deck.name}: measurement {name} is not finite; log {log}")
    return measures


def read_table(path: Path, deck: Deck, log: Path) -> dict[str, list[float]]:
    """Read a wrdata table written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise SpiceError(f"deck {deck.name}: table {path.name} was not written; log {log}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"deck {deck.name}: table {path.name} holds no data; log {log}")
    names = lines[0].split()
    columns: list[list[float]] = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise SpiceError(f"deck {deck.name}: table {path.name} line {number} has "
                             f"{len(cells)} entries, expected {len(names)}; log {log}")
        for column, cell in zip(columns, cells):
            try:
                value = float(cell)
            except ValueError:
                raise SpiceError(f"deck {deck.name}: table {path.name} line {number} holds "
                                 f"non-numeric '{cell}'; log {log}") from None
            if not math.isfinite(value):
                raise SpiceError(f"deck {deck.name}: table {path.name} line {number} holds "
                                 f"'{cell}'; log {log}")
            column.append(value)
    return dict(zip(names, columns))


def read_result(deck: Deck, folder: Path, returncode: int = 0) -> Result:
    log = folder / "run.log"
    measures = check_log(deck, log, returncode)
    tables = {name: read_table(folder / name, deck, log) for name in deck.tables}
    return Result(deck, folder, tables, measures)


def _environment(init_dir: Path) -> dict[str, str]:
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["SPICE_USERINIT_DIR"] = str(init_dir)
    return env


def _init_dir(build: Path) -> Path:
    """Copy the start-up file where ngspice looks for it, named .spiceinit."""
    folder = build / "spiceinit" / spiceinit_hash()[:16]
    target = folder / ".spiceinit"
    if not target.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        scratch = folder / f".spiceinit.{os.getpid()}"
        shutil.copyfile(SPICEINIT, scratch)
        os.replace(scratch, target)
    return folder


def run(deck: Deck, build: Path | None = None) -> Result:
    """Run one deck, or read it from the cache, under a lock on its hash."""
    build = Path(build).resolve() if build else build_dir()
    cache = build / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    key = deck.key
    final = cache / key

    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # read a complete entry
        if (final / "complete").is_file():
            try:
                result = read_result(deck, final)
            except SpiceError as error:
                raise SpiceError(f"{error}; the cached entry is garbled: remove the folder {final} "
                                 "and the deck will run again") from None
            result.cached = True
            return result

        if shutil.which("ngspice") is None:
            raise SpiceError(f"deck {deck.name}: ngspice is not on PATH")

        # run in this worker's folder
        folder = build / "runs" / f"worker-{os.getpid()}" / key[:16]
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(deck.text)
        process = subprocess.run(
            ["ngspice", "-b", "-o", "run.log", "deck.sp"],
            cwd=folder, env=_environment(_init_dir(build)),
            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
            check=False)
        result = read_result(deck, folder, process.returncode)

        # publish under a temporary name
        staging = cache / f"{key}.tmp-{os.getpid()}"
        if staging.exists():
            shutil.rmtree(staging)
        shutil.move(str(folder), staging)
        (staging / "complete").write_text(deck.name + "\n")
        if final.exists():
            shutil.rmtree(final)
        os.rename(staging, final)
        result.folder = final
        return result
