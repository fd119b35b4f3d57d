"""Fitted-card cache"""

from __future__ import annotations

import fcntl
import hashlib
import json
import os
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

from leantrace import spice
from leantrace.devices import fit, kernel, lines, model, solver
from leantrace.devices.sweeps import Points

FIT_CODE = tuple(Path(module.__file__) for module in (fit, model, kernel, solver, lines))


@lru_cache(maxsize=1)
def code_hash() -> str:
    digest = hashlib.sha256()
    for path in FIT_CODE:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def key(instances: dict[float, Points], seed: int) -> str:
    """SHA-256 of the fit code, the seed and the numbers of every sweep table the fit reads."""
    digest = hashlib.sha256()
    digest.update(code_hash().encode())
    digest.update(f"seed {seed}".encode())
    for temp, points in sorted(instances.items()):
        digest.update(f"temp {float(temp)!r} width {float(points.width)!r}".encode())
        for array in (points.vgs, points.vds, points.vsb, points.current):
            digest.update(np.ascontiguousarray(array, dtype=np.float64).tobytes())
        digest.update(np.ascontiguousarray(points.sweep, dtype=np.int64).tobytes())
        digest.update(repr([(sweep.name, sweep.held_out) for sweep in points.plan]).encode())
    return digest.hexdigest()


def _read(path: Path) -> model.Card:
    try:
        record = json.loads(path.read_text())
        return model.Card.from_dict(record["card"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: {error}") from None


def fitted(instances: dict[float, Points], seed: int = fit.SEED, build: Path | None = None,
           label: str = "") -> tuple[model.Card, bool]:
    """The card fitted to these sweeps, from the cache or fitted now. Returns the card and
    whether it came from the cache."""
    build = Path(build).resolve() if build else spice.build_dir()
    folder = build / "cards"
    folder.mkdir(parents=True, exist_ok=True)
    name = key(instances, seed)
    path = folder / f"{name}.json"

    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # read a complete entry, refuse a garbled one
        if path.is_file():
            try:
                return _read(path), True
            except ValueError as error:
                print(f"card cache: refused garbled entry, refitting ({error})", file=sys.stderr, flush=True)
                path.unlink()

        record = fit.fit(instances, seed)
        payload = {
            "label": label,
            "seed": seed,
            "temperatures": sorted(float(temp) for temp in instances),
            "evaluations": record.evaluations,
            "stages": [[stage.name, stage.evaluations, stage.message] for stage in record.stages],
            "card": record.card.as_dict(),
        }
        scratch = folder / f"{name}.tmp-{os.getpid()}"
        scratch.write_text(json.dumps(payload, indent=1))
        os.replace(scratch, path)
        return record.card, False
