"""Domino study rows and report"""

import pytest

from leantrace.devices.thesis import Row
from leantrace.domino import design, measure, model, study

PULLDOWN = Row(vdd=1.8, vth0=0.4, alpha=1.5, id0=1e-4, lam=0.1, ioff=1e-10, vd0=0.6)
KEEPER = Row(vdd=1.8, vth0=0.5, alpha=1.4, id0=5e-5, lam=0.2, ioff=1e-12, vd0=0.6)


class Charges:
    pulldown, keeper, precharge, output_gate, feedback_gate, dynamic_node = (
        0.8e-15, 1.0e-15, 1.2e-15, 3.0e-15, 1.5e-15, 9.5e-15)


class Card:
    def current(self, vgs, vds, vsb, temp):
        return 2e-8


class Cards:
    def lookup(self, device, process, temp, width):
        return Card()


@pytest.fixture
def stubbed(monkeypatch):
    # the study's arithmetic alone: no sweeps, fits or ngspice runs
    monkeypatch.setattr(study, "_row", lambda device, process, temp: KEEPER if device.startswith("pfet") else PULLDOWN)
    monkeypatch.setattr(study.drive, "fit_cards", lambda process, wanted: Cards())
    monkeypatch.setattr(measure, "droop", lambda process, temp: 0.3)
    monkeypatch.setattr(measure, "charges", lambda gate, process, temp: Charges())
    monkeypatch.setattr(study.liberty, "thresholds", lambda: None)
    return monkeypatch


def test_gate_row_by_hand(stubbed):
    stubbed.setattr(measure, "delays", lambda gate, process, temp, rise, thresholds: (80e-12, 60e-12))
    found = study.run_one(4, "nfet_01v8_lvt", ("ff", 110.0), ("ss", 110.0))
    print(found)
    assert found.node_volts == pytest.approx(1.5) and found.keeper_vdsat == KEEPER.vd0
    assert found.keeper_sized == pytest.approx(model.keeper_width(2e-8, 4, KEEPER, 1.5))
    assert found.keeper_built == design.KEEPER_MIN_UM
    assert found.capacitance == pytest.approx(4 * 0.8e-15 + 1.0e-15 + 1.2e-15 + 3.0e-15 + 1.5e-15)
    expected = model.delay(PULLDOWN, KEEPER, design.KEEPER_MIN_UM, found.capacitance, study.RISE_S).total
    assert found.model == pytest.approx(expected)
    assert found.output_error_pct == pytest.approx(abs(expected - 80e-12) / 80e-12 * 100)
    assert found.node_error_pct == pytest.approx(abs(expected - 60e-12) / 60e-12 * 100)


def test_keeper_too_strong_gives_the_no_solution_line(stubbed):
    stubbed.setattr(design, "KEEPER_MIN_UM", 50.0)

    def never(gate, process, temp, rise, thresholds):
        raise measure.NoEvaluation(f"{gate.label}: the output never rises")

    stubbed.setattr(measure, "delays", never)
    found = study.run_one(4, "nfet_01v8", ("ff", 150.0), ("ss", 150.0))
    assert found.model is None and found.ngspice is None
    assert found.node_error_pct is None and found.output_error_pct is None
    text = study.markdown([found], "lean-trace domino", "2026-12-23")
    print(text)
    assert "| 4 | nfet_01v8 | ss, 150 C | ff, 150 C |" in text
    assert "| none | none | none | none | none |" in text
    assert "OR4 nfet_01v8 at ss, 150 C: no delay: stage" in text
    assert "no error to set beside" in text
    assert "Some normalised delays are missing" in text


def test_worst_error_in_both_orders(stubbed):
    rows = []
    for ngspice in (75e-12, 120e-12):
        stubbed.setattr(measure, "delays",
                        lambda gate, process, temp, rise, thresholds, value=ngspice: (value + 40e-12, value))
        rows.append(study.run_one(4, "nfet_01v8_lvt", ("ff", 110.0), ("ss", 110.0)))
    node = max(rows, key=lambda row: row.node_error_pct)
    output = max(rows, key=lambda row: row.output_error_pct)
    assert node.node_error_pct != min(row.node_error_pct for row in rows)
    for order in (rows, rows[::-1]):
        text = study.markdown(order, "lean-trace domino", "2026-12-23")
        assert f"which (3.17) computes, the worst error is {node.node_error_pct:.1f}%" in text
        assert f"Against ngspice's output, the worst error is {output.output_error_pct:.1f}%" in text


def result(fan_in: int, pulldown: str, model_s: float, node_s: float, output_s: float,
           delay: tuple[str, float] = ("ss", 110.0)) -> study.Result:
    keeper = ("ff", delay[1])
    return study.Result(fan_in, pulldown, keeper, delay, 1.0, 0.6, 1e-9, 0.001, 0.42, 8e-15, 8e-15, model_s, "",
                        output_s, node_s, "")


def test_normalised_figure_by_hand():
    # Each set over its own OR4 nfet_01v8 gate: model 45 / 50 = 0.9, node 42 / 40 = 1.05, output
    # 120 / 100 = 1.2, so the errors are 0.15 / 1.05 = 14.29% and 0.3 / 1.2 = 25.0%.
    gates = [result(4, "nfet_01v8", 50e-12, 40e-12, 100e-12), result(8, "nfet_01v8_lvt", 45e-12, 42e-12, 120e-12)]
    found = {item.result.fan_in: item for item in study.normalised(gates)}
    print({fan_in: (item.model, item.ngspice_node, item.ngspice) for fan_in, item in found.items()})
    assert found[4].model == pytest.approx(1.0) and found[4].node_error_pct == pytest.approx(0.0)
    assert found[8].model == pytest.approx(0.9)
    assert found[8].ngspice_node == pytest.approx(1.05) and found[8].ngspice == pytest.approx(1.2)
    assert found[8].node_error_pct == pytest.approx(100 * 0.15 / 1.05)
    assert found[8].output_error_pct == pytest.approx(25.0)
    text = study.markdown(gates, "lean-trace domino", "2026-12-23")
    assert "| 8 | nfet_01v8_lvt | ss, 110 C | 0.900 | 1.050 | 14.3 | 1.200 | 25.0 |" in text
    assert "Normalised, the worst error is 14.3% (OR8, nfet_01v8_lvt, ss, 110 C) against the dynamic node" in text


def test_normalised_needs_the_reference_gate_at_the_same_condition():
    gates = [result(4, "nfet_01v8", 50e-12, 40e-12, 100e-12, ("ss", 150.0)),
             result(8, "nfet_01v8_lvt", 45e-12, 42e-12, 120e-12, ("ss", 110.0))]
    assert [item.result.fan_in for item in study.normalised(gates)] == [4]
    text = study.markdown(gates, "lean-trace domino", "2026-12-23")
    assert "No OR4 nfet_01v8 gate ran at ss, 110 C with its keeper sized at ff, 110 C" in text
    assert "| 8 | nfet_01v8_lvt | ss, 110 C | 0.900" not in text


def test_empty_report_fails():
    with pytest.raises(ValueError, match="no domino results"):
        study.markdown([], "lean-trace domino", "2026-12-23")


def test_linear_keeper_flag_just_past_vdsat():
    # VDD - VDIN against VDSAT 0.6 V: 0.599 V keeps the keeper linear, 0.601 V does not
    for node, linear in ((1.201, "yes"), (1.199, "no")):
        gate = result(4, "nfet_01v8", 50e-12, 40e-12, 100e-12)
        gate = study.Result(**{**gate.__dict__, "node_volts": node})
        text = study.markdown([gate], "lean-trace domino", "2026-12-23")
        row = next(line for line in text.splitlines() if line.startswith("| ff, 110 C |"))
        print(row)
        assert row.endswith(f"| 0.600 | {linear} |")
