"""Planted faults apply to a copy"""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from leantrace.drivers import cellnet

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [fault for name in ("lean-trace", "liberty")
          for fault in tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())["fault"]]


def copy_of_project(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "leantrace", copy / "leantrace")
    shutil.copytree(ROOT / "tests", copy / "tests")
    return copy


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_says_it_is_a_deliberate_test_bug(fault):
    source = ROOT / (fault["patch"] if "patch" in fault else fault["build"].split()[-1])
    head = " ".join(source.read_text().splitlines()[:3]).lower()
    print(f"{fault['name']}: {source.name} must fail {fault['fails']}")
    assert "deliberate test bug" in head


@pytest.mark.parametrize("fault", [f for f in FAULTS if "patch" in f], ids=lambda f: f["name"])
def test_patch_applies_to_a_copy(tmp_path, fault):
    copy = copy_of_project(tmp_path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / fault["patch"])], cwd=copy,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0 and "FAILED" not in done.stdout


def test_ff_as_pf_reads_a_thousand_times_the_capacitance(tmp_path):
    copy = copy_of_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/ff_as_pf.patch")], cwd=copy, check=True,
                   capture_output=True)
    probe = ("from leantrace.rc import spef; import sys; "
             "print(spef.read(sys.argv[1]).total_capacitance)")
    spef_file = str(ROOT / "tests/cases/wires/net_ff.spef")
    values = []
    for where in (copy, ROOT):
        done = subprocess.run([sys.executable, "-c", probe, spef_file], cwd=where, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(where)), check=True)
        values.append(float(done.stdout))
    print(f"planted {values[0]:.4g} F, clean {values[1]:.4g} F")
    assert values[0] == pytest.approx(1000 * values[1])


def test_inv2_pmos_length_damages_the_build_copy_only(tmp_path, monkeypatch):
    monkeypatch.delenv("LEANTRACE_BUILD", raising=False)
    script = ROOT / "tests/faults/inv2_pmos_length.py"
    done = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0
    damaged = cellnet.parse((tmp_path / "build/cells/sky130_fd_sc_hd__inv_2.spice").read_text())
    lengths = sorted((item.device, item.length) for item in damaged.transistors)
    assert lengths == [("nfet_01v8", 0.15), ("nfet_01v8", 0.15), ("pfet_01v8_hvt", 0.3), ("pfet_01v8_hvt", 0.3)]
    assert {item.length for item in cellnet.read("inv_2").transistors} == {0.15}


def test_inv2_pmos_length_fails_on_a_netlist_without_pfets(tmp_path):
    folder = tmp_path / "build/cells"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__inv_2.spice").write_text(".subckt sky130_fd_sc_hd__inv_2 A Y\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "tests/faults/inv2_pmos_length.py")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no pfet line" in done.stderr


def test_keeper_leak_at_vdd_widens_the_stress_keeper(tmp_path):
    copy = copy_of_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/keeper_leak_at_vdd.patch")], cwd=copy, check=True,
                   capture_output=True)
    probe = ("import sys; sys.path.insert(0, 'tests'); import test_keeper as k; "
             "from leantrace.domino import keeper, measure; "
             "where = k.stored_condition(measure.transfer('ff', 150.0), (0.55, 0.75, 0.999, 1.0, 2.0)); "
             "print(keeper.size(where, 32, 'nfet_01v8_lvt', 0.45).width)")
    widths = []
    for where in (copy, ROOT):
        done = subprocess.run([sys.executable, "-c", probe], cwd=where, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(where)), check=True)
        widths.append(float(done.stdout))
    print(f"OR32 nfet_01v8_lvt at 0.45 V, ff 150 C: planted {widths[0]:.4f} um, clean {widths[1]:.4f} um")
    assert widths[0] > 1.5 * widths[1]


def test_liberty_rise_fall_swap_writes_each_delay_under_the_other_edge(tmp_path):
    copy = copy_of_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/liberty_rise_fall_swap.patch")], cwd=copy,
                   check=True, capture_output=True)
    probe = ("import sys, re; sys.path.insert(0, 'tests'); import test_liberty_cells as t; "
             "from leantrace.liberty import writer; "
             "text = writer.library(t.HOT, [t.small_case()], 'probe'); "
             "print(re.search(r'cell_rise .*?values\\( \\\\\\n\\s*\"([^\"]+)\"', text, re.S).group(1))")
    rows = []
    for where in (copy, ROOT):
        done = subprocess.run([sys.executable, "-c", probe], cwd=where, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(where)), check=True)
        rows.append(done.stdout.strip())
    print(f"first cell_rise row: planted {rows[0]}, clean {rows[1]}")
    assert rows[0] != rows[1] and rows[0].startswith("0.012")
