"""Series stacks of the driver models against ngspice"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from leantrace import cells, spice
from leantrace.devices import characterise
from leantrace.drivers import drive, drivers, nodecaps

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
SHARE = characterise.Bounds.from_spec().current_pct / 100


@pytest.fixture(scope="module")
def nand3():
    # cards and node charges land in the project's own build cache, which the CLI sample reuses
    driver = drivers.driver("nand3_2")
    found = drive.fit_cards("tt", drive.needs(driver))
    return drive.build(driver, found, nodecaps.measure(driver, "tt", 27.0, VDD), "tt", 27.0, VDD)


def stack_deck(vout: float) -> spice.Deck:
    text = "\n".join([
        "* nand3_2 pull-down stack at one bias",
        spice.model_lines("tt", 27.0),
        cells.extract("nand3_2"),
        f"vpwr vpwr 0 dc {VDD}",
        f"vgates gates 0 dc {VDD}",
        f"vy y 0 dc {vout}",
        "x1 gates gates gates 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_2",
        ".tran 1p 20p",
        ".measure tran iy find i(vy) at=10p",
        ".end",
    ]) + "\n"
    return spice.Deck("nand3_2 stack tt 27C", text, measures=("iy",))


def test_nand3_2_stack_current_against_ngspice(nand3):
    model = -nand3.held_current(VDD, VDD / 2)
    # the stack draws current out of vy, which ngspice reads as negative
    measured = -spice.run(stack_deck(VDD / 2)).measures["iy"]
    error = abs(model - measured) / measured
    print(f"all gates at {VDD} V, output at {VDD / 2} V: model {model * 1e6:.2f} uA, "
          f"ngspice {measured * 1e6:.2f} uA, error {error * 100:.2f}%")
    assert measured > 0 and error <= SHARE


def test_nand3_2_rise_and_fall_differ_past_the_limit(nand3):
    rise, fall = nand3.drive_currents()
    print(f"nand3_2 drive at tt, 27 C: rising {rise * 1e6:.1f} uA, falling {fall * 1e6:.1f} uA")
    assert abs(rise - fall) / min(rise, fall) > SHARE


def test_nand3_rise_fall_fault_swaps_the_currents(nand3, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "leantrace", copy / "leantrace")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/nand3_rise_fall.patch")], cwd=copy,
                   check=True, capture_output=True)
    probe = ("from leantrace.drivers import drive, drivers, nodecaps; d = drivers.driver('nand3_2'); "
             "m = drive.build(d, drive.fit_cards('tt', drive.needs(d)), nodecaps.measure(d, 'tt', 27.0, 1.8), "
             "'tt', 27.0, 1.8); print(*m.drive_currents())")
    done = subprocess.run([sys.executable, "-c", probe], cwd=copy, capture_output=True, text=True, check=True,
                          env=dict(os.environ, PYTHONPATH=str(copy), LEANTRACE_BUILD=str(spice.build_dir())))
    rise, fall = (float(value) for value in done.stdout.split())
    clean_rise, clean_fall = nand3.drive_currents()
    print(f"planted: rising {rise * 1e6:.1f} uA, falling {fall * 1e6:.1f} uA")
    assert rise == pytest.approx(clean_fall, rel=1e-3) and fall == pytest.approx(clean_rise, rel=1e-3)


def test_tolerance_moves_no_delay(nand3, monkeypatch):
    load = drive.Load.lumped(30e-15, "30 fF")
    delays = []
    for rtol, tail in ((drive.RTOL, drive.TAIL_STEPS), (1e-8, 2000)):
        monkeypatch.setattr(drive, "RTOL", rtol)
        monkeypatch.setattr(drive, "TAIL_STEPS", tail)
        source, pin = nand3.pin(False, 250e-12, load)
        delays.append(pin.crossing(VDD / 2) - source.crossing(VDD / 2))
    print(f"nand3_2 falling input into 30 fF: {delays[0] * 1e12:.4f} ps, tight {delays[1] * 1e12:.4f} ps")
    assert abs(delays[0] - delays[1]) < 0.05e-12
