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
    assert found.node_volts == pytest.approx(1.5)
    assert found.keeper_sized == pytest.approx(model.keeper_width(2e-8, 4, KEEPER, 1.5))
    assert found.keeper_built == design.KEEPER_MIN_UM
    assert found.capacitance == pytest.approx(4 * 0.8e-15 + 1.0e-15 + 1.2e-15 + 3.0e-15 + 1.5e-15)
    expected = model.delay(PULLDOWN, KEEPER, design.KEEPER_MIN_UM, found.capacitance, study.RISE_S).total
    assert found.model == pytest.approx(expected)
    assert found.error_pct == pytest.approx(abs(expected - 80e-12) / 80e-12 * 100)


def test_keeper_too_strong_gives_the_no_solution_line(stubbed):
    stubbed.setattr(design, "KEEPER_MIN_UM", 50.0)

    def never(gate, process, temp, rise, thresholds):
        raise measure.NoEvaluation(f"{gate.label}: the output never rises")

    stubbed.setattr(measure, "delays", never)
    found = study.run_one(4, "nfet_01v8", ("ff", 150.0), ("ss", 150.0))
    assert found.model is None and found.ngspice is None and found.error_pct is None
    text = study.markdown([found], "lean-trace domino", "2026-12-23")
    print(text)
    assert "| 4 | nfet_01v8 | ss, 150 C | ff, 150 C |" in text
    assert "| none | none | none | none |" in text
    assert "OR4 nfet_01v8 at ss, 150 C: no delay: stage" in text
    assert "no error to set beside" in text


def test_worst_error_in_both_orders(stubbed):
    rows = []
    for ngspice in (75e-12, 120e-12):
        stubbed.setattr(measure, "delays", lambda gate, process, temp, rise, thresholds, value=ngspice: (value, value))
        rows.append(study.run_one(4, "nfet_01v8_lvt", ("ff", 110.0), ("ss", 110.0)))
    worst = max(rows, key=lambda row: row.error_pct)
    for order in (rows, rows[::-1]):
        text = study.markdown(order, "lean-trace domino", "2026-12-23")
        assert f"The worst error is {worst.error_pct:.1f}%" in text


def test_empty_report_fails():
    with pytest.raises(ValueError, match="no domino results"):
        study.markdown([], "lean-trace domino", "2026-12-23")
