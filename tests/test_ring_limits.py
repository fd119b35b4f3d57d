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
        assert flow.worst(order) is high
        assert flow.misses(order + [point(temp=27, predicted=12.0)], 5.0)[0].temp == 27
    with pytest.raises(ValueError):
        flow.worst([])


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
