"""ngspice runner tests"""

import math
import multiprocessing
import os
import shutil
import time
from pathlib import Path

import pytest

from leantrace import spice
from leantrace.devices import catalog, sweeps

CASES = Path(__file__).parent / "cases" / "spice"
NFET = sweeps.Condition(catalog.lookup("nfet_01v8"), "tt", 27)


def case_deck(name, tables=(), measures=()):
    return spice.Deck(name, (CASES / f"{name}.sp").read_text(), tuple(tables), tuple(measures))


def run_log(build, deck):
    return build / "runs" / f"worker-{os.getpid()}" / deck.key[:16] / "run.log"


def off_current(condition, result, width=1.0):
    index = condition.device.widths.index(width)
    point = sweeps.points(condition, result)[index]
    at = point.on(sweeps.REFERENCE_SWEEP) & (point.vgs == 0) & (point.vsb == 0)
    assert at.sum() == 1
    assert point.vds[at][0] == pytest.approx(1.8)
    return float(point.current[at][0])


def test_ioff_settles_with_gmin(build):
    ioff = {}
    for gmin in (1e-18, 1e-19):
        result = spice.run(sweeps.deck(NFET, gmin=gmin), build)
        ioff[gmin] = off_current(NFET, result)
        print(f"{NFET.label} W=1 gmin {gmin:g}: IOFF {ioff[gmin]:.4e} A")

    shift = abs(math.log10(ioff[1e-19] / ioff[1e-18]))
    print(f"IOFF moves {shift:.5f} decade for one decade less gmin")
    assert shift < 0.02

    # check the sweep against a one-point deck of its own
    text = "\n".join([
        "* nfet_01v8 off current at one bias point",
        spice.model_lines("tt", 27),
        ".option gmin=1e-18",
        "vd d 0 dc 1.8",
        "vg g 0 dc 0",
        "vs s 0 dc 0",
        "vb b 0 dc 0",
        "x1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        ".control",
        "op",
        "let ioff = abs(i(vs))",
        "print ioff",
        ".endc",
        ".end",
        ""])
    single = spice.run(spice.Deck("nfet_01v8 off point", text, measures=("ioff",)), build)
    print(f"one-point deck: IOFF {single.measures['ioff']:.4e} A, "
          f"{single.measures['ioff'] / ioff[1e-18] - 1:+.2e} from the sweep")
    assert single.measures["ioff"] == pytest.approx(ioff[1e-18], rel=0.01)


def ask(deck, build, barrier, queue):
    barrier.wait()
    start = time.monotonic()
    result = spice.run(deck, build)
    queue.put((start, time.monotonic(), result.cached, result.tables))


def test_two_processes_share_one_run(build):
    deck = case_deck("divider", tables=["divider.dat"])
    context = multiprocessing.get_context("fork")
    barrier = context.Barrier(2)
    queue = context.Queue()
    workers = [context.Process(target=ask, args=(deck, build, barrier, queue)) for _ in range(2)]
    for worker in workers:
        worker.start()
    answers = [queue.get(timeout=60) for _ in workers]
    for worker in workers:
        worker.join(timeout=60)
        assert worker.exitcode == 0

    fresh = [answer for answer in answers if not answer[2]]
    cached = [answer for answer in answers if answer[2]]
    print(f"fresh runs {len(fresh)}, cached reads {len(cached)}")
    assert len(fresh) == 1 and len(cached) == 1

    # the cached reader must have asked before the fresh run was done
    assert cached[0][0] < fresh[0][1]
    assert cached[0][3] == fresh[0][3]
    assert len(list((build / "runs").iterdir())) == 1
    print(f"{len(fresh[0][3]['divider.dat']['v(b)'])} rows read by both")


def test_key_follows_startup_file(build, tmp_path, monkeypatch):
    original = sweeps.deck(NFET)
    assert spice.spiceinit_hash()[:16] in original.text

    # an identical copy elsewhere keeps the key
    copy = tmp_path / "copy" / "spiceinit"
    copy.parent.mkdir()
    shutil.copyfile(spice.SPICEINIT, copy)
    monkeypatch.setattr(spice, "SPICEINIT", copy)
    assert sweeps.deck(NFET).key == original.key

    # one more start-up line changes the key
    copy.write_text(copy.read_text() + "set filetype=ascii\n")
    changed = sweeps.deck(NFET)
    print(f"key {original.key[:16]} becomes {changed.key[:16]}")
    assert changed.key != original.key
    assert spice.spiceinit_hash(copy)[:16] in changed.text
    assert spice.provenance(copy) != spice.provenance(spice.DECKS / "spiceinit")

    # the copy handed to ngspice must be the file that was hashed
    folder = spice._init_dir(build)
    assert folder.name == spice.spiceinit_hash(copy)[:16]
    assert (folder / ".spiceinit").read_text() == copy.read_text()


TABLES = {
    "non-numeric": " v-sweep v(b)\n 0.0 0.0\n 0.5 0.2x5\n",
    "nan": " v-sweep v(b)\n 0.0 0.0\n 0.5 nan\n",
    "missing entry": " v-sweep v(b)\n 0.0 0.0\n 0.5\n",
    "no rows": " v-sweep v(b)\n",
}


@pytest.mark.parametrize("fault", TABLES)
def test_garbled_table(tmp_path, fault):
    deck = spice.Deck("garbled table", "", ("table.dat",))
    path = tmp_path / "table.dat"
    path.write_text(TABLES[fault])
    log = tmp_path / "run.log"
    with pytest.raises(spice.SpiceError) as error:
        spice.read_table(path, deck, log)
    print(f"{fault}: {error.value}")
    assert deck.name in str(error.value) and str(log) in str(error.value)


RUN_FAULTS = {
    "missing model": ("missing_model", {}),
    "missing include": ("missing_include", {}),
    "failed measure": ("failed_measure", {"measures": ["vcross"]}),
    "exit code": ("exit_code", {}),
    "infinite entry": ("infinite_entry", {"tables": ["level.dat"]}),
    "missing table": ("divider", {"tables": ["divider.dat", "absent.dat"]}),
}


@pytest.mark.parametrize("fault", RUN_FAULTS)
def test_failed_run(build, fault):
    name, declared = RUN_FAULTS[fault]
    deck = case_deck(name, **declared)
    with pytest.raises(spice.SpiceError) as error:
        spice.run(deck, build)
    print(f"{fault}: {error.value}")

    log = run_log(build, deck)
    assert deck.name in str(error.value) and str(log) in str(error.value)
    assert log.is_file()
    assert not (build / "cache" / deck.key).exists()

    # only a failed measurement may be cured by a longer run
    assert isinstance(error.value, spice.MeasureFailed) is (fault == "failed measure")


def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no combined sky130 model file") as error:
        spice.pdk_root()
    print(error.value)
    assert str(tmp_path) in str(error.value)
    with pytest.raises(spice.SpiceError):
        spice.model_lines("tt", 27)

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.pdk_root()


def test_cached_rerun(build, monkeypatch):
    deck = case_deck("divider", tables=["divider.dat"])
    first = spice.run(deck, build)
    assert not first.cached
    shutil.rmtree(build / "runs")

    # hide ngspice so that a second run would fail
    monkeypatch.setenv("PATH", "")
    second = spice.run(deck, build)
    print(f"rerun cached={second.cached} from {second.folder}")
    assert second.cached
    assert not (build / "runs").exists()
    assert second.folder == first.folder
    assert second.tables == first.tables


def test_garbled_cache_entry_names_its_folder(build):
    deck = case_deck("divider", tables=["divider.dat"])
    first = spice.run(deck, build)
    (first.folder / "divider.dat").write_text(" v-sweep v(b)\n 0.0 nan\n")
    with pytest.raises(spice.SpiceError) as error:
        spice.run(deck, build)
    print(error.value)
    assert "remove the folder" in str(error.value) and str(first.folder) in str(error.value)
