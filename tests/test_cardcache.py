"""Fitted-card cache"""

import dataclasses
import json
import multiprocessing
import time

import numpy as np
import pytest

from leantrace.devices import cardcache, fit, model, sweeps


def instance(current):
    vgs = np.array([0.0, 0.6, 1.2, 1.8])
    return sweeps.Points(1.0, vgs, np.full(4, 1.8), np.zeros(4), np.array(current),
                         np.full(4, sweeps.index(sweeps.REFERENCE_SWEEP)))


def instances(third=1.234567891e-4):
    return {-40.0: instance([3.1e-14, 4.2e-8, 1.1e-4, 3.9e-4]),
            27.0: instance([1.234567891e-12, 2.345678912e-7, third, 4.123456789e-4])}


def fixed_card():
    base = np.array([bound[0] for bound in model.PARAMETERS.values()])
    return model.Card(base, np.linspace(-0.2, 0.3, len(model.SLOPED)), 1.25)


@pytest.fixture
def fake_fit(monkeypatch, tmp_path):
    """Count fits in a file, so that fits in forked processes count too."""
    calls = tmp_path / "fits"
    calls.write_text("")

    def counted(found, seed=fit.SEED, pause=0.0):
        time.sleep(pause)
        with open(calls, "a") as log:
            log.write(f"{seed}\n")
        return fit.FitRecord(fixed_card(), 7, [fit.Stage("joint log", 7, "done")])

    monkeypatch.setattr(fit, "fit", counted)
    counted.count = lambda: len(calls.read_text().splitlines())
    return counted


# cache key
def test_key_repeats_for_the_same_numbers():
    first = cardcache.key(instances(), fit.SEED)
    again = {temp: dataclasses.replace(points, current=points.current.copy())
             for temp, points in reversed(list(instances().items()))}
    print(f"key {first[:16]}, again {cardcache.key(again, fit.SEED)[:16]}")
    assert cardcache.key(again, fit.SEED) == first


def test_key_follows_the_tenth_digit_of_a_current():
    first = cardcache.key(instances(), fit.SEED)
    changed = cardcache.key(instances(third=1.234567892e-4), fit.SEED)
    print(f"1.234567891e-4 A: key {first[:16]}; 1.234567892e-4 A: key {changed[:16]}")
    assert changed != first


def test_key_follows_seed_and_fit_code(monkeypatch):
    first = cardcache.key(instances(), fit.SEED)
    assert cardcache.key(instances(), fit.SEED + 1) != first
    monkeypatch.setattr(cardcache, "code_hash", lambda: "0" * 64)
    print("fit code hash replaced")
    assert cardcache.key(instances(), fit.SEED) != first


def test_code_hash_covers_fit_model_kernel_and_solver():
    print(f"fit code hash {cardcache.code_hash()[:16]} over {[path.name for path in cardcache.FIT_CODE]}")
    assert set(path.name for path in cardcache.FIT_CODE) == {"fit.py", "model.py", "kernel.py", "solver.py", "lines.py"}
    assert len(cardcache.code_hash()) == 64


# fit once, then read
def test_first_call_fits_and_second_reads(build, fake_fit):
    card, cached = cardcache.fitted(instances(), label="nfet_01v8/tt w=1")
    assert (card, cached) == (fixed_card(), False)
    again, cached = cardcache.fitted(instances())
    print(f"fits {fake_fit.count()}, second call cached {cached}")
    assert (again, cached) == (fixed_card(), True)
    assert fake_fit.count() == 1

    # the entry holds the record
    entry = json.loads((build / "cards" / f"{cardcache.key(instances(), fit.SEED)}.json").read_text())
    assert entry["label"] == "nfet_01v8/tt w=1"
    assert entry["seed"] == fit.SEED
    assert entry["temperatures"] == [-40.0, 27.0]
    assert entry["stages"] == [["joint log", 7, "done"]]
    assert model.Card.from_dict(entry["card"]) == fixed_card()

    # another seed is another entry
    cardcache.fitted(instances(), seed=fit.SEED + 1)
    assert fake_fit.count() == 2


def entry_path(build):
    return build / "cards" / f"{cardcache.key(instances(), fit.SEED)}.json"


def lacking_vt0():
    values = fixed_card().as_dict()
    del values["vt0"]
    return json.dumps({"card": values})


@pytest.mark.parametrize("text, reason", [
    ('{"card": {"vt0": 0.7', "garbled JSON"),
    ("", "empty file"),
    ("[1, 2]", "no card"),
    (lacking_vt0(), "vt0"),
])
def test_garbled_entry_is_refused_and_refitted(build, fake_fit, capsys, text, reason):
    path = entry_path(build)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    card, cached = cardcache.fitted(instances())
    message = capsys.readouterr().err
    print(f"{reason}: {message.strip()}")
    assert (card, cached) == (fixed_card(), False)
    assert fake_fit.count() == 1
    assert "refused" in message and str(path) in message
    if reason == "vt0":
        assert "lacks vt0" in message

    # the refit entry is read next time
    assert cardcache.fitted(instances()) == (fixed_card(), True)
    assert fake_fit.count() == 1


# two processes
def fit_in_process(build, results):
    card, cached = cardcache.fitted(instances(), build=build)
    with open(results, "a") as log:
        log.write(f"{cached} {card == fixed_card()}\n")


def test_two_processes_fit_once(build, fake_fit, monkeypatch, tmp_path):
    monkeypatch.setattr(fit, "fit", lambda found, seed=fit.SEED: fake_fit(found, seed, pause=0.5))
    results = tmp_path / "results"
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=fit_in_process, args=(build, results)) for _ in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(30)
    lines = sorted(results.read_text().splitlines())
    print(f"fits {fake_fit.count()}, workers report {lines}")
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert fake_fit.count() == 1
    assert lines == ["False True", "True True"]
