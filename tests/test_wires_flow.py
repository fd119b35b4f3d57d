"""Wires bench figures, left-out rows and fits a driver rests on"""

import pytest

from leantrace import pending
from leantrace.drivers import drivers
from leantrace.wires import driven, flow, study

INV_2 = drivers.driver("inv_2")
CLKBUF_4 = drivers.driver("clkbuf_4")


def case(figure="pi", driver="inv_2", edge="rise", tree="line20", model=105e-12, ngspice=100e-12, length=300.0):
    return driven.Case(figure, driver, edge, 50e-12, tree, length, "sink1:A", model, ngspice)


def full_set(driver="inv_2", model=101e-12, **where):
    return [case(figure, driver, model=model, **where) for figure in driven.FIGURES]


def condition(*runs):
    found = flow.Condition("tt", 27.0, 300.0)
    for driver, cases in runs:
        found.runs.append(flow.DriverRun(driver, None, None, cases))
    return found


def rows(tmp_path, *items):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in items))
    return pending.read(path)


# ratio against 5% or 2 ps
@pytest.mark.parametrize("model, ngspice, expected", [
    (105.001e-12, 100e-12, 1.0002),
    (104.999e-12, 100e-12, 0.9998),
    (12.001e-12, 10e-12, 1.0005),
    (8.1e-12, 10e-12, 0.95),
])
def test_ratio_just_past_and_inside(model, ngspice, expected):
    print(f"model {model * 1e12:g} ps, ngspice {ngspice * 1e12:g} ps: ratio {driven.ratio(model, ngspice):.4f}")
    assert driven.ratio(model, ngspice) == pytest.approx(expected, abs=1e-4)


def test_ratio_refuses_a_missing_time():
    with pytest.raises(study.StudyError, match="not a finite time"):
        driven.ratio(float("nan"), 1e-10)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    pair = [case(model=103e-12), case(model=108e-12, tree="branch3")]
    found = driven.worst([pair[k] for k in order])
    assert found.tree == "branch3"
    with pytest.raises(study.StudyError, match="no cases"):
        driven.worst([])


def test_gate_takes_the_worst_driver_in_both_orders(tmp_path):
    clean = rows(tmp_path, ("left-out:*", "misses"))
    for runs in ([(INV_2, full_set("inv_2", 101e-12)), (CLKBUF_4, full_set("clkbuf_4", 104e-12))],
                 [(CLKBUF_4, full_set("clkbuf_4", 104e-12)), (INV_2, full_set("inv_2", 101e-12))]):
        worst, _ = flow.gate(condition(*runs), clean)
        assert worst["pi"].driver == "clkbuf_4" and worst["pi"].ratio == pytest.approx(0.8)


def test_listed_driver_is_left_out(tmp_path):
    listed = rows(tmp_path, ("left-out:wires/clkbuf_4/tt/27/300", "pi-model ratio 1.6"))
    worst, notes = flow.gate(condition((INV_2, full_set("inv_2", 101e-12)),
                                       (CLKBUF_4, full_set("clkbuf_4", 108e-12))), listed)
    print("\n".join(notes))
    assert worst["pi"].driver == "inv_2"
    assert any("left out by signoff/pending line 1" in note for note in notes)


def test_listed_tree_and_edge_narrow_the_row(tmp_path):
    listed = rows(tmp_path, ("left-out:wires/inv_2/tt/27/300/branch3/fall", "ratio 1.6"))
    cases = full_set("inv_2", 101e-12) + full_set("inv_2", 108e-12, tree="branch3", edge="fall")
    worst, _ = flow.gate(condition((INV_2, cases)), listed)
    assert worst["pi"].ratio == pytest.approx(0.2)


def test_listed_driver_that_meets_must_be_dropped(tmp_path):
    listed = rows(tmp_path, ("left-out:wires/clkbuf_4/tt/27/300", "ratio 1.6"))
    with pytest.raises(flow.FlowError, match="drop the row"):
        flow.gate(condition((INV_2, full_set()), (CLKBUF_4, full_set("clkbuf_4", 101e-12))), listed)


def test_bench_with_nothing_left_to_judge_fails(tmp_path):
    listed = rows(tmp_path, ("left-out:wires/inv_2/tt/27/300", "ratio 1.6"),
                  ("left-out:wires/clkbuf_4/tt/27/300", "ratio 1.6"))
    with pytest.raises(flow.FlowError, match="nothing|no driver, tree or edge is left"):
        flow.gate(condition((INV_2, full_set("inv_2", 108e-12)), (CLKBUF_4, full_set("clkbuf_4", 108e-12))), listed)


@pytest.mark.parametrize("key, message", [
    ("left-out:wires/inv_2/tt/27", "expected left-out:wires"),
    ("left-out:wires/inv_2/tt/hot/300", "not a number"),
    ("left-out:wires/inv_2/tt/27/300/spiral", "unknown tree"),
    ("left-out:wires/inv_2/tt/27/300/line20/up", "rise or fall"),
    ("left-out:wires/inv_9/tt/27/300", "unknown driver"),
])
def test_garbled_wire_rows_fail(tmp_path, key, message):
    with pytest.raises(pending.PendingError, match=message):
        flow.left_out(rows(tmp_path, (key, "x")))


# fits a driver rests on
def test_left_out_fit_must_name_the_driver(tmp_path):
    bare = rows(tmp_path, ("left-out:devices/nfet_01v8/tt/27/w0.42", "current error 5.3%"))
    assert [key for _, key in flow.resting_on(CLKBUF_4, "tt", 27.0, bare)] == [("nfet_01v8", "tt", 27.0, 0.42)]
    assert flow.resting_on(INV_2, "tt", 27.0, bare) == []
    assert flow.resting_on(CLKBUF_4, "tt", 150.0, bare) == []
    with pytest.raises(flow.FlowError, match="name the driver"):
        flow.gate(condition((CLKBUF_4, full_set("clkbuf_4"))), bare)
    named = rows(tmp_path, ("left-out:devices/nfet_01v8/tt/27/w0.42", "current error 5.3%; clkbuf_4 rests on it"))
    _, notes = flow.gate(condition((CLKBUF_4, full_set("clkbuf_4"))), named)
    assert any("rests on the left-out fit nfet_01v8/tt/27/0.42" in note for note in notes)


def test_law_row_bears_between_its_fit_temperatures(tmp_path):
    law = rows(tmp_path, ("left-out:law/pfet_01v8_hvt/ss/0", "law current error 5.1%; inv_2"))
    assert flow.resting_on(INV_2, "ss", 25.0, law) and not flow.resting_on(INV_2, "ss", 27.0, law)
