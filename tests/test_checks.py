"""Limit, worst-case and list checks"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from leantrace import bench, consistency, limits, pending
from leantrace.devices import catalog, characterise, model, sweeps, thesis

BOUNDS = characterise.Bounds(current_pct=5.0, ioff_decades=0.15)


def part(device="nfet_01v8", process="tt", temp=27, width=1.0, current=1.0, ioff=0.01):
    condition = sweeps.Condition(catalog.lookup(device), process, temp)
    result = SimpleNamespace(current_error_pct=current, ioff_error_decades=ioff, quarter_current_pct=current,
                             curve_current_pct=current / 2, worst_point=(1.0, 0.1, 0.0))
    return characterise.Part(condition, width, result)


def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


# limits from the locked file
def test_limits_read_from_spec():
    print("reading device and law limits from the locked limits file")
    assert characterise.Bounds.from_spec() == BOUNDS
    assert characterise.Bounds.from_spec(law=True) == BOUNDS


def test_limits_missing_file_or_row_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="no limits file"):
        limits.spec_max("device_current_error", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(limits.LimitsError):
        limits.spec_max("device_current_error", garbled)
    with pytest.raises(limits.LimitsError, match="no .*row named"):
        limits.spec_max("no_such_row")


# each limit, just inside and just past
@pytest.mark.parametrize("current, ioff, meets", [
    (4.999, 0.01, True),
    (5.001, 0.01, False),
    (1.0, 0.1499, True),
    (1.0, 0.1501, False),
])
def test_part_meets_limits(current, ioff, meets):
    print(f"current {current}%, IOFF {ioff} decade: meets={meets}")
    assert part(current=current, ioff=ioff).meets(BOUNDS) is meets


# worst picked in both orders
@pytest.mark.parametrize("figure", ["current_error_pct", "ioff_error_decades"])
def test_worst_in_both_orders(figure):
    low = part(device="nfet_01v8", current=1.0, ioff=0.02)
    high = part(device="pfet_01v8_hvt", current=3.0, ioff=0.09)
    for order in ([low, high], [high, low]):
        assert characterise.worst_part(order, figure) is high
    with pytest.raises(ValueError):
        characterise.worst_part([], figure)


# bench gate
def test_gate_takes_worst_of_judged_parts():
    parts = [part(device="nfet_01v8", current=2.0, ioff=0.10),
             part(device="pfet_01v8_hvt", current=4.0, ioff=0.03),
             part(device="nfet_01v8", width=0.42, current=4.5, ioff=0.01)]
    for order in (parts, parts[::-1]):
        current, ioff, notes = bench.gate(order, {}, BOUNDS)
        assert (current, ioff) == (4.5, 0.10)
        assert len(notes) == 3


def test_gate_leaves_listed_cell_width_out(tmp_path):
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/27/w0.42", "40% current error")))
    left_out = pending.left_out_devices(rows)
    assert set(left_out) == {("nfet_01v8", "tt", 27.0, 0.42)}
    parts = [part(current=2.0), part(width=0.42, current=40.0, ioff=1.0)]
    assert parts[1].pending_key == "left-out:devices/nfet_01v8/tt/27/w0.42"
    current, ioff, _ = bench.gate(parts, left_out, BOUNDS)
    assert (current, ioff) == (2.0, 0.01)
    current, ioff, _ = bench.gate(parts, {}, BOUNDS)
    assert (current, ioff) == (40.0, 1.0)


def test_gate_leaves_listed_parts_out(tmp_path):
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/pfet_01v8_hvt/tt/27", "9.1% current error")))
    left_out = pending.left_out_devices(rows)
    parts = [part(device="nfet_01v8", current=2.0), part(device="pfet_01v8_hvt", current=9.1)]
    current, _, notes = bench.gate(parts, left_out, BOUNDS)
    assert current == 2.0
    assert any(note.startswith("left out pfet_01v8_hvt/tt/27") for note in notes)


def test_law_parts_are_listed_apart(tmp_path):
    rows = pending.read(write_pending(tmp_path, ("left-out:law/pfet_01v8_lvt/ff/85", "5.96% current error"),
                                      ("left-out:devices/pfet_01v8_lvt/ff/110", "5.1% current error"),
                                      ("left-out:law/nfet_01v8/ss/125/w0.65", "6% current error")))
    assert set(pending.left_out_law(rows)) == {("pfet_01v8_lvt", "ff", 85.0, 1.0), ("nfet_01v8", "ss", 125.0, 0.65)}
    assert set(pending.left_out_devices(rows)) == {("pfet_01v8_lvt", "ff", 110.0, 1.0)}
    law = part(device="pfet_01v8_lvt", process="ff", temp=85, current=5.96)
    table = part(device="pfet_01v8_lvt", process="ff", temp=110, current=5.1)
    assert law.is_law and not table.is_law
    assert law.pending_key == "left-out:law/pfet_01v8_lvt/ff/85"
    assert part(temp=125, width=0.65).pending_key == "left-out:law/nfet_01v8/tt/125/w0.65"
    current, _, _ = bench.gate([law, part(temp=85, current=2.0)], pending.left_out_law(rows), BOUNDS)
    assert current == 2.0


def test_gate_refuses_listed_part_that_meets(tmp_path):
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/27", "6% current error")))
    with pytest.raises(bench.BenchError, match="drop the row"):
        bench.gate([part(current=2.0), part(device="pfet_01v8_hvt")], pending.left_out_devices(rows), BOUNDS)


def test_gate_fails_with_nothing_to_judge(tmp_path):
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/27", "9% current error")))
    with pytest.raises(bench.BenchError, match="no part is left"):
        bench.gate([part(current=9.0)], pending.left_out_devices(rows), BOUNDS)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["devices"]) == 1
    assert "run this bench through signoff" in capsys.readouterr().err
    assert bench.main(["nokit"]) == 2


# pending list
def test_pending_garbled_rows_fail(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lonely-key-without-reason\n")
    with pytest.raises(pending.PendingError, match="key and a reason"):
        pending.read(path)
    bad_temp = write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/hot", "x"))
    with pytest.raises(pending.PendingError, match="not a number"):
        pending.left_out_devices(pending.read(bad_temp))
    short = write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt", "x"))
    with pytest.raises(pending.PendingError, match="DEVICE/PROCESS/TEMP"):
        pending.left_out_devices(pending.read(short))
    bad_width = write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/27/0.42", "x"))
    with pytest.raises(pending.PendingError, match="wWIDTH"):
        pending.left_out_devices(pending.read(bad_width))
    with pytest.raises(pending.PendingError, match="no pending list"):
        pending.read(tmp_path / "missing")


def test_pending_refuses_accuracy_rows(tmp_path):
    names = pending.accuracy_rows(sorted(Path("signoff").glob("*.limits.toml")))
    assert "device_current_error" in names and "wire_elmore_error" not in names
    clean = pending.read(write_pending(tmp_path, ("left-out:*", "misses"), ("tool:x", "tool: a fault")))
    assert pending.rows_naming(clean, names) == []
    named = pending.read(write_pending(tmp_path, ("lean-trace:spec:device_current_error", "tool: waived")))
    assert len(pending.rows_naming(named, names)) == 1
    stretch = pending.read(write_pending(tmp_path, ("lean-trace:spec:wire_elmore_error", "tool: x")))
    assert pending.rows_naming(stretch, names) == []
    with pytest.raises(pending.PendingError):
        pending.accuracy_rows([tmp_path / "none.limits.toml"])


def test_locked_pending_passes_its_own_check():
    assert pending.main(["signoff/pending"]) == 0


# consistency of written outputs
CSV_HEADER = "device,process,temp_c,w_um,current_error_pct\n"


def test_consistency_left_out_part_in_csv_fails(tmp_path):
    folder = tmp_path / "devices"
    folder.mkdir()
    (folder / "nfet_01v8_tt.csv").write_text(CSV_HEADER + "nfet_01v8,tt,27,1,2.0\nnfet_01v8,tt,150,1,3.0\n")
    (folder / "cells").mkdir()
    (folder / "cells" / "nfet_01v8_cell_widths.csv").write_text(CSV_HEADER + "nfet_01v8,ff,-40,0.65,4.0\n")
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/110", "7%"),
                                      ("left-out:devices/nfet_01v8/ff/-40/w0.42", "6%")))
    assert consistency.check_left_out(folder, rows) == 2
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/nfet_01v8/tt/150", "7%")))
    with pytest.raises(consistency.ConsistencyError, match="leaves out"):
        consistency.check_left_out(folder, rows)
    rows = pending.read(write_pending(tmp_path, ("left-out:devices/nfet_01v8/ff/-40/w0.65", "6%")))
    with pytest.raises(consistency.ConsistencyError, match="leaves out"):
        consistency.check_left_out(folder, rows)


def test_consistency_garbled_or_missing_csv_fails(tmp_path):
    rows = pending.read(write_pending(tmp_path, ("left-out:*", "misses")))
    folder = tmp_path / "devices"
    folder.mkdir()
    with pytest.raises(consistency.ConsistencyError, match="no device CSV"):
        consistency.check_left_out(folder, rows)
    (folder / "nfet_01v8_tt.csv").write_text("device;temp\nnfet_01v8;27\n")
    with pytest.raises(consistency.ConsistencyError, match="lacks columns"):
        consistency.check_left_out(folder, rows)


REPORT = """# Device table

| Device | Process | Temp (C) | VTH0 (V) | Status |
|---|---|---|---|---|
| nfet_01v8 | tt | 27 | 0.744 | written |
| nfet_01v8 | ss | 150 | 0.686 | written |
"""


def test_consistency_report_rows(tmp_path):
    committed = tmp_path / "committed.md"
    committed.write_text(REPORT)
    sample = tmp_path / "sample.md"
    sample.write_text(REPORT.replace("| nfet_01v8 | tt | 27 | 0.744 | written |\n", ""))
    assert consistency.check_report(sample, committed) == 1
    sample.write_text(REPORT.replace("0.686", "0.687"))
    with pytest.raises(consistency.ConsistencyError, match="differs"):
        consistency.check_report(sample, committed)
    sample.write_text(REPORT.replace("| ss | 150 |", "| ff | -40 |"))
    with pytest.raises(consistency.ConsistencyError, match="no row"):
        consistency.check_report(sample, committed)
    sample.write_text("# Device table\n\nnothing here\n")
    with pytest.raises(consistency.ConsistencyError, match="no table rows"):
        consistency.check_report(sample, committed)


def test_csv_row_units_by_hand():
    card = model.Card.from_dict({name: 0.1 for name in model.names()})
    result = SimpleNamespace(card=card, current_error_pct=3.0, ioff_error_decades=0.05, quarter_current_pct=3.0,
                             curve_current_pct=2.0, quarter_ioff_decades=0.05, curve_ioff_decades=0.01,
                             ioff_model=8.4e-14, held_out_points=509, curve_points=1950)
    values = thesis.Row(vdd=1.8, vth0=0.744, alpha=1.2, id0=2.0e-4, lam=0.13, ioff=1.05e-13, vd0=0.8)
    condition = sweeps.Condition(catalog.lookup("nfet_01v8"), "tt", 27)
    row = characterise.Part(condition, 0.42, result, row_values=values).row()
    # 200 uA over 0.42 um, 105 fA and 84 fA over 0.42 um
    print(f"ID0 {row['id0_ua_per_um']:.6f} uA/um, IOFF {row['ioff_na_per_um']:.6e} nA/um")
    assert row["id0_ua_per_um"] == pytest.approx(476.190476, rel=1e-6)
    assert row["ioff_na_per_um"] == pytest.approx(2.5e-4, rel=1e-9)
    assert row["ioff_card_na_per_um"] == pytest.approx(2.0e-4, rel=1e-9)
    assert row["w_um"] == 0.42 and row["l_um"] == 0.15 and row["eta"] == 0.1 and row["eta_slope"] == 0.1
    assert row["current_error_pct"] == 3.0 and row["curve_current_error_pct"] == 2.0
    assert model.Card.from_dict(row) == card
    with pytest.raises(ValueError, match="no Table 3.3 parameters"):
        characterise.Part(condition, 0.42, result).row()


WIRES = """# Wires

| Tree | Length (um) | Figure | Worst ratio |
|---|---:|---|---:|
| line20 | 2000 | D2M sink delay | 0.37 |
| line20 | 2000 | Elmore sink delay | 1.86 |

| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Arc delay (ps) | Output slew (ps) | Ceff (fF) | Sink | Wire delay (ps) |
|---|---|---:|---|---:|---:|---:|---:|---|---:|
| inv_2 | line20 | 2000 | rise | 50 | 43.13 | 29.59 | 10.53 | sink1:A | 0.575 |

| Driver | Tree | Length (um) | Input edge | Input slew (ps) | Sink | ngspice pin (ps) | Model pin (ps) |
|---|---|---:|---|---:|---|---:|---:|
| inv_2 | line20 | 300 | rise | 50 | sink1 | 65.8 | 65.9 |

| Corner | Temp (C) | Length (um) | pi-model | D2M |
|---|---:|---:|---:|---:|
| tt | 27 | 300 | 0.20 | 0.20 |

| Corner | Temp (C) | Driver | Cases | Worst ratio |
|---|---:|---|---:|---:|
| tt | 25 | inv_2 | 24 | 0.12 |
"""


def test_consistency_wire_rows(tmp_path):
    committed = tmp_path / "committed.md"
    committed.write_text(WIRES)
    sample = tmp_path / "sample.md"
    sample.write_text(WIRES.replace("| line20 | 2000 | Elmore sink delay | 1.86 |\n", ""))
    assert consistency.check_wires(sample, committed) == 5
    sample.write_text(WIRES.replace("0.575", "0.576"))
    with pytest.raises(consistency.ConsistencyError, match="differs"):
        consistency.check_wires(sample, committed)
    sample.write_text(WIRES.replace("| rise | 50 |", "| fall | 50 |"))
    with pytest.raises(consistency.ConsistencyError, match="no row"):
        consistency.check_wires(sample, committed)
    sample.write_text(WIRES.split("| Driver")[0])
    with pytest.raises(consistency.ConsistencyError, match="no table rows"):
        consistency.check_wires(sample, committed)
    sample.write_text(WIRES.replace("| 65.9 |", "| 66.9 |"))
    with pytest.raises(consistency.ConsistencyError, match="differs"):
        consistency.check_wires(sample, committed)


def test_wires_bench_needs_its_length(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_LENGTH_UM", raising=False)
    assert bench.main(["wires"]) == 1
    assert "SIGNOFF_LENGTH_UM not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_LENGTH_UM", "long")
    assert bench.main(["wires"]) == 1
    assert "is not a number" in capsys.readouterr().err


DOMINO = """# Domino delay claim

| Fan-in | Pulldown | Condition | Keeper sized at | Model (ps) |
|---:|---|---|---|---:|
| 4 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 37.3 |
| 8 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 41.4 |

## Normalised as Figure 3.20

| Fan-in | Pulldown | Condition | Model, normalised | Error (%) |
|---:|---|---|---:|---:|
| 4 | nfet_01v8_lvt | ss, 110 C | 0.846 | 3.1 |
| 8 | nfet_01v8_lvt | ss, 110 C | 0.939 | 2.2 |
"""


def test_consistency_domino_rows(tmp_path):
    committed = tmp_path / "committed.md"
    committed.write_text(DOMINO)
    sample = tmp_path / "sample.md"
    sample.write_text(DOMINO.replace("| 8 | nfet_01v8_lvt | ss, 110 C | ff, 110 C | 41.4 |\n", "")
                      .replace("| 8 | nfet_01v8_lvt | ss, 110 C | 0.939 | 2.2 |\n", ""))
    assert consistency.check_domino(sample, committed) == 2
    sample.write_text(DOMINO.replace("37.3", "37.4"))
    with pytest.raises(consistency.ConsistencyError, match="differs"):
        consistency.check_domino(sample, committed)
    sample.write_text(DOMINO.replace("0.939 | 2.2", "0.939 | 2.3"))
    with pytest.raises(consistency.ConsistencyError, match="differs"):
        consistency.check_domino(sample, committed)
    sample.write_text(DOMINO.split("## Normalised")[0])
    with pytest.raises(consistency.ConsistencyError, match="no table rows"):
        consistency.check_domino(sample, committed)
    sample.write_text(DOMINO.replace("ss, 110 C | ff", "ss, 150 C | ff"))
    with pytest.raises(consistency.ConsistencyError, match="no row"):
        consistency.check_domino(sample, committed)
    sample.write_text("# Domino delay claim\n")
    with pytest.raises(consistency.ConsistencyError, match="no table rows"):
        consistency.check_domino(sample, committed)


KEEPER = """# Keeper sizing

| Sized at | Fan-in | Pulldown | VDIN | Built |
|---|---:|---|---:|---:|
| ff, 150 C | 4 | nfet_01v8_lvt | 1.0609 | 0.420 |

| Condition | Sized at | Fan-in | Pulldown | Keeper | UGDN model |
|---|---|---:|---|---:|---:|
| ff, 150 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.5882 |
| tt, 27 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6011 |

| Condition | Fan-in | Pulldown | Noise | VDIN | Model |
|---|---:|---|---:|---:|---:|
| ff, 150 C | 32 | nfet_01v8_lvt | 0.45 | 0.9961 | 0.5558 |

| Rank | Corner | VDIN | Keeper (uA/um) |
|---:|---|---:|---:|
| 1 | sf | 0.9090 | 97.25 |
"""


def test_consistency_keeper_rows(tmp_path):
    committed = tmp_path / "committed.md"
    committed.write_text(KEEPER)
    sample = tmp_path / "sample.md"
    sample.write_text(KEEPER.replace("| tt, 27 C | ff, 150 C | 4 | nfet_01v8_lvt | 0.420 | 0.6011 |\n", ""))
    assert consistency.check_keeper(sample, committed) == 4
    for old, new in (("0.5882", "0.5883"), ("0.5558", "0.5559"), ("97.25", "97.26")):
        sample.write_text(KEEPER.replace(old, new))
        with pytest.raises(consistency.ConsistencyError, match="differs"):
            consistency.check_keeper(sample, committed)
    sample.write_text(KEEPER.replace("| 0.45 |", "| 0.5 |"))
    with pytest.raises(consistency.ConsistencyError, match="no row"):
        consistency.check_keeper(sample, committed)
    sample.write_text(KEEPER.split("| Rank")[0])
    with pytest.raises(consistency.ConsistencyError, match="no table rows"):
        consistency.check_keeper(sample, committed)
