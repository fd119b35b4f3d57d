"""Ring period limit and pending rows"""

from types import SimpleNamespace

import pytest

from leantrace import bench, limits, pending
from leantrace.ring import flow


def point(process="tt", vdd=1.2, temp=70, predicted=10.0, measured=10.0):
    return flow.Point(process, vdd, temp, predicted * 1e-9, measured * 1e-9, SimpleNamespace(), 0)


def test_limit_read_from_spec():
    from pathlib import Path

    assert limits.spec_max("ring_period_error", Path("signoff/ring.limits.toml")) == 10
    assert limits.spec_max("ring_period_error_law", Path("signoff/ring.limits.toml")) == 10


@pytest.mark.parametrize("predicted, missed", [(10.999, False), (11.001, True), (9.001, False), (8.999, True)])
def test_just_inside_and_just_past_ten_percent(predicted, missed):
    p = point(predicted=predicted, measured=10.0)
    print(f"predicted {predicted} ns against 10 ns: error {p.error_pct:.3f}%")
    assert bool(flow.misses([p], 10.0)) is missed


def test_worst_in_both_orders():
    low = point(temp=0, predicted=10.2)
    high = point(temp=125, predicted=9.3)
    for order in ([low, high], [high, low]):
        assert flow.worst_ring_point(order) is high
        assert flow.misses(order + [point(temp=27, predicted=12.0)], 5.0)[0].temp == 27
    with pytest.raises(ValueError):
        flow.worst_ring_point([])


def test_left_out_ring_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("left-out:ring/ss/1.2/70  period error 12.1%\n")
    rows = pending.left_out_ring(pending.read(path))
    assert set(rows) == {("ss", 1.2, 70.0)}
    path.write_text("left-out:ring/ss/1.2  period error 12.1%\n")
    with pytest.raises(pending.PendingError, match="CORNER/VDD/TEMP"):
        pending.left_out_ring(pending.read(path))
    path.write_text("left-out:ring/ss/low/70  x\n")
    with pytest.raises(pending.PendingError, match="not a number"):
        pending.left_out_ring(pending.read(path))


def test_ring_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["ring"]) == 1
    assert "run this bench through signoff" in capsys.readouterr().err


# ring points on listed cards
def test_listed_ring_cards_and_the_points_they_carry(tmp_path):
    path = tmp_path / "pending"
    path.write_text("left-out:devices/nfet_01v8/ff/-40/w0.65  current error 5.11%\n"
                    "left-out:law/pfet_01v8_hvt/ss/85  current error 5.3%\n"
                    "left-out:devices/nfet_01v8/ff/-40/w0.42  current error 5.54%\n"
                    "left-out:law/nfet_01v8_lvt/tt/0  current error 6%\n")
    listed = flow.listed_cards(pending.read(path))
    print([(item.row.key, item.law) for item in listed])
    assert [item.row.key for item in listed] == ["left-out:devices/nfet_01v8/ff/-40/w0.65",
                                                 "left-out:law/pfet_01v8_hvt/ss/85"]
    table_part, law_part = listed
    assert table_part.carries("ff", -40) and not table_part.carries("ff", 0) and not table_part.carries("tt", -40)
    assert law_part.carries("ss", 70) and not law_part.carries("ss", 27) and not law_part.carries("ss", 110)
    assert flow.temperatures_on(0, True) == [0.0] and flow.temperatures_on(125, True) == [125.0]
    assert flow.temperatures_on(85, True) == [70.0] and flow.temperatures_on(110, False) == [110.0]


def test_report_names_points_on_listed_cards(tmp_path):
    from leantrace.ring import report

    path = tmp_path / "pending"
    path.write_text("left-out:devices/nfet_01v8/ff/-40/w0.65  current error 5.11% (limit 5%)\n")
    points = [point(process="ff", vdd=1.2, temp=-40), point(process="ff", vdd=1.5, temp=-40),
              point(process="ff", vdd=1.2, temp=0), point(process="tt", vdd=1.2, temp=-40)]
    lines = report.listed_card_lines(points, pending.read(path))
    print("\n".join(lines))
    assert "ff/1.2/-40, ff/1.5/-40 |" in lines[-1] and "5.11%" in lines[-1]
    clean = report.listed_card_lines(points, [])
    assert clean[0].startswith("No part of the ring's cards")


# one point through the command, with a faked ring; the fakes live at module level so that the
# pool can pickle them by name
def fake_card():
    import numpy as np

    from leantrace.devices import model

    return model.Card(np.array([bound[0] for bound in model.PARAMETERS.values()]), np.zeros(len(model.SLOPED)), 1.5)


def fake_cards(process):
    from leantrace.devices import cards
    from leantrace.ring import predict

    found = cards.CardSet()
    found.add(predict.NFET, process, predict.NFET_WIDTH, fake_card())
    found.add(predict.PFET, process, predict.PFET_WIDTH, fake_card())
    return process, found


def fake_caps(job):
    from leantrace.ring import capacitance

    process, temp, vdds = job
    caps = capacitance.StageCaps(input=2e-15, miller=0.5e-15, load=1.5e-15)
    return (process, temp), {vdd: {"inv_1": caps, "nor2_1": caps} for vdd in vdds}


def fake_point(job):
    from leantrace.ring import predict

    _, _, process, vdd, temp = job
    prediction = predict.Prediction(39.33e-9, 80e-12, 80e-12, 90e-12, 90e-12, 3)
    return flow.Point(process, vdd, temp, 39.33e-9, 40.03e-9, prediction, 0), 0.1


def far_point(job):
    from leantrace.ring import predict

    _, _, process, vdd, temp = job
    prediction = predict.Prediction(45.0e-9, 90e-12, 90e-12, 95e-12, 95e-12, 3)
    return flow.Point(process, vdd, temp, 45.0e-9, 40.0e-9, prediction, 0), 0.1


def run_one_point(tmp_path, monkeypatch, point_function):
    from leantrace import cli
    from leantrace.ring import grid

    monkeypatch.setattr(grid, "_cards", fake_cards)
    monkeypatch.setattr(grid, "_caps", fake_caps)
    monkeypatch.setattr(grid, "_point", point_function)
    return cli.main(["ring", "--process", "tt", "--vdd", "1.33", "--temp", "60", "--jobs", "1",
                     "--out", str(tmp_path)])


def test_one_point_run_exits_zero_without_the_flattest_supply(tmp_path, monkeypatch, capsys):
    status = run_one_point(tmp_path, monkeypatch, fake_point)
    progress = capsys.readouterr().err
    print(progress)
    assert status == 0
    assert "Traceback" not in progress
    assert "The flattest supply needs 4 supplies or more" in progress
    assert (tmp_path / "ring" / "ring.csv").is_file()
    text = (tmp_path / "ring.md").read_text()
    assert "was not computed" in text and "tt/1.33/60" in text


def test_one_point_run_past_the_limit_fails(tmp_path, monkeypatch, capsys):
    status = run_one_point(tmp_path, monkeypatch, far_point)
    progress = capsys.readouterr().err
    print(progress.splitlines()[-1])
    assert status == 1 and "miss tt/1.33/60: period error 12.50%" in progress
